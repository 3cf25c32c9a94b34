import re
from dataclasses import replace

from .. import arcs as arcmod
from .. import kit
from ..characterise import load_stored
from ..corners import corner, left_out
from ..deck import ENABLE_STARTS, STEPS_PER_SLEW, TABLE_START, Point, release_unit
from ..liberty import library_path, read_summary
from ..runner import check_records, simulate_many
from ..table import lookup, midpoint
from ..timing import measure_arc_points
from ..waveform import conventions
from . import CheckError, needed

LIMIT_PCT = 5.0
LIMIT_S = 2e-12
INSIDE = 0.03       # an off-grid point lies this share inside its grid corner, in slew and in load
FINER = 4           # the second run's step is this many times finer than the rule for the first run's edge
QUANTITIES = ("delay", "slew")
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

# (cell, pin, kind, sense, output edge, end of the slew index): arcs whose tables fall fastest at a grid corner,
# where the first runs of a cell have no estimate of their edge
CORNER_ROWS = (("inv_2", "A", "combinational", "negative_unate", "fall", "first"),
               ("mux2i_2", "S", "combinational", "positive_unate", "fall", "last"))
ENABLE_CELL = "ebufn_4"


def misses(table, direct):
    """Off by more than 5 % and more than 2 ps; a value that is not a number misses."""
    return not abs(table - direct) <= max(LIMIT_PCT / 100 * abs(direct), LIMIT_S)


def corner_points(slews, loads, end):
    """The grid corner at the first load and the first or last slew, and the point INSIDE of it."""
    if end == "first":
        return [(slews[0], loads[0]), (slews[0] * (1 + INSIDE), loads[0] * (1 + INSIDE))]
    return [(slews[-1], loads[0]), (slews[-1] * (1 - INSIDE), loads[0] * (1 + INSIDE))]


def enable_points(slews, loads):
    """The first and last slew at the first load, and the last slew between the first two loads."""
    return [(slews[0], loads[0]), (slews[-1], loads[0]), (slews[-1], midpoint(loads[0], loads[1]))]


def library_tables(library, cell, pin, kind, sense, edge):
    """(slews, loads, {"delay": values, "slew": values}) of one arc's output edge, in seconds and farads, or None
    when the library has no such arc."""
    conv = kit.conventions()
    try:
        timing = kit.liberty_timing(library, kit.cell_name(cell))
    except kit.KitError as error:
        raise CheckError(str(error)) from None
    names = EDGE_TABLES[edge]
    found = [timing.get((pin, kind, sense, name)) for name in names]
    if not any(found):
        return None
    if not all(found):
        raise CheckError(f"{library}: {cell} {pin} {kind} {sense} has {' but not '.join(names)} for {edge}")
    (slews, loads, delay), (_, _, slew) = found
    times = {name: [[value * conv.time_unit for value in row] for row in values]
             for name, values in (("delay", delay), ("slew", slew))}
    return [value * conv.time_unit for value in slews], [value * conv.cap_unit for value in loads], times


def stored_tables(corner_name, cell, pin, kind, sense, edge):
    """The same from the stored cell result, for an arc that the pending list leaves out of the library."""
    result = needed(load_stored, corner_name, cell)
    table = result.tables.get((pin, kind, sense, edge))
    if table is None:
        raise CheckError(f"stored result of {cell} at {corner_name} has no {pin} {kind} {sense} {edge} table")
    return result.slews, result.loads, {"delay": table["delay"], "slew": table["slew"]}


def arc_states(cell, pin, kind, sense, edge):
    view = kit.cell_view(cell)
    for arc in arcmod.cell_arcs(view):
        if (arc.pin, arc.kind, arc.sense) == (pin, kind, sense):
            states = [(state, arcmod.input_edge(state, edge)) for state in arc.states
                      if arcmod.input_edge(state, edge)]
            if states:
                return view, states
    raise CheckError(f"{cell} has no {pin} {kind} {sense} arc to a {edge} output")


def direct_runs(view, corn, conv, states, points, unit, simulate=simulate_many):
    """The slowest side state at each (slew, load, start), run once with the table's figures as its estimate and
    again with a step FINER times finer than the rule for the first run's own edge: {(slew, load, start): Measured}."""
    jobs = [(state, in_edge, [Point(f"q{number}", slew, load, guess[0], guess[1], start=start)
                              for number, (slew, load, start, guess) in enumerate(points)])
            for state, in_edge in states]
    first = measure_arc_points(view, corn, conv, jobs, simulate=simulate, unit=unit)
    jobs = [(state, in_edge, [replace(point, delay_guess=found[point.key].delay,
                                      slew_guess=found[point.key].slew / FINER) for point in job_points])
            for (state, in_edge, job_points), found in zip(jobs, first)]
    second = measure_arc_points(view, corn, conv, jobs, simulate=simulate, unit=unit)
    chosen = {}
    for number, (slew, load, start, _) in enumerate(points):
        slowest, _ = arcmod.slowest((found[f"q{number}"], found[f"q{number}"].delay) for found in second)
        step = slowest.step
        if step > slowest.slew / STEPS_PER_SLEW:
            raise CheckError(f"{view.name} at {corn.name}: the second run's step {step:.3e} s is not set for its edge")
        chosen[(slew, load, start)] = slowest
    return chosen


def arc_records(corner_name, row, tables, judged, starts, points, simulate=simulate_many):
    cell, pin, kind, sense, edge = row
    slews, loads, values = tables
    corn, conv = corner(corner_name), conventions(corner_name)
    view, states = arc_states(cell, pin, kind, sense, edge)
    unit = None
    if kind == "three_state_enable":
        index = needed(read_summary, corner_name).get("index") or {}
        try:
            unit = release_unit(index["max_transition"], index["slews"][0], conv)
        except (KeyError, IndexError, TypeError) as error:
            raise CheckError(f"{corner_name} summary: no slew index for the enable points' float ({error!r})") from None
    asked = [(slew, load, start, (lookup(slews, loads, values["delay"], slew, load),
                                  lookup(slews, loads, values["slew"], slew, load)))
             for slew, load in points for start in starts]
    found = direct_runs(view, corn, conv, states, asked, unit, simulate)
    records = []
    for slew, load, start, guess in asked:
        measured = found[(slew, load, start)]
        for quantity, table in zip(QUANTITIES, guess):
            direct = getattr(measured, quantity)
            records.append({"corner": corner_name, "cell": view.name, "arc": "/".join((pin, kind, sense, edge)),
                            "row": "point", "start": start if kind == "three_state_enable" else "", "slew": slew,
                            "load": load, "grid": slew in slews and load in loads, "quantity": quantity,
                            "table": table, "direct": direct, "pass": not misses(table, direct),
                            "judged": judged and (kind != "three_state_enable" or start == TABLE_START)})
    return records


def has_cell(library, cell):
    name = kit.cell_name(cell)
    return re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', library.read_text(), re.M) is not None


def corner_row_records(corner_name, library, row, simulate=simulate_many):
    """The records of one grid-corner row, or one failing record when the library lacks its tables."""
    cell, pin, kind, sense, edge, end = row
    tables = library_tables(library, cell, pin, kind, sense, edge) if has_cell(library, cell) else None
    if tables is None:
        return [{"corner": corner_name, "cell": kit.cell_name(cell), "arc": "/".join((pin, kind, sense, edge)),
                 "row": "missing", "judged": True, "pass": False}]
    return arc_records(corner_name, (cell, pin, kind, sense, edge), tables, True, ENABLE_STARTS[:1],
                       corner_points(tables[0], tables[1], end), simulate)


def signoff_item(reason, cell, corner_name, pin):
    """Whether a row's reason names a failing arcs item of the sign-off for this cell, corner and pin."""
    return re.search(rf"{re.escape(kit.cell_name(cell))}/{re.escape(corner_name)}/(delay|slew)/{re.escape(pin)}-",
                     reason) is not None


def carried_record(library, corner_name, arc, listed):
    """Whether the library carries an enable arc's delay and slew tables for both output edges. An arc that it
    leaves out passes only under a pending row that names the sign-off's failing item of that arc."""
    name = kit.cell_name(ENABLE_CELL)
    # a library without the cell carries no arc of it, and the other rows are still judged
    if not has_cell(library, ENABLE_CELL):
        present = []
    else:
        present = [edge for edge in ("rise", "fall")
                   if library_tables(library, ENABLE_CELL, arc.pin, arc.kind, arc.sense, edge) is not None]
    accepted = bool(listed) and not present and signoff_item(listed, ENABLE_CELL, corner_name, arc.pin)
    return {"corner": corner_name, "cell": name, "arc": f"{arc.pin}/{arc.kind}",
            "row": "carried", "edges": present, "left_out": listed, "judged": True,
            "pass": (len(present) == 2 and not listed) or accepted}


def compare(corner_names, left=None, simulate=simulate_many):
    """Every row at every corner named."""
    left = left_out() if left is None else left
    records = []
    for corner_name in corner_names:
        library = needed(library_path, corner_name)
        arcs_out = {arc: reason for (name, arc), reason in left.arcs.items() if name == corner_name}
        for row in CORNER_ROWS:
            records += corner_row_records(corner_name, library, row, simulate)
        for arc in arcmod.cell_arcs(kit.cell_view(ENABLE_CELL)):
            if arc.kind != "three_state_enable":
                continue
            listed = arcs_out.get(f"{ENABLE_CELL}/{arc.pin}/{arc.kind}")
            carried = carried_record(library, corner_name, arc, listed)
            records.append(carried)
            if len(carried["edges"]) < 2 and not listed:
                continue
            # an arc left out keeps its stored tables, run and printed but not judged
            for edge in ("rise", "fall"):
                row = (ENABLE_CELL, arc.pin, arc.kind, arc.sense, edge)
                tables = stored_tables(corner_name, *row) if listed else library_tables(library, *row)
                records += arc_records(corner_name, row, tables, not listed, ENABLE_STARTS,
                                       enable_points(tables[0], tables[1]), simulate)
    return records


def error_pct(record):
    return 100 * (record["table"] - record["direct"]) / abs(record["direct"])


def describe(record):
    if record["row"] == "missing":
        return f"{record['corner']} {record['cell']} {record['arc']}: no tables in the library"
    if record["row"] == "carried":
        edges = " and ".join(record["edges"]) or "no"
        left = ""
        if record["left_out"]:
            written = ", which signoff/pending leaves out" if record["edges"] else ""
            left = f"{written}; signoff/pending: {record['left_out'][:160]}"
        return f"{record['corner']} {record['cell']} {record['arc']}: {edges} output edge tables in the library{left}"
    start = f" from {record['start']}" if record["start"] else ""
    where = "grid" if record["grid"] else "off grid"
    return (f"{record['corner']} {record['cell']} {record['arc']}{start} at {record['slew'] * 1e12:.4g} ps, "
            f"{record['load'] * 1e15:.4g} fF ({where}): {record['quantity']} table {record['table'] * 1e12:.4g} ps, "
            f"direct {record['direct'] * 1e12:.4g} ps ({error_pct(record):+.2f} %)")


def worst(records):
    if not records:
        raise CheckError("no direct point to judge")
    return max(records, key=lambda record: (not record["pass"], abs(error_pct(record))))


def judge(records):
    """The judged records that fail: a point off its table, a row's tables missing from a library, or an enable
    arc that a library does not carry."""
    return [record for record in records if record["judged"] and not record["pass"]]


def run(corner_names, left=None, simulate=simulate_many):
    with check_records("direct", describe) as written:
        records = compare(corner_names, left, simulate)
        written += records
        points = [record for record in records if record["row"] == "point" and record["judged"]]
        highest = worst(points)
    failed = judge(records)
    lines = []
    for record in records:
        shown = "" if record["judged"] else " (not judged)"
        lines.append(f"{describe(record)}{shown}{'' if record['pass'] or not record['judged'] else ' FAIL'}")
    lines.append(f"worst judged point: {describe(highest)}")
    carried = [record for record in records if record["row"] == "carried"]
    whole = len([record for record in carried if record["pass"] and len(record["edges"]) == 2])
    listed = len([record for record in carried if record["pass"] and len(record["edges"]) < 2])
    missing = len([record for record in records if record["row"] == "missing"])
    lines.append(f"direct: {'FAIL' if failed else 'PASS'}, {len([item for item in failed if item['row'] == 'point'])}"
                 f" of {len(points)} judged figures past {LIMIT_PCT:g} % or {LIMIT_S * 1e12:g} ps, {missing} rows "
                 f"without tables; enable arcs carried {whole} of {len(carried)}, left out under the sign-off's items "
                 f"{listed}, failing {len(carried) - whole - listed}")
    return not failed, "\n".join(lines)
