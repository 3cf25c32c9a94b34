import functools
import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit

SETTLE = 0.01          # share of the supply that counts as settled
RETRIES = 4            # longer stop times for a point that has not settled


class CellNetlistError(ValueError):
    pass


def netlist_path(cell):
    """The cell's netlist that decks include, refused unless it matches the kit (see check_cell_netlist)."""
    folder = Path(os.environ.get("ULV_CELL_NETLISTS", "tests/cases/cells"))
    path = (folder / f"{kit.cell_name(cell)}.spice").resolve()
    if not path.is_file():
        raise FileNotFoundError(f"cell netlist missing: {path}")
    check_cell_netlist(cell, path)
    return path


def port_node(port):
    return {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}.get(port, port.lower())


def rail_levels(edge, vdd):
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


@dataclass
class Point:
    key: str
    slew: float           # library slew (the 20 % to 80 % time over the derate), s
    load: float           # F
    delay_guess: float = 0.0
    slew_guess: float = 0.0
    start: str = "release"  # enable points: "release" (a disable just before) or "settled" (disabled at DC)


def ramp_times(point, conv):
    """Start and end of an input edge at the point's slew, in the corner's waveform."""
    if conv.shape is None:
        full = point.slew * conv.slew_derate / (conv.slew_upper - conv.slew_lower)
    else:
        full = point.slew * conv.slew_derate * conv.shape[-1][0]
    start = max(0.1 * full, 5e-12)
    return start, start + full


def edge_corners(t_start, t_end, v_start, v_end, conv):
    """(time, volts) of an input edge from t_start to t_end, in the corner's waveform."""
    if conv.shape is None:
        return [(t_start, v_start), (t_end, v_end)]
    total = conv.shape[-1][0]
    return [(t_start + (t_end - t_start) * time / total, v_start + (v_end - v_start) * share)
            for time, share in conv.shape]


def edge_pwl(t_start, t_end, v_start, v_end, conv):
    """The pwl text of an input edge, a straight ramp written as it always was."""
    return " ".join(f"{time:.6e} {volts:.9g}" if conv.shape is not None else f"{time:.6e} {volts}"
                    for time, volts in edge_corners(t_start, t_end, v_start, v_end, conv))


def input_crossing(t_start, t_end, conv, share):
    """Time at which an input edge has made share of its swing."""
    if conv.shape is None:
        return t_start + (t_end - t_start) * share
    times = [time for time, _ in conv.shape]
    shares = [value for _, value in conv.shape]
    for index in range(1, len(shares)):
        if shares[index] >= share:
            fraction = (share - shares[index - 1]) / (shares[index] - shares[index - 1])
            time = times[index - 1] + fraction * (times[index] - times[index - 1])
            return t_start + (t_end - t_start) * time / times[-1]
    return t_end


STEPS_PER_SLEW = 20
RAMP_BREAKS = 8


def time_steps(t_start, t_end, tstop, slew_guess):
    """Largest time step, and the breakpoints that refine an input ramp much shorter than the output edge.

    The step is a twentieth of the expected output slew, and of the input ramp where that is shorter. A fast
    ramp into a large load would then take the ramp's fine step for the whole output edge, so the step follows
    the output alone and breakpoints across the ramp keep it fine there: ngspice cuts its step to a tenth of
    the gap at each breakpoint and doubles it from there, which gives steps of at most a twentieth of the ramp."""
    ramp = t_end - t_start
    if not slew_guess:
        return (tstop - t_start) / 400, []
    if ramp >= slew_guess / 2:
        return min(slew_guess, ramp) / STEPS_PER_SLEW, []
    return slew_guess / STEPS_PER_SLEW, [t_start + ramp * number / RAMP_BREAKS for number in range(1, RAMP_BREAKS)]


PULL_S = 1e-3          # conductance that holds a released output at its rail, siemens
FLOAT_SLEWS = 4        # the float from the pull's release to the enabling edge, in the index's first slew


def pwl(corners):
    return " ".join(f"{time:.6e} {value:g}" for time, value in corners)


def pull_alters(on=None):
    """Pull controls of a three-state output: both off, or one side ("low" or "high") with its corners."""
    alters = {"low": "0 0 1 0", "high": "0 0 1 0"}
    if on:
        side, corners = on
        alters[side] = pwl(corners)
    return [f"alter @vpull_{side}[pwl] = [ {text} ]" for side, text in alters.items()]


def release_times(unit):
    """Times of the pre-phase before an enabling edge, from the settling wait, the fast ramp and the index's first
    slew: the disabling ramp, the pull switched on, the data inputs moved, the pull switched off, and the start of
    the enabling ramp."""
    settle, fast, first_slew = unit
    pull_off = 4 * fast + 3 * settle / 2
    return {"off": fast, "pull_on": 2 * fast + settle / 4, "data": 3 * fast + settle / 2, "pull_off": pull_off,
            "start": pull_off + fast + FLOAT_SLEWS * first_slew}


def release_unit(max_transition, first_slew, conv):
    """Times of the enable points' pre-phase: the settling wait (the corner's maximum transition), the ramp of
    the index's first slew, and that slew."""
    start, end = ramp_times(Point("fast", first_slew, 0.0), conv)
    return max_transition, end - start, first_slew


def release_waveforms(levels, driving, in_edge, out_edge, vdd, unit, ramp, conv):
    """The sources of an enabling edge that starts from the state a disable leaves, as pwl corners. The cell drives
    the output to the opposite level (the data inputs at driving), the control pin disables it, a pull holds it at
    that rail while the data inputs move to levels, the pull lets go, and after a short float the control pin
    enables it again with the measured ramp. Returns the control's corners, each data input's corners, the pull's
    side and corners, and the start and end of the measured ramp."""
    fast = unit[1]
    times = release_times(unit)
    on_level, off_level = rail_levels(in_edge, vdd)[1], rail_levels(in_edge, vdd)[0]
    start, end = times["start"], times["start"] + ramp
    control = [(0, on_level), (times["off"], on_level), (times["off"] + fast, off_level),
               *edge_corners(start, end, off_level, on_level, conv)]
    data = {}
    for name, level in levels.items():
        first = vdd if driving[name] else 0
        data[name] = [(0, first), (times["data"], first), (times["data"] + fast, vdd if level else 0)]
    pull = [(0, 0), (times["pull_on"], 0), (times["pull_on"] + fast, PULL_S), (times["pull_off"], PULL_S),
            (times["pull_off"] + fast, 0), (end + 1, 0)]
    return control, data, ("low" if out_edge == "rise" else "high", pull), start, end


def settled_waveforms(levels, in_edge, out_edge, vdd, unit, ramp, conv):
    """The sources of an enabling edge that starts from a cell disabled long enough to settle: the DC operating
    point with the control pin off, the data inputs at levels and the pull holding the output at the rail opposite
    the enabled level. The pull lets go after one fast ramp, the output floats as long as after a release, and
    the control pin then enables the cell with the measured ramp. Returns what release_waveforms returns."""
    fast = unit[1]
    on_level, off_level = rail_levels(in_edge, vdd)[1], rail_levels(in_edge, vdd)[0]
    start = enable_start(unit, "settled")
    end = start + ramp
    control = [(0, off_level), *edge_corners(start, end, off_level, on_level, conv)]
    data = {name: [(0, vdd if level else 0), (1, vdd if level else 0)] for name, level in levels.items()}
    pull = [(0, PULL_S), (fast, PULL_S), (2 * fast, 0), (end + 1, 0)]
    return control, data, ("low" if out_edge == "rise" else "high", pull), start, end


ENABLE_STARTS = ("release", "settled")
TABLE_START = "settled"    # an enable table holds the cell enabled from its settled high-impedance state


def enable_start(unit, start):
    """When the measured ramp of an enable point begins: after the pre-phase of a release, or after the float of
    a settled start."""
    if start == "release":
        return release_times(unit)["start"]
    if start == "settled":
        return 2 * unit[1] + FLOAT_SLEWS * unit[2]
    raise ValueError(f"enable start {start!r} is none of {', '.join(ENABLE_STARTS)}")


def enable_waveforms(levels, driving, in_edge, out_edge, vdd, unit, ramp, conv, start):
    """release_waveforms or settled_waveforms, by start."""
    if start == "release":
        return release_waveforms(levels, driving, in_edge, out_edge, vdd, unit, ramp, conv)
    if start == "settled":
        return settled_waveforms(levels, in_edge, out_edge, vdd, unit, ramp, conv)
    raise ValueError(f"enable start {start!r} is none of {', '.join(ENABLE_STARTS)}")


def enable_sources(state, in_edge, out_edge, vdd, ramp, unit, conv, start="release"):
    """Alters of an enable point's sources, and the start and end of its measured ramp; start is "release" (the
    cell disabled just before, release_waveforms) or "settled" (disabled at DC, settled_waveforms)."""
    control, data, pull, begin, end = enable_waveforms(dict(state.levels), dict(state.driving), in_edge, out_edge,
                                                       vdd, unit, ramp, conv, start)
    alters = [f"alter @v{state.pin.lower()}[pwl] = [ {pwl(control)} ]"]
    alters += [f"alter @v{name.lower()}[pwl] = [ {pwl(corners)} ]" for name, corners in data.items()]
    return alters + pull_alters(pull), begin, end


def side_sources(state, vdd):
    return "\n".join(f"v{name.lower()} {name.lower()} 0 {vdd if level else 0}" for name, level in state.levels)


def deck_head(view, corn, title, template, section=None, seed=None, **extra):
    section = section or corn.process
    if section.endswith("_mm") and seed is None:
        raise ValueError(f"section {section} draws mismatch and needs a fixed seed")
    return dict(
        title=title, header=kit.model_header(section) + (f".option seed={seed}\n" if seed is not None else ""),
        netlist=netlist_path(view.name),
        temp=corn.temp, abstol=f"{corn.abstol:.3e}", vntol=f"{corn.vntol:.3e}", vdd=corn.vdd,
        ports=" ".join(port_node(port) for port in view.ports), cell=view.name, output=view.output.lower(),
        **extra,
    )


# netlist statements as ngspice reads them
ASSIGNMENT = re.compile(r"([A-Za-z_][\w.]*)\s*=\s*(\{[^{}]*\}|'[^']*'|\"[^\"]*\"|[^\s=]+)")
FIRST_ASSIGNMENT = re.compile(r"[A-Za-z_][\w.]*\s*=")
INLINE_COMMENT = re.compile(r";|(?<=\s)\$|//")
RANDOM_DRAW = re.compile(r"\b(agauss|gauss|aunif|unif|limit)\s*\(", re.I)


def logical_lines(text, first=1):
    """(line number, statement) of each statement of a file, or of a part of it that starts at line first. ngspice
    splits at line feeds only, and drops the comment lines before it joins the continuation lines, so a comment may
    stand between a line and its '+'."""
    statements = []
    for number, line in enumerate(text.replace("\r", "").split("\n"), first):
        line = INLINE_COMMENT.split(line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])
    return [(number, line) for number, line in statements]


def split_assignments(statement):
    """The words of a statement before its first name=value, and its (name, value) pairs with the names in lower
    case; None when something after the first pair is not a pair."""
    statement = re.sub(r"\bparams:", " ", statement, flags=re.I)
    first = FIRST_ASSIGNMENT.search(statement)
    if not first:
        return statement.split(), []
    pairs, position = [], first.start()
    while True:
        while position < len(statement) and statement[position].isspace():
            position += 1
        if position == len(statement):
            return statement[:first.start()].split(), pairs
        match = ASSIGNMENT.match(statement, position)
        if not match:
            return None
        pairs.append((match.group(1).lower(), match.group(2)))
        position = match.end()


@dataclass(frozen=True)
class Subcircuit:
    name: str
    path: Path
    line: int
    ports: tuple
    declared: tuple       # (name, default) from its .subckt line, then from its .param statements
    body: tuple           # (line number, statement) of every other statement inside it


def read_subcircuits(path, text, first=1):
    """Every subcircuit of a file by its lower-case name; a nested one stands on its own."""
    found, opened = {}, []
    for number, statement in logical_lines(text, first):
        keyword = statement.split()[0].lower()
        if keyword == ".subckt" and len(statement.split()) >= 2:
            words, pairs = split_assignments(statement) or (statement.split(), [])
            opened.append((words[1], number, tuple(words[2:]), list(pairs), []))
        elif keyword == ".ends" and opened:
            name, line, ports, declared, body = opened.pop()
            found[name.lower()] = Subcircuit(name, Path(path), line, ports, tuple(declared), tuple(body))
        elif opened and keyword == ".param":
            opened[-1][3].extend((split_assignments(statement[len(".param"):]) or ([], []))[1])
        elif opened:
            opened[-1][4].append((number, statement))
    if opened:
        raise CellNetlistError(f"{path} line {opened[-1][1]}: .subckt {opened[-1][0]} is never closed by .ends; "
                               f"add the .ends")
    return found


# the kit's devices
DEVICE_SECTION = "tt"   # every section includes the same continuous device models
SUBCIRCUIT_LINE = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.I | re.M)
ENDS_LINE = re.compile(r"^[ \t]*\.ends\b", re.I | re.M)
INCLUDE_LINE = re.compile(r"^[ \t]*(\.inc\w*|\.lib)\b(.*)$", re.I | re.M)


@functools.lru_cache(maxsize=None)
def _model_text(path):
    if not path.is_file():
        raise kit.KitError(f"kit file missing: {path}")
    return path.read_text(errors="replace")


def _model_files(path, files):
    if path in files:
        return
    files.append(path)
    text = _model_text(path)
    for match in INCLUDE_LINE.finditer(text):
        keyword, words = match.group(1).lower(), match.group(2).split()
        number = text.count("\n", 0, match.start()) + 1
        if keyword == ".lib":
            raise kit.KitError(f"{path} line {number}: a .lib inside a model file is not read by the netlist check")
        if words:
            target = (path.parent / words[0].strip("'\"")).resolve()
            if not target.is_file():
                raise kit.KitError(f"{path} line {number}: includes a missing file {target}")
            _model_files(target, files)


@functools.lru_cache(maxsize=None)
def kit_devices(section=DEVICE_SECTION, lib_path=None):
    """Where each subcircuit of one section of the combined model library starts: file and offset by lower-case
    name."""
    files = []
    for line in kit.model_header(section, lib_path).splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            _model_files(Path(words[1]).resolve(), files)
    return {match.group(1).lower(): (path, match.start())
            for path in files for match in SUBCIRCUIT_LINE.finditer(_model_text(path))}


@functools.lru_cache(maxsize=None)
def kit_device(name, section=DEVICE_SECTION, lib_path=None):
    """One subcircuit of the kit's models, read from its .subckt line to the next .ends, or None."""
    where = kit_devices(section, lib_path).get(name.lower())
    if where is None:
        return None
    path, start = where
    text = _model_text(path)
    line = text.count("\n", 0, start) + 1
    end = ENDS_LINE.search(text, start)
    if end is None:
        raise kit.KitError(f"{path} line {line}: .subckt {name} is never closed by .ends")
    return read_subcircuits(path, text[start:end.end()], line).get(name.lower())


# refused although the kit's devices declare them, or ngspice takes them
REFUSED = {
    "mult": ("the kit's devices use mult only in their mismatch term (AGAUSS over sqrt(l*w*mult)), never for the "
             "device itself, so a nominal run would ignore it and a Monte Carlo run would not"),
    "m": "m copies the device but draws one mismatch for all copies, and the extraction never writes it",
}
COPIES = "draw each copy as a device of its own, as the extraction does"


@functools.lru_cache(maxsize=None)
def parameter_verdicts(device):
    """For each parameter that a subcircuit declares, None when an instance can set it, otherwise the reason that
    it is refused. ngspice ignores an instance's value for a name that the subcircuit does not declare, and for one
    whose definition draws a random number."""
    verdicts = {}
    for name, default in device.declared:
        if name in REFUSED:
            verdicts[name] = REFUSED[name]
        elif RANDOM_DRAW.search(default):
            verdicts[name] = (f"{device.name} draws {name} at random ({device.path} line {device.line}), and ngspice "
                              f"keeps the draw whatever an instance sets")
        else:
            verdicts[name] = None
    return verdicts


def check_instance(path, number, statement, local):
    """A device instance of a cell netlist: a known subcircuit, its port count, and only parameters it takes."""
    split = split_assignments(statement)
    if split is None or len(split[0]) < 2:
        raise CellNetlistError(f"{path} line {number}: instance not understood: {statement}; write it as "
                               f"'XNAME node ... subcircuit name=value ...'")
    words, pairs = split
    instance, nodes, target = words[0], words[1:-1], words[-1]
    device = local.get(target.lower()) or kit_device(target)
    if device is None:
        raise CellNetlistError(f"{path} line {number}: {instance} instantiates {target}, which neither the file nor "
                               f"the kit's {DEVICE_SECTION} models define; use a device of the kit")
    if len(nodes) != len(device.ports):
        raise CellNetlistError(f"{path} line {number}: {instance} connects {len(nodes)} nodes to {device.name}, "
                               f"which has {len(device.ports)} ports ({' '.join(device.ports)}); connect each once")

    verdicts = parameter_verdicts(device)
    taken = sorted(name for name, verdict in verdicts.items() if verdict is None)
    given = set()
    for name, value in pairs:
        if name in given:
            raise CellNetlistError(f"{path} line {number}: {instance} sets {name} twice, and ngspice would keep the "
                                   f"last one; set it once")
        given.add(name)
        if name in verdicts or name in REFUSED:
            reason = verdicts[name] if name in verdicts else REFUSED[name]
        else:
            reason = f"{device.name} takes no parameter {name}, and ngspice ignores it without a word"
        if reason:
            advice = COPIES if name in REFUSED else f"remove {name} or correct it"
            raise CellNetlistError(f"{path} line {number}: {instance} sets {name}={value}: {reason}. {device.name} "
                                   f"takes {' '.join(taken)}, so {advice}")


_checked = set()


def check_cell_netlist(cell, path):
    """A cell netlist must define the cell with exactly the kit's ports in the kit's order, because every deck
    connects them by position, and each device instance may set only parameters that its subcircuit takes. A file
    is checked once for each content."""
    path = Path(path)
    data = path.read_bytes()
    key = (str(path), hashlib.sha256(data).hexdigest())
    if key in _checked:
        return
    local = read_subcircuits(path, data.decode(errors="replace"))
    name = kit.cell_name(cell)
    found = local.get(name.lower())
    if found is None:
        raise CellNetlistError(f"{path}: no .subckt {name}, by which every deck instantiates the cell; name the "
                               f"subcircuit after the cell or extract it again with ulv-netdelay extract")

    ports = kit.cell_view(cell).ports
    if [port.upper() for port in found.ports] != [port.upper() for port in ports]:
        missing = [port for port in ports if port.upper() not in {word.upper() for word in found.ports}]
        extra = [port for port in found.ports if port.upper() not in {word.upper() for word in ports}]
        change = " and ".join(filter(None, (missing and "lacks " + " ".join(missing),
                                            extra and "adds " + " ".join(extra))))
        raise CellNetlistError(f"{path} line {found.line}: .subckt {name} {change or 'orders its ports differently'}"
                               f" (netlist: {' '.join(found.ports)}, kit: {' '.join(ports)}); every deck connects "
                               f"the ports in the kit's order, so write them in that order or extract the cell again")

    for subcircuit in local.values():
        for number, statement in subcircuit.body:
            if statement[0] in "xX":
                check_instance(path, number, statement, local)
    _checked.add(key)
