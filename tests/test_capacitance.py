import pytest
from conftest import write_summary

from ulv_netdelay.checks import capacitance
from ulv_netdelay.checks import CheckError


@pytest.mark.parametrize("lumped, real, expected", [
    (104.9e-12, 100e-12, False),
    (105.1e-12, 100e-12, True),
    (94.9e-12, 100e-12, True),
    (21.9e-12, 20e-12, False),
    (22.1e-12, 20e-12, True),
], ids=["inside 5 %", "past 5 %", "past 5 % low", "inside 2 ps", "past 2 ps"])
def test_misses(lumped, real, expected):
    assert capacitance.misses(lumped, real) is expected


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_larger_error(order):
    records = [{"lumped": 103e-12, "real": 100e-12}, {"lumped": 96e-12, "real": 100e-12}]
    assert capacitance.worst([records[index] for index in order])["lumped"] == 96e-12


def test_no_record_fails():
    with pytest.raises(CheckError):
        capacitance.worst([])


@pytest.mark.parametrize("when, others, expected", [
    ("-", [], {}),
    ("A2&!B1", ["A2", "B1"], {"A2": 1, "B1": 0}),
])
def test_levels_of_a_state(when, others, expected):
    assert capacitance.levels_of(when, others) == expected


@pytest.mark.parametrize("when, others", [("A2", ["A2", "B1"]), ("A2&!B1&C", ["A2", "B1"]), ("-", ["A"])])
def test_state_that_does_not_set_every_other_input_fails(when, others):
    with pytest.raises(CheckError):
        capacitance.levels_of(when, others)


def test_missing_summary_fails(build_folder):
    with pytest.raises(CheckError, match="summary missing"):
        capacitance.largest_states("tt_025C_0v11")


def test_summary_without_states_fails(tmp_path, monkeypatch):
    # a kit corner, whose digest needs no derived waveform, in a build of its own
    monkeypatch.setenv("ULV_BUILD", str(tmp_path))
    write_summary(tmp_path / "lib", "ss_n40C_1v28", ["inv_2"], cells={"sky130_fd_sc_hd__inv_2": {}})
    with pytest.raises(CheckError, match="no capacitance states"):
        capacitance.largest_states("ss_n40C_1v28")


def test_missing_library_fails(build_folder):
    with pytest.raises(CheckError, match="library missing"):
        capacitance.library_capacitance("tt_025C_0v13")
