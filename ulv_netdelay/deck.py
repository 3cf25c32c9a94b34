import os
from dataclasses import dataclass
from pathlib import Path

from . import kit

SETTLE = 0.01          # share of the supply that counts as settled
RETRIES = 4            # longer stop times for a point that has not settled


def netlist_path(cell):
    folder = Path(os.environ.get("ULV_CELL_NETLISTS", "tests/cases/cells"))
    path = (folder / f"{kit.cell_name(cell)}.spice").resolve()
    if not path.is_file():
        raise FileNotFoundError(f"cell netlist missing: {path}")
    return path


def port_node(port):
    return {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}.get(port, port.lower())


def rail_levels(edge, vdd):
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


@dataclass
class Point:
    key: str
    slew: float           # library slew (the 20 % to 80 % time over the derate), s
    load: float           # F
    delay_guess: float = 0.0
    slew_guess: float = 0.0


def ramp_times(point, conv):
    full = point.slew * conv.slew_derate / (conv.slew_upper - conv.slew_lower)
    start = max(0.1 * full, 5e-12)
    return start, start + full


STEPS_PER_SLEW = 20
RAMP_BREAKS = 8


def time_steps(t_start, t_end, tstop, slew_guess):
    """Largest time step, and the breakpoints that refine an input ramp much shorter than the output edge.

    The step is a twentieth of the expected output slew, and of the input ramp where that is shorter. A fast
    ramp into a large load would then take the ramp's fine step for the whole output edge, so the step follows
    the output alone and breakpoints across the ramp keep it fine there: ngspice cuts its step to a tenth of
    the gap at each breakpoint and doubles it from there, which gives steps of at most a twentieth of the ramp."""
    ramp = t_end - t_start
    if not slew_guess:
        return (tstop - t_start) / 400, []
    if ramp >= slew_guess / 2:
        return min(slew_guess, ramp) / STEPS_PER_SLEW, []
    return slew_guess / STEPS_PER_SLEW, [t_start + ramp * number / RAMP_BREAKS for number in range(1, RAMP_BREAKS)]


PULL_S = 1e-3          # conductance that holds a released output at its rail, siemens
FLOAT_SLEWS = 4        # the float from the pull's release to the enabling edge, in the index's first slew


def pwl(corners):
    return " ".join(f"{time:.6e} {value:g}" for time, value in corners)


def pull_alters(on=None):
    """Pull controls of a three-state output: both off, or one side ("low" or "high") with its corners."""
    alters = {"low": "0 0 1 0", "high": "0 0 1 0"}
    if on:
        side, corners = on
        alters[side] = pwl(corners)
    return [f"alter @vpull_{side}[pwl] = [ {text} ]" for side, text in alters.items()]


def release_times(unit):
    """Times of the pre-phase before an enabling edge, from the settling wait, the fast ramp and the index's first
    slew: the disabling ramp, the pull switched on, the data inputs moved, the pull switched off, and the start of
    the enabling ramp."""
    settle, fast, first_slew = unit
    pull_off = 4 * fast + 3 * settle / 2
    return {"off": fast, "pull_on": 2 * fast + settle / 4, "data": 3 * fast + settle / 2, "pull_off": pull_off,
            "start": pull_off + fast + FLOAT_SLEWS * first_slew}


def release_unit(max_transition, first_slew, conv):
    """Times of the enable points' pre-phase: the settling wait (the corner's maximum transition), the ramp of
    the index's first slew, and that slew."""
    start, end = ramp_times(Point("fast", first_slew, 0.0), conv)
    return max_transition, end - start, first_slew


def release_waveforms(levels, driving, in_edge, out_edge, vdd, unit, ramp):
    """The sources of an enabling edge that starts from the state a disable leaves, as pwl corners. The cell drives
    the output to the opposite level (the data inputs at driving), the control pin disables it, a pull holds it at
    that rail while the data inputs move to levels, the pull lets go, and after a short float the control pin
    enables it again with the measured ramp. Returns the control's corners, each data input's corners, the pull's
    side and corners, and the start and end of the measured ramp."""
    fast = unit[1]
    times = release_times(unit)
    on_level, off_level = rail_levels(in_edge, vdd)[1], rail_levels(in_edge, vdd)[0]
    start, end = times["start"], times["start"] + ramp
    control = [(0, on_level), (times["off"], on_level), (times["off"] + fast, off_level), (start, off_level),
               (end, on_level)]
    data = {}
    for name, level in levels.items():
        first = vdd if driving[name] else 0
        data[name] = [(0, first), (times["data"], first), (times["data"] + fast, vdd if level else 0)]
    pull = [(0, 0), (times["pull_on"], 0), (times["pull_on"] + fast, PULL_S), (times["pull_off"], PULL_S),
            (times["pull_off"] + fast, 0), (end + 1, 0)]
    return control, data, ("low" if out_edge == "rise" else "high", pull), start, end


def enable_sources(state, in_edge, out_edge, vdd, ramp, unit):
    """Alters of an enable point's sources, and the start and end of its measured ramp."""
    control, data, pull, start, end = release_waveforms(dict(state.levels), dict(state.driving), in_edge, out_edge,
                                                        vdd, unit, ramp)
    alters = [f"alter @v{state.pin.lower()}[pwl] = [ {pwl(control)} ]"]
    alters += [f"alter @v{name.lower()}[pwl] = [ {pwl(corners)} ]" for name, corners in data.items()]
    return alters + pull_alters(pull), start, end


def side_sources(state, vdd):
    return "\n".join(f"v{name.lower()} {name.lower()} 0 {vdd if level else 0}" for name, level in state.levels)


def deck_head(view, corn, title, template, section=None, seed=None, **extra):
    section = section or corn.process
    if section.endswith("_mm") and seed is None:
        raise ValueError(f"section {section} draws mismatch and needs a fixed seed")
    return dict(
        title=title, header=kit.model_header(section) + (f".option seed={seed}\n" if seed is not None else ""),
        netlist=netlist_path(view.name),
        temp=corn.temp, abstol=f"{corn.abstol:.3e}", vntol=f"{corn.vntol:.3e}", vdd=corn.vdd,
        ports=" ".join(port_node(port) for port in view.ports), cell=view.name, output=view.output.lower(),
        **extra,
    )
