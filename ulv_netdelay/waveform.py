import dataclasses
import functools

from . import kit
from .corners import KIT_CORNERS, corner
from .deck import RETRIES, netlist_path, port_node
from .runner import SimulationError, fill, simulate_many

# a chain of inv_2, each loaded with three more inv_2 inputs besides the next stage (fan-out of four)
CHAIN = 4
FANOUT = 4
MEASURED = 3           # the stage whose output gives the waveform, two stages clear of the ideal source
SHARES = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)
POINTS = 2000          # time steps over the stop time


class WaveformError(ValueError):
    pass


def shaped(corner_name):
    """The kit's corners keep the kit's straight ramp, so their tables compare with the kit's; the derived supplies,
    which the kit has no tables for, take the waveform of a real driver."""
    return corner_name not in KIT_CORNERS


def chain_deck(corner_name, window):
    corn = corner(corner_name)
    view = kit.cell_view("inv_2")
    if len(view.inputs) != 1:
        raise WaveformError(f"{view.name}: the chain needs a one-input inverter")

    def instance(name, node_in, node_out):
        nodes = [node_in if port == view.inputs[0] else node_out if port == view.output else port_node(port)
                 for port in view.ports]
        return f"x{name} {' '.join(nodes)} {view.name}"

    lines = []
    for number in range(1, CHAIN + 1):
        lines.append(instance(f"s{number}", f"n{number - 1}", f"n{number}"))
        lines += [instance(f"l{number}_{extra}", f"n{number}", f"d{number}_{extra}") for extra in range(1, FANOUT)]
    lines.append(instance("end", f"n{CHAIN}", "d_end"))

    # the source rises at one quarter of the window and falls at one half, so each edge has a quarter to settle
    ramp = window / 200
    rise, fall = window / 4, window / 2
    source = f"0 0 {rise:.6e} 0 {rise + ramp:.6e} {corn.vdd:g} {fall:.6e} {corn.vdd:g} {fall + ramp:.6e} 0"
    node = f"n{MEASURED}"
    # an odd stage inverts: its output falls on the source's rise
    out_first, out_second = ("fall", "rise") if MEASURED % 2 else ("rise", "fall")
    measures = []
    for edge in (out_first, out_second):
        for index, share in enumerate(SHARES):
            volts = share * corn.vdd if edge == "rise" else (1 - share) * corn.vdd
            measures.append(f"meas tran {edge}{index} when v({node})={volts:.6g} {edge}=1")
    after_first = corn.vdd if out_first == "rise" else 0.0
    return fill("waveform.sp", title=f"inv_2 chain waveform {corner_name}", header=kit.model_header(corn.process),
                netlist=netlist_path("inv_2"), temp=corn.temp, abstol=f"{corn.abstol:.3e}", vntol=f"{corn.vntol:.3e}",
                vdd=corn.vdd, source=source, stages="\n".join(lines), tmax=f"{window / POINTS:.4e}",
                tstop=f"{window:.6e}", fall_at=f"{fall:.6e}", node=node, first_level=after_first,
                second_level=corn.vdd - after_first, settle=0.01 * corn.vdd, measures="\n".join(measures),
                first=out_first, second=out_second,
                first_values=" ".join(f"$&{out_first}{index}" for index in range(len(SHARES))),
                second_values=" ".join(f"$&{out_second}{index}" for index in range(len(SHARES))))


def normalised(times, lower, upper):
    """Times of SHARES as a shape from share 0 to 1 whose lower-to-upper time is one, starting at time 0; the end
    segments are carried on straight to the rails."""
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"crossing times do not rise with the share: {times}")
    at = dict(zip(SHARES, times))
    if lower not in at or upper not in at:
        raise WaveformError(f"the shares {SHARES} miss a slew threshold ({lower}, {upper})")
    span = at[upper] - at[lower]
    scaled = [(time - at[lower]) / span for time in times]
    first = scaled[0] - (scaled[1] - scaled[0]) * SHARES[0] / (SHARES[1] - SHARES[0])
    last = scaled[-1] + (scaled[-1] - scaled[-2]) * (1 - SHARES[-1]) / (SHARES[-1] - SHARES[-2])
    points = [(first, 0.0)] + list(zip(scaled, SHARES)) + [(last, 1.0)]
    return tuple((round(time - first, 6), share) for time, share in points)


def mean_shape(first, second):
    """The mean of two shapes on the same shares, in time."""
    if [share for _, share in first] != [share for _, share in second]:
        raise WaveformError("shapes on different shares")
    return tuple((round((a + b) / 2, 6), share) for (a, share), (b, _) in zip(first, second))


@functools.lru_cache(maxsize=None)
def driver_shape(corner_name, simulate=simulate_many):
    """The corner's input edge as (time, share) points, the mean of the rising and falling outputs of the chain's
    third inv_2, its time in units of the lower-to-upper threshold time."""
    corn = corner(corner_name)
    conv = kit.conventions()
    window = corn.r_guess * 40e-15
    for _ in range(RETRIES + 1):
        output = simulate([(chain_deck(corner_name, window), ["edges"])])[0]["edges"]
        if output != "unsettled":
            break
        window *= 4
    else:
        raise SimulationError(f"inv_2 chain at {corner_name}: output never settled after {RETRIES} longer runs")
    if len(output) != 2 * len(SHARES):
        raise WaveformError(f"inv_2 chain at {corner_name}: expected {2 * len(SHARES)} crossing times, got {output}")
    shapes = [normalised(output[:len(SHARES)], conv.slew_lower, conv.slew_upper),
              normalised(output[len(SHARES):], conv.slew_lower, conv.slew_upper)]
    return mean_shape(*shapes)


def conventions(corner_name):
    """The kit's conventions with the corner's input waveform."""
    conv = kit.conventions()
    if not shaped(corner_name):
        return conv
    return dataclasses.replace(conv, shape=driver_shape(corner_name), waveform_name="inv_2_chain")
