import pytest

from ulv_netdelay.timing import load_for_slew
from ulv_netdelay.runner import SimulationError


def synthetic(intercept, slope, bend=0.0):
    calls = []

    def slews_at(loads):
        calls.append(list(loads))
        return [intercept + slope * load + bend * slope * load ** 2 / 1e-12 for load in loads]

    return slews_at, calls


def test_linear_slew_is_solved_inside_the_first_loads():
    slews_at, _ = synthetic(20e-12, 5e3)
    load = load_for_slew(slews_at, 300e-12, "synthetic")
    assert load == pytest.approx(56e-15, rel=0.01)


def test_maximum_transition_past_the_last_load():
    slews_at, calls = synthetic(20e-12, 2e3, bend=0.2)
    load = load_for_slew(slews_at, 1.5e-9, "synthetic")
    assert max(calls[0]) < load
    assert slews_at([load])[0] == pytest.approx(1.5e-9, rel=0.01)


def test_slew_that_falls_with_load_raises():
    slews_at, _ = synthetic(500e-12, -1e3)
    with pytest.raises(SimulationError, match="does not grow"):
        load_for_slew(slews_at, 1.5e-9, "synthetic")


def test_search_that_runs_out_of_steps_raises():
    slews_at, _ = synthetic(10e-12, 1e-3)
    with pytest.raises(SimulationError, match="8 steps"):
        load_for_slew(slews_at, 1.5e-9, "synthetic")
