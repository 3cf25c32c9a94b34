from .. import kit
from ..characterise import middle_slew
from ..corners import corner
from ..liberty import library_path, pin_capacitance
from ..netlayout import resistor_values
from ..nets import DRIVERS, RECEIVER, full_subcircuit, net_paths, net_set, subcircuit_folder
from ..rcnet import read_net
from ..runner import check_records
from ..stage import Stage, run_stages
from ..table import lookup
from . import CheckError, needed

LIMIT_PCT = 5.0
LIMIT_S = 2e-12


def misses(reduced, full):
    """Off by more than 5 % and more than 2 ps."""
    return abs(reduced - full) > max(LIMIT_PCT / 100 * abs(full), LIMIT_S)


def worst(records):
    if not records:
        raise CheckError("no driving-point record to judge")
    return max(records, key=lambda record: abs(record["reduced"] - record["full"]) / abs(record["full"]))


def expected_time(corner_name, driver, load, slew):
    """Delay plus slew of the driver from its own table at the lumped load, for the stop time only."""
    conv = kit.conventions()
    tables = kit.liberty_timing(needed(library_path, corner_name), kit.cell_name(driver))
    longest = 0.0
    for (_, _, _, name), (slews, loads, values) in tables.items():
        longest = max(longest, lookup(slews, loads, values, slew / conv.time_unit, load / conv.cap_unit))
    return 2 * longest * conv.time_unit


def stages_for(corner_name, driver, slew, nets=None):
    corn = corner(corner_name)
    pin_cap = needed(pin_capacitance, corner_name, RECEIVER)["capacitance"]
    folder = subcircuit_folder(corner_name, nets)
    stages, includes, reduced = [], [], {}
    try:
        paths = net_paths(nets)
    except FileNotFoundError as error:
        raise CheckError(str(error)) from None
    for path in paths:
        values = resistor_values(path, corn.temp)
        net = read_net(path, values).loaded(pin_cap)
        pi = net.pi_model()
        reduced[net.name] = pi
        full = full_subcircuit(path, values, folder)
        includes.append(full)
        expected = expected_time(corner_name, driver, net.total_capacitance, slew) + 3 * max(net.elmore().values())
        sinks = [f"s{index}_{{pin}}" for index in range(1, len(net.sinks) + 1)]
        load = [f"xnet_{{pin}} {{pin}} {' '.join(sinks)} {net.name}"]
        load += [f"c{sink} {sink} 0 {pin_cap:.6e}" for sink in sinks]
        stages.append(Stage(f"full_{net.name}", load, expected=expected))
        stages.append(Stage(f"pi_{net.name}", [f"c1_{{pin}} {{pin}} 0 {pi.c_near:.6e}",
                                               f"r_{{pin}} {{pin}} far_{{pin}} {max(pi.resistance, 1e-3):.6e}",
                                               f"c2_{{pin}} far_{{pin}} 0 {pi.c_far:.6e}"], expected=expected))
    if not stages:
        raise CheckError(f"no net netlist in {net_set(nets).folder}")
    return stages, includes, reduced


def compare(corner_names, drivers=DRIVERS, nets=None):
    records = []
    for corner_name in corner_names:
        slew = needed(middle_slew, corner_name)
        jobs, plan = [], []
        for driver in drivers:
            stages, includes, reduced = stages_for(corner_name, driver, slew, nets)
            for in_edge in ("rise", "fall"):
                jobs.append(dict(driver=driver, corner_name=corner_name, in_edge=in_edge, slew=slew, stages=stages,
                                 includes=includes))
                plan.append((driver, in_edge, reduced))
        for (driver, in_edge, reduced), result in zip(plan, run_stages(jobs)):
            for name, pi in reduced.items():
                full = result[f"full_{name}__pin"][0]
                approximate = result[f"pi_{name}__pin"][0]
                records.append({"corner": corner_name, "driver": driver, "input_edge": in_edge, "net": name,
                                "full": full, "reduced": approximate, "pass": not misses(approximate, full),
                                "pi": tuple(pi)})
    return records


def describe(record):
    error = 100 * (record["reduced"] - record["full"]) / record["full"]
    return (f"{record['corner']} {record['driver']} {record['input_edge']} {record['net']}: full "
            f"{record['full'] * 1e12:.2f} ps, pi {record['reduced'] * 1e12:.2f} ps ({error:+.2f} %)")


def run(corner_names, drivers=DRIVERS, nets=None):
    with check_records("drivingpoint", describe, net_set(nets).build) as written:
        records = compare(corner_names, drivers, nets)
        written += records
        highest = worst(records)
    lines = [f"{describe(record)}{'' if record['pass'] else ' FAIL'}" for record in records]
    failed = [record for record in records if not record["pass"]]
    lines.append(f"worst {highest['corner']} {highest['driver']} {highest['input_edge']} {highest['net']}: "
                 f"{100 * (highest['reduced'] - highest['full']) / highest['full']:+.2f} %")
    lines.append(f"drivingpoint: {'FAIL' if failed else 'PASS'}, {len(failed)} of {len(records)} stages past "
                 f"{LIMIT_PCT:g} % or {LIMIT_S * 1e12:g} ps")
    return not failed, "\n".join(lines)
