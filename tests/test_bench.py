from ulv_netdelay import bench
from ulv_netdelay.characterise import Characteriser


def test_parse_deck_runs_and_costs_cpu():
    characteriser = Characteriser("inv_2", "tt_025C_1v80", [20e-12], 1.5e-9)
    assert 0 < bench.parse_cpu(characteriser) < 30
