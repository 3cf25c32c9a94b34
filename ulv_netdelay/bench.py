import json
import os
import shutil
import time

from . import runner
from .characterise import Characteriser, corner_index
from .corners import corner_names
from .deck import deck_head
from .devices import derive_supplies


def _totals(stats):
    return {
        "decks": len(stats),
        "ngspice_cpu_s": round(sum(item["cpu"] for item in stats), 2),
        "ngspice_wall_s": round(sum(item["wall"] for item in stats), 2),
        "transients": sum(item["transients"] for item in stats),
        "time_steps": sum(item["rows"] for item in stats),
    }


def bench(names, cells):
    """Characterisation from an empty cache, corner by corner and one cell after another."""
    folder = runner.build_dir() / "bench"
    shutil.rmtree(folder, ignore_errors=True)
    os.environ["ULV_BUILD"] = str(folder)
    # workers read the build folder from their own environment, so they start again under the new one
    runner.close_pool()
    runner.start_pool()
    started = time.perf_counter()
    derive_supplies()
    report = {"jobs": runner.jobs(), "supplies_wall_s": round(time.perf_counter() - started, 2), "corners": {}}
    for corner_name in names or corner_names():
        report["corners"][corner_name] = bench_corner(corner_name, cells)
    whole = _totals(runner.STATS)
    wall = time.perf_counter() - started
    report["total"] = dict(whole, wall_s=round(wall, 2),
                           ngspice_share_of_cores=round(whole["ngspice_wall_s"] / (wall * runner.jobs()), 3))
    (folder / "bench.json").write_text(json.dumps(report, indent=1))
    return report


def bench_corner(corner_name, cells):
    report = {"corner": corner_name, "cells": {}}
    first = len(runner.STATS)
    started = time.perf_counter()
    mark = len(runner.STATS)
    index = corner_index(corner_name)
    report["index"] = dict(_totals(runner.STATS[mark:]), wall_s=round(time.perf_counter() - started, 2))
    for cell in cells:
        mark, cell_started = len(runner.STATS), time.perf_counter()
        characteriser = Characteriser(cell, corner_name, index["slews"], index["max_transition"])
        result = characteriser.characterise()
        totals = _totals(runner.STATS[mark:])
        parse = parse_cpu(characteriser)
        tables = 2 * len(result.tables)
        totals.update(
            wall_s=round(time.perf_counter() - cell_started, 2), grid=f"{len(result.slews)}x{len(result.loads)}",
            tables=tables, points=result.points_run,
            cpu_per_point_ms=round(1e3 * totals["ngspice_cpu_s"] / result.points_run, 2),
            cpu_per_table_s=round(totals["ngspice_cpu_s"] / tables, 3),
            parse_cpu_s=round(parse, 3), parse_share=round(parse * totals["decks"] / totals["ngspice_cpu_s"], 3),
            steps_per_transient=round(totals["time_steps"] / max(totals["transients"], 1)),
            cpu_per_step_us=round(1e6 * totals["ngspice_cpu_s"] / max(totals["time_steps"], 1), 1),
            screened=result.screened,
            screening={key: {state: [round(delay * 1e12, 2) for delay in delays] for state, delays in states.items()}
                       for key, states in result.screening.items()},
        )
        report["cells"][result.view.name] = totals
    report["total"] = dict(_totals(runner.STATS[first:]), wall_s=round(time.perf_counter() - started, 2))
    return report


def parse_cpu(characteriser):
    """CPU of a deck that reads the models and the cell and solves one operating point, the fixed cost of
    every deck; ngspice refuses a batch run with no analysis."""
    view = characteriser.view
    head = deck_head(view, characteriser.corner, f"{view.name} parse only {characteriser.corner.name}", "parse.sp",
                     sources="\n".join(f"v{name.lower()} {name.lower()} 0 0" for name in view.inputs))
    output = runner.simulate(runner.fill("parse.sp", **head), ["parsed"])
    return output["_stats"]["cpu"]
