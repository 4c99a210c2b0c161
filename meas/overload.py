# ============================================================================
# overload.py : output recovery after an input overload
# ============================================================================
import sys

from meas.common import MeasError, check_scale, edges, folder_parser, run
from meas.readers import read_table
from meas.wake import settling

FILE    = "overload.dat"
COLUMNS = ("time", "prog", "out")


def figures(folder):
    table = read_table(folder, FILE, COLUMNS)
    time, prog, out = table["time"], table["prog"], table["out"]
    check_scale(FILE, time, strict=False)

    # step back, the last fall of the programmed current through its midpoint
    if prog.max() <= prog.min():
        raise MeasError(f"{FILE}: the programmed current never steps")
    falls = edges(time, prog - (prog.max() + prog.min()) / 2, rising=False)
    if not falls:
        raise MeasError(f"{FILE}: the programmed current never steps back")
    step = falls[-1]

    recovery = settling(FILE, time, out, step, "the step back")

    return {"recovery_us": recovery * 1e6, "out_peak_v": out.max()}


def main(argv=None):
    return run(folder_parser("meas.overload"), lambda folder, args: figures(folder), argv)


if __name__ == "__main__":
    sys.exit(main())
