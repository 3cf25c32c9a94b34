import json
import math
from dataclasses import dataclass

from . import kit
from .runner import build_dir, fill, simulate_many, write_atomic

WIDTH_UM = 1.0
LENGTH_UM = 0.15
CURRENT_PER_SQUARE = 100e-9
LOW_VDS = 0.05
HIGH_VDS = 1.8
SWEEP_STEP = 0.002
NOMINAL_VDD = 1.80
NEAR_OFFSET = 0.05
NEAR_WINDOW = 0.10
SUB_OFFSET = 0.20


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int      # +1 nfet, -1 pfet


DEVICES = (Device("nfet_01v8", 1), Device("pfet_01v8", -1), Device("pfet_01v8_hvt", -1))
SUPPLY_DEVICES = ("nfet_01v8", "pfet_01v8")


class SweepError(ValueError):
    pass


def target_current(width=WIDTH_UM, length=LENGTH_UM):
    return CURRENT_PER_SQUARE * width / length


def threshold(gate, current, target):
    """Gate voltage where |ID| crosses the target, interpolated in log current; exactly one crossing."""
    if len(gate) != len(current) or len(gate) < 2:
        raise SweepError("a sweep needs matching gate and current lists of two or more points")
    magnitude = [abs(value) for value in current]
    crossings = []
    for index in range(len(gate) - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if (low - target) * (high - target) < 0 or (high == target and low != target):
            crossings.append(index)
    if not crossings:
        raise SweepError(f"sweep never crosses {target:.3e} A")
    if len(crossings) > 1:
        raise SweepError(f"sweep crosses {target:.3e} A {len(crossings)} times")
    index = crossings[0]
    low, high = magnitude[index], magnitude[index + 1]
    if low <= 0 or high <= 0:
        raise SweepError("sweep current is zero next to the crossing")
    share = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
    return abs(gate[index] + share * (gate[index + 1] - gate[index]))


def round_up(value, step=0.01):
    return math.ceil(round(value / step, 6)) * step


def round_down(value, step=0.01):
    return math.floor(round(value / step, 6)) * step


def near_supply(vtn, vtp, offset=NEAR_OFFSET, window=NEAR_WINDOW):
    larger = max(vtn, abs(vtp))
    supply = round(round_up(larger + offset), 2)
    if not 0 < supply - larger <= window + 1e-9:
        raise SweepError(f"near-threshold supply {supply} V is not within {window} V above {larger:.4f} V")
    return supply


def sub_supply(vtn, vtp, offset=SUB_OFFSET):
    smaller = min(vtn, abs(vtp))
    supply = round(round_down(smaller - offset), 2)
    if supply <= 0:
        raise SweepError(f"subthreshold supply {supply} V is not positive")
    return supply


def corner_label(vdd):
    return f"{int(vdd)}v{round((vdd - int(vdd)) * 100):02d}"


def _sweep_deck(device, vds, section, temp):
    sign = device.polarity
    return fill("sweep.sp", title=f"{device.name} threshold sweep at |VDS| {vds} V", header=kit.model_header(section),
                temp=temp, vd=sign * vds, vg_end=sign * NOMINAL_VDD, vg_step=sign * SWEEP_STEP,
                device=device.name, width=WIDTH_UM, length=LENGTH_UM)


def _points(output):
    rows = sorted((int(key[1:]), values) for key, values in output.items() if key.startswith("s") and key[1:].isdigit())
    if not rows or [index for index, _ in rows] != list(range(len(rows))):
        raise SweepError("sweep results are not one unbroken list")
    return [values[0] for _, values in rows], [values[1] for _, values in rows]


def thresholds(section="tt", temp=25.0):
    plan = [(device, vds) for device in DEVICES for vds in (LOW_VDS, HIGH_VDS)]
    outputs = simulate_many([(_sweep_deck(device, vds, section, temp), ["s0"]) for device, vds in plan])
    found = {}
    for (device, vds), output in zip(plan, outputs):
        gate, current = _points(output)
        found[(device.name, vds)] = threshold(gate, current, target_current())
    return found


def on_currents(vdd, section="tt", temp=25.0):
    decks = [(fill("oncurrent.sp", title=f"{device.name} on current at {vdd} V", header=kit.model_header(section),
                   temp=temp, vd=device.polarity * vdd, device=device.name, width=WIDTH_UM, length=LENGTH_UM), ["on"])
             for device in DEVICES]
    return {device.name: abs(output["on"][0]) for device, output in zip(DEVICES, simulate_many(decks))}


def derive_supplies():
    found = thresholds()
    vtn = found[("nfet_01v8", LOW_VDS)]
    vtp = found[("pfet_01v8", LOW_VDS)]
    supplies = {"nominal": NOMINAL_VDD, "near": near_supply(vtn, vtp), "sub": sub_supply(vtn, vtp)}
    margins = {name: {device.name: round(vdd - found[(device.name, LOW_VDS)], 4) for device in DEVICES}
               for name, vdd in supplies.items()}
    currents = {name: on_currents(vdd) for name, vdd in supplies.items()}
    report = {
        "method": f"|ID| = {CURRENT_PER_SQUARE:g} A x W/L at W = {WIDTH_UM} um, L = {LENGTH_UM} um, tt, 25 C",
        "thresholds": {f"{name}@{vds:g}": round(value, 4) for (name, vds), value in found.items()},
        "vtn": round(vtn, 4), "vtp": round(vtp, 4),
        "supplies": supplies,
        "corners": {name: f"tt_025C_{corner_label(vdd)}" for name, vdd in supplies.items()},
        "margins": margins,
        "on_currents": currents,
    }
    write_atomic(build_dir() / "supplies.json", json.dumps(report, indent=1))
    return report
