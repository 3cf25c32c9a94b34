import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parents[1] / "sta"
TIMEOUT = 300
CAP_UNIT, TIME_UNIT, RES_UNIT = 1e-12, 1e-9, 1e3
EDGES = {"^": "rise", "v": "fall"}

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
VALUE = rf"(?:{NUMBER}|---)"
PROBLEM = re.compile(r"^\s*(warning|error)\b", re.I)
MODULE = re.compile(r"^\s*module\s+(\S+?)\s*[(;]", re.M)

# report_parasitic_annotation
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
LISTED = re.compile(r"^ (\S+)$")

# read_spef.tcl
CAPACITANCE = re.compile(rf"^\s*(Pin|Wire|Total) capacitance: ({NUMBER})(?:-({NUMBER}))?\s*$")
PATH_PIN = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([\^v])\s+(\S+)\s+\(")
ARC = re.compile(r"^\S+ [\^v] -> \S+ ([\^v])$")
PI_MODEL = re.compile(rf"^Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER})")

# stage_arrivals.tcl
HEADER = re.compile(r"^ulv arrival (\S+) (\S+)$")
ARRIVAL = re.compile(rf"^ r ({VALUE}):({VALUE}) f ({VALUE}):({VALUE})$")


class StaError(RuntimeError):
    pass


def top_module(verilog):
    """The one module of a testbench netlist."""
    modules = MODULE.findall(Path(verilog).read_text())
    if len(modules) != 1:
        raise StaError(f"{verilog}: expected one module, found {len(modules)}")
    return modules[0]


def run_script(script, library, verilog, spef, **variables):
    """OpenSTA's output for one Tcl script on a testbench and its SPEF file, the paths and settings passed as
    ULV_STA_* variables; raises on a missing file, a missing sta or a non-zero exit."""
    paths = {"LIBERTY": Path(library), "VERILOG": Path(verilog), "SPEF": Path(spef)}
    for path in [*paths.values(), Path(script)]:
        if not path.is_file():
            raise StaError(f"file missing: {path}")
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("OpenSTA (sta) not found on PATH")
    environment = dict(os.environ, **{f"ULV_STA_{name}": str(value) for name, value in paths.items()},
                       **{f"ULV_STA_{name.upper()}": str(value) for name, value in variables.items()})
    try:
        process = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                                 stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StaError(f"{spef}: OpenSTA did not finish in {TIMEOUT} s") from None
    output = process.stdout + process.stderr
    if process.returncode != 0:
        raise StaError(f"{spef}: OpenSTA exited with {process.returncode}:\n{output}")
    return output


def problems(output):
    return [line for line in output.splitlines() if PROBLEM.match(line)]


def parse_report(output):
    """What read_spef.tcl prints: unannotated drivers, the net's capacitance, the driver's pi by output edge and
    each sink's wire delay.

    Capacitance entries are (min, max) in farads, "pi" maps "rise" and "fall" to (c_near, resistance, c_far) in
    farads and ohms, and "wire_delay" maps each sink pin to its wire delay in seconds by the edge at the sink.
    """
    result = {"unannotated": [], "partially unannotated": [], "capacitance": {}, "pi": {}, "wire_delay": {}}
    listing = None
    sink = None
    arc_edge = None
    for line in output.splitlines():
        found = ANNOTATION.match(line)
        if found:
            listing = result[found.group(2)]
            continue
        if listing is not None and line.startswith(" ") and len(line.split()) == 1:
            listing.append(line.strip())
            continue
        listing = None
        if line.startswith("sink "):
            sink = line.split()[1]
            continue
        capacitance = CAPACITANCE.match(line)
        if capacitance:
            low = float(capacitance.group(2)) * CAP_UNIT
            high = float(capacitance.group(3)) * CAP_UNIT if capacitance.group(3) else low
            result["capacitance"][capacitance.group(1).lower()] = (low, high)
            continue
        arc = ARC.match(line)
        if arc:
            arc_edge = EDGES[arc.group(1)]
            continue
        pi = PI_MODEL.match(line)
        if pi and arc_edge is not None:
            c_near, resistance, c_far = (float(value) for value in pi.groups())
            result["pi"][arc_edge] = (c_near * CAP_UNIT, resistance * RES_UNIT, c_far * CAP_UNIT)
            arc_edge = None
            continue
        pin = PATH_PIN.match(line)
        if pin and sink is not None and pin.group(3) == sink:
            edge = EDGES[pin.group(2)]
            result["wire_delay"].setdefault(sink, {})[edge] = float(pin.group(1).split()[-2]) * TIME_UNIT
    return result


def parse_arrivals(output):
    """What stage_arrivals.tcl prints: arrivals {(slew, pin): {"rise": s, "fall": s}} and the unannotated drivers
    {kind: [pin]}.

    Every line must be one that stage_arrivals.tcl or report_parasitic_annotation prints. An arrival is the
    max column of report_arrival, None where OpenSTA printed ---.
    """
    arrivals, unannotated, counts = {}, {}, {}
    listing, header = None, None
    for number, line in enumerate(output.splitlines(), 1):
        if PROBLEM.match(line):
            raise StaError(f"OpenSTA reported: {line.strip()}")
        if header is not None:
            arrival = ARRIVAL.match(line)
            if not arrival:
                raise StaError(f"OpenSTA line {number} after the header of {' '.join(header)} is no arrival: "
                               f"{line!r}")
            values = [None if text == "---" else float(text) * TIME_UNIT for text in arrival.groups()]
            arrivals[header] = {"rise": values[1], "fall": values[3]}
            header = None
            continue
        found = ANNOTATION.match(line)
        if found:
            kind = found.group(2)
            if kind in counts:
                raise StaError(f"OpenSTA line {number}: the {kind} drivers are listed twice")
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
                raise StaError(f"OpenSTA line {number}: arrival of {' '.join(header)} printed twice")
            continue
        raise StaError(f"OpenSTA line {number} not understood: {line!r}")
    if header is not None:
        raise StaError(f"OpenSTA printed no arrival for {' '.join(header)}")
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise StaError("OpenSTA printed no parasitic annotation report")
    for kind, count in counts.items():
        if len(unannotated[kind]) != count:
            raise StaError(f"OpenSTA counted {count} {kind} drivers and listed {len(unannotated[kind])}")
    return arrivals, unannotated


# adder_paths.tcl
STARTPOINT = re.compile(r"^Startpoint: (\S+) \(input port\)$")
ENDPOINT = re.compile(r"^Endpoint: (\S+) \(output port\)$")
PATH_LINES = ("Path Group: unconstrained", "Path Type: max")
COLUMNS = re.compile(r"^\s*Slew\s+Delay\s+Time\s+Description$")
RULE = re.compile(r"^-+$")
EXTERNAL = re.compile(rf"^\s*({NUMBER})\s+({NUMBER}) ([\^v]) input external delay$")
STEP = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER}) ([\^v]) (\S+) \((\S+)\)$")
DATA_ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
UNCONSTRAINED = "(Path is unconstrained)"
NO_PATHS = "No paths found."

# adder_sdf.tcl
ANNOTATED_HEAD = re.compile(r"^\s*Not\s*$|^Delay type\s+Total\s+Annotated\s+Annotated$")
ANNOTATED_ROW = re.compile(r"^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)"
                           r"\s+(\d+)\s+(\d+)\s+(\d+)$")
ANNOTATED_TOTAL = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)$")
END_GROUP = "max_delay/setup group unconstrained"
END_HEAD = re.compile(r"^\s*(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack)$")
END_ROW = re.compile(rf"^(\S+) \(output\)\s+INF\s+({NUMBER})\s+INF \(MET\)$")


@dataclass(frozen=True)
class TimedPath:
    """One path of an OpenSTA report, from an input port to an output port."""
    start: str
    end: str
    arrival: float         # s
    steps: tuple           # (pin, edge, slew s, arrival s, cell or "in"/"out") from the start port to the end port

    @property
    def start_edge(self):
        return self.steps[0][1]

    @property
    def end_edge(self):
        return self.steps[-1][1]

    @property
    def end_slew(self):
        return self.steps[-1][2]


def run_tcl(script, files, **variables):
    """OpenSTA's output for one Tcl script, its input files and settings passed as ULV_STA_* variables; raises on a
    missing input file, a missing sta or a non-zero exit."""
    for path in [*files.values(), script]:
        if not Path(path).is_file():
            raise StaError(f"file missing: {path}")
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("OpenSTA (sta) not found on PATH")
    settings = {**{name.upper(): value for name, value in files.items()},
                **{name.upper(): value for name, value in variables.items()}}
    environment = dict(os.environ, **{f"ULV_STA_{name}": str(value) for name, value in settings.items()})
    process = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = process.stdout + process.stderr
    if process.returncode != 0:
        raise StaError(f"{script}: OpenSTA exited with {process.returncode}:\n{output}")
    return output


def parse_paths(output):
    """What adder_paths.tcl prints: every unconstrained max path as a TimedPath, in the order printed.

    Every line must belong to a path of report_checks; a warning, an error or any other line fails.
    """
    paths, block = [], None
    lines = output.splitlines()
    for number, line in enumerate(lines, 1):
        if PROBLEM.match(line):
            raise StaError(f"OpenSTA line {number} reports: {line.strip()}")
        if block is None:
            started = STARTPOINT.match(line)
            if started:
                block = {"start": started.group(1), "line": number, "expect": "endpoint", "steps": []}
            elif line.strip() == NO_PATHS:
                if paths or any(text.strip() for text in lines[number:]):
                    raise StaError(f"OpenSTA line {number}: {NO_PATHS!r} beside other paths")
            elif line.strip():
                raise StaError(f"OpenSTA line {number} not understood: {line!r}")
            continue
        path = _path_line(block, line, number)
        if path is not None:
            paths.append(path)
            block = None
    if block is not None:
        raise StaError(f"OpenSTA's path from {block['start']} at line {block['line']} is cut short")
    return paths


def _path_line(block, line, number):
    """One line inside a path of report_checks; the finished TimedPath at its last line."""
    expect = block["expect"]
    problem = f"OpenSTA line {number} in the path from {block['start']} is not "
    if expect == "endpoint":
        ended = ENDPOINT.match(line)
        if not ended:
            raise StaError(problem + f"its endpoint: {line!r}")
        block.update(end=ended.group(1), expect=PATH_LINES[0])
    elif expect in PATH_LINES:
        if line != expect:
            raise StaError(problem + f"{expect!r}: {line!r}")
        block["expect"] = "blank" if expect == PATH_LINES[-1] else PATH_LINES[1]
    elif expect == "blank":
        if line.strip():
            raise StaError(problem + f"blank: {line!r}")
        block["expect"] = "columns"
    elif expect == "columns":
        if not COLUMNS.match(line):
            raise StaError(problem + f"the column heads: {line!r}")
        block["expect"] = "rule"
    elif expect == "rule":
        if not RULE.match(line):
            raise StaError(problem + f"a rule: {line!r}")
        block["expect"] = "external"
    elif expect == "external":
        external = EXTERNAL.match(line)
        if not external or float(external.group(2)) != 0:
            raise StaError(problem + f"an input delay of 0: {line!r}")
        block.update(edge=EDGES[external.group(3)], expect="step")
    elif expect == "step":
        step = STEP.match(line)
        if step:
            slew, _, time, edge, pin, cell = step.groups()
            block["steps"].append((pin, EDGES[edge], float(slew) * TIME_UNIT, float(time) * TIME_UNIT, cell))
            return None
        arrival = DATA_ARRIVAL.match(line)
        if not arrival:
            raise StaError(problem + f"a pin or the data arrival time: {line!r}")
        block.update(arrival=float(arrival.group(1)) * TIME_UNIT, expect="closing rule")
    elif expect == "closing rule":
        if not RULE.match(line):
            raise StaError(problem + f"a rule: {line!r}")
        block["expect"] = "unconstrained"
    elif expect == "unconstrained":
        if line != UNCONSTRAINED:
            raise StaError(problem + f"{UNCONSTRAINED!r}: {line!r}")
        return _timed_path(block)
    return None


def _timed_path(block):
    steps = tuple(block["steps"])
    where = f"OpenSTA's path from {block['start']} at line {block['line']}"
    if len(steps) < 2 or steps[0][4] != "in" or steps[-1][4] != "out":
        raise StaError(f"{where} does not run from an input port to an output port")
    if steps[0][0] != block["start"] or steps[-1][0] != block["end"] or steps[0][1] != block["edge"]:
        raise StaError(f"{where} does not start and end at its start and end points")
    if abs(steps[-1][3] - block["arrival"]) > 1e-6 * TIME_UNIT:
        raise StaError(f"{where} arrives at {block['arrival']:.6g} s but its last pin at {steps[-1][3]:.6g} s")
    return TimedPath(block["start"], block["end"], block["arrival"], steps)


def parse_readback(output):
    """What adder_sdf.tcl prints: the arcs of report_annotated_delay {kind: (total, annotated, not annotated)} with
    kind "total" for the sum, and the worst end point with its arrival (pin, s)."""
    rows, worst = {}, None
    for number, line in enumerate(output.splitlines(), 1):
        if PROBLEM.match(line):
            raise StaError(f"OpenSTA line {number} reports: {line.strip()}")
        row = ANNOTATED_ROW.match(line) or ANNOTATED_TOTAL.match(line)
        if row:
            kind = row.group(1) if row.re is ANNOTATED_ROW else "total"
            if kind in rows:
                raise StaError(f"OpenSTA line {number}: {kind} printed twice")
            rows[kind] = tuple(int(value) for value in row.groups()[-3:])
            continue
        ended = END_ROW.match(line)
        if ended:
            if worst is not None:
                raise StaError(f"OpenSTA line {number}: a second worst end point")
            worst = (ended.group(1), float(ended.group(2)) * TIME_UNIT)
            continue
        if (not line.strip() or RULE.match(line) or ANNOTATED_HEAD.match(line) or line == END_GROUP
                or END_HEAD.match(line)):
            continue
        raise StaError(f"OpenSTA line {number} not understood: {line!r}")
    if "total" not in rows or len(rows) < 2:
        raise StaError("OpenSTA printed no annotated delay report")
    if worst is None:
        raise StaError("OpenSTA printed no worst end point after read_sdf")
    return rows, worst
