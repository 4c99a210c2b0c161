# ============================================================================
# plot_burst.py  out and ready through the burst
# ============================================================================
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.common import MeasError, signal_path_source  # noqa: E402


class PlotError(Exception):
    pass


def core_source(folder):
    """How the run simulated the signal path, in the words of the datasheet's tables."""
    try:
        return signal_path_source(Path(folder) / "cells.spice")
    except MeasError as error:
        raise PlotError(str(error)) from None


def read_burst(folder):
    path = Path(folder) / "burst.dat"
    if not path.is_file():
        raise PlotError(f"{path} is missing; run the burst bench first")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}")
    if table.shape[0] < 2 or table.shape[1] != 5:
        raise PlotError(f"{path} does not hold time, out, ready, copy and pd")
    return table.T


def main(folder, target):
    source = core_source(folder)
    time, out, ready, copy, pd = read_burst(folder)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time * 1e6, out, label="out")
    top.plot(time * 1e6, copy, "--", label="vref + iin Rf (bench copy)")
    top.set_ylabel("V")
    top.legend(loc="upper left")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e6, ready, label="ready")
    bottom.plot(time * 1e6, pd, label="pd")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"lectia burst, {source}, {Path(folder).name}")
    figure.tight_layout()

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    plt.close(figure)
    print(f"plot_burst: wrote {target}")
    return source


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_burst.py RUN_FOLDER PNG")
    try:
        main(sys.argv[1], sys.argv[2])
    except PlotError as error:
        sys.exit(f"plot_burst: {error}")
