import re
from pathlib import Path

import pytest

from ulv_netdelay.characterise import CellResult, Corner
from ulv_netdelay.checks.kitarcs import CheckError
from ulv_netdelay.checks.readers import check_spef
from ulv_netdelay.kit import CellView
from ulv_netdelay.liberty import write_library
from ulv_netdelay.rcnet import read_net
from ulv_netdelay.spef import write_reduced_spef, write_spef

RC = Path(__file__).resolve().parent / "cases" / "rc"
FANOUT3 = {"X0": 100.0, "X1": 50.0, "X2": 300.0, "X3": 50.0, "X4": 600.0, "X5": 50.0}
PIN_RISE, PIN_FALL = 4.6e-15, 4.8e-15
# OpenSTA keeps an *R_NET under the rise transition, so the reduced files carry the rise pin capacitance
REDUCED_PIN = PIN_RISE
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


def spef_values(path, keyword):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(rf"^\*{keyword} (\S+) (\S+)$", path.read_text(), re.M)}


def test_detailed_spef_is_read_without_warning(library, tmp_path):
    net = read_net(RC / "ladder2.spice")
    verilog = write_spef(net, tmp_path / "ladder2.spef", "ladder2")
    assert verilog == tmp_path / "ladder2.v"
    report = check_spef(library, verilog, tmp_path / "ladder2.spef")
    assert "drv/Y" not in report["unannotated"]
    assert report["capacitance"]["wire"][1] == close(net.wire_capacitance, rel=1e-4)
    assert set(report["wire_delay"]) == {"snk1/A"}


def test_driver_load_is_wire_plus_pin_capacitance(library, tmp_path):
    net = read_net(RC / "fanout3.spice", FANOUT3)
    verilog = write_spef(net, tmp_path / "fanout3.spef", "fanout3")
    low, high = check_spef(library, verilog, tmp_path / "fanout3.spef")["capacitance"]["total"]
    assert low == close(net.wire_capacitance + 3 * PIN_RISE, rel=0.01)
    assert high == close(net.wire_capacitance + 3 * PIN_FALL, rel=0.01)


def test_detailed_sink_delays_follow_elmore(library, tmp_path):
    net = read_net(RC / "fanout3.spice", FANOUT3)
    verilog = write_spef(net, tmp_path / "fanout3.spef", "fanout3")
    delays = check_spef(library, verilog, tmp_path / "fanout3.spef")["wire_delay"]
    elmore = net.loaded(PIN_FALL).elmore()
    for sink in net.sinks:
        assert delays[f"snk{sink[3:]}/A"] == close(elmore[sink], rel=0.05)


@pytest.mark.xfail(strict=True, reason="OpenSTA 3.1 reduces a detailed net by a tree walk and drops the resistor "
                                       "that closes each loop, so mesh sink delays come out too long")
def test_detailed_mesh_delays_follow_elmore(library, tmp_path):
    net = read_net(RC / "mesh.spice")
    verilog = write_spef(net, tmp_path / "mesh.spef", "mesh")
    delays = check_spef(library, verilog, tmp_path / "mesh.spef")["wire_delay"]
    elmore = net.loaded(PIN_FALL).elmore()
    for sink in net.sinks:
        assert delays[f"snk{sink[3:]}/A"] == close(elmore[sink], rel=0.05)


def test_reduced_mesh_keeps_its_own_delays(library, tmp_path):
    net = read_net(RC / "mesh.spice")
    spef = tmp_path / "mesh_reduced.spef"
    delays = check_spef(library, write_reduced_spef(net, spef, "mesh", pin_caps=REDUCED_PIN), spef)["wire_delay"]
    elmore = net.loaded(REDUCED_PIN).elmore()
    for sink in net.sinks:
        assert delays[f"snk{sink[3:]}/A"] == close(elmore[sink], rel=0.05)


def test_reduced_spef_keeps_each_sink_delay(library, tmp_path):
    net = read_net(RC / "fanout3.spice", FANOUT3)
    spef = tmp_path / "fanout3_reduced.spef"
    verilog = write_reduced_spef(net, spef, "fanout3", pin_caps=REDUCED_PIN)
    report = check_spef(library, verilog, spef)
    written = spef_values(spef, "RC")
    assert len(set(written.values())) == 3
    elmore = net.loaded(REDUCED_PIN).elmore()
    for sink in net.sinks:
        assert written[f"snk{sink[3:]}:A"] * 1e-9 == close(elmore[sink], rel=1e-6)
        assert report["wire_delay"][f"snk{sink[3:]}/A"] == close(elmore[sink], rel=0.05)
    assert report["load"] == close(net.wire_capacitance + 3 * PIN_FALL, rel=0.01)


def test_reduced_pi_model_in_spef_order(tmp_path):
    net = read_net(RC / "ladder2.spice")
    spef = tmp_path / "ladder2.spef"
    write_reduced_spef(net, spef, "ladder2")
    values = re.search(r"^\*C2_R1_C1 (\S+) (\S+) (\S+)$", spef.read_text(), re.M).groups()
    c_near, resistance, c_far = net.pi_model()
    assert [float(value) for value in values] == close([c_near * 1e12, resistance * 1e-3, c_far * 1e12],
                                                               rel=1e-6)
    assert '"PIN_CAP NONE"' in spef.read_text()


@pytest.mark.parametrize("name", ["fanout3", "ladder2"])
def test_wire_alone_reduced_spef_fails(library, tmp_path, name):
    net = read_net(RC / f"{name}.spice", FANOUT3 if name == "fanout3" else None)
    spef = tmp_path / f"{name}_reduced.spef"
    verilog = write_reduced_spef(net, spef, name)
    with pytest.raises(CheckError, match="must include the receivers' pin capacitance"):
        check_spef(library, verilog, spef)


@pytest.mark.parametrize("old, new, message", [
    ("*RES", "*RESX", "syntax error"),
    ("*END", "", "syntax error"),
    ("snk1:A", "snk9:A", "snk9:A not found"),
    ("*T_UNIT 1 NS", "*T_UNIT 1 FS", "unknown units FS"),
])
def test_garbled_spef_fails(library, tmp_path, old, new, message):
    net = read_net(RC / "ladder2.spice")
    spef = tmp_path / "ladder2.spef"
    verilog = write_spef(net, spef, "ladder2")
    spef.write_text(spef.read_text().replace(old, new, 1))
    with pytest.raises(CheckError, match=message):
        check_spef(library, verilog, spef)


def test_missing_files_fail(library, tmp_path):
    net = read_net(RC / "ladder2.spice")
    verilog = write_spef(net, tmp_path / "ladder2.spef", "ladder2")
    with pytest.raises(CheckError, match="file missing"):
        check_spef(library, verilog, tmp_path / "absent.spef")
    with pytest.raises(CheckError, match="file missing"):
        check_spef(tmp_path / "absent.lib", verilog, tmp_path / "ladder2.spef")


def test_missing_sta_fails(library, tmp_path, monkeypatch):
    net = read_net(RC / "ladder2.spice")
    verilog = write_spef(net, tmp_path / "ladder2.spef", "ladder2")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(CheckError, match="not found"):
        check_spef(library, verilog, tmp_path / "ladder2.spef")


def test_verilog_names_match_the_spef(tmp_path):
    net = read_net(RC / "fanout3.spice", FANOUT3)
    verilog = write_spef(net, tmp_path / "fanout3.spef", "fanout3", driver_cell="sky130_fd_sc_hd__buf_8")
    text = verilog.read_text()
    assert "module fanout3_top (din, dout1, dout2, dout3);" in text
    assert "sky130_fd_sc_hd__buf_8 drv (.A(din), .X(fanout3));" in text
    spef = (tmp_path / "fanout3.spef").read_text()
    assert "*I drv:X O" in spef and "*I snk3:A I" in spef
    assert re.findall(r"fanout3:\d+", spef)


def test_unannotated_driver_fails(library, tmp_path):
    net = read_net(RC / "ladder2.spice")
    spef = tmp_path / "ladder2.spef"
    verilog = write_reduced_spef(net, spef, "ladder2", pin_caps=REDUCED_PIN)
    text = spef.read_text()
    spef.write_text(text[:text.index("*DRIVER")] + "*END\n")
    with pytest.raises(CheckError, match="drv/Y is unannotated"):
        check_spef(library, verilog, spef)
