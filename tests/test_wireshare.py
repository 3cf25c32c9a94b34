import math
from pathlib import Path

import pytest

from ulv_netdelay import wireshare
from ulv_netdelay.stage import run_stages
from ulv_netdelay.wireshare import WireShareError, crossing, figures

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"


def resolved(value, resolution=1e-4):
    return {"value": value, "resolution": resolution}


def test_linear_driver_into_a_uniform_line_against_elmore(monkeypatch, tmp_path):
    """A 2 kOhm follower into ten 100 Ohm, 10 fF sections with a 50 fF receiver: Elmore gives 405 ps to the sink,
    300 ps with the wire lumped and 100 ps with the receiver alone."""
    monkeypatch.setenv("ULV_CELL_NETLISTS", str(CASES / "lindriver"))
    stages, full, sinks, net = wireshare.triple("lin", "inv_2", "rise", CASES / "rc" / "uniform.spice", {}, 50e-15,
                                                1.5e-9, 400e-12, tmp_path)
    assert net.wire_capacitance == pytest.approx(100e-15)
    runs = [run_stages([dict(driver=None, corner_name=CORNER, in_edge=None, slew=20e-12, stages=stages,
                             includes=[str(full)], cells=("inv_2",), steps_per_slew=steps)])[0]
            for steps in wireshare.STEPS]
    row = figures({"tag": "lin", "sinks": sinks}, runs)["snk1"]

    elmore_full = 2e3 * 150e-15 + sum(100 * (10e-15 * (10 - index) + 50e-15) for index in range(10))
    assert elmore_full == pytest.approx(405e-12)
    assert row["resistive_share"]["value"] == pytest.approx((elmore_full - 300e-12) / elmore_full, rel=0.25)
    assert row["wire_share"]["value"] == pytest.approx((elmore_full - 100e-12) / elmore_full, rel=0.25)
    # the pin ramps far slower than the line, so the pin-to-sink delay tends to the line's Elmore delay
    line = sum(100 * (10e-15 * (10 - index) + 50e-15) for index in range(10))
    assert row["wire_delay"]["value"] == pytest.approx(line, rel=0.25)


def test_crossing_between_two_lengths():
    found = crossing([100, 1000], [resolved(0.02), resolved(0.08)], 0.05)
    assert found["status"] == "crossed" and (found["below"], found["above"]) == (100, 1000)
    # half way from 2 % to 8 % is half way in log length
    assert found["length"] == pytest.approx(math.sqrt(100 * 1000))


def test_crossing_never_reached():
    found = crossing([100, 1000, 2000], [resolved(0.01), resolved(0.02), resolved(0.049)], 0.05)
    assert found == {"status": "beyond longest", "below": 2000}
    assert "beyond the longest drawn" in wireshare.describe_crossing(found)


@pytest.mark.parametrize("shares, status", [((0.02, 0.08), "crossed"), ((0.08, 0.02), "at or below shortest")])
def test_unequal_shares_in_both_orders(shares, status):
    assert crossing([100, 1000], [resolved(value) for value in shares], 0.05)["status"] == status


def test_first_crossing_is_taken():
    found = crossing([20, 50, 100, 200], [resolved(0.01), resolved(0.06), resolved(0.03), resolved(0.09)], 0.05)
    assert (found["below"], found["above"]) == (20, 50)


def test_share_below_its_resolution():
    assert wireshare.share(1e-6, 1.0, 1e-5)["value"] is None
    assert wireshare.share(2e-5, 1.0, 1e-5)["value"] == pytest.approx(2e-5)
    below = {"value": None, "resolution": 1e-5}
    assert crossing([100, 1000], [below, resolved(0.08)], 0.05)["status"] == "crossed"
    coarse = {"value": None, "resolution": 0.1}
    assert crossing([100, 1000], [coarse, resolved(0.08)], 0.05)["status"] == "undecided"


@pytest.mark.parametrize("lengths", [[1000, 100], [100]])
def test_crossing_needs_ordered_lengths(lengths):
    with pytest.raises(WireShareError):
        crossing(lengths, [resolved(0.01)] * len(lengths), 0.05)


def stage_results(**changes):
    found = {"t_full__snk1": (2e-10, 1e-10), "t_lumped__pin": (1.5e-10, 1e-10), "t_pins__pin": (1e-10, 1e-10),
             "t_full__wire_snk1": (3e-11,), "t_full__lumped_snk1": (5e-11,), "t_full__pins_snk1": (1e-10,)}
    found.update(changes)
    return found


def test_figures_of_a_stage():
    row = figures({"tag": "t", "sinks": ["snk1"]}, [stage_results(), stage_results()])["snk1"]
    assert row["wire_share"]["value"] == pytest.approx(0.5)
    assert row["resistive_share"]["value"] == pytest.approx(0.25)


@pytest.mark.parametrize("changes", [{"t_full__wire_snk1": "unsettled"}, {"t_pins__pin": ()},
                                     {"t_full__lumped_snk1": (math.nan,)}])
def test_garbled_stage_result_fails(changes):
    with pytest.raises(WireShareError):
        figures({"tag": "t", "sinks": ["snk1"]}, [stage_results(), stage_results(**changes)])


def test_missing_stage_result_fails():
    broken = stage_results()
    del broken["t_full__pins_snk1"]
    with pytest.raises(WireShareError, match="missing"):
        figures({"tag": "t", "sinks": ["snk1"]}, [stage_results(), broken])
