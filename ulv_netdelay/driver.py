# effective capacitance: J. Qian, S. Pullela and L. Pillage, "Modeling the 'Effective Capacitance' for the RC
# Interconnect of CMOS Gates", IEEE Transactions on Computer-Aided Design 13(12), 1994
# ramp behind a resistance: F. Dartu, N. Menezes and L. Pileggi, "Performance Computation for Precharacterized CMOS
# Gates with RC Loads", IEEE Transactions on Computer-Aided Design 15(5), 1996, as OpenSTA's dmp calculators do
import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq
from scipy.special import lambertw

from . import arcs as arcmod
from . import kit
from .characterise import index_slews, read_summary
from .corners import BUILT_CELLS, corner, left_out
from .deck import RETRIES, SETTLE
from .deck import Point as RampPoint
from .deck import TABLE_START, netlist_path, rail_levels, ramp_times, release_unit
from .liberty import library_path, pin_capacitance, read_max_capacitance
from .netlayout import resistor_values
from .nets import RECEIVER, full_subcircuit, load_paths, net_set, port_nodes, subcircuit_folder
from .rcnet import read_net
from .runner import fill, simulate_many
from .stage import Stage, cell_line, deck_groups, run_stages
from .table import lookup
from .waveform import conventions

CEFF_TOLERANCE = 1e-3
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
        """d(output slew)/d(load) at this input slew, interpolated in load between the middles of the load
        intervals, so that it is continuous in load; held at the first and last interval's slope outside them."""
        loads = self.loads
        values = [lookup(self.slews, loads, self.slew, slew, point) for point in loads]
        slopes = [(high - low) / (right - left) for low, high, left, right in zip(values, values[1:], loads, loads[1:])]
        middles = [(left + right) / 2 for left, right in zip(loads, loads[1:])]
        if load <= middles[0]:
            return slopes[0]
        if load >= middles[-1]:
            return slopes[-1]
        j = int(np.searchsorted(middles, load, side="right")) - 1
        share = (load - middles[j]) / (middles[j + 1] - middles[j])
        return slopes[j] + share * (slopes[j + 1] - slopes[j])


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
        return -math.expm1(-time / tau)
    if time <= duration:
        return (time - tau * -math.expm1(-time / tau)) / duration
    return 1 - tau / duration * math.expm1(duration / tau) * math.exp(-time / tau)


def crossing(level, tau, duration):
    """Time after the ramp's start at which the response reaches level, in closed form: within the ramp
    x - 1 + exp(-x) = level r with x the time and r the duration over tau, solved by Lambert's W."""
    if duration <= 0:
        return -tau * math.log1p(-level)
    ratio = duration / tau
    shifted = level * ratio + 1
    within = shifted + lambertw(-math.exp(-shifted)).real
    if within <= ratio:
        return tau * within
    return tau * math.log(math.expm1(ratio) / (ratio * (1 - level)))


def fit_ramp(delay, slew, tau, conv):
    """Start (after the input's 50 % point) and duration of the ramp that, behind tau, gives the table's delay
    and slew; the slew is the library slew, so the thresholds are apart by slew times the derate."""
    width = slew * conv.slew_derate
    step = tau * slew_factor(conv)
    # a table of a pure RC edge puts the step's width on the table's to the last digits
    if step > width * (1 + 1e-6):
        raise DriverError(f"a step behind the drive resistance is already slower than the table's slew "
                          f"({step:.4g} s against {width:.4g} s)")

    # the width between the thresholds grows with the duration, from the step's to (u - l) of the duration
    def excess(duration):
        return crossing(conv.slew_upper, tau, duration) - crossing(conv.slew_lower, tau, duration) - width

    longest = width / (conv.slew_upper - conv.slew_lower) + 4 * tau
    while excess(longest) < 0:
        longest *= 2
    duration = 0.0 if step >= width else brentq(excess, 0.0, longest, xtol=1e-15 * longest, rtol=1e-13)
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
    """The Thevenin ramp driver of one arc at one input slew into a pi load (c_near, resistance, c_far).

    The effective capacitance is the root of the charge balance of Qian, Pullela and Pillage: the charge that the
    source has put on the pi when the output crosses its threshold equals the charge that the effective
    capacitance would hold then. It is found by a bracketed solver between the near and the total capacitance, to
    CEFF_TOLERANCE. A load without resistance takes its total capacitance. Otherwise the bracket is widened by
    the tolerance, because near a pure capacitance the balance sits on the bracket's end and its sign there is
    rounding."""
    conv = conv or kit.conventions()
    c_near, resistance, c_far = pi
    total = c_near + c_far
    if not total > 0:
        raise DriverError("the load has no capacitance")

    def driver_at(ceff):
        rd = drive_resistance(tables, slew, ceff, conv)
        delay, out_slew = tables.at(slew, ceff)
        t0, dt = fit_ramp(delay, out_slew, rd * ceff, conv)
        return rd, t0, dt, delay

    if not resistance > 0 or not c_far > 0:
        rd, t0, dt, _ = driver_at(total)
        return Driver(rd, t0, dt, total, 1)

    evaluations = []

    def balance(ceff):
        rd, t0, dt, delay = driver_at(ceff)
        evaluations.append(ceff)
        return pi_charge(rd, t0, dt, pi, delay) / conv.output_threshold - ceff

    low, high = c_near * (1 - CEFF_TOLERANCE), total * (1 + CEFF_TOLERANCE)
    at_low, at_high = balance(low), balance(high)
    if at_low * at_high > 0:
        raise DriverError(f"no effective capacitance between {low:.4g} F and {high:.4g} F at input slew "
                          f"{slew:.4g} s into a load of {total:.4g} F: the charge balance is {at_low:.3g} F and "
                          f"{at_high:.3g} F at the two ends")
    ceff = brentq(balance, low, high, rtol=CEFF_TOLERANCE / 4, xtol=1e-22)
    rd, t0, dt, _ = driver_at(ceff)
    return Driver(rd, t0, dt, ceff, len(evaluations))


def held_out_slews(index):
    """Input slews at 0.3 and 0.7 of each interval of the index in log scale, which no step simulates: the
    refinement probes the geometric midpoints and halves again from there."""
    slews = []
    for low, high in zip(index, index[1:]):
        slews += [low * (high / low) ** share for share in HELD_OUT]
    return slews


def as_dict(driver):
    return asdict(driver)


@dataclass(frozen=True)
class Arc:
    cell: str          # short name
    pin: str
    kind: str
    sense: str
    edge: str          # output edge

    @property
    def name(self):
        return f"{self.cell}/{self.pin}/{self.sense}/{self.edge}"


def library_arcs(library, cell):
    """Every arc and output edge of a cell that gets a driver model. A three_state_disable arc gets none: its
    table has no load axis, so it gives no drive resistance, and the released output drives no net."""
    timing = kit.liberty_timing(Path(library), kit.cell_name(cell))
    arcs = set()
    for pin, kind, sense, name in timing:
        if kind == "three_state_disable":
            continue
        for edge, names in EDGE_TABLES.items():
            if name == names[0]:
                arcs.add(Arc(cell, pin, kind, sense, edge))
    return sorted(arcs, key=lambda arc: (arc.pin, arc.kind, arc.sense, arc.edge))


def arc_states(corner_name, arc):
    """The side states that the library's table was built from (the screened ones), with their input edge and,
    for an enable arc, the levels that drive the opposite level first."""
    summary = read_summary(corner_name)
    key = f"{arc.pin}/{arc.kind}/{arc.sense}/{arc.edge}"
    try:
        kept = summary["cells"][kit.cell_name(arc.cell)]["screened"][key]
    except KeyError:
        raise DriverError(f"{corner_name} summary: no screened states for {arc.cell} {key}") from None
    view = kit.cell_view(arc.cell)
    states = []
    for timing_arc in arcmod.cell_arcs(view):
        if (timing_arc.pin, timing_arc.kind, timing_arc.sense) != (arc.pin, arc.kind, arc.sense):
            continue
        for state in timing_arc.states:
            in_edge = arcmod.input_edge(state, arc.edge)
            if in_edge and (state.when() or "-") in kept:
                states.append((dict(state.levels), in_edge, dict(state.driving)))
    if not states:
        raise DriverError(f"{arc.cell} {key}: none of the screened states {kept} drives this edge")
    return states


@dataclass(frozen=True)
class Point:
    """One playback: an arc at a held-out input slew into a net."""
    arc: Arc
    slew: float
    net: str


LIMIT_PCT = 5.0
LIMIT_S = 2e-12
MODEL_STEPS_PER_SLEW = 40


def misses(model, direct):
    """Off by more than 5 % and more than 2 ps."""
    return abs(model - direct) > max(LIMIT_PCT / 100 * abs(direct), LIMIT_S)


def _nets(corner_name, names, nets=None):
    netset = net_set(nets)
    temp = corner(corner_name).temp
    found = {}
    for name in names:
        path = netset.folder / f"{name}.spice"
        if not path.is_file():
            raise DriverError(f"net netlist missing: {path}")
        values = resistor_values(path, temp)
        found[name] = (read_net(path, values), full_subcircuit(path, values, subcircuit_folder(corner_name, netset)))
    return found


def _full_load(net, netlist, pin_cap=None):
    """Load lines of the full net with, at every sink, the receiver's pin capacitance or, without one, a real
    receiving cell; and the sink probes."""
    try:
        name, nodes, sinks = port_nodes(netlist, "{pin}")
    except ValueError as error:
        raise DriverError(str(error)) from None
    lines = [f"xnet_{{pin}} {' '.join(nodes)} {name}"]
    for sink in sinks:
        node = f"s{sink[3:]}_{{pin}}"
        if pin_cap is None:
            lines.append(cell_line(RECEIVER, f"{sink}_{{pin}}", (node, f"y{sink[3:]}_{{pin}}")))
        else:
            lines.append(f"c{sink}_{{pin}} {node} 0 {pin_cap:.6e}")
    return lines, {sink: f"s{sink[3:]}_{{pin}}" for sink in sinks}


def playback(corner_name, points, nets_folder=None, split=False):
    """Each point played back with its fitted driver (into the pi at the pin, at its Ceff into the full linear
    net at every sink, with the receivers' pin capacitance) and run directly (the cell's netlist into the full net
    with a real receiving cell at every sink), one record a probe: {"point", "probe", "quantity", "model",
    "direct", "driver", "state"}. With split, each sink record also holds the model played into the full net with
    the real receivers ("receivers"), which parts the error into the driver's and the receivers' shares."""
    conv = conventions(corner_name)
    corn = corner(corner_name)
    index = read_summary(corner_name)["index"]
    unit = release_unit(index["max_transition"], index["slews"][0], conv)
    library = library_path(corner_name)
    capacitance = pin_capacitance(corner_name, RECEIVER)
    nets = _nets(corner_name, sorted({point.net for point in points}), nets_folder)
    tables = {}

    # fits
    fitted, failed = {}, []
    for point in points:
        arc = point.arc
        key = (arc.cell, arc.pin, arc.kind, arc.sense, arc.edge)
        if key not in tables:
            tables[key] = arc_tables(library, arc.cell, (arc.pin, arc.kind, arc.sense), arc.edge, conv)
        net, _ = nets[point.net]
        pi = tuple(net.loaded(capacitance[arc.edge]).pi_model())
        try:
            fitted[point] = (fit(tables[key], point.slew, pi, conv), pi)
        except DriverError as error:
            # a point with no model is a miss of its arc, never a skip
            failed.append({"corner": corner_name, "arc": arc.name, "slew": point.slew, "net": point.net,
                           "probe": "fit", "quantity": "model", "model": None, "direct": None, "pass": False,
                           "reason": str(error)})

    records = list(failed)
    for slew in sorted({point.slew for point in fitted}):
        members = [point for point in fitted if point.slew == slew]
        t_start, t_end = ramp_times(RampPoint("ramp", slew, 0.0), conv)
        t_in_mid = t_start + (t_end - t_start) * conv.input_threshold
        direct_stages, model_parts, receiver_parts, plan = [], [], [], []
        for number, point in enumerate(members):
            arc, (driver, pi) = point.arc, fitted[point]
            net, netlist = nets[point.net]
            pin_cap = capacitance[arc.edge]
            delay, out_slew = tables[(arc.cell, arc.pin, arc.kind, arc.sense, arc.edge)].at(slew, pi[0] + pi[2])
            wire = 3 * max(net.loaded(pin_cap).elmore().values())
            expected = max(delay, 0.0) + 4 * out_slew + wire
            load, probes = _full_load(net, netlist, pin_cap)
            receiving, _ = _full_load(net, netlist)
            states = arc_states(corner_name, arc)
            for index, (levels, in_edge, driving) in enumerate(states):
                # an enabling driver starts as its table does
                release = ((unit, tuple(sorted(driving.items())), TABLE_START) if arc.kind == "three_state_enable"
                           else None)
                name = f"d{number}_{index}"
                direct_stages.append(Stage(name, list(receiving), expected=expected,
                                           probes={sink: node.format(pin=f"p_{name}") for sink, node in probes.items()},
                                           slew=out_slew, driver=arc.cell, in_edge=in_edge, switching=arc.pin,
                                           levels=levels, out_edge=arc.edge, release=release))
            fastest = tables[(arc.cell, arc.pin, arc.kind, arc.sense, arc.edge)].at(slew, driver.ceff)[1]
            model_parts.append((number, point, driver, pi, load, probes, states[0][1], expected, fastest))
            if split:
                receiver_parts.append((number, point, driver, pi, receiving, probes, states[0][1], expected, fastest))
            plan.append((number, point, states))

        # direct runs, stages of like speed sharing a deck; enabling drivers have decks of their own because
        # their pre-phase moves every ramp of a deck
        groups = (deck_groups([stage for stage in direct_stages if stage.release])
                  + deck_groups([stage for stage in direct_stages if not stage.release]))
        jobs = [dict(driver=None, corner_name=corner_name, in_edge=None, slew=slew, stages=group,
                     includes=sorted({str(nets[point.net][1]) for point in members}), cells=(RECEIVER,),
                     steps_per_slew=40)
                for group in groups]
        direct = {}
        for result in run_stages(jobs):
            direct.update(result)

        # the fitted sources into the pi and into the full linear net, in decks without device models
        includes = sorted({str(nets[point.net][1]) for point in members})
        # one small deck a point, so that each runs at its own step; then the same sources into the full net with real
        # receivers, in decks with the device models
        model = run_model_decks(corn, conv, slew, t_start, t_end, t_in_mid, model_parts, includes)
        with_receivers = run_model_decks(corn, conv, slew, t_start, t_end, t_in_mid, receiver_parts, includes,
                                         receivers=True)

        for number, point, states in plan:
            driver, pi = fitted[point]
            # the table is the slowest state at the pin, so the direct run takes the same
            runs = [(index, direct[f"d{number}_{index}__pin"]) for index in range(len(states))]
            index, pin = max(runs, key=lambda run: run[1][0])
            state = "&".join(name if level else f"!{name}" for name, level in states[index][0].items()) or "-"
            entries = [("pin", model[f"pi{number}__pin"], pin)]
            entries += [(sink, model[f"full{number}__{sink}"], direct[f"d{number}_{index}__{sink}"])
                        for sink in sorted(key.split("__")[1] for key in model if key.startswith(f"full{number}__snk"))]
            for probe, modelled, measured in entries:
                received = with_receivers.get(f"full{number}__{probe}") if split and probe != "pin" else None
                if "unsettled" in (modelled, measured, received):
                    raise DriverError(f"{corner_name} {point.arc.name} {point.net} {probe}: a run did not settle")
                for position, (quantity, model_value, direct_value) in enumerate(zip(("delay", "slew"), modelled,
                                                                                     measured)):
                    record = {"corner": corner_name, "arc": point.arc.name, "slew": slew, "net": point.net,
                              "probe": probe, "quantity": quantity, "model": model_value, "direct": direct_value,
                              "state": state, "ceff": driver.ceff, "rd": driver.rd,
                              "pass": not misses(model_value, direct_value)}
                    if received is not None:
                        record["receivers"] = received[position]
                    records.append(record)
    return records


def run_model_decks(corn, conv, slew, t_start, t_end, t_in_mid, parts, includes, receivers=False):
    """One deck a part; a deck that has not settled runs again with a window four times longer, by count."""
    found, pending = {}, {index: 1.0 for index in range(len(parts))}
    for _ in range(RETRIES + 1):
        if not pending:
            break
        decks = {index: model_deck(corn, conv, slew, t_start, t_end, t_in_mid, [parts[index]], includes,
                                   receivers=receivers, scale=scale) for index, scale in pending.items()}
        still = {}
        for (index, (_, keys)), output in zip(decks.items(), simulate_many(list(decks.values()))):
            if any(output[key] == "unsettled" for key in keys):
                still[index] = pending[index] * 4
                continue
            found.update({key: output[key] for key in keys})
        pending = still
    if pending:
        names = [f"{parts[index][1].arc.name} into {parts[index][1].net}" for index in sorted(pending)]
        raise DriverError(f"{corn.name}: model decks never settled after {RETRIES} longer runs: {', '.join(names)}")
    return found


def model_deck(corn, conv, slew, t_start, t_end, t_in_mid, parts, includes, steps_per_slew=MODEL_STEPS_PER_SLEW,
               receivers=False, scale=1.0):
    """The fitted sources of the parts into their pi and their full net, in a linear deck; with receivers, into the
    full net alone, whose load lines then place real receiving cells, with the device models included."""
    vdd = corn.vdd
    # the fitted ramp may start before the input's 50 % point, so the reference ramp moves late enough
    shift = max(0.0, max(-(t_in_mid + driver.t0) for _, _, driver, *_ in parts) + (t_end - t_start))
    sources, body, measures, keys = [], [], [], []
    for edge in ("rise", "fall"):
        v_start, v_end = rail_levels(edge, vdd)
        sources.append(f"vin_{edge} in_{edge} 0 pwl(0 {v_start} {t_start + shift:.6e} {v_start} "
                       f"{t_end + shift:.6e} {v_end})")
    expected, fastest = 0.0, math.inf
    for number, point, driver, pi, load, probes, in_edge, stage_expected, out_slew in parts:
        edge = point.arc.edge
        v_start, v_end = rail_levels(edge, vdd)
        begin = t_in_mid + shift + driver.t0
        # the linear net settles within a few time constants of the whole load behind the source
        settle = 6 * (driver.rd + pi[1]) * (pi[0] + pi[2])
        expected = max(expected, driver.t0 + driver.dt + settle)
        fastest = min(fastest, out_slew)
        kinds = ("full",) if receivers else ("pi", "full")
        for kind, pin in ((kind, f"{kind}{number}") for kind in kinds):
            body.append(f"vth_{pin} th_{pin} 0 pwl(0 {v_start} {begin:.6e} {v_start} "
                        f"{begin + max(driver.dt, 1e-15):.6e} {v_end})")
            body.append(f"rth_{pin} th_{pin} p_{pin} {driver.rd:.6e}")
            if kind == "pi":
                c_near, resistance, c_far = pi
                if resistance > 0 and c_far > 0:
                    body += [f"c1_{pin} p_{pin} 0 {c_near:.6e}", f"r_{pin} p_{pin} far_{pin} {resistance:.6e}",
                             f"c2_{pin} far_{pin} 0 {c_far:.6e}"]
                else:
                    body.append(f"c_{pin} p_{pin} 0 {c_near + c_far:.6e}")
                nodes = {"pin": f"p_{pin}"}
            else:
                body += [line.format(pin=f"p_{pin}") for line in load]
                nodes = {sink: node.format(pin=f"p_{pin}") for sink, node in probes.items()}
            first, second = conv.slew_lower * vdd, conv.slew_upper * vdd
            if edge == "fall":
                first, second = second, first
            for probe, node in nodes.items():
                name = f"{pin}__{probe}"
                measures.append(fill("stage_probe.sp", name=name, node=node, input=f"in_{in_edge}",
                                     v_final=v_end, settle=SETTLE * vdd, v_in_mid=conv.input_threshold * vdd,
                                     v_out_mid=conv.output_threshold * vdd, in_edge=in_edge, out_edge=edge,
                                     v_slew_first=first, v_slew_second=second))
                keys.append(name)
    tstop = t_in_mid + shift + expected * scale
    tmax = fastest / steps_per_slew
    included = "\n".join(f".include {path}" for path in includes)
    if receivers:
        included = (f"{kit.model_header(corn.process)}.include {netlist_path(RECEIVER)}\n.temp {corn.temp}\n"
                    + included)
    text = fill("model.sp", title=f"fitted driver {parts[0][1].arc.name} {parts[0][1].net} at {slew:.4g} s {corn.name}"
                + (" with receivers" if receivers else ""), includes=included, abstol=f"{corn.abstol:.3e}",
                vntol=f"{corn.vntol:.3e}", vdd=vdd, sources="\n".join(sources), stages="\n".join(body),
                tmax=f"{tmax:.4e}", tstop=f"{tstop:.6e}", measures="\n".join(measures))
    return text, keys


def worst(records):
    """The record furthest past its limit, as a share of the limit."""
    if not records:
        raise DriverError("no playback record to judge")
    return max(records, key=lambda record: math.inf if record.get("reason") else
               abs(record["model"] - record["direct"]) / max(LIMIT_PCT / 100 * abs(record["direct"]), LIMIT_S))


def describe(record):
    if record.get("reason"):
        return f"{record['arc']} at {record['slew'] * 1e12:.4g} ps into {record['net']}: no model, {record['reason']}"
    error = 100 * (record["model"] - record["direct"]) / abs(record["direct"])
    return (f"{record['arc']} at {record['slew'] * 1e12:.4g} ps into {record['net']}, {record['probe']} "
            f"{record['quantity']} {error:+.2f} % (model {record['model'] * 1e12:.4g} ps, direct "
            f"{record['direct'] * 1e12:.4g} ps)")


def pending_key(corner_name, arc_name):
    cell, *rest = arc_name.split("/")
    return f"drivers:{kit.cell_name(cell)}/{'/'.join(rest)}/{corner_name}/present"


def sweep_points(corner_name, nets=None):
    """Every arc of every cell in the corner's library, at every held-out slew, into every net, the length-sweep
    trunks included."""
    library = library_path(corner_name)
    try:
        names = [path.stem for path in load_paths(nets)]
    except FileNotFoundError as error:
        raise DriverError(str(error)) from None
    text = library.read_text()
    points = []
    for cell in BUILT_CELLS:
        if f"cell ({kit.cell_name(cell)})" not in text:
            continue
        for arc in library_arcs(library, cell):
            points += [Point(arc, slew, net) for slew in held_out_slews(index_slews(corner_name)) for net in names]
    return points


def result_path(corner_name, nets=None):
    """build/drivers/CORNER.json, in the set's own build folder."""
    return net_set(nets).build / "drivers" / f"{corner_name}.json"


def build_drivers(corner_name, nets=None):
    """The full playback sweep of a corner: every driver fitted and played back, written to
    build/drivers/CORNER.json (result_path) without the arcs that signoff/pending leaves out. An arc that misses
    anywhere and is not left out stops the step, naming its worst point and the row that would leave it out."""
    listed = {arc: reason for (name, arc), reason in left_out().drivers.items() if name == corner_name}
    points, outside = within_range(corner_name, sweep_points(corner_name, nets), nets)
    records = playback(corner_name, points, nets)
    by_arc = {}
    for record in records:
        by_arc.setdefault(record["arc"], []).append(record)
    unlisted = {arc: worst(group) for arc, group in by_arc.items()
                if arc not in listed and not all(record["pass"] for record in group)}
    kept = {arc: group for arc, group in by_arc.items() if arc not in listed}
    parts = split_worst(corner_name, by_arc, points, nets)
    summary = {"corner": corner_name, "held_out_slews": held_out_slews(index_slews(corner_name)),
               "split": parts,
               "beyond_max_capacitance": sorted({f"{point.arc.cell} {point.net}" for point in outside}),
               "left_out": {arc: {"reason": reason, "worst": describe(worst(by_arc[arc])) if arc in by_arc else None}
                            for arc, reason in listed.items()},
               "listed_but_passing": sorted(arc for arc in listed if arc in by_arc
                                            and all(record["pass"] for record in by_arc[arc])),
               "arcs": {arc: {"worst": describe(worst(group)), "records": group} for arc, group in kept.items()}}
    path = result_path(corner_name, nets)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part")
    temporary.write_text(json.dumps(summary, indent=1))
    temporary.replace(path)
    # the summary is written first, so a corner that stops here still shows every arc's figures and parts
    if unlisted:
        raise DriverError(f"arcs miss 5 % or 2 ps in playback and are not left out ({path}):\n" + "\n".join(
            f"  {pending_key(corner_name, arc)}   worst {describe(record)}" for arc, record in unlisted.items()))
    return path, summary


def split_worst(corner_name, by_arc, points, nets=None):
    """Each arc's worst sink figure parted into the driver's share (the model into the full net with real
    receivers, against the direct run) and the receivers' (pin capacitors against real receivers), in percent of
    the direct run."""
    chosen = {}
    for arc, group in by_arc.items():
        sinks = [record for record in group if record["probe"] != "pin" and not record.get("reason")]
        if sinks:
            chosen[arc] = worst(sinks)
    wanted = [point for point in points if any(point.arc.name == arc and point.slew == record["slew"]
                                               and point.net == record["net"] for arc, record in chosen.items())]
    again = playback(corner_name, wanted, nets, split=True) if wanted else []
    parts = {}
    for arc, record in chosen.items():
        match = next(item for item in again if all(item[key] == record[key] for key in
                                                   ("arc", "slew", "net", "probe", "quantity")))
        direct = abs(match["direct"])
        parts[arc] = {"figure": describe(match),
                      "driver_pct": 100 * (match["receivers"] - match["direct"]) / direct,
                      "receiver_pct": 100 * (match["model"] - match["receivers"]) / direct}
    return parts


def net_loads(corner_name, names, nets=None):
    """Total capacitance of each net with the receiving pins at every sink, the larger pin edge."""
    capacitance = pin_capacitance(corner_name, RECEIVER)
    pin = max(capacitance["rise"], capacitance["fall"])
    return {name: net.loaded(pin).total_capacitance
            for name, (net, _) in _nets(corner_name, names, nets).items()}


def within_range(corner_name, points, nets=None):
    """The points whose net the cell may drive (its total load within the cell's max_capacitance), and the
    others: a driver model is fitted to tables that end at max_capacitance, so beyond it there is nothing to
    hold it to."""
    limits = read_max_capacitance(library_path(corner_name))
    loads = net_loads(corner_name, sorted({point.net for point in points}), nets)
    inside = [point for point in points if loads[point.net] <= limits[kit.cell_name(point.arc.cell)]]
    outside = [point for point in points if loads[point.net] > limits[kit.cell_name(point.arc.cell)]]
    return inside, outside
