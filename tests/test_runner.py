import re
from pathlib import Path

import pytest

from ulv_netdelay.runner import BENIGN, SimulationError, parse_results, simulate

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


@pytest.mark.parametrize("pattern, reason, example", BENIGN, ids=[reason for _, reason, _ in BENIGN])
def test_each_benign_message_passes(pattern, reason, example):
    assert parse_results(f"{example}\nulv p1 1.0\n", DECK) == {"p1": [1.0]}


@pytest.mark.parametrize("line", [
    "setAnalysisParm(options) ci_curOpt: unsupported integration method",
    "Warning: vin: no DC value, transient time 0 value used",
    "some message nobody has seen",
])
def test_unknown_message_fails(line):
    with pytest.raises(SimulationError, match=re.escape(line)):
        parse_results(f"Circuit: * deck\n{line}\nulv p1 1.0\n", DECK)


def test_misspelt_method_fails_the_run():
    text = "* misspelt method\n.option method=gearx\n" + BODY.format(element="rbottom out 0 1k")
    with pytest.raises(SimulationError, match="unsupported integration method"):
        simulate(text, expect=["vout"])


def test_failed_deck_quotes_its_first_error():
    text = "* undefined subcircuit\n" + BODY.format(element="xdut out 0 nosuch_cell")
    with pytest.raises(SimulationError, match=r"exited with \d+: .*nosuch_cell"):
        simulate(text, expect=["vout"])


def test_corrupt_cache_entry_runs_again(capsys):
    from ulv_netdelay.cache import Cache, deck_key
    from ulv_netdelay.runner import SPICEINIT, _worker_folder, build_dir

    text = "* cached divider\n" + BODY.format(element="rbottom out 0 2k")
    first = simulate(text, expect=["vout"])
    key = deck_key(text, _worker_folder(), SPICEINIT)
    entry = Cache(build_dir() / "cache")._path(key)
    entry.write_text("{")
    again = simulate(text, expect=["vout"])
    assert again["vout"] == first["vout"] and again["_stats"].get("fresh")
    assert str(entry) in capsys.readouterr().err


@pytest.mark.parametrize("value", ["0", "-2", "abc", "", "1_0", " 2", "+2", "\u0663"])
def test_jobs_must_be_a_positive_whole_number(monkeypatch, value):
    from ulv_netdelay.runner import jobs

    monkeypatch.setenv("ULV_JOBS", value)
    with pytest.raises(ValueError, match="ULV_JOBS"):
        jobs()


def test_jobs_default_and_set(monkeypatch):
    from ulv_netdelay.runner import jobs

    monkeypatch.setenv("ULV_JOBS", "3")
    assert jobs() == 3
    monkeypatch.delenv("ULV_JOBS")
    assert jobs() >= 1


OPTIONS = re.compile(r"^\s*\.option\s+(.*)$", re.M | re.I)
# the value that each option takes in the probe deck, and how ngspice's option listing shows it
PROBES = {"method": ("gear", "Integration Method = GEAR"), "reltol": ("3.7e-4", "reltol      (current) = 0.00037"),
          "abstol": ("3.7e-13", "abstol      (current) = 3.7e-13"), "vntol": ("3.7e-7", "vntol       (voltage) = 3.7e-07"),
          "itl4": ("37", "itl4 (transient iterations) = 37"), "gmin": ("3.7e-14", "gmin     (devices)  = 3.7e-14"),
          "seed": ("37", "rndseed 37")}
# options that the listing does not show, with the value that their own test sets
EFFECTS = {"rshunt": "1e3"}


def template_options():
    from ulv_netdelay.runner import DECKS

    names = set()
    for path in list(DECKS.glob("*.sp")) + [Path(__file__).resolve().parents[1] / "ulv_netdelay" / "deck.py",
                                            Path(__file__).resolve().parents[1] / "ulv_netdelay" / "stage.py"]:
        for match in OPTIONS.finditer(path.read_text()):
            names |= {setting.split("=")[0].lower() for setting in match.group(1).split() if "=" in setting}
    return names


def test_every_template_option_is_one_that_ngspice_takes(tmp_path):
    """Each option of the deck templates set to a probe value must show in ngspice's own option listing; an option
    that ngspice does not know would show nowhere, and has no probe here."""
    import subprocess

    names = template_options() - set(EFFECTS)
    assert {"method", "reltol", "abstol", "vntol", "itl4"} <= names
    unknown = names - set(PROBES)
    assert not unknown, f"options without a probe: {sorted(unknown)}"
    settings = " ".join(f"{name}={PROBES[name][0]}" for name in sorted(names))
    deck = tmp_path / "options.sp"
    deck.write_text(f"* options\n.option {settings}\nv1 a 0 1\nr1 a 0 1k\n.control\nop\noption\n"
                    "echo \"rndseed $rndseed\"\n.endc\n.end\n")
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    for name in names:
        assert PROBES[name][1] in log, f"ngspice did not take {name}"


def test_rshunt_is_taken(tmp_path):
    """ngspice's option listing shows gshunt = 0 whatever rshunt is set to, so rshunt is probed by its effect: a
    1 kOhm shunt at every node halves a divider whose lower leg is 1 TOhm."""
    import subprocess

    assert "rshunt" in template_options()
    values = []
    for option in (f".option rshunt={EFFECTS['rshunt']}", ""):
        deck = tmp_path / "shunt.sp"
        deck.write_text(f"* rshunt\n{option}\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1e12\n.control\nop\n"
                        "echo \"ulv b $&v(b)\"\n.endc\n.end\n")
        log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
        values.append(float(re.search(r"^ulv b (\S+)", log, re.M).group(1)))
    assert values[0] == pytest.approx(0.5, rel=1e-3) and values[1] == pytest.approx(1.0, rel=1e-3)


def test_an_unknown_option_shows_nowhere(tmp_path):
    import subprocess

    deck = tmp_path / "options.sp"
    deck.write_text("* options\n.option bogusopt=37\nv1 a 0 1\nr1 a 0 1k\n.control\nop\noption\n.endc\n.end\n")
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    assert "bogusopt" not in log and "37" not in log
