import json
import sys
import time
from pathlib import Path

from .characterise import corner
from .checks.drivingpoint import NETS, RECEIVER, pin_capacitance
from .liberty import library_name
from .netlayout import draw_nets, extract_nets, resistor_values
from .rcnet import read_net
from .runner import build_dir
from .spef import write_reduced_spef, write_spef


def progress(step, count, what, started):
    print(f"{step}: {count} nets {what} in {time.perf_counter() - started:.1f} s", file=sys.stderr, flush=True)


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


def reduce_nets(corner_name="tt_025C_1v80", nets=NETS):
    """Pi, Elmore and D2M of every net, a detailed and a reduced SPEF file each, and a summary."""
    started = time.perf_counter()
    settings = corner(corner_name)
    pin_cap = pin_capacitance(corner_name, RECEIVER)
    folder = build_dir() / "spef"
    netlists = sorted(Path(nets).glob("*.spice"))
    if not netlists:
        raise FileNotFoundError(f"no net netlist in {Path(nets).resolve()}")
    summary = {"corner": corner_name, "receiver_pin_capacitance": pin_cap, "nets": {}}
    for path in netlists:
        net = read_net(path, resistor_values(path, settings.temp))
        loaded = net.loaded(pin_cap)
        write_spef(net, folder / f"{net.name}.spef", net.name)
        # OpenSTA takes an *R_NET pi to hold the receivers' pins, so the reduced file carries this corner's
        write_reduced_spef(net, folder / f"{net.name}_pi.spef", net.name, pin_caps=pin_cap)
        summary["nets"][net.name] = {
            "resistance": sum(ohms for _, _, ohms in net.resistors),
            "wire_capacitance": net.wire_capacitance,
            "pi_wire": tuple(net.pi_model()),
            "pi_loaded": tuple(loaded.pi_model()),
            "elmore": loaded.elmore(),
            "d2m": loaded.d2m(),
        }
    (build_dir() / "nets").mkdir(parents=True, exist_ok=True)
    (build_dir() / "nets" / f"reduced_{corner_name}.json").write_text(json.dumps(summary, indent=1))
    progress("reduce", len(summary["nets"]), f"reduced at {corner_name} into {folder}", started)
    return summary


def check_readers(corner_name="tt_025C_1v80"):
    """OpenSTA reads every SPEF file written, with its netlist and the corner's library."""
    from .checks.readers import check_spef

    library = build_dir() / "lib" / f"{library_name(corner_name)}.lib"
    files = sorted((build_dir() / "spef").glob("*.spef"))
    if not files:
        raise FileNotFoundError(f"no SPEF file in {build_dir() / 'spef'}: run ulv-netdelay reduce first")
    lines = []
    for spef in files:
        name = spef.stem.removesuffix("_pi")
        report = check_spef(library, spef.parent / f"{name}.v", spef)
        lines.append(f"{spef.name}: read with no warning, driver load {report['load'] * 1e15:.3f} fF")
    lines.append(f"readers: PASS, {len(files)} SPEF files")
    return "\n".join(lines)
