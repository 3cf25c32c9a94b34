from pathlib import Path

import pytest
from conftest import write_summary

from ulv_netdelay import driver
from ulv_netdelay.checks import playback
from ulv_netdelay.checks import CheckError
from ulv_netdelay.corners import LeftOut
from ulv_netdelay.liberty import write_library

NETS = Path(__file__).resolve().parent / "cases" / "nets"
INDEX = [14.4e-12, 31e-12, 68e-12, 147e-12, 319e-12, 692e-12, 1.5e-9]


@pytest.fixture
def corner_files(build_folder):
    from test_liberty import NOMINAL, inverter, stand_in, three_state

    folder = build_folder / "lib"
    folder.mkdir(exist_ok=True)
    write_library(folder / "ulv_netdelay_tt_025C_1v80.lib", NOMINAL,
                  [inverter(), stand_in("buf_8"), three_state()])
    write_summary(folder, "tt_025C_1v80", ["inv_2", "buf_8", "ebufn_4"], index={"slews": INDEX}, cells={})
    return folder


def test_fixed_set(corner_files):
    left = LeftOut({}, {}, {}, {})
    points, skipped = playback.playback_set("tt_025C_1v80", NETS, left)
    held = driver.held_out_slews(INDEX)
    assert {point.slew for point in points} == {held[0], held[-1]}
    assert not any(point.arc.kind == "three_state_disable" for point in points)
    every = {path.stem for path in NETS.glob("*.spice") if "_fo3" in path.stem or path.stem.split("_")[1] in
             ("20", "200", "2000")}
    assert len(every) == 12
    assert {point.net for point in points if point.arc.cell == "inv_2"} == every
    assert {point.net for point in points if point.arc.cell == "ebufn_4"} == set(playback.OTHER_NETS)
    assert set(skipped) == {"nand3_1", "a222oi_1", "mux2i_2"}


def test_left_out_arc_is_not_played(corner_files):
    arc = "inv_2/A/negative_unate/fall"
    left = LeftOut({}, {}, {}, {("tt_025C_1v80", arc): "left out: worst +35 %"})
    points, skipped = playback.playback_set("tt_025C_1v80", NETS, left)
    assert arc in skipped
    assert not any(point.arc.name == arc for point in points)


def test_missing_net_of_the_set_fails(corner_files, tmp_path):
    (tmp_path / "met1_20_fo1.spice").write_text((NETS / "met1_20_fo1.spice").read_text())
    with pytest.raises(CheckError, match="nets of the fixed set missing"):
        playback.playback_set("tt_025C_1v80", tmp_path, LeftOut({}, {}, {}, {}))


def test_nothing_to_judge_fails(corner_files, monkeypatch):
    monkeypatch.setattr(playback, "playback_set", lambda corner, nets, left: ([], {}))
    with pytest.raises(CheckError, match="no playback point"):
        playback.run(["tt_025C_1v80"], NETS, LeftOut({}, {}, {}, {}))
