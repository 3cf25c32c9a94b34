from pathlib import Path

import pytest

from ulv_netdelay import adder, kit
from ulv_netdelay.checks import CheckError, paths
from ulv_netdelay.sta import TimedPath

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "lib" / "ulv_netdelay_tt_025C_1v80_inv_2_nand3_1.lib"
CORNER = "tt_025C_1v80"

# y = !(n2 & a), n2 = !(!a & b): the long path from a meets a again at u3, so only b = 0 lets a through u3 alone
FALSE_FIRST = """module false_first (a, b, y);
  input a;
  input b;
  output y;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(b), .C(1'b1), .Y(n2));
  sky130_fd_sc_hd__nand3_1 u3 (.A(n2), .B(a), .C(1'b1), .Y(y));
endmodule
"""
FLIP = {"rise": "fall", "fall": "rise"}


def timed(start, edge, pins, end, arrival):
    """A path as OpenSTA lists it: the start port, each gate's input and output pin, the end port."""
    steps, level = [(start, edge, 10e-12, 0.0, "in")], edge
    for pin in pins:
        if pin.endswith("/Y"):
            level = FLIP[level]
        steps.append((pin, level, 20e-12, arrival, "cell"))
    steps.append((end, level, 20e-12, arrival, "out"))
    return TimedPath(start, end, arrival, tuple(steps))


LONG = timed("a", "rise", ["u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/Y"], "y", 300e-12)
SHORT = timed("a", "rise", ["u3/B", "u3/Y"], "y", 200e-12)
SIDE = timed("b", "rise", ["u2/B", "u2/Y", "u3/A", "u3/Y"], "y", 100e-12)


@pytest.fixture
def design(tmp_path):
    path = tmp_path / "false_first.v"
    path.write_text(FALSE_FIRST)
    netlist = adder.mapped_netlist(path)
    return netlist, adder.cell_functions(LIBRARY, netlist.cells())


def test_false_worst_path_gives_the_second_and_its_vector(design):
    netlist, functions = design
    pick = adder.first_sensitised([LONG, SHORT, SIDE], netlist, functions)
    assert pick.path is SHORT and pick.vector == {"b": 0} and pick.vectors == 1
    assert pick.passed == 1 and pick.worst is LONG


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_later_path_is_picked_in_both_orders(design, order):
    netlist, functions = design
    later = timed("a", "fall", ["u3/B", "u3/Y"], "y", 250e-12)
    listed = [later, SHORT]
    pick = adder.first_sensitised([listed[index] for index in order], netlist, functions)
    assert pick.path is later and pick.passed == 0


def test_no_sensitised_path_fails(design):
    netlist, functions = design
    with pytest.raises(adder.AdderError, match="none of the 2 paths that OpenSTA listed is sensitised"):
        adder.first_sensitised([LONG, SIDE], netlist, functions)


def test_empty_path_list_fails(design):
    netlist, functions = design
    with pytest.raises(adder.AdderError, match="OpenSTA listed no path"):
        adder.first_sensitised([], netlist, functions)


def test_deck_holds_the_other_inputs_and_loads_every_output(design):
    netlist, _ = design
    text, keys = adder.path_deck(CORNER, netlist, SHORT, {"b": 0}, 12e-12)
    lines = text.splitlines()
    assert lines[0] == f"* false_first a rise to y fall {CORNER}"
    assert f"xu3 w_n2 in_rise vpwr vgnd vgnd vpwr vpwr w_y {kit.cell_name('nand3_1')}" in lines
    assert f"xu2 w_n1 vgnd vpwr vgnd vgnd vpwr vpwr w_n2 {kit.cell_name('nand3_1')}" in lines
    assert f"xload_w_y w_y vgnd vgnd vpwr vpwr y_w_y {kit.cell_name('inv_2')}" in lines
    assert any(line.strip().startswith("meas tran delay_path__end trig v(in_rise)") and "targ v(w_y)" in line
               and "fall=1" in line for line in lines)
    assert keys == ["path__end"]


def path_record(corner_name, sta, spice):
    return {"corner": corner_name, "path": "b[0] fall to sum[3] fall", "vector": "a[0]=0", "vectors": 8,
            "sta": sta, "spice": spice, "worst_arrival": sta, "worst": "b[0] fall to sum[3] fall", "passed": 0,
            "pass": not paths.misses(sta, spice)}


@pytest.mark.parametrize("sta, spice, missed", [
    (89.9e-12, 100e-12, True),        # just past 10 % short
    (110.1e-12, 100e-12, True),       # just past 10 % long
    (90.1e-12, 100e-12, False),
    (float("nan"), 100e-12, True),
])
def test_limit_of_the_paths_gate(sta, spice, missed):
    assert paths.misses(sta, spice) is missed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_picked_in_both_orders(order):
    records = [path_record("tt_025C_1v80", 95e-12, 100e-12), path_record("tt_025C_0v82", 88e-9, 100e-9)][::order]
    assert paths.worst(records)["corner"] == "tt_025C_0v82"


def test_gate_fails_on_one_corner_and_judges_the_rest():
    passed, text = paths.judge([path_record("tt_025C_1v80", 95e-12, 100e-12),
                                path_record("tt_025C_0v82", 88e-9, 100e-9),
                                path_record("tt_025C_0v49", 97e-6, 100e-6)])
    assert not passed
    assert "paths: FAIL, 1 of 3 corners past 10 %" in text
    assert text.count(" FAIL") == 2 and "tt_025C_0v49" in text


def test_gate_on_nothing_fails(monkeypatch):
    with pytest.raises(CheckError, match="no timed path"):
        paths.judge([])
    with pytest.raises(CheckError, match="no signed corner"):
        paths.run([])


def test_adder_that_cannot_be_timed_fails_the_gate(monkeypatch):
    def broken(corner_names):
        raise adder.AdderError("adder.v: OpenSTA listed no path")
    monkeypatch.setattr(paths, "time_adder", broken)
    with pytest.raises(CheckError, match="listed no path"):
        paths.run(["tt_025C_1v80"])
