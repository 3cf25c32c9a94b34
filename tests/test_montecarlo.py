import math
import re
from pathlib import Path

import numpy as np
import pytest

from ulv_netdelay import kit
from ulv_netdelay.corners import LeftOut
from ulv_netdelay import montecarlo as mc
from ulv_netdelay.netlayout import resistor_values
from ulv_netdelay.nets import full_subcircuit, write_subcircuit
from ulv_netdelay.rcnet import read_net
from ulv_netdelay.runner import simulate
from ulv_netdelay.spef import SpefError, read_spef, write_spef

CASES = Path(__file__).resolve().parent / "cases"
NET = CASES / "nets" / "met1_200_fo3.spice"
CORNER = "tt_025C_1v80"
PIN_CAP = 4.5e-15
SLEW = 20e-12

# chi-square quantiles of 9 degrees of freedom from the printed tables: 2.5 % and 97.5 %
CHI2_9 = (2.700, 19.023)


def test_spread_against_numpy_and_the_chi_square_table():
    values = [101.0, 97.5, 103.2, 99.9, 100.4, 95.1, 104.8, 98.3, 102.6, 96.7]
    found = mc.spread(values)
    assert found["count"] == 10
    assert found["mean"] == pytest.approx(np.mean(values))
    assert found["sigma"] == pytest.approx(np.std(values, ddof=1))
    assert found["sigma"] != pytest.approx(np.std(values, ddof=0), rel=1e-3)
    assert found["sigma_low"] == pytest.approx(found["sigma"] * math.sqrt(9 / CHI2_9[1]), rel=1e-3)
    assert found["sigma_high"] == pytest.approx(found["sigma"] * math.sqrt(9 / CHI2_9[0]), rel=1e-3)


@pytest.mark.parametrize("values", [[1e-10], [1e-10, float("nan"), 2e-10], [1e-10, float("inf")]])
def test_spread_refuses_too_few_or_bad_samples(values):
    with pytest.raises(mc.MonteCarloError):
        mc.spread(values)


def test_limit_just_past_three_picoseconds_and_eight_percent():
    # below 37.5 ps of sigma the 3 ps floor holds
    assert not mc.sigma_misses(12.99e-12, 10e-12)
    assert mc.sigma_misses(13.01e-12, 10e-12)
    assert mc.sigma_misses(6.99e-12, 10e-12)
    assert not mc.sigma_misses(107.9e-12, 100e-12)
    assert mc.sigma_misses(108.1e-12, 100e-12)
    assert mc.sigma_misses(91.9e-12, 100e-12)


def record(net, gap, limit):
    return {"net": net, "sigma_gap": gap, "limit": limit}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_gap_in_both_orders(order):
    # the larger gap is the smaller share of its own limit
    records = [record("long", 5e-12, 8e-12), record("short", -2.5e-12, 3e-12)]
    assert mc.worst([records[index] for index in order])["net"] == "short"


def test_no_record_fails():
    with pytest.raises(mc.MonteCarloError):
        mc.worst([])


def test_judged_records_leave_out_a_dropped_reduction():
    records = [{"corner": CORNER, "form": form, "node": node} for form in ("reduced", "pi")
               for node in ("pin", "snk1")]
    kept = mc.judged(records)
    assert {(item["form"], item["node"]) for item in kept} == {("reduced", "snk1"), ("pi", "pin")}
    assert {(item["form"], item["node"]) for item in mc.judged(records, {CORNER})} == {("pi", "pin")}


# sample files

def rows():
    found = []
    for sample in range(3):
        for node in ("pin", "snk1"):
            found.append({"corner": CORNER, "driver": "inv_2", "net": "met1_20_fo1", "sample": sample, "deck": 0,
                          "seed": 7, "input_edge": "rise", "output_edge": "fall", "node": node,
                          "full_delay_s": 1e-10 + sample * 1e-12, "full_slew_s": 5e-11,
                          "reduced_delay_s": 1.01e-10, "reduced_slew_s": 5e-11,
                          "pi_delay_s": 1e-10 if node == "pin" else "", "pi_slew_s": 5e-11 if node == "pin" else ""})
    return found


def test_samples_round_trip(tmp_path):
    path = mc.write_samples(rows(), tmp_path / "samples.csv")
    read = mc.read_samples(path)
    assert len(read) == 6
    assert read[2]["full_delay_s"] == pytest.approx(1.01e-10)
    assert read[1]["pi_delay_s"] == ""


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(mc.MonteCarloError, match="missing"):
        mc.read_samples(tmp_path / "absent.csv")


@pytest.mark.parametrize("change", [
    (",1.000000000e-10,5.000000000e-11,1.010000000e-10", ",1.000000000e-10,5.000000000e-11"),
    (",1.000000000e-10,5.000000000e-11,1.010000000e-10", ",nan,5.000000000e-11,1.010000000e-10"),
    (",1.000000000e-10,5.000000000e-11,1.010000000e-10", ",1e-10 ps,5.000000000e-11,1.010000000e-10"),
    (",rise,fall,", ",up,fall,"),
])
def test_garbled_sample_row_fails(tmp_path, change):
    path = mc.write_samples(rows(), tmp_path / "samples.csv")
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(mc.MonteCarloError, match="line 2"):
        mc.read_samples(path)


def test_seeds_are_distinct_over_every_stage(monkeypatch):
    corners = ["tt_025C_1v80", "ss_n40C_1v28", "tt_025C_0v82", "tt_025C_0v49"]
    monkeypatch.setattr(mc, "corner_names", lambda: corners)
    seeds = [mc.deck_seed(corner_name, driver, net, number) for corner_name in corners
             for driver in ("inv_2", "buf_8") for net in mc.generator().nets() for number in range(mc.SAMPLES)]
    assert len(set(seeds)) == len(seeds) == 4 * 2 * len(mc.generator().nets()) * 100
    assert all(0 < seed < 2 ** 31 for seed in seeds)


@pytest.mark.parametrize("stage", [("tt_025C_1v99", "inv_2", "met1_20_fo1", 0), (CORNER, "nokit_inv", "met1_20_fo1", 0),
                                   (CORNER, "inv_2", "met3_20_fo1", 0), (CORNER, "inv_2", "met1_20_fo1", 100)])
def test_unknown_stage_or_deck_has_no_seed(monkeypatch, stage):
    monkeypatch.setattr(mc, "corner_names", lambda: [CORNER])
    with pytest.raises(mc.MonteCarloError):
        mc.deck_seed(*stage)


# the reduced net read back from its SPEF file

def test_spef_round_trip_and_subcircuit(tmp_path):
    net = read_net(NET, resistor_values(NET, 25.0))
    star = net.skeleton()
    spef = write_spef(star, tmp_path / "star.spef", net.name)
    back = read_spef(spef)
    assert back.sinks == star.sinks
    assert back.wire_capacitance == pytest.approx(star.wire_capacitance, rel=1e-7)
    for sink, delay in star.loaded(PIN_CAP).elmore().items():
        assert back.loaded(PIN_CAP).elmore()[sink] == pytest.approx(delay, rel=1e-6)
    netlist = write_subcircuit(back, tmp_path / "star.spice", "star")
    again = read_net(netlist)
    assert again.loaded(PIN_CAP).elmore() == pytest.approx(star.loaded(PIN_CAP).elmore(), rel=1e-6)


@pytest.mark.parametrize("change", [("*R_UNIT 1 KOHM", "*R_UNIT 1 MOHM"), ("\n*END", ""),
                                    ("*I snk1:A I", "*I snk1:A B"), (" drv:Y O", " drv:Y O extra")])
def test_garbled_spef_fails(tmp_path, change):
    net = read_net(NET, resistor_values(NET, 25.0))
    spef = write_spef(net.skeleton(), tmp_path / "star.spef", net.name)
    text = spef.read_text()
    assert change[0] in text
    spef.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(SpefError):
        read_spef(spef)


# small real decks

@pytest.fixture(scope="module")
def load(tmp_path_factory):
    folder = tmp_path_factory.mktemp("montecarlo")
    values = resistor_values(NET, 25.0)
    net = read_net(NET, values)
    reduced = read_spef(write_spef(net.skeleton(), folder / "star.spef", net.name))
    return mc.StageLoad("inv_2", net.name, full_subcircuit(NET, values, folder),
                        write_subcircuit(reduced, folder / "reduced.spice", f"{net.name}_reduced"),
                        tuple(net.loaded(PIN_CAP).pi_model()), tuple(sink.lower() for sink in net.sinks), SLEW,
                        400e-12, 60e-12)


def delays(output, keys):
    return {key: output[key][0] for key in keys}


def test_same_seed_in_two_processes_gives_the_same_samples(load, monkeypatch, tmp_path):
    text, keys = mc.sample_deck(CORNER, load, 2, 4242)
    first = simulate(text, keys)
    # a second build folder, so its own ngspice process runs the deck rather than the cache answering
    monkeypatch.setenv("ULV_BUILD", str(tmp_path))
    second = simulate(text, keys)
    assert second["_stats"].get("fresh")
    assert delays(first, keys) == delays(second, keys)
    copies = [first[f"full_c{copy}r__snk1"][0] for copy in range(2)]
    assert abs(copies[0] - copies[1]) > 0.05e-12


def switched_back(text):
    """The deck with every switch of the first alter block set back at once, so the second transient runs the
    full net again."""
    lines = text.splitlines()
    transients = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    block = [line for line in lines[transients[0]:transients[1]] if line.startswith("alter ")]
    back = [re.sub(r"= (\S+)$", lambda match: f"= {1e12 if float(match.group(1)) < 1 else 1e-3:g}", line)
            for line in block]
    return "\n".join(lines[:transients[1]] + back + lines[transients[1]:])


def test_loads_switched_back_repeat_the_first_transient(load):
    text, keys = mc.sample_deck(CORNER, load, 2, 4243)
    output = simulate(switched_back(text), keys)
    for key in keys:
        if key.startswith("full_"):
            assert output[key.replace("full_", "reduced_", 1)] == output[key]


def test_mismatch_section_spreads_and_the_typical_one_does_not(load):
    text, keys = mc.sample_deck(CORNER, load, 3, 4244)
    mismatch = simulate(text, keys)
    assert kit.model_header("tt_mm") in text
    typical = simulate(text.replace(kit.model_header("tt_mm"), kit.model_header("tt"), 1), keys)
    spread = [mismatch[f"full_c{copy}f__snk1"][0] for copy in range(3)]
    flat = [typical[f"full_c{copy}f__snk1"][0] for copy in range(3)]
    assert np.std(spread) > 0.5e-12
    assert np.std(flat) < 0.01 * np.std(spread)


def test_deck_run_again_longer_keeps_every_draw(load):
    text, keys = mc.sample_deck(CORNER, load, 3, 4245)
    longer, _ = mc.sample_deck(CORNER, load, 3, 4245, scale=4.0)
    assert longer != text
    first, second = simulate(text, keys), simulate(longer, keys)
    for key in keys:
        assert second[key][0] == pytest.approx(first[key][0], rel=2e-3, abs=0.05e-12)
    # copies differ from one another by far more than a rerun moves them
    assert abs(first["full_c0r__snk1"][0] - first["full_c1r__snk1"][0]) > 0.05e-12


def test_unsettled_deck_is_run_again_whole(load):
    seen = []

    def stand_in(decks):
        outputs = []
        for text, keys in decks:
            seen.append(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))
            settled = len(seen) > 1
            outputs.append({key: [1e-10, 5e-11] if settled or index else "unsettled"
                            for index, key in enumerate(keys)})
        return outputs

    outputs = mc.run_decks(CORNER, [(load, 0, 2, 4246)], simulate=stand_in)
    assert len(seen) == 2 and float(seen[1]) > 3.9 * float(seen[0])
    assert outputs[0]["full_c0r__pin"] == [1e-10, 5e-11]


# the sigma check's verdict

def summary(records):
    return {"corner": CORNER, "samples": 100, "records": records}


def spread_record(form, node, full_sigma, model_sigma):
    full = {"count": 100, "mean": 400e-12, "sigma": full_sigma, "sigma_low": full_sigma, "sigma_high": full_sigma}
    model = dict(full, sigma=model_sigma)
    return {"corner": CORNER, "driver": "inv_2", "net": "met2_2000_fo3", "input_edge": "rise", "node": node,
            "form": form, "full": full, "model": model, "sigma_gap": model_sigma - full_sigma, "mean_gap": 0.0,
            "limit": mc.sigma_limit(full_sigma), "pass": not mc.sigma_misses(model_sigma, full_sigma)}


@pytest.fixture
def verdict(monkeypatch):
    from ulv_netdelay.checks import sigma

    def run(records, left=LeftOut({}, {})):
        monkeypatch.setattr(sigma, "build_montecarlo", lambda corners, stages, sample: [(None, summary(records))])
        return sigma.run(left=left)
    return run


def test_sigma_check_passes_and_fails(verdict):
    flat = spread_record("reduced", "snk1", 9e-12, 9e-12)
    passed, text = verdict([spread_record("pi", "pin", 9e-12, 9.5e-12), flat])
    assert passed and text.splitlines()[-1].startswith("sigma: PASS, 0 of 2 figures")
    passed, text = verdict([spread_record("pi", "pin", 9e-12, 12.1e-12), flat])
    assert not passed and text.splitlines()[-1].startswith("sigma: FAIL, 1 of 2 figures")


def test_sigma_check_leaves_a_dropped_reduction_unjudged(verdict):
    left = LeftOut({}, {}, spef={(CORNER, "reduced"): "left out: sigma misses"})
    passed, text = verdict([spread_record("pi", "pin", 9e-12, 9e-12), spread_record("reduced", "snk1", 2e-12, 6e-12)],
                           left)
    assert passed and "not judged" in text


def test_sigma_check_with_nothing_to_judge_fails(verdict):
    from ulv_netdelay.checks import CheckError

    with pytest.raises(CheckError, match="no sigma figure"):
        verdict([spread_record("reduced", "pin", 9e-12, 9e-12)])


def test_sigma_check_runs_one_stage_of_the_sample_when_named(monkeypatch, capsys):
    from ulv_netdelay import cli
    from ulv_netdelay.checks import sigma

    asked = []
    monkeypatch.setattr(sigma, "run", lambda stages=sigma.SAMPLE: asked.append(stages) or (True, "sigma: PASS"))
    assert cli.main(["check", "sigma", "--stage", "inv_2/met2_2000_fo3"]) == 0
    assert cli.main(["check", "sigma"]) == 0
    assert asked == [(("inv_2", "met2_2000_fo3"),), sigma.SAMPLE]
    with pytest.raises(SystemExit):
        cli.main(["check", "sigma", "--stage", "inv_2/met1_20_fo1"])
    assert "is not a stage of the fixed sample" in capsys.readouterr().err
