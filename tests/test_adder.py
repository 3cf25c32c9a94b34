import re
from pathlib import Path

import pytest

from ulv_netdelay import adder, kit
from ulv_netdelay.checks import CheckError, readers
from ulv_netdelay.liberty import read_capacitance
from ulv_netdelay.sta import StaError, parse_paths, run_tcl
from ulv_netdelay.table import lookup

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "lib" / "ulv_netdelay_tt_025C_1v80_inv_2_nand3_1.lib"
SLEW = 12.2397e-12
NAND3, INV = kit.cell_name("nand3_1"), kit.cell_name("inv_2")

TWO_GATES = """module two (x, w, y);
  input x;
  input w;
  output y;
  wire n1;
  sky130_fd_sc_hd__inv_2 u1 (.A(x), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(w), .C(1'b1), .Y(y));
endmodule
"""


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("adder")
    netlist = adder.map_design(LIBRARY, folder)
    return folder, netlist


@pytest.fixture(scope="module")
def report(mapped):
    folder, netlist = mapped
    rise, fall = adder.inverter_load(LIBRARY)
    return run_tcl(adder.PATHS_SCRIPT, {"liberty": LIBRARY, "verilog": netlist.path}, top=netlist.module,
                   slew=f"{SLEW * 1e9:.9g}", load_rise=f"{rise * 1e12:.9g}", load_fall=f"{fall * 1e12:.9g}",
                   paths=adder.PATH_COUNT, sdf=folder / "report.sdf")


def test_adder_maps_onto_nand3_and_inv_alone_and_adds(mapped):
    _, netlist = mapped
    assert netlist.inputs == [*(f"a[{bit}]" for bit in range(4)), *(f"b[{bit}]" for bit in range(4)), "cin"]
    assert netlist.outputs == [*(f"sum[{bit}]" for bit in range(4)), "cout"]
    assert netlist.cells() == sorted([NAND3, INV])
    assert all(instance.pins["C"] == "1'b1" for instance in netlist.instances if instance.cell == NAND3)
    functions = adder.cell_functions(LIBRARY, netlist.cells())
    for inputs, nets in adder.truth_table(netlist, functions).items():
        levels = dict(zip(netlist.inputs, inputs))
        a = sum(levels[f"a[{bit}]"] << bit for bit in range(4))
        b = sum(levels[f"b[{bit}]"] << bit for bit in range(4))
        total = sum(nets[f"sum[{bit}]"] << bit for bit in range(4)) + (nets["cout"] << 4)
        assert total == a + b + levels["cin"]


def test_port_copies_map_to_two_inverters(tmp_path):
    design = tmp_path / "copies.v"
    design.write_text("module copies (input a, input b, output y, output z, output w);\n"
                      "  assign y = a;\n  assign z = ~(a & b);\n  assign w = z;\nendmodule\n")
    netlist = adder.map_design(LIBRARY, tmp_path, design, "copies")
    assert "assign" not in netlist.path.read_text()
    functions = adder.cell_functions(LIBRARY, netlist.cells())
    for (a, b), nets in adder.truth_table(netlist, functions).items():
        assert (nets["y"], nets["z"], nets["w"]) == (a, 1 - (a & b), 1 - (a & b))


def test_yosys_warning_fails(tmp_path):
    design = tmp_path / "open.v"
    design.write_text("module open (input a, output y, output c);\n  assign y = ~a;\nendmodule\n")
    with pytest.raises(adder.AdderError, match="Yosys exited with 0 and printed .*Warning"):
        adder.map_design(LIBRARY, tmp_path, design, "open")


@pytest.mark.parametrize("old, new, says", [
    ("  sky130_fd_sc_hd__inv_2 u1 (.A(x), .Y(n1));", "  assign n1 = x;", ":6: 'assign n1 = x'"),
    ("sky130_fd_sc_hd__inv_2 u1", "sky130_fd_sc_hd__buf_8 u1", ":6: u1 is a sky130_fd_sc_hd__buf_8"),
    (".C(1'b1)", ".C(1'hx)", ":7: net \"1'hx\" is not a declared bit"),
    (".B(w)", ".B(v)", ":7: net 'v' is not a declared bit"),
    ("endmodule", "endmodul", ":8: the module does not end with endmodule"),
])
def test_netlist_past_the_mapping_is_refused(tmp_path, old, new, says):
    path = tmp_path / "two.v"
    path.write_text(TWO_GATES.replace(old, new))
    with pytest.raises(adder.AdderError, match=re.escape(f"{path}{says}")):
        adder.mapped_netlist(path)


def test_paths_come_in_arrival_order_and_the_sdf_reads_back(mapped, tmp_path):
    folder, netlist = mapped
    paths, sdf = adder.time_paths(LIBRARY, netlist, SLEW, tmp_path)
    assert sdf == tmp_path / "adder4.sdf" and sdf.is_file()
    arrivals = [path.arrival for path in paths]
    assert arrivals == sorted(arrivals, reverse=True) and len(paths) > 100
    assert {path.start for path in paths} == set(netlist.inputs)
    assert {path.end for path in paths} == set(netlist.outputs)
    assert adder.read_back(LIBRARY, netlist, sdf, paths) > 100
    line = readers.check_sdf(LIBRARY, tmp_path / "readers", SLEW)
    assert line.startswith("adder4 mapped onto ") and "adder4.sdf read back with no warning" in line


def test_missing_sdf_fails(mapped, tmp_path):
    _, netlist = mapped
    with pytest.raises(FileNotFoundError, match="SDF missing"):
        adder.read_back(LIBRARY, netlist, tmp_path / "adder4.sdf", [])


def test_unannotated_arc_after_read_sdf_fails(mapped, tmp_path, monkeypatch):
    _, netlist = mapped
    paths, sdf = adder.time_paths(LIBRARY, netlist, SLEW, tmp_path)
    text = run_tcl(adder.SDF_SCRIPT, {"liberty": LIBRARY, "verilog": netlist.path, "sdf": sdf}, top=netlist.module)
    row = next(line for line in text.splitlines() if line.startswith("cell arcs"))
    total = row.split()[2]
    monkeypatch.setattr(adder, "run_tcl", lambda *arguments, **options: text.replace(
        row, f"cell arcs {total} {int(total) - 1} 1"))
    with pytest.raises(adder.AdderError, match="arcs left unannotated: {'cell arcs': 1}"):
        adder.read_back(LIBRARY, netlist, sdf, paths)
    monkeypatch.setattr(adder, "run_tcl", lambda *arguments, **options: text + "Warning: adder4.sdf line 9, x\n")
    with pytest.raises(StaError, match="reports: Warning"):
        adder.read_back(LIBRARY, netlist, sdf, paths)


def test_report_is_read(report):
    paths = parse_paths(report)
    assert len(paths) > 100
    first = paths[0]
    assert first.steps[0][4] == "in" and first.steps[-1][4] == "out"
    assert first.arrival == first.steps[-1][3]


@pytest.mark.parametrize("change", [
    ("(Path is unconstrained)", "(Path is unconstrained"),
    ("data arrival time", "data arrival"),
    ("Path Type: max", "Path Type: min"),
    ("(in)\n", "(in)\nWarning: adder4.v line 3, pin a[4] not found.\n"),
    ("Startpoint:", "Begin: x\nStartpoint:"),
    ("v input external delay", "v input external"),
])
def test_garbled_report_fails(report, change):
    assert change[0] in report
    with pytest.raises(StaError):
        parse_paths(report.replace(change[0], change[1], 1))


def test_report_cut_short_fails(report):
    with pytest.raises(StaError, match="cut short"):
        parse_paths(report[:report.rindex("\n", 0, report.rindex("data arrival time")) + 1])


def test_empty_report_gives_no_path():
    assert parse_paths("No paths found.\n") == []


def test_two_gate_arrival_matches_the_library_by_hand(tmp_path):
    netlist_path = tmp_path / "two.v"
    netlist_path.write_text(TWO_GATES)
    netlist = adder.mapped_netlist(netlist_path)
    slew = 50e-12
    paths, _ = adder.time_paths(LIBRARY, netlist, slew, tmp_path)
    capacitance = read_capacitance(LIBRARY)
    inverter, nand = kit.liberty_timing(LIBRARY, INV), kit.liberty_timing(LIBRARY, NAND3)
    for start_edge, middle, end_edge in (("rise", "fall", "rise"), ("fall", "rise", "fall")):
        first = {"cell": inverter[("A", "combinational", "negative_unate", f"cell_{middle}")],
                 "slew": inverter[("A", "combinational", "negative_unate", f"{middle}_transition")]}
        second = nand[("A", "combinational", "negative_unate", f"cell_{end_edge}")]
        load_1 = capacitance[(NAND3, "A")][middle] / 1e-12
        load_2 = capacitance[(INV, "A")][end_edge] / 1e-12
        delay_1 = lookup(*first["cell"], slew / 1e-9, load_1)
        slew_1 = lookup(*first["slew"], slew / 1e-9, load_1)
        by_hand = (delay_1 + lookup(*second, slew_1, load_2)) * 1e-9
        found = [path for path in paths if path.start == "x" and path.start_edge == start_edge]
        assert len(found) == 1 and found[0].end_edge == end_edge
        assert found[0].arrival == pytest.approx(by_hand, rel=0.01)


def test_readers_fail_on_a_missing_library(tmp_path):
    with pytest.raises(CheckError, match="file missing"):
        readers.check_sdf(tmp_path / "none.lib", tmp_path, SLEW)


def test_yosys_runs_from_the_short_tmpdir(tmp_path, monkeypatch):
    seen = {}
    real = adder.subprocess.run

    def spy(command, **options):
        seen.update(options["env"])
        return real(command, **options)

    monkeypatch.setattr(adder.subprocess, "run", spy)
    adder.map_design(LIBRARY, tmp_path)
    assert seen["TMPDIR"] == "/tmp"
