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
