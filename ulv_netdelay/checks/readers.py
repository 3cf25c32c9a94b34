import os
import re
import shutil
import subprocess
from pathlib import Path

from .kitarcs import CheckError

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "read_spef.tcl"
TIMEOUT = 300
PROBLEM = re.compile(r"^\s*(warning|error)\b", re.I)
FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
CAPACITANCE = re.compile(rf"^\s*(Pin|Wire|Total) capacitance: ({NUMBER})(?:-({NUMBER}))?\s*$")
PATH_PIN = re.compile(rf"^\s*((?:{NUMBER}\s+)+)[\^v]\s+(\S+)\s+\(")
MODULE = re.compile(r"^\s*module\s+(\S+?)\s*[(;]", re.M)
SPEF_NET = re.compile(r"^\*([DR])_NET\s+\S+\s+(\S+)", re.M)
SPEF_PIN_CAP = re.compile(r'"PIN_CAP\s+(\w+)"')
CAP_UNIT, TIME_UNIT = 1e-12, 1e-9


def _top(verilog_path):
    modules = MODULE.findall(verilog_path.read_text())
    if len(modules) != 1:
        raise CheckError(f"{verilog_path}: expected one module, found {len(modules)}")
    return modules[0]


def run_sta(lib_path, verilog_path, spef_path, driver="drv/Y"):
    """OpenSTA's output for the SPEF file; raises on a missing file, a missing sta or a non-zero exit."""
    paths = [Path(lib_path), Path(verilog_path), Path(spef_path), SCRIPT]
    for path in paths:
        if not path.is_file():
            raise CheckError(f"file missing: {path}")
    sta = shutil.which("sta")
    if sta is None:
        raise CheckError("OpenSTA (sta) not found on PATH")
    environment = dict(os.environ, ULV_STA_LIBERTY=str(paths[0]), ULV_STA_VERILOG=str(paths[1]),
                       ULV_STA_SPEF=str(paths[2]), ULV_STA_TOP=_top(paths[1]), ULV_STA_DRIVER=driver)
    try:
        process = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                                 stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{spef_path}: OpenSTA did not finish in {TIMEOUT} s") from None
    output = process.stdout + process.stderr
    if process.returncode != 0:
        raise CheckError(f"{spef_path}: OpenSTA exited with {process.returncode}:\n{output}")
    return output


def parse_report(output):
    """Unannotated drivers, the driver net's capacitance (min, max) in farads and each sink's wire delay."""
    result = {"unannotated": [], "partially unannotated": [], "capacitance": {}, "wire_delay": {}}
    listing = None
    sink = None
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
        pin = PATH_PIN.match(line)
        if pin and sink is not None and pin.group(2) == sink:
            result["wire_delay"][sink] = float(pin.group(1).split()[-2]) * TIME_UNIT
    return result


def _compare_capacitance(spef_path, report):
    """OpenSTA's capacitance on the net against the total the file declares.

    OpenSTA takes an *R_NET pi model to include the pin capacitance. It subtracts the Liberty pin capacitance from
    a pi model of the wire alone, and drops one smaller than that without a word, so both cases are caught here.
    """
    text = Path(spef_path).read_text()
    nets = SPEF_NET.findall(text)
    if len(nets) != 1:
        raise CheckError(f"{spef_path}: expected one *D_NET or *R_NET, found {len(nets)}")
    kind, declared = nets[0][0], float(nets[0][1]) * CAP_UNIT
    flow = SPEF_PIN_CAP.search(text)
    pins_included = kind == "R" and flow is not None and flow.group(1) != "NONE"
    entry = "total" if pins_included else "wire"
    seen = report["capacitance"][entry][1]
    # the pi model is kept under the rise transition, so the total may move by the rise to fall pin spread
    pin_low, pin_high = report["capacitance"]["pin"]
    allowed = 0.01 * declared + (pin_high - pin_low if pins_included else 0.0)
    if not abs(seen - declared) <= allowed:
        hint = " (an *R_NET for OpenSTA must include the receivers' pin capacitance)" if kind == "R" else ""
        raise CheckError(f"{spef_path}: OpenSTA's {entry} capacitance {seen:.4g} F differs from the "
                         f"{declared:.4g} F in the file{hint}")


def check_spef(lib_path, verilog_path, spef_path, driver="drv/Y"):
    """Read the SPEF file with OpenSTA and fail on any warning or error, or if the driver stays unannotated.

    Returns the parsed report. Its "load" is OpenSTA's largest total capacitance on the driver pin in farads,
    "capacitance" holds the pin, wire and total values as (min, max) and "wire_delay" each sink's wire delay in
    seconds on the worst path through it.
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
    _compare_capacitance(spef_path, report)
    if not report["wire_delay"]:
        raise CheckError(f"{spef_path}: no sink arrival in the OpenSTA report:\n{output}")
    report["load"] = report["capacitance"]["total"][1]
    report["output"] = output
    return report
