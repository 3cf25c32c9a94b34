import io
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from ulv_netdelay import montecarlo, report, runner
from ulv_netdelay.checks import disable
from ulv_netdelay.report import ReportError

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = "tt_025C_1v80"
CORNERS = ("tt_025C_1v80", "ss_n40C_1v28", "tt_025C_0v82", "tt_025C_0v49")
NOTHING = SimpleNamespace(corners={}, cells={}, spef={}, drivers={})


@pytest.fixture
def build(monkeypatch, tmp_path):
    folder = tmp_path / "build"
    folder.mkdir()
    monkeypatch.setenv("ULV_BUILD", str(folder))
    monkeypatch.setattr(report, "left_out", lambda path=None: NOTHING)
    return folder


def arcs_item(corner_name, kind, table, ngspice):
    return {"name": f"sky130_fd_sc_hd__inv_2/{corner_name}/{kind}/A-Y/fall", "status": "pass", "text": "",
            "table_ps": table, "ngspice_ps": [ngspice, ngspice]}


def signoff_report(build, items=None, reference=(NOMINAL,)):
    items = items if items is not None else [arcs_item(NOMINAL, "delay", 103.0, 100.0),
                                             arcs_item(NOMINAL, "slew", 98.0, 100.0)]
    data = {"checks": {"arcs": {"status": "pass", "items": items},
                       "reference": {"status": "pass", "items": [{"name": f"{name}/extracted", "status": "pass"}
                                                                 for name in reference]},
                       "liberty": {"status": "open", "items": [{"name": "ss_n40C_1v28/present", "status": "fail",
                                                                "text": "corner ss_n40C_1v28 has no lib"}]}}}
    path = build / "signoff" / "ulv_netdelay" / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def reference_csv(build, corner_name=NOMINAL, rows=("a222oi_1,A1-Y,combinational,cell_fall,0 0,56.0,54.0",
                                                    "a222oi_1,A1-Y,combinational,fall_transition,0 0,30.0,33.0")):
    path = build / "signoff" / "ulv_netdelay" / "models" / f"reference.{corner_name}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(("cell,arc,timing_type,table,index,own_ps,kit_ps", *rows)) + "\n")
    return path


def playback_record(corner_name=NOMINAL, probe="pin", model=1.02e-10, direct=1e-10, passed=True):
    return {"corner": corner_name, "arc": "inv_2/A/negative_unate/fall", "slew": 1e-11, "net": "met2_20_fo1",
            "probe": probe, "quantity": "delay", "model": model, "direct": direct, "pass": passed, "limit_pct": 5.0,
            "limit_s": 2e-12}


def stage_record(corner_name=NOMINAL, sta=1.05e-10, spice=1e-10, passed=True):
    return {"corner": corner_name, "driver": "inv_2", "form": "detailed", "slew": "fo1", "input_edge": "rise",
            "net": "met2_20_fo1", "sink": "snk1", "spice": spice, "sta": sta, "pass": passed, "limit_pct": 10.0}


def reduced_record(corner_name=NOMINAL, probe="snk1", judged=True):
    return {"corner": corner_name, "driver": "buf_8", "input_edge": "rise", "slew": 1e-11, "net": "met1_20_fo1",
            "probe": probe, "quantity": "slew", "full": 1e-10, "reduced": 1.01e-10, "pass": True, "judged": judged,
            "limit_pct": 5.0}


def sample_rows(corner_name=NOMINAL, count=6):
    rows = []
    for sample in range(count):
        for node in ("pin", "snk1"):
            spread = 1 + 0.01 * sample
            rows.append({"corner": corner_name, "driver": "inv_2", "net": "met2_20_fo1", "sample": sample, "deck": 0,
                         "seed": 1, "input_edge": "rise", "output_edge": "fall", "node": node,
                         "full_delay_s": 1e-10 * spread, "full_slew_s": 2e-10, "reduced_delay_s": 1.01e-10 * spread,
                         "reduced_slew_s": 2e-10, "pi_delay_s": 0.99e-10 * spread if node == "pin" else "",
                         "pi_slew_s": 2e-10 if node == "pin" else ""})
    return rows


def last_runs(build):
    """Every input of the histograms, one figure of each kind at the nominal corner."""
    signoff_report(build)
    reference_csv(build)
    runner.write_check("playback", [playback_record(), playback_record(probe="snk1")])
    runner.write_check("stages", [stage_record()])
    runner.write_check("reduced", [reduced_record(), reduced_record(probe="pin")])
    montecarlo.write_samples(sample_rows(), montecarlo.result_path(NOMINAL, sample=True))


# histograms

def test_every_histogram_is_drawn_and_listed(build, tmp_path, monkeypatch):
    last_runs(build)
    drawn = []

    def draw(figure, path):
        drawn.append(figure)
        return runner.write_atomic(path, b"png")

    monkeypatch.setattr(report, "draw_histogram", draw)
    results = tmp_path / "results.rst"
    results.write_text(f"Results\n=======\n\n{report.RESULTS_BEGIN}\nold\n{report.RESULTS_END}\n\nKit corner\n")
    written = report.write_histograms(doc_folder=tmp_path / "histograms", results=results)
    assert [figure["kind"] for figure in drawn] == list(report.HISTOGRAM_KINDS)
    for kind in report.HISTOGRAM_KINDS:
        assert (build / "report" / "histograms" / f"{kind}_{NOMINAL}.png").read_bytes() == b"png"
        assert (tmp_path / "histograms" / f"{kind}.png") in written
    text = results.read_text()
    assert "old" not in text and text.endswith(f"{report.RESULTS_END}\n\nKit corner\n")
    assert ".. figure:: histograms/playback.png" in text
    assert "from ``ulv-netdelay check playback`` at " in text


def test_signoff_histogram_marks_its_limit(build):
    path = signoff_report(build)
    figure, = report.signoff_histograms(report.read_signoff(), path)
    panel, = figure["panels"]
    assert panel["limits"] == (-5.0, 5.0)
    assert panel["groups"] == {"delay": [pytest.approx(3.0)], "slew": [pytest.approx(-2.0)]}


@pytest.mark.parametrize("text, message", [(None, "missing"), ("{not json", "not a sign-off report"),
                                           ('{"checks": []}', "not a sign-off report")])
def test_signoff_report_missing_or_garbled(build, text, message):
    path = build / "signoff" / "ulv_netdelay" / "report.json"
    if text is not None:
        path.parent.mkdir(parents=True)
        path.write_text(text)
    with pytest.raises(ReportError, match=message):
        report.read_signoff()


def test_signoff_report_without_table_items(build):
    path = signoff_report(build, items=[{"name": "x/tt_025C_1v80/leakage/mean", "status": "pass"}])
    with pytest.raises(ReportError, match="no arcs item has a table value"):
        report.signoff_histograms(report.read_signoff(), path)


def test_reference_errors(build):
    groups = report.read_reference(reference_csv(build))
    assert groups["delay"] == [pytest.approx(100 * 2 / 54)]
    assert groups["slew"] == [pytest.approx(-100 * 3 / 33)]


@pytest.mark.parametrize("rows, message", [
    (("a222oi_1,A1-Y,combinational,cell_fall,0 0,56.0",), "line 2: 6 fields"),
    (("a222oi_1,A1-Y,combinational,cell_fall,0 0,56.0,54.0", "a,b,c,cell_rise,0 1,x,54.0"), "line 3: could not"),
    (("a,b,c,cell_rise,0 1,1.0,0",), "line 2: own 1.0 or kit 0"),
    ((), "no entry"),
])
def test_garbled_reference_names_its_line(build, rows, message):
    with pytest.raises(ReportError, match=message):
        report.read_reference(reference_csv(build, rows=rows))


def test_missing_reference_file(build):
    signoff_report(build, reference=("tt_025C_1v80",))
    with pytest.raises(ReportError, match=r"reference\.tt_025C_1v80\.csv missing"):
        report.reference_histograms(report.read_signoff(), report.signoff_report_path())


def playback_figures():
    return report.check_histograms("playback", ("pin", "sinks"),
                                   lambda record: report.error_pct(record["model"], record["direct"]),
                                   lambda record: record["quantity"])


def test_playback_histogram_at_the_pin_and_the_sinks(build):
    no_model = dict(playback_record(), probe="fit", model=None, direct=None, reason="no model", **{"pass": False})
    runner.write_check("playback", [playback_record(), playback_record(probe="snk1", model=0.9e-10), no_model])
    figure, = playback_figures()
    assert [panel["title"] for panel in figure["panels"]] == ["at the pin, limit 5 % or 2 ps, whichever is larger",
                                                              "at the sinks, limit 5 % or 2 ps, whichever is larger"]
    assert figure["panels"][1]["groups"] == {"delay": [pytest.approx(-10.0)]}
    assert figure["title"] == "Driver models played back at tt_025C_1v80, 1 without a figure"


@pytest.mark.parametrize("content, message", [
    (None, "missing"),
    ("[1, 2", "not a check result"),
    (json.dumps({"check": "stages", "records": []}), "not the records of check playback"),
    (json.dumps({"check": "playback", "records": [], "failure": "CheckError: no library"}), "could not run"),
    (json.dumps({"check": "playback", "records": []}), "no record"),
    (json.dumps({"check": "playback", "records": [{"corner": NOMINAL, "pass": True, "limit_pct": 5.0}]}),
     "records not understood"),
])
def test_check_histogram_input_missing_or_garbled(build, content, message):
    if content is not None:
        path = runner.check_path("playback")
        path.parent.mkdir(parents=True)
        path.write_text(content)
    with pytest.raises(ReportError, match=message):
        playback_figures()


def test_montecarlo_histogram(build):
    montecarlo.write_samples(sample_rows(), montecarlo.result_path(NOMINAL, sample=True))
    figure, = report.montecarlo_histograms()
    gaps, means = figure["panels"]
    assert gaps["limits"] == (-1.0, 1.0) and means["limits"] == ()
    assert sorted(gaps["groups"]) == ["pi at the pin", "reduced at a sink", "reduced at the pin, not judged"]


def test_montecarlo_sample_missing_or_garbled(build):
    with pytest.raises(ReportError, match="sample file missing"):
        report.montecarlo_histograms()
    path = montecarlo.result_path(NOMINAL, sample=True)
    path.parent.mkdir(parents=True)
    path.write_text("corner,driver\n")
    with pytest.raises(ReportError, match="columns"):
        report.montecarlo_histograms()


def test_figure_with_its_limits(build, tmp_path):
    path = signoff_report(build)
    figure, = report.signoff_histograms(report.read_signoff(), path)
    assert report.draw_histogram(figure, tmp_path / "signoff.png").stat().st_size > 1000


def test_no_empty_figure_is_drawn(tmp_path):
    panel = {"title": "limit 10 %", "xlabel": "%", "groups": {"detailed SPEF": []}, "limits": (-10, 10)}
    figure = {"title": "check stages at tt_025C_1v80", "panels": [panel]}
    with pytest.raises(ReportError, match="no value to draw"):
        report.draw_histogram(figure, tmp_path / "empty.png")
    assert not (tmp_path / "empty.png").exists()


def test_results_block_needs_its_markers(tmp_path):
    path = tmp_path / "results.rst"
    path.write_text("Results\n=======\n")
    with pytest.raises(ReportError, match="needs exactly one line"):
        report.write_results_block(path, "block")


# check records

def test_check_records_written_as_the_check_ends(build):
    with runner.check_records("disable", lambda record: f"{record['name']} off") as records:
        records += [{"name": "a", "pass": True}, {"name": "b", "pass": False}]
    data = runner.read_check("disable")
    assert [record.get("text") for record in data["records"]] == [None, "b off"]
    assert "failure" not in data and data["check"] == "disable"


def test_check_that_cannot_run_records_its_failure(build, monkeypatch):
    def compare(corner_names, cells):
        raise disable.CheckError("library missing: build/lib/x.lib")

    monkeypatch.setattr(disable, "compare", compare)
    with pytest.raises(disable.CheckError):
        disable.run([NOMINAL])
    data = runner.read_check("disable")
    assert data["records"] == [] and data["failure"] == "CheckError: library missing: build/lib/x.lib"


def test_disable_writes_its_records(build, monkeypatch):
    record = {"corner": NOMINAL, "cell": "sky130_fd_sc_hd__ebufn_4", "pin": "TE_B", "edge": "rise", "slew": 1.5e-9,
              "table": 1.3e-10, "second": 1e-10, "pass": False}
    monkeypatch.setattr(disable, "compare", lambda corner_names, cells: [record])
    assert disable.run([NOMINAL])[0] is False
    written, = runner.read_check("disable")["records"]
    assert written["text"].endswith("table 130 ps, pulled 100 ps (+30.0 %)")


# the list of misses

PENDING_ROWS = ("drivers:sky130_fd_sc_hd__inv_2/A/negative_unate/fall/tt_025C_1v80/present   left out: playback "
                "misses 5 % or 2 ps, worst -7.1 % (ulv-netdelay drivers)",
                "spef:reduced/tt_025C_0v49/present   left out: met2_2000_fo3 -7.1 % (check stages)",
                "build:adder   not built yet: adder4 mapped by Yosys")


def pending_list(tmp_path, rows, name="pending"):
    path = tmp_path / name
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_misses_list_both_rows_in_either_order(tmp_path, order):
    path = pending_list(tmp_path, [PENDING_ROWS[index] for index in order])
    rows = report.pending_misses(path)
    assert sorted(key for key, _, _ in rows) == ["drivers:sky130_fd_sc_hd__inv_2/A/negative_unate/fall/tt_025C_1v80/"
                                                 "present", "spef:reduced/tt_025C_0v49/present"]
    text = report.misses_rst([("Parts left out", "Rows.", rows)])
    assert "build:adder" not in text
    first = text.index("drivers:sky130_fd_sc_hd__inv_2")
    assert first < text.index("spef:reduced/tt_025C_0v49/present")
    assert "2 in all" in text


def test_misses_list_is_the_same_in_either_order(tmp_path):
    texts = []
    for order in ((0, 1), (1, 0)):
        rows = report.pending_misses(pending_list(tmp_path, [PENDING_ROWS[index] for index in order]))
        texts.append(report.misses_rst([("Parts left out", "Rows.", rows)]).replace("line 2", "line 1"))
    assert texts[0] == texts[1]


def test_unreadable_check_result_is_a_miss(build):
    runner.write_check("kitarcs", [{"cell": "a222oi_1", "pass": True}])
    path = runner.check_path("stages")
    path.write_text("{garbled")
    runner.write_check("playback", [], failure="CheckError: no net in tests/cases/nets")
    runner.write_check("reduced", [{"pass": False, "text": "tt_025C_1v80 buf_8 rise +6.10 %"},
                                   {"pass": False, "judged": False, "text": "not judged"}])
    runner.write_check("capacitance", [{"pass": False}])
    rows = {name: (measured, run) for name, measured, run in report.check_misses()}
    assert "kitarcs" not in rows
    assert rows["stages"][0].startswith("left no readable result: build/checks/stages.json: not a check result")
    assert rows["playback"][0] == "could not run: CheckError: no net in tests/cases/nets"
    assert rows["reduced"][0] == "tt_025C_1v80 buf_8 rise +6.10 %"
    assert rows["reduced"][1].startswith("``ulv-netdelay check reduced`` at ")
    assert "names no figure" in rows["capacitance"][0]
    assert rows["sigma"] == ("did not run: build/checks/sigma.json is missing", "none")


def test_signoff_items_that_did_not_pass(build):
    assert report.signoff_misses() == [("sign-off", "did not run or left no readable report: "
                                        f"{report.signoff_report_path()} missing: run signoff run "
                                        "signoff/ulv_netdelay.toml", "none")]
    signoff_report(build)
    (item, measured, _), = report.signoff_misses()
    assert item == "liberty ss_n40C_1v28/present" and measured == "fail: corner ss_n40C_1v28 has no lib"


def lib_summary(build, corner_name, cells):
    path = build / "lib" / f"{corner_name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"index": {"slews": [1e-11, 1e-10, 1e-9]}, "cells": cells}))
    return path


def test_side_state_spread_past_its_limit(build):
    screening = {"C1/combinational/negative_unate/rise": {"A1&!A2": [186e-12, 1, 1, 1, 1],
                                                          "!A1&!A2": [100e-12, 1, 1, 1, 1]},
                 "C2/combinational/negative_unate/rise": {"A1": [1.04e-10] * 5, "!A1": [1e-10] * 5}}
    lib_summary(build, NOMINAL, {"sky130_fd_sc_hd__a222oi_1": {"max_capacitance": 4e-14, "screening": screening,
                                                                "between_missed": []}})
    (item, measured, _), = report.spread_misses([NOMINAL])
    assert item == "tt_025C_1v80 a222oi_1, default tables (no ``when``)"
    assert measured.startswith("C1 to Y (Y rises): the slowest state A1&!A2 186 ps, the fastest !A1&!A2 100 ps, "
                               "+86 % at 10 ps and 0.5 fF; 1 of 2 arcs past 5 %")


def test_between_point_misses(build):
    missed = [["A/combinational/negative_unate/fall", "delay", 2.075e-10, 5.303e-16, 2.39e-10, 2.446e-10, True]]
    lib_summary(build, NOMINAL, {"sky130_fd_sc_hd__inv_2": {"between_missed": missed}})
    (item, measured, run), = report.between_misses([NOMINAL])
    assert item == "tt_025C_1v80 inv_2 A/combinational/negative_unate/fall delay at 207.5 ps, 0.5303 fF"
    assert measured.startswith("table 239 ps against ngspice 244.6 ps (-2.29 %")
    with pytest.raises(ReportError, match="tt_025C_0v82.json missing"):
        report.between_misses(["tt_025C_0v82"])


THREE_STATE = """library (x) {
  cell (sky130_fd_sc_hd__ebufn_4) {
    pin (Z) {
      direction : output;
      capacitance : 0.005;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (t) {
          index_1 ("0.1, 1.0");
          index_2 ("0.001, 0.011");
          values ("1.0, 2.0", "1.0, 2.0");
        }
      }
    }
  }
}
"""


def test_output_pin_capacitance_shift(build):
    path = build / "lib" / f"ulv_netdelay_{NOMINAL}.lib"
    path.parent.mkdir(parents=True)
    path.write_text(THREE_STATE)
    own, found = report.pin_load_shift(path)
    assert own == pytest.approx(0.005)
    assert max(found["delay"])[0] == pytest.approx(0.5)
    (item, measured, _), = report.shift_misses([NOMINAL])
    assert item == "tt_025C_1v80 ebufn_4 delay with the Z pin's own 5 fF added to the load"
    assert measured.startswith("+50.0 % at worst (A cell_rise, combinational, at 1 ns and 1 fF); 4 of 4 grid")


def test_strict_xfails_are_known_weaknesses():
    rows = report.xfail_misses(ROOT / "tests")
    assert any(item.endswith("test_spef.py::test_detailed_mesh_delays_follow_elmore``") for item, _, _ in rows)


# documents that name parts left out

TABLE = """.. list-table:: Maximum load (fF)
   :header-rows: 1

   * - corner
     - inv_2
     - ebufn_4
   * - ``tt_025C_1v80``
     - 283.5
     - 273.2
   * - ``tt_025C_0v82``
     - 141.4
     - left out
"""


def test_stale_table_entry_is_found():
    found = report.unheld_statements(TABLE, NOTHING, CORNERS)
    assert found == [(12, "``tt_025C_0v82`` | ebufn_4 | left out")]
    held = SimpleNamespace(corners={}, cells={("tt_025C_0v82", "ebufn_4"): "left out: slew"}, spef={}, drivers={})
    assert report.unheld_statements(TABLE, held, CORNERS) == []


@pytest.mark.parametrize("sentence, found", [
    ("At 0.82 V ``ebufn_4`` is left out of the library.", True),
    ("The arcs of ``inv_2`` left out at ``tt_025C_1v80`` miss on the 2 mm nets.", False),
    ("A corner that is not left out is characterised, ``ebufn_4`` at 0.82 V among them.", False),
    ("A cell left out of a library stays in the study copy.", False),
])
def test_sentences_that_name_a_part_left_out(sentence, found):
    left = SimpleNamespace(corners={}, cells={}, spef={}, drivers={
        ("tt_025C_1v80", "inv_2/A/negative_unate/fall"): "left out: playback"})
    assert bool(report.unheld_statements(f"Intro.\n\n{sentence}\n", left, CORNERS)) is found


def committed_documents():
    return [ROOT / "README.md", *sorted((ROOT / "doc").glob("*.rst"))]


def test_committed_documents_name_only_parts_left_out():
    from ulv_netdelay.corners import left_out

    left = left_out(ROOT / "signoff" / "pending")
    texts = {path: path.read_text() for path in committed_documents()}
    names = sorted({name for text in texts.values() for name in report.CORNER_NAME.findall(text)})
    stale = [f"{path.relative_to(ROOT)}:{number}: {unit}" for path, text in texts.items()
             for number, unit in report.unheld_statements(text, left, names)]
    assert not stale, "documents name parts that signoff/pending does not leave out:\n" + "\n".join(stale)


def test_committed_misses_list_holds_every_pending_row():
    from ulv_netdelay.corners import read_pending

    text = (ROOT / "doc" / "misses.rst").read_text()
    assert text.startswith(".. generated by ulv-netdelay report")
    section = text.split("Parts left out\n---", 1)[1].split("\nOwn checks\n", 1)[0]
    listed = {line.split("* - ", 1)[1] for line in section.splitlines() if line.startswith("   * - ")} - {"item"}
    pending = {row.key for row in read_pending(ROOT / "signoff" / "pending") if not row.key.startswith("build:")}
    assert listed == pending, "doc/misses.rst is stale: run ulv-netdelay report"


# progress

def test_progress_line_every_hundred_decks():
    out = io.StringIO()
    progress = runner.Progress(out=out)
    progress.ask(250)
    lines = [progress.finished() for _ in range(230)]
    assert [line for line in lines if line] == ["ngspice: 100 decks done, 150 to go",
                                                "ngspice: 200 decks done, 50 to go"]
    progress.ask(70)
    assert [progress.finished() for _ in range(70)][-1] == "ngspice: 300 decks done, 20 to go"
    assert out.getvalue().splitlines() == ["ngspice: 100 decks done, 150 to go", "ngspice: 200 decks done, 50 to go",
                                           "ngspice: 300 decks done, 20 to go"]


def test_montecarlo_document_goes_to_its_own_path_and_leaves_the_samples(tmp_path, monkeypatch):
    samples = tmp_path / "build" / "montecarlo" / "tt_025C_1v80.csv"
    samples.parent.mkdir(parents=True)
    samples.write_text("corner,driver\n")
    monkeypatch.setattr(montecarlo, "result_path", lambda corner_name: samples)
    monkeypatch.setattr(montecarlo, "read_samples", lambda path: [])
    monkeypatch.setattr(montecarlo, "compare", lambda rows: [])
    monkeypatch.setattr(montecarlo, "summarise", lambda corner_name, rows, records: {"corner": corner_name})
    monkeypatch.setattr(montecarlo, "spread_figure", lambda summaries, figure: Path(figure))
    monkeypatch.setattr(montecarlo, "dropped_corners", lambda left: set())
    monkeypatch.setattr(report, "left_out", lambda: None)
    monkeypatch.setattr(report, "montecarlo_rst", lambda summaries, dropped, shunted: "the document\n")
    monkeypatch.setattr(report, "derived_corner", lambda role: "tt_025C_0v49")
    document = tmp_path / "doc" / "montecarlo.rst"
    document.parent.mkdir()
    written = report.write_montecarlo(document, ["tt_025C_1v80"], tmp_path / "doc" / "spread.png")
    assert document.read_text() == "the document\n"
    assert samples.read_text() == "corner,driver\n"
    assert written == [tmp_path / "doc" / "spread.png", document]


def test_kind_without_a_nominal_figure_shows_another_corner(build, tmp_path, monkeypatch):
    last_runs(build)
    runner.write_check("playback", [playback_record(corner_name="tt_025C_0v82"),
                                    playback_record(corner_name="tt_025C_0v82", probe="snk1")])
    monkeypatch.setattr(report, "draw_histogram", lambda figure, path: runner.write_atomic(path, figure["corner"].encode()))
    results = tmp_path / "results.rst"
    results.write_text(f"{report.RESULTS_BEGIN}\n{report.RESULTS_END}\n")
    report.write_histograms(doc_folder=tmp_path / "histograms", results=results)
    assert (tmp_path / "histograms" / "playback.png").read_bytes() == b"tt_025C_0v82"
    assert (tmp_path / "histograms" / "stages.png").read_bytes() == NOMINAL.encode()
    assert "tt_025C_0v82" in results.read_text()


def test_kind_without_any_figure_fails():
    drawn = {kind: [({"kind": kind, "corner": NOMINAL}, None)] for kind in report.HISTOGRAM_KINDS if kind != "playback"}
    with pytest.raises(ReportError, match="no figure of playback"):
        report.shown_figures(drawn)
    drawn["playback"] = []
    with pytest.raises(ReportError, match="no figure of playback"):
        report.shown_figures(drawn)


def test_node_shunts_are_named_at_the_subthreshold_corner_alone():
    def record(corner_name, form, node):
        full = {"count": 100, "mean": 2e-6, "sigma": 4e-7, "sigma_low": 3.5e-7, "sigma_high": 4.6e-7}
        return {"corner": corner_name, "driver": "buf_8", "net": "met1_2000_fo3", "input_edge": "rise", "node": node,
                "form": form, "full": full, "model": dict(full, mean=1.99e-6), "sigma_gap": -1e-9,
                "mean_gap": -1e-8, "limit": 3.2e-8, "pass": True}

    summaries = [{"corner": name, "vdd": vdd, "samples": 100,
                  "records": [record(name, "reduced", "snk1"), record(name, "pi", "pin")]}
                 for name, vdd in (("tt_025C_0v82", 0.82), ("tt_025C_0v49", 0.49))]
    text = report.montecarlo_rst(summaries, shunted={"tt_025C_0v49"})
    near, sub = text.split("tt_025C_0v49\n------------")
    assert report.SHUNT_NOTE in sub and report.SHUNT_NOTE not in near
    assert "at most 10 ns, through the node shunts (below)" in sub and "node shunts" not in near
    assert sub.index(report.SHUNT_NOTE) < sub.index("=====")
