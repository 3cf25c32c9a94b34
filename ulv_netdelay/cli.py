import argparse
import json
import sys
import time

from . import characterise as ch
from .runner import build_dir


def cmd_extract(arguments):
    from .extract import extract_cells

    out = arguments.out or build_dir() / "cells"
    for path in extract_cells(arguments.cells or ch.CELLS, out):
        print(path)


def cmd_characterise(arguments):
    from concurrent.futures import ThreadPoolExecutor

    corners = arguments.corner or ch.corner_names()
    cells = tuple(arguments.cells or ch.BUILT_CELLS)

    # corners run side by side, so the workers stay busy while one corner's last cell finishes
    def one(corner_name):
        started = time.perf_counter()
        _, summary = ch.characterise_corner(corner_name, cells)
        return summary, time.perf_counter() - started

    with ThreadPoolExecutor(max_workers=len(corners)) as threads:
        done = list(threads.map(one, corners))
    for corner_name, (summary, seconds) in zip(corners, done):
        print(f"{corner_name}: {len(summary['cells'])} cells in {seconds:.1f} s")
        for name, cell in summary["cells"].items():
            missed = len(cell["between_missed"])
            print(f"  {name}: {len(cell['slews'])} x {len(cell['loads'])} grid, {cell['points_run']} points, "
                  f"{missed} of {cell['between_checked']} between-point checks missed")


def cmd_liberty(arguments):
    for corner_name in arguments.corner or ch.corner_names():
        ch.write_corner_library(corner_name)
        print(f"{corner_name}: library written from the stored cells")


def cmd_bench(arguments):
    from .bench import bench

    report = bench(arguments.corner, tuple(arguments.cells or ch.BUILT_CELLS))
    print(json.dumps(report, indent=1))


def cmd_supplies(arguments):
    from .devices import derive_supplies

    report = derive_supplies()
    print(f"Vtn {report['vtn']} V, |Vtp| {report['vtp']} V: near-threshold {report['supplies']['near']} V, "
          f"subthreshold {report['supplies']['sub']} V")


def cmd_study(arguments):
    from .study import format_summary, kit_corner

    print(format_summary(kit_corner(arguments.corner)))


def cmd_report(arguments):
    from .report import write_nets, write_supplies

    print(write_supplies())
    if (build_dir() / "nets" / "reduced_tt_025C_1v80.json").is_file():
        print(write_nets())


def cmd_kitarcs(arguments):
    from .checks import kitarcs
    from .liberty import library_name

    library = arguments.lib or build_dir() / "lib" / f"{library_name(arguments.corner)}.lib"
    passed, text = kitarcs.run(library, arguments.corner, arguments.cells or ch.BUILT_CELLS)
    print(text)
    if not passed:
        raise SystemExit(1)


def cmd_drivingpoint(arguments):
    from .checks import drivingpoint

    corners = arguments.corner or [name for name in ch.corner_names() if name != "ss_n40C_1v28"]
    passed, text = drivingpoint.run(corners)
    print(text)
    if not passed:
        raise SystemExit(1)


def cmd_readers(arguments):
    from .nets import check_readers

    print(check_readers())


def cmd_all_checks(arguments):
    failed = []
    for name, handler, extra in (("kitarcs", cmd_kitarcs, dict(corner="tt_025C_1v80", lib=None, cells=[])),
                                 ("readers", cmd_readers, {}),
                                 ("drivingpoint", cmd_drivingpoint, dict(corner=None))):
        try:
            handler(argparse.Namespace(**extra))
        except SystemExit:
            failed.append(name)
    print(f"own checks: {'FAIL ' + ' '.join(failed) if failed else 'PASS'}")
    if failed:
        raise SystemExit(1)


def cmd_nets(arguments):
    from .nets import build_nets

    for path in build_nets():
        print(path)


def cmd_reduce(arguments):
    from .nets import reduce_nets

    summary = reduce_nets()
    for name, net in summary["nets"].items():
        near, resistance, far = net["pi_wire"]
        print(f"{name}: R {net['resistance']:.1f} ohm, C {net['wire_capacitance'] * 1e15:.2f} fF, "
              f"pi {near * 1e15:.2f} fF / {resistance:.1f} ohm / {far * 1e15:.2f} fF")


def cmd_run(arguments):
    arguments.out = None
    arguments.corner = None
    cmd_extract(arguments)
    cmd_supplies(arguments)
    cmd_report(arguments)
    cmd_characterise(arguments)
    cmd_nets(arguments)
    cmd_reduce(arguments)
    cmd_report(arguments)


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
    characterise.add_argument("--corner", action="append")
    characterise.add_argument("cells", nargs="*")
    characterise.set_defaults(handler=cmd_characterise)

    nets = steps.add_parser("nets", help="draw and extract the test nets into build/nets")
    nets.set_defaults(handler=cmd_nets)
    reduce = steps.add_parser("reduce", help="pi, Elmore and D2M of each net, and its SPEF files")
    reduce.set_defaults(handler=cmd_reduce)

    liberty = steps.add_parser("liberty", help="write each corner's library from the stored cell results")
    liberty.add_argument("--corner", action="append")
    liberty.set_defaults(handler=cmd_liberty)

    bench = steps.add_parser("bench", help="time the characterisation from an empty cache")
    bench.add_argument("--corner", action="append")
    bench.add_argument("cells", nargs="*")
    bench.set_defaults(handler=cmd_bench)

    study = steps.add_parser("study", help="studies beside the library")
    studies = study.add_subparsers(dest="study", required=True)
    kit_corner = studies.add_parser("kit-corner", help="direct runs against the kit's tables at a kit corner")
    kit_corner.add_argument("--corner", default="ss_n40C_1v28")
    kit_corner.set_defaults(handler=cmd_study)

    report = steps.add_parser("report", help="write doc/supplies.rst and doc/nets.rst from the last runs")
    report.set_defaults(handler=cmd_report)

    check = steps.add_parser("check", help="the project's own checks")
    checks = check.add_subparsers(dest="check", required=True)
    kitarcs = checks.add_parser("kitarcs", help="each nominal arc against the kit's table, median within 20 %")
    kitarcs.add_argument("--corner", default="tt_025C_1v80")
    kitarcs.add_argument("--lib")
    kitarcs.add_argument("cells", nargs="*")
    kitarcs.set_defaults(handler=cmd_kitarcs)
    driving = checks.add_parser("drivingpoint", help="transistor driver into the pi against the full net")
    driving.add_argument("--corner", action="append")
    driving.set_defaults(handler=cmd_drivingpoint)
    readers = checks.add_parser("readers", help="OpenSTA reads every SPEF file written")
    readers.set_defaults(handler=cmd_readers)
    every = checks.add_parser("all", help="kitarcs, readers and drivingpoint")
    every.set_defaults(handler=cmd_all_checks)

    run = steps.add_parser("run", help="every step with the default configuration")
    run.add_argument("cells", nargs="*")
    run.set_defaults(handler=cmd_run)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except SystemExit as stop:
        return stop.code
    except Exception as error:
        print(f"ulv-netdelay {arguments.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
