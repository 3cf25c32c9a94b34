import argparse
import json
import os
import re
import signal
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterise as ch
from . import corners, kit
from .bench import bench
from .adder import adder_summary, time_adder
from .adder import summary_path as adder_result
from .checks import capacitance, direct, disable, drivingpoint, kitarcs, paths, playback, readers, reduced, sigma, stages
from .devices import derive_supplies
from .driver import build_drivers
from .extract import extract_cells
from .liberty import library_name
from .montecarlo import build_montecarlo
from .montecarlo import result_path as montecarlo_result
from .montecarlo import format_summary as montecarlo_summary
from .nets import build_nets, own_set, reduce_nets, spef_files, spef_folder, summary_path
from .report import (closest_items, write_histograms, write_misses, write_montecarlo, write_nets, write_supplies,
                     write_wireshare)
from .runner import build_dir, start_pool, stop_pool
from .study import format_summary as study_summary
from .study import copies, extraction, format_extraction, kit_corner, side_states
from .wireshare import build_wireshare, resistive_figure, result_path
from .wireshare import format_summary as wireshare_summary


def corner_argument(text):
    try:
        return corners.check_corner(text)
    except (OSError, ValueError) as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def nets_argument(text):
    try:
        return own_set(text)
    except (OSError, ValueError) as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def chosen_nets(arguments):
    """The net set given with --nets, or None for the drawn nets."""
    return getattr(arguments, "nets", None)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(Path.cwd())) if path.is_relative_to(Path.cwd()) else str(path)


def brief(reason):
    """A pending row's reason up to its first aside; signoff/pending holds the whole text."""
    return re.split(r" \(|; ", reason.removeprefix("left out:").strip(), maxsplit=1)[0]


def cmd_extract(arguments):
    out = arguments.out or build_dir() / "cells"
    written = extract_cells(arguments.cells or corners.CELLS, out)
    for path in written:
        print(path)
    return written


def corner_report(corner_name, summary, seconds=None):
    count = len(summary["cells"])
    lines = [f"{corner_name}: {count} {'cell' if count == 1 else 'cells'}"
             + (f" in {seconds:.1f} s" if seconds is not None else "")]
    library = summary["library"]
    if summary["corner_left_out"]:
        lines.append(f"  corner left out: {brief(summary['corner_left_out'])}")
        lines.append(f"  study copy: {shown(library)}" if library else "  study copy: none written")
    else:
        lines.append(f"  library: {shown(library)}" if library else "  library: none written")
    for name, cell in summary["cells"].items():
        missed = len(cell["between_missed"])
        lines.append(f"  {name}: {len(cell['slews'])} x {len(cell['loads'])} grid, {cell['points_run']} points, "
                     f"{missed} of {cell['between_checked']} between-point checks missed")
    for name, reason in summary["left_out"].items():
        lines.append(f"  left out: {name}, {brief(reason)}")
    if summary["missing"]:
        lines.append(f"  missing: {' '.join(summary['missing'])}")
    return "\n".join(lines)


def cmd_characterise(arguments):
    names = arguments.corner or corners.corner_names()
    cells = tuple(arguments.cells or corners.BUILT_CELLS)

    # corners run side by side, so the workers stay busy while one corner's last cell finishes
    def one(corner_name):
        started = time.perf_counter()
        _, summary = ch.characterise_corner(corner_name, cells)
        return summary, time.perf_counter() - started

    with ThreadPoolExecutor(max_workers=len(names)) as threads:
        done = list(threads.map(one, names))

    asked = {kit.cell_name(cell).removeprefix(kit.LIBRARY + "__") for cell in cells}
    written, unfinished = [], []
    for corner_name, (summary, seconds) in zip(names, done):
        print(corner_report(corner_name, summary, seconds))
        written += [Path(summary[key]) for key in ("library", "summary") if summary.get(key)]
        unfinished += [f"{cell} at {corner_name}" for cell in summary["missing"] if cell in asked]
    if unfinished:
        print(f"ulv-netdelay characterise: no stored result for {', '.join(unfinished)}", file=sys.stderr)
        raise SystemExit(1)
    return written


def cmd_liberty(arguments):
    for corner_name in arguments.corner or corners.corner_names():
        _, summary = ch.write_corner_library(corner_name)
        print(corner_report(corner_name, summary))


def cmd_bench(arguments):
    report = bench(arguments.corner, tuple(arguments.cells or corners.BUILT_CELLS))
    print(json.dumps(report, indent=1))


def cmd_supplies(arguments):
    report = derive_supplies()
    print(f"Vtn {report['vtn']} V, |Vtp| {report['vtp']} V: near-threshold {report['supplies']['near']} V, "
          f"subthreshold {report['supplies']['sub']} V")
    return [build_dir() / "supplies.json"]


def cmd_study(arguments):
    print(study_summary(kit_corner(arguments.corner)))


def cmd_adder(arguments):
    written = []
    for found in time_adder(arguments.corner or corners.signed_corners()):
        print(adder_summary(found))
        written.append(adder_result(found["corner"]))
    return written


def cmd_extraction(arguments):
    print(format_extraction(extraction(arguments.corner)))


def cmd_copies(arguments):
    print("corner        driver  net            copies  CPU a sample (s)  time steps")
    for row in copies(arguments.corner or corners.signed_corners()):
        print(f"{row['corner']:13s} {row['driver']:7s} {row['net']:14s} {row['copies']:6d}  "
              f"{row['cpu_per_sample_s']:16.3f}  {row['time_steps']:10d}")


def cmd_states(arguments):
    rows = side_states(arguments.cell, arguments.corner, arguments.pin, arguments.edge, arguments.slew * 1e-12,
                       arguments.load * 1e-15)
    print(f"{arguments.cell} {arguments.pin} to an output {arguments.edge} at {arguments.corner}, "
          f"slew {arguments.slew:g} ps, load {arguments.load:g} fF, slowest first")
    for when, delay, slew in rows:
        print(f"  {when:24s} delay {delay * 1e12:10.4g} ps  slew {slew * 1e12:10.4g} ps")


def cmd_closest(arguments):
    path = arguments.report or Path("build/signoff/ulv_netdelay/report.json")
    for name, share, error, text in closest_items(path, arguments.count):
        print(f"{name}: {error:+.2f} %, {100 * share:.0f} % of the limit\n  {text}")


def cmd_report(arguments):
    written = [write_supplies()]
    if (build_dir() / "nets" / "reduced_tt_025C_1v80.json").is_file():
        written.append(write_nets())
    alone = getattr(arguments, "step", None) == "report"
    names = [corner_name for corner_name in corners.signed_corners() if result_path(corner_name).is_file()]
    if names:
        try:
            written.append(write_wireshare(corner_names=names))
        except ValueError as error:
            # run measures the wire share again after this call, so results of an older run only hold the document
            if alone:
                raise
            print(f"ulv-netdelay {arguments.step}: doc/wireshare.rst left as it is: {error}", file=sys.stderr)
    names = [corner_name for corner_name in corners.signed_corners()
             if montecarlo_result(corner_name).is_file()]
    if names:
        written += write_montecarlo(corner_names=names)
    for path in written:
        print(path)
    # the list of misses and the histograms read the checks and the sign-off, which run after ulv-netdelay run, so
    # they are written by the report command alone
    if alone:
        path = write_misses()
        print(path)
        figures = write_histograms()
        for figure in figures:
            print(figure)
        written += [path, *figures]
    return [Path(path) for path in written]


def cmd_kitarcs(arguments):
    library = arguments.lib or build_dir() / "lib" / f"{library_name(arguments.corner)}.lib"
    arcs_out = {arc: reason for (name, arc), reason in corners.left_out().arcs.items() if name == arguments.corner}
    passed, text = kitarcs.run(library, arguments.corner, arguments.cells or corners.BUILT_CELLS, arcs_out)
    print(text)
    if not passed:
        raise SystemExit(1)


def cmd_drivingpoint(arguments):
    names = arguments.corner or corners.signed_corners()
    passed, text = drivingpoint.run(names, nets=chosen_nets(arguments))
    print(text)
    if not passed:
        raise SystemExit(1)


def cmd_capacitance(arguments):
    passed, text = capacitance.run(arguments.corner or corners.signed_corners())
    print(text)
    if not passed:
        raise SystemExit(1)


def verdict(name, run):
    """Print a check's table and exit 1 on a miss. A check that cannot run fails with its reason on one line, so
    check all still runs the checks after it."""
    try:
        passed, text = run()
    except Exception as error:
        print(f"{name}: FAIL, {error}")
        raise SystemExit(1) from None
    print(text)
    if not passed:
        raise SystemExit(1)


def cmd_disable(arguments):
    verdict("disable", lambda: disable.run(arguments.corner or corners.signed_corners()))


def cmd_direct(arguments):
    verdict("direct", lambda: direct.run(arguments.corner or corners.signed_corners()))


def cmd_playback(arguments):
    passed, text = playback.run(arguments.corner or corners.signed_corners(), nets=chosen_nets(arguments))
    print(text)
    if not passed:
        raise SystemExit(1)


def cmd_drivers(arguments):
    written = []
    for corner_name in arguments.corner or corners.signed_corners():
        path, summary = build_drivers(corner_name, chosen_nets(arguments))
        arcs = summary["arcs"]
        print(f"{corner_name}: {len(arcs)} arcs played back, {len(summary['left_out'])} left out, {shown(path)}")
        for arc, entry in summary["left_out"].items():
            print(f"  left out: {arc}, {brief(entry['reason'])}")
        for arc, part in summary["split"].items():
            print(f"  {arc} worst sink, driver {part['driver_pct']:+.2f} %, receivers {part['receiver_pct']:+.2f} %: "
                  f"{part['figure']}")
        for arc in summary["listed_but_passing"]:
            print(f"  {arc} passes everywhere but is left out by signoff/pending; its row can go")
        written.append(path)
    return written


def cmd_wireshare(arguments):
    names = arguments.corner or corners.signed_corners()
    netset = chosen_nets(arguments)
    results = build_wireshare(names, sample=arguments.sample, nets=netset)
    written = []
    for path, summary in results:
        print(wireshare_summary(summary))
        written.append(path)
    # the figure and the document show the drawn sweep, which a set of one's own does not have
    if not arguments.sample and netset is None:
        summaries = [summary for _, summary in results]
        written.append(resistive_figure(summaries, build_dir() / "report" / "resistive_share.png"))
        written.append(resistive_figure(summaries, Path("doc") / "resistive_share.png"))
        written.append(Path(write_wireshare(corner_names=names)))
    return written


def cmd_montecarlo(arguments):
    if arguments.sample:
        names, stages = arguments.corner or [sigma.CORNER], list(sigma.SAMPLE)
    else:
        names, stages = arguments.corner or corners.signed_corners(), None
    results = build_montecarlo(names, stages=stages, sample=arguments.sample)
    written = []
    for path, summary in results:
        print(montecarlo_summary(summary))
        written.append(path)
    if not arguments.sample:
        written += [Path(path) for path in write_montecarlo(corner_names=names)]
    return written


def sample_stage(text):
    """DRIVER/NET, one stage of the fixed sample of check sigma."""
    stage = tuple(text.split("/"))
    if stage not in sigma.SAMPLE:
        known = ", ".join("/".join(item) for item in sigma.SAMPLE)
        raise argparse.ArgumentTypeError(f"{text} is not a stage of the fixed sample ({known})")
    return stage


def cmd_sigma(arguments):
    stages = tuple(arguments.stage or sigma.SAMPLE)
    verdict("sigma", lambda: sigma.run(stages=stages))


def cmd_stages(arguments):
    calculator = arguments.calculator or stages.CALCULATOR
    verdict("stages", lambda: stages.run(arguments.corner or corners.signed_corners(), calculator,
                                         nets=chosen_nets(arguments)))


def cmd_reduced(arguments):
    verdict("reduced", lambda: reduced.run(arguments.corner or corners.signed_corners()))


def cmd_paths(arguments):
    verdict("paths", lambda: paths.run(arguments.corner or corners.signed_corners()))


def cmd_readers(arguments):
    print(readers.run(corners.signed_corners()))


def cmd_all_checks(arguments):
    failed = []
    for name, handler, extra in (("kitarcs", cmd_kitarcs, dict(corner="tt_025C_1v80", lib=None, cells=[])),
                                 ("readers", cmd_readers, {}),
                                 ("drivingpoint", cmd_drivingpoint, dict(corner=None)),
                                 ("capacitance", cmd_capacitance, dict(corner=None)),
                                 ("disable", cmd_disable, dict(corner=None)),
                                 ("direct", cmd_direct, dict(corner=None)),
                                 ("playback", cmd_playback, dict(corner=None)),
                                 ("stages", cmd_stages, dict(corner=None, calculator=None)),
                                 ("reduced", cmd_reduced, dict(corner=None)),
                                 ("sigma", cmd_sigma, dict(stage=None)),
                                 ("paths", cmd_paths, dict(corner=None))):
        try:
            handler(argparse.Namespace(**extra))
        except SystemExit:
            failed.append(name)
        except Exception as error:
            print(f"{name}: FAIL, {error}")
            failed.append(name)
    print(f"own checks: {'FAIL ' + ' '.join(failed) if failed else 'PASS'}")
    if failed:
        raise SystemExit(1)


def cmd_nets(arguments):
    written = build_nets()
    for path in written:
        print(path)
    return written


def cmd_reduce(arguments):
    netset = chosen_nets(arguments)
    summaries = reduce_nets(netset)
    written, refused = [], {}
    for corner_name, summary in summaries.items():
        written.append(summary_path(corner_name, netset))
        if corner_name == kit.NOMINAL_CORNER:
            for name, net in summary["nets"].items():
                near, resistance, far = net["pi_wire"]
                print(f"{name}: R {net['resistance']:.1f} ohm, C {net['wire_capacitance'] * 1e15:.2f} fF, "
                      f"pi {near * 1e15:.2f} fF / {resistance:.1f} ohm / {far * 1e15:.2f} fF")
        for name, miss in summary["misses"].items():
            print(f"{corner_name}: no reduced file for {name}: {miss['reason']}")
        for record in spef_files(corner_name, netset):
            written += [record.spef, record.verilog]
        refused.update(summary.get("refused", {}))
    if refused:
        count = len(refused) + len(next(iter(summaries.values()))["nets"])
        print(f"ulv-netdelay reduce: {len(refused)} of {count} net files refused and left out of "
              f"{shown(spef_folder(netset))}; mend them and run reduce again:", file=sys.stderr)
        for reason in refused.values():
            print(f"  {reason}", file=sys.stderr)
        raise SystemExit(1)
    return written


KINDS = (("libraries", (".lib",)), ("summaries", (".json",)), ("samples", (".csv",)), ("SPEF", (".spef",)),
         ("netlists", (".spice", ".v")), ("docs", (".rst",)), ("figures", (".png",)))


def listing(paths):
    """File names, or a count for a folder that holds more than three of them."""
    folders = {}
    for path in paths:
        folders.setdefault(path.parent, []).append(path)
    parts = []
    for folder, files in folders.items():
        parts += [f"{len(files)} in {shown(folder)}/"] if len(files) > 3 else [shown(path) for path in files]
    return ", ".join(parts)


def run_summary(written, left):
    unique = list(dict.fromkeys(Path(path).resolve() for path in written))
    lines = ["written:"]
    for kind, suffixes in KINDS:
        paths = [path for path in unique if path.suffix in suffixes]
        if paths:
            lines.append(f"  {kind}: {listing(paths)}")
    parts = [(corner_name, reason) for corner_name, reason in left.corners.items()]
    parts += [(f"{cell} at {corner_name}", reason) for (corner_name, cell), reason in left.cells.items()]
    parts += [(f"{form} SPEF at {corner_name}", reason) for (corner_name, form), reason in left.spef.items()]
    parts += [(f"driver model {arc} at {corner_name}", reason) for (corner_name, arc), reason in left.drivers.items()]
    lines.append("left out (signoff/pending):" + ("" if parts else " none"))
    lines += [f"  {name}: {brief(reason)}" for name, reason in parts]
    return "\n".join(lines)


def cmd_run(arguments):
    # the pending list is read before the work, so a garbled row stops the run at once
    left = corners.left_out()
    arguments.out = None
    arguments.corner = None
    written = cmd_extract(arguments)
    written += cmd_supplies(arguments)
    written += cmd_report(arguments)
    if arguments.signed:
        arguments.corner = corners.signed_corners(left)
    written += cmd_characterise(arguments)
    written += cmd_nets(arguments)
    written += cmd_reduce(arguments)
    arguments.corner = corners.signed_corners(left)
    if not arguments.no_sweep:
        written += cmd_drivers(arguments)
    arguments.sample = arguments.no_sweep
    written += cmd_wireshare(arguments)
    if not arguments.no_sweep:
        arguments.sample = False
        written += cmd_montecarlo(arguments)
    written += cmd_adder(arguments)
    written += cmd_report(arguments)
    print(run_summary(written, left))


def add_nets(parser):
    parser.add_argument("--nets", type=nets_argument, metavar="DIR",
                        help="a folder of one's own extracted nets, one subcircuit a file with ports DRV and SNK1 to "
                             "SNKn, every one a stage net; outputs go to build/netsets/NAME of DIR")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ulv-netdelay")
    steps = parser.add_subparsers(dest="step", required=True)

    extract = steps.add_parser("extract", help="extract the cells from the kit's layout with Magic")
    extract.add_argument("--out", help="folder for the netlists (default build/cells)")
    extract.add_argument("cells", nargs="*")
    extract.set_defaults(handler=cmd_extract)

    supplies = steps.add_parser("supplies", help="thresholds from device sweeps and the two low supplies")
    supplies.set_defaults(handler=cmd_supplies)

    characterise = steps.add_parser("characterise", help="write the Liberty of each corner")
    characterise.add_argument("--corner", action="append", type=corner_argument)
    characterise.add_argument("cells", nargs="*")
    characterise.set_defaults(handler=cmd_characterise)

    nets = steps.add_parser("nets", help="draw and extract the test nets into build/nets")
    nets.set_defaults(handler=cmd_nets)
    reduce = steps.add_parser("reduce", help="pi, Elmore and D2M of each net, and its SPEF files")
    add_nets(reduce)
    reduce.set_defaults(handler=cmd_reduce)

    drivers = steps.add_parser("drivers", help="fit and play back every driver model at the signed corners")
    drivers.add_argument("--corner", action="append", type=corner_argument)
    add_nets(drivers)
    drivers.set_defaults(handler=cmd_drivers)

    wire = steps.add_parser("wireshare", help="wire and resistive share of every stage at the signed corners")
    wire.add_argument("--corner", action="append", type=corner_argument)
    wire.add_argument("--sample", action="store_true", help="only the fixed sample that CI runs")
    add_nets(wire)
    wire.set_defaults(handler=cmd_wireshare)

    adder_step = steps.add_parser("adder", help="map, time and simulate the 4-bit adder at the signed corners")
    adder_step.add_argument("--corner", action="append", type=corner_argument)
    adder_step.set_defaults(handler=cmd_adder)

    spread = steps.add_parser("montecarlo", help="mismatch Monte Carlo of every stage at the signed corners")
    spread.add_argument("--corner", action="append", type=corner_argument)
    spread.add_argument("--sample", action="store_true", help="only the fixed sample that check sigma judges")
    spread.set_defaults(handler=cmd_montecarlo)

    liberty = steps.add_parser("liberty", help="write each corner's library from the stored cell results")
    liberty.add_argument("--corner", action="append", type=corner_argument)
    liberty.set_defaults(handler=cmd_liberty)

    bench = steps.add_parser("bench", help="time the characterisation from an empty cache")
    bench.add_argument("--corner", action="append", type=corner_argument)
    bench.add_argument("cells", nargs="*")
    bench.set_defaults(handler=cmd_bench)

    study = steps.add_parser("study", help="studies beside the library")
    studies = study.add_subparsers(dest="study", required=True)
    kit_corner = studies.add_parser("kit-corner", help="direct runs against the kit's tables at a kit corner")
    kit_corner.add_argument("--corner", default="ss_n40C_1v28", type=corner_argument)
    kit_corner.set_defaults(handler=cmd_study)
    states = studies.add_parser("states", help="every side state of a pin's arcs at one point, slowest first")
    states.add_argument("cell")
    states.add_argument("pin")
    states.add_argument("edge", choices=["rise", "fall"], help="the output edge")
    states.add_argument("--corner", default="tt_025C_1v80", type=corner_argument)
    states.add_argument("--slew", type=float, required=True, help="input slew, ps")
    states.add_argument("--load", type=float, required=True, help="load, fF")
    states.set_defaults(handler=cmd_states)
    rc_study = studies.add_parser("extraction", help="C-only against resistive extraction of the cells at the signed "
                                                     "corners")
    rc_study.add_argument("--corner", action="append", type=corner_argument)
    rc_study.set_defaults(handler=cmd_extraction)
    counts = studies.add_parser("copies", help="Monte Carlo CPU a sample against the copies in one deck")
    counts.add_argument("--corner", action="append", type=corner_argument)
    counts.set_defaults(handler=cmd_copies)
    closest = studies.add_parser("closest", help="the sign-off's arcs items nearest their limit")
    closest.add_argument("--report", type=Path)
    closest.add_argument("--count", type=int, default=3)
    closest.set_defaults(handler=cmd_closest)

    report = steps.add_parser("report", help="write the documents, doc/misses.rst and the error histograms from "
                                             "the last runs")
    report.set_defaults(handler=cmd_report)

    check = steps.add_parser("check", help="the project's own checks")
    checks = check.add_subparsers(dest="check", required=True)
    kitarcs = checks.add_parser("kitarcs", help="each nominal arc against the kit's table, median within 20 %")
    kitarcs.add_argument("--corner", default="tt_025C_1v80", type=corner_argument)
    kitarcs.add_argument("--lib")
    kitarcs.add_argument("cells", nargs="*")
    kitarcs.set_defaults(handler=cmd_kitarcs)
    driving = checks.add_parser("drivingpoint", help="transistor driver into the pi against the full net")
    driving.add_argument("--corner", action="append", type=corner_argument)
    add_nets(driving)
    driving.set_defaults(handler=cmd_drivingpoint)
    readers = checks.add_parser("readers", help="OpenSTA reads every SPEF file written")
    readers.set_defaults(handler=cmd_readers)
    played = checks.add_parser("playback", help="driver models against direct runs on the fixed set")
    played.add_argument("--corner", action="append", type=corner_argument)
    add_nets(played)
    played.set_defaults(handler=cmd_playback)
    capacitance = checks.add_parser("capacitance", help="library pin capacitance against real receivers")
    capacitance.add_argument("--corner", action="append", type=corner_argument)
    capacitance.set_defaults(handler=cmd_capacitance)
    released = checks.add_parser("disable", help="each disable table's slowest point against a pulled release")
    released.add_argument("--corner", action="append", type=corner_argument)
    released.set_defaults(handler=cmd_disable)
    direct_check = checks.add_parser("direct", help="fixed points of the tables and the enable arcs that every "
                                                    "library carries, against direct runs with a step set for their "
                                                    "own edge")
    direct_check.add_argument("--corner", action="append", type=corner_argument)
    direct_check.set_defaults(handler=cmd_direct)
    stage_check = checks.add_parser("stages", help="OpenSTA's sink arrivals against direct runs of each stage")
    stage_check.add_argument("--corner", action="append", type=corner_argument)
    stage_check.add_argument("--calculator", choices=["dmp_ceff_elmore", "arnoldi", "dmp_ceff_two_pole"],
                             help="report another delay calculator against the same runs, without judging it")
    add_nets(stage_check)
    stage_check.set_defaults(handler=cmd_stages)
    reduced_check = checks.add_parser("reduced", help="each reduced net against its full net, at the pin and the sinks")
    reduced_check.add_argument("--corner", action="append", type=corner_argument)
    reduced_check.set_defaults(handler=cmd_reduced)
    sigma_check = checks.add_parser("sigma", help="the reduction's Monte Carlo sigma against the full net's")
    sigma_check.add_argument("--stage", action="append", type=sample_stage, metavar="DRIVER/NET",
                             help="one stage of the fixed sample, for a quick run (default: every stage)")
    sigma_check.set_defaults(handler=cmd_sigma)
    path_check = checks.add_parser("paths", help="the adder's first sensitised path in OpenSTA against ngspice")
    path_check.add_argument("--corner", action="append", type=corner_argument)
    path_check.set_defaults(handler=cmd_paths)
    every = checks.add_parser("all", help="kitarcs, readers, drivingpoint, capacitance, disable, direct, "
                                          "playback, stages, reduced, sigma and paths")
    every.set_defaults(handler=cmd_all_checks)

    run = steps.add_parser("run", help="every step with the default configuration")
    run.add_argument("--signed", action="store_true",
                     help="characterise only the corners that signoff/pending does not leave out")
    run.add_argument("--no-sweep", action="store_true",
                     help="leave out the full playback sweep, whose fixed sample check playback runs")
    run.add_argument("cells", nargs="*")
    run.set_defaults(handler=cmd_run)

    arguments = parser.parse_args(argv)
    started = time.time()
    previous = {signum: signal.signal(signum, _interrupted) for signum in (signal.SIGINT, signal.SIGTERM)}
    try:
        start_pool()
        arguments.handler(arguments)
    except Interrupted as interrupt:
        _stop_now(arguments.step, interrupt.signum, started)
    except SystemExit as stop:
        return stop.code
    except Exception as error:
        print(f"ulv-netdelay {arguments.step}: {error}", file=sys.stderr)
        return 1
    finally:
        for signum, handler in previous.items():
            signal.signal(signum, handler)
    return 0


class Interrupted(BaseException):
    def __init__(self, signum):
        super().__init__(signum)
        self.signum = signum


def _interrupted(signum, frame):
    # the workers die first, so no deck starts after the signal; their ngspice runs die with them
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    stop_pool()
    raise Interrupted(signum)


def stored_since(started):
    """Cache entries and stored cell results written since the run started."""
    decks = sum(1 for path in (build_dir() / "cache").glob("*/*.json") if path.stat().st_mtime >= started)
    cells = sorted(f"{path.parent.name}/{path.stem.removeprefix('sky130_fd_sc_hd__')}"
                   for path in (build_dir() / "lib").glob("*/*.pickle") if path.stat().st_mtime >= started)
    return decks, cells


def _stop_now(step, signum, started):
    """One line on what was finished and stored, then out at once: the pool's threads may still be waiting on
    killed workers, and an ordinary exit would wait for them."""
    try:
        decks, cells = stored_since(started)
        stored = f"{decks} decks stored in the cache, cell results stored: {' '.join(cells) or 'none'}"
    except OSError as error:
        stored = f"what was stored is unknown ({error})"
    print(f"ulv-netdelay {step}: stopped by {signal.Signals(signum).name}; {stored}", file=sys.stderr, flush=True)
    sys.stdout.flush()
    os._exit(128 + signum)


if __name__ == "__main__":
    sys.exit(main())
