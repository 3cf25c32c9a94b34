import shutil
from pathlib import Path

import pytest
from conftest import write_summary

from ulv_netdelay import driver
from ulv_netdelay.checks import playback
from ulv_netdelay.checks import CheckError
from ulv_netdelay.corners import LeftOut
from ulv_netdelay.liberty import write_library
from ulv_netdelay.nets import own_set

NETS = Path(__file__).resolve().parent / "cases" / "nets"
INDEX = [14.4e-12, 31e-12, 68e-12, 147e-12, 319e-12, 692e-12, 1.5e-9]
CORNER = "tt_025C_1v80"
FF = 1e-15

# with the stand-in inverter's 4.8 fF pin at every sink: about 6.5, 20.4, 36.5, 47.2 and 161 fF
SAMPLE = ("met1_20_fo1", "met2_200_fo1", "met1_200_fo3", "met1_500_fo1", "met2_2000_fo1")


@pytest.fixture
def corner_files(build_folder):
    from test_liberty import NOMINAL, inverter, stand_in, three_state

    folder = build_folder / "lib"
    folder.mkdir(exist_ok=True)
    narrow = three_state()
    narrow.max_capacitance = 30 * FF
    write_library(folder / "ulv_netdelay_tt_025C_1v80.lib", NOMINAL, [inverter(), stand_in("buf_8"), narrow])
    write_summary(folder, CORNER, ["inv_2", "buf_8", "ebufn_4"], index={"slews": INDEX}, cells={})
    return folder


def copies(folder, names):
    folder.mkdir(exist_ok=True)
    for name in names:
        shutil.copy(NETS / f"{name}.spice", folder)
    return folder


@pytest.fixture
def sample(tmp_path):
    return copies(tmp_path / "nets", SAMPLE)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_range_and_nearest_the_middle(order):
    loads = {"short": 5 * FF, "medium": 22 * FF, "long": 31 * FF, "longer": 44 * FF, "longest": 80 * FF}
    loads = dict(list(loads.items())[::order])
    assert playback.chosen_nets(loads, 50 * FF) == ["medium", "longer"]
    assert playback.chosen_nets(loads, 60 * FF) == ["long", "longer"]
    assert playback.chosen_nets(loads, 200 * FF) == ["longer", "longest"]


@pytest.mark.parametrize("order", [1, -1])
def test_middle_that_is_the_largest_gives_way(order):
    loads = dict(list({"short": 5 * FF, "medium": 22 * FF, "long": 26 * FF}.items())[::order])
    assert playback.chosen_nets(loads, 50 * FF) == ["medium", "long"]
    assert playback.chosen_nets({"short": 5 * FF}, 50 * FF) == ["short"]


def test_net_just_past_max_capacitance_is_not_chosen():
    limit = 50 * FF
    loads = {"over": limit + 1e-18, "at": limit, "short": 10 * FF}
    assert playback.chosen_nets(loads, limit) == ["short", "at"]
    assert playback.chosen_nets({"over": limit + 1e-18}, limit) == []


def test_played_set(corner_files, sample):
    points, skipped, picks = playback.playback_set(CORNER, sample, LeftOut({}, {}, {}, {}))
    held = driver.held_out_slews(INDEX)
    assert {point.slew for point in points} == {held[0], held[-1]}
    assert not any(point.arc.kind == "three_state_disable" for point in points)
    assert set(skipped) == {"nand3_1", "a222oi_1", "mux2i_2"}

    assert list(picks["inv_2"][1]) == ["met2_200_fo1", "met1_500_fo1"]
    assert list(picks["ebufn_4"][1]) == ["met1_20_fo1", "met2_200_fo1"]
    assert picks["ebufn_4"][0] == pytest.approx(30 * FF)
    assert all(load <= limit for limit, loads in picks.values() for load in loads.values())

    # the drivers also into every test net in range, never the sweep-only trunks beyond the two chosen
    assert {point.net for point in points if point.arc.cell == "inv_2"} == set(SAMPLE) - {"met2_2000_fo1"}
    assert {point.net for point in points if point.arc.cell == "ebufn_4"} == {"met1_20_fo1", "met2_200_fo1"}
    arcs = {point.arc.name for point in points}
    assert "ebufn_4/TE_B/negative_unate/rise" in arcs
    assert all({point.net for point in points if point.arc.name == arc} for arc in arcs)


def test_left_out_arc_is_not_played(corner_files, sample):
    arc = "inv_2/A/negative_unate/fall"
    left = LeftOut({}, {}, {}, {(CORNER, arc): "left out: worst +35 %"})
    points, skipped, _ = playback.playback_set(CORNER, sample, left)
    assert arc in skipped
    assert not any(point.arc.name == arc for point in points)


def test_cell_with_no_net_in_range_fails(corner_files, tmp_path):
    folder = copies(tmp_path / "nets", ["met1_200_fo3", "met2_2000_fo1"])
    with pytest.raises(CheckError, match=r"tt_025C_1v80 ebufn_4: no net in .* within its max_capacitance of "
                                         r"30 fF \(the lightest is 36.\d fF\)"):
        playback.playback_set(CORNER, folder, LeftOut({}, {}, {}, {}))

    # once all its arcs are left out, the cell needs no net
    arcs = [f"ebufn_4/{pin}/{edge}" for pin in ("A/positive_unate", "TE_B/negative_unate") for edge in ("rise", "fall")]
    left = LeftOut({}, {}, {}, {(CORNER, arc): "left out: worst +9 %" for arc in arcs})
    points, skipped, picks = playback.playback_set(CORNER, folder, left)
    assert set(arcs) <= set(skipped) and "ebufn_4" not in picks
    assert {point.arc.cell for point in points} == {"inv_2", "buf_8"}


def test_set_of_ones_own_takes_every_net_and_keeps_its_files_apart(corner_files, build_folder, tmp_path):
    folder = copies(tmp_path / "mine", ["met1_200_fo3", "met2_2000_fo1"])
    with pytest.raises(CheckError, match=r"ebufn_4: no net in \S+mine has a load .* add a lighter net to \S+mine$"):
        playback.playback_set(CORNER, own_set(folder), LeftOut({}, {}, {}, {}))
    assert (build_folder / "netsets" / "mine" / "nets" / CORNER / "met2_2000_fo1.spice").is_file()

    # a sweep trunk of one's own is a stage net, which the drivers are played into whenever it is in range
    copies(folder, ["met1_20_fo1", "met2_50_fo1", "met2_100_fo1"])
    points, _, _ = playback.playback_set(CORNER, own_set(folder), LeftOut({}, {}, {}, {}))
    assert "met2_50_fo1" in {point.net for point in points if point.arc.cell == "inv_2"}
    points, _, _ = playback.playback_set(CORNER, folder, LeftOut({}, {}, {}, {}))
    assert "met2_50_fo1" not in {point.net for point in points if point.arc.cell == "inv_2"}


def test_empty_or_garbled_net_folder_fails(corner_files, tmp_path):
    with pytest.raises(CheckError, match="no net netlist"):
        playback.playback_set(CORNER, tmp_path, LeftOut({}, {}, {}, {}))
    folder = copies(tmp_path / "nets", ["met1_20_fo1"])
    (folder / "met1_200_fo1.spice").write_text("* not a net\n")
    with pytest.raises(CheckError, match="met1_200_fo1.spice: no subcircuit"):
        playback.playback_set(CORNER, folder, LeftOut({}, {}, {}, {}))


def passing(corner_name, points, nets=None):
    return [{"arc": point.arc.name, "slew": point.slew, "net": point.net, "probe": "pin", "quantity": "delay",
             "model": 10e-12, "direct": 10.1e-12, "pass": True} for point in points]


def test_run_names_the_chosen_nets(corner_files, sample, monkeypatch):
    monkeypatch.setattr(playback, "playback", passing)
    passed, text = playback.run([CORNER], sample, LeftOut({}, {}, {}, {}))
    assert passed and text.endswith("playback: PASS, 0 of 48 figures past 5 % or 2 ps")
    lines = text.splitlines()
    assert ("tt_025C_1v80 ebufn_4: max_capacitance 30.0 fF, played into met1_20_fo1 (6.5 fF) and met2_200_fo1 "
            "(20.4 fF)") in lines
    assert ("tt_025C_1v80 inv_2: max_capacitance 50.0 fF, played into met2_200_fo1 (20.4 fF) and met1_500_fo1 "
            "(47.2 fF), and every test net within it") in lines


def test_arc_left_without_a_point_fails(corner_files, sample, monkeypatch):
    def drop_enable(corner_name, points, nets=None):
        return [point for point in points if point.arc.pin != "TE_B"], []

    monkeypatch.setattr(playback, "playback", passing)
    monkeypatch.setattr(playback, "within_range", drop_enable)
    with pytest.raises(CheckError, match="no playback point of ebufn_4/TE_B/negative_unate/fall "
                                         "ebufn_4/TE_B/negative_unate/rise lies within"):
        playback.run([CORNER], sample, LeftOut({}, {}, {}, {}))


def test_nothing_to_judge_fails(corner_files, monkeypatch):
    monkeypatch.setattr(playback, "playback_set", lambda corner, nets, left: ([], {}, {}))
    with pytest.raises(CheckError, match="no playback point"):
        playback.run([CORNER], NETS, LeftOut({}, {}, {}, {}))
