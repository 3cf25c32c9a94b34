import pytest

from ulv_netdelay.characterise import Characteriser

SLEW = 20e-12
LOAD = 5e-15


def delays(section, seed):
    inverter = Characteriser("inv_2", "tt_025C_1v80", [SLEW], 1.5e-9, section=section, seed=seed)
    inverter.run(inverter.all_states_edges(), [(SLEW, LOAD)])
    return [inverter.store[key][(SLEW, LOAD)].delay for key in inverter.all_states_edges()]


def test_mismatch_seeds_give_different_delays():
    first, second = delays("tt_mm", 1), delays("tt_mm", 2)
    assert max(abs(a - b) for a, b in zip(first, second)) > 0.2e-12


def test_typical_section_ignores_seed():
    assert delays("tt", 1) == delays("tt", 2)


def test_mismatch_section_needs_a_seed():
    characteriser = Characteriser("inv_2", "tt_025C_1v80", [20e-12], 1.5e-9, section="tt_mm", seed=None)
    with pytest.raises(ValueError, match="seed"):
        characteriser.run(characteriser.all_states_edges(), [(20e-12, 5e-15)])
