from .. import kit
from ..characterise import index_slews
from ..corners import left_out
from ..driver import (DriverError, LIMIT_PCT, LIMIT_S, Point, describe, held_out_slews, library_arcs, net_loads,
                      playback, within_range, worst)
from ..extract import ExtractionError
from ..liberty import library_path, read_max_capacitance
from ..nets import load_paths, net_paths, net_set
from ..runner import check_records
from . import CheckError, needed

# every arc of a cell into the largest net within its max_capacitance and the one nearest half of it, at the lowest
# and the highest held-out slew of the corner's index; both single-input drivers into every test net in range too
EVERY_NET = ("inv_2", "buf_8")
OTHERS = ("nand3_1", "a222oi_1", "mux2i_2", "ebufn_4")
NOT_PLAYED = {"three_state_disable": "its table has no load axis, so it gives no drive resistance, and the "
                                    "released output drives no net"}


def chosen_nets(loads, limit):
    """The nets that a cell of the given max_capacitance is played into, lightest first: the largest total load
    within the limit and the one nearest half of it, two different nets where two are in range."""
    inside = {name: load for name, load in loads.items() if load <= limit}
    if not inside:
        return []
    largest = max(inside, key=lambda name: (inside[name], name))
    others = [name for name in inside if name != largest] or [largest]
    middle = min(others, key=lambda name: (abs(inside[name] - limit / 2), name))
    return sorted({largest, middle}, key=lambda name: (inside[name], name))


def playback_set(corner_name, nets=None, left=None):
    """The points played at a corner, the arcs that signoff/pending leaves out there, and each cell's
    max_capacitance with its two chosen nets and their loads: {cell: (F, {net: F})}."""
    dropped = {arc: reason for (name, arc), reason in (left_out() if left is None else left).drivers.items()
               if name == corner_name}
    library = needed(library_path, corner_name)
    text = library.read_text()
    limits = needed(read_max_capacitance, library)
    slews = held_out_slews(needed(index_slews, corner_name))
    chosen = (slews[0], slews[-1])
    netset = net_set(nets)
    folder = netset.folder
    try:
        checked = [path.stem for path in net_paths(netset)]
    except FileNotFoundError as error:
        raise CheckError(str(error)) from None

    # the drawn sweep-only trunks are candidates too, because the stage nets leave a gap from 68 fF to 156 fF of wire
    try:
        loads = net_loads(corner_name, [path.stem for path in load_paths(netset)], netset)
    except (DriverError, ExtractionError, OSError, ValueError) as error:
        raise CheckError(str(error)) from None
    lighter = f"add a lighter net to {folder}" if netset.own else "draw a shorter net in layout/nets.py"

    points, skipped, picks = [], {}, {}
    for cell in EVERY_NET + OTHERS:
        if f"cell ({kit.cell_name(cell)})" not in text:
            skipped[cell] = "left out of the library"
            continue
        arcs = []
        for arc in library_arcs(library, cell):
            if arc.name in dropped:
                skipped[arc.name] = dropped[arc.name]
            else:
                arcs.append(arc)
        if not arcs:
            continue
        limit = limits[kit.cell_name(cell)]
        picked = chosen_nets(loads, limit)
        if not picked:
            raise CheckError(f"{corner_name} {cell}: no net in {folder} has a load within its max_capacitance of "
                             f"{limit * 1e15:.3g} fF (the lightest is {min(loads.values()) * 1e15:.3g} fF), so "
                             f"its arcs have no playback point; {lighter}")
        picks[cell] = (limit, {name: loads[name] for name in picked})
        if cell in EVERY_NET:
            picked = sorted(set(picked) | {name for name in checked if loads[name] <= limit})
        points += [Point(arc, slew, net) for arc in arcs for net in picked for slew in chosen]
    return points, skipped, picks


def run(corner_names, nets=None, left=None):
    with check_records("playback", lambda record: f"{record['corner']} {describe(record)}",
                       net_set(nets).build) as written:
        return judge(corner_names, nets, left, written)


def judge(corner_names, nets, left, written):
    lines, records = [], []
    for corner_name in corner_names:
        try:
            points, skipped, picks = playback_set(corner_name, nets, left)
            inside, outside = within_range(corner_name, points, nets)
            found = playback(corner_name, inside, nets) if inside else []
        except (DriverError, OSError, ValueError) as error:
            raise CheckError(str(error)) from None
        bare = sorted({point.arc.name for point in points} - {point.arc.name for point in inside})
        if bare:
            raise CheckError(f"{corner_name}: no playback point of {' '.join(bare)} lies within its cell's "
                             f"max_capacitance")
        for cell, (limit, loads) in picks.items():
            shown = " and ".join(f"{name} ({load * 1e15:.1f} fF)" for name, load in loads.items())
            also = ", and every test net within it" if cell in EVERY_NET else ""
            lines.append(f"{corner_name} {cell}: max_capacitance {limit * 1e15:.1f} fF, played into {shown}{also}")
        for name, reason in skipped.items():
            lines.append(f"{corner_name} {name}: left out, {reason.removeprefix('left out:').strip()}")
        for name in sorted({f"{point.arc.cell} into {point.net}" for point in outside}):
            lines.append(f"{corner_name} {name}: not played back, the net's load is past the cell's max_capacitance")
        for kind, reason in NOT_PLAYED.items():
            lines.append(f"{corner_name} every {kind} arc: not played back, {reason}")
        groups = {}
        for record in found:
            groups.setdefault((record["arc"], record["slew"], record["net"]), []).append(record)
        for group in groups.values():
            record = worst(group)
            lines.append(f"{corner_name} {describe(record)}{'' if all(item['pass'] for item in group) else ' FAIL'}")
        for probe in ("pin", "sinks"):
            chosen = [record for record in found if (record["probe"] == "pin") == (probe == "pin")]
            if chosen:
                lines.append(f"worst {corner_name} {probe}: {describe(worst(chosen))}")
        records += found
        written += [dict(record, limit_pct=LIMIT_PCT, limit_s=LIMIT_S) for record in found]
    if not records:
        raise CheckError("no playback point to judge: every arc is left out")
    failed = [record for record in records if not record["pass"]]
    lines.append(f"worst: {describe(worst(records))}")
    lines.append(f"playback: {'FAIL' if failed else 'PASS'}, {len(failed)} of {len(records)} figures past "
                 f"{LIMIT_PCT:g} % or {LIMIT_S * 1e12:g} ps")
    return not failed, "\n".join(lines)
