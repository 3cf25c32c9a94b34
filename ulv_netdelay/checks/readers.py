import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import kit
from ..liberty import library_name
from ..runner import build_dir
from .kitarcs import CheckError

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "read_spef.tcl"
TIMEOUT = 300
PROBLEM = re.compile(r"^\s*(warning|error)\b", re.I)
FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
CAPACITANCE = re.compile(rf"^\s*(Pin|Wire|Total) capacitance: ({NUMBER})(?:-({NUMBER}))?\s*$")
PATH_PIN = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([\^v])\s+(\S+)\s+\(")
ARC = re.compile(r"^\S+ [\^v] -> \S+ ([\^v])$")
PI_MODEL = re.compile(rf"^Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER})")
EDGES = {"^": "rise", "v": "fall"}
MODULE = re.compile(r"^\s*module\s+(\S+?)\s*[(;]", re.M)
SPEF_NET = re.compile(r"^\*D_NET\s+\S+\s+(\S+)", re.M)
SPEF_SINK = re.compile(r"^\*I\s+([^:\s]+):(\S+)\s+I\b", re.M)
CAP_UNIT, TIME_UNIT, RES_UNIT = 1e-12, 1e-9, 1e3


def _top(verilog_path):
    modules = MODULE.findall(verilog_path.read_text())
    if len(modules) != 1:
        raise CheckError(f"{verilog_path}: expected one module, found {len(modules)}")
    return modules[0]


def run_script(script, library, verilog, spef, **variables):
    """OpenSTA's output for one Tcl script on a testbench and its SPEF file, the paths and settings passed as
    ULV_STA_* variables; raises on a missing file, a missing sta or a non-zero exit."""
    paths = {"LIBERTY": Path(library), "VERILOG": Path(verilog), "SPEF": Path(spef)}
    for path in [*paths.values(), Path(script)]:
        if not path.is_file():
            raise CheckError(f"file missing: {path}")
    sta = shutil.which("sta")
    if sta is None:
        raise CheckError("OpenSTA (sta) not found on PATH")
    environment = dict(os.environ, **{f"ULV_STA_{name}": str(value) for name, value in paths.items()},
                       **{f"ULV_STA_{name.upper()}": str(value) for name, value in variables.items()})
    try:
        process = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                                 stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{spef}: OpenSTA did not finish in {TIMEOUT} s") from None
    output = process.stdout + process.stderr
    if process.returncode != 0:
        raise CheckError(f"{spef}: OpenSTA exited with {process.returncode}:\n{output}")
    return output


def run_sta(lib_path, verilog_path, spef_path, driver="drv/Y"):
    """OpenSTA's output for the SPEF file; raises on a missing file, a missing sta or a non-zero exit."""
    if not Path(verilog_path).is_file():
        raise CheckError(f"file missing: {verilog_path}")
    return run_script(SCRIPT, lib_path, verilog_path, spef_path, top=_top(Path(verilog_path)), driver=driver)


def parse_report(output):
    """Unannotated drivers, the net's capacitance, the driver's pi by output edge and each sink's wire delay.

    Capacitance entries are (min, max) in farads, "pi" maps "rise" and "fall" to (c_near, resistance, c_far) in
    farads and ohms, and "wire_delay" maps each sink pin to its wire delay in seconds by the edge at the sink.
    """
    result = {"unannotated": [], "partially unannotated": [], "capacitance": {}, "pi": {}, "wire_delay": {}}
    listing = None
    sink = None
    arc_edge = None
    for line in output.splitlines():
        found = FOUND.match(line)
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


def _compare_load(spef_path, report):
    """The driver's pi on each edge against wire plus pins, and OpenSTA's wire capacitance against the file's."""
    # pi on each output edge
    low, high = report["capacitance"]["total"]
    for edge in ("rise", "fall"):
        if edge not in report["pi"]:
            raise CheckError(f"{spef_path}: OpenSTA shows no pi model at the driver for the {edge} output")
        c_near, _, c_far = report["pi"][edge]
        if not 0.99 * low <= c_near + c_far <= 1.01 * high:
            raise CheckError(f"{spef_path}: OpenSTA's pi for the {edge} output holds {c_near + c_far:.4g} F, "
                             f"against {low:.4g} F to {high:.4g} F of wire and pins")

    # wire against the file
    nets = SPEF_NET.findall(Path(spef_path).read_text())
    if len(nets) != 1:
        raise CheckError(f"{spef_path}: expected one *D_NET, found {len(nets)}")
    declared = float(nets[0]) * CAP_UNIT
    seen = report["capacitance"]["wire"][1]
    if not abs(seen - declared) <= 0.01 * declared:
        raise CheckError(f"{spef_path}: OpenSTA's wire capacitance {seen:.4g} F differs from the "
                         f"{declared:.4g} F in the file")


def check_spef(lib_path, verilog_path, spef_path, driver="drv/Y"):
    """Read the SPEF file with OpenSTA and fail on any warning or error, or if the driver stays unannotated.

    Returns the parsed report (parse_report) with "load", OpenSTA's largest total capacitance on the driver pin
    in farads, and "output", the text that OpenSTA printed.
    """
    output = run_sta(lib_path, verilog_path, spef_path, driver)
    problems = [line for line in output.splitlines() if PROBLEM.match(line)]
    if problems:
        raise CheckError(f"{spef_path}: OpenSTA reported:\n" + "\n".join(problems))
    report = parse_report(output)
    for kind in ("unannotated", "partially unannotated"):
        if driver in report[kind]:
            raise CheckError(f"{spef_path}: driver {driver} is {kind} after read_spef")
    if set(report["capacitance"]) != {"pin", "wire", "total"}:
        raise CheckError(f"{spef_path}: no net capacitance in the OpenSTA report:\n{output}")
    _compare_load(spef_path, report)
    sinks = [f"{instance}/{pin}" for instance, pin in SPEF_SINK.findall(Path(spef_path).read_text())]
    if not sinks:
        raise CheckError(f"{spef_path}: no sink pin in *CONN")
    for sink in sinks:
        edges = report["wire_delay"].get(sink, {})
        if set(edges) != {"rise", "fall"}:
            raise CheckError(f"{spef_path}: no rise and fall arrival at {sink} in the OpenSTA report:\n{output}")
    report["load"] = report["capacitance"]["total"][1]
    report["output"] = output
    return report


def run(corners):
    """OpenSTA reads every SPEF file of each signed corner with its netlist and library.

    A detailed file is read with the nominal library, and a reduced file with its own corner's.
    """
    from ..nets import spef_files, spef_folder

    lines, read = [], set()
    for corner_name in corners:
        for record in spef_files(corner_name):
            if record.spef in read:
                continue
            read.add(record.spef)
            library_corner = kit.NOMINAL_CORNER if record.form == "detailed" else corner_name
            library = build_dir() / "lib" / f"{library_name(library_corner)}.lib"
            report = check_spef(library, record.verilog, record.spef, f"drv/{kit.cell_view(record.driver).output}")
            lines.append(f"{record.spef.relative_to(spef_folder())} at {library_corner}: read with no warning, "
                         f"driver load {report['load'] * 1e15:.3f} fF")
    lines.append(f"readers: PASS, {len(read)} SPEF files")
    return "\n".join(lines)
