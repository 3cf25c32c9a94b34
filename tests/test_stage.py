import pytest

from ulv_netdelay.characterise import Characteriser
from ulv_netdelay.stage import Stage, run_stages

SLEW = 50e-12
LOAD = 10e-15


@pytest.fixture(scope="module")
def stages():
    loads = [Stage("lumped", [f"c_{{pin}} {{pin}} 0 {LOAD:.3e}"], expected=200e-12),
             Stage("split", [f"c1_{{pin}} {{pin}} 0 {LOAD / 2:.3e}", "r_{pin} {pin} far_{pin} 1e-3",
                             f"c2_{{pin}} far_{{pin}} 0 {LOAD / 2:.3e}"], expected=200e-12)]
    return run_stages([dict(driver="inv_2", corner_name="tt_025C_1v80", in_edge=edge, slew=SLEW, stages=loads)
                       for edge in ("rise", "fall")])


def test_stage_delay_matches_the_arc_deck(stages):
    characteriser = Characteriser("inv_2", "tt_025C_1v80", [SLEW], 1.5e-9)
    characteriser.run(characteriser.all_states_edges(), [(SLEW, LOAD)])
    for (state, in_edge), result in zip(characteriser.all_states_edges(), stages):
        measured = characteriser.store[(state, in_edge)][(SLEW, LOAD)]
        assert result["lumped__pin"][0] == pytest.approx(measured.delay, rel=0.01)
        assert result["lumped__pin"][1] == pytest.approx(measured.slew, rel=0.01)


def test_pi_without_resistance_is_the_lumped_load(stages):
    for result in stages:
        assert result["split__pin"][0] == pytest.approx(result["lumped__pin"][0], rel=1e-3)


def test_rise_and_fall_differ(stages):
    assert stages[0]["lumped__pin"][0] != pytest.approx(stages[1]["lumped__pin"][0], rel=0.05)


@pytest.mark.parametrize("start", ["release", "settled"])
def test_enabling_stage_matches_the_arc_deck(monkeypatch, start):
    """The stand-in three-state follower with its bleed: the stage deck's sources from either start give the arc
    deck's enable delay and slew from that start, where a start held by .ic would not."""
    from pathlib import Path

    cases = Path(__file__).resolve().parent / "cases"
    monkeypatch.setenv("ULV_CELL_NETLISTS", str(cases / "tristate"))
    characteriser = Characteriser("ebufn_4", "tt_025C_1v80", [SLEW], 1.5e-9)
    chosen = [(state, edge) for arc in characteriser.arcs if arc.kind == "three_state_enable"
              for state in arc.states for edge, _ in state.edges]
    characteriser.run(chosen, [(SLEW, LOAD)])

    unit = characteriser.float_unit()
    stages = [Stage(f"en{index}", [f"c_{{pin}} {{pin}} 0 {LOAD:.3e}"], expected=200e-12, driver="ebufn_4",
                    in_edge=edge, switching="TE_B", levels=dict(state.levels), out_edge=state.edges[0][1],
                    release=(unit, tuple(sorted(dict(state.driving).items())), start))
              for index, (state, edge) in enumerate(chosen)]
    result = run_stages([dict(driver=None, corner_name="tt_025C_1v80", in_edge=None, slew=SLEW, stages=stages)])[0]
    for index, key in enumerate(chosen):
        measured = characteriser.store[key][(SLEW, LOAD)]
        # the arc deck keeps one start's figures and carries the other's
        same = (measured.delay, measured.slew) if measured.start == start else measured.other
        assert result[f"en{index}__pin"][0] == pytest.approx(same[0], rel=0.01)
        assert result[f"en{index}__pin"][1] == pytest.approx(same[1], rel=0.01)


@pytest.mark.parametrize("values", [[float("nan"), 1e-11], [1e-10, 0.0], [1e-10, -2e-12], [float("inf")]])
def test_bad_probe_value_fails_its_deck(values):
    from ulv_netdelay.runner import SimulationError
    from ulv_netdelay.stage import measured

    with pytest.raises(SimulationError, match="deck 'inv_2 stages rise tt_025C_1v80': one__pin"):
        measured("* inv_2 stages rise tt_025C_1v80\n", "one__pin", values)


def test_good_probe_value_is_taken():
    from ulv_netdelay.stage import measured

    assert measured("* title\n", "one__pin", [1e-10, 2e-11]) == (1e-10, 2e-11)
    assert measured("* title\n", "one__span", [-3e-12]) == (-3e-12,)
