import csv
import statistics

from . import arcs as arcmod
from . import kit
from . import montecarlo
from .characterise import Characteriser, corner_index, index_slews
from .corners import BUILT_CELLS, corner
from .devices import on_currents
from .nets import NETS
from .runner import build_dir, simulate_many

KIT_POINTS = (0, 3, 6)      # rows and columns of the kit's 7 x 7 grid that are run directly
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def kit_corner_rows(corner_name, cells=BUILT_CELLS):
    """Direct ngspice runs at the kit's own grid points, beside the kit's table values there."""
    conv = kit.conventions()
    # the enable points float their output for the corner's maximum transition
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
