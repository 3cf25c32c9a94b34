import itertools

from . import arcs as arcmod
from .deck import Point, deck_head, edge_pwl, input_crossing, rail_levels, ramp_times
from .runner import fill, simulate_many

FIRST_LOAD = 0.5e-15


def pin_capacitance(view, corn, conv, slew, simulate=simulate_many, section=None, seed=None):
    """Charge that each input takes from its source up to the input threshold, over the voltage it has moved
    by then, the largest over the side states on each edge.

    The charge over the whole edge also holds the Miller charge that flows while the cell's output switches,
    which a driving stage has not delivered when its own output passes the threshold. With that charge in,
    OpenSTA put the sinks of short fan-out-3 nets up to 15 % late against real receivers.
    """
    t_start, t_end = ramp_times(Point("c", slew, FIRST_LOAD), conv)
    moved = {"rise": conv.input_threshold * corn.vdd, "fall": (1 - conv.input_threshold) * corn.vdd}
    points, keys = [], {}
    for pin in view.inputs:
        others = [name for name in view.inputs if name != pin]
        for in_edge in ("rise", "fall"):
            v_start, v_end = rail_levels(in_edge, corn.vdd)
            t_mid = input_crossing(t_start, t_end, conv, moved[in_edge] / corn.vdd)
            for values in itertools.product((0, 1), repeat=len(others)):
                key = f"c_{pin}_{in_edge}_" + "".join(map(str, values))
                alters = [f"alter @v{pin.lower()}[pwl] = [ 0 {v_start} {edge_pwl(t_start, t_end, v_start, v_end, conv)} ]"]
                alters += [f"alter @v{name.lower()}[pwl] = [ 0 {corn.vdd if level else 0} 1 {corn.vdd if level else 0} ]"
                           for name, level in zip(others, values)]
                points.append(fill("pincap_point.sp", alters="\n".join(alters), pin=pin.lower(),
                                   tmax=f"{(t_end - t_start) / 50:.4e}", t_mid=f"{t_mid:.6e}", key=key))
                keys[key] = (pin, in_edge, "&".join(name if level else f"!{name}"
                                                    for name, level in zip(others, values)) or "-")
    head = deck_head(view, corn, f"{view.name} input capacitance {corn.name}", "pincap.sp",
                     section=section, seed=seed, load=f"{FIRST_LOAD:.3e}",
                     sources="\n".join(f"v{name.lower()} {name.lower()} 0 pwl(0 0 1 0)" for name in view.inputs),
                     points="\n".join(points))
    output = simulate([(fill("pincap.sp", **head), list(keys))])[0]
    capacitance, states = {}, {}
    for key, (pin, in_edge, state) in keys.items():
        value = abs(output[key][0]) / moved[in_edge]
        entry = capacitance.setdefault(pin, {})
        if value > entry.get(in_edge, 0.0):
            entry[in_edge] = value
            states.setdefault(pin, {})[in_edge] = state
    return capacitance, states


def output_capacitance(view, corn, conv, slew, simulate=simulate_many, section=None, seed=None):
    """Charge over swing of a three-state output with its driver disabled, at every state of the data inputs."""
    disabled = arcmod.parse_function(view.three_state, view.inputs)
    states = [dict(zip(view.inputs, values)) for values in itertools.product((0, 1), repeat=len(view.inputs))]
    states = [levels for levels in states if disabled(levels)]
    decks = []
    for levels in states:
        points = []
        for in_edge in ("rise", "fall"):
            point = Point(in_edge, slew, 0.0)
            t_start, t_end = ramp_times(point, conv)
            tstop = t_end + (t_end - t_start)
            v_start, v_end = rail_levels(in_edge, corn.vdd)
            points.append(fill("zcap_point.sp", key=in_edge, v_start=v_start, v_end=v_end,
                               t_start=f"{t_start:.6e}", t_end=f"{t_end:.6e}", tstop=f"{tstop:.6e}",
                               tmax=f"{(t_end - t_start) / 50:.4e}"))
        sides = "\n".join(f"v{name.lower()} {name.lower()} 0 {corn.vdd if level else 0}"
                          for name, level in levels.items())
        head = deck_head(view, corn, f"{view.name} {view.output} capacitance disabled {corn.name}", "zcap.sp",
                         section=section, seed=seed, sides=sides, points="\n".join(points))
        decks.append((fill("zcap.sp", **head), ["rise", "fall"]))
    capacitance = {}
    for levels, output in zip(states, simulate(decks)):
        when = "&".join(name if level else f"!{name}" for name, level in levels.items())
        capacitance[when] = max(abs(output[edge][0]) for edge in ("rise", "fall")) / corn.vdd
    return capacitance
