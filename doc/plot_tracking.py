#!/usr/bin/env python3
# ============================================================================
# plot_tracking.py : nulling branches against n gm6, phase margin over temperature
# ============================================================================
import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {
    "typ_1p20V_27C":   "tt, 1.20 V",
    "slow_1p08V_125C": "ss, 1.08 V",
    "fast_1p32V_125C": "ff, 1.32 V",
}
TEMPERATURES = (-40, -10, 27, 60, 90, 125)
FIGURES = {"dc": ("rz_ratio", "rz_ratio_cc2"), "loop": ("pm_deg",)}
BRANCHES = {"rz_ratio": ("Cc1", "-"), "rz_ratio_cc2": ("Cc2", "--")}

LINE = re.compile(r"^(\w+) (\w+) temp=(-?[\d.]+): (.*)$")


class PlotError(Exception):
    pass


def parse(text, bench, figure):
    """{(corner, temperature): value} of one figure from signoff sim's output."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] != bench:
            continue
        fields = dict(item.split("=", 1) for item in match[4].split(", ") if "=" in item)
        if figure not in fields:
            raise PlotError(f"{bench} {match[2]} temp={match[3]}: no {figure} in '{match[4]}'")
        try:
            values[(match[2], float(match[3]))] = float(fields[figure])
        except ValueError:
            raise PlotError(f"{bench}: {figure} is not a number in '{match[4]}'") from None
    return values


def simulate(config, bench, corner):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "--at", "temp=" + ",".join(str(t) for t in TEMPERATURES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} exited {result.returncode}:\n{result.stderr}")
    found = {}
    for figure in FIGURES[bench]:
        values = parse(result.stdout, bench, figure)
        missing = [t for t in TEMPERATURES if (corner, float(t)) not in values]
        if missing:
            raise PlotError(f"{bench} {corner}: no {figure} at {missing} C")
        found[figure] = values
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    try:
        data = {name: {} for names in FIGURES.values() for name in names}
        for bench in FIGURES:
            for corner in CORNERS:
                for name, values in simulate(args.config, bench, corner).items():
                    data[name].update(values)
    except PlotError as error:
        print(f"plot_tracking: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    for index, (corner, label) in enumerate(CORNERS.items()):
        colour = f"C{index}"
        for name, (branch, style) in BRANCHES.items():
            top.plot(TEMPERATURES, [data[name][(corner, float(t))] for t in TEMPERATURES],
                     marker="o", color=colour, linestyle=style, label=f"{label}, {branch}")
        bottom.plot(TEMPERATURES, [data["pm_deg"][(corner, float(t))] for t in TEMPERATURES],
                    marker="o", color=colour, label=label)
    top.axhspan(0.9, 1.1, color="0.9")
    top.set_ylabel("n gm6 R_i C_i / Cc")
    bottom.axhline(55, color="0.5", linestyle="--")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("temperature (C)")
    top.legend(fontsize=7, ncol=2)
    top.set_title("signal path extracted, 12.5 uA (ratio) and worst of 1, 12.5 and 24 uA (margin)",
                  fontsize=9)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
