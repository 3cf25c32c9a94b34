import csv
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from . import kit
from .characterise import index_slews
from .corners import corner, corner_names, left_out
from .deck import RETRIES, netlist_path
from .liberty import pin_capacitance, table_times
from .netlayout import generator, resistor_values
from .nets import (DRIVERS, NETS, RECEIVER, full_subcircuit, net_paths, port_nodes, reduced_net, spef_folder,
                   write_subcircuit)
from .rcnet import read_net
from .runner import build_dir, fill, load_pyplot, save_figure, simulate_many, source_commit, write_atomic
from .spef import read_spef, write_spef
from .stage import (EDGES, Stage, cell_line, deck_header, deck_window, driver_line, input_sources, output_edge,
                    probe_measures)
from .waveform import conventions

SECTION = "tt_mm"
SAMPLES = 100
CLOSED, OPEN = 1e-3, 1e12
LIMIT_S = 3e-12
LIMIT_PCT = 8.0
CONFIDENCE = 0.95
FORMS = ("full", "reduced", "pi")
STEPS_PER_SLEW = 20
# the first window's share of the stage decks' stop time; a deck that has not settled runs again four times longer
WINDOW = {"nominal": 0.5, "low": 1.0}

# independent copies of a stage in one deck, by corner supply, each the cheapest count per sample in the decks
# that doc/montecarlo.rst gives; few at the low supplies, where a deck that has not settled runs again whole
COPIES_NOMINAL = 5
COPIES_LOW = 2
LOW_SUPPLY = 1.0

COLUMNS = ("corner", "driver", "net", "sample", "deck", "seed", "input_edge", "output_edge", "node",
           "full_delay_s", "full_slew_s", "reduced_delay_s", "reduced_slew_s", "pi_delay_s", "pi_slew_s")


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class StageLoad:
    """What every copy of one stage hangs on its driver: the full net, its reduction, its pi and the receivers."""
    driver: str
    net: str
    full: Path
    reduced: Path
    pi: tuple
    sinks: tuple
    slew: float
    expected: float
    out_slew: float


def copies(corner_name):
    return COPIES_NOMINAL if corner(corner_name).vdd > LOW_SUPPLY else COPIES_LOW


def first_window(corner_name):
    return WINDOW["nominal" if corner(corner_name).vdd > LOW_SUPPLY else "low"]


def deck_seed(corner_name, driver, net, number):
    """A fixed seed for each deck of each stage and corner, distinct by construction: the stage's place among the
    known corners, drivers and drawn nets, times the samples of a stage, plus the deck."""
    places = []
    for name, known in (("corner", corner_names()), ("driver", DRIVERS), ("net", sorted(generator().nets()))):
        value = {"corner": corner_name, "driver": driver, "net": net}[name]
        if value not in known:
            raise MonteCarloError(f"no seed for {name} {value}; known: {' '.join(known)}")
        places.append((known.index(value), len(known)))
    if not 0 <= number < SAMPLES:
        raise MonteCarloError(f"deck {number} is past the {SAMPLES} samples of a stage")
    stage = 0
    for place, count in places:
        stage = stage * count + place
    return 1 + stage * SAMPLES + number


def reduced_file(corner_name, driver, path, left=None):
    """The reduced SPEF file that reduce wrote for the net at the corner. Where signoff/pending leaves that form
    out, reduce writes none, so the same reduction is written under build/montecarlo to keep measuring it."""
    written = spef_folder() / driver / corner_name / f"{path.stem}_reduced.spef"
    if written.is_file():
        return written
    if (corner_name, "reduced") not in (left_out() if left is None else left).spef:
        raise MonteCarloError(f"reduced SPEF file missing: {written}; run ulv-netdelay reduce first")
    net = read_net(path, resistor_values(path, corner(corner_name).temp))
    own = build_dir() / "montecarlo" / corner_name / "spef" / driver / f"{path.stem}_reduced.spef"
    return write_spef(reduced_net(net), own, path.stem, kit.cell_name(driver))


def stage_load(corner_name, driver, path, slew, left=None):
    corn = corner(corner_name)
    values = resistor_values(path, corn.temp)
    pin_cap = pin_capacitance(corner_name, RECEIVER)["capacitance"]
    net = read_net(path, values)
    loaded = net.loaded(pin_cap)
    folder = build_dir() / "montecarlo" / corner_name
    full = full_subcircuit(path, values, build_dir() / "nets" / corner_name)
    reduced = read_spef(reduced_file(corner_name, driver, path, left))
    if reduced.sinks != net.sinks:
        raise MonteCarloError(f"{reduced.path}: sinks {reduced.sinks} differ from the net's {net.sinks}")
    reduced_netlist = write_subcircuit(reduced, folder / f"{net.name}_{driver}_reduced.spice", f"{net.name}_reduced")
    timings = [table_times(corner_name, driver, loaded.total_capacitance, slew, output_edge(driver, edge))
               for edge in EDGES]
    expected = max(max(delay, 0.0) + out_slew for delay, out_slew in timings) + 3 * max(loaded.elmore().values())
    return StageLoad(driver, net.name, full, reduced_netlist, tuple(loaded.pi_model()),
                     tuple(sink.lower() for sink in net.sinks), slew, expected,
                     min(out_slew for _, out_slew in timings))


# the node behind each model's switch at the driver pin
NODES = {"full": "f", "reduced": "q", "pi": "a"}


def switch(form, name, pin):
    return f"r{form}_{name} {pin} {NODES[form]}_{name} {CLOSED if form == 'full' else OPEN:g}"


def copy_lines(load, name, edge):
    """One copy's driver on one input edge, its three loads behind switches and its receivers."""
    view = kit.cell_view(load.driver)
    stage = Stage(name, [], driver=load.driver, in_edge=edge)
    pin = stage.pin
    lines = [driver_line(view, stage, edge)]
    for form, netlist in (("full", load.full), ("reduced", load.reduced)):
        subcircuit, nodes, sinks = port_nodes(netlist, f"{NODES[form]}_{name}")
        lines += [switch(form, name, pin), f"x{form}_{name} {' '.join(nodes)} {subcircuit}"]
        lines += [f"r{form}{sink[3:]}_{name} s{sink[3:]}_{NODES[form]}_{name} in{sink[3:]}_{name} "
                  f"{CLOSED if form == 'full' else OPEN:g}" for sink in sinks]
    c_near, resistance, c_far = load.pi
    lines += [switch("pi", name, pin), f"cpinear_{name} a_{name} 0 {c_near:.6e}",
              f"rpiwire_{name} a_{name} b_{name} {max(resistance, 1e-3):.6e}",
              f"cpifar_{name} b_{name} 0 {c_far:.6e}"]
    lines += [cell_line(RECEIVER, f"rcv{sink[3:]}_{name}", (f"in{sink[3:]}_{name}", f"out{sink[3:]}_{name}"))
              for sink in load.sinks]
    return stage, lines


def switches(name, sinks, form, value):
    elements = [f"r{form}_{name}"] + ([f"r{form}{sink[3:]}_{name}" for sink in sinks] if form != "pi" else [])
    return [f"alter @{element}[resistance] = {value:g}" for element in elements]


def sample_deck(corner_name, load, count, seed, scale=1.0):
    """count copies of the stage on both input edges, with the full net, then the reduction and then the pi
    switched in by alter between three transients, so every copy keeps its draw through all three."""
    corn = corner(corner_name)
    conv = conventions(corner_name)
    vdd = corn.vdd
    names = [(f"c{copy}{edge[0]}", edge) for copy in range(count) for edge in EDGES]
    probe = Stage("probe", [], expected=load.expected, slew=load.out_slew)
    t_start, t_end, tstop, tmax, breaks = deck_window(corn, conv, load.slew, [probe], scale, STEPS_PER_SLEW)
    body, measures, keys = [], {form: [] for form in FORMS}, []
    alters = {"reduced": [], "pi": []}
    for name, edge in names:
        stage, lines = copy_lines(load, name, edge)
        body += lines
        out_edge = output_edge(load.driver, edge)
        sinks = {sink: f"in{sink[3:]}_{name}" for sink in load.sinks}
        for form in FORMS:
            probes = {"pin": stage.pin, **(sinks if form != "pi" else {})}
            measures[form] += probe_measures(f"{form}_{name}", stage, edge, out_edge, vdd, conv, probes)
            keys += [f"{form}_{name}__{node}" for node in probes]
        alters["reduced"] += switches(name, load.sinks, "full", OPEN) + switches(name, load.sinks, "reduced", CLOSED)
        alters["pi"] += switches(name, load.sinks, "reduced", OPEN) + switches(name, load.sinks, "pi", CLOSED)
    netlists = dict.fromkeys([netlist_path(load.driver), netlist_path(RECEIVER)])
    text = fill("montecarlo.sp", title=f"{load.driver} into {load.net} {count} mismatch copies {corn.name} seed {seed}",
                header=deck_header(corn, SECTION, seed),
                netlists="\n".join(f".include {path}" for path in netlists),
                includes=f".include {load.full}\n.include {load.reduced}",
                temp=corn.temp, abstol=f"{corn.abstol:.3e}", vntol=f"{corn.vntol:.3e}", vdd=vdd,
                sources="\n".join(input_sources(EDGES, vdd, t_start, t_end, breaks, conv)), copies="\n".join(body),
                tmax=f"{tmax:.4e}", tstop=f"{tstop:.6e}", full="\n".join(measures["full"]),
                to_reduced="\n".join(alters["reduced"]), reduced="\n".join(measures["reduced"]),
                to_pi="\n".join(alters["pi"]), pi="\n".join(measures["pi"]))
    return text, keys


def stage_decks(corner_name, load, samples=SAMPLES):
    count = copies(corner_name)
    if samples % count:
        raise MonteCarloError(f"{samples} samples do not fill decks of {count} copies")
    return [(number, count, deck_seed(corner_name, load.driver, load.net, number))
            for number in range(samples // count)]


def run_decks(corner_name, plans, simulate=simulate_many):
    """plans: (load, number, count, seed). A deck in which any copy has not settled runs again whole with the same
    seed and copies and a window four times longer, so every copy keeps its draw."""
    outputs = [None] * len(plans)
    pending = {index: first_window(corner_name) for index in range(len(plans))}
    for _ in range(RETRIES + 1):
        if not pending:
            break
        decks = {index: sample_deck(corner_name, plans[index][0], plans[index][2], plans[index][3], scale)
                 for index, scale in pending.items()}
        still = {}
        for (index, (_, keys)), output in zip(decks.items(), simulate(list(decks.values()))):
            if any(output[key] == "unsettled" for key in keys):
                still[index] = pending[index] * 4
                continue
            outputs[index] = output
        pending = still
    if pending:
        names = [f"{plans[index][0].driver} into {plans[index][0].net} deck {plans[index][1]} seed {plans[index][3]}"
                 for index in sorted(pending)]
        raise MonteCarloError(f"{corner_name}: decks never settled after {RETRIES} longer runs: {', '.join(names)}")
    return outputs


def samples_of(corner_name, load, number, count, seed, output):
    rows = []
    for copy in range(count):
        for edge in EDGES:
            name = f"c{copy}{edge[0]}"
            for node in ("pin", *load.sinks):
                row = {"corner": corner_name, "driver": load.driver, "net": load.net, "sample": number * count + copy,
                       "deck": number, "seed": seed, "input_edge": edge,
                       "output_edge": output_edge(load.driver, edge), "node": node}
                for form in FORMS:
                    values = output.get(f"{form}_{name}__{node}")
                    row[f"{form}_delay_s"], row[f"{form}_slew_s"] = values if values else ("", "")
                rows.append(row)
    return rows


def run_corner(corner_name, stages, samples=SAMPLES, left=None):
    """Every sample of the stages (driver, net path) at one corner, one row a sample, edge and node."""
    slew = index_slews(corner_name)[0]
    loads = [stage_load(corner_name, driver, path, slew, left) for driver, path in stages]
    plans = [(load, number, count, seed) for load in loads for number, count, seed in
             stage_decks(corner_name, load, samples)]
    seeds = [seed for *_, seed in plans]
    if len(set(seeds)) != len(seeds):
        raise MonteCarloError(f"{corner_name}: two decks share a seed")
    rows = []
    for (load, number, count, seed), output in zip(plans, run_decks(corner_name, plans)):
        rows += samples_of(corner_name, load, number, count, seed, output)
    return rows


# statistics

def spread(values, confidence=CONFIDENCE):
    """Mean, sigma (n - 1 degrees of freedom) and the confidence interval of sigma from the chi-square law."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MonteCarloError(f"a spread needs two samples or more, got {len(values)}")
    if not np.all(np.isfinite(values)):
        raise MonteCarloError("a sample is not a finite number")
    count = len(values)
    sigma = float(np.std(values, ddof=1))
    tail = (1 - confidence) / 2
    return {"count": count, "mean": float(np.mean(values)), "sigma": sigma,
            "sigma_low": sigma * math.sqrt((count - 1) / chi2.ppf(1 - tail, count - 1)),
            "sigma_high": sigma * math.sqrt((count - 1) / chi2.ppf(tail, count - 1))}


def sigma_limit(full_sigma):
    return max(LIMIT_S, LIMIT_PCT / 100 * full_sigma)


def sigma_misses(other_sigma, full_sigma):
    """Off by more than 3 ps or 8 % of the full net's sigma, whichever is larger."""
    return abs(other_sigma - full_sigma) > sigma_limit(full_sigma)


def compare(rows):
    """One record a stage, input edge, node and model: the reduction at the pin and every sink, and the pi at the
    pin, against the full net of the same samples."""
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["driver"], row["net"], row["input_edge"], row["node"]), []).append(row)
    records = []
    for (corner_name, driver, net, edge, node), group in groups.items():
        full = spread([row["full_delay_s"] for row in group])
        for form in ("reduced", "pi") if node == "pin" else ("reduced",):
            other = spread([row[f"{form}_delay_s"] for row in group])
            records.append({"corner": corner_name, "driver": driver, "net": net, "input_edge": edge, "node": node,
                            "form": form, "full": full, "model": other,
                            "sigma_gap": other["sigma"] - full["sigma"], "mean_gap": other["mean"] - full["mean"],
                            "limit": sigma_limit(full["sigma"]),
                            "pass": not sigma_misses(other["sigma"], full["sigma"])})
    return records


def judged(records, dropped=()):
    """The records that the sigma gate judges: the pi at the driver pin, and the reduction at every sink and edge
    of a corner whose reduced form signoff/pending does not leave out (dropped names those that it does)."""
    return [record for record in records if (record["form"] == "pi" and record["node"] == "pin")
            or (record["form"] == "reduced" and record["node"] != "pin" and record["corner"] not in dropped)]


def dropped_corners(left):
    return {corner_name for corner_name, form in left.spef if form == "reduced"}


def worst(records):
    """The record whose sigma gap is the largest share of its limit."""
    if not records:
        raise MonteCarloError("no sigma record to judge")
    return max(records, key=lambda record: abs(record["sigma_gap"]) / record["limit"])


def describe(record):
    full, model = record["full"], record["model"]
    return (f"{record['corner']} {record['driver']} into {record['net']} {record['input_edge']} {record['node']} "
            f"{record['form']}: sigma {model['sigma'] * 1e12:.4g} ps against {full['sigma'] * 1e12:.4g} ps "
            f"({record['sigma_gap'] * 1e12:+.3g} ps, limit {record['limit'] * 1e12:.3g} ps), mean gap "
            f"{100 * record['mean_gap'] / full['mean']:+.2f} %")


# sample files

def write_samples(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.part")
    with open(partial, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.9e}" if isinstance(value, float) else value for key, value in row.items()})
    partial.replace(path)
    return path


def read_samples(path):
    """Every sample of a file that write_samples wrote; a missing file, a garbled row or a delay that is not a
    finite number fails with the file and line."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"sample file missing: {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise MonteCarloError(f"{path}: columns {reader.fieldnames} are not {', '.join(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, 2):
            if None in row or any(value is None for value in row.values()):
                raise MonteCarloError(f"{path} line {number}: wrong number of fields")
            try:
                for key in ("sample", "deck", "seed"):
                    row[key] = int(row[key])
                for key in COLUMNS[9:]:
                    optional = key.startswith("pi_") and row["node"] != "pin"
                    if optional and row[key] == "":
                        continue
                    row[key] = float(row[key])
                    if not math.isfinite(row[key]) or row[key] <= 0:
                        raise ValueError(f"{key} {row[key]} is not a finite positive time")
            except ValueError as error:
                raise MonteCarloError(f"{path} line {number}: {error}") from None
            if row["input_edge"] not in EDGES or row["output_edge"] not in EDGES:
                raise MonteCarloError(f"{path} line {number}: edge not understood")
            rows.append(row)
    if not rows:
        raise MonteCarloError(f"{path}: no sample")
    return rows


def result_path(corner_name, sample=False):
    return build_dir() / "montecarlo" / ("sample" if sample else "") / f"{corner_name}.csv"


# figures

def histogram(rows, driver, net, path):
    """Delay at the far sink, full net and reduction on the same axes, one panel an input edge."""
    pyplot = load_pyplot()

    chosen = [row for row in rows if row["driver"] == driver and row["net"] == net]
    far = max({row["node"] for row in chosen if row["node"] != "pin"},
              key=lambda node: np.mean([row["full_delay_s"] for row in chosen if row["node"] == node]))
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for axis, edge in zip(axes, EDGES):
        edge_rows = [row for row in chosen if row["node"] == far and row["input_edge"] == edge]
        for form, colour in (("full", "tab:blue"), ("reduced", "tab:orange")):
            axis.hist([row[f"{form}_delay_s"] * 1e12 for row in edge_rows], bins=20, alpha=0.55, color=colour,
                      label=f"{form} net")
        axis.set_title(f"input {edge}, {far}", fontsize=9)
        axis.set_xlabel("stage delay (ps)")
    axes[0].set_ylabel("samples")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"{driver} into {net} at {rows[0]['corner']}, {len(edge_rows)} samples", fontsize=10)
    return save_figure(pyplot, figure, path, 90)


def spread_figure(summaries, path):
    """Sigma over mean at the far sink against supply, one curve per driver and net length, the largest over the
    nets of that length and both input edges."""
    pyplot = load_pyplot()

    figure, axes = pyplot.subplots(1, len(DRIVERS), figsize=(8, 3.4), sharey=True)
    for axis, driver in zip(axes, DRIVERS):
        lengths = sorted({int(net.split("_")[1]) for summary in summaries for net in summary["far"].get(driver, {})})
        for length in lengths:
            points = []
            for summary in sorted(summaries, key=lambda summary: summary["vdd"]):
                shares = [share for net, share in summary["far"].get(driver, {}).items()
                          if int(net.split("_")[1]) == length]
                if shares:
                    points.append((summary["vdd"], 100 * max(shares)))
            axis.plot(*zip(*points), marker="o", label=f"{length} um")
        axis.set_title(driver, fontsize=9)
        axis.set_xlabel("supply (V)")
        axis.set_yscale("log")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("sigma / mean at the far sink (%)")
    axes[0].legend(fontsize=8, title="net length", title_fontsize=8)
    return save_figure(pyplot, figure, path, 90)


def summarise(corner_name, rows, records):
    """The corner's records and, for each driver and net, the largest sigma over mean of the full net at the far
    sink over both edges."""
    far = {}
    for record in records:
        if record["form"] != "reduced" or record["node"] == "pin":
            continue
        share = record["full"]["sigma"] / record["full"]["mean"]
        entry = far.setdefault(record["driver"], {})
        entry[record["net"]] = max(entry.get(record["net"], 0.0), share)
    return {"corner": corner_name, "vdd": corner(corner_name).vdd, "samples": len({(row["driver"], row["net"],
            row["sample"]) for row in rows}), "records": records, "far": far}


def progress(text):
    print(f"montecarlo: {text}", file=sys.stderr, flush=True)


def build_montecarlo(corner_names, stages=None, sample=False, nets=NETS):
    """The full set (every net with each driver) or the given stages at each corner: the sample file, a summary
    and a histogram a stage. Without sample, a corner whose reduction misses anywhere stops the step unless
    signoff/pending leaves the reduced form out there."""
    left = left_out()
    paths = {path.stem: path for path in net_paths(nets)}
    chosen = stages or [(driver, name) for name in paths for driver in DRIVERS]
    missing = [name for _, name in chosen if name not in paths]
    if missing:
        raise MonteCarloError(f"nets missing in {nets}: {' '.join(missing)}")
    results, unlisted = [], []
    for corner_name in corner_names:
        started = time.perf_counter()
        rows = run_corner(corner_name, [(driver, paths[name]) for driver, name in chosen], left=left)
        samples = write_samples(rows, result_path(corner_name, sample))
        records = compare(rows)
        summary = summarise(corner_name, rows, records)
        summary["commit"] = source_commit()
        for driver, name in chosen:
            histogram(rows, driver, name, build_dir() / "report" / "montecarlo" / ("sample" if sample else "") /
                      f"{corner_name}_{driver}_{name}.png")
        progress(f"{corner_name}, {len(chosen)} stages of {SAMPLES} samples in {time.perf_counter() - started:.1f} s")
        reduced = [record for record in records if record["form"] == "reduced" and record["node"] != "pin"]
        missed = [record for record in reduced if not record["pass"]]
        summary["reduced_left_out"] = left.spef.get((corner_name, "reduced"))
        if missed and not sample and summary["reduced_left_out"] is None:
            unlisted.append(f"  spef:reduced/{corner_name}/present   worst {describe(worst(missed))}")
        summary["listed_but_passing"] = bool(summary["reduced_left_out"] and reduced and not missed)
        write_atomic(samples.with_suffix(".json"), json.dumps(summary, indent=1))
        results.append((samples, summary))
    if unlisted:
        raise MonteCarloError("the reduction misses the sigma limit and is not left out:\n" + "\n".join(unlisted))
    return results


def format_summary(summary):
    dropped = {summary["corner"]} if summary.get("reduced_left_out") else set()
    records = judged(summary["records"], dropped)
    failed = [record for record in records if not record["pass"]]
    lines = [f"{summary['corner']}: {summary['samples']} samples, {len(failed)} of {len(records)} sigma figures "
             f"past {LIMIT_S * 1e12:g} ps or {LIMIT_PCT:g} %"]
    if records:
        lines.append(f"  worst {describe(worst(records))}")
    if dropped:
        reduced = [record for record in summary["records"] if record["form"] == "reduced" and record["node"] != "pin"]
        lines.append(f"  reduced form left out by signoff/pending, worst {describe(worst(reduced))}")
    if summary.get("listed_but_passing"):
        lines.append(f"  the reduction passes everywhere at {summary['corner']}; its signoff/pending row can go")
    return "\n".join(lines)
