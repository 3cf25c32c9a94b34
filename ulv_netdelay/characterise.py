import itertools
import json
import math
import pickle
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

from . import arcs as arcmod
from . import capacitance, kit, leakage, timing
from .corners import BUILT_CELLS, CELLS, check_corner, corner, left_out
from .deck import ENABLE_STARTS, STEPS_PER_SLEW, TABLE_START, Point, release_unit
from .liberty import library_name, library_record, made_from, read_summary, summary_path, write_library
from .runner import SimulationError, build_dir, simulate_many, write_atomic
from .table import geometric, lookup, midpoint
from .timing import load_for_slew, measure_arc_points, misses
from .waveform import conventions

GRID_POINTS = 7
REFINE_ROUNDS = 3
FIRST_LOAD = capacitance.FIRST_LOAD
STEP_SHARE = 2.0    # a kept run's largest step is at most this many times the step that its own output edge sets


def step_too_long(measured):
    """True when a run's largest step was longer than STEP_SHARE times the step that the estimate rule gives its
    measured output edge (deck.time_steps: a STEPS_PER_SLEW-th of the slew)."""
    return measured.step > STEP_SHARE * measured.slew / STEPS_PER_SLEW


START_PCT = 5.0
START_S = 2e-12


def start_misses(table, other):
    """An enable table value lies off the start it was not taken from by more than 5 % and more than 2 ps."""
    return not abs(table - other) <= max(START_PCT / 100 * abs(other), START_S)


def table_start(points):
    """Of an enable point's runs by start, the one that the table holds (TABLE_START), carrying the other start's
    delay and slew."""
    kept = points[TABLE_START]
    other = next(point for start, point in points.items() if start != TABLE_START)
    return replace(kept, other=(other.delay, other.slew))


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
    points_rerun: int = 0                            # runs repeated with their own edge's step (step_too_long)
    starts: dict = field(default_factory=dict)       # enable arc key -> the other start's worst figure, start_gaps
    ngspice_s: float = 0.0                           # CPU of the decks run afresh, cache hits excluded
    inputs: str = ""                                 # digest of what made it, see inputs_digest


def inputs_digest(cell, corner_name, section=None):
    """Digest of what a stored cell result is made from, see made_from."""
    return made_from(cell, section or corner(corner_name).process, conventions(corner_name))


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
                         f"kit's models or Liberty header, ngspice or the characterisation code changed since); run "
                         f"characterise --corner {corner_name} {cell} again")
    return result


def _key(prefix, slew, load):
    return f"{prefix}_{slew:.6e}_{load:.6e}".replace("+", "").replace(".", "p")


def _point_key(slew, load, start):
    return _key("p", slew, load) + ("" if start == ENABLE_STARTS[0] else f"_{start}")


class Characteriser:
    def __init__(self, cell, corner_name, slews, max_transition, section=None, seed=None):
        self.section, self.seed = section, seed
        self.view = kit.cell_view(cell)
        self.corner = corner(corner_name)
        self.conv = conventions(corner_name)
        self.slews = list(slews)
        self.max_transition = max_transition
        self.arcs = arcmod.cell_arcs(self.view)
        self.store = {}      # (state, in_edge) -> {(slew, load): Measured}
        self.screening = {}  # arc key -> {side state: delays at the five screening points}
        self.points_run = 0
        self.points_rerun = 0
        self.ngspice_s = 0.0
        self.capacitance_state = {}

    def simulate(self, decks):
        outputs = simulate_many(decks)
        self.ngspice_s += sum(output["_stats"]["cpu"] for output in outputs if output["_stats"].get("fresh"))
        return outputs

    def jobs_for(self, states_edges, grid, estimate=None):
        """The points of the grid not yet known, each state's with its estimate; an enable point is run from both
        of its starts (ENABLE_STARTS)."""
        jobs = []
        for state, in_edge in states_edges:
            known = self.store.setdefault((state, in_edge), {})
            starts = ENABLE_STARTS if state.kind == "three_state_enable" else ENABLE_STARTS[:1]
            points = []
            for slew, load in dict.fromkeys(grid):
                if (slew, load) in known:
                    continue
                guesses = estimate(state, in_edge, slew, load) if estimate else (0.0, 0.0)
                points += [Point(_point_key(slew, load, start), slew, load, *guesses, start=start) for start in starts]
            if points:
                jobs.append((state, in_edge, points))
        return jobs

    def measure(self, jobs):
        """Each job's points measured; a point whose largest step was longer than its own output edge allows
        (step_too_long) runs again with its own delay and slew as the estimate, once."""
        results = measure_arc_points(self.view, self.corner, self.conv, jobs, self.section, self.seed, self.simulate,
                                     self.float_unit())
        again, owners = [], []
        for (state, in_edge, points), measured in zip(jobs, results):
            coarse = [replace(point, delay_guess=measured[point.key].delay, slew_guess=measured[point.key].slew)
                      for point in points if step_too_long(measured[point.key])]
            if coarse:
                again.append((state, in_edge, coarse))
                owners.append(measured)
        if not again:
            return results
        reruns = measure_arc_points(self.view, self.corner, self.conv, again, self.section, self.seed, self.simulate,
                                    self.float_unit())
        for (state, in_edge, points), measured, owner in zip(again, reruns, owners):
            self.points_rerun += len(points)
            for point in points:
                if step_too_long(measured[point.key]):
                    raise SimulationError(f"{self.view.name} {state.pin} {in_edge} at {self.corner.name}, point "
                                          f"{point.key}: the step still exceeds its output edge's after a rerun")
                owner[point.key] = measured[point.key]
        return results

    def run(self, states_edges, grid, estimate=None):
        jobs = self.jobs_for(states_edges, grid, estimate)
        for (state, in_edge, points), measured in zip(jobs, self.measure(jobs)):
            for point in points:
                if point.start != ENABLE_STARTS[0]:
                    continue
                value = measured[point.key]
                if state.kind == "three_state_enable":
                    value = table_start({start: measured[_point_key(point.slew, point.load, start)]
                                         for start in ENABLE_STARTS})
                self.store[(state, in_edge)][(point.slew, point.load)] = value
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
        result.points_rerun = self.points_rerun
        result.starts = self.start_gaps(kept, result.tables, slews, loads)
        result.ngspice_s = self.ngspice_s
        return result

    def start_gaps(self, kept, tables, slews, loads):
        """For each enable arc, the grid point where the start that the table did not take is furthest from the
        table, in delay or slew, and whether it misses 5 % or 2 ps there."""
        gaps = {}
        for key, candidates in kept.items():
            if key[1] != "three_state_enable":
                continue
            found = []
            for i, x in enumerate(slews):
                for j, y in enumerate(loads):
                    best, _ = arcmod.slowest((se, self.store[se][(x, y)].delay) for se in candidates)
                    measured = self.store[best][(x, y)]
                    for number, quantity in enumerate(("delay", "slew")):
                        table, other = tables[key][quantity][i][j], measured.other[number]
                        found.append({"quantity": quantity, "slew": x, "load": y, "start": measured.start,
                                      "table": table, "other": other, "miss": start_misses(table, other)})
            gaps["/".join(key)] = max(found, key=lambda item: (item["miss"], abs(item["table"] - item["other"])
                                                               / abs(item["other"])))
        return gaps

    def pin_capacitance(self, slew):
        found, self.capacitance_state = capacitance.pin_capacitance(self.view, self.corner, self.conv, slew,
                                                                    self.simulate, self.section, self.seed)
        return found

    def disable_tables(self, slews):
        return timing.disable_tables(self.view, self.corner, self.conv, self.arcs, slews, self.simulate,
                                     self.section, self.seed)

    def output_capacitance(self, slew):
        return capacitance.output_capacitance(self.view, self.corner, self.conv, slew, self.simulate, self.section,
                                              self.seed)

    def leakage(self):
        return leakage.leakage(self.view, self.corner, self.simulate, self.section, self.seed)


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


def index_slews(corner_name):
    """The slew index of the corner's last summary, a rising list of positive slews in seconds."""
    summary = read_summary(corner_name)
    try:
        slews = [float(value) for value in summary["index"]["slews"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{summary_path(corner_name)}: slew index not understood ({error})") from None
    if len(slews) < 3 or not all(math.isfinite(value) and value > 0 for value in slews) or sorted(slews) != slews:
        raise ValueError(f"{summary_path(corner_name)}: slew index {slews} is not a rising list of positive slews")
    return slews


def middle_slew(corner_name):
    slews = index_slews(corner_name)
    return slews[len(slews) // 2]


def characterise_corner(corner_name, cells=CELLS):
    """Characterise the cells named and write the corner's library from every cell stored for it."""
    check_corner(corner_name)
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


def without_arcs(result, cell, arcs_out):
    """A stored cell result without the timing arcs that the pending list leaves out ({"cell/pin/kind": reason});
    a row that names an arc the cell does not have fails."""
    named = {arc.split("/", 1)[1] for arc in arcs_out if arc.split("/", 1)[0] == cell}
    present = {f"{pin}/{kind}" for pin, kind, _, _ in [*result.tables, *result.disable]}
    if named - present:
        raise ValueError(f"signoff/pending leaves out {cell} arcs {', '.join(sorted(named - present))}, which it does "
                         f"not have (it has {', '.join(sorted(present))})")
    if not named:
        return result
    return replace(result, tables={key: table for key, table in result.tables.items()
                                   if f"{key[0]}/{key[1]}" not in named},
                   disable={key: table for key, table in result.disable.items() if f"{key[0]}/{key[1]}" not in named})


def write_corner_library(corner_name, index=None):
    """The corner's library from every stored cell that signoff/pending does not leave out.

    A corner that the list leaves out is written under build/study/CORNER for its study, headed by its reason,
    and any copy in build/lib is removed. Without an index, the one in the corner's last summary is kept.
    """
    check_corner(corner_name)
    listed = left_out()
    corner_reason = listed.corners.get(corner_name)
    cells_out = {cell: reason for (name, cell), reason in listed.cells.items() if name == corner_name}
    arcs_out = {arc: reason for (name, arc), reason in listed.arcs.items() if name == corner_name}
    study = build_dir() / "study" / corner_name
    signed = (build_dir() / "lib" / f"{library_name(corner_name)}.lib", summary_path(corner_name))
    unsigned = (study / f"unsigned_{library_name(corner_name)}.lib", study / f"{corner_name}.json")
    (library, summary_file), (other_library, other_summary) = (unsigned, signed) if corner_reason else (signed, unsigned)

    results, missing = [], []
    for cell in BUILT_CELLS:
        path = _stored(corner_name, cell)
        if not path.is_file():
            missing.append(cell)
        elif cell not in cells_out:
            results.append(without_arcs(load_stored(corner_name, cell), cell, arcs_out))

    if index is None:
        earlier = [path for path in (summary_file, other_summary) if path.is_file()]
        index = json.loads(earlier[0].read_text())["index"] if earlier else None

    if results:
        comment = f"not signed off: {corner_reason}" if corner_reason else None
        write_library(library, corner(corner_name), results, comment=comment)
    else:
        library.unlink(missing_ok=True)
    other_library.unlink(missing_ok=True)
    other_summary.unlink(missing_ok=True)

    summary = {"corner": corner_name, "index": index, "library": str(library) if results else None,
               "summary": str(summary_file) if index is not None else None, "cells": {}, "missing": missing,
               "left_out": cells_out, "corner_left_out": corner_reason, "arcs_left_out": arcs_out}
    summary.update(library_record(library, corner(corner_name).process,
                                  {result.view.name: result.inputs for result in results}))
    for result in results:
        missed = [record for record in result.between if record[-1]]
        summary["cells"][result.view.name] = {
            "slews": result.slews, "loads": result.loads, "max_capacitance": result.max_capacitance,
            "screened": result.screened, "screening": result.screening, "points_run": result.points_run,
            "points_rerun": result.points_rerun, "starts": result.starts,
            "between_checked": len(result.between), "between_missed": missed,
            "output_capacitance": result.output_capacitance, "capacitance_state": result.capacitance_state,
        }
    if index is not None:
        write_atomic(summary_file, json.dumps(summary, indent=1))
    return results, summary
