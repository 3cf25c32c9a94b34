import statistics
from pathlib import Path

from .. import kit
from ..table import lookup

LIMIT_PCT = 20.0
# the project measures disable arcs by its own definition, a 1-D table that the kit's does not share
NOT_COMPARED = ("three_state_disable",)


class CheckError(RuntimeError):
    pass


def arc_median(own, reference):
    """Median error of one table against the kit's, at the kit's grid points inside the own grid."""
    own_slews, own_loads, own_values = own
    slews, loads, values = reference
    errors = []
    for i, slew in enumerate(slews):
        if not own_slews[0] <= slew <= own_slews[-1]:
            continue
        for j, load in enumerate(loads):
            if not own_loads[0] <= load <= own_loads[-1]:
                continue
            expected = values[i][j]
            if expected == 0:
                raise CheckError("a kit table entry is zero, so its error is undefined")
            errors.append(100 * abs(lookup(own_slews, own_loads, own_values, slew, load) - expected) / abs(expected))
    if not errors:
        raise CheckError("no kit grid point lies inside the own grid")
    return statistics.median(errors), len(errors)


def worst(records):
    """The record with the largest median error."""
    if not records:
        raise CheckError("no arc to judge")
    return max(records, key=lambda record: record["median_pct"])


def compare(library, corner, cells):
    library = Path(library)
    if not library.is_file():
        raise CheckError(f"library missing: {library}")
    records = []
    for cell in cells:
        name = kit.cell_name(cell)
        reference = kit.kit_timing(name, corner)
        own = kit.liberty_timing(library, name)
        for key, table in sorted(reference.items()):
            if key[1] in NOT_COMPARED:
                continue
            if key not in own:
                raise CheckError(f"{name}: arc {'/'.join(key)} of the kit is missing from {library}")
            median, points = arc_median(own[key], table)
            records.append({"cell": name, "arc": "/".join(key), "median_pct": median, "points": points,
                            "pass": median <= LIMIT_PCT})
    return records


def run(library, corner, cells):
    records = compare(library, corner, cells)
    lines = [f"{record['cell']} {record['arc']}: median {record['median_pct']:.1f} % over {record['points']} points"
             f"{'' if record['pass'] else ' FAIL'}" for record in records]
    highest = worst(records)
    failed = [record for record in records if not record["pass"]]
    lines.append(f"worst arc {highest['cell']} {highest['arc']}: {highest['median_pct']:.1f} % (limit {LIMIT_PCT:g} %)")
    lines.append(f"not compared: {', '.join(NOT_COMPARED)} arcs, measured by the project's own definition")
    lines.append(f"kitarcs: {'FAIL' if failed else 'PASS'}, {len(failed)} of {len(records)} arcs past the limit")
    return not failed, "\n".join(lines)
