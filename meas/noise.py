# ============================================================================
# noise.py : the feedback block's share of the input-referred noise
# ============================================================================
import sys

import numpy as np

from meas.common import MeasError, folder_parser, run
from meas.readers import read_raw

FILE  = "noise.raw"
BLOCK = "onoise_n.xdut.xfb."


def device_totals(names):
    """The per-device output noise vectors of the feedback block. ngspice writes each device's
    total under its own name and the device's parts under that name with a suffix after '_'."""
    inside = [name for name in names if name.startswith(BLOCK) and len(name) > len(BLOCK)]
    return [name for name in inside
            if not any(name != other and name.startswith(other + "_") for other in inside)]


def figures(folder):
    path = folder / FILE
    plots = [plot for plot in read_raw(path) if "inoise_spectrum" in plot.names]
    if not plots:
        raise MeasError(f"{path} holds no noise spectrum plot")
    plot = plots[-1]
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in plot.names:
            raise MeasError(f"{path}: the spectrum plot has no {name}")
    point = dict(zip(plot.names, plot.values[0]))

    totals = device_totals(plot.names)
    if not totals:
        raise MeasError(f"{path}: no noise source of the feedback block ({BLOCK}*)")
    block = float(np.sqrt(sum(point[name] ** 2 for name in totals)))
    if not block > 0:
        raise MeasError(f"{path}: the feedback block's resistors make no noise")

    zt = point["onoise_spectrum"] / point["inoise_spectrum"]
    return {"rf_input_pa": block / zt * 1e12, "rf_sources": len(totals)}


def main(argv=None):
    return run(folder_parser("meas.noise"), lambda folder, args: figures(folder), argv)


if __name__ == "__main__":
    sys.exit(main())
