import re
import subprocess
from dataclasses import replace

import pytest
from liberty.parser import parse_liberty

from ulv_netdelay import kit, waveform
from ulv_netdelay.deck import Point, edge_corners, edge_pwl, input_crossing, ramp_times
from ulv_netdelay.liberty import write_library
from ulv_netdelay.runner import SimulationError

from test_liberty import NOMINAL, PROBLEM, inverter, tool

CONV = kit.conventions()
# an edge slow in its upper half, every segment of its own slope
SHAPE = ((0.0, 0.0), (0.2, 0.1), (0.5, 0.2), (1.0, 0.5), (1.5, 0.8), (2.5, 1.0))
SHAPED = replace(CONV, shape=SHAPE, waveform_name="test_edge")


def straight_times(scale=1e-9):
    """Crossing times of SHARES on a straight ramp that takes scale from 0 to 1."""
    return [share * scale for share in waveform.SHARES]


def test_straight_crossings_give_the_straight_ramp():
    shape = waveform.normalised(straight_times(), 0.2, 0.8)
    span = 1 / 0.6
    for time, share in shape:
        assert time == pytest.approx(share * span, abs=2e-6)
    assert shape[0] == (0.0, 0.0) and shape[-1][1] == 1.0


def test_shape_has_unit_time_between_the_slew_thresholds():
    times = [1e-9 * share ** 2 + 2e-9 * share for share in waveform.SHARES]
    shape = dict((share, time) for time, share in waveform.normalised(times, 0.2, 0.8))
    assert shape[0.8] - shape[0.2] == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("times", [
    [1e-9 * share for share in waveform.SHARES[:-2]] + [0.9e-9, 0.95e-9],      # the last two out of order
    [0.0] * len(waveform.SHARES),
])
def test_crossings_that_do_not_rise_are_refused(times):
    with pytest.raises(waveform.WaveformError, match="do not rise"):
        waveform.normalised(times, 0.2, 0.8)


def test_threshold_off_the_shares_is_refused():
    with pytest.raises(waveform.WaveformError, match="miss a slew threshold"):
        waveform.normalised(straight_times(), 0.25, 0.8)


def test_mean_of_two_shapes_and_unequal_shares():
    first = ((0.0, 0.0), (1.0, 0.5), (2.0, 1.0))
    second = ((0.0, 0.0), (2.0, 0.5), (3.0, 1.0))
    assert waveform.mean_shape(first, second) == ((0.0, 0.0), (1.5, 0.5), (2.5, 1.0))
    assert waveform.mean_shape(second, first) == ((0.0, 0.0), (1.5, 0.5), (2.5, 1.0))
    with pytest.raises(waveform.WaveformError, match="different shares"):
        waveform.mean_shape(first, ((0.0, 0.0), (1.0, 0.4), (2.0, 1.0)))


def test_straight_edge_is_written_as_it_always_was():
    point = Point("p", 100e-12, 0.0)
    t_start, t_end = ramp_times(point, CONV)
    assert t_end - t_start == pytest.approx(100e-12 * CONV.slew_derate / (CONV.slew_upper - CONV.slew_lower))
    assert edge_pwl(t_start, t_end, 0.0, 1.8, CONV) == f"{t_start:.6e} 0.0 {t_end:.6e} 1.8"


@pytest.mark.parametrize("v_start, v_end", [(0.0, 0.82), (0.82, 0.0)])
def test_shaped_edge_takes_the_asked_slew_between_its_thresholds(v_start, v_end):
    point = Point("p", 100e-12, 0.0)
    t_start, t_end = ramp_times(point, SHAPED)
    assert t_end - t_start == pytest.approx(2.5 * 100e-12 * CONV.slew_derate)
    corners = edge_corners(t_start, t_end, v_start, v_end, SHAPED)
    assert corners[0] == (t_start, v_start) and corners[-1] == pytest.approx((t_end, v_end))
    # shares 0.2 and 0.8 stand at the shape's times 0.5 and 1.5
    times = {round(abs(volts - v_start) / 0.82, 6): time for time, volts in corners}
    assert times[0.8] - times[0.2] == pytest.approx(100e-12 * CONV.slew_derate)
    assert len(edge_pwl(t_start, t_end, v_start, v_end, SHAPED).split()) == 2 * len(SHAPE)


@pytest.mark.parametrize("share, expected", [
    (0.15, 0.35),          # between the shape's second and third points
    (0.5, 1.0),            # on a point
    (0.9, 2.0),            # in the last interval
])
def test_input_crossing_off_the_points(share, expected):
    assert input_crossing(1e-9, 1e-9 + 2.5e-10, SHAPED, share) == pytest.approx(1e-9 + expected * 1e-10)


def test_input_crossing_of_a_straight_ramp():
    assert input_crossing(1e-9, 2e-9, CONV, 0.3) == pytest.approx(1.3e-9)


def fake_chain(outputs):
    """A stand-in for ngspice: each call returns the next output, and records the stop time asked."""
    asked = []

    def simulate(decks):
        (text, keys), = decks
        asked.append(float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1)))
        return [{keys[0]: outputs[len(asked) - 1]}]
    return simulate, asked


def test_unsettled_chain_runs_again_four_times_longer(monkeypatch):
    monkeypatch.setattr(waveform, "chain_deck", lambda name, window: f"tran 1 {window:.6e}\n")
    times = straight_times()
    simulate, asked = fake_chain(["unsettled", times + times])
    shape = waveform.driver_shape.__wrapped__("tt_025C_1v80", simulate)
    assert asked[1] == pytest.approx(4 * asked[0], rel=1e-6)
    assert shape[-1][0] == pytest.approx(1 / 0.6, abs=2e-6)


def test_chain_that_never_settles_fails(monkeypatch):
    monkeypatch.setattr(waveform, "chain_deck", lambda name, window: f"tran 1 {window:.6e}\n")
    simulate, _ = fake_chain(["unsettled"] * (waveform.RETRIES + 1))
    with pytest.raises(SimulationError, match="never settled"):
        waveform.driver_shape.__wrapped__("tt_025C_1v80", simulate)


def test_chain_with_a_crossing_missing_fails(monkeypatch):
    monkeypatch.setattr(waveform, "chain_deck", lambda name, window: f"tran 1 {window:.6e}\n")
    simulate, _ = fake_chain([straight_times() + straight_times()[:-1]])
    with pytest.raises(waveform.WaveformError, match="expected 26 crossing times"):
        waveform.driver_shape.__wrapped__("tt_025C_1v80", simulate)


def test_kit_corners_keep_the_kits_ramp():
    assert not waveform.shaped("tt_025C_1v80") and not waveform.shaped("ss_n40C_1v28")
    assert waveform.conventions("tt_025C_1v80") == CONV
    assert waveform.shaped("tt_025C_0v82")


def driver_group(text):
    library = parse_liberty(text)
    group = library.get_groups("normalized_driver_waveform")[0]
    rows = [[float(value) for value in str(row).strip('"').split(",")] for row in group["values"]]
    cell = library.get_groups("cell")[0]
    return group, rows, cell


def test_library_states_the_kits_ramp(tmp_path):
    path = tmp_path / "ramp.lib"
    result = inverter()
    write_library(path, NOMINAL, [result])
    group, rows, cell = driver_group(path.read_text())
    assert str(group["driver_waveform_name"]).strip('"') == "ramp"
    assert str(cell["driver_waveform_rise"]).strip('"') == "ramp"
    # 100 ps over the 20 to 80 % share is a full swing of 100 / 0.6 ps, in ns
    assert rows[-1] == pytest.approx([0.0, 0.05 / 0.6, 0.1 / 0.6], rel=1e-6)
    assert rows[0][-1] == pytest.approx(0.02 / 0.6, rel=1e-6)


def test_library_states_the_shaped_edge_and_the_readers_take_it(tmp_path):
    path = tmp_path / "shaped.lib"
    write_library(path, NOMINAL, [inverter()], conv=SHAPED)
    group, rows, cell = driver_group(path.read_text())
    assert str(group["driver_waveform_name"]).strip('"') == "test_edge"
    assert str(cell["driver_waveform_fall"]).strip('"') == "test_edge"
    # the shape's times in units of the 100 ps slew, in ns
    assert rows[-1] == pytest.approx([0.0, 0.02, 0.05, 0.1, 0.15, 0.25], rel=1e-6)
    sta = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit"], input=f"read_liberty {path}\n",
                         capture_output=True, text=True, timeout=60)
    assert sta.returncode == 0 and not PROBLEM.search(sta.stdout + sta.stderr), sta.stdout + sta.stderr
