# ============================================================================
# dc.py : transimpedance error against the feedback resistor copy
# ============================================================================
import sys

import numpy as np

from meas.common import MeasError, folder_parser, run
from meas.readers import read_table

LOW  = 1e-6     # A
HIGH = 24e-6    # A


def figures(folder):
    table = read_table(folder, "dc.dat", ("iin", "out", "copy"))
    iin = table["iin"]

    # Keep 1% of slack on the window edges, since iin is measured, not programmed.
    window = (iin >= 0.99 * LOW) & (iin <= 1.01 * HIGH)
    if window.sum() < 3:
        raise MeasError(f"dc.dat: fewer than 3 points with iin between 1 and 24 uA "
                        f"(iin spans {iin.min():.4g} to {iin.max():.4g} A)")
    if iin[window].min() > 1.01 * LOW or iin[window].max() < 0.99 * HIGH:
        raise MeasError("dc.dat: the sweep does not cover 1 to 24 uA")

    slope_out = np.polyfit(iin[window], table["out"][window], 1)[0]
    slope_copy = np.polyfit(iin[window], table["copy"][window], 1)[0]
    if slope_copy == 0:
        raise MeasError("dc.dat: the resistor copy has zero slope")
    return {"zt_error_pct": 100 * (slope_out / slope_copy - 1)}


def main(argv=None):
    return run(folder_parser("meas.dc"), lambda folder, args: figures(folder), argv)


if __name__ == "__main__":
    sys.exit(main())
