# ============================================================================
# wake.py : output settling and ready timing after release
# ============================================================================
import sys

import numpy as np

from meas.common import MeasError, average, check_scale, crossing, edges, folder_parser, run
from meas.readers import read_table

# releases near zero and near full scale of the gain that the bench ran
FILES   = ("wake_low.dat", "wake_top.dat")
COLUMNS = ("time", "pd", "out", "ready", "vdd")
TAIL    = 50e-9     # s, window for the final value
BAND    = 0.01      # of |final|


def settling(filename, time, out, event, name):
    """Time (s) from event until out last leaves +-1% of its final value, the tail's average."""
    start = time[-1] - TAIL
    if start <= event:
        raise MeasError(f"{filename}: the record ends less than 50 ns after {name}")
    final = average(time, out, start, time[-1])

    # the last exit from the band
    band = BAND * abs(final)
    outside = (np.abs(out - final) > band) & (time >= event)
    if (outside & (time >= start)).any():
        raise MeasError(f"{filename}: out is outside final +-1% within the last 50 ns")
    late = np.flatnonzero(outside)
    if late.size == 0:
        return 0.0
    k = late[-1]
    edge = final + np.sign(out[k] - final) * band
    return crossing(time[k], time[k + 1], out[k], out[k + 1], edge) - event


def timing(folder, filename):
    """Settle and ready times (s) after release for one wake record."""
    return record_timing(filename, read_table(folder, filename, COLUMNS))


def record_timing(filename, table):
    """Settle and ready times (s) after the last release of a record already read."""
    time, out = table["time"], table["out"]
    check_scale(filename, time, strict=False)
    half = table["vdd"] / 2

    # release, the last fall of pd through vdd/2
    falls = edges(time, table["pd"] - half, rising=False)
    if not falls:
        raise MeasError(f"{filename}: pd never falls through vdd/2")
    release = falls[-1]

    settle = settling(filename, time, out, release, "release")

    # ready, the first rise through vdd/2 after release
    ready = table["ready"] - half
    rises = np.flatnonzero((ready[:-1] <= 0) & (ready[1:] > 0)) + 1
    times = [crossing(time[k - 1], time[k], ready[k - 1], ready[k], 0.0) for k in rises]
    after = [(k, moment) for k, moment in zip(rises, times) if moment >= release]
    if not after:
        raise MeasError(f"{filename}: ready never rises after release")
    k, rise = after[0]
    if (ready[k:] <= 0).any():
        raise MeasError(f"{filename}: ready falls again after it rose")
    return settle, rise - release


def figures(folder):
    results = [timing(folder, filename) for filename in FILES]
    return {
        "settle_us":       max(settle for settle, _ in results) * 1e6,
        "ready_us":        max(ready for _, ready in results) * 1e6,
        "ready_margin_us": min(ready - settle for settle, ready in results) * 1e6,
    }


def main(argv=None):
    return run(folder_parser("meas.wake"), lambda folder, args: figures(folder), argv)


if __name__ == "__main__":
    sys.exit(main())
