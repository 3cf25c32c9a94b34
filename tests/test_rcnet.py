import math
from pathlib import Path

import numpy as np
import pytest

from ulv_netdelay.rcnet import NetError, RCNet, ReductionMiss, parse_number, read_net

RC = Path(__file__).resolve().parent / "cases" / "rc"
FANOUT3 = {"X0": 100.0, "X1": 50.0, "X2": 300.0, "X3": 50.0, "X4": 600.0, "X5": 50.0}


def close(expected, rel, absolute=0.0):
    return pytest.approx(expected, rel=rel, abs=absolute)


def uniform_line(path, sections, resistance, capacitance):
    lines = [f".subckt line{sections} DRV SNK1"]
    nodes = ["DRV"] + [f"n{k}" for k in range(1, sections)] + ["SNK1"]
    for k in range(sections):
        lines.append(f"R{k} {nodes[k]} {nodes[k + 1]} {resistance / sections!r}")
        lines.append(f"C{k} {nodes[k + 1]} 0 {capacitance / sections!r}")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_two_section_ladder_by_formula():
    net = read_net(RC / "ladder2.spice")
    r1, r2, c1, c2 = 100.0, 200.0, 10e-15, 20e-15

    elmore_n1 = r1 * (c1 + c2)
    elmore_snk = elmore_n1 + r2 * c2
    second_n1 = r1 * (c1 * elmore_n1 + c2 * elmore_snk)
    second_snk = r1 * c1 * elmore_n1 + (r1 + r2) * c2 * elmore_snk
    y1 = c1 + c2
    y2 = -(c1 * elmore_n1 + c2 * elmore_snk)
    y3 = c1 * second_n1 + c2 * second_snk
    c_far = y2 ** 2 / y3
    c_near = y1 - c_far
    r_pi = -y3 ** 2 / y2 ** 3

    assert net.admittance_moments() == close((y1, y2, y3), rel=1e-12)
    assert tuple(net.pi_model()) == close((c_near, r_pi, c_far), rel=1e-12)
    assert net.transfer_moments()["SNK1"] == close((-elmore_snk, second_snk), rel=1e-12)
    assert net.elmore()["SNK1"] == close(elmore_snk, rel=1e-12)
    assert net.d2m()["SNK1"] == close(math.log(2) * elmore_snk ** 2 / math.sqrt(second_snk), rel=1e-12)


def test_pi_model_keeps_the_three_moments():
    net = read_net(RC / "fanout3.spice", FANOUT3)
    c_near, r_pi, c_far = net.pi_model()
    assert (c_near + c_far, -r_pi * c_far ** 2, r_pi ** 2 * c_far ** 3) == close(net.admittance_moments(),
                                                                                       rel=1e-9)


@pytest.mark.parametrize("sections", [1, 2, 10, 1000])
def test_uniform_line_elmore(tmp_path, sections):
    resistance, capacitance = 1e3, 100e-15
    net = read_net(uniform_line(tmp_path / "line.spice", sections, resistance, capacitance))
    elmore = net.elmore()["SNK1"]
    assert elmore == close(resistance * capacitance * (sections + 1) / (2 * sections), rel=1e-9)
    if sections >= 100:
        assert elmore == close(resistance * capacitance / 2, rel=0.01)
    if sections == 1:
        assert net.d2m()["SNK1"] == close(resistance * capacitance * math.log(2), rel=1e-9)


def dense_moments(net):
    """The same MNA as a dense system: node voltages and the source current, solved with numpy."""
    index = {node: i for i, node in enumerate(net.nodes)}
    size = len(net.nodes) + 1
    matrix = np.zeros((size, size))
    for a, b, ohms in net.resistors:
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohms
        matrix[j, j] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    matrix[index[net.driver], -1] = matrix[-1, index[net.driver]] = 1.0
    capacitance = np.zeros((size, size))
    for node, farads in net.capacitors:
        capacitance[index[node], index[node]] += farads
    excitation = np.zeros(size)
    excitation[-1] = 1.0
    moments = [np.linalg.solve(matrix, excitation)]
    for _ in range(3):
        moments.append(np.linalg.solve(matrix, -capacitance @ moments[-1]))
    return index, moments


def test_mesh_against_dense_solve():
    net = read_net(RC / "mesh.spice")
    index, moments = dense_moments(net)
    assert net.admittance_moments() == close([-moments[k][-1] for k in (1, 2, 3)], rel=1e-9)
    for sink in net.sinks:
        assert net.transfer_moments()[sink] == close((moments[1][index[sink]], moments[2][index[sink]]),
                                                            rel=1e-9)


def test_opening_the_loop_slows_every_sink(tmp_path):
    net = read_net(RC / "mesh.spice")
    tree = tmp_path / "mesh.spice"
    tree.write_text("".join(line for line in (RC / "mesh.spice").open() if not line.startswith("R7 ")))
    opened = read_net(tree)
    assert len(opened.resistors) == len(net.resistors) - 1
    assert all(opened.elmore()[sink] > net.elmore()[sink] for sink in net.sinks)


def test_mesh_charge_balance():
    net = read_net(RC / "mesh.spice")
    _, moments = dense_moments(net)
    y2 = sum(farads * moments[1][net.nodes.index(node)] for node, farads in net.capacitors)
    assert net.admittance_moments()[0] == close(net.wire_capacitance, rel=1e-12)
    assert net.admittance_moments()[1] == close(y2, rel=1e-9)


def test_magic_form_with_resistor_values():
    net = read_net(RC / "fanout3.spice", FANOUT3)
    assert net.sinks == ["SNK1", "SNK2", "SNK3"]
    assert net.wire_capacitance == close(4.6547e-15, rel=1e-12)
    assert len(net.resistors) == 6
    elmore = net.elmore()
    assert elmore["SNK1"] < elmore["SNK2"] < elmore["SNK3"]
    by_callable = read_net(RC / "fanout3.spice", lambda path: FANOUT3)
    assert by_callable.elmore() == close(elmore, rel=1e-12)


def test_cap_scale():
    net = read_net(RC / "ladder2.spice")
    scaled = read_net(RC / "ladder2.spice", cap_scale=2.0)
    assert scaled.wire_capacitance == close(2 * net.wire_capacitance, rel=1e-12)
    assert scaled.elmore()["SNK1"] == close(2 * net.elmore()["SNK1"], rel=1e-12)


def test_loaded_adds_capacitance_at_sinks_only():
    net = read_net(RC / "fanout3.spice", FANOUT3)
    loaded = net.loaded({"SNK2": 4e-15, "SNK3": 5e-15})
    before, after = net.node_capacitance(), loaded.node_capacitance()
    assert {node: after[node] - before[node] for node in net.nodes} == close(
        {node: {"SNK2": 4e-15, "SNK3": 5e-15}.get(node, 0.0) for node in net.nodes}, rel=0, absolute=1e-24)
    assert loaded.wire_capacitance == net.wire_capacitance
    assert loaded.total_capacitance == close(net.wire_capacitance + 9e-15, rel=1e-12)
    assert net.pin_caps == {}
    assert all(loaded.elmore()[sink] > net.elmore()[sink] for sink in net.sinks)
    every = net.loaded(2e-15)
    assert every.pin_caps == {"SNK1": 2e-15, "SNK2": 2e-15, "SNK3": 2e-15}
    with pytest.raises(NetError, match="not sinks"):
        net.loaded({"a_100_200#": 1e-15})


def test_star_keeps_each_sink_elmore_delay():
    net = read_net(RC / "trunk3.spice")
    pins = {"SNK1": 4.7e-15, "SNK2": 2e-15, "SNK3": 3.5e-15}
    star = net.star(pins)
    assert star.pin_caps == {}
    assert tuple(star.pi_model()) == close(tuple(net.pi_model()), rel=1e-9)
    assert star.wire_capacitance == close(net.wire_capacitance, rel=1e-12)
    branches = [ohms for _, sink, ohms in star.resistors if sink in star.sinks]
    assert len(set(branches)) == 3 and min(branches) > 0
    elmore = net.loaded(pins).elmore()
    assert len(set(elmore.values())) == 3
    assert star.loaded(pins).elmore() == close(elmore, rel=1e-9)


def test_star_with_a_sink_near_the_driver_misses(tmp_path):
    path = tmp_path / "near.spice"
    path.write_text(".subckt near DRV SNK1 SNK2\nR1 DRV SNK1 10\nR2 DRV n1 1k\nR3 n1 SNK2 1k\n"
                    "C1 n1 0 50f\nC2 SNK2 0 50f\n.ends\n")
    with pytest.raises(ReductionMiss, match="near: the star's resistor to SNK1 would be -") as miss:
        read_net(path).star(4.7e-15)
    assert (miss.value.net, miss.value.part) == ("near", "SNK1") and miss.value.value < 0
    with pytest.raises(ReductionMiss, match="fanout3: the star's resistor to SNK1"):
        read_net(RC / "fanout3.spice", FANOUT3).star(4.7e-15)
    with pytest.raises(NetError, match="pin capacitance above zero at SNK2"):
        read_net(path).star({"SNK1": 4.7e-15})
    with pytest.raises(NetError, match="wire alone"):
        read_net(path).loaded(1e-15).star(4.7e-15)


@pytest.mark.parametrize("text, value", [("0.1547f", 0.1547e-15), ("1e-15", 1e-15), ("2.5meg", 2.5e6), ("3M", 3e-3),
                                         ("-4k", -4e3), (".5p", 0.5e-12), ("7", 7.0)])
def test_number_parser(text, value):
    assert parse_number(text) == close(value, rel=1e-15)


@pytest.mark.parametrize("text", ["0.1.5f", "f", "1fF", "1e", "1 f", "", "1,5f", "nan", "0x10"])
def test_number_parser_refuses(text):
    with pytest.raises(ValueError):
        parse_number(text)


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "capacitance value '0.1.5f' not understood"),
    ("floating.spice", "no resistive path from DRV to n3, n4"),
    ("no_driver.spice", "no DRV port"),
    ("unknown_element.spice", "unknown element: L1"),
    ("coupling.spice", "one signal node and ground"),
])
def test_bad_netlists_raise(name, message):
    with pytest.raises(NetError, match=message) as error:
        read_net(RC / name)
    assert name in str(error.value)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(NetError, match="missing") as error:
        read_net(tmp_path / "absent.spice")
    assert "absent.spice" in str(error.value)


def test_resistor_values_must_match_the_instances():
    missing = dict(FANOUT3)
    del missing["X4"]
    with pytest.raises(NetError, match="no resistance given for X4"):
        read_net(RC / "fanout3.spice", missing)
    with pytest.raises(NetError, match="not in the netlist: X9"):
        read_net(RC / "fanout3.spice", dict(FANOUT3, X9=1.0))


def test_empty_and_binary_files_raise(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(NetError, match="no subcircuit"):
        read_net(empty)
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(NetError, match="binary.spice"):
        read_net(binary)


def test_model_resistor_in_r_form(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".subckt short DRV SNK1\nR0 DRV SNK1 sky130_fd_pr__res_generic_m2 w=0.14 l=1.5\n"
                    "C0 SNK1 VSUBS 2f\n.ends\n")
    net = read_net(path, {"R0": 250.0})
    assert net.elmore()["SNK1"] == close(250.0 * 2e-15, rel=1e-12)
    with pytest.raises(NetError, match="no resistance given for R0"):
        read_net(path)


def test_resistors_that_close_a_loop():
    mesh = read_net(RC / "mesh.spice")
    assert mesh.loop_resistors() == ["line 7: R5", "line 9: R7"]
    assert mesh.loaded(2e-15).loop_resistors() == ["line 7: R5", "line 9: R7"]
    assert mesh.star(2e-15).loop_resistors() == []
    assert read_net(RC / "fanout3.spice", FANOUT3).loop_resistors() == []
    ring = RCNet("ring", "ring.spice", ["DRV", "SNK1"],
                 [("DRV", "SNK1", 10.0), ("SNK1", "a", 10.0), ("a", "DRV", 10.0)], [("a", 1e-15)])
    assert ring.loop_resistors() == ["resistor a to DRV"]


def test_origins_must_match_the_resistors():
    with pytest.raises(NetError, match="1 origins given for 2 resistors"):
        RCNet("pair", "pair.spice", ["DRV", "SNK1"], [("DRV", "a", 10.0), ("a", "SNK1", 10.0)], [], [(2, "R1")])
