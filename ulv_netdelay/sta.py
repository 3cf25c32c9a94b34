import os
import re
import shutil
import subprocess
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
