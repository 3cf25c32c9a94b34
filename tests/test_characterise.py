import subprocess
from pathlib import Path

import pytest

from ulv_netdelay import kit
from ulv_netdelay.characterise import Characteriser, misses

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"
VDD = 1.8
SLEW = 20e-12
LOAD = 5e-15


@pytest.fixture
def linear_cell(monkeypatch):
    monkeypatch.setenv("ULV_CELL_NETLISTS", str(CASES / "lincell"))
    return Characteriser("inv_2", CORNER, [SLEW], 1.5e-9)


def test_pin_capacitance(linear_cell):
    capacitance = linear_cell.pin_capacitance(SLEW)
    assert capacitance["A"]["rise"] == pytest.approx(3e-15, rel=0.01, abs=0)
    assert capacitance["A"]["fall"] == pytest.approx(3e-15, rel=0.01, abs=0)


def test_leakage(linear_cell):
    leakage = linear_cell.leakage()
    assert [when for when, _ in leakage] == ["!A", "A"]
    for _, power in leakage:
        assert power == pytest.approx(VDD ** 2 / 1e9, rel=0.01, abs=0)


REFERENCE = """* inv_2 supply energy, input {in_edge}
{header}
.include {netlist}
.temp 25
.option method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin a 0 pwl(0 {v_start} {t_start} {v_start} {t_end} {v_end})
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_2
cload y 0 {load}
.control
tran 0.2p {tstop} 0 0.5p
meas tran charge integ i(vpwr) from=0 to={tstop}
meas tran i_before find i(vpwr) at={t_quiet}
let i_after = i(vpwr)[length(i(vpwr)) - 1]
echo "energy $&charge $&i_before $&i_after"
.endc
.end
"""


def reference_energy(folder, in_edge):
    """Internal energy of one inv_2 edge from a deck of its own."""
    v_start, v_end = (0.0, VDD) if in_edge == "rise" else (VDD, 0.0)

    # 20 % to 80 % in SLEW with a derate of 1
    t_start, t_end, tstop = 100e-12, 100e-12 + SLEW / 0.6, 1.5e-9
    t_middle = (t_start + t_end) / 2
    deck = folder / f"energy_{in_edge}.sp"
    deck.write_text(REFERENCE.format(
        in_edge=in_edge, header=kit.model_header("tt"), netlist=CASES / "cells" / "sky130_fd_sc_hd__inv_2.spice",
        vdd=VDD, v_start=v_start, v_end=v_end, t_start=t_start, t_end=t_end, load=LOAD, tstop=tstop,
        t_quiet=t_start / 2))
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, check=True).stdout
    charge, i_before, i_after = (float(word) for word in next(
        line for line in log.splitlines() if line.startswith("energy ")).split()[1:])
    supplied = -VDD * charge
    leakage = -VDD * (i_before * t_middle + i_after * (tstop - t_middle))
    load_energy = LOAD * VDD ** 2 if in_edge == "fall" else 0.0
    return supplied - leakage - load_energy


@pytest.fixture(scope="module")
def energies(tmp_path_factory):
    folder = tmp_path_factory.mktemp("energy")
    inverter = Characteriser("inv_2", CORNER, [SLEW], 1.5e-9)
    inverter.run(inverter.all_states_edges(), [(SLEW, LOAD)])
    measured = {in_edge: inverter.store[(state, in_edge)][(SLEW, LOAD)].energy
                for state, in_edge in inverter.all_states_edges()}
    reference = {in_edge: reference_energy(folder, in_edge) for in_edge in ("rise", "fall")}
    return measured, reference


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_internal_energy(energies, in_edge):
    measured, reference = energies
    assert measured[in_edge] == pytest.approx(reference[in_edge], rel=0.03, abs=0)


def test_internal_energy_edges_not_swapped(energies):
    measured, reference = energies
    assert abs(reference["rise"] - reference["fall"]) > 0.5 * max(abs(value) for value in reference.values())
    assert measured["fall"] != pytest.approx(reference["rise"], rel=0.03, abs=0)
    assert measured["rise"] != pytest.approx(reference["fall"], rel=0.03, abs=0)


@pytest.mark.parametrize("table_value, true_value, expected", [
    (1.0195e-9, 1.0e-9, False),
    (1.0205e-9, 1.0e-9, True),
    (10.95e-12, 10.0e-12, False),
    (11.05e-12, 10.0e-12, True),
], ids=["inside 2 %", "past 2 %", "inside 1 ps", "past 1 ps"])
def test_misses(table_value, true_value, expected):
    assert misses(table_value, true_value) is expected


def test_disabled_output_capacitance_is_the_linear_value(monkeypatch):
    monkeypatch.setenv("ULV_CELL_NETLISTS", str(CASES / "lincell"))
    characteriser = Characteriser("ebufn_4", "tt_025C_1v80", [50e-12], 1.5e-9)
    capacitance = characteriser.output_capacitance(50e-12)
    assert set(capacitance) == {"!A&TE_B", "A&TE_B"}
    for value in capacitance.values():
        assert value == pytest.approx(4e-15, rel=0.01, abs=0)
