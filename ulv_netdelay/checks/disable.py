from .. import arcs as arcmod
from .. import kit
from ..corners import BUILT_CELLS, corner
from ..deck import Point, deck_head, edge_pwl, rail_levels, ramp_times, side_sources
from ..liberty import library_path, read_disable
from ..runner import check_records, fill, simulate_many
from ..waveform import conventions
from . import CheckError, needed

LIMIT_PCT = 20.0
HELD = 0.1          # share of the supply inside the driven rail, as in the disable decks
SETTLE_SLEWS = 3.0  # ramps after the input's end that the pulled output may take to leave its rail


def misses(table, second):
    return abs(table - second) > LIMIT_PCT / 100 * abs(second)


def worst(records):
    if not records:
        raise CheckError("no disable arc to judge")
    return max(records, key=lambda record: abs(record["table"] - record["second"]) / abs(record["second"]))


def release_deck(view, corn, conv, state, slew, key):
    """The released output under a resistor to the opposite rail, sized so that the driver holds it HELD inside
    its rail, as the holding source of the disable decks does. The delay runs from the input threshold to the
    output leaving its rail by the slew threshold."""
    in_edge, out_edge = state.edges[0]
    vdd = corn.vdd
    v_start, v_end = rail_levels(in_edge, vdd)
    t_start, t_end = ramp_times(Point(key, slew, 0.0), conv)
    driven_high = out_edge == "fall"
    v_held = (1 - HELD) * vdd if driven_high else HELD * vdd
    v_leave = (1 - conv.slew_lower) * vdd if driven_high else conv.slew_lower * vdd
    ramp = t_end - t_start
    tstop = t_end + SETTLE_SLEWS * ramp + 40 * corn.r_guess * 2e-15
    head = deck_head(view, corn, f"{view.name} {state.pin} release {state.when()} {corn.name}", "release.sp",
                     pin=state.pin.lower(), v_start=v_start,
                     edge=edge_pwl(t_start, t_end, v_start, v_end, conv), sides=side_sources(state, vdd), v_held=v_held, v_across=(1 - HELD) * vdd,
                     v_opposite=0.0 if driven_high else vdd, tmax=f"{ramp / 200:.4e}",
                     tstop=f"{tstop:.6e}", v_in_mid=conv.input_threshold * vdd, in_edge=in_edge, v_leave=v_leave,
                     out_move="fall" if driven_high else "rise", t_quiet=f"{t_start / 2:.6e}", key=key)
    return fill("release.sp", **head)


def second_simulation(cell, corner_name, slew, simulate=simulate_many):
    """Release delay of every disable arc of a cell at one slew, the slowest side state of each:
    {(pin, out_edge): s}."""
    view, corn, conv = kit.cell_view(cell), corner(corner_name), conventions(corner_name)
    decks, plan = [], []
    for arc in arcmod.cell_arcs(view):
        if arc.kind != "three_state_disable":
            continue
        for state in arc.states:
            decks.append((release_deck(view, corn, conv, state, slew, "r"), ["r"]))
            plan.append((arc.pin, state.edges[0][1]))
    found = {}
    for (pin, edge), output in zip(plan, simulate(decks)):
        delay, held = output["r"]
        expected = (1 - HELD) * corn.vdd if edge == "fall" else HELD * corn.vdd
        if abs(held - expected) > 0.01 * corn.vdd:
            raise CheckError(f"{view.name} {pin} {edge} at {corner_name}: output held at {held:.4g} V, not {expected:.4g} V")
        key = (pin, edge)
        found[key] = max(found.get(key, delay), delay)
    return found


def compare(corner_names, cells=BUILT_CELLS):
    records = []
    for corner_name in corner_names:
        tables = needed(read_disable, needed(library_path, corner_name))
        for cell in cells:
            name = kit.cell_name(cell)
            arcs = {(pin, edge): table for (table_cell, pin, edge), table in tables.items() if table_cell == name}
            if not arcs:
                continue
            slew = max(slews[-1] for slews, _ in arcs.values())
            second = second_simulation(cell, corner_name, slew)
            if set(second) != set(arcs):
                raise CheckError(f"{name} at {corner_name}: library disable arcs {sorted(arcs)}, "
                                 f"second simulation {sorted(second)}")
            for (pin, edge), (slews, values) in sorted(arcs.items()):
                if slews[-1] != slew:
                    raise CheckError(f"{name} {pin} {edge} at {corner_name}: disable index ends at {slews[-1]:.4e} s, "
                                     f"not {slew:.4e} s")
                records.append({"corner": corner_name, "cell": name, "pin": pin, "edge": edge, "slew": slew,
                                "table": values[-1], "second": second[(pin, edge)],
                                "pass": not misses(values[-1], second[(pin, edge)])})
    return records


def describe(record):
    error = 100 * (record["table"] - record["second"]) / abs(record["second"])
    return (f"{record['corner']} {record['cell']} {record['pin']} disable {record['edge']} at "
            f"{record['slew'] * 1e12:.4g} ps: table {record['table'] * 1e12:.4g} ps, pulled "
            f"{record['second'] * 1e12:.4g} ps ({error:+.1f} %)")


def run(corner_names, cells=BUILT_CELLS):
    with check_records("disable", describe) as written:
        records = compare(corner_names, cells)
        written += records
        highest = worst(records)
    lines = [f"{describe(record)}{'' if record['pass'] else ' FAIL'}" for record in records]
    failed = [record for record in records if not record["pass"]]
    lines.append(f"worst {highest['corner']} {highest['cell']} {highest['pin']} {highest['edge']}: "
                 f"{100 * (highest['table'] - highest['second']) / abs(highest['second']):+.1f} %")
    lines.append(f"disable: {'FAIL' if failed else 'PASS'}, {len(failed)} of {len(records)} arcs past "
                 f"{LIMIT_PCT:g} %")
    return not failed, "\n".join(lines)
