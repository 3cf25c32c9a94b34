import pickle
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from test_liberty import NOMINAL, inverter, stand_in

from ulv_netdelay import characterise
from ulv_netdelay.corners import LeftOut, PendingError, PendingRow, left_out, read_pending

CORNER = "tt_025C_1v80"
CELL_ROW = "ulv_netdelay:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present   buf_8 slew 9 % short"
CORNER_ROW = "ulv_netdelay:liberty:tt_025C_1v80/present   kit median 14 % against 10 %"


def test_rows_and_what_they_leave_out(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"build:adder   not built yet\n\n{CELL_ROW}\n"
                    "ulv_netdelay:liberty:ss_n40C_1v28/present   kit median 14 %\nmiss:spef:mesh   OpenSTA drops a loop\n")
    rows = read_pending(path)
    assert rows[0] == PendingRow("build:adder", "not built yet", 1)
    assert [row.line for row in rows] == [1, 3, 4, 5]
    assert left_out(path) == LeftOut({"ss_n40C_1v28": "kit median 14 %"},
                                     {(CORNER, "buf_8"): "buf_8 slew 9 % short"})


def test_every_documented_key_shape_is_taken(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{CELL_ROW}\n{CORNER_ROW}\nulv_netdelay:spec   no bench yet\nulv_netdelay:arcs:inv_2/x   reason\n"
                    "spef:reduced/tt_025C_0v49/present   reason\n"
                    "drivers:sky130_fd_sc_hd__inv_2/A/negative_unate/fall/tt_025C_1v80/present   reason\n"
                    "build:check:readers:sdf   not built yet\nmiss:spef:mesh   OpenSTA drops a loop\n")
    assert len(read_pending(path)) == 8


def test_arc_rows_leave_an_arc_kind_out_at_a_corner(tmp_path):
    path = tmp_path / "pending"
    path.write_text("arcs:sky130_fd_sc_hd__ebufn_4/TE_B/three_state_enable/tt_025C_0v82/present   left out: +25 %\n")
    left = left_out(path)
    assert left.arcs == {("tt_025C_0v82", "ebufn_4/TE_B/three_state_enable"): "left out: +25 %"}
    assert left.cells == {} and left.corners == {} and left.drivers == {}


def test_left_out_arc_is_not_written(project, tmp_path):
    library = tmp_path / "build" / "lib" / f"ulv_netdelay_{CORNER}.lib"
    project(f"arcs:sky130_fd_sc_hd__inv_2/A/combinational/{CORNER}/present   left out: a test of the writer")
    _, summary = characterise.write_corner_library(CORNER, {"slews": [1e-11]})
    assert "timing ()" not in library.read_text().split("cell (sky130_fd_sc_hd__buf_8)")[0]
    assert summary["arcs_left_out"] == {"inv_2/A/combinational": "left out: a test of the writer"}


def test_spef_rows_leave_a_form_out_at_a_corner(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{CELL_ROW}\nspef:reduced/tt_025C_0v49/present   met2_2000_fo3 -7.1 %\n"
                    "spef:detailed/tt_025C_0v82/present   met1_2000_fo1 +6 %\n")
    left = left_out(path)
    assert left.spef == {("tt_025C_0v49", "reduced"): "met2_2000_fo3 -7.1 %",
                         ("tt_025C_0v82", "detailed"): "met1_2000_fo1 +6 %"}
    assert left.cells == {(CORNER, "buf_8"): "buf_8 slew 9 % short"} and left.corners == {}


@pytest.mark.parametrize("row, says", [
    ("ulv_netdelay:liberty:tt_025C_1v80/present", "has no reason"),
    ("ulv_netdelay:liberty:tt_025C_1v80/absent   reason", "is neither"),
    ("ulv_netdelay:liberty:sky130_fd_sc_hd__inv_2/present   reason", "is not a corner name"),
    ("ulv_netdelay:liberty:sky130_fd_sc_hd__nor2_1/tt_025C_1v80/present   reason", "none of the cells"),
    ("ulv_netdelay:liberty:inv_2/tt_025C_1v80/present   reason", "none of the cells"),
    ("ulv_netdelay:liberty:tt_25C_1v8/present   reason", "is not a corner name"),
    ("build:adder   listed twice", "listed again"),
    ("spef:reduced/tt_025C_1v80   reason", "is not spef:FORM/CORNER/present"),
    ("spef:pi/tt_025C_1v80/present   reason", "FORM one of detailed, reduced"),
    ("spef:reduced/tt_25C_1v8/present   reason", "is not a corner name"),
    ("spef:reduced/tt_025C_1v80/present", "has no reason"),
    ("ulv_netdelay:libraries:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present   reason", "none of the sign-off's checks"),
    ("ulv_netdelay_liberty:tt_025C_1v80/present   reason", "none of the key shapes"),
    ("drivers/inv_2/A   reason", "none of the key shapes"),
    ("build:   reason", "none of the key shapes"),
    ("Build:adder2   reason", "none of the key shapes"),
    ("arcs:sky130_fd_sc_hd__ebufn_4/TE_B/three_state/tt_025C_1v80/present   reason", "KIND one of"),
    ("arcs:sky130_fd_sc_hd__ebufn_4/TE_B/three_state_enable/tt_025C_1v80   reason", "is not arcs:"),
    ("arcs:nokit__ebufn_4/TE_B/three_state_enable/tt_025C_1v80/present   reason", "none of the cells"),
    ("arcs:sky130_fd_sc_hd__ebufn_4/TE_B/three_state_enable/tt_25C_1v8/present   reason", "is not a corner name"),
], ids=["no reason", "neither form", "cell as corner", "unknown cell", "short cell name", "corner name",
        "repeated key", "spef without present", "spef form", "spef corner name", "spef without reason",
        "misspelt check", "misspelt prefix", "unknown prefix", "empty build name", "upper case", "arc kind",
        "arc without present", "arc of another library", "arc corner name"])
def test_garbled_row_names_file_and_line(tmp_path, row, says):
    path = tmp_path / "pending"
    path.write_text(f"build:adder   not built yet\n{row}\n")
    with pytest.raises(PendingError, match=f"{re.escape(str(path))}:2: .*{says}"):
        left_out(path)


@pytest.mark.parametrize("reader", [read_pending, left_out])
def test_missing_list_raises(tmp_path, reader):
    with pytest.raises(PendingError, match=re.escape(str(tmp_path / "pending"))):
        reader(tmp_path / "pending")


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with its pending list, and inv_2 and buf_8 stored at the nominal corner."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("ULV_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(characterise, "corner", lambda name: NOMINAL)
    (tmp_path / "signoff").mkdir()
    for cell, result in (("inv_2", inverter()), ("buf_8", stand_in("buf_8"))):
        result.inputs = characterise.inputs_digest(cell, CORNER)
        path = characterise._stored(CORNER, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(pickle.dumps(result))

    def pending(*rows):
        (tmp_path / "signoff" / "pending").write_text("".join(f"{row}\n" for row in ("build:adder   not built",) + rows))
    return pending


def cells_in(path):
    return [cell.args[0] for cell in parse_liberty(path.read_text()).get_groups("cell")]


def test_left_out_cell_is_not_written_until_its_row_goes(project, tmp_path):
    library = tmp_path / "build" / "lib" / f"ulv_netdelay_{CORNER}.lib"
    project(CELL_ROW)
    _, summary = characterise.write_corner_library(CORNER, {"slews": [1e-11]})
    assert cells_in(library) == ["sky130_fd_sc_hd__inv_2"]
    assert summary["left_out"] == {"buf_8": "buf_8 slew 9 % short"}
    assert summary["corner_left_out"] is None
    assert summary["missing"] == ["nand3_1", "a222oi_1", "mux2i_2", "ebufn_4"]

    project()
    _, summary = characterise.write_corner_library(CORNER)
    assert cells_in(library) == ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"]
    assert summary["left_out"] == {}


def test_left_out_corner_is_written_for_its_study_only(project, tmp_path):
    signed = tmp_path / "build" / "lib"
    study = tmp_path / "build" / "study" / CORNER
    project()
    characterise.write_corner_library(CORNER, {"slews": [1e-11]})
    assert (signed / f"ulv_netdelay_{CORNER}.lib").is_file() and (signed / f"{CORNER}.json").is_file()

    project(CORNER_ROW)
    _, summary = characterise.write_corner_library(CORNER)
    unsigned = study / f"unsigned_ulv_netdelay_{CORNER}.lib"
    assert summary["library"] == str(unsigned)
    assert summary["corner_left_out"] == "kit median 14 % against 10 %"
    assert not (signed / f"ulv_netdelay_{CORNER}.lib").exists() and not (signed / f"{CORNER}.json").exists()
    assert unsigned.read_text().splitlines()[0] == "/* not signed off: kit median 14 % against 10 % */"
    assert len(cells_in(unsigned)) == 2
    assert (study / f"{CORNER}.json").is_file() and summary["index"] == {"slews": [1e-11]}

    project()
    _, summary = characterise.write_corner_library(CORNER)
    assert summary["library"] == str(signed / f"ulv_netdelay_{CORNER}.lib")
    assert (signed / f"{CORNER}.json").is_file()
    assert not unsigned.exists() and not (study / f"{CORNER}.json").exists()


def test_library_is_not_written_over_a_garbled_list(project, tmp_path):
    project("ulv_netdelay:liberty:tt_025C_1v80/present")
    with pytest.raises(PendingError, match="signoff/pending:2: .*has no reason"):
        characterise.write_corner_library(CORNER)
    assert not (tmp_path / "build" / "lib" / f"ulv_netdelay_{CORNER}.lib").exists()


def test_truncated_stored_result_is_refused_with_its_cell(project):
    project()
    path = characterise._stored(CORNER, "inv_2")
    path.write_bytes(path.read_bytes()[:40])
    with pytest.raises(ValueError, match=f"stored result of inv_2 at {CORNER} unreadable"):
        characterise.write_corner_library(CORNER)


def test_stale_stored_result_is_refused_with_its_cell(project):
    project()
    path = characterise._stored(CORNER, "buf_8")
    result = pickle.loads(path.read_bytes())
    result.inputs = "made from another netlist"
    path.write_bytes(pickle.dumps(result))
    with pytest.raises(ValueError, match=f"stored result of buf_8 at {CORNER} was made from other inputs"):
        characterise.write_corner_library(CORNER)


def test_edited_netlist_makes_the_stored_result_stale(project, monkeypatch, tmp_path):
    import shutil

    project()
    folder = tmp_path / "cells"
    shutil.copytree(Path(__file__).resolve().parent / "cases" / "cells", folder)
    monkeypatch.setenv("ULV_CELL_NETLISTS", str(folder))
    characterise.write_corner_library(CORNER)
    netlist = folder / "sky130_fd_sc_hd__inv_2.spice"
    netlist.write_text(netlist.read_text().replace("w=1 l=0.15", "w=1 l=0.18", 1))
    with pytest.raises(ValueError, match=f"stored result of inv_2 at {CORNER} was made from other inputs"):
        characterise.write_corner_library(CORNER)


@pytest.mark.parametrize("row", ["build:adder", "build:adder   left out:", "build:adder   not built yet:  "])
def test_row_without_a_reason_is_refused(tmp_path, row):
    (tmp_path / "pending").write_text(f"{row}\n")
    with pytest.raises(PendingError, match="has no reason"):
        read_pending(tmp_path / "pending")
