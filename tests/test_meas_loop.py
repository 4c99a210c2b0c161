# ============================================================================
# test_meas_loop.py : loop gain and phase margin measurement
# ============================================================================
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import loop
from meas.common import MeasError

CASES = ROOT / "tests" / "cases" / "meas"
FREQUENCY = np.logspace(1, 9, 8 * 40 + 1)

# sweeps and figure suffix of each gain
BASE = ("loop_1ua.dat", "loop_12.5ua.dat", "loop_24ua.dat")
HIGH = ("loop_high_0.25ua.dat", "loop_high_3.1ua.dat", "loop_high_6ua.dat")
GAINS = {"base": (BASE, ""), "high": (HIGH, "_high_gain")}
OTHER = {"base": "high", "high": "base"}

# a loop with a margin and a gain unlike any other case here
NEUTRAL = [2000, [10e3, 30e6]]


def gain(frequency, dc, poles):
    return dc / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)


def answer(dc, poles):
    """Crossover (Hz) and phase margin (deg) of an all-pole loop with positive gain."""
    crossover = 10 ** brentq(lambda x: abs(gain(10 ** x, dc, poles)) - 1, 0, 12)
    phase = -np.degrees(sum(np.arctan(crossover / pole) for pole in poles))
    return crossover, 180 + phase


def injections(frequency, loop_gain, ratio):
    """Tv and Ti of Middlebrook's method for Zs/Zl = ratio."""
    tv = loop_gain * (1 + ratio) + ratio
    ti = loop_gain * (1 + 1 / ratio) + 1 / ratio
    return tv, ti


def write_loop(folder, name, loop_gain, ratio=0.3, frequency=FREQUENCY):
    tv, ti = injections(frequency, loop_gain, ratio)
    np.savetxt(folder / name, np.column_stack([frequency, tv.real, tv.imag, ti.real, ti.imag]),
               fmt="%.10e", header="frequency tv_re tv_im ti_re ti_im", comments=" ")


def write_gain(folder, files, loops, ratios=(0.3, 0.3, 0.3)):
    for name, case, ratio in zip(files, loops, ratios):
        write_loop(folder, name, gain(FREQUENCY, *case), ratio)


def write_all(folder, loop_gain=None):
    loop_gain = gain(FREQUENCY, *NEUTRAL) if loop_gain is None else loop_gain
    for name in BASE + HIGH:
        write_loop(folder, name, loop_gain)


def placed(worst, others, position):
    cases = list(others)
    cases.insert(position, worst)
    return cases


def check_neutral(figures, suffix):
    crossover, margin = answer(*NEUTRAL)
    assert figures[f"pm{suffix}_deg"] == pytest.approx(margin, abs=0.2)
    assert figures[f"crossover{suffix}_mhz"] * 1e6 == pytest.approx(crossover, rel=5e-3)
    assert figures[f"dc_gain{suffix}_db"] == pytest.approx(20 * np.log10(2000), abs=0.01)


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_known_answer_is_sane():
    # With the first pole far below, |T| = 1 solves x^4 + x^2 = 1/4 for x = f/20 MHz.
    crossover, margin = answer(1000, [10e3, 20e6])
    assert crossover == pytest.approx(20e6 * np.sqrt((np.sqrt(2) - 1) / 2), rel=1e-4)
    assert margin == pytest.approx(65.6, abs=0.1)


@pytest.mark.parametrize("ratio", [0.3, 4.0, 0.3 * (1 + 1j * FREQUENCY / 2e6)])
def test_two_pole(tmp_path, ratio):
    loop_gain = gain(FREQUENCY, 1000, [10e3, 20e6])
    for name in BASE + HIGH:
        write_loop(tmp_path, name, loop_gain, ratio)
    crossover, margin = answer(1000, [10e3, 20e6])
    figures = loop.figures(tmp_path)
    for suffix in ("", "_high_gain"):
        assert figures[f"pm{suffix}_deg"] == pytest.approx(margin, abs=0.2)
        assert figures[f"crossover{suffix}_mhz"] * 1e6 == pytest.approx(crossover, rel=5e-3)
        assert figures[f"dc_gain{suffix}_db"] == pytest.approx(60.0, abs=0.01)


def test_phase_past_minus_180_is_unwrapped(tmp_path):
    write_all(tmp_path, gain(FREQUENCY, 1000, [1e6, 1e6, 1e6]))
    crossover, margin = answer(1000, [1e6, 1e6, 1e6])
    assert margin == pytest.approx(-72.8, abs=0.2)
    figures = loop.figures(tmp_path)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["pm_high_gain_deg"] == pytest.approx(margin, abs=0.3)


@pytest.mark.parametrize("which", ["base", "high"])
def test_gains_are_kept_apart(tmp_path, which):
    files, suffix = GAINS[which]
    write_all(tmp_path)
    write_gain(tmp_path, files, [[1000, [10e3, 8e6]]] * 3)
    crossover, margin = answer(1000, [10e3, 8e6])
    figures = loop.figures(tmp_path)
    assert figures[f"pm{suffix}_deg"] == pytest.approx(margin, abs=0.2)
    assert figures[f"crossover{suffix}_mhz"] * 1e6 == pytest.approx(crossover, rel=5e-3)
    assert figures[f"dc_gain{suffix}_db"] == pytest.approx(60.0, abs=0.01)
    check_neutral(figures, GAINS[OTHER[which]][1])


@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("which", ["base", "high"])
def test_worse_file_is_reported(tmp_path, which, position):
    # the worse margin has the higher crossover, so the pair must stay together
    worse, better, best = [1000, [10e3, 8e6]], [300, [10e3, 20e6]], [500, [10e3, 40e6]]
    assert answer(*worse)[1] < answer(*better)[1] - 10 < answer(*best)[1] - 10
    assert answer(*worse)[0] > answer(*better)[0] * 1.5
    files, suffix = GAINS[which]
    write_all(tmp_path)
    write_gain(tmp_path, files, placed(worse, [better, best], position), (0.3, 2.5, 1.0))
    crossover, margin = answer(*worse)
    figures = loop.figures(tmp_path)
    assert figures[f"pm{suffix}_deg"] == pytest.approx(margin, abs=0.2)
    assert figures[f"crossover{suffix}_mhz"] * 1e6 == pytest.approx(crossover, rel=5e-3)
    check_neutral(figures, GAINS[OTHER[which]][1])


@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("which", ["base", "high"])
def test_lower_gain_is_reported(tmp_path, which, position):
    # 60, 66 and 70 dB at DC, with the poles far above the first point at 10 Hz
    low, middle, high = [1000, [1e5, 20e6]], [1995.3, [1e5, 20e6]], [3162.3, [1e5, 20e6]]
    files, suffix = GAINS[which]
    write_all(tmp_path)
    write_gain(tmp_path, files, placed(low, [middle, high], position))
    figures = loop.figures(tmp_path)
    assert figures[f"dc_gain{suffix}_db"] == pytest.approx(60.0, abs=0.01)
    check_neutral(figures, GAINS[OTHER[which]][1])


# ----------------------------------------------------------------------------
# ngspice sample
# ----------------------------------------------------------------------------

def test_ngspice_sample():
    # Zs = 1k, Zl = 3k, so T = 0.75 G with the deck's gains and poles
    figures = loop.figures(CASES / "ngspice")
    assert list(figures) == ["pm_deg", "crossover_mhz", "dc_gain_db", "pm_high_gain_deg",
                             "crossover_high_gain_mhz", "dc_gain_high_gain_db"]
    crossover, margin = answer(750, [10e3, 4e6])
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["crossover_mhz"] * 1e6 == pytest.approx(crossover, rel=5e-3)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(375), abs=0.01)
    crossover, margin = answer(750, [10e3, 3e6])
    assert figures["pm_high_gain_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["crossover_high_gain_mhz"] * 1e6 == pytest.approx(crossover, rel=5e-3)
    assert figures["dc_gain_high_gain_db"] == pytest.approx(20 * np.log10(300), abs=0.01)


# ----------------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [BASE[2], HIGH[0]])
def test_no_crossing_fails(tmp_path, name):
    frequency = np.logspace(1, 5, 161)
    write_all(tmp_path)
    write_loop(tmp_path, name, gain(frequency, 1000, [10e3, 20e6]), frequency=frequency)
    with pytest.raises(MeasError, match=f"{name}: .*stays above 1"):
        loop.figures(tmp_path)


@pytest.mark.parametrize("name", [BASE[1], HIGH[2]])
def test_inverted_loop_fails(tmp_path, name):
    write_all(tmp_path)
    write_loop(tmp_path, name, -gain(FREQUENCY, 1000, [10e3, 20e6]))
    with pytest.raises(MeasError, match=f"{name}: .*positive"):
        loop.figures(tmp_path)


@pytest.mark.parametrize("name", [BASE[0], HIGH[1]])
def test_small_loop_fails(tmp_path, name):
    write_all(tmp_path)
    write_loop(tmp_path, name, gain(FREQUENCY, 0.5, [10e3]))
    with pytest.raises(MeasError, match=f"{name}: .*large"):
        loop.figures(tmp_path)


@pytest.mark.parametrize("missing", BASE + HIGH)
def test_missing_file_fails(tmp_path, missing):
    write_all(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasError, match=f"{missing} is missing"):
        loop.figures(tmp_path)


@pytest.mark.parametrize("name", [BASE[2], HIGH[0]])
def test_missing_column_fails(tmp_path, name):
    tv, ti = injections(FREQUENCY, gain(FREQUENCY, 1000, [10e3, 20e6]), 0.3)
    write_all(tmp_path)
    np.savetxt(tmp_path / name, np.column_stack([FREQUENCY, tv.real, tv.imag, ti.real]),
               header="frequency tv_re tv_im ti_re", comments=" ")
    with pytest.raises(MeasError, match=f"{name} has 4 columns"):
        loop.figures(tmp_path)


def test_garbled_base_file_fails(tmp_path):
    write_all(tmp_path)
    shutil.copy(CASES / "garbled" / "loop_high_3.1ua.dat", tmp_path / "loop_12.5ua.dat")
    with pytest.raises(MeasError, match="loop_12.5ua.dat:3: 4 values, expected 5"):
        loop.figures(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(MeasError, match="loop_high_3.1ua.dat:3: 4 values, expected 5"):
        loop.figures(CASES / "garbled")
