import json
import re
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from ulv_netdelay import nets
from ulv_netdelay.characterise import CellResult
from ulv_netdelay.corners import Corner
from ulv_netdelay.checks import CheckError
from ulv_netdelay.checks.readers import check_spef
from ulv_netdelay.kit import CellView
from ulv_netdelay.liberty import write_library
from ulv_netdelay.rcnet import read_net
from ulv_netdelay.spef import SpefError, read_spef, write_spef, write_verilog

RC = Path(__file__).resolve().parent / "cases" / "rc"
TRUNK3 = RC / "trunk3.spice"
FANOUT3 = {"X0": 100.0, "X1": 50.0, "X2": 300.0, "X3": 50.0, "X4": 600.0, "X5": 50.0}
PIN_RISE, PIN_FALL = 4.6e-15, 4.8e-15
PIN = {"rise": PIN_RISE, "fall": PIN_FALL}
SLEWS = [20e-12, 100e-12]
LOADS = [1e-15, 10e-15, 50e-15]


def close(expected, rel, absolute=0.0):
    return pytest.approx(expected, rel=rel, abs=absolute)


def inverter():
    view = CellView("sky130_fd_sc_hd__inv_2", ("A",), "Y", "!A", None, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                    3.7536)
    tables = {}
    for edge, first in (("rise", 30e-12), ("fall", 20e-12)):
        table = [[first + (3 * row + column) * 1e-12 for column in range(3)] for row in range(2)]
        tables[("A", "combinational", "negative_unate", edge)] = {
            "delay": table, "slew": [[value + 40e-12 for value in row] for row in table],
            "energy": [[value * 1e-3 for value in row] for row in table], "state": [[""] * 3] * 2}
    return CellResult(view, SLEWS, LOADS, tables=tables, capacitance={"A": {"rise": PIN_RISE, "fall": PIN_FALL}},
                      leakage=[("!A", 0.4e-12), ("A", 5.4e-12)], max_capacitance=50e-15)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / "inv.lib"
    write_library(path, Corner("tt_025C_1v80", "tt", 1.8, 25.0, 1e-12, 20e3), [inverter()])
    return path


def written(net, folder, name, **options):
    """The SPEF file and its testbench netlist."""
    spef = write_spef(net, Path(folder) / f"{name}.spef", name, **options)
    return write_verilog(net, Path(folder) / f"{name}.v", name, **options), spef


def netlist(folder, name, text):
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    return read_net(path)


def sink_delays(report, net, edge):
    return {sink: report["wire_delay"][f"snk{sink[3:]}/A"][edge] for sink in net.sinks}


def test_detailed_spef_is_read_without_warning(library, tmp_path):
    net = read_net(RC / "ladder2.spice")
    report = check_spef(library, *written(net, tmp_path, "ladder2"))
    assert "drv/Y" not in report["unannotated"]
    assert report["capacitance"]["wire"][1] == close(net.wire_capacitance, rel=1e-4)
    assert set(report["wire_delay"]) == {"snk1/A"}


def test_one_resistor_by_hand(library, tmp_path):
    net = netlist(tmp_path, "one", ".subckt one DRV SNK1\nR1 DRV SNK1 2k\nC1 SNK1 0 5f\n.ends\n")
    report = check_spef(library, *written(net, tmp_path, "one"))
    for edge in ("rise", "fall"):
        assert report["wire_delay"]["snk1/A"][edge] == close(2e3 * (5e-15 + PIN[edge]), rel=0.05)


def test_driver_load_is_wire_plus_pin_capacitance(library, tmp_path):
    net = read_net(RC / "fanout3.spice", FANOUT3)
    low, high = check_spef(library, *written(net, tmp_path, "fanout3"))["capacitance"]["total"]
    assert low == close(net.wire_capacitance + 3 * PIN_RISE, rel=0.01)
    assert high == close(net.wire_capacitance + 3 * PIN_FALL, rel=0.01)


def test_detailed_sink_delays_follow_elmore(library, tmp_path):
    net = read_net(RC / "fanout3.spice", FANOUT3)
    report = check_spef(library, *written(net, tmp_path, "fanout3"))
    for edge in ("rise", "fall"):
        assert sink_delays(report, net, edge) == close(net.loaded(PIN[edge]).elmore(), rel=0.05)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="OpenSTA 3.1 reduces a detailed net by a tree walk and drops the resistor that closes each "
                          "loop, so mesh sink delays come out too long")
def test_detailed_mesh_delays_follow_elmore(library, tmp_path):
    net = read_net(RC / "mesh.spice")
    spef = write_spef(net, tmp_path / "mesh.spef", "mesh", allow_loops=True)
    report = check_spef(library, write_verilog(net, tmp_path / "mesh.v", "mesh"), spef)
    assert sink_delays(report, net, "fall") == close(net.loaded(PIN_FALL).elmore(), rel=0.05)


def test_mesh_is_refused_with_the_resistors_that_close_its_loops(tmp_path):
    net = read_net(RC / "mesh.spice")
    with pytest.raises(SpefError, match=r"mesh\.spice line 7: R5 closes a resistor loop in net mesh, as does "
                                        r"line 9: R7\. OpenSTA 3\.1 drops"):
        write_spef(net, tmp_path / "mesh.spef", "mesh")
    assert not (tmp_path / "mesh.spef").exists()


def test_mesh_read_back_from_spef_names_its_line(tmp_path):
    spef = write_spef(read_net(RC / "mesh.spice"), tmp_path / "mesh.spef", "mesh", allow_loops=True)
    number = spef.read_text().splitlines().index("5 mesh:3 mesh:2 0.09") + 1
    with pytest.raises(SpefError, match=rf"mesh\.spef line {number}: \*RES 5 closes a resistor loop"):
        write_spef(read_spef(spef), tmp_path / "again.spef", "mesh")


def test_skeleton_arrivals_follow_the_detailed_file_on_both_edges(library, tmp_path):
    net = read_net(TRUNK3)
    skeleton = check_spef(library, *written(net.skeleton(), tmp_path, "trunk3"))
    detailed = check_spef(library, *written(net, tmp_path / "detailed", "trunk3"))
    for edge in ("rise", "fall"):
        c_near, _, c_far = skeleton["pi"][edge]
        assert c_near + c_far == close(net.wire_capacitance + 3 * PIN[edge], rel=0.01)
        elmore = net.loaded(PIN[edge]).elmore()
        assert len(set(elmore.values())) == 3
        assert sink_delays(skeleton, net, edge) == close(elmore, rel=0.05)
        assert sink_delays(skeleton, net, edge) == close(sink_delays(detailed, net, edge), rel=0.01)


def test_skeleton_file_holds_the_branch_point_and_three_sections_a_run(tmp_path):
    net = read_net(TRUNK3)
    text = write_spef(net.skeleton(), tmp_path / "trunk3.spef", "trunk3").read_text()
    resistors = re.findall(r"^\d+ (\S+) (\S+) (\S+)$", text.split("*RES")[1], re.M)
    # four runs (the trunk to the fork and a branch to each sink) of three sections each
    assert len(resistors) == 12
    ends = {name for a, b, _ in resistors for name in (a, b)}
    assert {"drv:Y", "snk1:A", "snk2:A", "snk3:A"} <= ends and len(ends) == 4 + 1 + 8
    assert sum(float(ohms) for a, b, ohms in resistors[:3]) * 1e3 == close(120.0, rel=1e-7)
    assert re.search(rf"^\*D_NET trunk3 {net.wire_capacitance * 1e12:.8g}$", text, re.M)
    assert '"PIN_CAP NONE"' in text


def test_rnet_without_a_falling_pi_fails(library, tmp_path):
    net = read_net(RC / "ladder2.spice")
    verilog, spef = written(net, tmp_path, "ladder2")
    header = spef.read_text().split("*D_NET")[0]
    pi = net.loaded(PIN_RISE).pi_model()
    spef.write_text(header + f"*R_NET ladder2 {(net.wire_capacitance + PIN_RISE) * 1e12:.8g}\n*DRIVER drv:Y\n"
                    f"*CELL sky130_fd_sc_hd__inv_2\n*C2_R1_C1 {pi.c_near * 1e12:.8g} {pi.resistance * 1e-3:.8g} "
                    f"{pi.c_far * 1e12:.8g}\n*LOADS\n*RC snk1:A 0.01\n*END\n")
    with pytest.raises(CheckError, match="no pi model at the driver for the fall output"):
        check_spef(library, verilog, spef)


def test_detailed_file_drops_zero_capacitors_and_is_dated(tmp_path):
    net = netlist(tmp_path, "link", ".subckt link DRV SNK1\nR1 DRV a 100\nR2 a b 100\nR3 b SNK1 100\n"
                                    "C1 a 0 2f\nC2 b 0 0\nC3 SNK1 0 1f\n.ends\n")
    text = write_spef(net, tmp_path / "link.spef", "link").read_text()
    capacitors = text.split("*CAP")[1].split("*RES")[0].split()
    assert capacitors == ["1", "link:1", "0.002", "2", "snk1:A", "0.001"]
    date = re.search(r'^\*DATE "(.+)"$', text, re.M).group(1)
    assert time.strptime(date, "%a %b %d %H:%M:%S %Y")


@pytest.mark.parametrize("old, new, message", [
    ("*RES", "*RESX", "syntax error"),
    ("*END", "", "syntax error"),
    ("snk1:A", "snk9:A", "snk9:A not found"),
    ("*T_UNIT 1 NS", "*T_UNIT 1 FS", "unknown units FS"),
])
def test_garbled_spef_fails(library, tmp_path, old, new, message):
    net = read_net(RC / "ladder2.spice")
    verilog, spef = written(net, tmp_path, "ladder2")
    spef.write_text(spef.read_text().replace(old, new, 1))
    with pytest.raises(CheckError, match=message):
        check_spef(library, verilog, spef)


def test_missing_files_fail(library, tmp_path):
    net = read_net(RC / "ladder2.spice")
    verilog, spef = written(net, tmp_path, "ladder2")
    with pytest.raises(CheckError, match="file missing"):
        check_spef(library, verilog, tmp_path / "absent.spef")
    with pytest.raises(CheckError, match="file missing"):
        check_spef(tmp_path / "absent.lib", verilog, spef)


def test_missing_sta_fails(library, tmp_path, monkeypatch):
    net = read_net(RC / "ladder2.spice")
    verilog, spef = written(net, tmp_path, "ladder2")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(CheckError, match="not found"):
        check_spef(library, verilog, spef)


def test_verilog_names_match_the_spef(tmp_path):
    net = read_net(RC / "fanout3.spice", FANOUT3)
    verilog, spef = written(net, tmp_path, "fanout3", driver_cell="sky130_fd_sc_hd__buf_8")
    text = verilog.read_text()
    assert "module fanout3_top (din, dout1, dout2, dout3);" in text
    assert "sky130_fd_sc_hd__buf_8 drv (.A(din), .X(fanout3));" in text
    spef = spef.read_text()
    assert "*I drv:X O" in spef and "*I snk3:A I" in spef
    assert re.findall(r"fanout3:\d+", spef)


def test_unannotated_driver_fails(library, tmp_path):
    net = read_net(RC / "ladder2.spice")
    verilog, spef = written(net.skeleton(), tmp_path, "ladder2")
    text = spef.read_text()
    spef.write_text(text[:text.index("*CONN")] + "*END\n")
    with pytest.raises(CheckError, match="drv/Y is partially unannotated"):
        check_spef(library, verilog, spef)


def test_reduce_writes_a_file_set_for_each_driver_and_corner(tmp_path, monkeypatch):
    nominal, near = "tt_025C_1v80", "tt_025C_0v82"
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("ULV_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(nets, "resistor_values", lambda path, temp: {})
    monkeypatch.setattr(nets, "corner", lambda name: SimpleNamespace(temp=25.0))
    monkeypatch.setattr(nets, "pin_capacitance",
                        lambda name, cell: {"capacitance": {nominal: 4.7e-15, near: 3.7e-15}[name]})
    monkeypatch.setattr(nets, "corner_names", lambda: [nominal, near])
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(f"spef:reduced/{near}/present   stages miss\n")
    folder = tmp_path / "nets"
    folder.mkdir()
    (folder / "trunk3.spice").write_text(TRUNK3.read_text())
    (folder / "close.spice").write_text(".subckt close DRV SNK1 SNK2\nR1 DRV SNK1 10\nR2 DRV n1 1k\n"
                                        "R3 n1 SNK2 1k\nC1 n1 0 50f\nC2 SNK2 0 50f\n.ends\n")
    spef = tmp_path / "build" / "spef"
    with pytest.raises(FileNotFoundError, match="run ulv-netdelay reduce first"):
        nets.spef_files(nominal)
    (spef / "inv_2" / near).mkdir(parents=True)
    (spef / "inv_2" / near / "old_reduced.spef").write_text("")

    summaries = nets.reduce_nets(folder, [nominal, near])
    assert not (spef / "inv_2" / near).exists()
    # the sink next to the driver, which the star could not reach, is a skeleton node like any other
    assert summaries[nominal]["misses"] == {}
    assert summaries[nominal]["nets"]["trunk3"]["reduced"]["nodes"] == 4 + 1 + 8
    assert summaries[nominal]["nets"]["close"]["reduced"]["nodes"] == 3 + 2 * 2
    assert 0 < summaries[nominal]["nets"]["trunk3"]["reduced"]["second_moment_error"] < 0.05
    assert summaries[near]["reduced_left_out"] == "stages miss"
    stored = json.loads((tmp_path / "build" / "nets" / f"reduced_{nominal}.json").read_text())
    assert stored["misses"] == {}
    assert stored["receiver_pin_capacitance"] == 4.7e-15

    records = nets.spef_files(nominal)
    expected = []
    for driver in ("inv_2", "buf_8"):
        expected += [nets.SpefFile("close", driver, "detailed", spef / driver / "close.spef", spef / driver / "close.v"),
                     nets.SpefFile("close", driver, "reduced", spef / driver / nominal / "close_reduced.spef",
                                   spef / driver / "close.v"),
                     nets.SpefFile("trunk3", driver, "detailed", spef / driver / "trunk3.spef",
                                   spef / driver / "trunk3.v"),
                     nets.SpefFile("trunk3", driver, "reduced", spef / driver / nominal / "trunk3_reduced.spef",
                                   spef / driver / "trunk3.v")]
    assert records == expected
    assert "*I drv:X O" in (spef / "buf_8" / nominal / "trunk3_reduced.spef").read_text()
    assert [record.form for record in nets.spef_files(near)] == ["detailed"] * 4

    (spef / "buf_8" / "trunk3.v").unlink()
    with pytest.raises(FileNotFoundError, match="testbench netlist missing"):
        nets.spef_files(nominal)
