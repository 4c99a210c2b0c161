# ============================================================================
# plot_datasheet.py  datasheet curves from a signoff run
# ============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.common import MeasError                        # noqa: E402
from meas.model import read_complex                      # noqa: E402
from meas.model_records import corners                   # noqa: E402
from meas.readers import read_table                      # noqa: E402

CORNERS = tuple(corners())


def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasError(f"{folder} is missing; run signoff run signoff/lectia.toml first")
    return folder


# ---------------------------------------------------------------- transimpedance

def transimpedance(run, target):
    figure, axis = plt.subplots(figsize=(6.5, 4))
    for corner in CORNERS:
        table = read_table(corner_folder(run, "ac", corner), "ac_1ua.dat", ("frequency", "zt"))
        axis.semilogx(table["frequency"], 20 * np.log10(table["zt"] / 1e3), label=corner)
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(-20, 30)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| (dB kOhm)")
    axis.set_title("Transimpedance at 1 uA, extracted core, 1 pF line, 2 pF load")
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, target)


# ---------------------------------------------------------------- wake-up

def wake(run, target, corner="typ_1p20V_27C"):
    table = read_table(corner_folder(run, "wake", corner), "wake_24ua.dat",
                       ("time", "pd", "out", "ready", "vdd"))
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
    top.set_title(f"Wake-up at 24 uA, extracted core, {corner}")
    save(figure, target)


# ---------------------------------------------------------------- model

def model(run, target):
    figure, axis = plt.subplots(figsize=(6.5, 4))
    for index, corner in enumerate(CORNERS):
        folder = corner_folder(run, "model", corner)
        for place, style, what in ((folder, "-", "transistors"), (folder / "ac_model", "--", "model")):
            sweep = read_complex(place, "ac_1ua.dat")
            zt = np.abs(sweep["out"] / sweep["source"])
            axis.semilogx(sweep["frequency"], 20 * np.log10(zt / 1e3), style, color=f"C{index}",
                          label=f"{corner} {what}")
    axis.set_xlim(1e5, 1e8)
    axis.set_ylim(-20, 30)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| (dB kOhm)")
    axis.set_title("Model against transistors at 1 uA, extracted core")
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(figure, target)


def save(figure, target):
    figure.tight_layout()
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
    except MeasError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
