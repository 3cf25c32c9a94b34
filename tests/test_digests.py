import json
import pickle
import re
import shutil
from pathlib import Path

import pytest

from ulv_netdelay import cache, characterise, kit, liberty
from ulv_netdelay.characterise import index_slews, inputs_digest, load_stored, read_summary, write_corner_library
from ulv_netdelay.liberty import library_path, made_from, pin_capacitance, table_times

from test_liberty import NOMINAL, inverter, stand_in

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"

# a kit cut down to what the digest reads: a model section, the files it includes, and a Liberty header
SECTION = """* combined models
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
.endl tt
"""
PARAMETERS = """* nfet parameters
.param sw_vth0 = {0.0+corner_factor*0.0}
"""
MODELS = '.include "../../../libs.ref/sky130_fd_pr/spice/nfet.pm3.spice"\n'
DEVICE = ".model nfet nmos level=54 vth0={0.49+sw_vth0}\n"
HEADER = """library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.7536;
    }
}
"""
KIT_FILES = {
    "libs.tech/combined/sky130.lib.spice": SECTION,
    "libs.tech/combined/continuous/parameters_fet_tt.spice": PARAMETERS,
    "libs.tech/combined/continuous/models_fet.spice": MODELS,
    "libs.ref/sky130_fd_pr/spice/nfet.pm3.spice": DEVICE,
    "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib": HEADER,
}


def new_process():
    """Forget what this process read of the kit, as a new command would."""
    for function in (kit.model_header, kit.conventions, cache._kit_digest):
        function.cache_clear()


@pytest.fixture
def tiny_kit(tmp_path, monkeypatch):
    root = tmp_path / "pdk" / "sky130A"
    for name, text in KIT_FILES.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK", "sky130A")

    # the netlist check needs the whole kit, and the netlist's own part of the digest is judged below
    monkeypatch.setattr(liberty, "netlist_path", lambda cell: CASES / "cells" / f"{kit.cell_name(cell)}.spice")
    new_process()
    yield root
    new_process()


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def test_same_kit_same_digest(tiny_kit):
    first = made_from("inv_2", "tt")
    new_process()
    assert made_from("inv_2", "tt") == first


@pytest.mark.parametrize("name, old, new", [
    ("libs.tech/combined/continuous/parameters_fet_tt.spice", "{0.0+corner_factor", "{0.05+corner_factor"),
    ("libs.ref/sky130_fd_pr/spice/nfet.pm3.spice", "vth0={0.49", "vth0={0.50"),
    ("libs.tech/combined/sky130.lib.spice", "corner_factor=1", "corner_factor=2"),
], ids=["parameter file", "file two includes down", "section itself"])
def test_kit_model_edit_changes_the_digest(tiny_kit, name, old, new):
    first = made_from("inv_2", "tt")
    edit(tiny_kit / name, old, new)
    new_process()
    assert made_from("inv_2", "tt") != first


@pytest.mark.parametrize("old, new", [
    ("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 0.5"),
    ("input_threshold_pct_fall : 50.000000000;\n    input_threshold_pct_rise : 50.000000000",
     "input_threshold_pct_fall : 40;\n    input_threshold_pct_rise : 40"),
    ("output_threshold_pct_fall : 50.000000000;\n    output_threshold_pct_rise : 50.000000000",
     "output_threshold_pct_fall : 40;\n    output_threshold_pct_rise : 40"),
    ("slew_lower_threshold_pct_fall : 20.000000000;\n    slew_lower_threshold_pct_rise : 20.000000000",
     "slew_lower_threshold_pct_fall : 10;\n    slew_lower_threshold_pct_rise : 10"),
    ("slew_upper_threshold_pct_fall : 80.00000000;\n    slew_upper_threshold_pct_rise : 80.00000000",
     "slew_upper_threshold_pct_fall : 90;\n    slew_upper_threshold_pct_rise : 90"),
    ('time_unit : "1ns"', 'time_unit : "1ps"'),
    ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "ff")'),
    ("default_max_transition : 1.5000000000", "default_max_transition : 1.2"),
], ids=["derate", "input threshold", "output threshold", "slew lower", "slew upper", "time unit", "cap unit",
        "max transition"])
def test_kit_header_edit_changes_the_digest(tiny_kit, old, new):
    first = made_from("inv_2", "tt")
    edit(tiny_kit / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", old, new)
    new_process()
    assert made_from("inv_2", "tt") != first


def test_stored_result_is_refused_after_a_kit_edit(tiny_kit, tmp_path, monkeypatch):
    monkeypatch.setenv("ULV_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(characterise, "corner", lambda name: NOMINAL)
    result = inverter()
    result.inputs = inputs_digest("inv_2", CORNER)
    path = characterise._stored(CORNER, "inv_2")
    path.parent.mkdir(parents=True)
    path.write_bytes(pickle.dumps(result))
    assert load_stored(CORNER, "inv_2").inputs == result.inputs

    edit(tiny_kit / "libs.tech/combined/continuous/parameters_fet_tt.spice", "{0.0+", "{0.05+")
    new_process()
    with pytest.raises(ValueError, match=f"stored result of inv_2 at {CORNER} was made from other inputs .* run "
                                         f"characterise --corner {CORNER} inv_2 again"):
        load_stored(CORNER, "inv_2")


# libraries and their summaries
PENDING = "build:adder   not built yet\n"


@pytest.fixture
def built(tmp_path, monkeypatch):
    """inv_2 and buf_8 stored at the nominal corner with their own netlists, and the library written from them."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("ULV_BUILD", str(tmp_path / "build"))
    cells = tmp_path / "cells"
    shutil.copytree(CASES / "cells", cells)
    monkeypatch.setenv("ULV_CELL_NETLISTS", str(cells))
    monkeypatch.setattr(characterise, "corner", lambda name: NOMINAL)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    for cell, result in (("inv_2", inverter()), ("buf_8", stand_in("buf_8"))):
        result.inputs = inputs_digest(cell, CORNER)
        path = characterise._stored(CORNER, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(pickle.dumps(result))
    write_corner_library(CORNER, {"slews": [1e-11, 2e-11, 4e-11]})
    return tmp_path


def readers():
    return {"library_path": lambda: library_path(CORNER), "read_summary": lambda: read_summary(CORNER),
            "index_slews": lambda: index_slews(CORNER), "pin_capacitance": lambda: pin_capacitance(CORNER, "inv_2"),
            "table_times": lambda: table_times(CORNER, "inv_2", 5e-15, 50e-12, "rise")}


READERS = list(readers())


def test_summary_records_what_the_library_was_made_from(built):
    summary = json.loads((built / "build" / "lib" / f"{CORNER}.json").read_text())
    library = built / "build" / "lib" / f"ulv_netdelay_{CORNER}.lib"
    assert summary["section"] == "tt"
    assert summary["inputs"] == {kit.cell_name(cell): inputs_digest(cell, CORNER) for cell in ("inv_2", "buf_8")}
    assert summary["library_sha256"] == liberty.file_sha256(library)
    for read in readers().values():
        read()
    assert library_path(CORNER) == library


@pytest.mark.parametrize("reader", READERS)
def test_library_from_an_old_netlist_is_refused(built, reader):
    netlist = built / "cells" / "sky130_fd_sc_hd__inv_2.spice"
    edit(netlist, "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15",
         "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.3")
    summary = built / "build" / "lib" / f"{CORNER}.json"
    says = (f"{re.escape(str(summary))}: inv_2 in ulv_netdelay_{CORNER}.lib made from other inputs than today's .* "
            f"run ulv-netdelay characterise --corner {CORNER} inv_2$")
    with pytest.raises(ValueError, match=says):
        readers()[reader]()


@pytest.mark.parametrize("reader", READERS)
def test_edited_library_is_refused(built, reader):
    library = built / "build" / "lib" / f"ulv_netdelay_{CORNER}.lib"
    library.write_text(library.read_text().replace("cell_rise", "cell_rise ", 1))
    with pytest.raises(ValueError, match=f"{re.escape(str(library))} is not the library that .* was written with .*"
                                         f"run ulv-netdelay liberty --corner {CORNER}"):
        readers()[reader]()


def test_library_rebuilt_from_stored_results_is_taken_again(built):
    library = built / "build" / "lib" / f"ulv_netdelay_{CORNER}.lib"
    library.write_text(library.read_text() + "\n")
    with pytest.raises(ValueError):
        library_path(CORNER)
    write_corner_library(CORNER)
    assert library_path(CORNER) == library


def test_cell_left_out_is_not_judged(built):
    (built / "signoff" / "pending").write_text(
        PENDING + "ulv_netdelay:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present   buf_8 slew 9 % short\n")
    write_corner_library(CORNER)
    netlist = built / "cells" / "sky130_fd_sc_hd__buf_8.spice"
    netlist.write_text(netlist.read_text() + "* edited\n")
    assert library_path(CORNER)
    assert list(read_summary(CORNER)["inputs"]) == ["sky130_fd_sc_hd__inv_2"]


@pytest.mark.parametrize("reader", ["library_path", "read_summary"])
def test_missing_library_beside_its_summary_fails(built, reader):
    library = built / "build" / "lib" / f"ulv_netdelay_{CORNER}.lib"
    library.unlink()
    with pytest.raises(FileNotFoundError, match=f"library missing: {re.escape(str(library))}"):
        readers()[reader]()


@pytest.mark.parametrize("reader", ["library_path", "read_summary", "index_slews"])
def test_missing_summary_fails(built, reader):
    summary = built / "build" / "lib" / f"{CORNER}.json"
    summary.unlink()
    with pytest.raises(FileNotFoundError, match=f"summary missing: {re.escape(str(summary))}; run ulv-netdelay "
                                                f"characterise --corner {CORNER}"):
        readers()[reader]()


@pytest.mark.parametrize("change", [
    lambda summary: summary.pop("inputs"),
    lambda summary: summary.pop("library_sha256"),
    lambda summary: summary.pop("section"),
    lambda summary: summary.update(inputs=None),
    lambda summary: summary["inputs"].pop("sky130_fd_sc_hd__buf_8"),
    lambda summary: [summary[name].pop("sky130_fd_sc_hd__buf_8") for name in ("inputs", "cells")],
], ids=["no inputs", "no library digest", "no section", "inputs not a table", "a cell without digest",
        "a library cell without digest"])
def test_summary_without_digests_is_refused(built, change):
    path = built / "build" / "lib" / f"{CORNER}.json"
    summary = json.loads(path.read_text())
    change(summary)
    path.write_text(json.dumps(summary))
    with pytest.raises(ValueError, match=f"{re.escape(str(path))}: records no digest .*; run ulv-netdelay "
                                         f"characterise --corner {CORNER}"):
        read_summary(CORNER)


def test_garbled_summary_is_refused(built):
    path = built / "build" / "lib" / f"{CORNER}.json"
    path.write_text("{")
    with pytest.raises(ValueError, match=f"{re.escape(str(path))}: not a summary"):
        library_path(CORNER)
