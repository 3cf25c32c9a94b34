import math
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


def record(table, true, left_out=None, **fields):
    return {"corner": "tt_025C_0v82", "cell": "sky130_fd_sc_hd__ebufn_4", "arc": "TE_B/three_state_enable/x/rise",
            "start": "settled", "slew": 1e-10, "load": 5e-16, "grid": True, "quantity": "delay", "table": table,
            "direct": true, "pass": not direct.misses(table, true), "left_out": left_out, **fields}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_in_both_orders(order):
    records = [record(101e-12, 100e-12), record(109e-12, 100e-12), record(96e-12, 100e-12)]
    assert direct.worst([records[index] for index in order])["table"] == 109e-12


def test_a_miss_outranks_a_larger_error_that_passes():
    records = [record(11.9e-12, 10e-12), record(106e-12, 100e-12)]
    assert direct.worst(records)["table"] == 106e-12


def test_listed_arc_with_a_miss_does_not_fail_and_a_passing_one_must_go():
    listed = [record(109e-12, 100e-12, "left out: starts"), record(100e-12, 100e-12, "left out: starts")]
    clean = [record(101e-12, 100e-12, "left out: starts", corner="tt_025C_1v80")]
    failed, groups, passing = direct.judge(listed + clean + [record(100e-12, 100e-12)])
    assert failed == []
    assert len(groups) == 2
    assert passing == [("tt_025C_1v80", "sky130_fd_sc_hd__ebufn_4", "TE_B", "three_state_enable")]


def test_written_miss_fails():
    failed, _, _ = direct.judge([record(109e-12, 100e-12), record(100e-12, 100e-12)])
    assert [item["table"] for item in failed] == [109e-12]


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
