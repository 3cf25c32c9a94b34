import json
import re
import shutil
import sys
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .corners import corner, corner_names, left_out, signed_corners
from .extract import ExtractionError
from .liberty import pin_capacitance
from .netlayout import draw_nets, extract_nets, generator, resistor_values
from .rcnet import NetError, ReductionMiss, is_ground, read_net
from .runner import SimulationError, build_dir, write_atomic
from .spef import SpefError, check_name, loop_error, write_spef, write_verilog

DRIVERS = ("inv_2", "buf_8")
RECEIVER = "inv_2"
NETS = Path("tests/cases/nets")
# faults of a net's own file, which leave that net alone out of a set of one's own
NET_FAULTS = (NetError, SpefError, ExtractionError, SimulationError)


class ReduceError(RuntimeError):
    pass


@dataclass(frozen=True)
class NetSet:
    """A folder of net netlists and the build folder of its outputs.

    The drawn set writes into the build folder itself, and its sweep trunks are loads only. A set of one's own (own)
    writes into build/netsets/NAME, NAME being the folder's own name, and every net of it is a stage net.
    """
    folder: Path
    own: bool = False

    @property
    def build(self):
        return build_dir() / "netsets" / self.folder.resolve().name if self.own else build_dir()


def net_set(nets=None):
    """The set of a NetSet, of a folder taken as the steps have always taken one, or of the drawn nets for None."""
    if isinstance(nets, NetSet):
        return nets
    return NetSet(Path(nets) if nets is not None else NETS)


def own_set(folder):
    """The set of a folder of nets that a user brings."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"net folder {folder} not found; give a folder of extracted net netlists, one "
                                f"NET.spice a net")
    if not folder.resolve().name:
        raise ValueError(f"net folder {folder} has no name to keep its outputs under; copy the nets into a folder")
    return NetSet(folder, own=True)


@dataclass(frozen=True)
class SpefFile:
    net: str
    driver: str         # short cell name, inv_2 or buf_8
    form: str           # detailed or reduced
    spef: Path
    verilog: Path


def net_paths(nets=None):
    """The nets of a set that the SPEF files and the stage checks use. Of the drawn set that is every one but the
    fan-out-1 trunks that the generator draws for the wire-share length sweep, which the playback takes as loads as
    well. Of a set of one's own it is every net."""
    netset = net_set(nets)
    sweep_only = set() if netset.own else generator().sweep_trunks()
    paths = [path for path in sorted(netset.folder.glob("*.spice")) if path.stem not in sweep_only]
    if not paths:
        raise FileNotFoundError(f"no net netlist in {netset.folder.resolve()}")
    return paths


def load_paths(nets=None):
    """Every net of a set, the sweep trunks included: the loads that driver models are played into."""
    folder = net_set(nets).folder
    paths = sorted(folder.glob("*.spice"))
    if not paths:
        raise FileNotFoundError(f"no net netlist in {folder.resolve()}")
    return paths


def sweep_paths(layer, nets=None):
    """The fan-out-1 nets of one layer at every drawn length, shortest first: [(length um, path)]."""
    netset = net_set(nets)
    if netset.own:
        raise ValueError(f"the length sweep needs the drawn fan-out-1 trunks, which the nets of {netset.folder} "
                         f"are not")
    found = sorted((net.length, name) for name, net in generator().nets().items()
                   if net.layer == layer and net.fanout == 1)
    if not found:
        raise ValueError(f"no fan-out-1 net drawn on {layer}")
    return list(zip([length for length, _ in found], _paths(netset.folder, [name for _, name in found])))


def _paths(folder, names):
    paths = [Path(folder) / f"{name}.spice" for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"net netlist missing: {' '.join(missing)}")
    return paths


def progress(step, count, what, started):
    print(f"{step}: {count} nets {what} in {time.perf_counter() - started:.1f} s", file=sys.stderr, flush=True)


def spef_folder(nets=None):
    return net_set(nets).build / "spef"


def summary_path(corner_name, nets=None):
    """The reduction summary of a corner: build/nets/reduced_CORNER.json, in the set's own build folder."""
    return net_set(nets).build / "nets" / f"reduced_{corner_name}.json"


def subcircuit_folder(corner_name, nets=None):
    """Where the stage decks of a corner find the nets with their resistors' values (full_subcircuit)."""
    return net_set(nets).build / "nets" / corner_name


def build_nets():
    """Draw and extract every net again into build/nets, beside the committed ones."""
    folder = build_dir() / "nets" / "drawn"
    started = time.perf_counter()
    layouts = draw_nets(folder)
    progress("nets", len(layouts), f"drawn into {folder}", started)

    started = time.perf_counter()
    netlists = extract_nets(folder, folder)
    progress("nets", len(netlists), "extracted with Magic", started)
    return netlists


def _kept(folder):
    return f"{folder} keeps the set it held before" if folder.is_dir() else f"no {folder} is written"


@contextmanager
def _net_failure(path, folder):
    """Any failure while a net is reduced is raised again with the net's name and what the SPEF folder holds."""
    try:
        yield
    except Exception as error:
        raise ReduceError(f"net {Path(path).stem} failed, so {_kept(folder)}: {error}") from error


def _subcircuit_line(path):
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return number
    return None


def screen(net):
    """Refuse a net of one's own that the SPEF files cannot carry: a subcircuit not named after its file, a name
    that the testbench cannot take, or a resistor loop."""
    path = Path(net.path)
    where = f"{path} line {_subcircuit_line(path)}"
    if net.name != path.stem:
        raise NetError(f"{where}: subcircuit {net.name} is not named after its file; name it {path.stem} or "
                       f"rename the file")
    try:
        check_name(net.name)
    except SpefError as error:
        raise SpefError(f"{where}: {error}; rename the subcircuit and its file") from None
    refusal = loop_error(net, net.name)
    if refusal is not None:
        raise refusal


def _swap_in(staging, folder):
    old = folder.with_name(f".{folder.name}.old")
    if old.exists():
        shutil.rmtree(old)
    if folder.exists():
        folder.rename(old)
    try:
        staging.rename(folder)
    except OSError:
        if old.exists():
            old.rename(folder)
        raise
    if old.exists():
        shutil.rmtree(old)


def _corner_summary(corner_name, netlists, wire, reduced_folder, folder):
    pin_cap = pin_capacitance(corner_name, RECEIVER)["capacitance"]
    summary = {"corner": corner_name, "receiver_pin_capacitance": pin_cap, "nets": {}, "misses": {}}
    for path in netlists:
        with _net_failure(path, folder):
            net = wire(path, corner(corner_name).temp)
            loaded = net.loaded(pin_cap)
            summary["nets"][net.name] = {
                "resistance": sum(ohms for _, _, ohms in net.resistors),
                "wire_capacitance": net.wire_capacitance,
                "pi_wire": tuple(net.pi_model()),
                "pi_loaded": tuple(loaded.pi_model()),
                "elmore": loaded.elmore(),
                "d2m": loaded.d2m(),
            }
            try:
                reduced = reduced_net(net)
            except ReductionMiss as miss:
                summary["misses"][net.name] = {"part": miss.part, "value": miss.value, "reason": str(miss)}
                continue
            moments = net.loaded(pin_cap).transfer_moments()
            kept = reduced.loaded(pin_cap).transfer_moments()
            summary["nets"][net.name]["reduced"] = {
                "nodes": len(reduced.nodes),
                "second_moment_error": max(abs(kept[sink][1] - moments[sink][1]) / abs(moments[sink][1])
                                           for sink in moments)}
            if reduced_folder is not None:
                for driver in DRIVERS:
                    spef = reduced_folder / driver / corner_name / f"{net.name}_reduced.spef"
                    write_spef(reduced, spef, net.name, kit.cell_name(driver))
    return summary


def reduced_net(net):
    """The reduced form of a wire that the reduced SPEF files hold: its skeleton."""
    return net.skeleton()


def reduce_nets(nets=None, corners=None):
    """Pi, Elmore and D2M of every net at each signed corner, and its SPEF files for each driver cell.

    The detailed file of a net holds the wire at the nominal corner's temperature and serves every corner. The
    reduced file is written for each signed corner with that corner's receiver pin capacitance, unless
    signoff/pending leaves the reduced form out there or the net's skeleton cannot be written. Returns the summary of
    each corner, which is also written to build/nets/reduced_CORNER.json in the set's build folder.

    The SPEF folder is replaced only once every file is written. In the drawn set a net that fails, or one with a
    resistor loop, stops the step with a ReduceError that names it, and the SPEF folder keeps its previous set. In a
    set of one's own each net whose file is at fault is refused before any file is written and left out, with its
    reason under "refused" in each summary; the step stops only when every net is refused.
    """
    netset = net_set(nets)
    left = left_out()
    corners = list(corners or signed_corners(left))
    netlists = net_paths(netset)
    folder = spef_folder(netset)
    values = {}

    def wire(path, temp):
        if (path, temp) not in values:
            values[(path, temp)] = resistor_values(path, temp)
        return read_net(path, values[(path, temp)])

    refused = {}
    if netset.own:
        for path in netlists:
            try:
                screen(wire(path, corner(kit.NOMINAL_CORNER).temp))
            except NET_FAULTS as error:
                refused[path.name] = str(error)
        netlists = [path for path in netlists if path.name not in refused]
        if not netlists:
            raise ReduceError(f"every net of {netset.folder} is refused, so {_kept(folder)}:\n"
                              + "\n".join(f"  {reason}" for reason in refused.values()))

    # every file is written again and swapped in whole, so a net or corner that has lost its file keeps no old one
    staging = folder.with_name(f".{folder.name}.partial")
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir(parents=True)
    try:
        started = time.perf_counter()
        for path in netlists:
            with _net_failure(path, folder):
                net = wire(path, corner(kit.NOMINAL_CORNER).temp)
                for driver in DRIVERS:
                    write_spef(net, staging / driver / f"{net.name}.spef", net.name, kit.cell_name(driver))
                    write_verilog(net, staging / driver / f"{net.name}.v", net.name, kit.cell_name(driver))
        progress("reduce", len(netlists), f"written as detailed SPEF into {folder}", started)

        summaries = {}
        for corner_name in corners:
            started = time.perf_counter()
            reason = left.spef.get((corner_name, "reduced"))
            summary = _corner_summary(corner_name, netlists, wire, staging if reason is None else None, folder)
            summary["reduced_left_out"] = reason
            if netset.own:
                summary["refused"] = refused
            summaries[corner_name] = summary
            written = "reduced files left out (signoff/pending)" if reason else f"{len(summary['misses'])} misses"
            progress("reduce", len(summary["nets"]), f"reduced at {corner_name}, {written},", started)
        _swap_in(staging, folder)
    finally:
        if staging.exists():
            shutil.rmtree(staging)

    for corner_name, summary in summaries.items():
        write_atomic(summary_path(corner_name, netset), json.dumps(summary, indent=1))
    return summaries


def spef_files(corner_name, nets=None):
    """Every SPEF file of a set that stands for the corner, with its testbench netlist; raises if there is none.

    The detailed files serve every corner. A form that signoff/pending leaves out at the corner is not listed.
    """
    if corner_name not in corner_names():
        raise ValueError(f"unknown corner {corner_name}; known: {' '.join(corner_names())}")
    netset = net_set(nets)
    left = left_out().spef
    records = []
    for driver in DRIVERS:
        folder = spef_folder(netset) / driver
        detailed = {path.stem: path for path in folder.glob("*.spef")}
        reduced = {path.stem.removesuffix("_reduced"): path for path in (folder / corner_name).glob("*_reduced.spef")}
        for name in sorted(set(detailed) | set(reduced)):
            verilog = folder / f"{name}.v"
            if not verilog.is_file():
                raise FileNotFoundError(f"testbench netlist missing: {verilog}")
            for form, paths in (("detailed", detailed), ("reduced", reduced)):
                if name in paths and (corner_name, form) not in left:
                    records.append(SpefFile(name, driver, form, paths[name], verilog))
    if not records:
        step = f"reduce --nets {netset.folder}" if netset.own else "reduce"
        raise FileNotFoundError(f"no SPEF file for {corner_name} in {spef_folder(netset)}: run ulv-netdelay {step} "
                                f"first")
    return records


def full_subcircuit(path, values, folder):
    """The extracted net with each kit resistor written as a plain resistor of its value at the corner."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] in values:
            line = f"R{words[0]} {words[1]} {words[2]} {values[words[0]]:.6g}"
        lines.append(line)
    return write_atomic(Path(folder) / Path(path).name, "\n".join(lines) + "\n")


def write_subcircuit(net, path, name):
    """An RC network (a net read back from its SPEF file) as a SPICE subcircuit with the net's own ports."""
    names = {port: port for port in net.ports}
    internal = [node for node in net.nodes if node not in names]
    names.update({node: f"n{k}" for k, node in enumerate(internal, 1)})
    lines = [f".subckt {name} {' '.join(net.ports)}"]
    lines += [f"R{k} {names[a]} {names[b]} {ohms:.8g}" for k, (a, b, ohms) in enumerate(net.resistors, 1)]
    lines += [f"C{k} {names[node]} 0 {farads:.8g}" for k, (node, farads) in enumerate(net.capacitors, 1) if farads]
    lines.append(".ends")
    return write_atomic(path, "\n".join(lines) + "\n")


def port_nodes(netlist, pin):
    """Deck nodes of a net's ports in its own port order, DRV on the pin and SNKk on sk_PIN, with its subcircuit
    name and its sinks."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ValueError(f"{netlist}: no subcircuit")
    nodes, sinks = [], []
    for port in match.group(2).split():
        if port == "DRV":
            nodes.append(pin)
        elif re.fullmatch(r"SNK\d+", port):
            nodes.append(f"s{port[3:]}_{pin}")
            sinks.append(port.lower())
        elif is_ground(port):
            nodes.append("0")
        else:
            raise ValueError(f"{netlist}: port {port} is neither DRV, a sink nor ground")
    return match.group(1), nodes, sinks
