import pytest

from ulv_netdelay import timing
from ulv_netdelay.characterise import Characteriser
from ulv_netdelay.deck import time_steps

CORNER = "tt_025C_1v80"
SLEWS = (14.4e-12, 1.5e-9)
LOADS = {"nand3_1": (0.5e-15, 130e-15), "ebufn_4": (0.5e-15, 400e-15)}

# the runner's own tolerance: a step eight times finer moved the old layout's delays and slews by up to
# 0.28 % and its energies by up to 0.25 % on a222oi_1 at this corner
DELAY_SLEW_PCT = 0.5
ENERGY_PCT = 2.0


def old_time_steps(t_start, t_end, tstop, slew_guess):
    """The layout before the ramp breakpoints: one step limit for the whole transient."""
    if not slew_guess:
        return (tstop - t_start) / 400, []
    return min(slew_guess, t_end - t_start) / 20, []


def measure(cell, guesses=None):
    characteriser = Characteriser(cell, CORNER, list(SLEWS), 1.5e-9)
    estimate = (lambda state, in_edge, slew, load: guesses[(state, in_edge)][(slew, load)]) if guesses else None
    grid = [(slew, load) for slew in SLEWS for load in LOADS[cell]]
    characteriser.run(characteriser.all_states_edges(), grid, estimate)
    return characteriser.store


@pytest.fixture(scope="module", params=["nand3_1", "ebufn_4"])
def layouts(request):
    cell = request.param
    first = measure(cell)
    guesses = {key: {point: (value.delay, value.slew) for point, value in points.items()}
               for key, points in first.items()}
    new = measure(cell, guesses)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(timing, "time_steps", old_time_steps)
        old = measure(cell, guesses)
    return cell, new, old


def test_ramp_breakpoints_keep_the_old_values(layouts):
    cell, new, old = layouts
    assert set(new) == set(old)
    for key, points in old.items():
        for point, before in points.items():
            after = new[key][point]
            for name in ("delay", "slew"):
                assert getattr(after, name) == pytest.approx(getattr(before, name), rel=DELAY_SLEW_PCT / 100), \
                    (cell, key[0].pin, key[1], point, name)
            assert after.energy == pytest.approx(before.energy, rel=ENERGY_PCT / 100), (cell, key[0].pin, point)


def test_fast_ramp_into_a_slow_edge_gets_breakpoints():
    tmax, steps = time_steps(10e-12, 34e-12, 4e-9, 1e-9)
    assert tmax == pytest.approx(1e-9 / 20)
    assert len(steps) == 7
    assert steps[0] == pytest.approx(13e-12) and steps[-1] == pytest.approx(31e-12)


@pytest.mark.parametrize("ramp, slew, expected", [
    (49e-12, 100e-12, 100e-12 / 20),
    (51e-12, 100e-12, 51e-12 / 20),
    (300e-12, 100e-12, 100e-12 / 20),
], ids=["just under half the slew", "just over half the slew", "slow ramp"])
def test_step_limit_around_the_switch(ramp, slew, expected):
    tmax, steps = time_steps(10e-12, 10e-12 + ramp, 2e-9, slew)
    assert tmax == pytest.approx(expected)
    assert bool(steps) is (ramp < slew / 2)


def test_no_guess_takes_a_fixed_share_of_the_transient():
    assert time_steps(10e-12, 34e-12, 4.01e-9, 0.0) == (pytest.approx(1e-11), [])
