import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from . import kit
from .liberty import library_name
from .runner import build_dir
from .table import lookup

CEFF_TOLERANCE = 1e-3
PASSES = 50
HELD_OUT = (0.3, 0.7)
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class DriverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Driver:
    """A ramp from 0 to 1 of the swing, starting t0 after the input's 50 % point and lasting dt, behind rd."""
    rd: float          # ohm
    t0: float          # s
    dt: float          # s
    ceff: float        # F
    passes: int


@dataclass(frozen=True)
class Tables:
    """Delay and slew of one arc and output edge, in seconds, over input slew (s) and load (F)."""
    slews: tuple
    loads: tuple
    delay: tuple
    slew: tuple

    def at(self, slew, load):
        return (lookup(self.slews, self.loads, self.delay, slew, load),
                lookup(self.slews, self.loads, self.slew, slew, load))

    def slope(self, slew, load):
        """d(output slew)/d(load) at this input slew, over the load interval that holds the load."""
        loads = self.loads
        j = min(max(int(np.searchsorted(loads, load, side="right")) - 1, 0), len(loads) - 2)
        low = lookup(self.slews, loads, self.slew, slew, loads[j])
        high = lookup(self.slews, loads, self.slew, slew, loads[j + 1])
        return (high - low) / (loads[j + 1] - loads[j])


def arc_tables(library, cell, arc, out_edge, conv=None):
    """The delay and slew tables of one arc (related pin, timing type, sense) of a cell in a library."""
    conv = conv or kit.conventions()
    timing = kit.liberty_timing(Path(library), kit.cell_name(cell))
    names = EDGE_TABLES[out_edge]
    found = [timing.get((*arc, name)) for name in names]
    if any(table is None for table in found):
        raise DriverError(f"{library}: {cell} has no {' and '.join(names)} for {' '.join(arc)}")
    (slews, loads, delay), (_, _, slew) = found
    return Tables(tuple(value * conv.time_unit for value in slews), tuple(value * conv.cap_unit for value in loads),
                  tuple(tuple(value * conv.time_unit for value in row) for row in delay),
                  tuple(tuple(value * conv.time_unit for value in row) for row in slew))


def slew_factor(conv):
    """ln((1 - l) / (1 - u)): the time a step behind R takes from l to u of its swing, over RC."""
    return math.log((1 - conv.slew_lower) / (1 - conv.slew_upper))


def drive_resistance(tables, slew, load, conv):
    slope = tables.slope(slew, load)
    if not slope > 0:
        raise DriverError(f"output slew does not grow with load at input slew {slew:.4g} s")
    return conv.slew_derate * slope / slew_factor(conv)


def ramp_response(time, tau, duration):
    """A ramp from 0 to 1 over duration, starting at 0, through tau onto a capacitor, at time."""
    if time <= 0:
        return 0.0
    if duration <= 0:
        return 1 - math.exp(-time / tau)
    if time <= duration:
        return (time - tau * -math.expm1(-time / tau)) / duration
    return 1 - tau / duration * math.expm1(duration / tau) * math.exp(-time / tau)


def crossing(level, tau, duration):
    """Time after the ramp's start at which the response reaches level."""
    end = duration + 60 * tau
    return brentq(lambda time: ramp_response(time, tau, duration) - level, 0.0, end, xtol=1e-18, rtol=1e-12)


def fit_ramp(delay, slew, tau, conv):
    """Start (after the input's 50 % point) and duration of the ramp that, behind tau, gives the table's delay
    and slew; the slew is the library slew, so the thresholds are apart by slew times the derate."""
    width = slew * conv.slew_derate

    def excess(duration):
        return crossing(conv.slew_upper, tau, duration) - crossing(conv.slew_lower, tau, duration) - width

    if excess(0.0) > 0:
        raise DriverError(f"a step behind the drive resistance is already slower than the table's slew "
                          f"({tau * slew_factor(conv):.4g} s against {width:.4g} s)")
    longest = width / (conv.slew_upper - conv.slew_lower) + 10 * tau
    while excess(longest) < 0:
        longest *= 2
    duration = brentq(excess, 0.0, longest, xtol=1e-18, rtol=1e-12)
    return delay - crossing(conv.output_threshold, tau, duration), duration


def pi_charge(rd, t0, dt, pi, until):
    """Charge, in units of the swing times farads, that the ramp behind rd has put on the pi by the time until."""
    c_near, resistance, c_far = pi
    if until <= t0:
        return 0.0
    if resistance <= 0 or c_far <= 0:
        total = c_near + c_far
        return total * ramp_response(until - t0, rd * total, dt)

    # near and far node voltages, the source, and a constant that lets the source ramp exactly
    system = np.zeros((4, 4))
    system[0] = [-(1 / rd + 1 / resistance) / c_near, 1 / (resistance * c_near), 1 / (rd * c_near), 0.0]
    system[1] = [1 / (resistance * c_far), -1 / (resistance * c_far), 0.0, 0.0]
    state = np.array([0.0, 0.0, 0.0 if dt > 0 else 1.0, 1.0])
    ramp_end = t0 + max(dt, 0.0)
    if dt > 0:
        ramping = system.copy()
        ramping[2, 3] = 1 / dt
        state = expm(ramping * (min(until, ramp_end) - t0)) @ state
    if until > ramp_end:
        state[2] = 1.0
        state = expm(system * (until - ramp_end)) @ state
    return c_near * state[0] + c_far * state[1]


def fit(tables, slew, pi, conv=None):
    """The Thevenin ramp driver of one arc at one input slew into a pi load (c_near, resistance, c_far), with its
    effective capacitance found as Qian, Pullela and Pillage do: the charge that the source has put on the pi
    when the output crosses its threshold equals the charge that the effective capacitance would hold then."""
    conv = conv or kit.conventions()
    total = pi[0] + pi[2]
    if not total > 0:
        raise DriverError("the load has no capacitance")
    ceff = total
    for passes in range(1, PASSES + 1):
        rd = drive_resistance(tables, slew, ceff, conv)
        delay, out_slew = tables.at(slew, ceff)
        t0, dt = fit_ramp(delay, out_slew, rd * ceff, conv)
        following = pi_charge(rd, t0, dt, pi, delay) / conv.output_threshold
        if abs(following - ceff) <= CEFF_TOLERANCE * ceff:
            return Driver(rd, t0, dt, following, passes)
        ceff = following
    raise DriverError(f"effective capacitance did not settle in {PASSES} passes (last {ceff:.4g} F)")


def held_out_slews(index):
    """Input slews at 0.3 and 0.7 of each interval of the index in log scale, which no step simulates: the
    refinement probes the geometric midpoints and halves again from there."""
    slews = []
    for low, high in zip(index, index[1:]):
        slews += [low * (high / low) ** share for share in HELD_OUT]
    return slews


def corner_index(corner_name):
    path = build_dir() / "lib" / f"{corner_name}.json"
    if not path.is_file():
        raise DriverError(f"summary missing: {path}")
    return json.loads(path.read_text())["index"]["slews"]


def library_path(corner_name):
    path = build_dir() / "lib" / f"{library_name(corner_name)}.lib"
    if not path.is_file():
        raise DriverError(f"library missing: {path}")
    return path


def as_dict(driver):
    return asdict(driver)
