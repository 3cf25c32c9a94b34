import json
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit
from ..characterise import corner
from ..liberty import library_name
from ..netlayout import resistor_values
from ..rcnet import read_net
from ..runner import build_dir, jobs
from ..stage import EDGES, Stage, cell_line, deck_groups, deck_steps, output_edge, run_stages
from ..table import lookup
from ..nets import DRIVERS, NETS, RECEIVER, full_subcircuit, net_paths, port_nodes
from .drivingpoint import pin_capacitance
from .kitarcs import CheckError
from .readers import run_script

LIMIT_PCT = 10.0
FORMS = ("detailed", "reduced")
CALCULATOR = "dmp_ceff_elmore"
REFERENCES = ("arnoldi", "dmp_ceff_two_pole")
SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "stage_arrivals.tcl"
STEPS_PER_SLEW = 40
TIME_UNIT = 1e-9

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
VALUE = rf"(?:{NUMBER}|---)"
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
LISTED = re.compile(r"^ (\S+)$")
HEADER = re.compile(r"^ulv arrival (\S+) (\S+)$")
ARRIVAL = re.compile(rf"^ r ({VALUE}):({VALUE}) f ({VALUE}):({VALUE})$")
PROBLEM = re.compile(r"^\s*(warning|error)\b", re.I)
MODULE = re.compile(r"^\s*module\s+(\S+?)\s*[(;]", re.M)


def misses(sta, spice):
    """Off by more than 10 % of the direct run."""
    return abs(sta - spice) > LIMIT_PCT / 100 * abs(spice)


def error_pct(record):
    return 100 * (record["sta"] - record["spice"]) / abs(record["spice"])


def worst(records):
    if not records:
        raise CheckError("no stage record to judge")
    return max(records, key=lambda record: abs(error_pct(record)))


def index_slews(corner_name):
    """The index's first slew (the inv_2 fan-out-of-one slew) and its middle slew, in seconds."""
    path = build_dir() / "lib" / f"{corner_name}.json"
    if not path.is_file():
        raise CheckError(f"index missing: {path}")
    try:
        slews = [float(value) for value in json.loads(path.read_text())["index"]["slews"]]
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: slew index not understood ({error!r})") from None
    if len(slews) < 3 or not all(math.isfinite(value) and value > 0 for value in slews) or sorted(slews) != slews:
        raise CheckError(f"{path}: slew index {slews} is not a rising list of positive slews")
    return {"fo1": slews[0], "middle": slews[len(slews) // 2]}


def library(corner_name):
    path = build_dir() / "lib" / f"{library_name(corner_name)}.lib"
    if not path.is_file():
        raise CheckError(f"library missing: {path}")
    return path


def spef_table(records, net_names, forms=FORMS):
    """Every (net, driver, form) that the check times, with its SPEF and Verilog file on disk."""
    table = {}
    for record in records:
        key = (record.net, record.driver, record.form)
        if key in table:
            raise CheckError(f"two SPEF files for {' '.join(key)}: {table[key].spef} and {record.spef}")
        table[key] = record
    wanted = [(net, driver, form) for net in net_names for driver in DRIVERS for form in forms]
    missing = [" ".join(key) for key in wanted if key not in table]
    if missing:
        raise CheckError(f"no SPEF file for {', '.join(missing)}")
    for key in wanted:
        for path in (table[key].spef, table[key].verilog):
            if not Path(path).is_file():
                raise CheckError(f"file missing: {path}")
    return {key: table[key] for key in wanted}


def testbench_top(verilog, driver):
    text = Path(verilog).read_text()
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise CheckError(f"{verilog}: expected one module, found {len(modules)}")
    if not re.search(rf"^\s*{re.escape(kit.cell_name(driver))}\s+drv\s*\(", text, re.M):
        raise CheckError(f"{verilog}: instance drv is not a {kit.cell_name(driver)}")
    return modules[0]


def parse_arrivals(output):
    """Arrivals {(slew, pin): {"rise": s, "fall": s}} and the unannotated drivers {kind: [pin]}.

    Every line must be one that stage_arrivals.tcl or report_parasitic_annotation prints. An arrival is the
    max column of report_arrival, None where OpenSTA printed ---.
    """
    arrivals, unannotated, counts = {}, {}, {}
    listing, header = None, None
    for number, line in enumerate(output.splitlines(), 1):
        if PROBLEM.match(line):
            raise CheckError(f"OpenSTA reported: {line.strip()}")
        if header is not None:
            arrival = ARRIVAL.match(line)
            if not arrival:
                raise CheckError(f"OpenSTA line {number} after the header of {' '.join(header)} is no arrival: "
                                 f"{line!r}")
            values = [None if text == "---" else float(text) * TIME_UNIT for text in arrival.groups()]
            arrivals[header] = {"rise": values[1], "fall": values[3]}
            header = None
            continue
        found = ANNOTATION.match(line)
        if found:
            kind = found.group(2)
            if kind in counts:
                raise CheckError(f"OpenSTA line {number}: the {kind} drivers are listed twice")
            counts[kind] = int(found.group(1))
            listing = unannotated.setdefault(kind, [])
            continue
        listed = LISTED.match(line)
        if listing is not None and listed:
            listing.append(listed.group(1))
            continue
        listing = None
        started = HEADER.match(line)
        if started:
            header = (started.group(1), started.group(2))
            if header in arrivals:
                raise CheckError(f"OpenSTA line {number}: arrival of {' '.join(header)} printed twice")
            continue
        raise CheckError(f"OpenSTA line {number} not understood: {line!r}")
    if header is not None:
        raise CheckError(f"OpenSTA printed no arrival for {' '.join(header)}")
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise CheckError("OpenSTA printed no parasitic annotation report")
    for kind, count in counts.items():
        if len(unannotated[kind]) != count:
            raise CheckError(f"OpenSTA counted {count} {kind} drivers and listed {len(unannotated[kind])}")
    return arrivals, unannotated


def run_sta(library_path, record, calculator, slews):
    """OpenSTA's output for one SPEF file, its testbench and one delay calculator at the given slews (ns text)."""
    if not Path(record.verilog).is_file():
        raise CheckError(f"file missing: {record.verilog}")
    return run_script(SCRIPT, library_path, record.verilog, record.spef,
                      top=testbench_top(record.verilog, record.driver),
                      driver=f"drv/{kit.cell_view(record.driver).output}", calculator=calculator, slews=" ".join(slews))


def sta_arrivals(library_path, record, calculator, slews, sinks):
    """Rise and fall arrival at each sink pin by slew label: {(label, "snkK"): {"rise": s, "fall": s}}."""
    texts = {label: f"{slew / TIME_UNIT:.9g}" for label, slew in slews.items()}
    output = run_sta(library_path, record, calculator, list(texts.values()))
    try:
        arrivals, unannotated = parse_arrivals(output)
    except CheckError as error:
        raise CheckError(f"{record.spef}: {error}") from None
    driver = f"drv/{kit.cell_view(record.driver).output}"
    for kind, pins in unannotated.items():
        if driver in pins:
            raise CheckError(f"{record.spef}: driver {driver} is {kind} after read_spef")
    wanted = {(texts[label], f"{sink}/A") for label in slews for sink in sinks}
    if set(arrivals) != wanted:
        raise CheckError(f"{record.spef}: OpenSTA reported arrivals at {sorted(arrivals)}, expected {sorted(wanted)}")
    return {(label, sink): arrivals[(texts[label], f"{sink}/A")] for label in slews for sink in sinks}


def table_times(corner_name, driver, load, slew, out_edge):
    """Delay and output slew of one output edge from the driver's own tables at the lumped load, in seconds.

    They set the stop time and the time step of the direct runs only.
    """
    conv = kit.conventions()
    tables = kit.liberty_timing(library(corner_name), kit.cell_name(driver))
    values = {}
    for (_, _, _, name), (index_1, index_2, table) in tables.items():
        if name in (f"cell_{out_edge}", f"{out_edge}_transition"):
            values[name] = lookup(index_1, index_2, table, slew / conv.time_unit, load / conv.cap_unit)
    if len(values) != 2 or not values[f"{out_edge}_transition"] > 0:
        raise CheckError(f"{driver} has no single {out_edge} delay and positive slew in {library(corner_name)}")
    return values[f"cell_{out_edge}"] * conv.time_unit, values[f"{out_edge}_transition"] * conv.time_unit


def direct_stages(corner_name, slew, nets):
    """Every net behind each driver and input edge, with a real inv_2 at each sink."""
    pin_cap = pin_capacitance(corner_name)
    stages, includes = [], []
    for path, values in nets:
        net = read_net(path, values).loaded(pin_cap)
        if net.name != path.stem:
            raise CheckError(f"{path}: subcircuit {net.name} is not named after its file")
        full = full_subcircuit(path, values, build_dir() / "nets" / corner_name)
        includes.append(full)
        try:
            name, nodes, _ = port_nodes(full, "{pin}")
        except ValueError as error:
            raise CheckError(str(error)) from None
        sinks = [sink.lower() for sink in net.sinks]
        wire = 3 * max(net.elmore().values())
        for driver in DRIVERS:
            for edge in EDGES:
                delay, out_slew = table_times(corner_name, driver, net.total_capacitance, slew,
                                              output_edge(driver, edge))
                stage = Stage(f"{driver}_{edge}_{net.name}", [f"xnet_{{pin}} {' '.join(nodes)} {name}"],
                              driver=driver, in_edge=edge, expected=max(delay, 0.0) + out_slew + wire,
                              slew=out_slew)
                for sink in sinks:
                    node = f"s{sink[3:]}_{{pin}}"
                    stage.load.append(cell_line(RECEIVER, f"{sink}_{{pin}}", (node, f"y{sink[3:]}_{{pin}}")))
                    stage.probes[sink] = node.format(pin=stage.pin)
                stages.append(stage)
    return stages, includes


def read_nets(corner_name, nets=None):
    try:
        paths = net_paths(nets or NETS)
    except FileNotFoundError as error:
        raise CheckError(str(error)) from None
    temp = corner(corner_name).temp
    return [(path, resistor_values(path, temp)) for path in paths]


def spef_files(corner_name):
    from ..nets import spef_files as listed

    return listed(corner_name)


def standing_forms(corner_name, forms=FORMS, left=None):
    """The SPEF forms that signoff/pending does not leave out at the corner."""
    from ..liberty import left_out

    dropped = (left_out() if left is None else left).spef
    standing = [form for form in forms if (corner_name, form) not in dropped]
    if not standing:
        raise CheckError(f"signoff/pending leaves every SPEF form out at {corner_name}")
    return standing


def compare(corner_names, calculator=CALCULATOR, nets=None, files=spef_files, forms=FORMS, left=None):
    """One record a sink, form, driver, slew, input edge and corner: OpenSTA's arrival against ngspice."""
    if not corner_names:
        raise CheckError("no corner to check")
    if calculator not in (CALCULATOR, *REFERENCES):
        raise CheckError(f"unknown delay calculator {calculator}; known: {CALCULATOR} {' '.join(REFERENCES)}")
    try:
        net_names = [path.stem for path in net_paths(nets or NETS)]
    except FileNotFoundError as error:
        raise CheckError(str(error)) from None

    # every input is found before the first run
    plans = {}
    for corner_name in corner_names:
        standing = standing_forms(corner_name, forms, left)
        try:
            listed = files(corner_name)
        except (OSError, ValueError) as error:
            raise CheckError(f"SPEF files at {corner_name}: {error}") from None
        plans[corner_name] = (library(corner_name), index_slews(corner_name),
                              spef_table(listed, net_names, standing))
    if shutil.which("sta") is None:
        raise CheckError("OpenSTA (sta) not found on PATH")

    nets_by_corner = {corner_name: read_nets(corner_name, nets) for corner_name in corner_names}
    sinks = {path.stem: [sink.lower() for sink in read_net(path, values).sinks]
             for path, values in next(iter(nets_by_corner.values()))}

    # OpenSTA, one process a SPEF file
    tasks = [(corner_name, key, record) for corner_name, (_, _, table) in plans.items()
             for key, record in table.items()]

    def timed(task):
        corner_name, (net, _, _), record = task
        library_path, slews, _ = plans[corner_name]
        return sta_arrivals(library_path, record, calculator, slews, sinks[net])

    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        timings = dict(zip([(corner_name, key) for corner_name, key, _ in tasks], pool.map(timed, tasks)))

    # ngspice, stages of like speed sharing a deck, the longest decks first so that both cores finish together.
    # ngspice's expansion of the kit's transistor subcircuits grows faster than their count, so one deck of all
    # the stages of a corner and slew would cost more than these.
    runs = []
    for corner_name in corner_names:
        for label, slew in plans[corner_name][1].items():
            stages, includes = direct_stages(corner_name, slew, nets_by_corner[corner_name])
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
    return records


def duration(seconds):
    for unit, scale in (("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6)):
        if abs(seconds) < 1000 * scale:
            return f"{seconds / scale:.2f} {unit}"
    return f"{seconds * 1e3:.2f} ms"


def item(record):
    return (f"{record['corner']} {record['driver']} {record['form']} {record['slew']} slew {record['input_edge']} "
            f"{record['net']}")


def run(corner_names, calculator=CALCULATOR, nets=None, files=spef_files, forms=FORMS, left=None):
    """The table of stages and its verdict; a reference calculator is reported and never fails."""
    records = compare(corner_names, calculator, nets, files, forms, left)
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
    highest = worst(records)
    failed = [record for record in records if not record["pass"]]
    lines.append(f"worst {item(highest)} {highest['sink']}: {error_pct(highest):+.2f} %")
    verdict = f"{len(failed)} of {len(records)} sinks past {LIMIT_PCT:g} % with {calculator}"
    if calculator != CALCULATOR:
        lines.append(f"stages: reported only, {verdict}")
        return True, "\n".join(lines)
    lines.append(f"stages: {'FAIL' if failed else 'PASS'}, {verdict}")
    return not failed, "\n".join(lines)
