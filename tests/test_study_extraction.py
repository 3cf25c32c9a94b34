import json
import os
import shutil
import subprocess
from collections import defaultdict, deque
from pathlib import Path
from types import SimpleNamespace

import pytest

from ulv_netdelay import cache, deck, extract, kit, study
from ulv_netdelay.extract import ExtractionError
from ulv_netdelay.study import StudyError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
MAGIC = CASES / "extraction"
INVERTER = "sky130_fd_sc_hd__inv_2"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    written, failed = extract.extract_cells_rc(["inv_2"], folder / "cells", folder / "magic")
    assert failed == {}
    return written["inv_2"]


def magic_pair(tmp_path, edit=None, c_edit=None):
    """Magic's two netlists of inv_2 from one run, in a work folder, with one line of either edited."""
    raw = (MAGIC / f"{INVERTER}.raw").read_text()
    c_raw = (MAGIC / f"{INVERTER}.craw").read_text()
    if edit:
        assert edit[0] in raw
        raw = raw.replace(*edit)
    if c_edit:
        assert c_edit[0] in c_raw
        c_raw = c_raw.replace(*c_edit)
    (tmp_path / f"{INVERTER}.raw").write_text(raw)
    (tmp_path / f"{INVERTER}.craw").write_text(c_raw)
    return tmp_path / f"{INVERTER}.raw"


def elements(path):
    _, (_, subckt), devices, resistors, capacitors = extract.read_magic_netlist(path)
    return subckt[2:], devices, resistors, capacitors


# the RC netlist of inv_2, extracted by Magic

def test_inverter_devices_reach_the_ports_through_resistors(extracted):
    ports, devices, resistors, _ = elements(extracted)
    assert tuple(ports) == kit.kit_ports("inv_2")
    neighbours = defaultdict(set)
    for _, (_, first, second, value) in resistors:
        assert float(value) > 0
        neighbours[first].add(second)
        neighbours[second].add(first)
    terminals = {node for _, words in devices for node in words[1:5]}
    assert terminals and not terminals & set(ports)
    for node in terminals:
        port = node.split(".")[0]
        seen, queue = {node}, deque([node])
        while queue:
            for other in neighbours[queue.popleft()] - seen:
                seen.add(other)
                queue.append(other)
        assert port in seen, f"{node} reaches no resistor path to {port}"


def test_inverter_capacitance_matches_the_c_only_netlist(extracted):
    rc = extract.netlist_totals(extracted)["capacitance_ff"]
    c_only = extract.netlist_totals(CASES / "cells" / f"{INVERTER}.spice")["capacitance_ff"]
    assert abs(rc - c_only) <= 0.05 * c_only


def test_inverter_netlist_is_one_the_decks_take(extracted, monkeypatch):
    deck.check_cell_netlist("inv_2", extracted)
    cache.check_netlist(extracted, extracted.read_text())
    monkeypatch.setenv("ULV_CELL_NETLISTS", str(extracted.parent))
    assert deck.netlist_path("inv_2") == extracted.resolve()


# Magic's netlist turned into the study's

def test_capacitance_rebuilt_from_the_c_only_netlist(tmp_path):
    raw = magic_pair(tmp_path)
    path = tmp_path / "rc.spice"
    path.write_text(extract.rc_form(raw))
    rc, c_only = extract.netlist_totals(path), extract.netlist_totals(raw.with_suffix(".craw"))
    assert rc["resistors"] == extract.netlist_totals(raw)["resistors"] > 0
    assert rc["capacitance_ff"] == pytest.approx(c_only["capacitance_ff"], abs=1e-4)
    assert extract.netlist_totals(raw)["capacitance_ff"] > 1.5 * c_only["capacitance_ff"]


@pytest.mark.parametrize("edit, c_edit, message", [
    (("R5 Y.n1 Y.t2 26.5955", "R5 Y.n1 Y.t2"), None, "R line not understood"),
    (("R5 Y.n1 Y.t2 26.5955", "R5 Y.n1 Y.t2 -26.5955"), None, "not a positive number"),
    (("C5 Y VGND 0.1547f", "C5 Y VGND 0.15x47f"), None, "not understood"),
    (("R5 Y.n1 Y.t2", "R5 Z.n1 Y.t2"), None, "Z.n1 belongs to no net"),
    (("w=0.65 l=0.15", "w=0.42 l=0.15"), None, "devices or their nets differ"),
    (("A VGND VNB VPB VPWR Y", "VGND A VNB VPB VPWR Y"), None, "differs from the C-only"),
    (("X3 VPWR.t0", ".param x=1\nX3 VPWR.t0"), None, "line not understood"),
    (None, ("C13 A VNB 0.19622f", "C13 A VNB"), "C line not understood"),
    (None, ("C13 A VNB 0.19622f", "C13 A VNB -0.19622f"), "negative capacitance"),
    (("C5 Y VGND 0.1547f", "C5 Y.n1 VNB -0.1547f"), None, "negative capacitance"),
])
def test_garbled_magic_netlist_fails(tmp_path, edit, c_edit, message):
    with pytest.raises(ExtractionError, match=message):
        extract.rc_form(magic_pair(tmp_path, edit, c_edit))


def test_missing_netlists_fail(tmp_path):
    raw = magic_pair(tmp_path)
    raw.with_suffix(".craw").unlink()
    with pytest.raises(ExtractionError, match="no netlist"):
        extract.rc_form(raw)
    raw.unlink()
    with pytest.raises(ExtractionError, match="magic wrote no netlist"):
        extract.write_netlists(tmp_path, [INVERTER], tmp_path / "out", extract.RC_HEADER, extract.check_rc_netlist,
                               "", extract.rc_form)


def test_failed_cell_is_named_and_keeps_no_netlist(tmp_path, monkeypatch):
    out = tmp_path / "cells"
    out.mkdir()
    stale = out / f"{INVERTER}.spice"
    shutil.copyfile(CASES / "cells" / f"{INVERTER}.spice", stale)

    def magic(script, work, **variables):
        magic_pair(Path(work), ("R5 Y.n1 Y.t2 26.5955", "R5 Y.n1 Y.t2"))
        return f"ulv-cell {INVERTER}\nextresist: node Y.n1 has a broken resistor\n"

    monkeypatch.setattr(extract, "run_magic", magic)
    written, failed = extract.extract_cells_rc(["inv_2"], out)
    assert written == {} and list(failed) == ["inv_2"]
    assert "R line not understood" in failed["inv_2"] and "broken resistor" in failed["inv_2"]
    assert not stale.exists()


def test_rc_netlist_with_the_wrong_port_order_fails_the_decks(tmp_path, monkeypatch):
    raw = magic_pair(tmp_path, ("A VGND VNB VPB VPWR Y", "VGND A VNB VPB VPWR Y"),
                     ("A VGND VNB VPB VPWR Y", "VGND A VNB VPB VPWR Y"))
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{INVERTER}.spice").write_text(extract.rc_form(raw))
    monkeypatch.setenv("ULV_CELL_NETLISTS", str(tmp_path / "cells"))
    with pytest.raises(deck.CellNetlistError, match="orders its ports differently"):
        deck.netlist_path("inv_2")
    (tmp_path / "cells" / f"{INVERTER}.spice").unlink()
    with pytest.raises(FileNotFoundError, match="cell netlist missing"):
        deck.netlist_path("inv_2")


# the study's tables

def result(slews, loads, delay, slew=None, disable=None):
    tables = {("A", "combinational", "negative_unate", "fall"): {"delay": delay, "slew": slew or delay}}
    return SimpleNamespace(slews=slews, loads=loads, tables=tables, disable=disable or {}, ngspice_s=12.0)


def test_largest_difference_in_both_orders():
    lower = result([1e-11, 2e-11], [1e-15, 2e-15], [[100e-12, 100e-12], [100e-12, 100e-12]])
    mixed = result([1e-11, 2e-11], [1e-15, 2e-15], [[103e-12, 100e-12], [96e-12, 100e-12]])
    row = study.compare_cell("tt_025C_1v80", "inv_2", lower, mixed)
    assert row["delay_largest_pct"] == pytest.approx(-4.0)
    assert row["delay_median_pct"] == pytest.approx(0.0)
    assert "at slew 20 ps, load 1 fF: 100 ps to 96 ps" in row["delay_largest_at"]
    row = study.compare_cell("tt_025C_1v80", "inv_2", mixed, lower)
    assert row["delay_largest_pct"] == pytest.approx(100 * 4 / 96, abs=1e-3)
    assert row["c_only_cpu_s"] == row["rc_cpu_s"] == 12.0


def test_rc_tables_read_at_the_c_only_grid():
    def plane(slews, loads):
        return [[slew + 1e4 * load for load in loads] for slew in slews]

    # a plane on another grid, narrower in load, reads back exactly at the C-only points
    c_only = result([1e-11, 3e-11], [1e-15, 3e-15], plane([1e-11, 3e-11], [1e-15, 3e-15]))
    slews, loads = [0.5e-11, 1e-11, 2e-11, 3e-11], [1e-15, 2e-15, 2.5e-15]
    rc = result(slews, loads, plane(slews, loads))
    found = study.table_differences(c_only, rc, "inv_2")
    assert found["points"] == 4 and found["outside"] == 2
    assert [round(entry[0], 6) for entry in found["delay"]] == [0.0, 0.0, 0.0, 0.0]


def test_tables_of_other_arcs_fail():
    c_only = result([1e-11, 2e-11], [1e-15, 2e-15], [[1e-11, 1e-11], [1e-11, 1e-11]])
    rc = result([1e-11, 2e-11], [1e-15, 2e-15], [[1e-11, 1e-11], [1e-11, 1e-11]])
    rc.tables = {("B", "combinational", "negative_unate", "fall"): rc.tables.popitem()[1]}
    with pytest.raises(StudyError, match="different tables"):
        study.table_differences(c_only, rc, "inv_2")


def test_zero_c_only_value_fails():
    c_only = result([1e-11, 2e-11], [1e-15, 2e-15], [[0.0, 1e-11], [1e-11, 1e-11]])
    with pytest.raises(StudyError, match="C-only value is 0"):
        study.table_differences(c_only, c_only, "inv_2")


def test_disable_tables_compared_by_slew():
    disable = {("TE_B", "positive_unate", "rise"): [10e-12, 20e-12]}
    c_only = result([1e-11, 2e-11], [1e-15, 2e-15], [[1e-11, 1e-11], [1e-11, 1e-11]], disable=disable)
    rc = result([1e-11, 2e-11], [1e-15, 2e-15], [[1e-11, 1e-11], [1e-11, 1e-11]],
                disable={("TE_B", "positive_unate", "rise"): [11e-12, 20e-12]})
    row = study.compare_cell("tt_025C_1v80", "ebufn_4", c_only, rc)
    assert row["delay_largest_pct"] == pytest.approx(10.0)
    assert "disable delay at slew 10 ps: 10 ps to 11 ps" in row["delay_largest_at"]


# the decision

def rows(largest):
    return [{"corner": "tt_025C_0v49", "cell": "inv_2", "delay_largest_pct": largest, "slew_largest_pct": 1.0}]


def medians(c_only, rc):
    return {"c_only": {"median_pct": c_only}, "rc": {"median_pct": rc}}


@pytest.mark.parametrize("moved, kit_median, failed, adopt", [
    (4.99, medians(6.8, 6.1), {}, True),
    (-5.01, medians(6.8, 6.1), {}, False),
    (4.99, medians(6.8, 6.9), {}, False),
    (4.99, {}, {}, False),
    (4.99, medians(6.8, 6.1), {"buf_8": "magic exited with 1"}, False),
])
def test_decision(moved, kit_median, failed, adopt):
    decision = study.decide({"rows": rows(moved), "kit_median": kit_median, "failed": failed})
    assert decision["adopt"] is adopt
    assert decision["largest_pct"] == moved and decision["largest_cell"] == "inv_2"


def test_report_states_the_decision_and_its_figures():
    figures = {"c_only": {"resistors": 0, "nodes": 6, "capacitance_ff": 1.852},
               "magic": {"resistors": 27, "nodes": 30, "capacitance_ff": 3.408},
               "rc": {"resistors": 27, "nodes": 30, "capacitance_ff": 1.852}}
    row = {"corner": "tt_025C_1v80", "cell": "inv_2", "points": 234, "outside": 13, "delay_median_pct": 6.2,
           "delay_largest_pct": 8.1, "delay_largest_at": "", "slew_median_pct": 7.0, "slew_largest_pct": 9.9,
           "slew_largest_at": "", "c_only_cpu_s": 40.0, "rc_cpu_s": 95.0}
    kit_median = {key: {"median_pct": value, "furthest": "buf_8", "furthest_pct": 9.1, "command": "signoff run x",
                        "config": "y"} for key, value in (("c_only", 6.76), ("rc", 8.4))}
    result = {"commit": "commit abc1234", "corners": ["tt_025C_1v80"], "cells": ["inv_2", "buf_8"],
              "failed": {"buf_8": "R line not understood"}, "netlists": {"inv_2": figures}, "rows": [row],
              "kit_median": kit_median}
    result["decision"] = study.decide(result)
    text = " ".join(study.extraction_report(result).split())
    assert "3.408 fF against 1.852 fF" in text
    assert "at commit ``abc1234``" in text and "(``ulv-netdelay study extraction``, commit ``abc1234``)" in text
    assert "keep the C-only extraction, because buf_8 did not extract" in text
    assert "the RC kit median (8.40 %) is not below the C-only one (6.76 %)" in text
    assert "+9.90 % (inv_2 slew at ``tt_025C_1v80``), past 5 %" in text


# the sign-off's reference run

def test_reference_configuration_is_valid(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    library = CASES / "lib" / "ulv_netdelay_tt_025C_1v80_inv_2.lib"
    text = study.reference_config("rc", "tt_025C_1v80", library, MAGIC)
    assert 'include = "signoff/ulv_netdelay.limits.toml"' in text
    assert 'lib = ["tests/cases/lib/ulv_netdelay_tt_025C_1v80_inv_2.lib"]' in text
    assert 'cells = ["sky130_fd_sc_hd__inv_2"]' in text and text.count("[[corner]]") == 1
    config = tmp_path / "reference.toml"
    config.write_text(text)
    checked = subprocess.run(["signoff", "validate", str(config)], capture_output=True, text=True)
    assert checked.returncode == 0, checked.stdout + checked.stderr


def reference_report(path, status="pass", figure=6.76, text=None):
    text = text or f"6.76 % (at most 10), the median of 936 entries; {INVERTER} is furthest, at 6.76%"
    path.write_text(json.dumps({
        "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": figure} if figure is not None else {},
        "checks": {"reference": {"status": status, "notes": ["no table was compared"],
                                 "items": [{"name": "tt_025C_1v80/extracted", "status": status, "text": text}]}}}))
    return path


def test_reference_report_read(tmp_path):
    found = study.read_reference(reference_report(tmp_path / "report.json"), "tt_025C_1v80")
    assert found == {"median_pct": 6.76, "status": "pass", "furthest": "inv_2", "furthest_pct": 6.76}


@pytest.mark.parametrize("kind", ["missing", "not json", "error", "no figure", "no furthest"])
def test_reference_report_garbled_fails(tmp_path, kind):
    path = tmp_path / "report.json"
    if kind == "not json":
        path.write_text("{")
    elif kind == "error":
        reference_report(path, status="error")
    elif kind == "no figure":
        reference_report(path, figure=None)
    elif kind == "no furthest":
        reference_report(path, text="6.76 % (at most 10)")
    with pytest.raises(StudyError):
        study.read_reference(path, "tt_025C_1v80")


# the study's own build

def test_other_build_sets_and_restores_the_environment(tmp_path, monkeypatch):
    restarts = []
    monkeypatch.setattr(study, "close_pool", lambda: restarts.append("close"))
    monkeypatch.setattr(study, "start_pool", lambda: restarts.append(os.environ["ULV_BUILD"]))
    before = os.environ["ULV_BUILD"]
    with study.other_build(tmp_path / "build", tmp_path / "cells"):
        assert os.environ["ULV_BUILD"] == str(tmp_path / "build")
        assert os.environ["ULV_CELL_NETLISTS"] == str(tmp_path / "cells")
    assert os.environ["ULV_BUILD"] == before
    with pytest.raises(StudyError):
        with study.other_build(tmp_path / "build", tmp_path / "cells"):
            raise StudyError("stop")
    assert os.environ["ULV_BUILD"] == before
    assert restarts == ["close", str(tmp_path / "build"), "close", before] * 2


def test_unsigned_corner_refused(monkeypatch):
    monkeypatch.setattr(study, "signed_corners", lambda: ["tt_025C_1v80"])
    with pytest.raises(StudyError, match="ss_n40C_1v28 left out by signoff/pending"):
        study.extraction(["ss_n40C_1v28"])
