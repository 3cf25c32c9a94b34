import math
from dataclasses import dataclass, replace

from . import arcs as arcmod
from .deck import (FLOAT_SLEWS, RETRIES, SETTLE, Point, deck_head, edge_pwl, enable_sources, input_crossing, pull_alters,
                   rail_levels, ramp_times, side_sources, time_steps)
from .runner import SimulationError, fill, simulate_many

BETWEEN_PCT = 2.0
BETWEEN_S = 1e-12
DECK_POINTS = 200


@dataclass
class Measured:
    delay: float
    slew: float
    energy: float         # J, internal: less leakage and the load's charge
    tstop: float
    step: float = 0.0     # the run's largest time step, s
    start: str = ""       # enable points: the start of the one kept, see deck.enable_sources
    other: tuple = ()     # enable points: (delay, slew) from the other start


def point_text(view, corn, conv, state, in_edge, point, tstop_scale, unit=None):
    out_edge = arcmod.output_edge(state, in_edge)
    vdd = corn.vdd
    v_start, v_end = rail_levels(in_edge, vdd)
    t_start, t_end = ramp_times(point, conv)
    t_from, t_quiet = 0.0, t_start / 2
    if state.kind == "three_state_enable":
        alters, t_start, t_end = enable_sources(state, in_edge, out_edge, vdd, t_end - t_start, unit, conv,
                                                point.start)
        t_from = t_quiet = t_start - FLOAT_SLEWS * unit[2] / 2
    else:
        alters = [f"alter @v{state.pin.lower()}[pwl] = [ 0 {v_start} {edge_pwl(t_start, t_end, v_start, v_end, conv)} ]"]
        alters += [f"alter @v{name.lower()}[pwl] = [ 0 {vdd if level else 0} 1 {vdd if level else 0} ]"
                   for name, level in state.levels]
        if view.three_state:
            alters += pull_alters()
    t_in_mid = input_crossing(t_start, t_end, conv,
                              conv.input_threshold if in_edge == "rise" else 1 - conv.input_threshold)
    guess_slew = point.slew_guess or corn.r_guess * (point.load + 5e-15) * math.log(4)
    guess_delay = max(point.delay_guess, 0.0) or guess_slew
    tstop = t_from + (max(t_end, t_in_mid + guess_delay) + 4 * guess_slew + 2e-12 - t_from) * tstop_scale
    tmax, steps = time_steps(t_start, t_end, tstop, point.slew_guess)
    first, second = conv.slew_lower * vdd, conv.slew_upper * vdd
    if out_edge == "fall":
        first, second = second, first
    in_first, in_second = conv.slew_lower * vdd, conv.slew_upper * vdd
    if in_edge == "fall":
        in_first, in_second = in_second, in_first
    return fill(
        "arc_point.sp", key=point.key, load=f"{point.load:.6e}", alters="\n".join(alters),
        steps=" ".join(f"{time:.9e} 0" for time in steps), tmax=f"{tmax:.4e}", tstop=f"{tstop:.6e}",
        output=view.output.lower(), pin=state.pin.lower(), v_final=rail_levels(out_edge, vdd)[1],
        settle=SETTLE * vdd, v_in_mid=conv.input_threshold * vdd, v_out_mid=conv.output_threshold * vdd,
        in_edge=in_edge, out_edge=out_edge, v_slew_first=first, v_slew_second=second,
        v_in_first=in_first, v_in_second=in_second, t_quiet=f"{t_quiet:.6e}", t_from=f"{t_from:.6e}" if t_from else "0",
        t_start=f"{t_start:.6e}",
    ), (t_from, t_start, t_end, t_in_mid, tstop, tmax)


def measure_arc_points(view, corn, conv, jobs, section=None, seed=None, simulate=simulate_many, unit=None):
    """jobs: (state, input edge, [Point]); the side states of a cell share its decks and are switched by alter,
    so a deck pays one model parse; unsettled points run again longer. unit: the pre-phase of the enable points
    (release_unit)."""
    if unit is None and any(state.kind == "three_state_enable" for state, _, _ in jobs):
        raise ValueError(f"{view.name}: enable points need the corner's float time")
    pending = {index: (state, in_edge, list(points), 1.0) for index, (state, in_edge, points) in enumerate(jobs)}
    results = [dict() for _ in jobs]
    for _ in range(RETRIES + 1):
        if not pending:
            break
        decks, plans = [], []
        texts, times, owners = [], {}, {}
        for index, (state, in_edge, points, scale) in pending.items():
            for point in points:
                key = f"j{index}_{point.key}"
                text, times[key] = point_text(view, corn, conv, state, in_edge, replace(point, key=key), scale, unit)
                texts.append((key, text))
                owners[key] = (index, point)
        sources = [f"v{name.lower()} {name.lower()} 0 pwl(0 0 1 0)" for name in view.inputs]
        if view.three_state:
            # a conductance to either rail, set by its control voltage, holds a released output for enable points
            output = view.output.lower()
            sources += ["vpull_low pull_low 0 pwl(0 0 1 0)", "vpull_high pull_high 0 pwl(0 0 1 0)",
                        f"bpull {output} 0 i=v(pull_low)*v({output})+v(pull_high)*(v({output})-{corn.vdd:g})"]
        sources = "\n".join(sources)

        # a long step is dealt out over several decks, so its last deck does not leave a core idle
        parts = math.ceil(len(texts) / DECK_POINTS)
        for part in range(parts):
            share = texts[part::parts]
            title = f"{view.name} {len(pending)} arc states {corn.name} part {part + 1} of {parts}"
            head = deck_head(view, corn, title, "arc.sp", section=section, seed=seed, sources=sources,
                             points="\n".join(text for _, text in share))
            decks.append((fill("arc.sp", **head), [key for key, _ in share]))
            plans.append((title, times, {key: owners[key] for key, _ in share}))
        still = {}
        for output, (title, times, owners) in zip(simulate(decks), plans):
            for key, (index, point) in owners.items():
                state, in_edge, _, scale = pending[index]
                values = output[key]
                if values == "unsettled":
                    still.setdefault(index, (state, in_edge, [], scale * 4))[2].append(point)
                    continue
                try:
                    results[index][point.key] = measured(point, values, times[key], corn, conv,
                                                         arcmod.output_edge(state, in_edge), state.kind)
                except SimulationError as error:
                    raise SimulationError(f"deck '{title}': {error}") from None
        pending = still
    if pending:
        names = [f"{jobs[index][0].pin}/{jobs[index][1]}" for index in pending]
        raise SimulationError(f"{view.name} at {corn.name}: output never settled after {RETRIES} longer runs: {names}")
    return results


def measured(point, values, times, corn, conv, out_edge, kind="combinational"):
    if len(values) != 7:
        raise SimulationError(f"point {point.key}: expected seven results, got {values}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise SimulationError(f"point {point.key}: a result is not a finite number: {values}")
    delay, slew, in_slew, charge, i_start, i_end, out_start = values
    if not slew > 0:
        raise SimulationError(f"point {point.key}: output slew {slew:.4e} s is not positive")
    t_from, t_start, t_end, t_in_mid, tstop, tmax = times
    asked = point.slew * conv.slew_derate
    if abs(in_slew - asked) > 0.005 * asked + 0.1e-12:
        raise SimulationError(f"point {point.key}: input ramp measured {in_slew:.4e} s, asked {asked:.4e} s")
    vdd = corn.vdd
    # a floating output may have moved while its data inputs changed, but must not have crossed the threshold
    rail = rail_levels(out_edge, vdd)[0]
    moved = abs(out_start - rail)
    limit = conv.output_threshold * vdd if kind == "three_state_enable" else SETTLE * vdd
    if moved >= limit:
        raise SimulationError(f"point {point.key}: output {moved:.4g} V off its start level at the input edge")
    supplied = -vdd * charge
    leakage = -vdd * (i_start * (t_in_mid - t_from) + i_end * (tstop - t_in_mid))
    load_charge = point.load * vdd * vdd if out_edge == "rise" else 0.0
    return Measured(delay=delay, slew=slew / conv.slew_derate, energy=supplied - leakage - load_charge, tstop=tstop,
                    step=tmax, start=point.start if kind == "three_state_enable" else "")


def misses(table_value, true_value):
    """A value between grid points misses when it is off by more than 2 % and more than 1 ps. A value that is not
    a number misses too."""
    return not abs(table_value - true_value) <= max(BETWEEN_PCT / 100 * abs(true_value), BETWEEN_S)


LOAD_STEPS = 8


def load_for_slew(slews_at, target, name, first=(10e-15, 100e-15)):
    """Secant search, in load, for the output slew that equals the target within 1 %."""
    loads = list(first)
    values = slews_at(loads)
    for _ in range(LOAD_STEPS):
        (low, high), (s_low, s_high) = loads[-2:], values[-2:]
        if abs(s_high - target) <= 0.01 * target:
            return high
        slope = (s_high - s_low) / (high - low)
        if slope <= 0:
            raise SimulationError(f"{name}: output slew does not grow with load")
        following = high + (target - s_high) / slope
        following = float(f"{min(max(following, high / 4), high * 8):.4e}")
        loads.append(following)
        values.append(slews_at([following])[0])
    raise SimulationError(f"{name}: no load found for the maximum transition in {LOAD_STEPS} steps")


def disable_tables(view, corn, conv, arcs, slews, simulate=simulate_many, section=None, seed=None):
    """Disable delay: input threshold to the output driver's holding current falling to half."""
    arcs = [arc for arc in arcs if arc.kind == "three_state_disable"]
    if not arcs:
        return {}
    decks, plan = [], []
    for arc in arcs:
        for state in arc.states:
            in_edge, out_edge = state.edges[0]
            driven = 0.0 if out_edge == "rise" else corn.vdd
            v_start, v_end = rail_levels(in_edge, corn.vdd)
            points = []
            for number, slew in enumerate(slews):
                point = Point(f"d{number}", slew, 0.0)
                t_start, t_end = ramp_times(point, conv)
                tstop = t_end + (t_end - t_start) + 40 * corn.r_guess * 2e-15
                points.append(fill("disable_point.sp", key=point.key, v_start=v_start,
                                   edge=edge_pwl(t_start, t_end, v_start, v_end, conv), tstop=f"{tstop:.6e}",
                                   tmax=f"{max((t_end - t_start) / 50, tstop / 1000):.4e}",
                                   t_quiet=f"{t_start / 2:.6e}", pin=state.pin.lower(),
                                   v_in_mid=conv.input_threshold * corn.vdd, in_edge=in_edge))
            title = f"{view.name} {state.pin} disable {state.when()} {corn.name}"
            # the output is held 10 % inside its driven rail, so the driver's current shows when it lets go
            head = deck_head(view, corn, title, "disable.sp", section=section, seed=seed, pin=state.pin.lower(),
                             v_start=v_start, v_end=v_end, sides=side_sources(state, corn.vdd),
                             v_hold=abs(driven - 0.1 * corn.vdd), points="\n".join(points))
            decks.append((fill("disable.sp", **head), [f"d{number}" for number in range(len(slews))]))
            plan.append((arc, out_edge, title))
    tables = {}
    for (arc, out_edge, title), output in zip(plan, simulate(decks)):
        delays = [output[f"d{number}"][0] for number in range(len(slews))]
        if not all(math.isfinite(delay) for delay in delays):
            raise SimulationError(f"deck '{title}': disable delays not finite: {delays}")
        key = (arc.pin, arc.kind, arc.sense, out_edge)
        tables[key] = [max(old, new) for old, new in zip(tables[key], delays)] if key in tables else delays
    return tables
