from pathlib import Path

from .. import kit
from ..characterise import index_slews
from ..corners import left_out
from ..driver import (DriverError, LIMIT_PCT, LIMIT_S, Point, describe, held_out_slews, library_arcs, playback,
                      within_range, worst)
from ..liberty import library_path
from ..nets import NETS, net_paths
from . import CheckError, needed

# the fixed set: both single-input drivers into every net, every other arc into the medium and long met2 nets,
# each at the lowest and the highest held-out slew of the corner's index
EVERY_NET = ("inv_2", "buf_8")
OTHERS = ("nand3_1", "a222oi_1", "mux2i_2", "ebufn_4")
OTHER_NETS = ("met2_200_fo1", "met2_200_fo3", "met2_2000_fo1", "met2_2000_fo3")
NOT_PLAYED = {"three_state_disable": "its table has no load axis, so it gives no drive resistance, and the "
                                    "released output drives no net"}


def playback_set(corner_name, nets=None, left=None):
    """The points of the fixed set at a corner, and the arcs that signoff/pending leaves out there."""
    dropped = {arc: reason for (name, arc), reason in (left_out() if left is None else left).drivers.items()
               if name == corner_name}
    library = needed(library_path, corner_name)
    text = library.read_text()
    slews = held_out_slews(needed(index_slews, corner_name))
    chosen = (slews[0], slews[-1])
    folder = Path(nets or NETS)
    try:
        every = [path.stem for path in net_paths(folder)]
    except FileNotFoundError as error:
        raise CheckError(str(error)) from None
    missing = [name for name in OTHER_NETS if name not in every]
    if missing:
        raise CheckError(f"nets of the fixed set missing in {folder}: {' '.join(missing)}")
    points, skipped = [], {}
    for cell in EVERY_NET + OTHERS:
        if f"cell ({kit.cell_name(cell)})" not in text:
            skipped[cell] = "left out of the library"
            continue
        for arc in library_arcs(library, cell):
            if arc.name in dropped:
                skipped[arc.name] = dropped[arc.name]
                continue
            for net in (every if cell in EVERY_NET else OTHER_NETS):
                points += [Point(arc, slew, net) for slew in chosen]
    return points, skipped


def run(corner_names, nets=None, left=None):
    lines, records = [], []
    for corner_name in corner_names:
        try:
            points, skipped = playback_set(corner_name, nets, left)
            points, outside = within_range(corner_name, points, nets)
            found = playback(corner_name, points, nets) if points else []
        except (DriverError, OSError, ValueError) as error:
            raise CheckError(str(error)) from None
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
    if not records:
        raise CheckError("no playback point to judge: every arc is left out")
    failed = [record for record in records if not record["pass"]]
    lines.append(f"worst: {describe(worst(records))}")
    lines.append(f"playback: {'FAIL' if failed else 'PASS'}, {len(failed)} of {len(records)} figures past "
                 f"{LIMIT_PCT:g} % or {LIMIT_S * 1e12:g} ps")
    return not failed, "\n".join(lines)
