import itertools
import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import kit
from .arcs import FunctionError, parse_function
from .characterise import index_slews
from .corners import corner
from .deck import RETRIES, Point, netlist_path, port_node, ramp_times, time_steps
from .liberty import library_path, read_capacitance
from .report import duration
from .runner import SimulationError, build_dir, fill, simulate_many, write_atomic
from .sta import SCRIPTS, parse_paths, parse_readback, run_tcl
from .stage import cell_line, deck_header, input_sources, input_node, measured, probe_measures
from .waveform import conventions

DESIGN = Path(__file__).resolve().parents[1] / "rtl" / "adder4.v"
TOP = "adder4"
CELLS_MAP = SCRIPTS / "cells_map.v"
PATHS_SCRIPT = SCRIPTS / "adder_paths.tcl"
SDF_SCRIPT = SCRIPTS / "adder_sdf.tcl"
MAPPED_CELLS = ("nand3_1", "inv_2")
LOAD_CELL = "inv_2"
PATH_COUNT = 1000          # paths listed per end point and in all
MAX_INPUTS = 16            # primary inputs whose every level the path search tries
STOP_EXPECTED = 2          # stop time in expected arrivals after the input ramp
READBACK_TOLERANCE = 1e-4  # worst arrival from the SDF against the first run, relative

# the one Yosys message of a good run: ABC's note on a netlist without registers
YOSYS_KNOWN = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',)

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
BIT = re.compile(rf"^({IDENTIFIER})(?:\[(\d+)\])?$")
CONSTANT = re.compile(r"^1'[bh]([01])$")
DECLARATION = re.compile(rf"^(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({IDENTIFIER})$")
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\(([^()]*)\)$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\(([^()]*)\)$")


class AdderError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict             # pin -> net, a constant net being "1'b0" or "1'b1"
    line: int


@dataclass
class Netlist:
    path: Path
    module: str
    inputs: list           # port bits in declared order (a[0], ..., a[3], ..., cin)
    outputs: list
    instances: list

    def cells(self):
        return sorted({instance.cell for instance in self.instances})

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise AdderError(f"{self.path}: no instance {name}")


@dataclass(frozen=True)
class CellFunction:
    inputs: tuple
    output: str
    function: object       # callable of a dict of input levels


@dataclass(frozen=True)
class Pick:
    """The first timed path that a vector of the other inputs sensitises."""
    path: object           # sta.TimedPath
    vector: dict           # every other input -> 0 or 1
    vectors: int           # how many vectors sensitise it
    passed: int            # paths ahead of it that no vector sensitises
    worst: object          # the topological worst path


def adder_folder(corner_name):
    return build_dir() / "adder" / corner_name


def summary_path(corner_name):
    return build_dir() / "adder" / f"{corner_name}.json"


# mapping

def yosys_script(library, design, top, mapped):
    # abc -g NAND, since ABC's Liberty mapper needs a two-input gate that the libraries do not hold
    return "\n".join([f'read_verilog -noautowire "{design}"',
                      f"hierarchy -check -top {top}",
                      f"synth -top {top} -flatten -noabc",
                      "abc -g NAND",
                      "opt_clean -purge",
                      # a port driven straight from another net gets a buffer, which the map turns into two inverters
                      "insbuf -buf $_BUF_ A Y",
                      f'read_liberty -lib "{library}"',
                      f'techmap -map "{CELLS_MAP}"',
                      "opt_clean -purge",
                      f'write_verilog -noattr -noexpr "{mapped}"', ""])


def map_design(library, folder, design=DESIGN, top=TOP):
    """Yosys maps the design onto nand3_1 and inv_2 of the library; the mapped netlist, read and checked."""
    for path in (library, design, CELLS_MAP):
        if not Path(path).is_file():
            raise FileNotFoundError(f"file missing: {path}")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise FileNotFoundError("Yosys (yosys) not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    mapped, script, log = folder / f"{top}_mapped.v", folder / f"{top}.ys", folder / f"{top}_yosys.log"
    mapped.unlink(missing_ok=True)
    script.write_text(yosys_script(Path(library).resolve(), Path(design).resolve(), top, mapped.resolve()))
    # ABC hangs where TMPDIR is long and TERM unset, so its temporary files go to /tmp
    process = subprocess.run([yosys, "-q", "-l", str(log), "-s", str(script)], env=dict(os.environ, TMPDIR="/tmp"),
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
    unknown = [line for line in (process.stdout + process.stderr).splitlines()
               if line.strip() and line.strip() not in YOSYS_KNOWN]
    if process.returncode != 0 or unknown:
        raise AdderError(f"{script}: Yosys exited with {process.returncode} and printed "
                         + ("\n".join(unknown) or "nothing") + f"; its log is {log}")
    return mapped_netlist(mapped)


def mapped_netlist(path):
    """A mapped netlist, read and refused unless it holds nand3_1 and inv_2 alone."""
    netlist = read_netlist(path)
    allowed = {kit.cell_name(cell) for cell in MAPPED_CELLS}
    for instance in netlist.instances:
        if instance.cell not in allowed:
            raise AdderError(f"{path}:{instance.line}: {instance.name} is a {instance.cell}; only "
                             f"{' and '.join(sorted(allowed))} may stand in the mapped netlist, so map its gate "
                             f"in {CELLS_MAP}")
    return netlist


def _statements(path):
    """The statements of a Verilog file with the line each starts on, and the text after the last one with its
    line; comments are blanked."""
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    statements = [(text.count("\n", 0, match.start(1)) + 1, " ".join(match.group(1).split()))
                  for match in re.finditer(r"\s*([^;]*);", text)]
    tail = text.rfind(";") + 1
    rest = re.search(r"\S", text[tail:])
    tail_line = text.count("\n", 0, tail + (rest.start() if rest else 0)) + 1
    return statements, " ".join(text[tail:].split()), tail_line


def read_netlist(path):
    """A gate-level netlist as Yosys writes it (write_verilog -noattr -noexpr): one module of declarations and
    cell instances. An assign, a bus connected whole, an x or z constant or any other statement is refused."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist missing: {path}")
    statements, tail, tail_line = _statements(path)
    if tail != "endmodule":
        raise AdderError(f"{path}:{tail_line}: the module does not end with endmodule")
    if not statements:
        raise AdderError(f"{path}: no module")
    first, header = statements[0]
    module = MODULE.match(header)
    if not module:
        raise AdderError(f"{path}:{first}: not a module header: {header[:80]!r}")
    widths, inputs, outputs, instances = {}, [], [], []
    for line, statement in statements[1:]:
        declared = DECLARATION.match(statement)
        if declared:
            kind, high, low, name = declared.groups()
            bits = ([f"{name}[{index}]" for index in _range(int(high), int(low))] if high is not None else [name])
            if name in widths and widths[name] != bits:
                raise AdderError(f"{path}:{line}: {name} is declared twice with other widths")
            widths[name] = bits
            {"input": inputs, "output": outputs}.get(kind, []).extend(bits)
            continue
        if statement.startswith("assign "):
            raise AdderError(f"{path}:{line}: {statement!r}; the mapped netlist may hold cell instances only, so "
                             "map the buffer or constant behind it")
        placed = INSTANCE.match(statement)
        if not placed:
            raise AdderError(f"{path}:{line}: statement not understood: {statement[:80]!r}")
        cell, name, text = placed.groups()
        pins = {}
        for part in [part.strip() for part in text.split(",")] if text.strip() else []:
            connection = CONNECTION.match(part)
            if not connection:
                raise AdderError(f"{path}:{line}: connection of {name} not understood: {part!r}")
            pins[connection.group(1)] = _net(path, line, connection.group(2).strip(), widths)
        instances.append(Instance(name, cell, pins, line))
    ports = [port.strip() for port in module.group(2).split(",") if port.strip()]
    undeclared = [port for port in ports if port not in widths]
    if undeclared:
        raise AdderError(f"{path}:{first}: ports {' '.join(undeclared)} are not declared")
    return Netlist(path, module.group(1), inputs, outputs, instances)


def _range(high, low):
    return range(low, high + 1) if high >= low else range(low, high - 1, -1)


def _net(path, line, text, widths):
    constant = CONSTANT.match(text)
    if constant:
        return f"1'b{constant.group(1)}"
    bit = BIT.match(text)
    if not bit or bit.group(1) not in widths:
        raise AdderError(f"{path}:{line}: net {text!r} is not a declared bit or a 0 or 1")
    name = text if bit.group(2) is not None else bit.group(1)
    if name not in widths[bit.group(1)]:
        raise AdderError(f"{path}:{line}: {text!r} is not one bit of {bit.group(1)}")
    return name


# logic

def cell_functions(library, cells):
    """The input pins, output pin and function of each named cell of a library, from its function attribute."""
    path = Path(library)
    if not path.is_file():
        raise FileNotFoundError(f"library missing: {path}")
    try:
        groups = {str(cell.args[0]).strip('"'): cell for cell in parse_liberty(path.read_text()).get_groups("cell")}
    except Exception as error:
        raise AdderError(f"{path}: does not parse: {error}") from None
    functions = {}
    for name in cells:
        if name not in groups:
            raise AdderError(f"{path}: no cell {name}")
        pins = groups[name].get_groups("pin")
        inputs = tuple(str(pin.args[0]).strip('"') for pin in pins if str(pin["direction"]).strip('"') == "input")
        outputs = [pin for pin in pins if str(pin["direction"]).strip('"') == "output"]
        if len(outputs) != 1 or outputs[0]["function"] is None or groups[name]["three_state"] is not None:
            raise AdderError(f"{path}: {name} is not a cell of one output with a function")
        try:
            function = parse_function(str(outputs[0]["function"]).strip('"'), inputs)
        except FunctionError as error:
            raise AdderError(f"{path}: {name}: {error}") from None
        functions[name] = CellFunction(inputs, str(outputs[0].args[0]).strip('"'), function)
    return functions


def levels_order(netlist, functions):
    """The instances in an order that evaluates every input before its gate; a net of no driver, of two drivers,
    or a loop is refused."""
    drivers = {net: None for net in netlist.inputs}
    for instance in netlist.instances:
        cell = functions[instance.cell]
        if set(instance.pins) != {*cell.inputs, cell.output}:
            raise AdderError(f"{netlist.path}:{instance.line}: {instance.name} connects {sorted(instance.pins)}, "
                             f"the library's {instance.cell} has {sorted({*cell.inputs, cell.output})}")
        net = instance.pins[cell.output]
        if net in drivers or net.startswith("1'b"):
            raise AdderError(f"{netlist.path}:{instance.line}: {instance.name} drives {net}, which has a driver")
        drivers[net] = instance
    undriven = [net for net in netlist.outputs if net not in drivers]
    undriven += [net for instance in netlist.instances for net in instance.pins.values()
                 if net not in drivers and not net.startswith("1'b")]
    if undriven:
        raise AdderError(f"{netlist.path}: {' '.join(dict.fromkeys(undriven))} has no driver")
    order, placed = [], set(netlist.inputs)
    waiting = list(netlist.instances)
    while waiting:
        ready = [instance for instance in waiting
                 if all(net in placed or net.startswith("1'b")
                        for pin, net in instance.pins.items() if pin != functions[instance.cell].output)]
        if not ready:
            raise AdderError(f"{netlist.path}: a loop through {' '.join(instance.name for instance in waiting)}")
        for instance in ready:
            order.append(instance)
            placed.add(instance.pins[functions[instance.cell].output])
        waiting = [instance for instance in waiting if instance not in ready]
    return order


def evaluate(order, functions, levels):
    """Every net's level for one level (0 or 1) on every primary input."""
    values = {"1'b0": 0, "1'b1": 1, **levels}
    for instance in order:
        cell = functions[instance.cell]
        values[instance.pins[cell.output]] = int(cell.function({pin: values[instance.pins[pin]]
                                                                for pin in cell.inputs}))
    return values


def truth_table(netlist, functions):
    """Every net's levels for each assignment of the primary inputs, keyed by the input levels in port order."""
    if len(netlist.inputs) > MAX_INPUTS:
        raise AdderError(f"{netlist.path}: {len(netlist.inputs)} inputs, more than the {MAX_INPUTS} whose every "
                         "assignment the path search tries")
    order = levels_order(netlist, functions)
    return {values: evaluate(order, functions, dict(zip(netlist.inputs, values)))
            for values in itertools.product((0, 1), repeat=len(netlist.inputs))}


def path_gates(netlist, path):
    """(instance, input pin, output pin) along a timed path, checked against the netlist."""
    inner = path.steps[1:-1]
    if len(inner) % 2:
        raise AdderError(f"path from {path.start} to {path.end}: a gate's input or output pin is missing")
    gates = []
    for (in_pin, *_), (out_pin, *_) in zip(inner[::2], inner[1::2]):
        name, pin_in = in_pin.rsplit("/", 1)
        out_name, pin_out = out_pin.rsplit("/", 1)
        if name != out_name:
            raise AdderError(f"path from {path.start} to {path.end}: {in_pin} and {out_pin} are not one gate")
        gates.append((netlist.instance(name), pin_in, pin_out))
    return gates


def sensitising_vectors(netlist, functions, table, path):
    """Every assignment of the other primary inputs under which each gate of the path follows its path input,
    with every side input at one level before and after the start's edge, and every node of the path moving as
    the path's edges say. The start toggles and every other input is held."""
    if path.start not in netlist.inputs:
        raise AdderError(f"{netlist.path}: the path's start {path.start} is no input")
    gates = path_gates(netlist, path)
    edges = [(path.start, path.start_edge)]
    edges += [(instance.pins[pin], edge) for (instance, _, pin), (_, edge, *_) in zip(gates, path.steps[2::2])]
    others = [net for net in netlist.inputs if net != path.start]
    position = netlist.inputs.index(path.start)
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        low = table[values[:position] + (0,) + values[position:]]
        high = table[values[:position] + (1,) + values[position:]]
        before, after = (low, high) if path.start_edge == "rise" else (high, low)
        if any(before[net] != (edge == "fall") or after[net] != (edge == "rise") for net, edge in edges):
            continue
        if all(_follows(functions[instance.cell], instance, pin, before, after) for instance, pin, _ in gates):
            found.append(dict(zip(others, values)))
    return found


def _follows(cell, instance, pin, before, after):
    sides = {side: before[instance.pins[side]] for side in cell.inputs if side != pin}
    if any(after[instance.pins[side]] != level for side, level in sides.items()):
        return False
    return cell.function({**sides, pin: 0}) != cell.function({**sides, pin: 1})


def first_sensitised(paths, netlist, functions, table=None):
    """The latest-arriving path that some vector sensitises, its first vector, and the paths passed over."""
    ordered = sorted(paths, key=lambda path: -path.arrival)
    if not ordered:
        raise AdderError(f"{netlist.path}: OpenSTA listed no path")
    table = truth_table(netlist, functions) if table is None else table
    for passed, path in enumerate(ordered):
        vectors = sensitising_vectors(netlist, functions, table, path)
        if vectors:
            return Pick(path, vectors[0], len(vectors), passed, ordered[0])
    raise AdderError(f"{netlist.path}: none of the {len(ordered)} paths that OpenSTA listed is sensitised by any "
                     "level of the other inputs")


# OpenSTA

def inverter_load(library):
    """The inv_2 input's rise and fall capacitance in the library, in farads."""
    found = read_capacitance(library).get((kit.cell_name(LOAD_CELL), "A"))
    if found is None:
        raise AdderError(f"{library}: no {LOAD_CELL} input A")
    return found["rise"], found["fall"]


def time_paths(library, netlist, slew, folder, count=PATH_COUNT):
    """OpenSTA's paths in arrival order with the slew on every input and one inv_2 input on every output, and
    the SDF that it writes beside the netlist."""
    rise, fall = inverter_load(library)
    sdf = Path(folder) / f"{netlist.module}.sdf"
    sdf.unlink(missing_ok=True)
    output = run_tcl(PATHS_SCRIPT, {"liberty": library, "verilog": netlist.path}, top=netlist.module,
                     slew=f"{slew * 1e9:.9g}", load_rise=f"{rise * 1e12:.9g}", load_fall=f"{fall * 1e12:.9g}",
                     paths=count, sdf=sdf)
    paths = parse_paths(output)
    if not paths:
        raise AdderError(f"{netlist.path}: OpenSTA listed no path")
    if not sdf.is_file():
        raise FileNotFoundError(f"OpenSTA wrote no SDF: {sdf} missing")
    return sorted(paths, key=lambda path: -path.arrival), sdf


def read_back(library, netlist, sdf, paths):
    """OpenSTA reads the SDF back: no warning, every arc annotated, and the worst arrival of the first run."""
    if not Path(sdf).is_file():
        raise FileNotFoundError(f"SDF missing: {sdf}")
    rows, (end, arrival) = parse_readback(run_tcl(SDF_SCRIPT, {"liberty": library, "verilog": netlist.path,
                                                               "sdf": sdf}, top=netlist.module))
    missed = {kind: row[2] for kind, row in rows.items() if row[2]}
    if missed:
        raise AdderError(f"{sdf}: arcs left unannotated: {missed}")
    if not paths:
        raise AdderError(f"{netlist.path}: no timed path to compare the SDF with")
    worst = max(path.arrival for path in paths)
    ends = {path.end for path in paths if worst - path.arrival <= READBACK_TOLERANCE * worst}
    if end not in ends or abs(arrival - worst) > READBACK_TOLERANCE * worst:
        raise AdderError(f"{sdf}: read back, the worst path ends at {end} at {arrival:.6g} s, against "
                         f"{' or '.join(sorted(ends))} at {worst:.6g} s from the library")
    return rows["total"][1]


# transistor level

def node(net):
    if net == "1'b1":
        return "vpwr"
    if net == "1'b0":
        return "vgnd"
    return "w_" + re.sub(r"\W", "_", net)


def path_deck(corner_name, netlist, path, vector, slew, scale=1.0):
    """The whole netlist at transistor level: the path's start ramps at the slew, every other input is held at
    its level, and one inv_2 loads every output."""
    corn = corner(corner_name)
    conv = conventions(corner_name)
    vdd = corn.vdd
    nets = {net for instance in netlist.instances for net in instance.pins.values()} | set(netlist.outputs)
    names = {}
    for net in nets | set(netlist.inputs):
        names.setdefault(node(net), []).append(net)
    clashes = [" and ".join(sorted(group)) for group in names.values() if len(group) > 1]
    if clashes:
        raise AdderError(f"{netlist.path}: nets {', '.join(clashes)} share a deck node")
    edge, end_edge = path.start_edge, path.end_edge
    held = {net: "vpwr" if level else "vgnd" for net, level in vector.items()}
    nodes = {**{net: node(net) for net in nets}, **held, path.start: input_node(edge)}

    t_start, t_end = ramp_times(Point("ramp", slew, 0.0), conv)
    tstop = (t_end + STOP_EXPECTED * (path.arrival + path.end_slew)) * scale
    # the step follows the path's fastest edge, with breakpoints across an input ramp much shorter than that
    tmax, breaks = time_steps(t_start, t_end, tstop, min(step[2] for step in path.steps[2:]))

    body = []
    for instance in netlist.instances:
        view = kit.cell_view(instance.cell)
        ports = [nodes[instance.pins[port]] if port in instance.pins else port_node(port) for port in view.ports]
        body.append(f"x{node(instance.name)[2:]} {' '.join(ports)} {view.name}")
    for net in netlist.outputs:
        body.append(cell_line(LOAD_CELL, f"load_{nodes[net]}", (nodes[net], f"y_{nodes[net]}")))
    cells = list(dict.fromkeys([*netlist.cells(), kit.cell_name(LOAD_CELL)]))
    measures = probe_measures("path", None, edge, end_edge, vdd, conv, {"end": nodes[path.end]})
    text = fill("stage.sp", title=f"{netlist.module} {path.start} {edge} to {path.end} {end_edge} {corn.name}",
                header=deck_header(corn), netlists="\n".join(f".include {netlist_path(cell)}" for cell in cells),
                includes="", temp=corn.temp, abstol=f"{corn.abstol:.3e}", vntol=f"{corn.vntol:.3e}", vdd=vdd,
                sources="\n".join(input_sources([edge], vdd, t_start, t_end, breaks, conv)), stages="\n".join(body),
                tmax=f"{tmax:.4e}", tstop=f"{tstop:.6e}", measures="\n".join(measures))
    return text, ["path__end"]


def simulate_paths(jobs):
    """jobs: dicts of path_deck's arguments; each path's delay and end slew in seconds, run longer where the end
    has not settled."""
    results = [None] * len(jobs)
    pending = {index: 1.0 for index in range(len(jobs))}
    for _ in range(RETRIES + 1):
        if not pending:
            break
        decks = {index: path_deck(**jobs[index], scale=scale) for index, scale in pending.items()}
        outputs = simulate_many(decks.values())
        still = {}
        for (index, (text, keys)), output in zip(decks.items(), outputs):
            if output[keys[0]] == "unsettled":
                still[index] = pending[index] * 4
                continue
            results[index] = measured(text, keys[0], output[keys[0]])
        pending = still
    if pending:
        raise SimulationError("the end of the adder's path never settled after "
                              f"{RETRIES} longer runs at {' '.join(jobs[index]['corner_name'] for index in pending)}")
    return results


# the step

def prepare(corner_name):
    """Map, time, write and read back the SDF, and pick the path to simulate at one corner."""
    library = library_path(corner_name)
    folder = adder_folder(corner_name)
    netlist = map_design(library, folder)
    functions = cell_functions(library, netlist.cells())
    slew = index_slews(corner_name)[0]
    paths, sdf = time_paths(library, netlist, slew, folder)
    annotated = read_back(library, netlist, sdf, paths)
    pick = first_sensitised(paths, netlist, functions)
    return {"corner": corner_name, "netlist": netlist, "sdf": sdf, "slew": slew,
            "paths": paths, "annotated": annotated, "pick": pick}


def vector_text(vector):
    return " ".join(f"{net}={level}" for net, level in vector.items())


def path_text(path):
    return f"{path.start} {path.start_edge} to {path.end} {path.end_edge}"


def record(plan, delay):
    pick = plan["pick"]
    counts = {kit.cell_name(cell): 0 for cell in MAPPED_CELLS}
    for instance in plan["netlist"].instances:
        counts[instance.cell] += 1
    return {"corner": plan["corner"], "netlist": str(plan["netlist"].path), "sdf": str(plan["sdf"]),
            "cells": counts, "slew": plan["slew"], "paths": len(plan["paths"]), "annotated": plan["annotated"],
            "path": path_text(pick.path), "pins": [step[0] for step in pick.path.steps],
            "vector": vector_text(pick.vector), "vectors": pick.vectors, "passed": pick.passed,
            "worst": path_text(pick.worst), "worst_arrival": pick.worst.arrival, "sta": pick.path.arrival,
            "spice": delay}


def time_adder(corner_names):
    """The adder at each corner: mapped, timed, its SDF read back, its first sensitised path simulated; one
    record a corner, also written to build/adder/CORNER.json."""
    plans = [prepare(corner_name) for corner_name in corner_names]
    delays = simulate_paths([dict(corner_name=plan["corner"], netlist=plan["netlist"], path=plan["pick"].path,
                                  vector=plan["pick"].vector, slew=plan["slew"]) for plan in plans])
    records = []
    for plan, (delay, _) in zip(plans, delays):
        found = record(plan, delay)
        write_atomic(summary_path(plan["corner"]), json.dumps(found, indent=1) + "\n")
        records.append(found)
    return records


def error_pct(sta, spice):
    return 100 * (sta - spice) / abs(spice)


def adder_summary(found):
    gap = 100 * (found["worst_arrival"] - found["sta"]) / found["worst_arrival"]
    return (f"{found['corner']}: {found['path']} ({found['vector']}, {found['vectors']} vectors), OpenSTA "
            f"{duration(found['sta'])}, ngspice {duration(found['spice'])} "
            f"({error_pct(found['sta'], found['spice']):+.2f} %), {gap:.2f} % below the worst path {found['worst']}, "
            f"{found['passed']} false {'path' if found['passed'] == 1 else 'paths'} passed over, "
            f"{summary_path(found['corner'])}")
