import re
import shutil
import subprocess
from dataclasses import replace

import pytest
from liberty.parser import parse_liberty

from ulv_netdelay import kit
from ulv_netdelay.characterise import CellResult
from ulv_netdelay.corners import Corner
from ulv_netdelay.kit import CellView
from ulv_netdelay.liberty import write_library

SLEWS = [20e-12, 100e-12]
LOADS = [1e-15, 10e-15, 50e-15]


def table(first):
    return [[first + (3 * row + column) * 1e-12 for column in range(3)] for row in range(2)]


def inverter():
    view = CellView("sky130_fd_sc_hd__inv_2", ("A",), "Y", "!A", None, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                    3.7536)
    tables = {}
    for edge, first in (("rise", 30e-12), ("fall", 20e-12)):
        tables[("A", "combinational", "negative_unate", edge)] = {"delay": table(first), "slew": table(first + 40e-12),
                               "energy": [[value * 1e-3 for value in row] for row in table(first)],
                               "state": [["", "", ""], ["", "", ""]]}
    return CellResult(view, SLEWS, LOADS, tables=tables,
                      capacitance={"A": {"rise": 4.6e-15, "fall": 4.8e-15}},
                      leakage=[("!A", 0.4e-12), ("A", 5.4e-12)], max_capacitance=50e-15)


def stand_in(cell):
    """The inverter under another cell's name."""
    result = inverter()
    result.view = replace(result.view, name=kit.cell_name(cell))
    return result


def three_state():
    result = inverter()
    result.view = CellView("sky130_fd_sc_hd__ebufn_4", ("A", "TE_B"), "Z", "(A)", "(TE_B)",
                           ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), 12.512)
    tables = result.tables
    result.tables = {("A", "combinational", "positive_unate", edge): tables[key] for key in tables
                     for edge in [key[3]]}
    result.tables.update({("TE_B", "three_state_enable", "negative_unate", key[3]): tables[key] for key in tables})
    result.disable = {("TE_B", "three_state_disable", "positive_unate", edge): [30e-12, 50e-12]
                      for edge in ("rise", "fall")}
    result.capacitance["TE_B"] = {"rise": 2.0e-15, "fall": 2.1e-15}
    result.output_capacitance = {"!A&TE_B": 3.0e-15, "A&TE_B": 3.2e-15}
    result.leakage = [(f"{a}&{te}", 1e-12) for a in ("!A", "A") for te in ("!TE_B", "TE_B")]
    return result


NOMINAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0, 1e-12, 20e3)


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "inv.lib"
    write_library(path, Corner("tt_025C_1v80", "tt", 1.8, 25.0, 1e-12, 20e3), [inverter()])
    return parse_liberty(path.read_text())


def pin(cell, name):
    return next(group for group in cell.get_groups("pin") if group.args[0] == name)


def test_cell_round_trip(library):
    assert [cell.args[0] for cell in library.get_groups("cell")] == ["sky130_fd_sc_hd__inv_2"]


def test_pin_capacitance_in_pf(library):
    cell = library.get_groups("cell")[0]
    assert float(pin(cell, "A")["rise_capacitance"]) == pytest.approx(0.0046)
    assert float(pin(cell, "A")["fall_capacitance"]) == pytest.approx(0.0048)


def test_delay_table_in_ns_and_pf(library):
    timing = pin(library.get_groups("cell")[0], "Y").get_groups("timing")[0]
    cell_rise = timing.get_group("cell_rise")
    assert cell_rise.get_array("index_1").tolist() == [[0.02, 0.1]]
    assert cell_rise.get_array("index_2").tolist() == [[0.001, 0.01, 0.05]]
    assert cell_rise.get_array("values")[1][2] == pytest.approx(0.035)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_three_state_output_takes_the_larger_capacitance(tmp_path, order):
    from ulv_netdelay.kit import CellView

    result = inverter()
    result.view = CellView("sky130_fd_sc_hd__inv_2", ("A",), "Y", "!A", "(A)", result.view.ports, 3.7536)
    states = [("!A", 2.2e-15), ("A", 3.4e-15)]
    result.output_capacitance = dict(states[index] for index in order)
    path = tmp_path / "three_state.lib"
    write_library(path, Corner("tt_025C_1v80", "tt", 1.8, 25.0, 1e-12, 20e3), [result])
    pin = parse_liberty(path.read_text()).get_groups("cell")[0].get_groups("pin")[1]
    assert float(pin["capacitance"]) == pytest.approx(0.0034, abs=0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pin_energy_follows_the_slower_arc(order):
    from ulv_netdelay.liberty import pin_energy

    result = inverter()
    fast = {"delay": [[1.0] * 3] * 2, "slew": [[1.0] * 3] * 2, "energy": [[5.0] * 3] * 2}
    slow = {"delay": [[2.0] * 3] * 2, "slew": [[1.0] * 3] * 2, "energy": [[7.0] * 3] * 2}
    arcs = [("A", "combinational", "positive_unate", "rise"), ("A", "combinational", "negative_unate", "rise")]
    tables = [fast, slow]
    result.tables = {arcs[0]: tables[order[0]], arcs[1]: tables[order[1]]}
    assert pin_energy(result, "A", "rise") == [[7.0] * 3] * 2


def test_output_carries_its_own_max_capacitance(library):
    output = pin(library.get_groups("cell")[0], "Y")
    assert float(output["max_capacitance"]) == pytest.approx(0.05, abs=0)


@pytest.fixture
def both(tmp_path):
    path = tmp_path / "both.lib"
    write_library(path, NOMINAL, [inverter(), three_state()])
    return {cell.args[0]: cell for cell in parse_liberty(path.read_text()).get_groups("cell")}


def test_pg_pins_as_the_kit_writes_them(both):
    for cell in both.values():
        pg = {group.args[0]: group for group in cell.get_groups("pg_pin")}
        assert {name: (pg[name]["pg_type"], pg[name]["voltage_name"]) for name in pg} == {
            "VGND": ("primary_ground", "VGND"), "VNB": ("pwell", "VNB"),
            "VPB": ("nwell", "VPB"), "VPWR": ("primary_power", "VPWR")}
        assert pg["VPWR"]["related_bias_pin"] == "VPB"
        assert pg["VGND"]["related_bias_pin"] == "VNB"


def test_every_signal_pin_has_its_supply_pins(both):
    for cell in both.values():
        pins = cell.get_groups("pin")
        assert len(pins) >= 2
        for group in pins:
            assert (group["related_power_pin"], group["related_ground_pin"]) == ("VPWR", "VGND")


def test_outputs_power_down_and_footprints(both):
    assert pin(both["sky130_fd_sc_hd__inv_2"], "Y")["power_down_function"] == "(!VPWR + VGND)"
    assert pin(both["sky130_fd_sc_hd__ebufn_4"], "Z")["power_down_function"] == "(!VPWR + VGND)"
    assert both["sky130_fd_sc_hd__inv_2"]["cell_footprint"] == "sky130_fd_sc_hd__inv"
    assert both["sky130_fd_sc_hd__ebufn_4"]["cell_footprint"] == "sky130_fd_sc_hd__ebufn"


def test_comment_heads_the_file(tmp_path):
    path = tmp_path / "unsigned.lib"
    write_library(path, NOMINAL, [inverter()], comment="not signed off: median 14 % */ against 10 %")
    first = path.read_text().splitlines()[0]
    assert first == "/* not signed off: median 14 % * / against 10 % */"
    assert parse_liberty(path.read_text()).args[0] == "ulv_netdelay_tt_025C_1v80"


PROBLEM = re.compile(r"^\s*(warning|error)\b", re.I | re.M)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found on PATH"
    return path


@pytest.mark.parametrize("cells, comment", [(["inverter"], None), (["three_state"], None),
                                             (["inverter", "three_state"], "not signed off: reason")])
def test_readers_take_the_library_without_warning(tmp_path, cells, comment):
    path = tmp_path / "reader.lib"
    write_library(path, NOMINAL, [globals()[cell]() for cell in cells], comment=comment)
    script = f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n"
    sta = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit"], input=script,
                         capture_output=True, text=True, timeout=60)
    output = sta.stdout + sta.stderr
    assert sta.returncode == 0 and not PROBLEM.search(output), output
    assert f"cells {len(cells)}" in output
    yosys = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"], stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=60)
    output = yosys.stdout + yosys.stderr
    assert yosys.returncode == 0 and not PROBLEM.search(output), output
    assert f"Imported {len(cells)} cell types" in output
