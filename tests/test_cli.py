from types import SimpleNamespace

import pytest

from ulv_netdelay import characterise, cli, corners

CORNERS = ["tt_025C_1v80", "ss_n40C_1v28", "tt_025C_0v82", "tt_025C_0v49"]
LEFT_OUT = SimpleNamespace(
    corners={"ss_n40C_1v28": "left out: kit median 13.97 % against 10 % (six cells); see the study"},
    cells={("tt_025C_0v82", "ebufn_4"): "left out: enable rise slew 8.9 % short (9911 ps against 10870 ps)"},
    spef={},
    drivers={},
)


def summary(corner_name, cells, build):
    cell = {"slews": [1e-11] * 7, "loads": [1e-15] * 7, "points_run": 98, "between_checked": 4,
            "between_missed": []}
    return {"library": build / "lib" / f"ulv_netdelay_{corner_name}.lib",
            "summary": build / "lib" / f"{corner_name}.json",
            "cells": {f"sky130_fd_sc_hd__{name}": cell for name in cells},
            "missing": [name for name in corners.BUILT_CELLS if name not in cells],
            "left_out": {}, "corner_left_out": None}


@pytest.fixture
def stand_ins(monkeypatch, tmp_path):
    monkeypatch.setattr(corners, "corner_names", lambda: list(CORNERS))
    monkeypatch.setattr(corners, "left_out", lambda path=None: LEFT_OUT)
    asked = []

    def characterise_corner(corner_name, cells):
        asked.append((corner_name, tuple(cells)))
        return [], summary(corner_name, cells, tmp_path)

    monkeypatch.setattr(characterise, "characterise_corner", characterise_corner)
    return asked


def test_characterise_one_cell(stand_ins, capsys):
    assert cli.main(["characterise", "--corner", "tt_025C_1v80", "nand3_1"]) == 0
    assert stand_ins == [("tt_025C_1v80", ("nand3_1",))]
    out = capsys.readouterr().out
    assert "library: " in out and "ulv_netdelay_tt_025C_1v80.lib" in out
    assert "missing: inv_2 a222oi_1 mux2i_2 ebufn_4 buf_8" in out


def test_characterise_fails_on_a_cell_asked_for_and_missing(monkeypatch, tmp_path, capsys):
    def characterise_corner(corner_name, cells):
        result = summary(corner_name, [], tmp_path)
        return [], dict(result, library=None)

    monkeypatch.setattr(characterise, "characterise_corner", characterise_corner)
    assert cli.main(["characterise", "--corner", "tt_025C_1v80", "nand3_1"]) == 1
    assert "nand3_1 at tt_025C_1v80" in capsys.readouterr().err


def test_characterise_names_left_out_corner_and_cell(monkeypatch, tmp_path, capsys):
    def characterise_corner(corner_name, cells):
        result = summary(corner_name, cells, tmp_path)
        result.update(library=tmp_path / "study" / f"ulv_netdelay_{corner_name}.lib",
                      left_out={"ebufn_4": LEFT_OUT.cells[("tt_025C_0v82", "ebufn_4")]},
                      corner_left_out=LEFT_OUT.corners["ss_n40C_1v28"])
        return [], result

    monkeypatch.setattr(characterise, "characterise_corner", characterise_corner)
    assert cli.main(["characterise", "--corner", "ss_n40C_1v28"]) == 0
    out = capsys.readouterr().out
    assert "corner left out: kit median 13.97 % against 10 %\n" in out
    assert "study copy: " in out and "ulv_netdelay_ss_n40C_1v28.lib" in out
    assert "left out: ebufn_4, enable rise slew 8.9 % short\n" in out


@pytest.mark.parametrize("options, names", [
    (["--signed"], ["tt_025C_1v80", "tt_025C_0v82", "tt_025C_0v49"]),
    ([], CORNERS),
])
def test_run_corners(stand_ins, monkeypatch, capsys, options, names):
    swept, shared, spread = [], [], []
    for step in ("cmd_extract", "cmd_supplies", "cmd_report", "cmd_nets", "cmd_reduce", "cmd_adder"):
        monkeypatch.setattr(cli, step, lambda arguments: [])
    monkeypatch.setattr(cli, "cmd_drivers", lambda arguments: swept.append(arguments.corner) or [])
    monkeypatch.setattr(cli, "cmd_wireshare", lambda arguments: shared.append(arguments.sample) or [])
    monkeypatch.setattr(cli, "cmd_montecarlo", lambda arguments: spread.append((arguments.corner, arguments.sample))
                        or [])
    assert cli.main(["run", *options]) == 0
    assert swept == [["tt_025C_1v80", "tt_025C_0v82", "tt_025C_0v49"]]
    assert shared == [False]
    assert spread == [(["tt_025C_1v80", "tt_025C_0v82", "tt_025C_0v49"], False)]
    # the corners run side by side, so they may start in any order
    assert sorted(stand_ins) == sorted((name, tuple(corners.BUILT_CELLS)) for name in names)
    out = capsys.readouterr().out
    assert "left out (signoff/pending):\n  ss_n40C_1v28: kit median" in out
    assert "ebufn_4 at tt_025C_0v82: enable rise slew 8.9 % short" in out


def test_run_without_the_sweep(stand_ins, monkeypatch):
    for step in ("cmd_extract", "cmd_supplies", "cmd_report", "cmd_nets", "cmd_reduce", "cmd_adder"):
        monkeypatch.setattr(cli, step, lambda arguments: [])

    def sweep(arguments):
        raise AssertionError("the sweep ran")

    shared = []
    monkeypatch.setattr(cli, "cmd_drivers", sweep)
    monkeypatch.setattr(cli, "cmd_montecarlo", sweep)
    monkeypatch.setattr(cli, "cmd_wireshare", lambda arguments: shared.append(arguments.sample) or [])
    assert cli.main(["run", "--signed", "--no-sweep"]) == 0
    assert shared == [True]


def test_drivingpoint_defaults_to_signed_corners(stand_ins, monkeypatch):
    from ulv_netdelay.checks import drivingpoint

    judged = []

    def run(corners, nets=None):
        judged.append(corners)
        return True, "drivingpoint: PASS"

    monkeypatch.setattr(drivingpoint, "run", run)
    assert cli.main(["check", "drivingpoint"]) == 0
    assert judged == [["tt_025C_1v80", "tt_025C_0v82", "tt_025C_0v49"]]


def test_run_summary_lists_files(tmp_path):
    written = [tmp_path / "lib" / f"ulv_netdelay_{name}.lib" for name in CORNERS[:2]]
    written += [tmp_path / "spef" / f"net{index}.spef" for index in range(6)]
    text = cli.run_summary(written, SimpleNamespace(corners={}, cells={}, spef={}, drivers={}))
    assert f"libraries: {written[0]}, {written[1]}" in text
    assert f"SPEF: 6 in {tmp_path / 'spef'}/" in text
    assert text.endswith("left out (signoff/pending): none")
    left = SimpleNamespace(corners={}, cells={}, spef={("tt_025C_0v49", "reduced"): "met2_2000_fo3 -7.1 % (stages)"},
                           drivers={})
    assert cli.run_summary(written, left).endswith("left out (signoff/pending):\n"
                                                   "  reduced SPEF at tt_025C_0v49: met2_2000_fo3 -7.1 %")


@pytest.mark.parametrize("name", ["../../victimdir", "tt_025C_1v80;rm", "$(touch x)", "tt_025C_1v81"])
def test_unknown_corner_is_refused_before_any_write(monkeypatch, tmp_path, capsys, name):
    monkeypatch.setattr(corners, "corner_names", lambda: list(CORNERS))
    victim = tmp_path / "victimdir.json"
    victim.write_text("{}")
    monkeypatch.chdir(tmp_path)
    for step in (["liberty"], ["characterise"], ["check", "stages"], ["montecarlo"]):
        with pytest.raises(SystemExit) as stop:
            cli.main([*step, "--corner", name])
        assert stop.value.code == 2
        assert f"unknown corner {name!r}" in capsys.readouterr().err
    assert victim.read_text() == "{}"


def test_steps_refuse_an_unknown_corner(monkeypatch):
    monkeypatch.setattr(corners, "corner_names", lambda: list(CORNERS))
    for step in (characterise.write_corner_library, characterise.characterise_corner):
        with pytest.raises(ValueError, match="unknown corner"):
            step("../../victimdir")


def test_steps_take_a_set_of_ones_own(stand_ins, monkeypatch, tmp_path, capsys):
    from ulv_netdelay.checks import drivingpoint, playback, stages

    mine = tmp_path / "mine"
    mine.mkdir()
    taken = []
    monkeypatch.setattr(drivingpoint, "run", lambda corners, nets=None: taken.append(nets) or (True, "PASS"))
    monkeypatch.setattr(playback, "run", lambda corners, nets=None: taken.append(nets) or (True, "PASS"))
    monkeypatch.setattr(stages, "run", lambda corners, calculator, nets=None: taken.append(nets) or (True, "PASS"))
    monkeypatch.setattr(cli, "build_drivers", lambda corner_name, nets=None: taken.append(nets) or (
        tmp_path / "drivers.json", {"arcs": {}, "left_out": {}, "split": {}, "listed_but_passing": []}))
    monkeypatch.setattr(cli, "build_wireshare", lambda names, sample, nets=None: taken.append(nets) or [])
    monkeypatch.setattr(cli, "resistive_figure", lambda summaries, path: pytest.fail("the drawn sweep's figure"))
    for step in (["check", "drivingpoint"], ["check", "playback"], ["check", "stages"],
                 ["drivers", "--corner", "tt_025C_1v80"], ["wireshare"]):
        assert cli.main([*step, "--nets", str(mine)]) == 0
    assert [(netset.folder, netset.own) for netset in taken] == [(mine, True)] * 5


def test_run_summary_names_every_driver_arc_left_out(tmp_path):
    left = SimpleNamespace(corners={}, cells={}, spef={}, drivers={
        ("tt_025C_1v80", "inv_2/A/negative_unate/fall"): "left out: playback misses 5 % or 2 ps, worst "
        "inv_2/A/negative_unate/fall at 106.5 ps into met1_2000_fo3: no model (ulv-netdelay drivers, full sweep)",
        ("tt_025C_1v80", "buf_8/A/positive_unate/rise"): "left out: playback misses 5 % or 2 ps, worst "
        "buf_8/A/positive_unate/rise at 21.45 ps into met1_2000_fo3, pin slew +35.36 % (model 331 ps, direct 244.5 "
        "ps)"})
    lines = cli.run_summary([], left).splitlines()
    assert lines[-3] == "left out (signoff/pending):"
    assert lines[-2:] == [
        "  driver model inv_2/A/negative_unate/fall at tt_025C_1v80: playback misses 5 % or 2 ps, worst "
        "inv_2/A/negative_unate/fall at 106.5 ps into met1_2000_fo3: no model",
        "  driver model buf_8/A/positive_unate/rise at tt_025C_1v80: playback misses 5 % or 2 ps, worst "
        "buf_8/A/positive_unate/rise at 21.45 ps into met1_2000_fo3, pin slew +35.36 %"]


@pytest.mark.parametrize("step, listed", [(["report"], True), (["run", "--signed", "--no-sweep"], False)])
def test_misses_and_histograms_from_the_report_command_alone(stand_ins, monkeypatch, tmp_path, step, listed):
    for name in ("cmd_extract", "cmd_supplies", "cmd_nets", "cmd_reduce", "cmd_wireshare", "cmd_adder"):
        monkeypatch.setattr(cli, name, lambda arguments: [])
    monkeypatch.setattr(cli, "write_supplies", lambda: tmp_path / "supplies.rst")
    asked = []
    monkeypatch.setattr(cli, "write_misses", lambda: asked.append("misses") or tmp_path / "misses.rst")
    monkeypatch.setattr(cli, "write_histograms", lambda: asked.append("histograms") or [tmp_path / "signoff.png"])
    assert cli.main(step) == 0
    assert asked == (["misses", "histograms"] if listed else [])


def test_report_fails_on_a_missing_histogram_input(stand_ins, monkeypatch, tmp_path, capsys):
    from ulv_netdelay.report import ReportError

    monkeypatch.setattr(cli, "write_supplies", lambda: tmp_path / "supplies.rst")
    monkeypatch.setattr(cli, "write_misses", lambda: tmp_path / "misses.rst")

    def histograms():
        raise ReportError("build/checks/stages.json missing: run ulv-netdelay check stages")

    monkeypatch.setattr(cli, "write_histograms", histograms)
    assert cli.main(["report"]) == 1
    captured = capsys.readouterr()
    assert "misses.rst" in captured.out
    assert "ulv-netdelay report: build/checks/stages.json missing: run ulv-netdelay check stages" in captured.err


@pytest.mark.parametrize("step, code", [(["report"], 1), (["run", "--signed", "--no-sweep"], 0)])
def test_older_wire_share_results_stop_only_the_report_command(stand_ins, monkeypatch, tmp_path, capsys, step, code):
    for name in ("cmd_extract", "cmd_supplies", "cmd_nets", "cmd_reduce", "cmd_wireshare", "cmd_adder"):
        monkeypatch.setattr(cli, name, lambda arguments: [])
    monkeypatch.setattr(cli, "write_supplies", lambda: tmp_path / "supplies.rst")
    monkeypatch.setattr(cli, "write_misses", lambda: tmp_path / "misses.rst")
    monkeypatch.setattr(cli, "write_histograms", lambda: [])
    (tmp_path / "old.json").write_text("{}")
    monkeypatch.setattr(cli, "result_path", lambda corner_name: tmp_path / "old.json")

    def older(corner_names):
        raise ValueError("wire-share results of tt_025C_1v80 are older than this report; run ulv-netdelay wireshare "
                         "again")

    monkeypatch.setattr(cli, "write_wireshare", older)
    assert cli.main(step) == code
    assert "older than this report; run ulv-netdelay wireshare again" in capsys.readouterr().err
