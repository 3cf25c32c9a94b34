import pytest

from ulv_netdelay import kit
from ulv_netdelay.checks import kitarcs
from ulv_netdelay.checks import CheckError
from ulv_netdelay.checks.kitarcs import arc_median, worst

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
KIT = [[10.0, 20.0, 40.0], [15.0, 25.0, 50.0], [30.0, 45.0, 90.0]]


def scaled(factor):
    return (SLEWS, LOADS, [[value * factor for value in row] for row in KIT])


def test_arc_just_inside_the_limit():
    median, points = arc_median(scaled(1.199), (SLEWS, LOADS, KIT))
    assert points == 9
    assert median == pytest.approx(19.9) and median <= kitarcs.LIMIT_PCT


def test_arc_just_past_the_limit():
    median, _ = arc_median(scaled(0.799), (SLEWS, LOADS, KIT))
    assert median == pytest.approx(20.1) and median > kitarcs.LIMIT_PCT


def test_kit_points_outside_the_own_grid_are_left_out():
    own = ([0.05, 1.0], [0.005, 0.1], [[1.0, 1.0], [1.0, 1.0]])
    _, points = arc_median(own, (SLEWS, LOADS, KIT))
    assert points == 4


def test_no_shared_point_fails():
    own = ([2.0, 3.0], [0.5, 0.6], [[1.0, 1.0], [1.0, 1.0]])
    with pytest.raises(CheckError):
        arc_median(own, (SLEWS, LOADS, KIT))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_arc_in_both_orders(order):
    records = [{"arc": "fast", "median_pct": 3.0}, {"arc": "slow", "median_pct": 12.0}]
    assert worst([records[index] for index in order])["arc"] == "slow"


def test_missing_kit_cell_fails(tmp_path):
    library = tmp_path / "own.lib"
    library.write_text("library (own) {\n}\n")
    with pytest.raises((kit.KitError, CheckError)):
        kitarcs.compare(library, "tt_025C_1v80", ["nosuchcell_1"])


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        kitarcs.compare(tmp_path / "none.lib", "tt_025C_1v80", ["inv_2"])


def test_own_library_without_the_kit_arc_fails(tmp_path):
    library = tmp_path / "own.lib"
    library.write_text('library (own) {\n  cell (sky130_fd_sc_hd__inv_2) {\n    area : 1;\n  }\n}\n')
    with pytest.raises((kit.KitError, CheckError)):
        kitarcs.compare(library, "tt_025C_1v80", ["inv_2"])


def test_disable_median_holds_the_own_value_at_every_load():
    from ulv_netdelay.checks.kitarcs import disable_median

    kit_table = (SLEWS, LOADS, [[10.0, 10.5, 11.0], [20.0, 21.0, 22.0], [40.0, 42.0, 44.0]])
    median, points = disable_median((SLEWS, [10.5, 21.0, 42.0]), kit_table)
    assert points == 9
    # each row is off by 5 %, 0 and 4.55 % over its three loads
    assert median == pytest.approx(100 * 0.5 / 11.0)


def test_disable_median_between_own_slews():
    from ulv_netdelay.checks.kitarcs import disable_median

    kit_table = ([0.1], LOADS, [[11.0, 11.0, 11.0]])
    # linear in slew between 10 at 0.01 and 32 at 1.0 gives 12 at 0.1
    median, _ = disable_median(([0.01, 1.0], [10.0, 32.0]), kit_table)
    assert median == pytest.approx(100 * 1.0 / 11.0)


@pytest.fixture
def ebufn_without_enable(monkeypatch, tmp_path):
    """The kit's own ebufn_4 tables standing in for the library's, without the TE_B enable arc, and a disable
    table at the kit's first and last slew."""
    name = kit.cell_name("ebufn_4")
    reference = kit.kit_timing(name, "tt_025C_1v80")
    own = {key: table for key, table in reference.items() if key[1] == "combinational"}
    slews = [value * kit.conventions().time_unit for value in (0.01, 1.5)]
    monkeypatch.setattr(kit, "liberty_timing", lambda path, cell: own)
    monkeypatch.setattr(kit, "kit_timing", lambda cell, corner: reference)
    monkeypatch.setattr(kitarcs, "read_disable", lambda path: {(name, "TE_B", edge): (slews, [1e-11, 1e-10])
                                                               for edge in ("rise", "fall")})
    library = tmp_path / "own.lib"
    library.write_text("library (own) {\n}\n")
    return library, own


def test_arc_left_out_by_the_list_is_recorded_not_judged(ebufn_without_enable):
    library, _ = ebufn_without_enable
    records = kitarcs.compare(library, "tt_025C_1v80", ["ebufn_4"],
                              {"ebufn_4/TE_B/three_state_enable": "left out: starts disagree"})
    listed = [record for record in records if record.get("left_out")]
    assert listed and all(record["arc"].startswith("TE_B/three_state_enable") for record in listed)
    assert all(record["pass"] and not record["judged"] for record in listed)
    assert any(record["judged"] for record in records)
    assert "left out of the library (left out: starts disagree)" in kitarcs.describe(listed[0])


def test_arc_missing_without_a_row_fails(ebufn_without_enable):
    library, _ = ebufn_without_enable
    with pytest.raises(CheckError, match="TE_B/three_state_enable.* is missing"):
        kitarcs.compare(library, "tt_025C_1v80", ["ebufn_4"])


def test_listed_arc_still_in_the_library_fails(ebufn_without_enable):
    library, _ = ebufn_without_enable
    with pytest.raises(CheckError, match="which signoff/pending leaves out"):
        kitarcs.compare(library, "tt_025C_1v80", ["ebufn_4"], {"ebufn_4/A/combinational": "left out: a test"})
