import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ulv_netdelay import deck, kit
from ulv_netdelay.deck import CellNetlistError, check_cell_netlist, netlist_path
from ulv_netdelay.runner import simulate

CASES = Path(__file__).resolve().parent / "cases"
COMMITTED = sorted(CASES.glob("*/sky130_fd_sc_hd__*.spice"))
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
X1 = "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15"


def edited(tmp_path, monkeypatch, cell, old, new):
    """A copy of a committed netlist with one edit, in a folder that decks take their netlists from."""
    name = kit.cell_name(cell)
    text = (CASES / "cells" / f"{name}.spice").read_text()
    assert text.count(old) == 1
    path = tmp_path / f"{name}.spice"
    path.write_text(text.replace(old, new))
    monkeypatch.setenv("ULV_CELL_NETLISTS", str(tmp_path))
    return path


def refused(path, cell, *parts):
    with pytest.raises(CellNetlistError) as error:
        netlist_path(cell)
    message = str(error.value)
    assert message.startswith(str(path)), message
    for part in parts:
        assert part in message, message
    return message


# committed netlists
@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_committed_netlists_pass(monkeypatch, path):
    monkeypatch.setattr(deck, "_checked", set())
    check_cell_netlist(path.stem, path)
    assert deck._checked


def test_every_committed_cell_is_checked():
    assert len([path for path in COMMITTED if path.parent.name == "cells"]) == 6


# ports
def test_inputs_in_another_order_are_refused(tmp_path, monkeypatch):
    path = edited(tmp_path, monkeypatch, "nand3_1", "nand3_1 A B C VGND", "nand3_1 C B A VGND")
    message = refused(path, "nand3_1", "line 4", "netlist: C B A VGND VNB VPB VPWR Y",
                      "kit: A B C VGND VNB VPB VPWR Y", "kit's order")
    assert "orders its ports differently" in message


def test_swapped_bulk_ports_are_refused(tmp_path, monkeypatch):
    path = edited(tmp_path, monkeypatch, "inv_2", "VGND VNB VPB VPWR Y", "VGND VPB VNB VPWR Y")
    refused(path, "inv_2", "line 4", "netlist: A VGND VPB VNB VPWR Y", "kit: A VGND VNB VPB VPWR Y")


@pytest.mark.parametrize("ports, change", [("A VGND VNB VPB VPWR", "lacks Y"),
                                           ("A VGND VNB VPB VPWR Y Z", "adds Z"),
                                           ("A VGND VNB VPB VPWR Z", "lacks Y and adds Z"),
                                           ("A VGND VNB VPB VPWR Y Y", "orders its ports differently")])
def test_other_port_sets_are_refused(tmp_path, monkeypatch, ports, change):
    path = edited(tmp_path, monkeypatch, "inv_2", "A VGND VNB VPB VPWR Y", ports)
    refused(path, "inv_2", "line 4", change, f"netlist: {ports},")


def test_port_names_follow_ngspice_in_any_case(tmp_path, monkeypatch):
    edited(tmp_path, monkeypatch, "inv_2", "inv_2 A VGND VNB VPB VPWR Y", "inv_2 a vgnd vnb vpb vpwr y")
    netlist_path("inv_2")


def test_ports_on_a_continuation_line_pass(tmp_path, monkeypatch):
    edited(tmp_path, monkeypatch, "inv_2", "inv_2 A VGND VNB VPB VPWR Y", "inv_2 A VGND\n* bulk\n+ VNB VPB VPWR Y")
    netlist_path("inv_2")


def test_misnamed_subcircuit_is_refused(tmp_path, monkeypatch):
    path = edited(tmp_path, monkeypatch, "inv_2", ".subckt sky130_fd_sc_hd__inv_2 ", ".subckt sky130_fd_sc_hd__inv_4 ")
    refused(path, "inv_2", "no .subckt sky130_fd_sc_hd__inv_2")


def test_unclosed_subcircuit_is_refused(tmp_path, monkeypatch):
    path = edited(tmp_path, monkeypatch, "inv_2", ".ends", "")
    refused(path, "inv_2", "line 4", "never closed")


# device parameters
@pytest.mark.parametrize("old, new, parameter", [
    (" ad=0.169 pd=1.82", " adx=0.169 pd=1.82", "adx=0.169"),
    (" w=0.65 l=0.15", " w=0.65 l=0.15 mult=2", "mult=2"),
    (" w=0.65 l=0.15", " w=0.65 l=0.15 m=2", "m=2"),
    (" w=0.65 l=0.15", " w=0.65 l=0.15 swx_vth=0.3", "swx_vth=0.3"),
    (" w=0.65 l=0.15", " w=0.65 l=0.15 W=1.3", "sets w twice"),
    (" w=0.65 l=0.15", " w=0.65\n+ l=0.15 lx=0.18", "lx=0.18"),
])
def test_parameter_the_device_does_not_take_is_refused(tmp_path, monkeypatch, old, new, parameter):
    path = edited(tmp_path, monkeypatch, "inv_2", X1, X1.replace(old, new))
    refused(path, "inv_2", "line 6: X1 ", parameter)


def test_misspelt_parameter_names_what_the_device_takes(tmp_path, monkeypatch):
    path = edited(tmp_path, monkeypatch, "inv_2", X1, X1.replace(" ad=", " adx="))
    message = refused(path, "inv_2", f"{NFET} takes no parameter adx")
    assert re.search(r"takes ad as l .*w, so remove adx or correct it", message), message


@pytest.mark.parametrize("parameter, reason", [("mult=2", "only in their mismatch term"),
                                               ("m=2", "draws one mismatch for all copies")])
def test_copy_counts_are_refused_with_their_reason(tmp_path, monkeypatch, parameter, reason):
    path = edited(tmp_path, monkeypatch, "inv_2", X1, f"{X1} {parameter}")
    refused(path, "inv_2", f"line 6: X1 sets {parameter}: ", reason, "draw each copy as a device of its own")


def test_parameters_the_device_takes_pass(tmp_path, monkeypatch):
    edited(tmp_path, monkeypatch, "inv_2", X1, X1 + " nrd=0.2 NRS=0.2 sa=0.3 sb=0.3 sd=0.2 nf=1")
    netlist_path("inv_2")


@pytest.mark.parametrize("old, new, part", [
    (f"VNB {NFET}", f"VNB {NFET}x", f"instantiates {NFET}x"),
    (f"VGND A Y VNB {NFET}", f"VGND A Y {NFET}", f"connects 3 nodes to {NFET}, which has 4 ports"),
    (" w=0.65 l=0.15", " w=0.65 l=0.15 junk", "instance not understood"),
    (" w=0.65 l=0.15", " w=0.65 l=", "instance not understood"),
])
def test_garbled_instance_is_refused(tmp_path, monkeypatch, old, new, part):
    path = edited(tmp_path, monkeypatch, "inv_2", X1, X1.replace(old, new))
    refused(path, "inv_2", "line 6: ", part)


def test_a_subcircuit_of_the_file_is_checked_like_a_kit_device(tmp_path, monkeypatch):
    local = ".subckt half a b r=1k\nR1 a b {r}\n.ends\n"
    path = edited(tmp_path, monkeypatch, "inv_2", ".ends", "XR A Y half r=2k\n.ends\n" + local)
    netlist_path("inv_2")
    path.write_text(path.read_text().replace("r=2k", "rx=2k"))
    refused(path, "inv_2", "XR sets rx=2k", "half takes no parameter rx")


# once a file and content
def test_each_content_is_checked_once(tmp_path, monkeypatch):
    path = edited(tmp_path, monkeypatch, "inv_2", X1, X1 + " nrd=0.2")
    reads = []
    original = deck.read_subcircuits
    monkeypatch.setattr(deck, "read_subcircuits", lambda *words: reads.append(words[0]) or original(*words))
    assert netlist_path("inv_2") == path
    netlist_path("inv_2")
    assert reads == [path]

    path.write_text(path.read_text().replace("nrd=0.2", "nrdx=0.2"))
    refused(path, "inv_2", "nrdx")
    refused(path, "inv_2", "nrdx")
    assert reads == [path] * 3


def test_decks_include_only_checked_netlists(tmp_path, monkeypatch):
    path = edited(tmp_path, monkeypatch, "inv_2", X1, X1 + " nrd=0.2")
    view = kit.cell_view("inv_2")
    corner = SimpleNamespace(process="tt", temp=25, abstol=1e-12, vntol=1e-6, vdd=1.8)
    assert deck.deck_head(view, corner, "inv_2 probe", "arc.sp")["netlist"] == path
    path.write_text(path.read_text().replace("nrd=0.2", "mult=2"))
    with pytest.raises(CellNetlistError, match="mult=2"):
        deck.deck_head(view, corner, "inv_2 probe", "arc.sp")


# the kit's device declarations
def test_device_parameters_read_from_the_kit():
    for name in (NFET, PFET):
        verdicts = deck.parameter_verdicts(deck.kit_device(name))
        taken = {parameter for parameter, verdict in verdicts.items() if verdict is None}
        assert taken == {"l", "w", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "swx_nrds"}
        assert "mismatch term" in verdicts["mult"]
        assert deck.kit_device(name).ports == ("d", "g", "s", "b")
    assert "draws swx_vth at random" in deck.parameter_verdicts(deck.kit_device(NFET))["swx_vth"]
    assert deck.kit_device(NFET + "x") is None


def test_mult_scales_only_the_mismatch_draw():
    """The reason that mult is refused must hold for the devices of the committed cells: every use of it lies in a
    value that draws a random number."""
    for name in (NFET, PFET):
        device = deck.kit_device(name)
        values = [value for _, statement in device.body for _, value in deck.split_assignments(statement)[1]]
        values += [value for parameter, value in device.declared if parameter != "mult"]
        users = [value for value in values if re.search(r"\bmult\b", value, re.I)]
        assert users and all(deck.RANDOM_DRAW.search(value) for value in users), users


def test_missing_kit_file_is_named(tmp_path):
    (tmp_path / "models.spice").write_text("* models\n.include 'gone.spice'\n")
    (tmp_path / "combined.lib.spice").write_text(".lib tt\n.include models.spice\n.endl tt\n")
    with pytest.raises(kit.KitError, match=re.escape(f"{tmp_path / 'models.spice'} line 2: includes a missing file")):
        deck.kit_devices("tt", str(tmp_path / "combined.lib.spice"))


# ngspice's own handling
def device_deck(section, instances, seed=None):
    """A deck of the section's parameters and one kit device alone, each instance at VGS = VDS = 1.8 V behind its
    own source. The device's definition is copied from the kit, to keep the run short."""
    header = kit.model_header(section)
    lines = [f"* {NFET} instance parameters, section {section}"]
    for line in header.splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            lines.append(line)
        elif words and words[0].lower() == ".include":
            files = []
            deck._model_files(Path(words[1]).resolve(), files)
            if not any(deck.SUBCIRCUIT_LINE.search(deck._model_text(path)) for path in files):
                lines.append(line)
    if seed is not None:
        lines.append(f".option seed={seed}")
    path, start = deck.kit_devices()[NFET]
    text = deck._model_text(path)
    lines.append(text[start:deck.ENDS_LINE.search(text, start).end()])
    lines.append("vg g 0 1.8")
    for number, extra in enumerate(instances):
        lines.append(f"vd{number} d{number} 0 1.8")
        lines.append(f"X{number} d{number} g 0 0 {NFET} ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 {extra}")
    lines.append(".control\nop")
    for number in range(len(instances)):
        lines.append(f'let drain{number} = -i(vd{number})\necho "ulv i{number} $&drain{number}"')
    lines.append(".endc\n.end\n")
    results = simulate("\n".join(lines), [f"i{number}" for number in range(len(instances))])
    return [results[f"i{number}"][0] for number in range(len(instances))]


def test_ngspice_ignores_what_the_check_refuses():
    extras = ["", "wx=1.3", "mult=2", "swx_vth=0.3", "m=2", "w=1.3", "nrd=10"]
    nominal, misspelt, mult, drawn, copies, wider, drain = device_deck("tt", extras)
    assert misspelt == mult == drawn == nominal
    assert copies == pytest.approx(2 * nominal, rel=1e-5)
    assert wider > 1.5 * nominal and drain < 0.9 * nominal

    for extra in extras:
        statement = f"X0 d g 0 0 {NFET} {extra}"
        if extra in ("", "w=1.3", "nrd=10"):
            deck.check_instance("probe.spice", 1, statement, {})
        else:
            with pytest.raises(CellNetlistError, match=re.escape(f"probe.spice line 1: X0 sets {extra}")):
                deck.check_instance("probe.spice", 1, statement, {})


def test_mult_changes_only_a_monte_carlo_run():
    single, = device_deck("tt_mm", [""], seed=7)
    paired, = device_deck("tt_mm", ["mult=100"], seed=7)
    nominal, = device_deck("tt", [""])
    assert abs(paired - nominal) < abs(single - nominal) / 3
