import math
from pathlib import Path

import pytest

from ulv_netdelay import report, wireshare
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


def trunk_records(shares, driver="inv_2", edge="rise", layer="met2", lengths=(20, 50, 100, 200)):
    """Made-up fan-out-1 records with the given wire shares, and a resistive share of a tenth of each."""
    records = {}
    for length, value in zip(lengths, shares):
        row = {"dfull": 1e-10, "wire_delay": resolved(1e-12, 1e-15), "wire_share": resolved(value),
               "resistive_share": resolved(value / 10)}
        records[f"{driver}/{edge}/{layer}_{length}_fo1"] = {"sinks": {"snk1": row}, "model": {"left_out": "none"}}
    return records, {layer: [(length, f"{layer}_{length}_fo1") for length in lengths]}


def test_wire_share_under_five_percent_up_to_a_length():
    records, lengths = trunk_records([0.02, 0.04, 0.0501, 0.3])
    found = wireshare.sweep_crossings(records, [("inv_2", "rise")], ["met2"], lengths)["met2/inv_2/rise"]
    negligible = found["negligible"]
    # just past the limit at 100 um: the crossing lies a hair below it
    assert negligible["status"] == "crossed" and (negligible["below"], negligible["above"]) == (50, 100)
    assert 99 < negligible["length"] < 100
    assert found["wire"]["status"] == "beyond longest"


def test_wire_share_at_its_limit_is_not_past_it():
    records, lengths = trunk_records([0.02, 0.05, 0.05, 0.3])
    negligible = wireshare.sweep_crossings(records, [("inv_2", "rise")], ["met2"], lengths)["met2/inv_2/rise"][
        "negligible"]
    assert (negligible["below"], negligible["above"]) == (100, 200)


def test_wire_share_past_five_percent_at_the_shortest_trunk():
    records, lengths = trunk_records([0.06, 0.1, 0.2, 0.6])
    found = wireshare.sweep_crossings(records, [("inv_2", "rise")], ["met2"], lengths)["met2/inv_2/rise"]
    assert found["negligible"] == {"status": "at or below shortest", "above": 20}
    assert report.length_text(found["negligible"]) == "< 20"
    assert report.length_text(found["wire"]) == "168"


def share_summary(corner_name, slews, shares):
    parts = {}
    for label, slew, values in zip(("first", "middle", "last"), slews, shares):
        records, lengths = trunk_records(values)
        parts[label] = {"slew": slew, "records": records,
                        "crossings": wireshare.sweep_crossings(records, [("inv_2", "rise")], ["met2"], lengths),
                        "model_crossings": wireshare.sweep_crossings(records, [("inv_2", "rise")], ["met2"], lengths,
                                                                     key="model")}
    middle = parts.pop("middle")
    return dict(middle, corner=corner_name, lengths={"met2": [20, 50, 100, 200]}, other_slews=parts)


def test_document_of_three_slews():
    summary = share_summary("tt_025C_0v49", (9.918e-8, 1.525e-6, 2.345e-5),
                            [[0.06, 0.1, 0.2, 0.6], [0.02, 0.04, 0.0501, 0.3], [0.01, 0.02, 0.03, 0.04]])
    text = report.wireshare_rst([summary])
    assert "0.49 V  met2   inv_2   rise   < 20 / 99 / > 200     168 / > 200 / > 200" in text
    assert "Slews of the index run: first 99.18 ns, middle 1.525 us, last 23.45 us." in text
    assert "``met2_100_fo1``  inv_2   rise   20 % / 5.01 % / 3 %" in text
    assert "e+0" not in text
    assert ".. figure:: resistive_share.png" in text


def test_document_refuses_results_older_than_the_five_percent_crossing():
    summary = share_summary(CORNER, (1e-11, 1e-10, 1e-9), [[0.02, 0.04, 0.0501, 0.3]] * 3)
    del summary["crossings"]["met2/inv_2/rise"]["negligible"]
    with pytest.raises(ValueError, match="run ulv-netdelay wireshare again"):
        report.wireshare_rst([summary])


@pytest.mark.parametrize("seconds, text", [(3.4637e-6, "3.464 us"), (2.075e-10, "207.5 ps"), (7.693e-8, "76.93 ns"),
                                           (2.2553e-2, "22.55 ms")])
def test_durations_in_units_that_suit_them(seconds, text):
    assert report.duration(seconds) == text


def test_figure_of_no_trunk_is_refused(tmp_path):
    records, _ = trunk_records([0.02, 0.04, 0.0501, 0.3])
    with pytest.raises(WireShareError, match="figure would be empty"):
        wireshare.resistive_figure([{"corner": CORNER, "records": records, "lengths": {}}], tmp_path / "share.png")
    assert not (tmp_path / "share.png").exists()


@pytest.mark.parametrize("every_net, labels", [(True, ["first", "middle", "last"]), (False, ["middle"])])
def test_full_run_takes_three_slews_and_the_sample_one(monkeypatch, every_net, labels):
    monkeypatch.setattr(wireshare, "index_slews", lambda corner_name: [1e-11, 3e-11, 1e-10, 3e-10, 1e-9])
    asked = []

    def slew_run(corner_name, slew, pairs, paths, layers, lengths_of, netset, left):
        asked.append(slew)
        return {"slew": slew, "records": {}, "crossings": {}, "model_crossings": {}}

    monkeypatch.setattr(wireshare, "slew_run", slew_run)
    path, summary = wireshare.run_corner(CORNER, (("inv_2", "rise"),), (), every_net)
    assert asked == [{"first": 1e-11, "middle": 1e-10, "last": 1e-9}[label] for label in labels]
    assert list(summary["slews"]) == labels and summary["slew"] == 1e-10
    assert sorted(summary["other_slews"]) == sorted(label for label in labels if label != "middle")
    assert path.parent.name == ("wireshare" if every_net else "sample")


def test_unsettled_model_runs_run_again_longer(monkeypatch):
    asked = []

    # the first entry settles at once, the second after two longer runs (scale 16)
    def by_entry(decks):
        outputs = []
        for text, keys in decks:
            scale = float(text.split()[2])
            settled = scale >= 16.0 or text.startswith("first")
            outputs.append({key: [scale] if settled else "unsettled" for key in keys})
        asked.append(len(decks))
        return outputs

    def first(scale):
        return [(f"first {steps} {scale}", [f"key{steps}"]) for steps in wireshare.STEPS]

    def second(scale):
        return [(f"second {steps} {scale}", [f"key{steps}"]) for steps in wireshare.STEPS]

    monkeypatch.setattr(wireshare, "simulate_many", by_entry)
    runs = wireshare.settled_model_runs([{"decks": first}, {"decks": second}])
    assert [output[f"key{steps}"] for steps, output in zip(wireshare.STEPS, runs[0])] == [[1.0], [1.0]]
    assert [output[f"key{steps}"] for steps, output in zip(wireshare.STEPS, runs[1])] == [[16.0], [16.0]]
    # four decks at first, then the second entry's two at scales 4 and 16
    assert asked == [4, 2, 2]


def test_model_run_that_never_settles_fails_by_name(monkeypatch):
    def never(decks):
        return [{key: "unsettled" for key in keys} for _, keys in decks]

    def decks(scale):
        return [(f"deck {steps} {scale}", [f"key{steps}"]) for steps in wireshare.STEPS]

    monkeypatch.setattr(wireshare, "simulate_many", never)
    entry = {"decks": decks, "model": None, "sinks": ["snk1"]}
    runs = wireshare.settled_model_runs([entry])
    with pytest.raises(WireShareError, match="stage_x: a model run did not settle after 4 longer runs"):
        wireshare.model_figures("stage_x", entry, runs[0])
