from dataclasses import dataclass, field

from . import arcs as arcmod
from . import kit
from .characterise import RETRIES, SETTLE, Point, _levels, _node, _ramp, corner, netlist_path
from .runner import SimulationError, fill, simulate_many


@dataclass
class Stage:
    """One driver instance and its load; the driver's output node is p_NAME."""
    name: str
    load: list
    probes: dict = field(default_factory=dict)     # probe name -> node
    expected: float = 0.0                          # s, a rough delay plus slew for the stop time

    @property
    def pin(self):
        return f"p_{self.name}"


def driver_line(view, stage):
    nodes = []
    for port in view.ports:
        if port == view.output:
            nodes.append(stage.pin)
        elif port in view.inputs:
            nodes.append("in")
        else:
            nodes.append(_node(port))
    return f"x{stage.name} {' '.join(nodes)} {view.name}"


def stage_deck(driver, corner_name, in_edge, slew, stages, includes=(), section=None, seed=None, scale=1.0):
    view = kit.cell_view(driver)
    if len(view.inputs) != 1:
        raise ValueError(f"{view.name}: a stage driver has one input")
    corn = corner(corner_name)
    conv = kit.conventions()
    state = arcmod.cell_arcs(view)[0].states[0]
    out_edge = arcmod.output_edge(state, in_edge)
    vdd = corn.vdd
    v_start, v_end = _levels(in_edge, vdd)
    t_start, t_end = _ramp(Point("ramp", slew, 0.0), conv)
    expected = max(stage.expected for stage in stages)
    tstop = (t_end + 4 * expected) * scale
    tmax = max(min(t_end - t_start, expected) / 20, tstop / 5000)
    first, second = conv.slew_lower * vdd, conv.slew_upper * vdd
    if out_edge == "fall":
        first, second = second, first
    body, measures = [], []
    for stage in stages:
        body.append(driver_line(view, stage))
        body += [line.format(pin=stage.pin) for line in stage.load]
        probes = {"pin": stage.pin, **stage.probes}
        for probe, node in probes.items():
            measures.append(fill("stage_probe.sp", name=f"{stage.name}__{probe}", node=node,
                                 v_final=_levels(out_edge, vdd)[1], settle=SETTLE * vdd,
                                 v_in_mid=conv.input_threshold * vdd, v_out_mid=conv.output_threshold * vdd,
                                 in_edge=in_edge, out_edge=out_edge, v_slew_first=first, v_slew_second=second))
    section = section or corn.process
    if section.endswith("_mm") and seed is None:
        raise ValueError(f"section {section} draws mismatch and needs a fixed seed")
    header = kit.model_header(section) + (f".option seed={seed}\n" if seed is not None else "")
    text = fill("stage.sp", title=f"{view.name} stages {in_edge} {corn.name}", header=header,
                driver_netlist=netlist_path(view.name), includes="\n".join(f".include {path}" for path in includes),
                temp=corn.temp, abstol=f"{corn.abstol:.3e}", vntol=f"{corn.vntol:.3e}", vdd=vdd,
                v_start=v_start, v_end=v_end, t_start=f"{t_start:.6e}", t_end=f"{t_end:.6e}",
                stages="\n".join(body), tmax=f"{tmax:.4e}", tstop=f"{tstop:.6e}", measures="\n".join(measures))
    keys = [f"{stage.name}__{probe}" for stage in stages for probe in ["pin", *stage.probes]]
    return text, keys, out_edge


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
            results[index] = {key: tuple(output[key]) for key in keys}
        pending = still
    if pending:
        raise SimulationError(f"stages never settled after {RETRIES} longer runs: {sorted(pending)}")
    return results
