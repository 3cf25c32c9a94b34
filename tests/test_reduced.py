import pytest

from ulv_netdelay.checks import CheckError, reduced
from ulv_netdelay.corners import LeftOut

CORNER = "tt_025C_1v80"


def test_just_inside_and_past_five_percent():
    assert not reduced.misses(104.9e-12, 100e-12)
    assert reduced.misses(105.1e-12, 100e-12)
    assert reduced.misses(94.9e-12, 100e-12)


def test_just_inside_and_past_two_picoseconds():
    assert not reduced.misses(21.9e-12, 20e-12)
    assert reduced.misses(22.1e-12, 20e-12)


def record(net, full, value, corner_name=CORNER, probe="snk1"):
    return {"corner": corner_name, "driver": "inv_2", "input_edge": "rise", "slew": 20e-12, "net": net,
            "probe": probe, "quantity": "delay", "full": full, "reduced": value,
            "pass": not reduced.misses(value, full)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    # the larger error in picoseconds is the smaller share of its limit
    records = [record("long", 1000e-12, 1030e-12), record("short", 20e-12, 21.8e-12)]
    assert reduced.worst([records[index] for index in order])["net"] == "short"


def test_no_record_fails():
    with pytest.raises(CheckError):
        reduced.worst([])


def test_verdict_judges_the_standing_corners(monkeypatch):
    found = [record("met1_20_fo1", 100e-12, 101e-12), record("met2_2000_fo3", 500e-12, 540e-12, "tt_025C_0v82")]
    monkeypatch.setattr(reduced, "compare", lambda corners, nets, left: found)
    passed, text = reduced.run([CORNER, "tt_025C_0v82"], left=LeftOut({}, {}))
    assert not passed and text.splitlines()[-1] == "reduced: FAIL, 1 of 2 figures past 5 % or 2 ps"
    left = LeftOut({}, {}, spef={("tt_025C_0v82", "reduced"): "left out: +8 %"})
    passed, text = reduced.run([CORNER, "tt_025C_0v82"], left=left)
    assert passed and "not judged" in text
    left = LeftOut({}, {}, spef={(CORNER, "reduced"): "r", ("tt_025C_0v82", "reduced"): "r"})
    with pytest.raises(CheckError, match="no reduced-net figure"):
        reduced.run([CORNER, "tt_025C_0v82"], left=left)


def test_missing_summary_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("ULV_BUILD", str(tmp_path))
    with pytest.raises(CheckError, match="summary missing"):
        reduced.compare([CORNER], left=LeftOut({}, {}))
