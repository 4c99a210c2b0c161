# ============================================================================
# plot_datasheet.py  datasheet curves from a signoff run
# ============================================================================
import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.common import MeasError, signal_path_source    # noqa: E402
from meas.model import read_complex                      # noqa: E402
from meas.model_records import corners                   # noqa: E402
from meas.readers import read_table                      # noqa: E402

CORNERS = tuple(corners())
TYPICAL = CORNERS[0]
LEVELS  = {"low": "1 uA", "mid": "12.5 uA", "top": "24 uA"}
LEVELS_HIGH = {"low": "0.25 uA", "mid": "3.1 uA", "top": "6 uA"}


def corner_folder(run, bench, corner, gain_high=False):
    """A bench's run folder at a corner; the second gain's runs carry the condition in the name."""
    folder = Path(run) / "spec" / bench / (f"{corner}_gain_high_1" if gain_high else corner)
    if not folder.is_dir():
        raise MeasError(f"{folder} is missing; run signoff run signoff/lectia.toml first")
    return folder


def core(folder):
    """Whether the run took the signal path extracted, from the cell file that signoff wrote."""
    return signal_path_source(Path(folder) / "cells.spice")


def run_name(run):
    """The run as the datasheet names it: a whole signoff run by its report, else a signoff sim."""
    path = Path(run).resolve()
    folder = path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.name
    report = path / "report.json"
    if not report.is_file():
        return f"signoff sim, {folder}"
    try:
        found = json.loads(report.read_text())
        return f"signoff run {found['name']}, {found['verdict']}, {folder}"
    except (ValueError, KeyError, TypeError):
        raise MeasError(f"{report} is not a signoff report") from None


# ---------------------------------------------------------------- transimpedance

def transimpedance(run, target):
    figure, axis = plt.subplots(figsize=(6.5, 4))
    sources = set()
    for corner in CORNERS:
        folder = corner_folder(run, "ac", corner)
        sources.add(core(folder))
        table = read_table(folder, "ac_low.dat", ("frequency", "zt"))
        axis.semilogx(table["frequency"], 20 * np.log10(table["zt"] / 1e3), label=corner)
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(-20, 30)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| (dB kOhm)")
    axis.set_title(f"Transimpedance at 1 uA, {' and '.join(sorted(sources))}, 1 pF line, 2 pF load",
                   fontsize=10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8)
    footnote(figure, run)
    save(figure, target)


# ---------------------------------------------------------------- wake-up

def wake(run, target, corner=TYPICAL):
    folder = corner_folder(run, "wake", corner)
    table = read_table(folder, "wake_top.dat", ("time", "pd", "out", "ready", "vdd"))
    time = table["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, table["out"], label="out")
    top.set_ylabel("V")
    top.grid(alpha=0.3)
    top.legend(loc="lower right")
    bottom.plot(time, table["pd"], label="pd")
    bottom.plot(time, table["ready"], label="ready")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.grid(alpha=0.3)
    bottom.legend(loc="center right")
    top.set_title(f"Wake-up at 24 uA, {core(folder)}, {corner}")
    footnote(figure, run)
    save(figure, target)


# ---------------------------------------------------------------- second gain

def gains(run, target, corner=TYPICAL):
    figure, axis = plt.subplots(figsize=(6.5, 4))
    sources = set()
    for gain_high, levels, style in ((False, LEVELS, "-"), (True, LEVELS_HIGH, "--")):
        folder = corner_folder(run, "ac", corner, gain_high)
        sources.add(core(folder))
        for index, (level, current) in enumerate(levels.items()):
            table = read_table(folder, f"ac_{level}.dat", ("frequency", "zt"))
            axis.semilogx(table["frequency"], 20 * np.log10(table["zt"] / 1e3), style,
                          color=f"C{index}", label=f"{'80' if gain_high else '20'} kOhm, {current}")
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(-20, 45)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| (dB kOhm)")
    axis.set_title(f"Transimpedance at both gains, {' and '.join(sorted(sources))}, {corner}",
                   fontsize=10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8, ncol=2)
    footnote(figure, run)
    save(figure, target)


def gain_change(run, target, corner=TYPICAL):
    folder = corner_folder(run, "gain", corner)
    table = read_table(folder, "gain.dat", ("time", "pd", "gain", "out", "ready", "vdd", "prog"))
    time = table["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1.5]})
    top.plot(time, table["out"], label="out")
    top.set_ylabel("V")
    top.grid(alpha=0.3)
    top.legend(loc="upper left")
    bottom.plot(time, table["gain"], label="gain")
    bottom.plot(time, table["ready"], label="ready")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.grid(alpha=0.3)
    bottom.legend(loc="center left", fontsize=8)
    top.set_title(f"Gain changes awake, {core(folder)}, routed sequencer, {corner}", fontsize=10)
    footnote(figure, run)
    save(figure, target)


# ---------------------------------------------------------------- model

def model(run, target):
    figure, axis = plt.subplots(figsize=(6.5, 4))
    sources = set()
    for index, corner in enumerate(CORNERS):
        folder = corner_folder(run, "model", corner)
        sources.add(core(folder))
        for place, style, what in ((folder, "-", "transistors"), (folder / "ac_model", "--", "model")):
            sweep = read_complex(place, "ac_1ua.dat")
            zt = np.abs(sweep["out"] / sweep["source"])
            axis.semilogx(sweep["frequency"], 20 * np.log10(zt / 1e3), style, color=f"C{index}",
                          label=f"{corner} {what}")
    axis.set_xlim(1e5, 1e8)
    axis.set_ylim(-20, 30)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| (dB kOhm)")
    axis.set_title(f"Model against transistors at 1 uA, {' and '.join(sorted(sources))}")
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    footnote(figure, run)
    save(figure, target)


def footnote(figure, run):
    figure.text(0.99, 0.005, run_name(run), ha="right", va="bottom", fontsize=7,
                color="0.4")


def save(figure, target):
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    plt.close(figure)
    print(f"plot_datasheet: wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_datasheet")
    parser.add_argument("run", help="signoff run folder, such as build/signoff/lectia")
    parser.add_argument("images", help="folder for the PNG files")
    args = parser.parse_args(argv)
    images = Path(args.images)
    try:
        transimpedance(args.run, images / "zt_corners.png")
        wake(args.run, images / "wake_typ.png")
        model(args.run, images / "model_ac.png")
        gains(args.run, images / "zt_gains.png")
        gain_change(args.run, images / "gain_change.png")
    except MeasError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
