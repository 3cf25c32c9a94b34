from ..characterise import index_slews
from ..corners import corner, left_out
from ..driver import held_out_slews
from ..liberty import pin_capacitance, table_times
from ..montecarlo import reduced_file
from ..netlayout import resistor_values
from ..nets import DRIVERS, NETS, RECEIVER, full_subcircuit, net_paths, port_nodes, write_subcircuit
from ..rcnet import read_net
from ..runner import build_dir, check_records
from ..spef import read_spef
from ..stage import EDGES, deck_groups, deck_steps, output_edge, receiving_stage, run_stages
from . import CheckError, needed

LIMIT_PCT = 5.0
LIMIT_S = 2e-12
FORMS = ("full", "reduced")
STEPS_PER_SLEW = 40


def misses(reduced, full):
    """Off by more than 5 % and more than 2 ps."""
    return abs(reduced - full) > max(LIMIT_PCT / 100 * abs(full), LIMIT_S)


def error_pct(record):
    return 100 * (record["reduced"] - record["full"]) / abs(record["full"])


def worst(records):
    """The record furthest past its limit, as a share of the limit."""
    if not records:
        raise CheckError("no reduced-net record to judge")
    return max(records, key=lambda record: abs(record["reduced"] - record["full"])
               / max(LIMIT_PCT / 100 * abs(record["full"]), LIMIT_S))


def describe(record):
    return (f"{record['corner']} {record['driver']} {record['input_edge']} at {record['slew'] * 1e12:.4g} ps into "
            f"{record['net']} {record['probe']} {record['quantity']}: reduced {record['reduced'] * 1e12:.5g} ps, "
            f"full {record['full'] * 1e12:.5g} ps ({error_pct(record):+.2f} %)")


def stages_for(corner_name, slew, nets, left):
    """Each net behind each driver and input edge twice, through its full netlist and through its reduced file,
    with a real inv_2 at every sink."""
    pin_cap = needed(pin_capacitance, corner_name, RECEIVER)["capacitance"]
    folder = build_dir() / "nets" / corner_name
    stages, includes = [], []
    for path in nets:
        values = resistor_values(path, corner(corner_name).temp)
        net = read_net(path, values)
        loaded = net.loaded(pin_cap)
        full = full_subcircuit(path, values, folder)
        try:
            reduced = read_spef(reduced_file(corner_name, DRIVERS[0], path, left))
        except (OSError, ValueError, RuntimeError) as error:
            raise CheckError(str(error)) from None
        reduced_netlist = write_subcircuit(reduced, build_dir() / "reduced" / corner_name / f"{net.name}.spice",
                                           f"{net.name}_reduced")
        includes += [full, reduced_netlist]
        wire = 3 * max(loaded.elmore().values())
        for form, netlist in zip(FORMS, (full, reduced_netlist)):
            try:
                name, nodes, sinks = port_nodes(netlist, "{pin}")
            except ValueError as error:
                raise CheckError(str(error)) from None
            for driver in DRIVERS:
                for edge in EDGES:
                    delay, out_slew = needed(table_times, corner_name, driver, loaded.total_capacitance, slew,
                                             output_edge(driver, edge))
                    stages.append(receiving_stage(f"{form}_{driver}_{edge}_{net.name}",
                                                  f"xnet_{{pin}} {' '.join(nodes)} {name}", sinks, RECEIVER,
                                                  driver=driver, in_edge=edge,
                                                  expected=max(delay, 0.0) + out_slew + wire, slew=out_slew))
    return stages, includes


def compare(corner_names, nets=None, left=None):
    """One record a corner, driver, input edge, slew, net, probe and quantity: the reduced net against the full
    net, each driven by the cell and loaded by real receivers, at the lowest and the highest held-out slew."""
    if not corner_names:
        raise CheckError("no corner to check")
    left = left_out() if left is None else left
    try:
        paths = net_paths(nets or NETS)
    except FileNotFoundError as error:
        raise CheckError(str(error)) from None
    records = []
    for corner_name in corner_names:
        slews = held_out_slews(needed(index_slews, corner_name))
        for slew in (slews[0], slews[-1]):
            stages, includes = stages_for(corner_name, slew, paths, left)
            jobs = [dict(driver=None, corner_name=corner_name, in_edge=None, slew=slew, stages=group,
                         includes=includes, cells=(RECEIVER,), steps_per_slew=STEPS_PER_SLEW)
                    for group in deck_groups(stages, STEPS_PER_SLEW)]
            jobs.sort(key=lambda job: -len(job["stages"]) * deck_steps(job["stages"], STEPS_PER_SLEW))
            found = {}
            for result in run_stages(jobs):
                found.update(result)
            for path in paths:
                for driver in DRIVERS:
                    for edge in EDGES:
                        tag = f"{driver}_{edge}_{path.stem}"
                        probes = [key.split("__", 1)[1] for key in found if key.startswith(f"full_{tag}__")]
                        for probe in probes:
                            full, reduced = found[f"full_{tag}__{probe}"], found[f"reduced_{tag}__{probe}"]
                            for quantity, full_value, reduced_value in zip(("delay", "slew"), full, reduced):
                                records.append({"corner": corner_name, "driver": driver, "input_edge": edge,
                                                "slew": slew, "net": path.stem, "probe": probe,
                                                "quantity": quantity, "full": full_value, "reduced": reduced_value,
                                                "pass": not misses(reduced_value, full_value)})
    return records


def run(corner_names, nets=None, left=None):
    """The reduced nets against the full ones at the pin and every sink. A corner whose reduced form
    signoff/pending leaves out is printed and not judged."""
    with check_records("reduced", describe) as written:
        left = left_out() if left is None else left
        dropped = {corner_name for corner_name, form in left.spef if form == "reduced"}
        records = compare(corner_names, nets, left)
        written += [dict(record, judged=record["corner"] not in dropped, limit_pct=LIMIT_PCT, limit_s=LIMIT_S)
                    for record in records]
        return judge(records, dropped)


def judge(records, dropped):
    judged = [record for record in records if record["corner"] not in dropped]
    lines = []
    groups = {}
    for record in records:
        groups.setdefault((record["corner"], record["driver"], record["input_edge"], record["net"]), []).append(record)
    for (corner_name, driver, edge, net), group in groups.items():
        record = worst(group)
        failed = [item for item in group if not item["pass"]]
        note = " (reduced form left out by signoff/pending, not judged)" if corner_name in dropped else ""
        lines.append(f"{describe(record)}{' FAIL' if failed and not note else ''}{note}")
    for corner_name in dict.fromkeys(record["corner"] for record in records):
        for probe in ("pin", "sinks"):
            chosen = [record for record in records if record["corner"] == corner_name
                      and (record["probe"] == "pin") == (probe == "pin")]
            if chosen:
                lines.append(f"worst {corner_name} {probe}: {describe(worst(chosen))}")
    if not judged:
        raise CheckError("no reduced-net figure to judge: signoff/pending leaves every corner's reduced form out")
    failed = [record for record in judged if not record["pass"]]
    lines.append(f"reduced: {'FAIL' if failed else 'PASS'}, {len(failed)} of {len(judged)} figures past "
                 f"{LIMIT_PCT:g} % or {LIMIT_S * 1e12:g} ps")
    return not failed, "\n".join(lines)
