import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from ulv_netdelay import driver, kit
from ulv_netdelay.table import midpoint
from ulv_netdelay.runner import simulate

CONV = kit.conventions()
# the stand-in's output is an RC edge wherever RC is far above the ramp, which these points keep
SLEWS = (5e-12, 10e-12)
LOADS = (50e-15, 100e-15, 200e-15)
R_STAND_IN = 2000.0

# a linear stand-in driver: the input ramp itself behind a resistor, run in ngspice
STAND_IN = """* ramp behind a resistor
vin in 0 pwl(0 0 {t_start:.6e} 0 {t_end:.6e} 1)
r1 in out {resistance}
c1 out 0 {load:.6e}
.control
tran {step:.4e} {tstop:.6e} 0 {step:.4e}
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran slew trig v(out) val={lower} rise=1 targ v(out) val={upper} rise=1
echo "ulv point $&delay $&slew"
.endc
.end
"""


def stand_in_point(slew, load, resistance=R_STAND_IN):
    full = slew * CONV.slew_derate / (CONV.slew_upper - CONV.slew_lower)
    t_start = 10e-12
    tstop = t_start + full + 12 * resistance * load
    step = min(full, resistance * load) / 200
    output = simulate(STAND_IN.format(t_start=t_start, t_end=t_start + full, resistance=resistance, load=load,
                                      step=step, tstop=tstop, lower=CONV.slew_lower, upper=CONV.slew_upper),
                      ["point"])
    delay, slew_time = output["point"]
    return delay, slew_time / CONV.slew_derate


@pytest.fixture(scope="module")
def stand_in_tables():
    points = {(slew, load): stand_in_point(slew, load) for slew in SLEWS for load in LOADS}
    return driver.Tables(SLEWS, LOADS,
                         tuple(tuple(points[(slew, load)][0] for load in LOADS) for slew in SLEWS),
                         tuple(tuple(points[(slew, load)][1] for load in LOADS) for slew in SLEWS))


@pytest.fixture
def intrinsic_tables():
    """A driver whose slew has an intrinsic part on top of the RC edge, so that ramps of some length fit."""
    delay = tuple(tuple(20e-12 + 0.1 * slew + R_STAND_IN * load * math.log(2) for load in LOADS) for slew in SLEWS)
    slew = tuple(tuple(30e-12 + 0.2 * slew + R_STAND_IN * load * math.log(4) for load in LOADS) for slew in SLEWS)
    return driver.Tables(SLEWS, LOADS, delay, slew)


def test_drive_resistance_of_a_linear_stand_in(stand_in_tables):
    for slew in SLEWS:
        assert driver.drive_resistance(stand_in_tables, slew, 150e-15, CONV) == pytest.approx(R_STAND_IN, rel=0.01)


def test_drive_resistance_without_the_log_factor_misses(stand_in_tables):
    slope = stand_in_tables.slope(SLEWS[0], 150e-15)
    assert CONV.slew_derate * slope != pytest.approx(R_STAND_IN, rel=0.01)
    assert CONV.slew_derate * slope / R_STAND_IN == pytest.approx(math.log(4), rel=0.01)


def test_effective_capacitance_of_a_lumped_load(intrinsic_tables):
    fitted = driver.fit(intrinsic_tables, 7e-12, (120e-15, 0.0, 0.0), CONV)
    assert fitted.ceff == 120e-15
    # a pi without resistance is a lumped load too
    assert driver.fit(intrinsic_tables, 7e-12, (40e-15, 0.0, 80e-15), CONV).ceff == 120e-15


def test_fitted_ramp_gives_the_table_at_its_effective_capacitance(intrinsic_tables):
    pi = (40e-15, 2000.0, 120e-15)
    fitted = driver.fit(intrinsic_tables, 7e-12, pi, CONV)
    assert fitted.rd == pytest.approx(R_STAND_IN, rel=1e-9)
    delay, slew = intrinsic_tables.at(7e-12, fitted.ceff)
    tau = fitted.rd * fitted.ceff
    assert fitted.t0 + driver.crossing(CONV.output_threshold, tau, fitted.dt) == pytest.approx(delay, rel=1e-9)
    width = driver.crossing(CONV.slew_upper, tau, fitted.dt) - driver.crossing(CONV.slew_lower, tau, fitted.dt)
    assert width == pytest.approx(slew * CONV.slew_derate, rel=1e-9)
    assert pi[0] < fitted.ceff < pi[0] + pi[2]


def test_charge_on_the_pi_against_a_second_integration():
    rd, t0, dt, pi, until = 1500.0, 3e-12, 80e-12, (34e-15, 1400.0, 172e-15), 100e-12

    def source(time):
        return min(max((time - t0) / dt, 0.0), 1.0)

    def derivative(time, state):
        near, far = state
        current = (source(time) - near) / rd
        return [(current - (near - far) / pi[1]) / pi[0], (near - far) / pi[1] / pi[2]]

    solution = solve_ivp(derivative, (0, until), [0, 0], max_step=1e-14, rtol=1e-10, atol=1e-14)
    near, far = solution.y[:, -1]
    assert driver.pi_charge(rd, t0, dt, pi, until) == pytest.approx(pi[0] * near + pi[2] * far, rel=1e-6)


@pytest.mark.parametrize("level", [0.2, 0.5, 0.8])
@pytest.mark.parametrize("duration", [0.0, 0.3, 4.0])
def test_crossing_against_a_root_search(level, duration):
    from scipy.optimize import brentq

    found = brentq(lambda time: driver.ramp_response(time, 1.0, duration) - level, 0, duration + 60, xtol=1e-14)
    assert driver.crossing(level, 1.0, duration) == pytest.approx(found, rel=1e-9)


def test_bracket_without_a_root_names_slew_and_load(intrinsic_tables, monkeypatch):
    # a charge balance that never crosses zero: every capacitance holds more charge than the pi took
    monkeypatch.setattr(driver, "pi_charge", lambda rd, t0, dt, pi, until: 1.0)
    with pytest.raises(driver.DriverError, match="no effective capacitance .* input slew 7e-12 s into a load of "
                                                 "1.6e-13 F"):
        driver.fit(intrinsic_tables, 7e-12, (40e-15, 2000.0, 120e-15), CONV)


SAMPLE = Path(__file__).resolve().parent / "cases" / "lib" / "ulv_netdelay_tt_025C_1v80_inv_2.lib"


def old_fit(tables, slew, pi, conv=CONV, passes=50):
    """The fixed-point pass with the slope of one load interval, as the drivers were fitted before."""
    def slope(load):
        loads = tables.loads
        j = min(max(int(np.searchsorted(loads, load, side="right")) - 1, 0), len(loads) - 2)
        low, high = (driver.lookup(tables.slews, loads, tables.slew, slew, loads[k]) for k in (j, j + 1))
        return (high - low) / (loads[j + 1] - loads[j])

    ceff = pi[0] + pi[2]
    for _ in range(passes):
        rd = conv.slew_derate * slope(ceff) / driver.slew_factor(conv)
        delay, out_slew = tables.at(slew, ceff)
        t0, dt = driver.fit_ramp(delay, out_slew, rd * ceff, conv)
        following = driver.pi_charge(rd, t0, dt, pi, delay) / conv.output_threshold
        if abs(following - ceff) <= 1e-3 * ceff:
            return driver.Driver(rd, t0, dt, following, 0)
        ceff = following
    return None


def test_inverter_into_the_long_fanout_three_net_fits():
    tables = driver.arc_tables(SAMPLE, "inv_2", ("A", "combinational", "negative_unate"), "fall", CONV)
    pi = (33.99e-15, 1398.0, 172.35e-15)
    # the fixed-point pass with a stepwise drive resistance never settles here
    assert old_fit(tables, 106.5e-12, pi) is None
    fitted = driver.fit(tables, 106.5e-12, pi, CONV)
    assert pi[0] < fitted.ceff < pi[0] + pi[2]
    delay = tables.at(106.5e-12, fitted.ceff)[0]
    charge = driver.pi_charge(fitted.rd, fitted.t0, fitted.dt, pi, delay) / CONV.output_threshold
    assert abs(charge - fitted.ceff) < 1e-3 * fitted.ceff


def test_drive_resistance_is_continuous_in_load():
    tables = driver.arc_tables(SAMPLE, "inv_2", ("A", "combinational", "negative_unate"), "fall", CONV)
    for load in tables.loads[1:-1]:
        below = driver.drive_resistance(tables, 106.5e-12, load * (1 - 1e-9), CONV)
        above = driver.drive_resistance(tables, 106.5e-12, load * (1 + 1e-9), CONV)
        assert above == pytest.approx(below, rel=1e-6)


def pin_response(fitted, pi):
    """Delay from the input's 50 % point and slew of the near node of the pi behind the fitted ramp, from the exact
    state of the linear circuit and a root search for each threshold."""
    from scipy.linalg import expm
    from scipy.optimize import brentq

    c_near, resistance, c_far = pi
    rd, t0, dt = fitted.rd, fitted.t0, fitted.dt
    system = np.zeros((4, 4))
    system[0] = [-(1 / rd + 1 / resistance) / c_near, 1 / (resistance * c_near), 1 / (rd * c_near), 0.0]
    system[1] = [1 / (resistance * c_far), -1 / (resistance * c_far), 0.0, 0.0]
    ramping = system.copy()
    ramping[2, 3] = 1 / dt

    def near(time):
        state = np.array([0.0, 0.0, 0.0, 1.0])
        if time <= t0:
            return 0.0
        state = expm(ramping * (min(time, t0 + dt) - t0)) @ state
        if time > t0 + dt:
            state[2] = 1.0
            state = expm(system * (time - t0 - dt)) @ state
        return state[0]

    end = t0 + dt + 12 * (rd + resistance) * (c_near + c_far)

    def crossing(level):
        return brentq(lambda time: near(time) - level, t0, end, xtol=1e-16)

    slew = (crossing(CONV.slew_upper) - crossing(CONV.slew_lower)) / CONV.slew_derate
    return crossing(CONV.output_threshold), slew


@pytest.mark.parametrize("net", ["met1_20_fo1", "met1_20_fo3", "met2_200_fo1", "met2_200_fo3"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_short_nets_play_as_before(net, edge):
    from ulv_netdelay.liberty import read_capacitance
    from ulv_netdelay.netlayout import resistor_values
    from ulv_netdelay.rcnet import read_net

    path = Path(__file__).resolve().parent / "cases" / "nets" / f"{net}.spice"
    pin_cap = read_capacitance(SAMPLE)[("sky130_fd_sc_hd__inv_2", "A")][edge]
    pi = tuple(read_net(path, resistor_values(path, 25.0)).loaded(pin_cap).pi_model())
    tables = driver.arc_tables(SAMPLE, "inv_2", ("A", "combinational", "negative_unate"), edge, CONV)
    for slew in driver.held_out_slews(tables.slews)[::4]:
        before = old_fit(tables, slew, pi)
        assert before is not None
        old_delay, old_slew = pin_response(before, pi)
        new_delay, new_slew = pin_response(driver.fit(tables, slew, pi, CONV), pi)
        assert abs(new_delay - old_delay) <= max(0.005 * abs(old_delay), 0.5e-12), slew
        assert abs(new_slew - old_slew) <= max(0.005 * old_slew, 0.5e-12), slew


def test_step_already_slower_than_the_table_fails():
    # a slew that grows by 1 ps a femtofarad from below zero: the step behind Rd takes longer than the table
    loads = (20e-15, 100e-15, 200e-15)
    steep = driver.Tables(SLEWS, loads, ((1e-11,) * 3,) * 2, ((10e-12, 90e-12, 190e-12),) * 2)
    with pytest.raises(driver.DriverError, match="already slower"):
        driver.fit(steep, 7e-12, (100e-15, 0.0, 0.0), CONV)


@pytest.mark.parametrize("model, direct, expected", [
    (104.9e-12, 100e-12, False),
    (105.1e-12, 100e-12, True),
    (94.9e-12, 100e-12, True),
    (21.9e-12, 20e-12, False),
    (22.1e-12, 20e-12, True),
], ids=["inside 5 %", "past 5 %", "past 5 % low", "inside 2 ps", "past 2 ps"])
def test_misses(model, direct, expected):
    assert driver.misses(model, direct) is expected


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_furthest_past_its_limit(order):
    records = [{"model": 104e-12, "direct": 100e-12}, {"model": 23e-12, "direct": 20e-12}]
    assert driver.worst([records[index] for index in order])["direct"] == 20e-12


def test_no_record_fails():
    with pytest.raises(driver.DriverError):
        driver.worst([])


def test_held_out_slews_are_never_simulated():
    index = list(np.geomspace(14.4e-12, 1.5e-9, 7))
    simulated = set(index)
    slews = list(index)
    for _ in range(4):
        probes = [midpoint(low, high) for low, high in zip(slews, slews[1:])]
        simulated.update(probes)
        slews = sorted(set(slews) | set(probes))
    held = driver.held_out_slews(index)
    assert len(held) == 2 * (len(index) - 1)
    for slew in held:
        assert min(abs(math.log(slew / other)) for other in simulated) > 1e-3


def test_missing_arc_table_fails(tmp_path):
    from test_liberty import NOMINAL, inverter

    from ulv_netdelay.liberty import write_library

    path = tmp_path / "inv.lib"
    write_library(path, NOMINAL, [inverter()])
    with pytest.raises(driver.DriverError, match="no cell_rise"):
        driver.arc_tables(path, "inv_2", ("A", "combinational", "positive_unate"), "rise")


def test_disable_arcs_get_no_driver(tmp_path):
    from test_liberty import NOMINAL, three_state

    from ulv_netdelay.liberty import write_library

    path = tmp_path / "ebufn.lib"
    write_library(path, NOMINAL, [three_state()])
    arcs = driver.library_arcs(path, "ebufn_4")
    assert {arc.kind for arc in arcs} == {"combinational", "three_state_enable"}
    assert {(arc.pin, arc.edge) for arc in arcs if arc.kind == "three_state_enable"} == {("TE_B", "rise"),
                                                                                         ("TE_B", "fall")}


def test_garbled_net_fails(tmp_path, build_folder):
    (tmp_path / "broken.spice").write_text(".subckt broken DRV SNK1\nR1 DRV SNK1 nonsense\n.ends\n")
    with pytest.raises(Exception):
        driver._nets("tt_025C_1v80", ["broken"], tmp_path)


def test_receiver_netlist_missing_fails(tmp_path, monkeypatch):
    from ulv_netdelay.corners import corner

    monkeypatch.setenv("ULV_CELL_NETLISTS", str(tmp_path))
    arc = driver.Arc("inv_2", "A", "combinational", "negative_unate", "fall")
    point = driver.Point(arc, 20e-12, "met1_20_fo1")
    fitted = driver.Driver(1000.0, 1e-12, 10e-12, 5e-15, 1)
    part = (0, point, fitted, (1e-15, 10.0, 4e-15), ["xnet_{pin} {pin} s1_{pin} 0 met1_20_fo1"],
            {"snk1": "s1_{pin}"}, "rise", 1e-10, 2e-11)
    with pytest.raises(FileNotFoundError, match="cell netlist missing: .*inv_2"):
        driver.model_deck(corner("tt_025C_1v80"), CONV, 20e-12, 1e-11, 2e-11, 1.5e-11, [part], [], receivers=True)


def test_model_deck_that_has_not_settled_runs_again_longer(monkeypatch):
    from ulv_netdelay.corners import corner

    stops = []

    def stand_in(decks):
        outputs = []
        for text, keys in decks:
            stops.append(float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2]))
            outputs.append({key: "unsettled" if len(stops) == 1 else [1e-10, 2e-11] for key in keys})
        return outputs

    monkeypatch.setattr(driver, "simulate_many", stand_in)
    arc = driver.Arc("inv_2", "A", "combinational", "negative_unate", "fall")
    part = (0, driver.Point(arc, 20e-12, "met1_20_fo1"), driver.Driver(1000.0, 1e-12, 10e-12, 5e-15, 1),
            (1e-15, 10.0, 4e-15), ["xnet_{pin} {pin} s1_{pin} 0 met1_20_fo1", "csnk1_{pin} s1_{pin} 0 1e-15"],
            {"snk1": "s1_{pin}"}, "rise", 1e-10, 2e-11)
    found = driver.run_model_decks(corner("tt_025C_1v80"), CONV, 20e-12, 1e-11, 2e-11, 1.5e-11, [part], [])
    assert found["pi0__pin"] == [1e-10, 2e-11]
    assert len(stops) == 2 and stops[1] > stops[0]
