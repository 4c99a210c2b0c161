# ============================================================================
# overload.py : output recovery after an input overload
# ============================================================================
import sys

import numpy as np

from meas.common import MeasError, check_scale, crossing, folder_parser, run
from meas.readers import read_table

FILE    = "overload.dat"
COLUMNS = ("time", "prog", "out")
TAIL    = 50e-9     # s, window for the final value
BAND    = 0.01      # of |final|


def figures(folder):
    table = read_table(folder, FILE, COLUMNS)
    time, prog, out = table["time"], table["prog"], table["out"]
    check_scale(FILE, time, strict=False)

    # step back, the last fall of the programmed current through its midpoint
    if prog.max() <= prog.min():
        raise MeasError(f"{FILE}: the programmed current never steps")
    level = prog - (prog.max() + prog.min()) / 2
    falls = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0)) + 1
    if falls.size == 0:
        raise MeasError(f"{FILE}: the programmed current never steps back")
    k = falls[-1]
    step = crossing(time[k - 1], time[k], level[k - 1], level[k], 0.0)

    # final value, a time average over the tail
    start = time[-1] - TAIL
    if start <= step:
        raise MeasError(f"{FILE}: the record ends less than 50 ns after the step back")
    tail = time >= start
    tail_time = np.concatenate(([start], time[tail]))
    tail_out = np.concatenate(([np.interp(start, time, out)], out[tail]))
    final = np.sum(np.diff(tail_time) * (tail_out[1:] + tail_out[:-1]) / 2) / TAIL

    # recovery, the last exit from the 1% band after the step back
    band = BAND * abs(final)
    outside = (np.abs(out - final) > band) & (time >= step)
    if (outside & tail).any():
        raise MeasError(f"{FILE}: out is outside final +-1% within the last 50 ns")
    late = np.flatnonzero(outside)
    if late.size == 0:
        recovery = 0.0
    else:
        k = late[-1]
        edge = final + np.sign(out[k] - final) * band
        recovery = crossing(time[k], time[k + 1], out[k], out[k + 1], edge) - step

    return {"recovery_us": recovery * 1e6, "out_peak_v": out.max()}


def main(argv=None):
    return run(folder_parser("meas.overload"), lambda folder, args: figures(folder), argv)


if __name__ == "__main__":
    sys.exit(main())
