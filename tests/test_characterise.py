import re
import subprocess
from pathlib import Path

import pytest

from ulv_netdelay import kit
from ulv_netdelay.characterise import Characteriser, misses
from ulv_netdelay.deck import Point
from ulv_netdelay.runner import SimulationError
from ulv_netdelay.timing import measure_arc_points

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"
VDD = 1.8
SLEW = 20e-12
LOAD = 5e-15


@pytest.fixture
def linear_cell(monkeypatch):
    monkeypatch.setenv("ULV_CELL_NETLISTS", str(CASES / "lincell"))
    return Characteriser("inv_2", CORNER, [SLEW], 1.5e-9)


def test_pin_capacitance(linear_cell):
    capacitance = linear_cell.pin_capacitance(SLEW)
    assert capacitance["A"]["rise"] == pytest.approx(3e-15, rel=0.01, abs=0)
    assert capacitance["A"]["fall"] == pytest.approx(3e-15, rel=0.01, abs=0)


def test_leakage(linear_cell):
    leakage = linear_cell.leakage()
    assert [when for when, _ in leakage] == ["!A", "A"]
    for _, power in leakage:
        assert power == pytest.approx(VDD ** 2 / 1e9, rel=0.01, abs=0)


REFERENCE = """* inv_2 supply energy, input {in_edge}
{header}
.include {netlist}
.temp 25
.option method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin a 0 pwl(0 {v_start} {t_start} {v_start} {t_end} {v_end})
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_2
cload y 0 {load}
.control
tran 0.2p {tstop} 0 0.5p
meas tran charge integ i(vpwr) from=0 to={tstop}
meas tran i_before find i(vpwr) at={t_quiet}
let i_after = i(vpwr)[length(i(vpwr)) - 1]
echo "energy $&charge $&i_before $&i_after"
.endc
.end
"""


def reference_energy(folder, in_edge):
    """Internal energy of one inv_2 edge from a deck of its own."""
    v_start, v_end = (0.0, VDD) if in_edge == "rise" else (VDD, 0.0)

    # 20 % to 80 % in SLEW with a derate of 1
    t_start, t_end, tstop = 100e-12, 100e-12 + SLEW / 0.6, 1.5e-9
    t_middle = (t_start + t_end) / 2
    deck = folder / f"energy_{in_edge}.sp"
    deck.write_text(REFERENCE.format(
        in_edge=in_edge, header=kit.model_header("tt"), netlist=CASES / "cells" / "sky130_fd_sc_hd__inv_2.spice",
        vdd=VDD, v_start=v_start, v_end=v_end, t_start=t_start, t_end=t_end, load=LOAD, tstop=tstop,
        t_quiet=t_start / 2))
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, check=True).stdout
    charge, i_before, i_after = (float(word) for word in next(
        line for line in log.splitlines() if line.startswith("energy ")).split()[1:])
    supplied = -VDD * charge
    leakage = -VDD * (i_before * t_middle + i_after * (tstop - t_middle))
    load_energy = LOAD * VDD ** 2 if in_edge == "fall" else 0.0
    return supplied - leakage - load_energy


@pytest.fixture(scope="module")
def energies(tmp_path_factory):
    folder = tmp_path_factory.mktemp("energy")
    inverter = Characteriser("inv_2", CORNER, [SLEW], 1.5e-9)
    inverter.run(inverter.all_states_edges(), [(SLEW, LOAD)])
    measured = {in_edge: inverter.store[(state, in_edge)][(SLEW, LOAD)].energy
                for state, in_edge in inverter.all_states_edges()}
    reference = {in_edge: reference_energy(folder, in_edge) for in_edge in ("rise", "fall")}
    return measured, reference


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_internal_energy(energies, in_edge):
    measured, reference = energies
    assert measured[in_edge] == pytest.approx(reference[in_edge], rel=0.03, abs=0)


def test_internal_energy_edges_not_swapped(energies):
    measured, reference = energies
    assert abs(reference["rise"] - reference["fall"]) > 0.5 * max(abs(value) for value in reference.values())
    assert measured["fall"] != pytest.approx(reference["rise"], rel=0.03, abs=0)
    assert measured["rise"] != pytest.approx(reference["fall"], rel=0.03, abs=0)


@pytest.mark.parametrize("table_value, true_value, expected", [
    (1.0195e-9, 1.0e-9, False),
    (1.0205e-9, 1.0e-9, True),
    (10.95e-12, 10.0e-12, False),
    (11.05e-12, 10.0e-12, True),
    (float("nan"), 10.0e-12, True),
    (10.0e-12, float("nan"), True),
    (float("inf"), 10.0e-12, True),
], ids=["inside 2 %", "past 2 %", "inside 1 ps", "past 1 ps", "table nan", "ngspice nan", "infinite"])
def test_misses(table_value, true_value, expected):
    assert misses(table_value, true_value) is expected


def fake_simulate(first):
    """ngspice stood in by the delay and slew given for every point, the rest plausible for a rising output."""
    def simulate(decks):
        return [{key: [*first, 40e-12, -1e-13, 0.0, 0.0, 0.0] for key in keys} | {"_stats": {}} for _, keys in decks]
    return simulate


@pytest.mark.parametrize("first, says", [
    ((float("nan"), 30e-12), "a result is not a finite number"),
    ((20e-12, float("inf")), "a result is not a finite number"),
    ((20e-12, 0.0), "output slew 0.0000e+00 s is not positive"),
    ((20e-12, -30e-12), "output slew -3.0000e-11 s is not positive"),
], ids=["nan delay", "infinite slew", "zero slew", "negative slew"])
def test_bad_measure_fails_its_deck(first, says):
    characteriser = Characteriser("inv_2", CORNER, [40e-12], 1.5e-9)
    state, in_edge = next(item for item in characteriser.all_states_edges() if item[1] == "fall")
    points = [Point("p0", 40e-12, 5e-15)]
    with pytest.raises(SimulationError, match=rf"^deck 'sky130_fd_sc_hd__inv_2 1 arc states {CORNER} part 1 of 1': "
                                              rf"point p0: {re.escape(says)}"):
        measure_arc_points(characteriser.view, characteriser.corner, characteriser.conv, [(state, in_edge, points)],
                           simulate=fake_simulate(first))


def test_plausible_measure_is_taken():
    characteriser = Characteriser("inv_2", CORNER, [40e-12], 1.5e-9)
    state, in_edge = next(item for item in characteriser.all_states_edges() if item[1] == "fall")
    [found] = measure_arc_points(characteriser.view, characteriser.corner, characteriser.conv,
                                 [(state, in_edge, [Point("p0", 40e-12, 5e-15)])],
                                 simulate=fake_simulate((20e-12, 30e-12)))
    assert (found["p0"].delay, found["p0"].slew) == (20e-12, 30e-12)


def test_disabled_output_capacitance_is_the_linear_value(monkeypatch):
    monkeypatch.setenv("ULV_CELL_NETLISTS", str(CASES / "lincell"))
    characteriser = Characteriser("ebufn_4", "tt_025C_1v80", [50e-12], 1.5e-9)
    capacitance = characteriser.output_capacitance(50e-12)
    assert set(capacitance) == {"!A&TE_B", "A&TE_B"}
    for value in capacitance.values():
        assert value == pytest.approx(4e-15, rel=0.01, abs=0)


def test_one_cell_writes_the_library_from_every_stored_cell(tmp_path, monkeypatch, capsys):
    import pickle

    from liberty.parser import parse_liberty
    from test_liberty import NOMINAL, inverter, stand_in

    from ulv_netdelay import characterise

    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("ULV_BUILD", str(tmp_path / "build"))
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("build:adder   not built yet\n")
    monkeypatch.setattr(characterise, "corner", lambda name: NOMINAL)
    monkeypatch.setattr(characterise, "corner_index", lambda name: {"slews": [2e-11, 1e-10], "max_transition": 1e-10})

    def characterised(self):
        result = stand_in(self.view.name)
        result.points_run, result.ngspice_s = 1234, 321.4
        return result

    monkeypatch.setattr(Characteriser, "characterise", characterised)
    stored = characterise._stored(CORNER, "inv_2")
    stored.parent.mkdir(parents=True)
    earlier = inverter()
    earlier.inputs = characterise.inputs_digest("inv_2", CORNER)
    stored.write_bytes(pickle.dumps(earlier))

    _, summary = characterise.characterise_corner(CORNER, ("nand3_1",))
    library = tmp_path / "build" / "lib" / f"ulv_netdelay_{CORNER}.lib"
    assert summary["library"] == str(library)
    names = [cell.args[0] for cell in parse_liberty(library.read_text()).get_groups("cell")]
    assert names == ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1"] == list(summary["cells"])
    assert summary["missing"] == ["a222oi_1", "mux2i_2", "ebufn_4", "buf_8"]
    assert (summary["left_out"], summary["corner_left_out"]) == ({}, None)
    assert (tmp_path / "build" / "lib" / f"{CORNER}.json").is_file()
    assert capsys.readouterr().err == (f"{CORNER}: nand3_1 done, 4 tables on a 2 x 3 grid, 1234 points run, "
                                       "321 s of ngspice CPU\n")


def test_garbled_pending_list_stops_the_corner_before_any_run(tmp_path, monkeypatch):
    from ulv_netdelay import characterise
    from ulv_netdelay.corners import PendingError

    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("ulv_netdelay:liberty:tt_025C_1v80/present\n")
    monkeypatch.setattr(characterise, "corner_index", lambda name: pytest.fail("corner index run"))
    with pytest.raises(PendingError, match="has no reason"):
        characterise.characterise_corner(CORNER, ("inv_2",))


@pytest.fixture(scope="module")
def receivers():
    """inv_2 into three real inv_2 receivers and into their library capacitance, both input edges."""
    from ulv_netdelay.stage import Stage, cell_line, run_stages

    slew, wire = 147e-12, 3e-15
    capacitance = Characteriser("inv_2", CORNER, [slew], 1.5e-9).pin_capacitance(slew)["A"]
    real = [cell_line("inv_2", f"r{k}_{{pin}}", ["{pin}", f"o{k}_{{pin}}"]) for k in range(3)]
    results = {}
    for in_edge, sink_edge in (("rise", "fall"), ("fall", "rise")):
        lumped = {"whole": 3 * capacitance[sink_edge] + wire,
                  "swapped": 3 * capacitance["rise" if sink_edge == "fall" else "fall"] + wire}
        stages = [Stage("real", real + [f"cw_{{pin}} {{pin}} 0 {wire:.3e}"], expected=300e-12)]
        stages += [Stage(name, [f"c_{{pin}} {{pin}} 0 {value:.4e}"], expected=300e-12) for name, value in lumped.items()]
        output = run_stages([dict(driver="inv_2", corner_name=CORNER, in_edge=in_edge, slew=slew, stages=stages,
                                  cells=("inv_2",))])[0]
        results[in_edge] = {name: output[f"{name}__pin"][0] for name in ("real", "whole", "swapped")}
    return results, capacitance


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_pin_capacitance_gives_the_delay_of_real_receivers(receivers, in_edge):
    delays, _ = receivers
    assert delays[in_edge]["whole"] == pytest.approx(delays[in_edge]["real"], rel=0.03)


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_pin_capacitance_edges_not_swapped(receivers, in_edge):
    delays, capacitance = receivers
    assert abs(capacitance["rise"] - capacitance["fall"]) > 0.1 * capacitance["fall"]
    assert delays[in_edge]["swapped"] != pytest.approx(delays[in_edge]["real"], rel=0.03)


def follower_delay(rising, floated, capacitance, bleed=100e3, switch=1e3):
    """Hand delay of the stand-in follower's enable: Z pulled up through the switch against the bleed, or, falling,
    held by the pull, decayed through the bleed for the float and then pulled down through both."""
    import math

    from ulv_netdelay.deck import PULL_S

    parallel = 1 / (1 / switch + 1 / bleed)
    if rising:
        driven = VDD * bleed / (bleed + switch)
        return parallel * capacitance * math.log(driven / (driven - VDD / 2))
    held = VDD * PULL_S / (PULL_S + 1 / bleed)
    level = held * math.exp(-floated / (bleed * capacitance))
    return parallel * capacitance * math.log(level / (VDD / 2))


def test_enable_starts_from_a_released_output(monkeypatch):
    """A follower behind a switch with a bleed on Z: the pull holds Z at the opposite rail, Z decays through the
    bleed from the pull's release to the switch closing, and is then pulled to the enabled level with the
    switch's time constant."""
    from ulv_netdelay.deck import FLOAT_SLEWS, Point, ramp_times

    monkeypatch.setenv("ULV_CELL_NETLISTS", str(CASES / "tristate"))
    characteriser = Characteriser("ebufn_4", CORNER, [SLEW], 1.5e-9)
    states = [(state, edge) for arc in characteriser.arcs if arc.kind == "three_state_enable"
              for state in arc.states for edge, _ in state.edges]
    load = 10e-15
    characteriser.run(states, [(SLEW, load)])

    start, end = ramp_times(Point("hand", SLEW, 0.0), characteriser.conv)
    floated = FLOAT_SLEWS * SLEW + (end - start) / 2
    capacitance = 4e-15 + load
    for state, edge in states:
        # the store keeps the settled start, with the release start's figures beside it
        kept = characteriser.store[(state, edge)][(SLEW, load)]
        assert kept.start == "settled"
        released = kept.other[0]
        assert released == pytest.approx(follower_delay(dict(state.levels)["A"], floated, capacitance), rel=0.02)


def test_enable_points_need_a_float_time():
    from ulv_netdelay.timing import measure_arc_points

    characteriser = Characteriser("ebufn_4", CORNER, [SLEW], 0.0)
    state = next(state for arc in characteriser.arcs if arc.kind == "three_state_enable" for state in arc.states)
    with pytest.raises(ValueError, match="float time"):
        measure_arc_points(characteriser.view, characteriser.corner, characteriser.conv, [(state, "fall", [])])


def test_settled_start_of_the_linear_follower(monkeypatch):
    """The follower behind a switch has no internal node, so from the settled disabled state (DC with the pull on)
    the enable gives the hand delay of the released start: Z decays through the bleed for the float and is then
    pulled to the enabled level with the switch's time constant."""
    from ulv_netdelay.deck import FLOAT_SLEWS, ramp_times, release_unit

    monkeypatch.setenv("ULV_CELL_NETLISTS", str(CASES / "tristate"))
    characteriser = Characteriser("ebufn_4", CORNER, [SLEW], 1.5e-9)
    load = 10e-15
    jobs = [(state, edge, [Point("s", SLEW, load, start="settled")]) for arc in characteriser.arcs
            if arc.kind == "three_state_enable" for state in arc.states for edge, _ in state.edges]
    found = measure_arc_points(characteriser.view, characteriser.corner, characteriser.conv, jobs,
                               simulate=characteriser.simulate, unit=characteriser.float_unit())
    fast = release_unit(1.5e-9, SLEW, characteriser.conv)[1]
    start, end = ramp_times(Point("hand", SLEW, 0.0), characteriser.conv)
    floated = FLOAT_SLEWS * SLEW + fast / 2 + (end - start) / 2
    capacitance = 4e-15 + load
    for (state, edge, _), measured in zip(jobs, found):
        assert measured["s"].start == "settled"
        hand = follower_delay(dict(state.levels)["A"], floated, capacitance)
        assert measured["s"].delay == pytest.approx(hand, rel=0.02)


def test_settled_waveforms_start_disabled_and_held():
    from ulv_netdelay.deck import FLOAT_SLEWS, PULL_S, settled_waveforms

    conv = Characteriser("inv_2", CORNER, [SLEW], 1.5e-9).conv
    control, data, (side, pull), start, end = settled_waveforms({"A": 1}, "fall", "rise", VDD, (1e-9, 5e-12, SLEW),
                                                                30e-12, conv)
    assert control[0] == (0, VDD) and control[-1] == (end, 0.0)
    assert data == {"A": [(0, VDD), (1, VDD)]}
    assert side == "low" and pull[0] == (0, PULL_S) and pull[2] == (10e-12, 0)
    assert start == pytest.approx(10e-12 + FLOAT_SLEWS * SLEW) and end == pytest.approx(start + 30e-12)


def test_unknown_enable_start_fails():
    from ulv_netdelay.deck import enable_sources

    characteriser = Characteriser("ebufn_4", CORNER, [SLEW], 1.5e-9)
    state = next(state for arc in characteriser.arcs if arc.kind == "three_state_enable" for state in arc.states)
    with pytest.raises(ValueError, match="none of release, settled"):
        enable_sources(state, "fall", "rise", VDD, 30e-12, (1e-9, 5e-12, SLEW), characteriser.conv, "warm")


def measured_at(delay, slew, step, start=""):
    from ulv_netdelay.timing import Measured

    return Measured(delay=delay, slew=slew, energy=0.0, tstop=1e-9, step=step, start=start)


def test_step_just_past_its_edge_limit():
    from ulv_netdelay.characterise import STEP_SHARE, step_too_long
    from ulv_netdelay.deck import STEPS_PER_SLEW

    limit = STEP_SHARE * 100e-12 / STEPS_PER_SLEW
    assert not step_too_long(measured_at(1e-10, 100e-12, limit * 0.999))
    assert step_too_long(measured_at(1e-10, 100e-12, limit * 1.001))


@pytest.mark.parametrize("settled_delay", [47e-12, 33e-12])
@pytest.mark.parametrize("order", [("release", "settled"), ("settled", "release")])
def test_table_holds_the_settled_start(order, settled_delay):
    """The settled start is kept whether it is the slower or the faster, and whichever start comes first."""
    from ulv_netdelay.characterise import table_start

    runs = {"release": measured_at(40e-12, 30e-12, 1e-12, "release"),
            "settled": measured_at(settled_delay, 25e-12, 1e-12, "settled")}
    kept = table_start({start: runs[start] for start in order})
    assert kept.start == "settled" and kept.delay == settled_delay and kept.other == (40e-12, 30e-12)


@pytest.mark.parametrize("table, other, expected", [
    (105.01e-12, 100e-12, True), (104.99e-12, 100e-12, False), (94.99e-12, 100e-12, True),
    (12.01e-12, 10e-12, True), (11.99e-12, 10e-12, False), (float("nan"), 10e-12, True),
])
def test_start_misses(table, other, expected):
    from ulv_netdelay.characterise import start_misses

    assert start_misses(table, other) is expected


def test_coarse_step_runs_again_with_its_own_edge(monkeypatch):
    """A point whose step was longer than its measured edge allows runs once more, with its own delay and slew as
    the estimate, and the second run's figures are kept; a second run still too coarse fails."""
    from ulv_netdelay import characterise

    calls = []

    def fake(view, corn, conv, jobs, section=None, seed=None, simulate=None, unit=None):
        calls.append(jobs)
        results = []
        for state, in_edge, points in jobs:
            results.append({point.key: measured_at(50e-12, 100e-12 if point.slew_guess else 95e-12,
                                                   1e-12 if point.slew_guess else 169e-12) for point in points})
        return results

    monkeypatch.setattr(characterise, "measure_arc_points", fake)
    inverter = characterise.Characteriser("inv_2", CORNER, [SLEW], 1.5e-9)
    inverter.run(inverter.all_states_edges(), [(SLEW, LOAD)])
    assert len(calls) == 2
    assert all(point.slew_guess == 95e-12 and point.delay_guess == 50e-12 for _, _, points in calls[1]
               for point in points)
    assert all(value[(SLEW, LOAD)].slew == 100e-12 for value in inverter.store.values())
    assert inverter.points_rerun == 2

    def still_coarse(view, corn, conv, jobs, section=None, seed=None, simulate=None, unit=None):
        return [{point.key: measured_at(50e-12, 95e-12, 169e-12) for point in points} for _, _, points in jobs]

    monkeypatch.setattr(characterise, "measure_arc_points", still_coarse)
    inverter = characterise.Characteriser("inv_2", CORNER, [SLEW], 1.5e-9)
    with pytest.raises(SimulationError, match="still exceeds"):
        inverter.run(inverter.all_states_edges(), [(SLEW, LOAD)])


def test_without_arcs_drops_the_listed_kind_only():
    from ulv_netdelay.characterise import CellResult, without_arcs

    result = CellResult(kit.cell_view("ebufn_4"), [1e-11], [1e-15],
                        tables={("A", "combinational", "positive_unate", "rise"): {},
                                ("TE_B", "three_state_enable", "negative_unate", "rise"): {},
                                ("TE_B", "three_state_enable", "negative_unate", "fall"): {}},
                        disable={("TE_B", "three_state_disable", "positive_unate", "rise"): [1e-11]})
    kept = without_arcs(result, "ebufn_4", {"ebufn_4/TE_B/three_state_enable": "left out: 9 %"})
    assert list(kept.tables) == [("A", "combinational", "positive_unate", "rise")]
    assert list(kept.disable) == list(result.disable) and len(result.tables) == 3
    assert without_arcs(result, "ebufn_4", {"inv_2/A/combinational": "r"}) is result
    with pytest.raises(ValueError, match="which it does not have"):
        without_arcs(result, "ebufn_4", {"ebufn_4/A/three_state_enable": "r"})
