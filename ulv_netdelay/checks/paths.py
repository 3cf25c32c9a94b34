from ..adder import AdderError, adder_summary, error_pct, time_adder
from ..runner import SimulationError, check_records
from ..sta import StaError
from . import CheckError

LIMIT_PCT = 10.0


def misses(sta, spice):
    """OpenSTA's arrival off the transistor-level delay by more than 10 %; a value that is not a number misses."""
    return not abs(sta - spice) <= LIMIT_PCT / 100 * abs(spice)


def worst(records):
    if not records:
        raise CheckError("no timed path to judge")
    return max(records, key=lambda record: abs(record["sta"] - record["spice"]) / abs(record["spice"]))


def describe(record):
    return adder_summary(record)


def judge(records):
    if not records:
        raise CheckError("no timed path to judge")
    lines = [describe(record) + ("" if record["pass"] else " FAIL") for record in records]
    failed = [record for record in records if not record["pass"]]
    lines.append(f"worst: {describe(worst(records))}")
    lines.append(f"paths: {'FAIL' if failed else 'PASS'}, {len(failed)} of {len(records)} corners past "
                 f"{LIMIT_PCT:g} %")
    return not failed, "\n".join(lines)


def run(corner_names):
    """The adder's first sensitised path at each signed corner: OpenSTA's arrival against the whole adder run at
    transistor level."""
    with check_records("paths", describe) as written:
        if not corner_names:
            raise CheckError("no signed corner to time the adder at")
        try:
            found = time_adder(list(corner_names))
        except (AdderError, OSError, SimulationError, StaError, ValueError) as error:
            raise CheckError(str(error)) from None
        records = [dict(record, error_pct=error_pct(record["sta"], record["spice"]), limit_pct=LIMIT_PCT,
                        **{"pass": not misses(record["sta"], record["spice"])}) for record in found]
        written += records
    return judge(records)
