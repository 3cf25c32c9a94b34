import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

LIBRARY = "sky130_fd_sc_hd"
NOMINAL_CORNER = "tt_025C_1v80"


class KitError(RuntimeError):
    pass


# kit location
DEFAULT_PDK_ROOT = "/opt/pdk"
DEFAULT_PDK = "sky130A"


def kit_environment():
    """PDK_ROOT and PDK as the flow uses them, an unset or empty variable taking its default."""
    return {"PDK_ROOT": os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT,
            "PDK": os.environ.get("PDK") or DEFAULT_PDK}


def pdk_root():
    return Path(kit_environment()["PDK_ROOT"])


def pdk_path():
    variables = kit_environment()
    path = Path(variables["PDK_ROOT"]) / variables["PDK"]
    if not path.is_dir():
        named = ", ".join(f"{name}={value}" + ("" if os.environ.get(name) else " by default")
                          for name, value in variables.items())
        raise KitError(f"process kit not found at {path} ({named})")
    return path


def combined_lib():
    return pdk_path() / "libs.tech" / "combined" / "sky130.lib.spice"


def cell_name(cell):
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"


def kit_liberty(corner):
    return pdk_path() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib"


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path.read_text(errors="strict")


@functools.lru_cache(maxsize=None)
def model_header(section, lib_path=None):
    """Every line of one section of the combined model library, includes made absolute."""
    path = Path(lib_path) if lib_path else combined_lib()
    lines = _read(path).splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1] == section:
            start = number
            break
    if start is None:
        raise KitError(f"section {section} not found in {path}")

    body = []
    for line in lines[start + 1:]:
        words = line.split()
        if words and words[0].lower() == ".endl":
            break
        if words and words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if not os.path.isabs(target):
                target = str(path.parent / target)
            if not Path(target).is_file():
                raise KitError(f"{path}: section {section} includes a missing file {target}")
            line = f".include {target}"
        elif words and words[0].lower() == ".lib":
            raise KitError(f"{path}: section {section} nests another .lib")
        body.append(line)
    else:
        raise KitError(f"section {section} in {path} has no .endl")
    return "\n".join(body) + "\n"


@dataclass(frozen=True)
class Conventions:
    input_threshold: float
    output_threshold: float
    slew_lower: float
    slew_upper: float
    slew_derate: float
    time_unit: float
    cap_unit: float
    voltage_unit: float
    leakage_unit: float
    current_unit: float
    resistance_unit: float
    max_transition: float
    unit_text: dict
    shape: tuple | None = None          # (time, share) of an input edge, see waveform.py; None is a straight ramp
    waveform_name: str = "ramp"

    @property
    def slew_fraction(self):
        return (self.slew_upper - self.slew_lower) / self.slew_derate


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}


def _unit(text, base):
    match = re.fullmatch(r"\s*(?:1(?:\.0*)?)?\s*([fpnumkM]?)" + base + r"\s*", text.strip('"'), re.I)
    if not match:
        raise KitError(f"unit not understood: {text}")
    prefix = match.group(1)
    if prefix == "M" and base.lower() == "ohm":
        return 1e6
    return _SCALE[prefix.lower() if prefix != "M" else "M"]


def _header_text(path):
    text = _read(path)
    match = re.search(r"^\s*cell\s*\(", text, re.M)
    if not match:
        raise KitError(f"{path}: no cell group after the header")
    return text, text[:match.start()] + "}\n"


@functools.lru_cache(maxsize=None)
def conventions(corner=NOMINAL_CORNER, path=None):
    """Thresholds, derate and units from a kit Liberty header."""
    path = Path(path) if path else kit_liberty(corner)
    _, header = _header_text(path)
    try:
        library = parse_liberty(header)
    except Exception as error:
        raise KitError(f"{path}: Liberty header does not parse: {error}") from error

    def number(name):
        value = library[name]
        if value is None:
            raise KitError(f"{path}: header has no {name}")
        return float(value)

    def pair(stem):
        rise, fall = number(stem + "_rise"), number(stem + "_fall")
        if rise != fall:
            raise KitError(f"{path}: {stem} differs for rise and fall")
        return rise / 100.0

    try:
        cap = library.get_attributes("capacitive_load_unit")
        if not cap:
            raise KitError(f"{path}: header has no capacitive_load_unit")
        cap_value, cap_name = cap[0]
        units = {
            "time_unit": str(library["time_unit"]).strip('"'),
            "voltage_unit": str(library["voltage_unit"]).strip('"'),
            "leakage_power_unit": str(library["leakage_power_unit"]).strip('"'),
            "current_unit": str(library["current_unit"]).strip('"'),
            "pulling_resistance_unit": str(library["pulling_resistance_unit"]).strip('"'),
            "capacitive_load_unit": (float(cap_value), str(cap_name).strip('"')),
        }
        return Conventions(
            input_threshold=pair("input_threshold_pct"),
            output_threshold=pair("output_threshold_pct"),
            slew_lower=pair("slew_lower_threshold_pct"),
            slew_upper=pair("slew_upper_threshold_pct"),
            slew_derate=number("slew_derate_from_library"),
            time_unit=_unit(units["time_unit"], "s"),
            cap_unit=float(cap_value) * _unit(units["capacitive_load_unit"][1], "f"),
            voltage_unit=_unit(units["voltage_unit"], "V"),
            leakage_unit=_unit(units["leakage_power_unit"], "W"),
            current_unit=_unit(units["current_unit"], "A"),
            resistance_unit=_unit(units["pulling_resistance_unit"], "ohm"),
            max_transition=number("default_max_transition"),
            unit_text=units,
        )
    except (TypeError, ValueError, KeyError, KitError) as error:
        raise KitError(f"{path}: Liberty header garbled: {error}") from error


@dataclass(frozen=True)
class CellView:
    name: str
    inputs: tuple
    output: str
    function: str
    three_state: str | None
    ports: tuple
    area: float


@functools.lru_cache(maxsize=None)
def _kit_text(path):
    return _header_text(path)[0]


def _group(text, start):
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise KitError("unbalanced braces in a cell group")


@functools.lru_cache(maxsize=None)
def cell_view(cell, path=None):
    """Pins, function and port order of one kit cell; no table is read."""
    name = cell_name(cell)
    path = Path(path) if path else kit_liberty(NOMINAL_CORNER)
    text = _kit_text(path)
    match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)', text, re.M)
    if not match:
        raise KitError(f"{path}: no cell {name}")
    try:
        group = parse_liberty("library (x) {\n" + _group(text, match.start()) + "\n}\n")
        cell_group = group.get_groups("cell")[0]
    except Exception as error:
        raise KitError(f"{path}: cell {name} does not parse: {error}") from error

    inputs, outputs = [], []
    for pin in cell_group.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        direction = str(pin["direction"]).strip('"')
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            function = pin["function"]
            if function is None:
                raise KitError(f"{path}: output {pin_name} of {name} has no function")
            three_state = pin["three_state"]
            outputs.append((pin_name, str(function).strip('"'),
                            str(three_state).strip('"') if three_state is not None else None))
        else:
            raise KitError(f"{path}: pin {pin_name} of {name} has direction {direction}")
    if len(outputs) != 1:
        raise KitError(f"{path}: {name} has {len(outputs)} outputs, one is handled")
    output, function, three_state = outputs[0]
    return CellView(name, tuple(inputs), output, function, three_state,
                    kit_ports(name), lef_area(name))


@functools.lru_cache(maxsize=None)
def cell_footprint(cell):
    """cell_footprint of a cell in the kit's nominal Liberty."""
    name = cell_name(cell)
    path = kit_liberty(NOMINAL_CORNER)
    text = _kit_text(path)
    match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)', text, re.M)
    if not match:
        raise KitError(f"{path}: no cell {name}")
    footprint = re.search(r'^\s*cell_footprint\s*:\s*"?(\w+)"?\s*;', _group(text, match.start()), re.M)
    if not footprint:
        raise KitError(f"{path}: cell {name} has no cell_footprint")
    return footprint.group(1)


@functools.lru_cache(maxsize=None)
def kit_ports(cell):
    name = cell_name(cell)
    path = pdk_path() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    match = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s+(.*)$", _read(path), re.M | re.I)
    if not match:
        raise KitError(f"{path}: no subcircuit {name}")
    return tuple(match.group(1).split())


@functools.lru_cache(maxsize=None)
def lef_area(cell):
    name = cell_name(cell)
    path = pdk_path() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    text = _read(path)
    start = re.search(r"^MACRO\s+" + re.escape(name) + r"\s*$", text, re.M)
    match = start and re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M).search(text, start.end())
    if not match:
        raise KitError(f"{path}: no SIZE statement for {name}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def kit_timing(cell, corner):
    """The kit's own delay and slew tables of one cell, for comparison only; nothing here is written out."""
    return liberty_timing(kit_liberty(corner), cell_name(cell))


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@functools.lru_cache(maxsize=None)
def liberty_timing(path, name):
    """Delay and slew tables of one cell of a Liberty file, keyed by related pin, timing type, sense and table."""
    text = _kit_text(path)
    match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)', text, re.M)
    if not match:
        raise KitError(f"{path}: no cell {name}")
    try:
        group = parse_liberty("library (x) {\n" + _group(text, match.start()) + "\n}\n").get_groups("cell")[0]
        tables = {}
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                kind = str(timing["timing_type"] or "combinational").strip('"')
                sense = str(timing["timing_sense"]).strip('"')
                for table_name in TIMING_TABLES:
                    for table in timing.get_groups(table_name):
                        if table["index_1"] is None or table["index_2"] is None:
                            continue
                        index_1 = [float(value) for value in str(table["index_1"][0]).strip('"').split(",")]
                        index_2 = [float(value) for value in str(table["index_2"][0]).strip('"').split(",")]
                        values = [[float(value) for value in str(row).strip('"').split(",")] for row in table["values"]]
                        tables[(related, kind, sense, table_name)] = (index_1, index_2, values)
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path}: cell {name} does not parse: {error}") from error
    if not tables:
        raise KitError(f"{path}: cell {name} has no timing tables")
    return tables
