import json
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit
from ..characterise import index_slews
from ..corners import corner, left_out
from ..liberty import library_path, pin_capacitance, table_times
from ..netlayout import resistor_values
from ..nets import (DRIVERS, RECEIVER, full_subcircuit, net_paths, net_set, port_nodes, spef_files, subcircuit_folder,
                    summary_path)
from ..rcnet import read_net
from ..report import duration
from ..runner import check_records, jobs
from ..sta import SCRIPTS, StaError, parse_arrivals, run_script, top_module
from ..stage import EDGES, deck_groups, deck_steps, output_edge, receiving_stage, run_stages
from . import CheckError, needed

LIMIT_PCT = 10.0
FORMS = ("detailed", "reduced")
CALCULATOR = "dmp_ceff_elmore"
REFERENCES = ("arnoldi", "dmp_ceff_two_pole")
SCRIPT = SCRIPTS / "stage_arrivals.tcl"
STEPS_PER_SLEW = 40
TIME_UNIT = 1e-9


def misses(sta, spice):
    """Off by more than 10 % of the direct run."""
    return abs(sta - spice) > LIMIT_PCT / 100 * abs(spice)


def error_pct(record):
    return 100 * (record["sta"] - record["spice"]) / abs(record["spice"])


def worst(records):
    if not records:
        raise CheckError("no stage record to judge")
    return max(records, key=lambda record: abs(error_pct(record)))


def slew_points(corner_name):
    """The index's first slew (the inv_2 fan-out-of-one slew) and its middle slew, in seconds."""
    slews = needed(index_slews, corner_name)
    return {"fo1": slews[0], "middle": slews[len(slews) // 2]}


def spef_table(records, net_names, forms=FORMS, misses=None):
    """Every (net, driver, form) that the check times, with its SPEF and Verilog file on disk, and each reduced
    file that reduce did not write, with the reason of the reduction's miss: ({key: record}, {key: reason}).
    Any other file missing fails."""
    misses = misses or {}
    table = {}
    for record in records:
        key = (record.net, record.driver, record.form)
        if key in table:
            raise CheckError(f"two SPEF files for {' '.join(key)}: {table[key].spef} and {record.spef}")
        table[key] = record
    wanted = [(net, driver, form) for net in net_names for driver in DRIVERS for form in forms]
    unwritten = {key: misses[key[0]] for key in wanted if key not in table and key[2] == "reduced" and key[0] in misses}
    missing = [" ".join(key) for key in wanted if key not in table and key not in unwritten]
    if missing:
        raise CheckError(f"no SPEF file for {', '.join(missing)}")
    present = [key for key in wanted if key in table]
    for key in present:
        for path in (table[key].spef, table[key].verilog):
            if not Path(path).is_file():
                raise CheckError(f"file missing: {path}")
    return {key: table[key] for key in present}, unwritten


def reduction_summary(corner_name, nets=None):
    """What reduce recorded at the corner, by net: the reason of each net whose reduced file it did not write, and
    of each file of a set of one's own that it refused. Both are empty when there is no summary."""
    path = summary_path(corner_name, nets)
    if not path.is_file():
        return {}, {}
    try:
        summary = json.loads(path.read_text())
        misses = {name: miss["reason"] for name, miss in summary["misses"].items()}
        refused = {Path(name).stem: str(reason) for name, reason in summary.get("refused", {}).items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"{path}: misses not understood ({error!r}); run ulv-netdelay reduce again") from None
    return misses, refused


def testbench_top(verilog, driver):
    top = needed(top_module, verilog)
    if not re.search(rf"^\s*{re.escape(kit.cell_name(driver))}\s+drv\s*\(", Path(verilog).read_text(), re.M):
        raise CheckError(f"{verilog}: instance drv is not a {kit.cell_name(driver)}")
    return top


def run_sta(library, record, calculator, slews):
    """OpenSTA's output for one SPEF file, its testbench and one delay calculator at the given slews (ns text)."""
    if not Path(record.verilog).is_file():
        raise CheckError(f"file missing: {record.verilog}")
    return needed(run_script, SCRIPT, library, record.verilog, record.spef,
                  top=testbench_top(record.verilog, record.driver),
                  driver=f"drv/{kit.cell_view(record.driver).output}", calculator=calculator, slews=" ".join(slews))


def sta_arrivals(library, record, calculator, slews, sinks):
    """Rise and fall arrival at each sink pin by slew label: {(label, "snkK"): {"rise": s, "fall": s}}."""
    texts = {label: f"{slew / TIME_UNIT:.9g}" for label, slew in slews.items()}
    output = run_sta(library, record, calculator, list(texts.values()))
    try:
        arrivals, unannotated = parse_arrivals(output)
    except StaError as error:
        raise CheckError(f"{record.spef}: {error}") from None
    driver = f"drv/{kit.cell_view(record.driver).output}"
    for kind, pins in unannotated.items():
        if driver in pins:
            raise CheckError(f"{record.spef}: driver {driver} is {kind} after read_spef")
    wanted = {(texts[label], f"{sink}/A") for label in slews for sink in sinks}
    if set(arrivals) != wanted:
        raise CheckError(f"{record.spef}: OpenSTA reported arrivals at {sorted(arrivals)}, expected {sorted(wanted)}")
    return {(label, sink): arrivals[(texts[label], f"{sink}/A")] for label in slews for sink in sinks}


def direct_stages(corner_name, slew, nets, netset=None):
    """Every net behind each driver and input edge, with a real inv_2 at each sink."""
    pin_cap = needed(pin_capacitance, corner_name, RECEIVER)["capacitance"]
    stages, includes = [], []
    for path, values in nets:
        net = read_net(path, values).loaded(pin_cap)
        if net.name != path.stem:
            raise CheckError(f"{path}: subcircuit {net.name} is not named after its file")
        full = full_subcircuit(path, values, subcircuit_folder(corner_name, netset))
        includes.append(full)
        try:
            name, nodes, _ = port_nodes(full, "{pin}")
        except ValueError as error:
            raise CheckError(str(error)) from None
        sinks = [sink.lower() for sink in net.sinks]
        wire = 3 * max(net.elmore().values())
        for driver in DRIVERS:
            for edge in EDGES:
                delay, out_slew = needed(table_times, corner_name, driver, net.total_capacitance, slew,
                                         output_edge(driver, edge))
                stages.append(receiving_stage(f"{driver}_{edge}_{net.name}", f"xnet_{{pin}} {' '.join(nodes)} {name}",
                                              sinks, RECEIVER, driver=driver, in_edge=edge,
                                              expected=max(delay, 0.0) + out_slew + wire, slew=out_slew))
    return stages, includes


def read_nets(corner_name, nets=None, skip=()):
    try:
        paths = net_paths(nets)
    except FileNotFoundError as error:
        raise CheckError(str(error)) from None
    temp = corner(corner_name).temp
    return [(path, resistor_values(path, temp)) for path in paths if path.stem not in skip]


def standing_forms(corner_name, forms=FORMS, left=None):
    """The SPEF forms that signoff/pending does not leave out at the corner."""
    dropped = (left_out() if left is None else left).spef
    standing = [form for form in forms if (corner_name, form) not in dropped]
    if not standing:
        raise CheckError(f"signoff/pending leaves every SPEF form out at {corner_name}")
    return standing


def compare(corner_names, calculator=CALCULATOR, nets=None, files=None, forms=FORMS, left=None):
    """One record a sink, form, driver, slew, input edge and corner: OpenSTA's arrival against ngspice. A reduced
    file that reduce did not write, and a net file of one's own that it refused, give one record each with the
    reason and no arrival, and fail."""
    if not corner_names:
        raise CheckError("no corner to check")
    if calculator not in (CALCULATOR, *REFERENCES):
        raise CheckError(f"unknown delay calculator {calculator}; known: {CALCULATOR} {' '.join(REFERENCES)}")
    netset = net_set(nets)
    try:
        paths = net_paths(netset)
    except FileNotFoundError as error:
        raise CheckError(str(error)) from None
    recorded = {corner_name: reduction_summary(corner_name, netset) for corner_name in corner_names}
    refused = {name: reason for _, found in recorded.values() for name, reason in found.items()}
    net_names = [path.stem for path in paths if path.stem not in refused]
    if not net_names:
        raise CheckError(f"reduce refused every net of {netset.folder}")

    # every input is found before the first run
    plans = {}
    unwritten = [{"corner": None, "driver": None, "form": None, "net": name, "reason": reason, "pass": False}
                 for name, reason in refused.items()]
    for corner_name in corner_names:
        standing = standing_forms(corner_name, forms, left)
        try:
            listed = files(corner_name) if files else spef_files(corner_name, netset)
        except (OSError, ValueError) as error:
            raise CheckError(f"SPEF files at {corner_name}: {error}") from None
        missed = recorded[corner_name][0] if "reduced" in standing else {}
        table, reasons = spef_table(listed, net_names, standing, missed)
        plans[corner_name] = (needed(library_path, corner_name), slew_points(corner_name), table)
        unwritten += [{"corner": corner_name, "driver": driver, "form": form, "net": net, "reason": reason,
                       "pass": False} for (net, driver, form), reason in reasons.items()]
    if shutil.which("sta") is None:
        raise CheckError("OpenSTA (sta) not found on PATH")

    nets_by_corner = {corner_name: read_nets(corner_name, netset, refused) for corner_name in corner_names}
    sinks = {path.stem: [sink.lower() for sink in read_net(path, values).sinks]
             for path, values in next(iter(nets_by_corner.values()))}

    # OpenSTA, one process a SPEF file
    tasks = [(corner_name, key, record) for corner_name, (_, _, table) in plans.items()
             for key, record in table.items()]

    def timed(task):
        corner_name, (net, _, _), record = task
        library, slews, _ = plans[corner_name]
        return sta_arrivals(library, record, calculator, slews, sinks[net])

    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        timings = dict(zip([(corner_name, key) for corner_name, key, _ in tasks], pool.map(timed, tasks)))

    # ngspice, stages of like speed sharing a deck, the longest decks first so that both cores finish together.
    # ngspice's expansion of the kit's transistor subcircuits grows faster than their count, so one deck of all
    # the stages of a corner and slew would cost more than these.
    runs = []
    for corner_name in corner_names:
        for label, slew in plans[corner_name][1].items():
            stages, includes = direct_stages(corner_name, slew, nets_by_corner[corner_name], netset)
            for group in deck_groups(stages, STEPS_PER_SLEW):
                runs.append(((corner_name, label), dict(driver=None, corner_name=corner_name, in_edge=None,
                                                        slew=slew, stages=group, includes=includes,
                                                        cells=(RECEIVER,), steps_per_slew=STEPS_PER_SLEW)))
    runs.sort(key=lambda run: -len(run[1]["stages"]) * deck_steps(run[1]["stages"], STEPS_PER_SLEW))
    direct = {}
    for (key, _), result in zip(runs, run_stages([job for _, job in runs])):
        direct.setdefault(key, {}).update(result)

    records = []
    for (corner_name, (net, driver, form)), arrivals in timings.items():
        for label in plans[corner_name][1]:
            for edge in EDGES:
                sink_edge = output_edge(driver, edge)
                for sink in sinks[net]:
                    spice = direct[(corner_name, label)][f"{driver}_{edge}_{net}__{sink}"][0]
                    sta = arrivals[(label, sink)][sink_edge]
                    if sta is None:
                        raise CheckError(f"{plans[corner_name][2][(net, driver, form)].spef}: OpenSTA has no "
                                         f"{sink_edge} arrival at {sink}/A")
                    if spice == 0:
                        raise CheckError(f"{corner_name} {driver} {edge} {net} {sink}: direct delay is zero")
                    records.append({"corner": corner_name, "driver": driver, "form": form, "slew": label,
                                    "input_edge": edge, "net": net, "sink": sink, "spice": spice, "sta": sta,
                                    "pass": not misses(sta, spice)})
    return records + unwritten


def item(record):
    return (f"{record['corner']} {record['driver']} {record['form']} {record['slew']} slew {record['input_edge']} "
            f"{record['net']}")


def describe(record):
    if "reason" in record:
        if record["form"] is None:
            return f"{record['net']}: its file was refused by reduce ({record['reason']})"
        return (f"{record['corner']} {record['driver']} {record['form']} {record['net']}: no reduced file was "
                f"written ({record['reason']})")
    return (f"{item(record)} {record['sink']}: ngspice {duration(record['spice'])}, OpenSTA {duration(record['sta'])} "
            f"({error_pct(record):+.2f} %)")


def run(corner_names, calculator=CALCULATOR, nets=None, files=None, forms=FORMS, left=None):
    """The table of stages and its verdict; a reference calculator is reported and never fails, and its records
    are not written."""
    if calculator != CALCULATOR:
        return judge(compare(corner_names, calculator, nets, files, forms, left), calculator)
    with check_records("stages", describe, net_set(nets).build) as written:
        found = compare(corner_names, calculator, nets, files, forms, left)
        written += [dict(record, limit_pct=LIMIT_PCT) for record in found]
        return judge(found, calculator)


def judge(found, calculator):
    records = [record for record in found if "reason" not in record]
    unwritten = [record for record in found if "reason" in record]
    items = {}
    for record in records:
        items.setdefault(item(record), []).append(record)
    lines = []
    for name, group in items.items():
        record = worst(group)
        missed = [entry["sink"] for entry in group if not entry["pass"]]
        lines.append(f"{name} {record['sink']}: ngspice {duration(record['spice'])}, OpenSTA "
                     f"{duration(record['sta'])} ({error_pct(record):+.2f} %)"
                     + (f" FAIL at {' '.join(missed)}" if missed else ""))
    groups = {}
    for record in records:
        groups.setdefault((record["corner"], record["driver"], record["form"], record["input_edge"]), []).append(record)
    for (corner_name, driver, form, edge), group in groups.items():
        record = worst(group)
        lines.append(f"worst {corner_name} {driver} {form} {edge}: {error_pct(record):+.2f} % "
                     f"({record['slew']} slew, {record['net']} {record['sink']})")
    for record in unwritten:
        if record["form"] is None:
            lines.append(f"{record['net']}: MISS, its file was refused by reduce ({record['reason']})")
        else:
            lines.append(f"{record['corner']} {record['driver']} {record['form']} {record['net']}: MISS, no reduced "
                         f"file was written ({record['reason']})")
    highest = worst(records)
    failed = [record for record in records if not record["pass"]]
    lines.append(f"worst {item(highest)} {highest['sink']}: {error_pct(highest):+.2f} %")
    verdict = f"{len(failed)} of {len(records)} sinks past {LIMIT_PCT:g} % with {calculator}"
    unreduced = len([record for record in unwritten if record["form"]])
    refused = len(unwritten) - unreduced
    if unreduced:
        verdict += f", {unreduced} reduced {'file' if unreduced == 1 else 'files'} not written"
    if refused:
        verdict += f", {refused} net {'file' if refused == 1 else 'files'} refused"
    if calculator != CALCULATOR:
        lines.append(f"stages: reported only, {verdict}")
        return True, "\n".join(lines)
    passed = not failed and not unwritten
    lines.append(f"stages: {'PASS' if passed else 'FAIL'}, {verdict}")
    return passed, "\n".join(lines)
