import math
from dataclasses import dataclass, field

from . import arcs as arcmod
from . import kit
from .corners import corner
from .deck import (RETRIES, SETTLE, STEPS_PER_SLEW, Point, edge_pwl, enable_start, enable_waveforms, netlist_path,
                   port_node, pwl, rail_levels, ramp_times, time_steps)
from .runner import SimulationError, fill, simulate_many
from .waveform import conventions

EDGES = ("rise", "fall")
DECK_STAGES = 16
DECK_STEPS = 1200


@dataclass
class Stage:
    """One driver instance and its load; the driver's output node is p_NAME.

    A stage that names no driver or input edge takes the deck's.
    """
    name: str
    load: list
    probes: dict = field(default_factory=dict)     # probe name -> node
    expected: float = 0.0                          # s, a rough delay plus slew for the stop time
    slew: float = 0.0                              # s, the expected output slew for the time step
    driver: str | None = None
    in_edge: str | None = None
    switching: str | None = None                   # the driver's input that takes the ramp, for a cell of several
    levels: dict = field(default_factory=dict)     # the driver's other inputs, 0 or 1
    out_edge: str | None = None                    # the output edge, for a cell of several inputs
    release: tuple | None = None                   # an enabling driver: its pre-phase unit, driving levels and start
    spans: dict = field(default_factory=dict)      # name -> (node, node), output threshold to output threshold

    @property
    def pin(self):
        return f"p_{self.name}"


def input_node(in_edge):
    return f"in_{in_edge}"


def driver_line(view, stage, in_edge):
    switching = stage.switching or view.inputs[0]
    if switching not in view.inputs or set(stage.levels) != set(view.inputs) - {switching}:
        raise ValueError(f"stage {stage.name}: {view.name} needs its switching input and a level on every other")
    nodes = []
    for port in view.ports:
        if port == view.output:
            nodes.append(stage.pin)
        elif port == switching:
            nodes.append(f"ctl_{stage.name}" if stage.release else input_node(in_edge))
        elif port in stage.levels:
            if stage.release:
                nodes.append(f"lvl_{stage.name}_{port.lower()}")
            else:
                nodes.append("vpwr" if stage.levels[port] else "vgnd")
        else:
            nodes.append(port_node(port))
    return f"x{stage.name} {' '.join(nodes)} {view.name}"


def cell_line(cell, name, nodes):
    """An instance of a single-input cell, with its supply pins tied to the rails."""
    view = kit.cell_view(cell)
    if len(view.inputs) != 1:
        raise ValueError(f"{view.name}: only a cell with one input is placed here")
    pins = {view.inputs[0]: nodes[0], view.output: nodes[1]}
    return f"x{name} {' '.join(pins.get(port, port_node(port)) for port in view.ports)} {view.name}"


def receiving_stage(name, net_line, sinks, receiver, **settings):
    """A driver into a net's subcircuit line with a real receiving cell at every sink, each sink probed."""
    stage = Stage(name, [net_line], **settings)
    for sink in sinks:
        node = f"s{sink[3:]}_{{pin}}"
        stage.load.append(cell_line(receiver, f"{sink}_{{pin}}", (node, f"y{sink[3:]}_{{pin}}")))
        stage.probes[sink] = node.format(pin=stage.pin)
    return stage


def output_edge(driver, in_edge):
    view = kit.cell_view(driver)
    if len(view.inputs) != 1:
        raise ValueError(f"{view.name}: a stage driver has one input")
    return arcmod.output_edge(arcmod.cell_arcs(view)[0].states[0], in_edge)


def deck_window(corn, conv, slew, stages, scale=1.0, steps_per_slew=STEPS_PER_SLEW):
    """The input ramp's start and end, the stop time, the largest time step and the ramp breakpoints of a deck.

    When every stage gives its expected output slew, the largest time step is the fastest of them over
    steps_per_slew, with breakpoints across a short input ramp as in the arc decks. Otherwise it is a twentieth
    of the input ramp, or of the stop time over 5000.
    """
    t_start, t_end = ramp_times(Point("ramp", slew, 0.0), conv)
    units = {(stage.release[0], stage.release[2]) for stage in stages if stage.release}
    if len(units) > 1:
        raise ValueError("the enabling stages of one deck need one pre-phase")
    if units:
        # every ramp of the deck moves behind the pre-phase, so the shared ramps stay the enabling edges' triggers
        begin = enable_start(*next(iter(units)))
        t_start, t_end = begin, begin + t_end - t_start
    expected = max(stage.expected for stage in stages)
    tstop = (t_end + 4 * expected) * scale
    if all(stage.slew > 0 for stage in stages):
        tmax, breaks = time_steps(t_start, t_end, tstop, min(stage.slew for stage in stages))
        tmax *= STEPS_PER_SLEW / steps_per_slew
    else:
        tmax, breaks = max(min(t_end - t_start, expected) / 20, tstop / 5000), []
    return t_start, t_end, tstop, tmax, breaks


def stage_plan(stages, driver=None, in_edge=None):
    """Each stage with its driver's view, input edge and output edge, a stage that names none taking the deck's."""
    plan = []
    for stage in stages:
        stage_driver, stage_edge = stage.driver or driver, stage.in_edge or in_edge
        if stage_driver is None or stage_edge not in EDGES:
            raise ValueError(f"stage {stage.name} has no driver or input edge")
        plan.append((stage, kit.cell_view(stage_driver), stage_edge,
                     stage.out_edge or output_edge(stage_driver, stage_edge)))
    return plan


def input_sources(edges, vdd, t_start, t_end, breaks, conv):
    sources = []
    for edge in edges:
        v_start, v_end = rail_levels(edge, vdd)
        sources.append(f"vin_{edge} {input_node(edge)} 0 pwl(0 {v_start} {edge_pwl(t_start, t_end, v_start, v_end, conv)})")
    if breaks:
        # breakpoints across a short ramp, on a source that drives nothing
        sources.append(f"vsteps steps 0 pwl(0 0 {' '.join(f'{time:.9e} 0' for time in breaks)} 1 0)")
    return sources


def probe_measures(name, stage, stage_edge, out_edge, vdd, conv, probes):
    """Delay from the deck's input and slew at each probe node, measured as NAME__PROBE."""
    first, second = conv.slew_lower * vdd, conv.slew_upper * vdd
    if out_edge == "fall":
        first, second = second, first
    return [fill("stage_probe.sp", name=f"{name}__{probe}", node=node, input=input_node(stage_edge),
                 v_final=rail_levels(out_edge, vdd)[1], settle=SETTLE * vdd, v_in_mid=conv.input_threshold * vdd,
                 v_out_mid=conv.output_threshold * vdd, in_edge=stage_edge, out_edge=out_edge,
                 v_slew_first=first, v_slew_second=second)
            for probe, node in probes.items()]


def deck_header(corn, section=None, seed=None):
    section = section or corn.process
    if section.endswith("_mm") and seed is None:
        raise ValueError(f"section {section} draws mismatch and needs a fixed seed")
    return kit.model_header(section) + (f".option seed={seed}\n" if seed is not None else "")


def stage_deck(driver, corner_name, in_edge, slew, stages, includes=(), section=None, seed=None, scale=1.0,
               cells=(), steps_per_slew=STEPS_PER_SLEW):
    """One transient for every stage; cells names further cells (receivers) whose netlists are included."""
    corn = corner(corner_name)
    conv = conventions(corner_name)
    vdd = corn.vdd
    t_start, t_end, tstop, tmax, breaks = deck_window(corn, conv, slew, stages, scale, steps_per_slew)
    plan = stage_plan(stages, driver, in_edge)
    edges = [edge for edge in EDGES if any(stage_edge == edge for _, _, stage_edge, _ in plan)]
    drivers = list(dict.fromkeys(view.name for _, view, _, _ in plan))
    netlists = list(dict.fromkeys([netlist_path(name) for name in drivers] + [netlist_path(cell) for cell in cells]))

    body, measures = [], []
    for stage, view, stage_edge, out_edge in plan:
        if stage.release:
            body += release_sources(stage, stage_edge, out_edge, vdd, t_start, t_end, conv)
        body.append(driver_line(view, stage, stage_edge))
        body += [line.format(pin=stage.pin) for line in stage.load]
        measures += probe_measures(stage.name, stage, stage_edge, out_edge, vdd, conv,
                                   {"pin": stage.pin, **stage.probes})
        # a span is timed between two nodes of one transient, so it keeps its digits when the delays are long
        for span, (start_node, end_node) in stage.spans.items():
            measures.append(fill("stage_span.sp", name=f"{stage.name}__{span}", first=start_node, second=end_node,
                                 v_final=rail_levels(out_edge, vdd)[1], settle=SETTLE * vdd,
                                 v_out_mid=conv.output_threshold * vdd, out_edge=out_edge))

    text = fill("stage.sp", title=f"{' '.join(drivers)} stages {' '.join(edges)} {corn.name}",
                header=deck_header(corn, section, seed),
                netlists="\n".join(f".include {path}" for path in netlists),
                includes="\n".join(f".include {path}" for path in includes),
                temp=corn.temp, abstol=f"{corn.abstol:.3e}", vntol=f"{corn.vntol:.3e}", vdd=vdd,
                sources="\n".join(input_sources(edges, vdd, t_start, t_end, breaks, conv)), stages="\n".join(body),
                tmax=f"{tmax:.4e}", tstop=f"{tstop:.6e}",
                measures="\n".join(measures))
    keys = [f"{stage.name}__{probe}" for stage in stages for probe in ["pin", *stage.probes, *stage.spans]]
    return text, keys, {stage.name: out_edge for stage, _, _, out_edge in plan}


def release_sources(stage, in_edge, out_edge, vdd, t_start, t_end, conv):
    """The enabling driver's own control, data and pull sources, those of the characterisation's enable points
    from the same start, ending in the deck's ramp."""
    unit, driving, start_kind = stage.release[0], dict(stage.release[1]), stage.release[2]
    control, data, (side, pull), start, end = enable_waveforms(stage.levels, driving, in_edge, out_edge, vdd, unit,
                                                               t_end - t_start, conv, start_kind)
    if abs(start - t_start) > 1e-15:
        raise ValueError(f"stage {stage.name}: the deck's ramp does not start where its pre-phase ends")
    rail = 0 if side == "low" else vdd
    lines = [f"vctl_{stage.name} ctl_{stage.name} 0 pwl({pwl(control)})"]
    lines += [f"vlvl_{stage.name}_{pin.lower()} lvl_{stage.name}_{pin.lower()} 0 pwl({pwl(corners)})"
              for pin, corners in data.items()]
    lines += [f"vpull_{stage.name} pull_{stage.name} 0 pwl({pwl(pull)})",
              f"bpull_{stage.name} {stage.pin} 0 i=v(pull_{stage.name})*(v({stage.pin})-{rail:g})"]
    return lines


def run_stages(jobs):
    """jobs: dicts of stage_deck's arguments; results {probe key: (delay, slew)} a job, run longer where unsettled."""
    results = [None] * len(jobs)
    pending = {index: 1.0 for index in range(len(jobs))}
    for _ in range(RETRIES + 1):
        if not pending:
            break
        decks = {index: stage_deck(**jobs[index], scale=scale) for index, scale in pending.items()}
        outputs = simulate_many([(text, keys) for text, keys, _ in decks.values()])
        still = {}
        for (index, (_, keys, _)), output in zip(decks.items(), outputs):
            if any(output[key] == "unsettled" for key in keys):
                still[index] = pending[index] * 4
                continue
            results[index] = {key: measured(decks[index][0], key, output[key]) for key in keys}
        pending = still
    if pending:
        raise SimulationError(f"stages never settled after {RETRIES} longer runs: {sorted(pending)}")
    return results


def measured(text, key, values):
    """A probe's delay and slew, or a span; a value that is not finite, or a slew that is not positive, fails the
    deck by its title."""
    if not all(math.isfinite(value) for value in values) or (len(values) == 2 and not values[1] > 0):
        raise SimulationError(f"deck '{text.splitlines()[0].lstrip('* ')}': {key} measured {values}, not a finite "
                              f"delay and a positive slew")
    return tuple(values)


def deck_steps(stages, steps_per_slew=40):
    """Time steps that a deck of these stages is expected to take: its stop time over its largest step."""
    return 4 * max(stage.expected for stage in stages) / (min(stage.slew for stage in stages) / steps_per_slew)


def deck_groups(stages, steps_per_slew=40):
    """Stages by expected time, each deck holding at most DECK_STAGES and about DECK_STEPS time steps."""
    groups = []
    for stage in sorted(stages, key=lambda stage: (stage.expected, stage.name)):
        if (groups and len(groups[-1]) < DECK_STAGES
                and deck_steps(groups[-1] + [stage], steps_per_slew) <= DECK_STEPS):
            groups[-1].append(stage)
        else:
            groups.append([stage])
    return groups
