import json
import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest
from conftest import write_summary

from ulv_netdelay import corners, kit
from ulv_netdelay.checks import stages
from ulv_netdelay.checks import CheckError
from ulv_netdelay.nets import SpefFile
from ulv_netdelay.rcnet import read_net
from ulv_netdelay.spef import write_spef, write_verilog
from ulv_netdelay.sta import StaError, parse_arrivals
from ulv_netdelay.stage import Stage, run_stages

CASES = Path(__file__).resolve().parent / "cases"
CAPTURED = CASES / "sta" / "stage_arrivals.txt"
NET = CASES / "nets" / "met1_20_fo1.spice"
CORNER = "tt_025C_1v80"
SLEWS = [1.44e-11, 3.13e-11, 6.78e-11, 1.47e-10, 3.19e-10, 6.92e-10, 1.5e-9]


def record(net, spice, sta):
    return {"net": net, "spice": spice, "sta": sta}


def test_just_inside_and_past_ten_percent():
    assert not stages.misses(109.99e-12, 100e-12)
    assert stages.misses(110.01e-12, 100e-12)
    assert stages.misses(89.99e-12, 100e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sink_in_both_orders(order):
    records = [record("early", 100e-12, 93e-12), record("late", 200e-12, 216e-12)]
    assert stages.worst([records[index] for index in order])["net"] == "late"


def test_no_record_fails():
    with pytest.raises(CheckError):
        stages.worst([])


def captured():
    return "\n".join(CAPTURED.read_text().splitlines()[1:]) + "\n"


def test_parser_reads_the_captured_report():
    arrivals, unannotated = parse_arrivals(captured())
    assert unannotated == {"unannotated": ["din", "snk1/Y", "snk2/Y", "snk3/Y"], "partially unannotated": []}
    assert set(arrivals) == {(slew, f"snk{k}/A") for slew in ("0.0144125", "0.14703316") for k in (1, 2, 3)}
    assert arrivals[("0.0144125", "snk2/A")]["rise"] == pytest.approx(0.085163e-9)
    assert arrivals[("0.14703316", "snk1/A")]["fall"] == pytest.approx(0.084837e-9)


@pytest.mark.parametrize("change", [
    (" r 0.085163:0.085163 f 0.040522:0.040522", " r 0.085163 f 0.040522"),
    ("Found 0 partially", "Warning: 1551 met1_20_fo3.spef line 20, pin snk1:A not found.\nFound 0 partially"),
    ("ulv arrival 0.0144125 snk3/A\n", "ulv arrival 0.0144125 snk3/A\nulv arrival 0.0144125 snk3/B\n"),
    (" snk3/Y\n", " snk3/Y\nslack (MET)\n"),
    (" snk3/Y\n", ""),
])
def test_garbled_report_fails(change):
    text = captured()
    assert change[0] in text
    with pytest.raises(StaError):
        parse_arrivals(text.replace(change[0], change[1], 1))


def test_missing_arrival_at_the_end_fails():
    with pytest.raises(StaError, match="no arrival"):
        parse_arrivals(captured() + "ulv arrival 0.5 snk1/A\n")


def files_for(folder, driver="inv_2"):
    return SpefFile("met1_20_fo1", driver, "detailed", folder / "met1_20_fo1.spef", folder / "met1_20_fo1.v")


def test_missing_spef_file_fails(tmp_path):
    (tmp_path / "met1_20_fo1.v").write_text("module met1_20_fo1_top (din, dout1);\nendmodule\n")
    listed = [files_for(tmp_path, driver) for driver in ("inv_2", "buf_8")]
    with pytest.raises(CheckError, match="file missing"):
        stages.spef_table(listed, ["met1_20_fo1"], ("detailed",))


def test_missing_spef_record_fails(tmp_path):
    with pytest.raises(CheckError, match="no SPEF file for met1_20_fo1 buf_8 detailed"):
        stages.spef_table([files_for(tmp_path)], ["met1_20_fo1"], ("detailed",))


def test_missing_reduced_file_without_a_recorded_miss_fails(tmp_path):
    listed = [files_for(tmp_path, driver) for driver in ("inv_2", "buf_8")]
    for path in (listed[0].spef, listed[0].verilog):
        path.write_text("")
    with pytest.raises(CheckError, match="no SPEF file for met1_20_fo1 inv_2 reduced, met1_20_fo1 buf_8 reduced"):
        stages.spef_table(listed, ["met1_20_fo1"], ("detailed", "reduced"), {"met2_20_fo1": "a miss"})
    table, unwritten = stages.spef_table(listed, ["met1_20_fo1"], ("detailed", "reduced"), {"met1_20_fo1": "a miss"})
    assert list(table) == [("met1_20_fo1", "inv_2", "detailed"), ("met1_20_fo1", "buf_8", "detailed")]
    assert unwritten == {("met1_20_fo1", driver, "reduced"): "a miss" for driver in ("inv_2", "buf_8")}


@pytest.fixture
def stood_in(tmp_path, monkeypatch):
    """trunk3 with its detailed files for both drivers, OpenSTA and ngspice stood in: every arrival and every direct
    delay is 100 ps. Returns the net folder, the SPEF records, the forms that OpenSTA timed and the summary path."""
    monkeypatch.setenv("ULV_BUILD", str(tmp_path / "build"))
    nets = tmp_path / "nets"
    nets.mkdir()
    shutil.copy(CASES / "rc" / "trunk3.spice", nets)
    net = read_net(nets / "trunk3.spice")
    listed = []
    for driver in stages.DRIVERS:
        folder = tmp_path / "spef" / driver
        write_spef(net, folder / "trunk3.spef", net.name, kit.cell_name(driver))
        write_verilog(net, folder / "trunk3.v", net.name, kit.cell_name(driver))
        listed.append(SpefFile("trunk3", driver, "detailed", folder / "trunk3.spef", folder / "trunk3.v"))
    timed = []

    def arrivals(library, record, calculator, slews, sinks):
        timed.append(record.form)
        return {(label, sink): {"rise": 100e-12, "fall": 100e-12} for label in slews for sink in sinks}

    def direct(jobs):
        return [{f"{stage.name}__{sink}": (100e-12, 50e-12) for stage in job["stages"] for sink in stage.probes}
                for job in jobs]

    monkeypatch.setattr(stages, "sta_arrivals", arrivals)
    monkeypatch.setattr(stages, "run_stages", direct)
    monkeypatch.setattr(stages.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(stages, "library_path", lambda corner_name: tmp_path / "lib.lib")
    monkeypatch.setattr(stages, "slew_points", lambda corner_name: {"fo1": 14.4e-12})
    monkeypatch.setattr(stages, "resistor_values", lambda path, temp: {})
    monkeypatch.setattr(stages, "pin_capacitance", lambda corner_name, cell: {"capacitance": 4e-15})
    monkeypatch.setattr(stages, "table_times", lambda *arguments: (30e-12, 40e-12))
    summary = tmp_path / "build" / "nets" / f"reduced_{CORNER}.json"
    summary.parent.mkdir(parents=True)
    return nets, listed, timed, summary


def test_net_without_a_reduced_file_is_timed_detailed_and_listed(stood_in):
    nets, listed, timed, summary = stood_in
    reason = "trunk3: the skeleton's run DRV to fork cannot hold its capacitance"
    summary.write_text(json.dumps({"misses": {"trunk3": {"part": "run DRV to fork", "reason": reason}}}))

    passed, text = stages.run([CORNER], nets=nets, files=lambda _: listed, left=SimpleNamespace(spef={}))
    assert timed == ["detailed", "detailed"]
    lines = text.splitlines()
    for driver in stages.DRIVERS:
        assert f"{CORNER} {driver} reduced trunk3: MISS, no reduced file was written ({reason})" in lines
    assert not passed
    assert lines[-1] == "stages: FAIL, 0 of 12 sinks past 10 % with dmp_ceff_elmore, 2 reduced files not written"

    summary.write_text(json.dumps({"misses": {"trunk3": "no reason"}}))
    with pytest.raises(CheckError, match=f"reduced_{CORNER}.json: misses not understood"):
        stages.run([CORNER], nets=nets, files=lambda _: listed, left=SimpleNamespace(spef={}))


def test_net_file_that_reduce_refused_is_listed_and_not_read(stood_in):
    nets, listed, timed, summary = stood_in
    (nets / "bad.spice").write_text("not a net\n")
    reason = f"{nets / 'bad.spice'} line 1: subcircuit bad has no DRV port; name the driver's port DRV"
    summary.write_text(json.dumps({"misses": {}, "refused": {"bad.spice": reason}}))

    passed, text = stages.run([CORNER], nets=nets, files=lambda _: listed, forms=("detailed",),
                              left=SimpleNamespace(spef={}))
    assert timed == ["detailed", "detailed"]
    assert f"bad: MISS, its file was refused by reduce ({reason})" in text.splitlines()
    assert not passed and text.endswith("0 of 12 sinks past 10 % with dmp_ceff_elmore, 1 net file refused")


def test_missing_or_garbled_index_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("ULV_BUILD", str(tmp_path))
    with pytest.raises(CheckError, match="summary missing"):
        stages.slew_points(CORNER)
    (tmp_path / "lib").mkdir()
    write_summary(tmp_path / "lib", CORNER, [], index={"slews": [2e-11, 1e-11, 3e-11]}, cells={})
    with pytest.raises(CheckError, match="rising"):
        stages.slew_points(CORNER)


def test_missing_sta_fails(tmp_path, monkeypatch):
    for name in ("lib.lib", "met1_20_fo1.spef"):
        (tmp_path / name).write_text("")
    (tmp_path / "met1_20_fo1.v").write_text("module met1_20_fo1_top (din);\n"
                                            "  sky130_fd_sc_hd__inv_2 drv (.A(din));\nendmodule\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not found"):
        stages.run_sta(tmp_path / "lib.lib", files_for(tmp_path), stages.CALCULATOR, ["0.01"])


def test_cli_judges_the_signed_corners_and_fails_when_the_check_cannot_run(monkeypatch, capsys):
    from ulv_netdelay import cli

    monkeypatch.setattr(corners, "signed_corners", lambda: [CORNER, "tt_025C_0v49"])
    judged = []

    def run(corners, calculator, nets=None):
        judged.append((corners, calculator))
        return False, "stages: FAIL, 1 of 8 sinks past 10 %"

    monkeypatch.setattr(stages, "run", run)
    assert cli.main(["check", "stages"]) == 1
    assert judged == [([CORNER, "tt_025C_0v49"], "dmp_ceff_elmore")]

    def broken(corners, calculator, nets=None):
        raise CheckError("library missing: lib.lib")

    monkeypatch.setattr(stages, "run", broken)
    assert cli.main(["check", "stages", "--corner", CORNER]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "stages: FAIL, library missing: lib.lib"


def test_check_all_runs_stages(monkeypatch, capsys):
    from ulv_netdelay import cli

    for name in ("cmd_kitarcs", "cmd_readers", "cmd_drivingpoint", "cmd_capacitance", "cmd_disable", "cmd_direct",
                 "cmd_playback", "cmd_reduced", "cmd_sigma", "cmd_paths"):
        monkeypatch.setattr(cli, name, lambda arguments: None)
    monkeypatch.setattr(corners, "signed_corners", lambda: [CORNER])
    monkeypatch.setattr(stages, "run", lambda corners, calculator, nets=None: (False, "stages: FAIL"))
    assert cli.main(["check", "all"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "own checks: FAIL stages"


def test_one_deck_holds_both_drivers_and_edges():
    loads = [f"c_{{pin}} {{pin}} 0 {10e-15:.3e}"]
    mixed = [Stage(f"{driver}_{edge}", list(loads), expected=300e-12, driver=driver, in_edge=edge)
             for driver, edge in (("inv_2", "rise"), ("buf_8", "fall"))]
    alone = [dict(driver=driver, corner_name=CORNER, in_edge=edge, slew=50e-12,
                  stages=[Stage(f"{driver}_{edge}", list(loads), expected=300e-12)])
             for driver, edge in (("inv_2", "rise"), ("buf_8", "fall"))]
    results = run_stages([dict(driver=None, corner_name=CORNER, in_edge=None, slew=50e-12, stages=mixed)] + alone)
    for key in ("inv_2_rise__pin", "buf_8_fall__pin"):
        single = next(result for result in results[1:] if key in result)
        assert results[0][key][0] == pytest.approx(single[key][0], rel=1e-3)


def stand_in_library(path):
    """The kit's nominal Liberty cut to the two driver cells, standing in for the project's library."""
    text = kit.kit_liberty(CORNER).read_text()
    cells = []
    for cell in stages.DRIVERS:
        start = re.search(r'^\s*cell\s*\(\s*"?' + kit.cell_name(cell) + r'"?\s*\)', text, re.M).start()
        cells.append(kit._group(text, start))
    header = text[:re.search(r"^\s*cell\s*\(", text, re.M).start()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + "\n".join(cells) + "\n}\n")


def test_short_net_end_to_end(tmp_path, monkeypatch):
    from ulv_netdelay.netlayout import resistor_values

    monkeypatch.setenv("ULV_BUILD", str(tmp_path / "build"))
    stand_in_library(tmp_path / "build" / "lib" / f"ulv_netdelay_{CORNER}.lib")
    write_summary(tmp_path / "build" / "lib", CORNER, stages.DRIVERS, index={"slews": SLEWS}, cells={})
    nets = tmp_path / "nets"
    nets.mkdir()
    shutil.copy(NET, nets)
    net = read_net(NET, resistor_values(NET, 25.0))
    listed = []
    for driver in stages.DRIVERS:
        folder = tmp_path / "spef" / driver
        write_spef(net, folder / "met1_20_fo1.spef", net.name, kit.cell_name(driver))
        write_verilog(net, folder / "met1_20_fo1.v", net.name, kit.cell_name(driver))
        listed.append(files_for(folder, driver))
    options = dict(nets=nets, files=lambda _: listed, forms=("detailed",), left=SimpleNamespace(spef={}))

    records = stages.compare([CORNER], **options)
    assert len(records) == 2 * 2 * 2
    assert {(item["driver"], item["slew"], item["input_edge"]) for item in records} == {
        (driver, slew, edge) for driver in stages.DRIVERS for slew in ("fo1", "middle") for edge in ("rise", "fall")}
    for item in records:
        assert math.isfinite(item["sta"]) and item["spice"] > 0
        assert abs(stages.error_pct(item)) < 30

    passed, text = stages.run([CORNER], "arnoldi", **options)
    assert passed and text.splitlines()[-1].startswith("stages: reported only")
