import math
import types
from pathlib import Path

import pytest

from ulv_netdelay.checks import CheckError, direct

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "lib" / "ulv_netdelay_tt_025C_1v80_inv_2.lib"


@pytest.mark.parametrize("table, true, expected", [
    (105.01e-12, 100e-12, True), (104.99e-12, 100e-12, False), (94.99e-12, 100e-12, True),
    (12.01e-12, 10e-12, True), (11.99e-12, 10e-12, False), (7.99e-12, 10e-12, True),
    (float("nan"), 10e-12, True),
], ids=["5 % over", "5 % under the limit", "5 % short", "2 ps over", "2 ps under the limit", "2 ps short", "nan"])
def test_misses(table, true, expected):
    assert direct.misses(table, true) is expected


def test_corner_points_lie_inside_their_corner():
    slews, loads = [1e-11, 1e-10, 1e-9], [5e-16, 2e-15, 8e-15]
    assert direct.corner_points(slews, loads, "first") == [(1e-11, 5e-16), (pytest.approx(1.03e-11),
                                                                           pytest.approx(5.15e-16))]
    assert direct.corner_points(slews, loads, "last") == [(1e-9, 5e-16), (pytest.approx(0.97e-9),
                                                                          pytest.approx(5.15e-16))]
    assert direct.enable_points(slews, loads)[2] == (1e-9, pytest.approx(1e-15))


def record(table, true, judged=True, **fields):
    return {"corner": "tt_025C_0v82", "cell": "sky130_fd_sc_hd__ebufn_4", "arc": "TE_B/three_state_enable/x/rise",
            "row": "point", "start": "settled", "slew": 1e-10, "load": 5e-16, "grid": True, "quantity": "delay",
            "table": table, "direct": true, "pass": not direct.misses(table, true), "judged": judged, **fields}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_in_both_orders(order):
    records = [record(101e-12, 100e-12), record(109e-12, 100e-12), record(96e-12, 100e-12)]
    assert direct.worst([records[index] for index in order])["table"] == 109e-12


def test_a_miss_outranks_a_larger_error_that_passes():
    records = [record(11.9e-12, 10e-12), record(106e-12, 100e-12)]
    assert direct.worst(records)["table"] == 106e-12


def test_judged_miss_fails_and_the_release_start_is_only_printed():
    released = record(120e-12, 100e-12, judged=False, start="release")
    failed = direct.judge([record(109e-12, 100e-12), record(100e-12, 100e-12), released])
    assert [item["table"] for item in failed] == [109e-12]


THREE_STATE_ARC = types.SimpleNamespace(pin="TE_B", kind="three_state_enable", sense="negative_unate")
SIGNOFF_ROW = ("left out: the sign-off's arcs check misses sky130_fd_sc_hd__ebufn_4/tt_025C_1v80/slew/TE_B-Z~neg/fall "
               "-8.0 %")


def three_state_library(tmp_path, edges=("rise", "fall")):
    from test_liberty import NOMINAL, three_state

    from ulv_netdelay.liberty import write_library

    result = three_state()
    for key in list(result.tables):
        if key[1] == "three_state_enable" and key[3] not in edges:
            del result.tables[key]
    path = tmp_path / f"ebufn_{'_'.join(edges) or 'none'}.lib"
    write_library(path, NOMINAL, [result])
    return path


def test_library_that_carries_the_enable_arc_passes(tmp_path):
    found = direct.carried_record(three_state_library(tmp_path), "tt_025C_1v80", THREE_STATE_ARC, None)
    assert found["pass"] and found["edges"] == ["rise", "fall"]


@pytest.mark.parametrize("edges", [(), ("rise",), ("fall",)])
def test_library_without_an_enable_edge_fails(tmp_path, edges):
    found = direct.carried_record(three_state_library(tmp_path, edges), "tt_025C_1v80", THREE_STATE_ARC, None)
    assert not found["pass"] and found["edges"] == list(edges)


def test_library_without_the_cell_fails_without_stopping():
    found = direct.carried_record(LIBRARY, "tt_025C_1v80", THREE_STATE_ARC, None)
    assert not found["pass"] and found["edges"] == []


def test_corner_row_without_its_tables_fails_without_stopping():
    def never(decks):
        raise AssertionError("no deck should run")

    row = ("mux2i_2", "S", "combinational", "positive_unate", "fall", "last")
    (found,) = direct.corner_row_records("tt_025C_1v80", LIBRARY, row, never)
    assert not found["pass"] and found["judged"]
    assert direct.describe(found) == ("tt_025C_1v80 sky130_fd_sc_hd__mux2i_2 S/combinational/positive_unate/fall: "
                                      "no tables in the library")
    assert direct.judge([found]) == [found]


def test_arc_left_out_passes_only_under_the_sign_off_item(tmp_path):
    library = three_state_library(tmp_path, ())
    assert direct.carried_record(library, "tt_025C_1v80", THREE_STATE_ARC, SIGNOFF_ROW)["pass"]
    assert not direct.carried_record(library, "tt_025C_1v80", THREE_STATE_ARC,
                                     "left out: no single table holds both enable starts")["pass"]
    # the item of another corner does not count
    assert not direct.carried_record(library, "tt_025C_0v82", THREE_STATE_ARC, SIGNOFF_ROW)["pass"]


@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall",)])
def test_arc_in_the_library_and_left_out_fails(tmp_path, edges):
    found = direct.carried_record(three_state_library(tmp_path, edges), "tt_025C_1v80", THREE_STATE_ARC, SIGNOFF_ROW)
    assert not found["pass"] and "which signoff/pending leaves out" in direct.describe(found)


def test_carried_record_is_described():
    found = {"corner": "tt_025C_0v49", "cell": "sky130_fd_sc_hd__ebufn_4", "arc": "TE_B/three_state_enable",
             "row": "carried", "edges": [], "left_out": None, "judged": True, "pass": False}
    assert direct.describe(found) == ("tt_025C_0v49 sky130_fd_sc_hd__ebufn_4 TE_B/three_state_enable: no output edge "
                                      "tables in the library")


def test_library_tables_in_seconds_and_farads():
    slews, loads, values = direct.library_tables(LIBRARY, "inv_2", "A", "combinational", "negative_unate", "fall")
    assert slews[0] == pytest.approx(12.2397e-12) and loads[0] == pytest.approx(0.5e-15)
    assert len(values["delay"]) == len(slews) and len(values["slew"][0]) == len(loads)
    assert all(math.isfinite(value) and value > 0 for row in values["slew"] for value in row)
    assert direct.library_tables(LIBRARY, "inv_2", "A", "combinational", "positive_unate", "fall") is None


def test_garbled_library_fails(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text("library (x) {\n  cell (sky130_fd_sc_hd__inv_2) {\n    pin (Y) {\n")
    with pytest.raises(CheckError):
        direct.library_tables(library, "inv_2", "A", "combinational", "negative_unate", "fall")


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError):
        direct.library_tables(tmp_path / "none.lib", "inv_2", "A", "combinational", "negative_unate", "fall")
