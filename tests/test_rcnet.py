import math
from pathlib import Path

import numpy as np
import pytest

from ulv_netdelay.rcnet import _spread, NetError, RCNet, ReductionMiss, parse_number, read_net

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


def path_resistance(net, sink):
    """Resistance from the driver to a sink of a tree, by walking the resistors."""
    neighbours = {}
    for a, b, ohms in net.resistors:
        neighbours.setdefault(a, []).append((b, ohms))
        neighbours.setdefault(b, []).append((a, ohms))
    found, stack = {net.driver: 0.0}, [net.driver]
    while stack:
        node = stack.pop()
        for other, ohms in neighbours[node]:
            if other not in found:
                found[other] = found[node] + ohms
                stack.append(other)
    return found[sink]


def unbalanced(tmp_path):
    """A hand-made tree: a trunk with a sink part-way along it, then a fork into branches of 10, 100 and 300 um
    worth of wire, with a stub that reaches no sink."""
    path = tmp_path / "unbalanced.spice"
    path.write_text(".subckt unbalanced DRV SNK1 SNK2 SNK3 SNK4\n"
                    "R1 DRV t1 20\nR2 t1 SNK1 20\nR3 SNK1 t2 30\nR4 t2 fork 25\n"
                    "R5 fork SNK2 8\nR6 fork b1 40\nR7 b1 b2 45\nR8 b2 SNK3 35\n"
                    "R9 fork c1 100\nR10 c1 c2 100\nR11 c2 c3 110\nR12 c3 SNK4 90\nR13 t2 stub 60\n"
                    "C1 t1 0 5f\nC2 SNK1 0 2f\nC3 t2 0 7f\nC4 fork 0 1f\nC5 SNK2 0 1f\nC6 b1 0 4f\nC7 b2 0 6f\n"
                    "C8 SNK3 0 2f\nC9 c1 0 9f\nC10 c2 0 11f\nC11 c3 0 8f\nC12 SNK4 0 3f\nC13 stub 0 6f\n.ends\n")
    return read_net(path)


def test_skeleton_keeps_every_path_resistance_and_elmore_delay(tmp_path):
    net = unbalanced(tmp_path)
    skeleton = net.skeleton()
    assert skeleton.pin_caps == {}
    assert all(ohms > 0 for _, _, ohms in skeleton.resistors)
    assert all(farads >= 0 for _, farads in skeleton.capacitors)
    assert skeleton.wire_capacitance == close(net.wire_capacitance, rel=1e-12)
    # the driver, the fork, the four sinks, and two inner nodes a run: five runs
    assert len(skeleton.nodes) == 6 + 2 * 5 and len(skeleton.resistors) == 3 * 5
    for sink in net.sinks:
        assert path_resistance(skeleton, sink) == close(path_resistance(net, sink), rel=1e-12)
    pins = {"SNK1": 4.7e-15, "SNK2": 2e-15, "SNK3": 3.5e-15, "SNK4": 4e-15}
    elmore = net.loaded(pins).elmore()
    assert len(set(elmore.values())) == 4
    assert skeleton.loaded(pins).elmore() == close(elmore, rel=1e-9)
    assert net.elmore()["SNK4"] != close(elmore["SNK4"], rel=1e-3)


def test_skeleton_of_a_two_section_ladder_by_hand():
    # R1 100 ohm to n1 with 10 fF, R2 200 ohm to the sink with 20 fF: one run of 300 ohm whose inner 10 fF sits at
    # 100 ohm, a first moment of 1e-12 ohm F; a third of it on each inner node leaves 1e-12 / 300 - 10/3 fF = 0
    # for the sink end and 10/3 fF for the driver
    net = read_net(RC / "ladder2.spice")
    skeleton = net.skeleton()
    assert [ohms for _, _, ohms in skeleton.resistors] == close([100.0, 100.0, 100.0], rel=1e-12)
    caps = dict(skeleton.capacitors)
    assert caps["DRV"] == close(10e-15 / 3, rel=1e-9)
    assert caps["SNK1:1"] == close(10e-15 / 3, rel=1e-12) and caps["SNK1:2"] == close(10e-15 / 3, rel=1e-12)
    assert caps["SNK1"] == close(20e-15, rel=1e-9)
    # sink moments by hand: m1 = -(100 x 30 fF + 200 x 20 fF) = -7e-12 s, and
    # m2 = -(100 x 10 fF x m1(n1) + 300 x 20 fF x m1(SNK1)) with m1(n1) = -100 x 30 fF = -3e-12 s
    first, second = net.transfer_moments()["SNK1"]
    assert first == close(-7e-12, rel=1e-12)
    assert second == close(-(100 * 10e-15 * -3e-12 + 300 * 20e-15 * -7e-12), rel=1e-12)
    # the skeleton keeps m1; its m2 by hand, with m1 of its inner nodes -2.667e-12 s and -5e-12 s, is 2.7 % high
    kept_first, kept_second = skeleton.transfer_moments()["SNK1"]
    assert kept_first == close(first, rel=1e-12)
    third = 10e-15 / 3
    by_hand = -(100 * third * -(100 * (2 * third + 20e-15)) + 200 * third * -5e-12 + 300 * 20e-15 * -7e-12)
    assert kept_second == close(by_hand, rel=1e-12)
    assert kept_second / second - 1 == close(0.0272, rel=0.01)


def test_skeleton_of_a_uniform_ladder_by_hand(tmp_path):
    # four equal sections of 100 ohm and 10 fF at their far nodes: inner moment 100 x 10 + 200 x 10 + 300 x 10
    path = tmp_path / "ladder4.spice"
    path.write_text(".subckt ladder4 DRV SNK1\nR1 DRV n1 100\nR2 n1 n2 100\nR3 n2 n3 100\nR4 n3 SNK1 100\n"
                    "C1 n1 0 10f\nC2 n2 0 10f\nC3 n3 0 10f\nC4 SNK1 0 10f\n.ends\n")
    skeleton = read_net(path).skeleton()
    assert [ohms for _, _, ohms in skeleton.resistors] == close([400 / 3] * 3, rel=1e-12)
    caps = dict(skeleton.capacitors)
    # 30 fF inner: 10 fF on each inner node, the end keeps 6000/400 - 10 = 5 fF more, the driver the rest
    assert caps["SNK1:1"] == close(10e-15, rel=1e-12) and caps["SNK1:2"] == close(10e-15, rel=1e-12)
    assert caps["SNK1"] == close(10e-15 + 5e-15, rel=1e-12)
    assert caps["DRV"] == close(5e-15, rel=1e-12)
    # sink moments by hand: m1 = -(100 x 40f + 100 x 30f + 100 x 20f + 100 x 10f) = -1e-11
    first, _ = skeleton.transfer_moments()["SNK1"]
    assert first == close(-1e-11, rel=1e-12)
    assert read_net(path).transfer_moments()["SNK1"][0] == close(first, rel=1e-12)


@pytest.mark.parametrize("wire, moment, total, spread", [
    (30e-15, 15e-15 * 300, 300.0, (5e-15, 10e-15, 10e-15, 5e-15)),
    (30e-15, 10e-15 * 300, 300.0, (10e-15, 10e-15, 10e-15, 0.0)),
    # the capacitance's centre at a tenth of the run, three tenths of the way from the start node to the first inner
    (30e-15, 3e-15 * 300, 300.0, (21e-15, 9e-15, 0.0, 0.0)),
    # and at nine tenths, seven tenths of the way from the second inner node to the end
    (30e-15, 27e-15 * 300, 300.0, (0.0, 0.0, 9e-15, 21e-15)),
    (0.0, 0.0, 300.0, (0.0, 0.0, 0.0, 0.0)),
])
def test_spread_keeps_the_capacitance_and_its_first_moment(wire, moment, total, spread):
    found = _spread(wire, moment, total)
    assert found == close(spread, rel=1e-9, absolute=1e-27)
    assert sum(found) == close(wire, rel=1e-12)
    assert sum(total * k / 3 * value for k, value in enumerate(found)) == close(moment, rel=1e-9, absolute=1e-30)


def test_spread_past_the_run_is_refused():
    assert _spread(30e-15, 31e-15 * 300, 300.0) is None
    assert _spread(30e-15, -1e-15 * 300, 300.0) is None


def test_skeleton_of_a_run_with_its_capacitance_near_the_driver(tmp_path):
    path = tmp_path / "lopsided.spice"
    path.write_text(".subckt lopsided DRV SNK1\nR1 DRV n1 100\nR2 n1 SNK1 1000\nC1 n1 0 10f\nC2 SNK1 0 5f\n.ends\n")
    net = read_net(path)
    skeleton = net.skeleton()
    assert all(farads >= 0 for _, farads in skeleton.capacitors)
    assert skeleton.loaded(4e-15).elmore() == close(net.loaded(4e-15).elmore(), rel=1e-12)


def test_skeleton_refuses_a_loaded_net_or_a_loop(tmp_path):
    with pytest.raises(NetError, match="wire alone"):
        read_net(RC / "trunk3.spice").loaded(1e-15).skeleton()
    with pytest.raises(NetError, match="closes a loop"):
        read_net(RC / "mesh.spice").skeleton()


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
    assert read_net(RC / "fanout3.spice", FANOUT3).loop_resistors() == []
    ring = RCNet("ring", "ring.spice", ["DRV", "SNK1"],
                 [("DRV", "SNK1", 10.0), ("SNK1", "a", 10.0), ("a", "DRV", 10.0)], [("a", 1e-15)])
    assert ring.loop_resistors() == ["resistor a to DRV"]


def test_origins_must_match_the_resistors():
    with pytest.raises(NetError, match="1 origins given for 2 resistors"):
        RCNet("pair", "pair.spice", ["DRV", "SNK1"], [("DRV", "a", 10.0), ("a", "SNK1", 10.0)], [], [(2, "R1")])
