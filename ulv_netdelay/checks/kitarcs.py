import statistics
from pathlib import Path

from .. import kit
from ..liberty import read_disable
from ..runner import check_records
from ..table import lookup
from . import CheckError

LIMIT_PCT = 20.0
# disable arcs are measured by the project's own definition on a slew axis alone, so their median is printed
# beside the others and not judged
NOT_JUDGED = ("three_state_disable",)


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


def disable_median(own, reference):
    """Median error of a one-axis disable table against the kit's, at every kit point whose slew lies inside the
    own index; the own value holds for every load."""
    own_slews, own_values = own
    slews, loads, values = reference
    return arc_median((own_slews, [loads[0], loads[-1]], [[value, value] for value in own_values]),
                      (slews, loads, values))


def worst(records):
    """The record with the largest median error."""
    if not records:
        raise CheckError("no arc to judge")
    return max(records, key=lambda record: record["median_pct"])


def compare(library, corner, cells, arcs_out=None):
    """Every arc of the kit's tables of each cell; arcs_out ({"cell/pin/kind": reason}) names the arcs that the
    pending list leaves out of the library, which are recorded with their reason and not judged."""
    arcs_out = arcs_out or {}
    library = Path(library)
    if not library.is_file():
        raise CheckError(f"library missing: {library}")
    try:
        disable = read_disable(library)
    except ValueError as error:
        raise CheckError(str(error)) from None
    records = []
    for cell in cells:
        name = kit.cell_name(cell)
        reference = kit.kit_timing(name, corner)
        own = kit.liberty_timing(library, name)
        for key, table in sorted(reference.items()):
            listed = arcs_out.get(f"{cell}/{key[0]}/{key[1]}")
            if listed:
                if key in own:
                    raise CheckError(f"{name}: arc {'/'.join(key)} is in {library}, which signoff/pending leaves out")
                records.append({"cell": name, "arc": "/".join(key), "median_pct": None, "points": 0, "pass": True,
                                "judged": False, "left_out": listed})
                continue
            if key[1] in NOT_JUDGED:
                edge = key[3].split("_")[-1]
                if (name, key[0], edge) not in disable:
                    raise CheckError(f"{name}: disable arc {'/'.join(key)} of the kit is missing from {library}")
                unit = kit.conventions().time_unit
                slews, delays = disable[(name, key[0], edge)]
                median, points = disable_median(([slew / unit for slew in slews], [delay / unit for delay in delays]),
                                                table)
                records.append({"cell": name, "arc": "/".join(key), "median_pct": median, "points": points,
                                "pass": True, "judged": False})
                continue
            if key not in own:
                raise CheckError(f"{name}: arc {'/'.join(key)} of the kit is missing from {library}")
            median, points = arc_median(own[key], table)
            records.append({"cell": name, "arc": "/".join(key), "median_pct": median, "points": points,
                            "pass": median <= LIMIT_PCT, "judged": True})
    return records


def describe(record):
    if record.get("left_out"):
        return f"{record['cell']} {record['arc']}: left out of the library ({record['left_out']})"
    return f"{record['cell']} {record['arc']}: median {record['median_pct']:.1f} % over {record['points']} points"


def run(library, corner, cells, arcs_out=None):
    with check_records("kitarcs", describe) as written:
        records = compare(library, corner, cells, arcs_out)
        written += [dict(record, corner=corner, limit_pct=LIMIT_PCT) for record in records]
        judged = [record for record in records if record["judged"]]
        highest = worst(judged)
    lines = [f"{describe(record)}{'' if record['judged'] or record.get('left_out') else ' (not judged)'}"
             f"{'' if record['pass'] else ' FAIL'}" for record in records]
    failed = [record for record in judged if not record["pass"]]
    lines.append(f"worst arc {highest['cell']} {highest['arc']}: {highest['median_pct']:.1f} % (limit {LIMIT_PCT:g} %)")
    lines.append(f"not judged: {', '.join(NOT_JUDGED)} arcs, measured by the project's own definition")
    lines.append(f"kitarcs: {'FAIL' if failed else 'PASS'}, {len(failed)} of {len(judged)} judged arcs past the limit")
    return not failed, "\n".join(lines)
