import math

import pytest

from ulv_netdelay import devices
from ulv_netdelay.devices import SweepError, near_supply, sub_supply, threshold


def exponential_curve(crossing, target, step=0.01, slope=0.08):
    gate = [round(index * step, 6) for index in range(181)]
    current = [target * math.exp((value - crossing) / slope) for value in gate]
    return gate, current


def test_threshold_of_a_known_curve():
    target = devices.target_current()
    gate, current = exponential_curve(0.6937, target)
    assert threshold(gate, current, target) == pytest.approx(0.6937, abs=1e-3)


def test_threshold_of_a_pfet_curve_is_a_magnitude():
    target = devices.target_current()
    gate, current = exponential_curve(0.7663, target)
    assert threshold([-value for value in gate], [-value for value in current], target) == pytest.approx(0.7663, abs=1e-3)


def test_curve_that_never_crosses_raises():
    target = devices.target_current()
    gate, current = exponential_curve(2.5, target)
    with pytest.raises(SweepError, match="never"):
        threshold(gate, current, target)


def test_curve_that_crosses_twice_raises():
    target = devices.target_current()
    gate, current = exponential_curve(0.7, target)
    bent = current[:100] + [target / 10] * 81
    with pytest.raises(SweepError, match="2 times"):
        threshold(gate, bent, target)


def test_near_supply_rounds_up_to_ten_millivolts():
    assert near_supply(0.6941, 0.7663) == 0.82
    assert near_supply(0.7700, 0.6) == 0.82
    assert near_supply(0.7701, 0.6) == 0.83


def test_near_supply_just_past_its_window_raises():
    assert near_supply(0.70, 0.60, offset=0.10) == 0.80
    with pytest.raises(SweepError, match="within"):
        near_supply(0.7001, 0.60, offset=0.10)


def test_sub_supply_rounds_down_to_ten_millivolts():
    assert sub_supply(0.6941, 0.7663) == 0.49
    assert sub_supply(0.69, 0.80) == 0.49
    assert sub_supply(0.6899, 0.80) == 0.48


def test_sub_supply_just_past_zero_raises():
    assert sub_supply(0.21, 0.80) == 0.01
    with pytest.raises(SweepError, match="positive"):
        sub_supply(0.2099, 0.80)


def test_larger_and_smaller_threshold_in_both_orders():
    assert near_supply(0.70, -0.76) == near_supply(0.76, -0.70) == 0.81
    assert sub_supply(0.70, -0.76) == sub_supply(0.76, -0.70) == 0.50


def test_corner_label():
    assert devices.corner_label(0.82) == "0v82"
    assert devices.corner_label(0.49) == "0v49"
    assert devices.corner_label(1.8) == "1v80"


def test_signoff_corners_follow_the_derived_supplies():
    import tomllib
    from pathlib import Path

    report = devices.derive_supplies()
    configuration = tomllib.loads(Path("signoff/ulv_netdelay.toml").read_text())
    corners = {entry["name"]: entry["vdd"] for entry in configuration["corner"]}
    for name in ("near", "sub"):
        assert corners[report["corners"][name]] == report["supplies"][name]
