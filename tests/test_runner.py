import re
from pathlib import Path

import pytest

from ulv_netdelay.runner import SimulationError, parse_results, simulate

DECK = Path("/work/deck.sp")

GOOD = """Circuit: * inv_2 A rise
No. of Data Rows : 312
ulv p1 3.1e-11 1.2e-11
ulv p2 unsettled
Note: Simulation executed from .control section
"""


def test_parse_results_good_log():
    assert parse_results(GOOD, DECK) == {"p1": [3.1e-11, 1.2e-11], "p2": "unsettled"}


@pytest.mark.parametrize("log", [
    "ulv p1 3.1e-11 abc\n",
    "ulv p1 nan 1.2e-11\n",
    "Error: no such vector v(y)\nulv p1 3.1e-11 1.2e-11\n",
    "Circuit: * inv_2 A rise\nNo. of Data Rows : 312\n",
], ids=["garbled", "nan", "error", "empty"])
def test_parse_results_rejects(log):
    with pytest.raises(SimulationError, match=re.escape(str(DECK))):
        parse_results(log, DECK)


BODY = """vdd vdd 0 1.8
rtop vdd out 1k
{element}
.control
op
echo "ulv vout $&v(out)"
.endc
.end
"""


@pytest.mark.parametrize("element", [
    pytest.param("xdut out 0 nosuch_cell", id="undefined subcircuit"),
    pytest.param(".tran2 1n", id="unknown dot command"),
    pytest.param("rbottom out 0 {1k", id="unclosed brace"),
    pytest.param("rbottom out 0", id="missing value"),
])
def test_simulate_failed_deck(element):
    text = f"* failed deck {element}\n" + BODY.format(element=element)
    with pytest.raises(SimulationError) as error:
        simulate(text, expect=["vout"])
    path = Path(re.search(r"(\S+\.sp)\b", str(error.value)).group(1))
    assert path.read_text() == text
