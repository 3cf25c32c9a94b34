import pytest

from ulv_netdelay.characterise import Characteriser
from ulv_netdelay.checks import disable
from ulv_netdelay.checks import CheckError

CORNER = "tt_025C_1v80"


def test_just_inside_and_just_past_the_limit():
    assert not disable.misses(-119.9e-12, -100e-12)
    assert disable.misses(-120.1e-12, -100e-12)
    assert not disable.misses(80.1e-12, 100e-12)
    assert disable.misses(79.9e-12, 100e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    records = [{"arc": "near", "table": 101e-12, "second": 100e-12},
               {"arc": "far", "table": -90e-12, "second": -100e-12}]
    assert disable.worst([records[index] for index in order])["arc"] == "far"


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("ULV_BUILD", str(tmp_path))
    with pytest.raises(CheckError, match="missing"):
        disable.compare([CORNER], ["ebufn_4"])


def test_garbled_disable_table_fails(tmp_path):
    from ulv_netdelay.liberty import read_disable

    library = tmp_path / "own.lib"
    library.write_text('library (own) {\n  cell (sky130_fd_sc_hd__ebufn_4) {\n    pin (Z) {\n'
                       '      direction : output;\n      timing () {\n        related_pin : "TE_B";\n'
                       '        timing_type : three_state_disable;\n        cell_rise (disable_2) {\n'
                       '          index_1 ("0.01, 0.1");\n          values ("0.03");\n        }\n      }\n'
                       '    }\n  }\n}\n')
    with pytest.raises(ValueError, match="cell_"):
        read_disable(library)


def test_definition_against_the_pulled_release_and_a_swapped_edge():
    """The holding-current definition and the pulled release at the nominal corner's largest slew agree on each
    edge, and each edge's table misses the other edge's release."""
    slew = 1.5e-9
    characteriser = Characteriser("ebufn_4", CORNER, [slew], slew)
    definition = {key[3]: values[0] for key, values in characteriser.disable_tables([slew]).items()}
    second = disable.second_simulation("ebufn_4", CORNER, slew)
    assert set(second) == {("TE_B", "rise"), ("TE_B", "fall")}
    for edge in ("rise", "fall"):
        assert not disable.misses(definition[edge], second[("TE_B", edge)])
    assert disable.misses(definition["rise"], second[("TE_B", "fall")])
    assert disable.misses(definition["fall"], second[("TE_B", "rise")])
