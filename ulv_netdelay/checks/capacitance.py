from .. import kit
from ..characterise import middle_slew, read_summary
from ..corners import BUILT_CELLS
from ..deck import port_node
from ..liberty import library_path, read_capacitance, table_times
from ..runner import check_records
from ..stage import Stage, run_stages
from . import CheckError, needed

LIMIT_PCT = 5.0
LIMIT_S = 2e-12
DRIVER = "inv_2"
FANOUT = 3


def misses(lumped, real):
    """Off by more than 5 % and more than 2 ps."""
    return abs(lumped - real) > max(LIMIT_PCT / 100 * abs(real), LIMIT_S)


def worst(records):
    if not records:
        raise CheckError("no capacitance record to judge")
    return max(records, key=lambda record: abs(record["lumped"] - record["real"]) / abs(record["real"]))


def library_capacitance(corner_name):
    """rise_capacitance and fall_capacitance of every input pin: {(cell, pin): {"rise": F, "fall": F}}."""
    return needed(read_capacitance, needed(library_path, corner_name))


def receiver_lines(view, pin, levels, name):
    """FANOUT instances of a cell, the pin under test on the stage's node and the other inputs tied to levels."""
    lines = []
    for copy in range(FANOUT):
        nodes = []
        for port in view.ports:
            if port == pin:
                nodes.append("{pin}")
            elif port in levels:
                nodes.append("vpwr" if levels[port] else "vgnd")
            elif port == view.output:
                nodes.append(f"o{copy}_{name}_{{pin}}")
            else:
                nodes.append(port_node(port))
        lines.append(f"x{name}_{copy}_{{pin}} {' '.join(nodes)} {view.name}")
    return lines


def largest_states(corner_name):
    """The side state that gave each pin's written capacitance: {(cell, pin): {"rise": when, "fall": when}}."""
    summary = needed(read_summary, corner_name)
    try:
        return {(cell, pin): dict(edges) for cell, entry in summary["cells"].items()
                for pin, edges in entry["capacitance_state"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"{corner_name}: no capacitance states in the summary ({error!r})") from None


def levels_of(when, others):
    """{pin: 0 or 1} from a state written as A&!B, or "-" for a cell with one input."""
    if when == "-":
        levels = {}
    else:
        levels = {term.lstrip("!"): 0 if term.startswith("!") else 1 for term in when.split("&")}
    if set(levels) != set(others):
        raise CheckError(f"state {when} does not set exactly the inputs {' '.join(others) or 'none'}")
    return levels


def compare(corner_names, cells=BUILT_CELLS):
    """The driver's delay into FANOUT real receivers, with their other inputs in the state that gave the written
    capacitance, against its delay into FANOUT times that capacitance, for every input pin and receiving edge."""
    records = []
    for corner_name in corner_names:
        slew = needed(middle_slew, corner_name)
        capacitance = library_capacitance(corner_name)
        states = largest_states(corner_name)
        jobs, plan = [], []
        for cell in cells:
            view = kit.cell_view(cell)
            pins = [pin for pin in view.inputs if (view.name, pin) in capacitance]
            for edge in ("rise", "fall"):
                # the driver is an inverter, so its input falls for a rising receiver pin
                in_edge = "fall" if edge == "rise" else "rise"
                stages, members = [], []
                for pin in pins:
                    if (view.name, pin) not in states or edge not in states[(view.name, pin)]:
                        raise CheckError(f"{corner_name}: no capacitance state for {view.name} {pin} {edge}")
                    when = states[(view.name, pin)][edge]
                    levels = levels_of(when, [name for name in view.inputs if name != pin])
                    load = FANOUT * capacitance[(view.name, pin)][edge]
                    delay, out_slew = needed(table_times, corner_name, DRIVER, load, slew, edge)
                    expected = max(delay, 0.0) + 3 * out_slew
                    stages.append(Stage(f"lumped_{pin}", [f"c_{{pin}} {{pin}} 0 {load:.6e}"], expected=expected,
                                        slew=out_slew))
                    stages.append(Stage(f"real_{pin}", receiver_lines(view, pin, levels, pin), expected=expected,
                                        slew=out_slew))
                    members.append((pin, when))
                if stages:
                    jobs.append(dict(driver=DRIVER, corner_name=corner_name, in_edge=in_edge, slew=slew,
                                     stages=stages, cells=(view.name,)))
                    plan.append((corner_name, view.name, edge, members))
        for (corner_name, cell, edge, members), result in zip(plan, run_stages(jobs)):
            for pin, when in members:
                real, lumped = result[f"real_{pin}__pin"][0], result[f"lumped_{pin}__pin"][0]
                records.append({"corner": corner_name, "cell": cell, "pin": pin, "edge": edge, "state": when,
                                "real": real, "lumped": lumped, "pass": not misses(lumped, real)})
    return records


def describe(record):
    error = 100 * (record["lumped"] - record["real"]) / record["real"]
    return (f"{record['corner']} {record['cell']} {record['pin']} {record['edge']} ({record['state']}): real "
            f"{record['real'] * 1e12:.2f} ps, lumped {record['lumped'] * 1e12:.2f} ps ({error:+.2f} %)")


def run(corner_names, cells=BUILT_CELLS):
    with check_records("capacitance", describe) as written:
        records = compare(corner_names, cells)
        written += records
        highest = worst(records)
    lines = [f"{describe(record)}{'' if record['pass'] else ' FAIL'}" for record in records]
    failed = [record for record in records if not record["pass"]]
    lines.append(f"worst {highest['corner']} {highest['cell']} {highest['pin']} {highest['edge']}: "
                 f"{100 * (highest['lumped'] - highest['real']) / highest['real']:+.2f} %")
    lines.append(f"capacitance: {'FAIL' if failed else 'PASS'}, {len(failed)} of {len(records)} pins and edges past "
                 f"{LIMIT_PCT:g} % or {LIMIT_S * 1e12:g} ps")
    return not failed, "\n".join(lines)
