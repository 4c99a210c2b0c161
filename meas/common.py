# ============================================================================
# common.py : run folder, errors and figure output
# ============================================================================
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasError(Exception):
    pass


def folder_parser(program):
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    return parser


def run_folder(argument):
    name = argument or os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasError("no run folder: give it as the first argument or set SIGNOFF_DIR")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasError(f"run folder {folder} does not exist")
    return folder


def run(parser, compute, argv=None):
    args = parser.parse_args(argv)
    try:
        figures = compute(run_folder(args.folder), args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasError(f"{name} is not a finite number ({value})")
    except MeasError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    # Print only once every figure exists, so a failure never leaves a partial set.
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def average(time, value, start, stop):
    """Time average of value from start to stop (s), by the trapezoid rule, its ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def crossing(x0, x1, y0, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def check_scale(name, scale, strict=True):
    steps = scale[1:] - scale[:-1]
    bad = (steps <= 0) if strict else (steps < 0)
    if scale.size < 2 or bad.any() or scale[-1] <= scale[0]:
        raise MeasError(f"{name}: the scale column does not increase from row to row")


def edges(time, signal, rising):
    """Times at which signal passes through zero, upward or downward."""
    if rising:
        found = np.flatnonzero((signal[:-1] <= 0) & (signal[1:] > 0)) + 1
    else:
        found = np.flatnonzero((signal[:-1] > 0) & (signal[1:] <= 0)) + 1
    return [crossing(time[k - 1], time[k], signal[k - 1], signal[k], 0.0) for k in found]


# ----------------------------------------------------------------------------
# netlists of a run
# ----------------------------------------------------------------------------

# The drawn blocks of the signal path; a run takes them all extracted or all as schematics.
SIGNAL_PATH = ("lectia_ota", "lectia_feedback", "lectia_gainsw")


def signal_path_source(path):
    """'extracted signal path' or 'schematic signal path', from the cell file that signoff wrote
    for a run. signoff heads each cell with a comment naming it and, when drawn, its extraction."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path} is missing, so the run's netlists are unknown")
    extracted = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.lstrip("*").replace(",", " ").split()
        # the first comment naming a block is its head
        if not line.startswith("*") or not words or words[0] not in SIGNAL_PATH:
            continue
        if words[0] in extracted:
            continue
        if len(words) == 1:
            extracted[words[0]] = False
        elif words[1] == "extracted":
            extracted[words[0]] = True
        else:
            raise MeasError(f"{path}: can't read {line.strip()!r}")
    missing = [block for block in SIGNAL_PATH if block not in extracted]
    if missing:
        raise MeasError(f"{path} holds no {', '.join(missing)}")
    kinds = set(extracted.values())
    if len(kinds) != 1:
        drawn = ", ".join(block for block in SIGNAL_PATH if extracted[block])
        raise MeasError(f"{path}: only {drawn} of the signal path extracted")
    return "extracted signal path" if kinds.pop() else "schematic signal path"
