import pytest
from liberty.parser import parse_liberty

from ulv_netdelay.characterise import CellResult, Corner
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
