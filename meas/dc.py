# ============================================================================
# dc.py : transimpedance error against the feedback resistor copy
# ============================================================================
import sys

import numpy as np

from meas.common import MeasError, folder_parser, run
from meas.readers import read_table

# slope window of each gain's sweep, A
WINDOWS = {
    "dc.dat":      (1e-6, 24e-6),
    "dc_high.dat": (0.25e-6, 6e-6),
}


def figures(folder):
    present = [name for name in WINDOWS if (folder / name).is_file()]
    if not present:
        raise MeasError(f"{folder}: the sweep table ({' or '.join(WINDOWS)}) is missing")
    if len(present) > 1:
        raise MeasError(f"{folder}: holds the sweeps of both gains, {' and '.join(present)}")
    filename = present[0]
    low, high = WINDOWS[filename]
    table = read_table(folder, filename, ("iin", "out", "copy"))
    iin = table["iin"]

    # Keep 1% of slack on the window edges, since iin is measured, not programmed.
    window = (iin >= 0.99 * low) & (iin <= 1.01 * high)
    span = f"{low * 1e6:g} to {high * 1e6:g} uA"
    if window.sum() < 3:
        raise MeasError(f"{filename}: fewer than 3 points with iin from {span} "
                        f"(iin spans {iin.min():.4g} to {iin.max():.4g} A)")
    if iin.min() > 1.01 * low or iin.max() < 0.99 * high:
        raise MeasError(f"{filename}: the sweep does not cover {span}")

    slope_out = np.polyfit(iin[window], table["out"][window], 1)[0]
    slope_copy = np.polyfit(iin[window], table["copy"][window], 1)[0]
    # Every network of the macro is some tens of kOhm, so a copy under 1 kOhm is flat.
    if not slope_copy > 1e3:
        raise MeasError(f"{filename}: the resistor copy has zero slope ({slope_copy:.4g} Ohm)")
    return {"zt_error_pct": 100 * (slope_out / slope_copy - 1)}


def main(argv=None):
    return run(folder_parser("meas.dc"), lambda folder, args: figures(folder), argv)


if __name__ == "__main__":
    sys.exit(main())
