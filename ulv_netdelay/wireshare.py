import json
import math
import sys
import time

from . import kit
from .characterise import index_slews
from .corners import corner, left_out
from .deck import Point as RampPoint
from .deck import RETRIES, ramp_times
from .driver import Arc, DriverError, Point, arc_tables, fit, library_arcs, model_deck
from .liberty import library_path, pin_capacitance
from .netlayout import resistor_values
from .nets import DRIVERS, RECEIVER, full_subcircuit, net_paths, net_set, port_nodes, subcircuit_folder, sweep_paths
from .rcnet import read_net
from .runner import load_pyplot, save_figure, simulate_many
from .stage import EDGES, DECK_STEPS, Stage, cell_line, deck_steps, output_edge, run_stages

RESISTIVE_LIMIT = 0.05
WIRE_LIMIT = 0.5
WIRE_NEGLIGIBLE = 0.05     # below this wire share a stage can be timed without its wire
STEPS = (40, 80)           # steps per output slew of the two runs; a share's resolution is their difference
PRINTED = 1e-5             # a share's floor: two delays printed to six digits
DECK_TRIPLES = 5
LAYERS = ("met1", "met2")
FORMS = ("full", "lumped", "pins")
SLEWS = ("first", "middle", "last")    # of the corner's index; the CI sample runs the middle one alone

# the fixed sample that CI runs: inv_2 and buf_8, input rising, into every fan-out-1 met2 trunk at every signed corner
SAMPLE_DRIVERS = (("inv_2", "rise"), ("buf_8", "rise"))
SAMPLE_LAYERS = ("met2",)
NO_SWEEP = ("the length crossings need the drawn fan-out-1 trunks of several lengths on a layer, which a set of "
            "one's own does not hold; run wireshare without --nets for them")


class WireShareError(RuntimeError):
    pass


def share(difference, total, resolution):
    """A share and its resolution; below its resolution it is no number."""
    if not total > 0:
        raise WireShareError(f"stage delay {total} is not positive")
    value = difference / total
    return {"value": value if abs(value) >= resolution else None, "resolution": resolution}


def triple(tag, driver, edge, path, values, pin_cap, expected, out_slew, folder):
    """The three driver instances of one stage: the full net with real receivers at its sinks, the net's wire
    capacitance lumped at the pin with the receivers there, and the receivers alone at the pin."""
    net = read_net(path, values)
    full = full_subcircuit(path, values, folder)
    name, nodes, sinks = port_nodes(full, "{pin}")
    stages = {form: Stage(f"{tag}_{form}", [], expected=expected, slew=out_slew, driver=driver, in_edge=edge)
              for form in FORMS}
    stages["full"].load.append(f"xnet_{{pin}} {' '.join(nodes)} {name}")
    stages["lumped"].load.append(f"cwire_{{pin}} {{pin}} 0 {net.wire_capacitance:.6e}")
    for sink in sinks:
        node = f"s{sink[3:]}_{{pin}}"
        stages["full"].load.append(cell_line(RECEIVER, f"{sink}_{{pin}}", (node, f"y{sink[3:]}_{{pin}}")))
        stages["full"].probes[sink] = node.format(pin=stages["full"].pin)
        for form in ("lumped", "pins"):
            stages[form].load.append(cell_line(RECEIVER, f"{sink}_{{pin}}", ("{pin}", f"y{sink[3:]}_{{pin}}")))
        sink_node = stages["full"].probes[sink]
        stages["full"].spans[f"wire_{sink}"] = (stages["full"].pin, sink_node)
        for form in ("lumped", "pins"):
            stages["full"].spans[f"{form}_{sink}"] = (stages[form].pin, sink_node)
    return [stages[form] for form in FORMS], full, sinks, net


def index_points(corner_name, labels=SLEWS):
    """The index's first, middle and last slews by label, in seconds."""
    index = index_slews(corner_name)
    points = {"first": index[0], "middle": index[len(index) // 2], "last": index[-1]}
    return {label: points[label] for label in labels}


def stage_plan(corner_name, pairs, paths, nets=None, slew=None):
    """Every (driver, edge) pair into every net at one slew, the corner's middle slew unless given: the triples,
    grouped into decks."""
    if slew is None:
        slew = index_points(corner_name, ("middle",))["middle"]
    library = library_path(corner_name)
    pin_cap = pin_capacitance(corner_name, RECEIVER)["capacitance"]
    folder = subcircuit_folder(corner_name, nets)
    temp = corner(corner_name).temp
    plans = []
    for path in paths:
        values = resistor_values(path, temp)
        loaded = read_net(path, values).loaded(pin_cap)
        wire_time = 3 * max(loaded.elmore().values())
        for driver, edge in pairs:
            out_edge = output_edge(driver, edge)
            arc = library_arcs(library, driver)[0]
            tables = arc_tables(library, driver, (arc.pin, arc.kind, arc.sense), out_edge)
            delay, out_slew = tables.at(slew, loaded.total_capacitance)
            tag = f"{driver}_{edge}_{path.stem}"
            stages, full, sinks, net = triple(tag, driver, edge, path, values, pin_cap,
                                              max(delay, 0.0) + out_slew + wire_time, out_slew, folder)
            plans.append({"tag": tag, "driver": driver, "edge": edge, "net": path.stem, "stages": stages,
                          "full": full, "sinks": sinks, "wire_capacitance": net.wire_capacitance,
                          "arc": Arc(driver, arc.pin, arc.kind, arc.sense, out_edge), "tables": tables,
                          "loaded": loaded, "netlist": full})
    return slew, plans


def deck_plan(plans):
    """Triples of like speed share a deck, at most DECK_TRIPLES of them and about DECK_STEPS time steps."""
    groups = []
    for plan in sorted(plans, key=lambda plan: (plan["stages"][0].expected, plan["tag"])):
        stages = plan["stages"]
        if (groups and len(groups[-1]) < DECK_TRIPLES
                and deck_steps([stage for member in groups[-1] for stage in member["stages"]] + stages)
                <= DECK_STEPS):
            groups[-1].append(plan)
        else:
            groups.append([plan])
    return groups


def direct_runs(corner_name, slew, plans, steps_per_slew):
    groups = deck_plan(plans)
    jobs = [dict(driver=None, corner_name=corner_name, in_edge=None, slew=slew,
                 stages=[stage for plan in group for stage in plan["stages"]],
                 includes=sorted({str(plan["full"]) for plan in group}), cells=(RECEIVER,),
                 steps_per_slew=steps_per_slew) for group in groups]
    found = {}
    for result in run_stages(jobs):
        found.update(result)
    return found


def figures(plan, runs):
    """Per sink: Dfull, Dc, Dpins, the wire delay and both shares, with resolutions from the two step sizes."""
    tag = plan["tag"]
    rows = {}
    for sink in plan["sinks"]:
        values = []
        for found in runs:
            keys = {"dfull": f"{tag}_full__{sink}", "dc": f"{tag}_lumped__pin", "dpins": f"{tag}_pins__pin",
                    "wire": f"{tag}_full__wire_{sink}", "over_lumped": f"{tag}_full__lumped_{sink}",
                    "over_pins": f"{tag}_full__pins_{sink}"}
            try:
                row = {name: float(found[key][0]) for name, key in keys.items()}
                if not all(math.isfinite(value) for value in row.values()):
                    raise ValueError("a value is not finite")
                values.append(row)
            except (KeyError, IndexError, TypeError, ValueError) as error:
                raise WireShareError(f"{tag} {sink}: stage result missing or garbled ({error!r})") from None
        coarse, fine = values
        dfull = fine["dfull"]
        wire_resolution = abs(fine["wire"] - coarse["wire"])
        rows[sink] = {
            "dfull": dfull, "dc": fine["dc"], "dpins": fine["dpins"],
            "wire_delay": {"value": fine["wire"] if abs(fine["wire"]) >= wire_resolution else None,
                           "resolution": wire_resolution},
            "wire_share": share(fine["over_pins"], dfull,
                                max(abs(fine["over_pins"] / dfull - coarse["over_pins"] / coarse["dfull"]), PRINTED)),
            "resistive_share": share(fine["over_lumped"], dfull,
                                     max(abs(fine["over_lumped"] / dfull - coarse["over_lumped"] / coarse["dfull"]),
                                         PRINTED)),
        }
    return rows


def model_decks(corner_name, slew, plan, left):
    """The decks of the same shares from the driver model, one a step count: the Thevenin ramp fitted to each load
    in turn, at its effective capacitance into the full linear net with the pins, and at the total capacitance into
    the lumped load and into the pins alone. An arc without a model gives its reason instead."""
    arc = plan["arc"]
    if arc.name in left:
        return {"left_out": left[arc.name]}
    conv = kit.conventions()
    corn = corner(corner_name)
    loaded = plan["loaded"]
    pin_cap = pin_capacitance(corner_name, RECEIVER)[arc.edge]
    pi = tuple(loaded.pi_model())
    name, nodes, sinks = port_nodes(plan["netlist"], "{pin}")
    pins = pin_cap * len(sinks)
    loads = {"full": pi, "lumped": (plan["wire_capacitance"] + pins, 0.0, 0.0), "pins": (pins, 0.0, 0.0)}
    try:
        models = {form: fit(plan["tables"], slew, load, conv) for form, load in loads.items()}
    except DriverError as error:
        return {"left_out": f"no model: {error}"}
    load = [f"xnet_{{pin}} {' '.join(nodes)} {name}"]
    load += [f"c{sink}_{{pin}} s{sink[3:]}_{{pin}} 0 {pin_cap:.6e}" for sink in sinks]
    probes = {sink: f"s{sink[3:]}_{{pin}}" for sink in sinks}
    delay, out_slew = plan["tables"].at(slew, models["full"].ceff)
    expected = max(delay, 0.0) + 4 * out_slew
    point = Point(arc, slew, plan["net"])
    t_start, t_end = ramp_times(RampPoint("ramp", slew, 0.0), conv)
    t_in_mid = t_start + (t_end - t_start) * conv.input_threshold
    # part 0 gives the full net at its sinks, parts 1 and 2 the lumped load and the pins at the pin
    parts = [(number, point, models[form], loads[form], load, probes, plan["edge"], expected,
              plan["tables"].at(slew, models[form].ceff)[1]) for number, form in enumerate(("full", "lumped", "pins"))]
    def decks(scale):
        return [model_deck(corn, conv, slew, t_start, t_end, t_in_mid, parts, [str(plan["netlist"])], steps,
                           scale=scale) for steps in STEPS]

    return {"model": models["full"], "sinks": sinks, "decks": decks}


def settled_model_runs(entries):
    """The outputs of every entry's model decks, all run side by side; the decks of an entry that has not settled
    run again with a window four times longer, by count. An entry still unsettled after that keeps its last runs,
    which model_figures refuses."""
    found, pending = {}, {index: 1.0 for index in range(len(entries))}
    for _ in range(RETRIES + 1):
        if not pending:
            break
        decks = {index: entries[index]["decks"](scale) for index, scale in pending.items()}
        outputs = iter(simulate_many([deck for group in decks.values() for deck in group]))
        still = {}
        for index, group in decks.items():
            found[index] = [next(outputs) for _ in group]
            if any(output[key] == "unsettled" for (_, keys), output in zip(group, found[index]) for key in keys):
                still[index] = pending[index] * 4
        pending = still
    return [found[index] for index in range(len(entries))]


def model_figures(tag, prepared, runs):
    """Shares of the model runs of one stage, with resolutions from the two step counts."""
    for (_, keys), output in zip(prepared["decks"](1.0), runs):
        if any(output[key] == "unsettled" for key in keys):
            raise WireShareError(f"{tag}: a model run did not settle after {RETRIES} longer runs")
    model, rows = prepared["model"], {}
    for sink in prepared["sinks"]:
        shares = []
        for output in runs:
            dfull, dc, dpins = output[f"full0__{sink}"][0], output["pi1__pin"][0], output["pi2__pin"][0]
            shares.append(((dfull - dpins) / dfull, (dfull - dc) / dfull, dfull))
        (coarse_wire, coarse_resistive, _), (wire, resistive, dfull) = shares
        rows[sink] = {"dfull": dfull,
                      "wire_share": share(wire * dfull, dfull, max(abs(wire - coarse_wire), PRINTED)),
                      "resistive_share": share(resistive * dfull, dfull, max(abs(resistive - coarse_resistive),
                                                                             PRINTED))}
    return {"ceff": model.ceff, "rd": model.rd, "sinks": rows}


def crossing(lengths, shares, limit):
    """The length at which a share first exceeds the limit, interpolated in log length between the drawn lengths
    on each side. shares: {"value": float or None, "resolution": float} a length, shortest first. A share below
    its resolution counts as under the limit only when its resolution is."""
    if len(lengths) != len(shares) or len(lengths) < 2 or list(lengths) != sorted(lengths):
        raise WireShareError(f"crossing needs two or more lengths in order and one share each, got {lengths}")
    previous = None
    for length, found in zip(lengths, shares):
        value = found["value"]
        if value is None:
            if found["resolution"] >= limit:
                return {"status": "undecided", "at": length,
                        "reason": f"share at {length} um below a resolution of {found['resolution']:.3g}"}
            value = 0.0
        if value > limit:
            if previous is None:
                return {"status": "at or below shortest", "above": length}
            low_length, low_value = previous
            position = (limit - low_value) / (value - low_value)
            at = math.exp(math.log(low_length) + position * (math.log(length) - math.log(low_length)))
            return {"status": "crossed", "length": at, "below": low_length, "above": length}
        previous = (length, value)
    return {"status": "beyond longest", "below": lengths[-1]}


def describe_crossing(found):
    if found["status"] == "crossed":
        return f"{found['length']:.0f} um (between {found['below']} and {found['above']} um)"
    if found["status"] == "beyond longest":
        return f"beyond the longest drawn, {found['below']} um"
    if found["status"] == "at or below shortest":
        return f"at or below the shortest drawn, {found['above']} um"
    return f"undecided: {found['reason']}"


def sweep_crossings(records, pairs, layers, lengths_of, key="direct"):
    """Crossing lengths per layer, driver and edge from the fan-out-1 records of a corner."""
    found = {}
    for layer in layers:
        lengths, names = zip(*lengths_of[layer])
        for driver, edge in pairs:
            rows = [records.get(f"{driver}/{edge}/{name}") for name in names]
            if any(row is None for row in rows):
                raise WireShareError(f"{layer} {driver} {edge}: a sweep net has no record")
            if key == "model" and any("left_out" in row["model"] for row in rows):
                found[f"{layer}/{driver}/{edge}"] = {"left_out": next(row["model"]["left_out"] for row in rows
                                                                      if "left_out" in row["model"])}
                continue
            shares = [(row["sinks"] if key == "direct" else row["model"]["sinks"])["snk1"] for row in rows]
            found[f"{layer}/{driver}/{edge}"] = {
                "resistive": crossing(lengths, [row["resistive_share"] for row in shares], RESISTIVE_LIMIT),
                "wire": crossing(lengths, [row["wire_share"] for row in shares], WIRE_LIMIT),
                "negligible": crossing(lengths, [row["wire_share"] for row in shares], WIRE_NEGLIGIBLE)}
    return found


def result_path(corner_name, sample=False, nets=None):
    folder = net_set(nets).build / "wireshare" / ("sample" if sample else "")
    return folder / f"{corner_name}.json"


def slew_run(corner_name, slew, pairs, paths, layers, lengths_of, netset, left):
    """The shares of every stage at one slew and the length crossings of the layers' sweep trunks."""
    slew, plans = stage_plan(corner_name, pairs, paths, netset, slew)
    runs = [direct_runs(corner_name, slew, plans, steps) for steps in STEPS]
    prepared = [model_decks(corner_name, slew, plan, left) for plan in plans]

    # every model deck of the slew runs side by side
    outputs = iter(settled_model_runs([entry for entry in prepared if "decks" in entry]))
    records = {}
    for plan, entry in zip(plans, prepared):
        model = model_figures(plan["tag"], entry, next(outputs)) if "decks" in entry else entry
        records[f"{plan['driver']}/{plan['edge']}/{plan['net']}"] = {"sinks": figures(plan, runs), "model": model}
    return {"slew": slew, "records": records,
            "crossings": sweep_crossings(records, pairs, layers, lengths_of),
            "model_crossings": sweep_crossings(records, pairs, layers, lengths_of, key="model")}


def run_corner(corner_name, pairs, layers, every_net, nets=None):
    """The shares of every stage of a corner, and the length crossings of the layers' sweep trunks, at the index's
    first, middle and last slews; the CI sample (every_net false) runs the middle slew alone. The middle slew's
    figures stand at the head of the summary and the others under "other_slews". A set of one's own has no sweep
    trunks, so it takes no layers and its summary says why it has no crossings."""
    started = time.perf_counter()
    netset = net_set(nets)
    lengths_of = {layer: [(length, path.stem) for length, path in sweep_paths(layer, netset)] for layer in layers}
    paths = {path.stem: path for path in (net_paths(netset) if every_net else [])}
    for layer in layers:
        paths.update({path.stem: path for _, path in sweep_paths(layer, netset)})
    paths = [paths[name] for name in sorted(paths)]
    left = {arc: reason for (name, arc), reason in left_out().drivers.items() if name == corner_name}
    slews = index_points(corner_name, SLEWS if every_net else ("middle",))
    runs = {}
    for label, slew in slews.items():
        runs[label] = slew_run(corner_name, slew, pairs, paths, layers, lengths_of, netset, left)
        print(f"wireshare: {corner_name}, {label} slew {slew:.4g} s, {len(runs[label]['records'])} stages after "
              f"{time.perf_counter() - started:.1f} s", file=sys.stderr, flush=True)
    middle = runs.pop("middle")
    summary = {"corner": corner_name, "slew": middle["slew"], "steps_per_slew": STEPS, "records": middle["records"],
               "crossings": middle["crossings"], "model_crossings": middle["model_crossings"],
               "lengths": {layer: [length for length, _ in lengths_of[layer]] for layer in layers},
               "slews": {label: slew for label, slew in slews.items()}, "other_slews": runs}
    if netset.own:
        summary["no_sweep"] = NO_SWEEP
    path = result_path(corner_name, sample=not every_net, nets=netset)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    partial.write_text(json.dumps(summary, indent=1))
    partial.replace(path)
    return path, summary


def build_wireshare(corner_names, sample=False, nets=None):
    netset = net_set(nets)
    if sample and netset.own:
        raise WireShareError("the sample is the fixed CI sample on the drawn met2 trunks; leave out --nets or --sample")
    pairs = SAMPLE_DRIVERS if sample else tuple((driver, edge) for driver in DRIVERS for edge in EDGES)
    layers = () if netset.own else SAMPLE_LAYERS if sample else LAYERS
    return [run_corner(corner_name, pairs, layers, every_net=not sample, nets=netset) for corner_name in corner_names]


def shown_share(found):
    if found["value"] is None:
        return f"< {found['resolution']:.2g}"
    return f"{100 * found['value']:.3g} %"


def crossing_lines(title, crossings):
    lines = []
    for key, found in sorted(crossings.items()):
        if "left_out" in found:
            lines.append(f"  {title} {key}: {found['left_out'][:100]}")
            continue
        lines.append(f"  {title} {key}: wire share past {100 * WIRE_NEGLIGIBLE:g} %: "
                     f"{describe_crossing(found['negligible'])}; past {100 * WIRE_LIMIT:g} %: "
                     f"{describe_crossing(found['wire'])}; resistive share past {100 * RESISTIVE_LIMIT:g} %: "
                     f"{describe_crossing(found['resistive'])}")
    return lines


def format_summary(summary):
    lines = [f"{summary['corner']}: middle slew {summary['slew'] * 1e12:.4g} ps, shares at sink snk1"]
    for key, record in sorted(summary["records"].items()):
        row = record["sinks"]["snk1"]
        wire = row["wire_delay"]
        wire_text = f"{wire['value'] * 1e12:.4g} ps" if wire["value"] is not None else f"< {wire['resolution']:.2g} s"
        lines.append(f"  {key}: stage {row['dfull'] * 1e12:.5g} ps, wire delay {wire_text}, wire share "
                     f"{shown_share(row['wire_share'])}, resistive {shown_share(row['resistive_share'])}")
    lines += crossing_lines("direct", summary["crossings"])
    lines += crossing_lines("driver model", summary["model_crossings"])
    for label, part in summary.get("other_slews", {}).items():
        lines.append(f"{summary['corner']}: {label} slew {part['slew'] * 1e12:.4g} ps")
        lines += crossing_lines("direct", part["crossings"])
        lines += crossing_lines("driver model", part["model_crossings"])
    if summary.get("no_sweep"):
        lines.append(f"  no length crossings: {summary['no_sweep']}")
    return "\n".join(lines)


def trunk_points(summary, driver, layer, kind):
    """(length, share in %, below its resolution) of one driver's fan-out-1 trunks, the larger of both input
    edges; a share below its resolution stands at the resolution."""
    points = []
    for length in summary["lengths"].get(layer, []):
        values = [record["sinks"]["snk1"][kind] for key, record in summary["records"].items()
                  if key.startswith(f"{driver}/") and key.endswith(f"/{layer}_{length}_fo1")]
        if values:
            bound = max(found["value"] if found["value"] is not None else found["resolution"] for found in values)
            points.append((length, 100 * bound, all(found["value"] is None for found in values)))
    return points


def resistive_figure(summaries, path):
    """Wire share (top) and resistive share (bottom) at the far sink against length at the middle slew, one curve
    per supply and driver, the larger of both input edges. A filled marker is a measured share, an open marker a
    share below its resolution, drawn at the resolution. Dashed lines are the limits."""
    pyplot = load_pyplot()

    rows = (("wire_share", "wire share (%)", (WIRE_NEGLIGIBLE, WIRE_LIMIT)),
            ("resistive_share", "resistive share (%)", (RESISTIVE_LIMIT,)))
    layers = [layer for layer in LAYERS if any(summary["lengths"].get(layer) for summary in summaries)]
    if not layers:
        raise WireShareError("no fan-out-1 trunk in the wire-share results, so the figure would be empty")
    figure, axes = pyplot.subplots(len(rows), len(layers), figsize=(4 * len(layers), 6), sharey="row", squeeze=False)
    drawn = 0
    for (kind, label, limits), row_axes in zip(rows, axes):
        for axis, layer in zip(row_axes, layers):
            for summary in summaries:
                for driver, marker in zip(DRIVERS, ("o", "s")):
                    points = trunk_points(summary, driver, layer, kind)
                    if not points:
                        continue
                    line, = axis.plot([length for length, _, _ in points], [value for _, value, _ in points],
                                      label=f"{driver} {summary['corner'][-4:]}")
                    for length, value, below in points:
                        axis.plot(length, value, marker=marker, color=line.get_color(),
                                  markerfacecolor="none" if below else line.get_color())
                    drawn += 1
            for limit in limits:
                axis.axhline(100 * limit, color="grey", linestyle="--", linewidth=0.8)
            axis.set_xscale("log")
            axis.set_yscale("log")
            axis.set_xlabel(f"{layer} trunk length (um)")
            axis.grid(True, which="both", linewidth=0.3)
        row_axes[0].set_ylabel(label)
    if not drawn:
        pyplot.close(figure)
        raise WireShareError("no fan-out-1 trunk in the wire-share results, so the figure would be empty")
    axes[0][-1].legend(fontsize=7)
    return save_figure(pyplot, figure, path, 72)
