from ..corners import left_out
from ..runner import check_records
from ..montecarlo import (LIMIT_PCT, LIMIT_S, SAMPLES, MonteCarloError, build_montecarlo, describe, dropped_corners,
                          judged, worst)
from . import CheckError

# the fixed sample: two stages at the nominal supply in which the wire is a large share of the delay
CORNER = "tt_025C_1v80"
SAMPLE = (("inv_2", "met2_2000_fo3"), ("buf_8", "met1_2000_fo3"))


def run(corner_names=(CORNER,), stages=SAMPLE, left=None):
    """The pi's sigma against the full net's at the driver pin, and the reduction's at every sink and edge where
    signoff/pending does not leave the reduced form out; a reduction left out is printed and not judged."""
    with check_records("sigma", describe) as written:
        try:
            dropped = dropped_corners(left_out() if left is None else left)
            results = build_montecarlo(list(corner_names), stages=list(stages), sample=True)
        except (MonteCarloError, OSError, ValueError) as error:
            raise CheckError(str(error)) from None
        every = [record for _, summary in results for record in summary["records"]]
        records = judged(every, dropped)
        kept = {id(record) for record in records}
        written += [dict(record, judged=id(record) in kept) for record in every]
        if not records:
            raise CheckError("no sigma figure to judge")
    lines = [describe(record) + ("" if record["pass"] else " FAIL") for record in records]
    lines += [f"{describe(record)} (reduced form left out by signoff/pending, not judged)" for record in every
              if record["form"] == "reduced" and record["node"] != "pin" and record["corner"] in dropped]
    failed = [record for record in records if not record["pass"]]
    lines.append(f"worst: {describe(worst(records))}")
    lines.append(f"sigma: {'FAIL' if failed else 'PASS'}, {len(failed)} of {len(records)} figures past "
                 f"{LIMIT_S * 1e12:g} ps or {LIMIT_PCT:g} % over {SAMPLES} samples a stage")
    return not failed, "\n".join(lines)
