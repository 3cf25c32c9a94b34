import pytest
from conftest import write_summary

from ulv_netdelay.checks import drivingpoint
from ulv_netdelay import nets
from ulv_netdelay.checks.drivingpoint import misses, worst
from ulv_netdelay.checks import CheckError


def test_just_inside_and_past_five_percent():
    assert not misses(104.9e-12, 100e-12)
    assert misses(105.1e-12, 100e-12)
    assert misses(94.9e-12, 100e-12)


def test_just_inside_and_past_two_picoseconds():
    assert not misses(21.9e-12, 20e-12)
    assert misses(22.1e-12, 20e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_stage_in_both_orders(order):
    records = [{"net": "short", "full": 100e-12, "reduced": 101e-12},
               {"net": "long", "full": 200e-12, "reduced": 190e-12}]
    assert worst([records[index] for index in order])["net"] == "long"


def test_no_record_fails():
    with pytest.raises(CheckError):
        worst([])


def test_missing_summary_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("ULV_BUILD", str(tmp_path))
    with pytest.raises(CheckError, match="summary missing"):
        drivingpoint.compare(["tt_025C_1v80"])


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("ULV_BUILD", str(tmp_path))
    write_summary(tmp_path / "lib", "tt_025C_1v80", [], index={"slews": [1e-11, 2e-11, 4e-11]}, cells={})
    with pytest.raises(CheckError, match="library missing"):
        drivingpoint.compare(["tt_025C_1v80"])


def test_full_subcircuit_writes_plain_resistors(tmp_path):
    netlist = tmp_path / "wire.spice"
    netlist.write_text(".subckt wire DRV SNK1\nR0A DRV m SNK sky130_fd_pr__res_generic_m2 w=0.14 l=10\n"
                       "C0 0 m 1f\n.ends\n".replace(" m SNK", " m"))
    written = nets.full_subcircuit(netlist, {"R0A": 121.5}, tmp_path / "out")
    assert "RR0A DRV m 121.5" in written.read_text()
    assert "res_generic" not in written.read_text()
