import csv
import json
import os
import re
import shutil
import statistics
import subprocess
import textwrap
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from . import arcs as arcmod
from . import kit
from . import montecarlo
from .characterise import Characteriser, characterise_corner, corner_index, index_slews, load_stored
from .corners import BUILT_CELLS, corner, signed_corners
from .deck import netlist_path
from .devices import on_currents
from .extract import extract_cells_rc, netlist_totals
from .liberty import CELL_GROUP, library_path
from .nets import NETS
from .runner import build_dir, close_pool, simulate_many, source_commit, start_pool, write_atomic
from .table import lookup, lookup_1d

KIT_POINTS = (0, 3, 6)      # rows and columns of the kit's 7 x 7 grid that are run directly
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def kit_corner_rows(corner_name, cells=BUILT_CELLS):
    """Direct ngspice runs at the kit's own grid points, beside the kit's table values there."""
    conv = kit.conventions()
    # the enable points' release waits follow the corner's maximum transition
    index = corner_index(corner_name)
    rows = []
    for cell in cells:
        characteriser = Characteriser(cell, corner_name, index["slews"], index["max_transition"])
        tables = kit.kit_timing(cell, corner_name)
        plan = []
        for arc in characteriser.arcs:
            if arc.kind == "three_state_disable":
                continue
            for out_edge in ("rise", "fall"):
                delay_name, slew_name = TABLES[out_edge]
                slews, loads, delays = tables[(arc.pin, arc.kind, arc.sense, delay_name)]
                kit_slews = tables[(arc.pin, arc.kind, arc.sense, slew_name)][2]
                candidates = [(state, arcmod.input_edge(state, out_edge)) for state in arc.states
                              if arcmod.input_edge(state, out_edge)]
                points = [(i, j, slews[i] * conv.time_unit, loads[j] * conv.cap_unit)
                          for i in KIT_POINTS for j in KIT_POINTS]
                plan.append((arc.pin, out_edge, candidates, points, delays, kit_slews))
        characteriser.run([se for item in plan for se in item[2]],
                          [(slew, load) for item in plan for _, _, slew, load in item[3]])
        for pin, out_edge, candidates, points, delays, kit_slews in plan:
            for i, j, slew, load in points:
                best, slowest = arcmod.slowest((se, characteriser.store[se][(slew, load)].delay) for se in candidates)
                measured = characteriser.store[best][(slew, load)]
                rows.append({
                    "corner": corner_name, "cell": kit.cell_name(cell), "pin": pin, "edge": out_edge,
                    "slew_ns": slew / conv.time_unit, "load_pf": load / conv.cap_unit,
                    "slew_class": "low" if i == KIT_POINTS[0] else "high" if i == KIT_POINTS[-1] else "middle",
                    "load_class": "low" if j == KIT_POINTS[0] else "high" if j == KIT_POINTS[-1] else "middle",
                    "kit_delay_ps": delays[i][j] * 1e3, "ngspice_delay_ps": slowest * 1e12,
                    "kit_slew_ps": kit_slews[i][j] * 1e3, "ngspice_slew_ps": measured.slew * 1e12,
                })
    for row in rows:
        row["delay_error_pct"] = 100 * (row["ngspice_delay_ps"] - row["kit_delay_ps"]) / row["kit_delay_ps"]
        row["slew_error_pct"] = 100 * (row["ngspice_slew_ps"] - row["kit_slew_ps"]) / row["kit_slew_ps"]
    return rows


def summarise(rows, key):
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"],) + tuple(row[name] for name in key), []).append(row)
    return [(group, statistics.median(row["delay_error_pct"] for row in members),
             statistics.median(row["slew_error_pct"] for row in members), len(members))
            for group, members in sorted(groups.items())]


def kit_corner(corner_name="ss_n40C_1v28", cells=BUILT_CELLS):
    rows = kit_corner_rows(corner_name, cells) + kit_corner_rows(kit.NOMINAL_CORNER, cells)
    folder = build_dir() / "study"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "kit_corner.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    devices = {}
    for name in (corner_name, kit.NOMINAL_CORNER):
        settings = corner(name)
        devices[name] = on_currents(settings.vdd, settings.process, settings.temp)
    return {
        "rows": rows,
        "by_edge": summarise(rows, ("edge",)),
        "by_cell": summarise(rows, ("cell", "edge")),
        "by_slew": summarise(rows, ("slew_class", "edge")),
        "by_load": summarise(rows, ("load_class", "edge")),
        "on_currents": devices,
    }


def format_summary(study):
    lines = []
    for title, key in (("edge", "by_edge"), ("cell and edge", "by_cell"), ("input slew and edge", "by_slew"),
                       ("load and edge", "by_load")):
        lines.append(f"median error of direct runs against the kit's tables, by {title}")
        for group, delay, slew, count in study[key]:
            lines.append(f"  {' '.join(group):60s} delay {delay:+6.1f} %  slew {slew:+6.1f} %  ({count} points)")
    lines.append("on current at |VGS| = |VDS| = VDD, W = 1 um, L = 0.15 um")
    for name, currents in study["on_currents"].items():
        lines.append(f"  {name}: " + ", ".join(f"{device} {value * 1e6:.1f} uA" for device, value in currents.items()))
    return "\n".join(lines)


def side_states(cell, corner_name, pin, out_edge, slew, load):
    """Delay and slew of every side state of a pin's arcs to one output edge at one point, slowest first:
    [(when, delay, slew)]."""
    index = corner_index(corner_name)
    characteriser = Characteriser(cell, corner_name, index["slews"], index["max_transition"])
    chosen = [(state, arcmod.input_edge(state, out_edge)) for arc in characteriser.arcs
              if arc.pin == pin and arc.kind != "three_state_disable" for state in arc.states
              if arcmod.input_edge(state, out_edge)]
    if not chosen:
        raise ValueError(f"{cell} has no arc from {pin} to an output {out_edge}")
    characteriser.run(chosen, [(slew, load)])
    rows = [(state.when(), characteriser.store[(state, in_edge)][(slew, load)]) for state, in_edge in chosen]
    return sorted(((when, measured.delay, measured.slew) for when, measured in rows), key=lambda row: -row[1])


COPY_COUNTS = (1, 2, 5, 10)
COPY_STAGES = (("inv_2", "met2_2000_fo3"), ("buf_8", "met1_20_fo1"))


def copies(corner_names, counts=COPY_COUNTS, stages=COPY_STAGES, nets=NETS):
    """ngspice CPU a sample of one Monte Carlo deck at each number of copies, for each corner and stage, with the
    Monte Carlo's first window; all decks run side by side. Writes build/study/copies.csv."""
    plans, decks = [], []
    for corner_name in corner_names:
        slew = index_slews(corner_name)[0]
        window = montecarlo.first_window(corner_name)
        for driver, net in stages:
            load = montecarlo.stage_load(corner_name, driver, Path(nets) / f"{net}.spice", slew)
            seed = montecarlo.deck_seed(corner_name, driver, net, 0)
            for count in counts:
                decks.append(montecarlo.sample_deck(corner_name, load, count, seed, window))
                plans.append((corner_name, driver, net, count))
    rows = []
    for (corner_name, driver, net, count), output in zip(plans, simulate_many(decks)):
        rows.append({"corner": corner_name, "driver": driver, "net": net, "copies": count,
                     "cpu_s": round(output["_stats"]["cpu"], 3),
                     "cpu_per_sample_s": round(output["_stats"]["cpu"] / count, 3),
                     "time_steps": output["_stats"]["rows"]})
    folder = build_dir() / "study"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "copies.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return rows


EXTRACTION_LIMIT_PCT = 5.0
SIGNOFF_LIMITS = Path("signoff/ulv_netdelay.limits.toml")
EXTRACTIONS = {"c_only": "C-only", "rc": "RC"}
QUANTITIES = ("delay", "slew")


class StudyError(RuntimeError):
    pass


def extraction_folder():
    return build_dir() / "study" / "extraction"


def shown(path):
    """A path as the sign-off takes it: relative to the project's root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(Path.cwd())) if path.is_relative_to(Path.cwd()) else str(path)


@contextmanager
def other_build(folder, netlists):
    """ULV_BUILD and ULV_CELL_NETLISTS pointed at the study's own build and netlists inside the block.

    The ngspice workers are started again on entry and on the way out, because a worker keeps the environment it
    was forked with and would otherwise read and fill the signed build's cache. An interrupt leaves the variables
    set, so the stop line counts what the study's build stored."""
    saved = {name: os.environ.get(name) for name in ("ULV_BUILD", "ULV_CELL_NETLISTS")}

    def put(values):
        for name, value in values.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
        close_pool()
        start_pool()

    put({"ULV_BUILD": str(folder), "ULV_CELL_NETLISTS": str(netlists)})
    try:
        yield
    except Exception:
        put(saved)
        raise
    put(saved)


def percent(value, base, where):
    if base == 0:
        raise StudyError(f"{where}: the C-only value is 0, so no relative difference can be taken")
    return 100 * (value - base) / abs(base)


def table_differences(c_only, rc, name):
    """The RC tables read at every grid point of the C-only tables, with the lookup OpenSTA uses: bilinear inside
    the RC grid and linear outside it. Returns {"delay": [(percent, C-only, RC, (table, slew, load))], "slew": [...],
    "points": grid points, "outside": grid points outside the RC grid}."""
    if set(c_only.tables) != set(rc.tables) or set(c_only.disable) != set(rc.disable):
        apart = (set(c_only.tables) ^ set(rc.tables)) | (set(c_only.disable) ^ set(rc.disable))
        apart = sorted("/".join(key) for key in apart)
        raise StudyError(f"{name}: the two extractions' results hold different tables ({', '.join(apart)})")
    found = {quantity: [] for quantity in QUANTITIES}
    for key in sorted(c_only.tables):
        label = "/".join(key)
        for i, slew in enumerate(c_only.slews):
            for j, load in enumerate(c_only.loads):
                for quantity in QUANTITIES:
                    base = c_only.tables[key][quantity][i][j]
                    value = lookup(rc.slews, rc.loads, rc.tables[key][quantity], slew, load)
                    where = (f"{label} {quantity}", slew, load)
                    found[quantity].append((percent(value, base, f"{name} {where}"), base, value, where))
    for key in sorted(c_only.disable):
        label = "/".join(key) + " disable"
        for i, slew in enumerate(c_only.slews):
            base = c_only.disable[key][i]
            value = lookup_1d(rc.slews, rc.disable[key], slew)
            where = (f"{label} delay", slew, None)
            found["delay"].append((percent(value, base, f"{name} {where}"), base, value, where))
    inside = [rc.slews[0] <= slew <= rc.slews[-1] and rc.loads[0] <= load <= rc.loads[-1]
              for slew in c_only.slews for load in c_only.loads]
    return {**found, "points": len(inside), "outside": inside.count(False)}


def largest(entries):
    """The entry of the largest difference in magnitude, with its sign; the first of equals."""
    if not entries:
        raise StudyError("no table entry to compare")
    return max(entries, key=lambda entry: abs(entry[0]))


def point_text(entry):
    _, base, value, (label, slew, load) = entry
    at = f"slew {slew * 1e12:.4g} ps" + (f", load {load * 1e15:.4g} fF" if load is not None else "")
    return f"{label} at {at}: {base * 1e12:.4g} ps to {value * 1e12:.4g} ps"


def compare_cell(corner_name, cell, c_only, rc):
    found = table_differences(c_only, rc, f"{cell} at {corner_name}")
    row = {"corner": corner_name, "cell": cell, "points": found["points"], "outside": found["outside"]}
    for quantity in QUANTITIES:
        top = largest(found[quantity])
        row[f"{quantity}_median_pct"] = round(statistics.median(entry[0] for entry in found[quantity]), 3)
        row[f"{quantity}_largest_pct"] = round(top[0], 3)
        row[f"{quantity}_largest_at"] = point_text(top)
    row["c_only_cpu_s"] = round(c_only.ngspice_s, 1)
    row["rc_cpu_s"] = round(rc.ngspice_s, 1)
    return row


def reference_config(label, corner_name, library, netlists):
    """A sign-off configuration that judges one library at one corner; it includes the locked limits file, which
    no other file can override, and names no other corner."""
    settings = corner(corner_name)
    cells = sorted(set(CELL_GROUP.findall(Path(library).read_text())))
    if not cells:
        raise StudyError(f"{library}: no cell")
    lines = [f"include = {json.dumps(str(SIGNOFF_LIMITS))}",
             f"name = {json.dumps('ulv_netdelay_extraction_' + label)}",
             "",
             "[[corner]]",
             f"name = {json.dumps(corner_name)}",
             f"process = {json.dumps(settings.process)}",
             f"vdd = {settings.vdd:g}",
             f"temp = {settings.temp:g}",
             f"lib = [{json.dumps(shown(library))}]",
             "",
             "[library]",
             f"cells = [{', '.join(json.dumps(cell) for cell in cells)}]",
             f"netlist = {json.dumps(shown(netlists) + '/{cell}.spice')}"]
    return "\n".join(lines) + "\n"


FURTHEST = re.compile(r"(\S+) is furthest, at ([-+0-9.eE]+)%")


def read_reference(report_path, corner_name):
    """Kit median and furthest cell from the sign-off's report.json of a reference run."""
    try:
        report = json.loads(Path(report_path).read_text())
        check = report["checks"]["reference"]
        status, items, figures = check["status"], check["items"], report["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{report_path}: no reference check read ({error})") from None
    if status not in ("pass", "fail"):
        raise StudyError(f"{report_path}: the reference check did not run ({status}: "
                         f"{'; '.join(check.get('notes', [])) or 'no note'})")
    named = [name for name in figures if name.startswith(f"kit_median_error_{corner_name}_")
             and not name.endswith("_constraints_pct")]
    texts = [item["text"] for item in items if item.get("name", "").startswith(f"{corner_name}/")]
    furthest = [FURTHEST.search(text) for text in texts]
    if len(named) != 1 or len(texts) != 1 or not furthest[0]:
        raise StudyError(f"{report_path}: expected one kit median at {corner_name} with its furthest cell, found "
                         f"figures {named} and items {texts}")
    return {"median_pct": round(float(figures[named[0]]), 3), "status": status,
            "furthest": furthest[0].group(1).removeprefix(kit.LIBRARY + "__"),
            "furthest_pct": float(furthest[0].group(2))}


def kit_median(label, corner_name, library, netlists, folder):
    """The sign-off's reference check on one library, run on a configuration of the study's own."""
    if shutil.which("signoff") is None:
        raise StudyError("signoff not found on PATH")
    if not SIGNOFF_LIMITS.is_file():
        raise StudyError(f"{SIGNOFF_LIMITS.resolve()} missing; run the study from the project's root")
    config = Path(folder) / f"reference_{label}.toml"
    out = Path(folder) / "signoff" / label
    write_atomic(config, reference_config(label, corner_name, library, netlists))
    command = ["signoff", "run", shown(config), "--only", "reference", "--out", shown(out)]
    process = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    # exit 1 is a failed median, which is still a figure
    if process.returncode not in (0, 1):
        raise StudyError(f"{' '.join(command)} exited with {process.returncode}:\n"
                         f"{(process.stdout + process.stderr)[-2000:]}")
    found = read_reference(out / "report.json", corner_name)
    return {**found, "config": shown(config), "command": " ".join(command)}


def decide(study):
    """The RC extraction replaces the C-only one only if every cell extracts, its kit median at the nominal corner is
    the lower, and no corner's tables move past the limit."""
    moves = [(abs(row[f"{quantity}_largest_pct"]), row[f"{quantity}_largest_pct"], row["corner"], row["cell"],
              quantity) for row in study["rows"] for quantity in QUANTITIES]
    if not moves:
        raise StudyError("no cell was compared")
    _, moved, corner_name, cell, quantity = max(moves)
    medians = study["kit_median"]
    closer = bool(medians) and medians["rc"]["median_pct"] < medians["c_only"]["median_pct"]
    within = abs(moved) <= EXTRACTION_LIMIT_PCT
    complete = not study["failed"]
    return {"adopt": closer and within and complete, "closer": closer, "within": within, "complete": complete,
            "largest_pct": moved, "largest_corner": corner_name, "largest_cell": cell, "largest_quantity": quantity}


def extraction(corner_names=None, cells=BUILT_CELLS):
    """C-only against Magic's resistance extraction of the cells at the signed corners. Writes the RC netlists, the
    study's own build with its libraries, the sign-off's reference runs and the report under
    build/study/extraction/; no stored result, cache entry or library of the signed build is touched."""
    folder = extraction_folder()
    netlists, build = folder / "cells", folder / "build"
    signed = signed_corners()
    corner_names = list(corner_names or signed)
    unsigned = [name for name in corner_names if name not in signed]
    if unsigned:
        raise StudyError(f"{' '.join(unsigned)} left out by signoff/pending; the study compares signed corners only")

    # the signed results first, so a missing or stale library stops the study before any run
    c_only = {name: {cell: load_stored(name, cell) for cell in cells} for name in corner_names}
    c_libraries = {name: library_path(name) for name in corner_names}
    c_netlists = netlist_path(cells[0]).parent

    written, failed = extract_cells_rc(cells, netlists, folder / "magic")
    done = tuple(cell for cell in cells if cell in written)
    if "inv_2" in failed:
        raise StudyError(f"inv_2 has no RC netlist, and every corner's slew index is taken from it: {failed['inv_2']}")
    for name in corner_names:
        for cell in failed:
            (build / "lib" / name / f"{kit.cell_name(cell)}.pickle").unlink(missing_ok=True)
    build.mkdir(parents=True, exist_ok=True)
    supplies = build_dir() / "supplies.json"
    if supplies.is_file():
        shutil.copyfile(supplies, build / "supplies.json")

    with other_build(build, netlists):
        with ThreadPoolExecutor(max_workers=len(corner_names)) as threads:
            list(threads.map(lambda name: characterise_corner(name, done), corner_names))
        rc = {name: {cell: load_stored(name, cell) for cell in done} for name in corner_names}
        rc_libraries = {name: library_path(name) for name in corner_names}

    rows = [compare_cell(name, cell, c_only[name][cell], rc[name][cell]) for name in corner_names for cell in done]
    medians = {}
    if kit.NOMINAL_CORNER in corner_names:
        medians["c_only"] = kit_median("c_only", kit.NOMINAL_CORNER, c_libraries[kit.NOMINAL_CORNER], c_netlists,
                                       folder)
        medians["rc"] = kit_median("rc", kit.NOMINAL_CORNER, rc_libraries[kit.NOMINAL_CORNER], netlists, folder)

    figures = {}
    for cell in cells:
        name = kit.cell_name(cell)
        magic = folder / "magic" / f"{name}.spice"
        figures[cell] = {"c_only": netlist_totals(c_netlists / f"{name}.spice"),
                         "magic": netlist_totals(magic) if magic.is_file() else None,
                         "rc": netlist_totals(written[cell]) if cell in written else None}
    study = {"commit": source_commit(), "corners": corner_names, "cells": list(cells), "failed": failed,
             "netlists": figures, "rows": rows, "kit_median": medians,
             "libraries": {"c_only": {name: shown(path) for name, path in c_libraries.items()},
                           "rc": {name: shown(path) for name, path in rc_libraries.items()}}}
    study["decision"] = decide(study)
    write_atomic(folder / "extraction.json", json.dumps(study, indent=1))
    with open(folder / "extraction.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    write_atomic(folder / "report.rst", extraction_report(study))
    return study


def signed_pct(value):
    return f"{value:+.2f} %"


def list_table(title, header, rows, indent=""):
    lines = [f"{indent}.. list-table:: {title}", f"{indent}   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"{indent}   * - {row[0]}")
        lines += [f"{indent}     - {cell}" for cell in row[1:]]
    return lines + [""]


def commit_text(commit):
    if not commit:
        return "outside a checkout"
    words = commit.split(" ", 2)
    return f"{words[0]} ``{words[1]}``" + (f" {words[2]}" if len(words) > 2 else "")


def paragraph(text):
    return textwrap.wrap(text, width=112, break_on_hyphens=False, break_long_words=False) + [""]


def extraction_report(study):
    """The study's section of doc/results.rst: how the netlists were made, the tables, the kit medians and the
    decision, with the run that made them."""
    commit = commit_text(study["commit"])
    run = f"``ulv-netdelay study extraction``, {commit}"
    nominal = kit.NOMINAL_CORNER
    decision = study["decision"]
    netlists = study["netlists"]
    inverter = netlists.get("inv_2") or {}
    lines = ["RC extraction", "-------------", ""]
    lines += paragraph(
        "The signed libraries are characterised from Magic's C-only extraction of the cells. ``ulv-netdelay study "
        "extraction`` extracts the cells again with Magic's resistance extraction (``layout/extract_cell_rc.tcl``, "
        "which runs ``extresist all`` after ``extract all`` and ``ext2sim`` and writes the netlist with "
        "``ext2spice extresist on``). It characterises every signed corner from those netlists in a build of its "
        "own (``build/study/extraction/build``) and compares the two extractions' tables at every corner and their "
        f"kit medians at ``{nominal}``. The figures below come from ``ulv-netdelay study extraction`` at {commit}.")
    if inverter.get("magic") and inverter.get("rc"):
        lines += paragraph(
            "Magic 8.3 adds every coupling capacitor of a net to the substrate capacitance of the net's resistor "
            "nodes, and keeps the coupling capacitor as well wherever a node still carries the net's name. An "
            "internal net that Magic renames loses its coupling capacitors and its own substrate capacitance. "
            f"Magic's RC netlist of ``inv_2`` therefore holds {inverter['magic']['capacitance_ff']:.3f} fF against "
            f"{inverter['c_only']['capacitance_ff']:.3f} fF in the C-only netlist. The study keeps Magic's devices "
            "and resistors and takes the capacitance from the C-only netlist of the same run. Each net's "
            "capacitance to the substrate is spread over the net's nodes in proportion to the capacitance that "
            "Magic gives each node, and each coupling capacitor joins the node that carries the net's name, or the "
            "node of the largest capacitance where Magic renamed the net. The study's netlists hold the C-only "
            "capacitance, so the tables below show what the resistance inside the cells changes.")
    rows = []
    for cell, figures in netlists.items():
        magic, rc = figures["magic"], figures["rc"]
        rows.append([cell, str(rc["resistors"]) if rc else "none",
                     f"{figures['c_only']['nodes']} to {rc['nodes']}" if rc else str(figures["c_only"]["nodes"]),
                     f"{figures['c_only']['capacitance_ff']:.3f}",
                     f"{magic['capacitance_ff']:.3f}" if magic else "none",
                     f"{rc['capacitance_ff']:.3f}" if rc else "none"])
    lines += list_table(f"Cell netlists, C-only and RC ({run})",
                        ["cell", "resistors", "nodes", "C-only (fF)", "Magic's RC (fF)", "study's RC (fF)"], rows)
    for cell, reason in study["failed"].items():
        lines += paragraph(f"Magic's resistance extraction of ``{cell}`` failed, so the cell has no RC netlist and "
                           f"stands in none of the figures below. The extraction said: "
                           f"``{' '.join(reason.split())[:400]}``")

    lines += paragraph(
        "The RC tables are read at every grid point of the C-only tables with the library lookup, bilinear inside "
        "the RC grid and linear outside it, as OpenSTA reads a table. The two grids differ because each extraction "
        "sets its own slew index, maximum load and refinement. A difference is given as a percentage of the C-only "
        "value, and the largest is the one of the largest magnitude, with its sign. The CPU time is the ngspice CPU "
        "time of each cell's characterisation. It counts only the decks run afresh, so a characterisation that "
        "found its decks in the cache shows less.")
    for corner_name in study["corners"]:
        rows = [[row["cell"], f"{row['points']} ({row['outside']})", signed_pct(row["delay_median_pct"]),
                 signed_pct(row["delay_largest_pct"]), signed_pct(row["slew_median_pct"]),
                 signed_pct(row["slew_largest_pct"]), f"{row['c_only_cpu_s']:.0f}", f"{row['rc_cpu_s']:.0f}"]
                for row in study["rows"] if row["corner"] == corner_name]
        lines += list_table(f"RC against C-only at ``{corner_name}`` ({run})",
                            ["cell", "grid points (outside the RC grid)", "delay median", "delay largest",
                             "slew median", "slew largest", "CPU C-only (s)", "CPU RC (s)"], rows)

    medians = study["kit_median"]
    if medians:
        lines += paragraph(
            "The kit median is the sign-off's ``reference`` check, run on a configuration of the study's own that "
            f"holds ``{nominal}`` alone and includes the locked limits file (``{medians['rc']['command']}``, and "
            f"the same with ``{medians['c_only']['config']}``).")
        rows = [[label, f"{medians[key]['median_pct']:.2f} %",
                 f"``{medians[key]['furthest']}`` at {medians[key]['furthest_pct']:.2f} %"]
                for key, label in EXTRACTIONS.items()]
        lines += list_table(f"Kit median at ``{nominal}`` ({run})", ["extraction", "kit median", "furthest cell"],
                            rows)

    moved = (f"the tables move by up to {decision['largest_pct']:+.2f} % ({decision['largest_cell']} "
             f"{decision['largest_quantity']} at ``{decision['largest_corner']}``)")
    reasons = []
    if not decision["complete"]:
        reasons.append(f"{', '.join(study['failed'])} did not extract with resistance")
    if not medians:
        reasons.append(f"the study did not run ``{nominal}``, so no kit median was compared")
    elif not decision["closer"]:
        reasons.append(f"the RC kit median ({medians['rc']['median_pct']:.2f} %) is not below the C-only one "
                       f"({medians['c_only']['median_pct']:.2f} %)")
    if not decision["within"]:
        reasons.append(f"{moved}, past {EXTRACTION_LIMIT_PCT:g} %")
    rule = (f"The RC extraction would replace the C-only one only if every cell extracted, its kit median at "
            f"``{nominal}`` were the lower and no corner's tables moved by more than {EXTRACTION_LIMIT_PCT:g} %.")
    if decision["adopt"]:
        verdict = (f"The RC kit median is {medians['rc']['median_pct']:.2f} % against "
                   f"{medians['c_only']['median_pct']:.2f} % and {moved}, so the RC extraction can replace the "
                   f"C-only one in the signed libraries.")
    else:
        verdict = "The signed libraries keep the C-only extraction, because " + " and ".join(reasons) + "."
    lines += paragraph(rule + " " + verdict)
    return "\n".join(lines)


def format_extraction(study):
    lines = []
    for cell, reason in study["failed"].items():
        lines.append(f"{cell}: no RC netlist: {reason}")
    for corner_name in study["corners"]:
        lines.append(f"RC against C-only at {corner_name}: median and largest difference, ngspice CPU")
        lines.append(f"  {'cell':9s} {'points':>11s} {'delay median':>13s} {'largest':>9s} {'slew median':>12s} "
                     f"{'largest':>9s} {'CPU C-only':>11s} {'CPU RC':>8s}")
        for row in study["rows"]:
            if row["corner"] == corner_name:
                lines.append(f"  {row['cell']:9s} {row['points']:5d} ({row['outside']:3d}) "
                             f"{row['delay_median_pct']:+12.2f}% {row['delay_largest_pct']:+8.2f}% "
                             f"{row['slew_median_pct']:+11.2f}% {row['slew_largest_pct']:+8.2f}% "
                             f"{row['c_only_cpu_s']:10.0f}s {row['rc_cpu_s']:7.0f}s")
    for key, label in EXTRACTIONS.items():
        if key in study["kit_median"]:
            found = study["kit_median"][key]
            lines.append(f"kit median at {kit.NOMINAL_CORNER}, {label}: {found['median_pct']:.2f} %, "
                         f"{found['furthest']} furthest at {found['furthest_pct']:.2f} %")
    decision = study["decision"]
    lines.append(("RC extraction closer to the kit and within the limit: adopt it" if decision["adopt"] else
                  "signed libraries keep the C-only extraction") +
                 f" (largest move {decision['largest_pct']:+.2f} %, {decision['largest_cell']} "
                 f"{decision['largest_quantity']} at {decision['largest_corner']})")
    lines.append(f"report: {shown(extraction_folder() / 'report.rst')}")
    return "\n".join(lines)
