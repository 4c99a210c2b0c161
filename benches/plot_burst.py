# ============================================================================
# plot_burst.py  out and ready through the burst
# ============================================================================
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(folder, target):
    path = Path(folder) / "burst.dat"
    if not path.is_file():
        sys.exit(f"plot_burst: {path} is missing; run the burst bench first")
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 5:
        sys.exit(f"plot_burst: {path} does not hold time, out, ready, copy and pd")
    time, out, ready, copy, pd = (table[:, index] for index in range(5))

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
    figure.suptitle("lectia burst, schematic, " + Path(folder).name)
    figure.tight_layout()

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"plot_burst: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_burst.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
