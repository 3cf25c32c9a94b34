import functools
import itertools
import json
import math
import os
import pickle
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import arcs as arcmod
from . import kit
from .runner import SimulationError, build_dir, fill, simulate_many, write_atomic
from .table import geometric, lookup, midpoint

CELLS = ("inv_2", "nand3_1", "a222oi_1", "mux2i_2", "ebufn_4", "buf_8")
BUILT_CELLS = CELLS
GRID_POINTS = 7
SETTLE = 0.01          # share of the supply that counts as settled
RETRIES = 4            # longer stop times for a point that has not settled
REFINE_ROUNDS = 3
BETWEEN_PCT = 2.0
BETWEEN_S = 1e-12
FIRST_LOAD = 0.5e-15


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    abstol: float
    r_guess: float        # ohm, only seeds the first stop time; unsettled points are run longer

    @property
    def vntol(self):
        return 1e-6 * self.vdd


KIT_CORNERS = {"tt_025C_1v80": ("tt", 1.80, 25.0), "ss_n40C_1v28": ("ss", 1.28, -40.0)}
ABSTOL_MAX = 1e-12
ABSTOL_SHARE = 1e-5     # of the smallest on current of the cells' devices


def derived_corners():
    """Near-threshold and subthreshold corners from build/supplies.json, written by the supplies step."""
    path = build_dir() / "supplies.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: run ulv-netdelay supplies first")
    report = json.loads(path.read_text())
    return {report["corners"][name]: ("tt", report["supplies"][name], 25.0) for name in ("near", "sub")}


def corner_names():
    names = list(KIT_CORNERS)
    if (build_dir() / "supplies.json").is_file():
        names += list(derived_corners())
    return names


@functools.lru_cache(maxsize=None)
def corner(name):
    from .devices import on_currents

    table = dict(KIT_CORNERS)
    if name not in table:
        table.update(derived_corners())
    if name not in table:
        raise KeyError(f"unknown corner {name}; known: {' '.join(table)}")
    process, vdd, temp = table[name]
    currents = on_currents(vdd, process, temp)
    weakest = min(currents["nfet_01v8"], currents["pfet_01v8_hvt"])
    return Corner(name, process, vdd, temp, min(ABSTOL_MAX, ABSTOL_SHARE * weakest), 1.5 * vdd / weakest)


def netlist_path(cell):
    folder = Path(os.environ.get("ULV_CELL_NETLISTS", "tests/cases/cells"))
    path = (folder / f"{kit.cell_name(cell)}.spice").resolve()
    if not path.is_file():
        raise FileNotFoundError(f"cell netlist missing: {path}")
    return path


def _node(port):
    return {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}.get(port, port.lower())


def _levels(edge, vdd):
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


@dataclass
class Point:
    key: str
    slew: float           # library slew (the 20 % to 80 % time over the derate), s
    load: float           # F
    delay_guess: float = 0.0
    slew_guess: float = 0.0


@dataclass
class Measured:
    delay: float
    slew: float
    energy: float         # J, internal: less leakage and the load's charge
    tstop: float


def _ramp(point, conv):
    full = point.slew * conv.slew_derate / (conv.slew_upper - conv.slew_lower)
    start = max(0.1 * full, 5e-12)
    return start, start + full


STEPS_PER_SLEW = 20
RAMP_BREAKS = 8
DECK_POINTS = 200


def _time_steps(t_start, t_end, tstop, slew_guess):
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


def _pull_alters(on=None):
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
    start, end = _ramp(Point("fast", first_slew, 0.0), conv)
    return max_transition, end - start, first_slew


def release_waveforms(levels, driving, in_edge, out_edge, vdd, unit, ramp):
    """The sources of an enabling edge that starts from the state a disable leaves, as pwl corners. The cell drives
    the output to the opposite level (the data inputs at driving), the control pin disables it, a pull holds it at
    that rail while the data inputs move to levels, the pull lets go, and after a short float the control pin
    enables it again with the measured ramp. Returns the control's corners, each data input's corners, the pull's
    side and corners, and the start and end of the measured ramp."""
    fast = unit[1]
    times = release_times(unit)
    on_level, off_level = _levels(in_edge, vdd)[1], _levels(in_edge, vdd)[0]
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


def _enable_sources(state, in_edge, out_edge, vdd, ramp, unit):
    """Alters of an enable point's sources, and the start and end of its measured ramp."""
    control, data, pull, start, end = release_waveforms(dict(state.levels), dict(state.driving), in_edge, out_edge,
                                                        vdd, unit, ramp)
    alters = [f"alter @v{state.pin.lower()}[pwl] = [ {pwl(control)} ]"]
    alters += [f"alter @v{name.lower()}[pwl] = [ {pwl(corners)} ]" for name, corners in data.items()]
    return alters + _pull_alters(pull), start, end


def _point_text(view, corn, conv, state, in_edge, point, tstop_scale, unit=None):
    out_edge = arcmod.output_edge(state, in_edge)
    vdd = corn.vdd
    v_start, v_end = _levels(in_edge, vdd)
    t_start, t_end = _ramp(point, conv)
    t_from, t_quiet = 0.0, t_start / 2
    if state.kind == "three_state_enable":
        alters, t_start, t_end = _enable_sources(state, in_edge, out_edge, vdd, t_end - t_start, unit)
        t_from = t_quiet = t_start - FLOAT_SLEWS * unit[2] / 2
    else:
        alters = [f"alter @v{state.pin.lower()}[pwl] = [ 0 {v_start} {t_start:.6e} {v_start} {t_end:.6e} {v_end} ]"]
        alters += [f"alter @v{name.lower()}[pwl] = [ 0 {vdd if level else 0} 1 {vdd if level else 0} ]"
                   for name, level in state.levels]
        if view.three_state:
            alters += _pull_alters()
    t_in_mid = t_start + (t_end - t_start) * conv.input_threshold
    guess_slew = point.slew_guess or corn.r_guess * (point.load + 5e-15) * math.log(4)
    guess_delay = max(point.delay_guess, 0.0) or guess_slew
    tstop = t_from + (max(t_end, t_in_mid + guess_delay) + 4 * guess_slew + 2e-12 - t_from) * tstop_scale
    tmax, steps = _time_steps(t_start, t_end, tstop, point.slew_guess)
    first, second = conv.slew_lower * vdd, conv.slew_upper * vdd
    if out_edge == "fall":
        first, second = second, first
    in_first, in_second = conv.slew_lower * vdd, conv.slew_upper * vdd
    if in_edge == "fall":
        in_first, in_second = in_second, in_first
    return fill(
        "arc_point.sp", key=point.key, load=f"{point.load:.6e}", alters="\n".join(alters),
        steps=" ".join(f"{time:.9e} 0" for time in steps), tmax=f"{tmax:.4e}", tstop=f"{tstop:.6e}",
        output=view.output.lower(), pin=state.pin.lower(), v_final=_levels(out_edge, vdd)[1],
        settle=SETTLE * vdd, v_in_mid=conv.input_threshold * vdd, v_out_mid=conv.output_threshold * vdd,
        in_edge=in_edge, out_edge=out_edge, v_slew_first=first, v_slew_second=second,
        v_in_first=in_first, v_in_second=in_second, t_quiet=f"{t_quiet:.6e}", t_from=f"{t_from:.6e}" if t_from else "0",
        t_start=f"{t_start:.6e}",
    ), (t_from, t_start, t_end, t_in_mid, tstop)


def _sides(state, vdd):
    return "\n".join(f"v{name.lower()} {name.lower()} 0 {vdd if level else 0}" for name, level in state.levels)


def _deck_head(view, corn, title, template, section=None, seed=None, **extra):
    section = section or corn.process
    if section.endswith("_mm") and seed is None:
        raise ValueError(f"section {section} draws mismatch and needs a fixed seed")
    return dict(
        title=title, header=kit.model_header(section) + (f".option seed={seed}\n" if seed is not None else ""),
        netlist=netlist_path(view.name),
        temp=corn.temp, abstol=f"{corn.abstol:.3e}", vntol=f"{corn.vntol:.3e}", vdd=corn.vdd,
        ports=" ".join(_node(port) for port in view.ports), cell=view.name, output=view.output.lower(),
        **extra,
    )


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
                text, times[key] = _point_text(view, corn, conv, state, in_edge, replace(point, key=key), scale, unit)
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
            head = _deck_head(view, corn, title, "arc.sp", section=section, seed=seed, sources=sources,
                              points="\n".join(text for _, text in share))
            decks.append((fill("arc.sp", **head), [key for key, _ in share]))
            plans.append((times, {key: owners[key] for key, _ in share}))
        still = {}
        for output, (times, owners) in zip(simulate(decks), plans):
            for key, (index, point) in owners.items():
                state, in_edge, _, scale = pending[index]
                values = output[key]
                if values == "unsettled":
                    still.setdefault(index, (state, in_edge, [], scale * 4))[2].append(point)
                    continue
                results[index][point.key] = _measured(point, values, times[key], corn, conv,
                                                      arcmod.output_edge(state, in_edge), state.kind)
        pending = still
    if pending:
        names = [f"{jobs[index][0].pin}/{jobs[index][1]}" for index in pending]
        raise SimulationError(f"{view.name} at {corn.name}: output never settled after {RETRIES} longer runs: {names}")
    return results


def _measured(point, values, times, corn, conv, out_edge, kind="combinational"):
    if len(values) != 7:
        raise SimulationError(f"point {point.key}: expected seven results, got {values}")
    delay, slew, in_slew, charge, i_start, i_end, out_start = values
    t_from, t_start, t_end, t_in_mid, tstop = times
    asked = point.slew * conv.slew_derate
    if abs(in_slew - asked) > 0.005 * asked + 0.1e-12:
        raise SimulationError(f"point {point.key}: input ramp measured {in_slew:.4e} s, asked {asked:.4e} s")
    vdd = corn.vdd
    # a floating output may have moved while its data inputs changed, but must not have crossed the threshold
    rail = _levels(out_edge, vdd)[0]
    moved = abs(out_start - rail)
    limit = conv.output_threshold * vdd if kind == "three_state_enable" else SETTLE * vdd
    if moved >= limit:
        raise SimulationError(f"point {point.key}: output {moved:.4g} V off its start level at the input edge")
    supplied = -vdd * charge
    leakage = -vdd * (i_start * (t_in_mid - t_from) + i_end * (tstop - t_in_mid))
    load_charge = point.load * vdd * vdd if out_edge == "rise" else 0.0
    return Measured(delay=delay, slew=slew / conv.slew_derate, energy=supplied - leakage - load_charge, tstop=tstop)


def misses(table_value, true_value):
    """A value between grid points misses when it is off by more than 2 % and more than 1 ps."""
    return abs(table_value - true_value) > max(BETWEEN_PCT / 100 * abs(true_value), BETWEEN_S)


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


def output_edges():
    return ("rise", "fall")


@dataclass
class CellResult:
    view: kit.CellView
    slews: list
    loads: list
    tables: dict = field(default_factory=dict)       # (pin, out_edge) -> {"delay": [[]], "slew": [[]], "energy": [[]], "state": [[]]}
    disable: dict = field(default_factory=dict)      # (pin, sense, out_edge) -> delay a slew
    output_capacitance: dict = field(default_factory=dict)  # side state -> F, driver disabled
    capacitance: dict = field(default_factory=dict)  # pin -> {"rise": F, "fall": F}
    capacitance_state: dict = field(default_factory=dict)  # pin -> {"rise": when, "fall": when}, the largest
    leakage: list = field(default_factory=list)      # (when, W)
    max_capacitance: float = 0.0
    screened: dict = field(default_factory=dict)
    screening: dict = field(default_factory=dict)    # arc key -> {side state: delays at the five points}
    between: list = field(default_factory=list)      # (arc key, quantity, slew, load, table, ngspice, miss)
    points_run: int = 0
    ngspice_s: float = 0.0                           # CPU of the decks run afresh, cache hits excluded
    inputs: str = ""                                 # digest of what made it, see inputs_digest


# the code that turns decks into tables; an edit to any of them makes the stored results stale
MAKERS = ("characterise.py", "arcs.py", "table.py")


def inputs_digest(cell, corner_name, section=None):
    """Digest of what a stored cell result is made from: the cell's netlist, the kit's model section, the ngspice
    version, the deck templates and the code that measures them."""
    import hashlib

    from .cache import ngspice_version
    from .runner import DECKS

    digest = hashlib.sha256()
    digest.update(netlist_path(cell).read_bytes())
    digest.update(kit.model_header(section or corner(corner_name).process).encode())
    digest.update(ngspice_version().encode())
    package = Path(__file__).parent
    for path in sorted(DECKS.glob("*.sp")) + [package / name for name in MAKERS]:
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def load_stored(corner_name, cell):
    """A stored cell result, refused when it cannot be read or was made from other inputs than today's."""
    path = _stored(corner_name, cell)
    try:
        result = pickle.loads(path.read_bytes())
        if not isinstance(result, CellResult):
            raise TypeError("not a stored cell result")
    except Exception as error:
        raise ValueError(f"stored result of {cell} at {corner_name} unreadable ({path}: {error}); run characterise "
                         f"--corner {corner_name} {cell} again") from None
    if result.inputs != inputs_digest(cell, corner_name):
        raise ValueError(f"stored result of {cell} at {corner_name} was made from other inputs (its netlist, the "
                         f"kit's models, ngspice or the characterisation code changed since); run characterise "
                         f"--corner {corner_name} {cell} again")
    return result


def _key(prefix, slew, load):
    return f"{prefix}_{slew:.6e}_{load:.6e}".replace("+", "").replace(".", "p")


class Characteriser:
    def __init__(self, cell, corner_name, slews, max_transition, section=None, seed=None):
        self.section, self.seed = section, seed
        self.view = kit.cell_view(cell)
        self.corner = corner(corner_name)
        self.conv = kit.conventions()
        self.slews = list(slews)
        self.max_transition = max_transition
        self.arcs = arcmod.cell_arcs(self.view)
        self.store = {}      # (state, in_edge) -> {(slew, load): Measured}
        self.screening = {}  # arc key -> {side state: delays at the five screening points}
        self.points_run = 0
        self.ngspice_s = 0.0
        self.capacitance_state = {}

    def simulate(self, decks):
        outputs = simulate_many(decks)
        self.ngspice_s += sum(output["_stats"]["cpu"] for output in outputs if output["_stats"].get("fresh"))
        return outputs

    def jobs_for(self, states_edges, grid, estimate=None):
        jobs = []
        for state, in_edge in states_edges:
            known = self.store.setdefault((state, in_edge), {})
            points = []
            for slew, load in dict.fromkeys(grid):
                if (slew, load) in known:
                    continue
                point = Point(_key("p", slew, load), slew, load)
                if estimate:
                    point.delay_guess, point.slew_guess = estimate(state, in_edge, slew, load)
                points.append(point)
            if points:
                jobs.append((state, in_edge, points))
        return jobs

    def run(self, states_edges, grid, estimate=None):
        jobs = self.jobs_for(states_edges, grid, estimate)
        results = measure_arc_points(self.view, self.corner, self.conv, jobs, self.section, self.seed, self.simulate,
                                     self.float_unit())
        for (state, in_edge, points), measured in zip(jobs, results):
            for point in points:
                self.store[(state, in_edge)][(point.slew, point.load)] = measured[point.key]
                self.points_run += 1

    def float_unit(self):
        if self.max_transition <= 0 or not self.slews:
            return None
        return release_unit(self.max_transition, self.slews[0], self.conv)

    def all_states_edges(self):
        """Every state and input edge whose output moves between rails."""
        return [(state, in_edge) for arc in self.arcs if arc.kind != "three_state_disable"
                for state in arc.states for in_edge, _ in state.edges]

    def max_capacitance(self):
        """Load at which the slowest output edge reaches the maximum transition, at the middle slew."""
        slew = self.slews[len(self.slews) // 2]
        candidates = self.all_states_edges()

        def slowest_slews(loads):
            self.run(candidates, [(slew, load) for load in loads])
            return [max(self.store[se][(slew, load)].slew for se in candidates) for load in loads]

        return load_for_slew(slowest_slews, self.max_transition, self.view.name)

    def screen(self, loads):
        """Every state at the four grid corners and the centre; keep those slowest anywhere."""
        slews = self.slews
        points = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
                  (slews[len(slews) // 2], loads[len(loads) // 2])]
        self.run(self.all_states_edges(), points)
        kept = {}
        for arc in self.arcs:
            if arc.kind == "three_state_disable":
                continue
            for out_edge in output_edges():
                candidates = [(state, arcmod.input_edge(state, out_edge)) for state in arc.states
                              if arcmod.input_edge(state, out_edge)]
                if not candidates:
                    continue
                chosen = set()
                for point in points:
                    best, _ = arcmod.slowest((se, self.store[se][point].delay) for se in candidates)
                    chosen.add(best)
                key = (arc.pin, arc.kind, arc.sense, out_edge)
                kept[key] = [se for se in candidates if se in chosen]
                self.screening["/".join(key)] = {se[0].when() or "-": [self.store[se][point].delay for point in points]
                                                 for se in candidates}
        return kept, points

    def estimate(self, corners):
        def guess(state, in_edge, slew, load):
            known = self.store[(state, in_edge)]
            xs = [corners[0][0], corners[2][0]]
            ys = [corners[0][1], corners[1][1]]
            delay = [[known[(x, y)].delay for y in ys] for x in xs]
            out = [[known[(x, y)].slew for y in ys] for x in xs]
            return lookup(xs, ys, delay, slew, load), max(lookup(xs, ys, out, slew, load), 1e-12)
        return guess

    def tables(self, kept, slews, loads):
        tables = {}
        for key, candidates in kept.items():
            delay, slew, energy, chosen = [], [], [], []
            for x in slews:
                rows = ([], [], [], [])
                for y in loads:
                    best, _ = arcmod.slowest((se, self.store[se][(x, y)].delay) for se in candidates)
                    measured = self.store[best][(x, y)]
                    rows[0].append(measured.delay)
                    rows[1].append(measured.slew)
                    rows[2].append(measured.energy)
                    rows[3].append(best[0].when())
                delay.append(rows[0])
                slew.append(rows[1])
                energy.append(rows[2])
                chosen.append(rows[3])
            tables[key] = {"delay": delay, "slew": slew, "energy": energy, "state": chosen}
        return tables

    def compare(self, kept, tables, slews, loads, point):
        """Table lookup against the slowest state simulated at a point off the grid."""
        x, y = point
        records = []
        for key, candidates in kept.items():
            best, _ = arcmod.slowest((se, self.store[se][(x, y)].delay) for se in candidates)
            measured = self.store[best][(x, y)]
            for kind in ("delay", "slew"):
                table_value = lookup(slews, loads, tables[key][kind], x, y)
                true_value = getattr(measured, kind)
                miss = misses(table_value, true_value)
                records.append(("/".join(key), kind, x, y, table_value, true_value, miss))
        return records

    def characterise(self):
        result = CellResult(self.view, [], [])
        max_load = self.max_capacitance()
        loads = geometric(FIRST_LOAD, max_load, GRID_POINTS)
        slews = list(self.slews)
        kept, corners = self.screen(loads)
        result.screened = {"/".join(key): [se[0].when() or "-" for se in states] for key, states in kept.items()}
        result.screening = self.screening
        estimate = self.estimate(corners)
        needed = sorted({se for states in kept.values() for se in states}, key=lambda se: (se[0].pin, se[0].levels, se[1]))

        checked = {}
        rounds = 0
        while True:
            self.run(needed, list(itertools.product(slews, loads)), estimate)
            tables = self.tables(kept, slews, loads)
            cells = [(i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)
                     if (slews[i], slews[i + 1], loads[j], loads[j + 1]) not in checked]
            if not cells:
                break
            centres = {(i, j): (midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1])) for i, j in cells}
            self.run(needed, list(centres.values()), estimate)
            missed = []
            for (i, j), point in centres.items():
                records = self.compare(kept, tables, slews, loads, point)
                checked[(slews[i], slews[i + 1], loads[j], loads[j + 1])] = records
                if any(record[-1] for record in records):
                    missed.append((i, j))
            if not missed or rounds == REFINE_ROUNDS:
                break
            rounds += 1

            # the edge midpoints of a missed cell tell which axis bends
            edges = {}
            for i, j in missed:
                x, y = centres[(i, j)]
                edges[(i, j)] = ([(x, loads[j]), (x, loads[j + 1])], [(slews[i], y), (slews[i + 1], y)])
            self.run(needed, [point for pair in edges.values() for side in pair for point in side], estimate)
            add_slews, add_loads = set(), set()
            for (i, j), (along_slew, along_load) in edges.items():
                x, y = centres[(i, j)]
                slew_bends = any(record[-1] for point in along_slew
                                 for record in self.compare(kept, tables, slews, loads, point))
                load_bends = any(record[-1] for point in along_load
                                 for record in self.compare(kept, tables, slews, loads, point))
                if slew_bends or not load_bends:
                    add_slews.add(x)
                if load_bends or not slew_bends:
                    add_loads.add(y)
            slews = sorted(set(slews) | add_slews)
            loads = sorted(set(loads) | add_loads)

        cells = {(slews[i], slews[i + 1], loads[j], loads[j + 1])
                 for i in range(len(slews) - 1) for j in range(len(loads) - 1)}
        result.between = [record for bounds, records in checked.items() if bounds in cells for record in records]
        result.slews, result.loads = slews, loads
        result.tables = self.tables(kept, slews, loads)
        result.disable = self.disable_tables(slews)
        if self.view.three_state:
            result.output_capacitance = self.output_capacitance(slews[len(slews) // 2])
        result.max_capacitance = max_load
        result.capacitance = self.pin_capacitance(slews[len(slews) // 2])
        result.capacitance_state = self.capacitance_state
        result.leakage = self.leakage()
        result.points_run = self.points_run
        result.ngspice_s = self.ngspice_s
        return result

    def pin_capacitance(self, slew):
        """Charge that each input takes from its source up to the input threshold, over the voltage it has moved
        by then, the largest over the side states on each edge.

        The charge over the whole edge also holds the Miller charge that flows while the cell's output switches,
        which a driving stage has not delivered when its own output passes the threshold. With that charge in,
        OpenSTA put the sinks of short fan-out-3 nets up to 15 % late against real receivers.
        """
        view, corn, conv = self.view, self.corner, self.conv
        t_start, t_end = _ramp(Point("c", slew, FIRST_LOAD), conv)
        t_mid = t_start + (t_end - t_start) * conv.input_threshold
        moved = {"rise": conv.input_threshold * corn.vdd, "fall": (1 - conv.input_threshold) * corn.vdd}
        points, keys = [], {}
        for pin in view.inputs:
            others = [name for name in view.inputs if name != pin]
            for in_edge in ("rise", "fall"):
                v_start, v_end = _levels(in_edge, corn.vdd)
                for values in itertools.product((0, 1), repeat=len(others)):
                    key = f"c_{pin}_{in_edge}_" + "".join(map(str, values))
                    alters = [f"alter @v{pin.lower()}[pwl] = [ 0 {v_start} {t_start:.6e} {v_start} {t_end:.6e} {v_end} ]"]
                    alters += [f"alter @v{name.lower()}[pwl] = [ 0 {corn.vdd if level else 0} 1 {corn.vdd if level else 0} ]"
                               for name, level in zip(others, values)]
                    points.append(fill("pincap_point.sp", alters="\n".join(alters), pin=pin.lower(),
                                       tmax=f"{(t_end - t_start) / 50:.4e}", t_mid=f"{t_mid:.6e}", key=key))
                    keys[key] = (pin, in_edge, "&".join(name if level else f"!{name}"
                                                         for name, level in zip(others, values)) or "-")
        head = _deck_head(view, corn, f"{view.name} input capacitance {corn.name}", "pincap.sp",
                          section=self.section, seed=self.seed, load=f"{FIRST_LOAD:.3e}",
                          sources="\n".join(f"v{name.lower()} {name.lower()} 0 pwl(0 0 1 0)" for name in view.inputs),
                          points="\n".join(points))
        output = self.simulate([(fill("pincap.sp", **head), list(keys))])[0]
        capacitance, self.capacitance_state = {}, {}
        for key, (pin, in_edge, state) in keys.items():
            value = abs(output[key][0]) / moved[in_edge]
            entry = capacitance.setdefault(pin, {})
            if value > entry.get(in_edge, 0.0):
                entry[in_edge] = value
                self.capacitance_state.setdefault(pin, {})[in_edge] = state
        return capacitance

    def disable_tables(self, slews):
        """Disable delay: input threshold to the output driver's holding current falling to half."""
        arcs = [arc for arc in self.arcs if arc.kind == "three_state_disable"]
        if not arcs:
            return {}
        view, corn, conv = self.view, self.corner, self.conv
        decks, plan = [], []
        for arc in arcs:
            for state in arc.states:
                in_edge, out_edge = state.edges[0]
                driven = 0.0 if out_edge == "rise" else corn.vdd
                v_start, v_end = _levels(in_edge, corn.vdd)
                points = []
                for number, slew in enumerate(slews):
                    point = Point(f"d{number}", slew, 0.0)
                    t_start, t_end = _ramp(point, conv)
                    tstop = t_end + (t_end - t_start) + 40 * corn.r_guess * 2e-15
                    points.append(fill("disable_point.sp", key=point.key, v_start=v_start, v_end=v_end,
                                       t_start=f"{t_start:.6e}", t_end=f"{t_end:.6e}", tstop=f"{tstop:.6e}",
                                       tmax=f"{max((t_end - t_start) / 50, tstop / 1000):.4e}",
                                       t_quiet=f"{t_start / 2:.6e}", pin=state.pin.lower(),
                                       v_in_mid=conv.input_threshold * corn.vdd, in_edge=in_edge))
                # the output is held 10 % inside its driven rail, so the driver's current shows when it lets go
                head = _deck_head(view, corn, f"{view.name} {state.pin} disable {state.when()} {corn.name}",
                                  "disable.sp", section=self.section, seed=self.seed, pin=state.pin.lower(),
                                  v_start=v_start, v_end=v_end, sides=_sides(state, corn.vdd),
                                  v_hold=abs(driven - 0.1 * corn.vdd), points="\n".join(points))
                decks.append((fill("disable.sp", **head), [f"d{number}" for number in range(len(slews))]))
                plan.append((arc, out_edge))
        tables = {}
        for (arc, out_edge), output in zip(plan, self.simulate(decks)):
            delays = [output[f"d{number}"][0] for number in range(len(slews))]
            key = (arc.pin, arc.kind, arc.sense, out_edge)
            tables[key] = [max(old, new) for old, new in zip(tables[key], delays)] if key in tables else delays
        return tables

    def output_capacitance(self, slew):
        """Charge over swing of a three-state output with its driver disabled, at every state of the data inputs."""
        view, corn, conv = self.view, self.corner, self.conv
        disabled = arcmod.parse_function(view.three_state, view.inputs)
        states = [dict(zip(view.inputs, values)) for values in itertools.product((0, 1), repeat=len(view.inputs))]
        states = [levels for levels in states if disabled(levels)]
        decks = []
        for levels in states:
            points = []
            for in_edge in ("rise", "fall"):
                point = Point(in_edge, slew, 0.0)
                t_start, t_end = _ramp(point, conv)
                tstop = t_end + (t_end - t_start)
                v_start, v_end = _levels(in_edge, corn.vdd)
                points.append(fill("zcap_point.sp", key=in_edge, v_start=v_start, v_end=v_end,
                                   t_start=f"{t_start:.6e}", t_end=f"{t_end:.6e}", tstop=f"{tstop:.6e}",
                                   tmax=f"{(t_end - t_start) / 50:.4e}"))
            sides = "\n".join(f"v{name.lower()} {name.lower()} 0 {corn.vdd if level else 0}"
                               for name, level in levels.items())
            head = _deck_head(view, corn, f"{view.name} {view.output} capacitance disabled {corn.name}", "zcap.sp",
                              section=self.section, seed=self.seed, sides=sides, points="\n".join(points))
            decks.append((fill("zcap.sp", **head), ["rise", "fall"]))
        capacitance = {}
        for levels, output in zip(states, self.simulate(decks)):
            when = "&".join(name if level else f"!{name}" for name, level in levels.items())
            capacitance[when] = max(abs(output[edge][0]) for edge in ("rise", "fall")) / corn.vdd
        return capacitance

    def leakage(self):
        view, corn = self.view, self.corner
        points, plan = [], []
        for values in itertools.product((0, 1), repeat=len(view.inputs)):
            key = "l_" + "".join(map(str, values))
            alters = "\n".join(f"alter v{name.lower()} = {corn.vdd if level else 0}"
                               for name, level in zip(view.inputs, values))
            points.append(fill("leakage_point.sp", alters=alters, key=key))
            plan.append((values, key))
        head = _deck_head(view, corn, f"{view.name} leakage {corn.name}", "leakage.sp",
                          section=self.section, seed=self.seed,
                          sources="\n".join(f"v{name.lower()} {name.lower()} 0 0" for name in view.inputs),
                          points="\n".join(points))
        output = self.simulate([(fill("leakage.sp", **head), [key for _, key in plan])])[0]
        leakage = []
        for values, key in plan:
            current = output[key][0]
            when = "&".join(name if level else f"!{name}" for name, level in zip(view.inputs, values))
            leakage.append((when, -current * corn.vdd))
        return leakage


FO1_ROUNDS = 6


def fanout_slew(corner_name):
    """Output slew of inv_2 driving its own input, found by feeding the slew back; faster edge."""
    inverter = Characteriser("inv_2", corner_name, [20e-12], 0.0)
    slew = 20e-12
    for _ in range(FO1_ROUNDS):
        capacitance = inverter.pin_capacitance(slew)["A"]
        load = max(capacitance.values())
        inverter.run(inverter.all_states_edges(), [(slew, load)])
        measured = [inverter.store[se][(slew, load)] for se in inverter.all_states_edges()]
        following = min(item.slew for item in measured)
        delay = sum(item.delay for item in measured) / len(measured)
        if abs(following - slew) <= 0.01 * slew:
            return following, delay, load
        slew = float(f"{following:.4e}")
    raise SimulationError(f"inv_2 fan-out slew did not settle in {FO1_ROUNDS} rounds at {corner_name}")


def corner_index(corner_name):
    """Slew index and maximum transition of a corner, scaled from the nominal corner by the inv_2 delay."""
    conv = kit.conventions()
    first, delay, load = fanout_slew(corner_name)
    nominal_delay = delay if corner_name == kit.NOMINAL_CORNER else fanout_slew(kit.NOMINAL_CORNER)[1]
    max_transition = conv.max_transition * conv.time_unit * delay / nominal_delay
    return {"fo1_slew": first, "fo1_load": load, "inv_delay": delay, "nominal_inv_delay": nominal_delay,
            "max_transition": max_transition, "slews": geometric(first, max_transition, GRID_POINTS)}


def _stored(corner_name, cell):
    return build_dir() / "lib" / corner_name / f"{kit.cell_name(cell)}.pickle"


def characterise_corner(corner_name, cells=CELLS):
    """Characterise the cells named and write the corner's library from every cell stored for it."""
    import sys
    from concurrent.futures import ThreadPoolExecutor

    from .liberty import left_out

    # a garbled pending list stops the corner here rather than after hours of ngspice
    left_out()
    index = corner_index(corner_name)

    def one(cell):
        result = Characteriser(cell, corner_name, index["slews"], index["max_transition"]).characterise()
        result.inputs = inputs_digest(cell, corner_name)
        # written aside and renamed, so the liberty step never reads half a result
        write_atomic(_stored(corner_name, cell), pickle.dumps(result))
        short = kit.cell_name(cell).removeprefix(kit.LIBRARY + "__")
        print(f"{corner_name}: {short} done, {2 * len(result.tables)} tables on a {len(result.slews)} x "
              f"{len(result.loads)} grid, {result.points_run} points run, {result.ngspice_s:.0f} s of ngspice CPU",
              file=sys.stderr, flush=True)

    with ThreadPoolExecutor(max_workers=max(1, len(cells))) as threads:
        list(threads.map(one, cells))
    return write_corner_library(corner_name, index)


def write_corner_library(corner_name, index=None):
    """The corner's library from every stored cell that signoff/pending does not leave out.

    A corner that the list leaves out is written under build/study/CORNER for its study, headed by its reason,
    and any copy in build/lib is removed. Without an index, the one in the corner's last summary is kept.
    """
    from .liberty import left_out, library_name, write_library

    listed = left_out()
    corner_reason = listed.corners.get(corner_name)
    cells_out = {cell: reason for (name, cell), reason in listed.cells.items() if name == corner_name}
    study = build_dir() / "study" / corner_name
    signed = (build_dir() / "lib" / f"{library_name(corner_name)}.lib", build_dir() / "lib" / f"{corner_name}.json")
    unsigned = (study / f"unsigned_{library_name(corner_name)}.lib", study / f"{corner_name}.json")
    (library, summary_path), (other_library, other_summary) = (unsigned, signed) if corner_reason else (signed, unsigned)

    results, missing = [], []
    for cell in BUILT_CELLS:
        path = _stored(corner_name, cell)
        if not path.is_file():
            missing.append(cell)
        elif cell not in cells_out:
            results.append(load_stored(corner_name, cell))

    if index is None:
        earlier = [path for path in (summary_path, other_summary) if path.is_file()]
        index = json.loads(earlier[0].read_text())["index"] if earlier else None

    if results:
        comment = f"not signed off: {corner_reason}" if corner_reason else None
        write_library(library, corner(corner_name), results, comment=comment)
    else:
        library.unlink(missing_ok=True)
    other_library.unlink(missing_ok=True)
    other_summary.unlink(missing_ok=True)

    summary = {"corner": corner_name, "index": index, "library": str(library) if results else None,
               "summary": str(summary_path) if index is not None else None, "cells": {}, "missing": missing,
               "left_out": cells_out, "corner_left_out": corner_reason}
    for result in results:
        missed = [record for record in result.between if record[-1]]
        summary["cells"][result.view.name] = {
            "slews": result.slews, "loads": result.loads, "max_capacitance": result.max_capacitance,
            "screened": result.screened, "screening": result.screening, "points_run": result.points_run,
            "between_checked": len(result.between), "between_missed": missed,
            "output_capacitance": result.output_capacitance, "capacitance_state": result.capacitance_state,
        }
    if index is not None:
        write_atomic(summary_path, json.dumps(summary, indent=1))
    return results, summary
