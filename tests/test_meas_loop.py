# ============================================================================
# test_meas_loop.py : loop gain and phase margin measurement
# ============================================================================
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


def test_known_answer_is_sane():
    # With the first pole far below, |T| = 1 solves x^4 + x^2 = 1/4 for x = f/20 MHz.
    crossover, margin = answer(1000, [10e3, 20e6])
    assert crossover == pytest.approx(20e6 * np.sqrt((np.sqrt(2) - 1) / 2), rel=1e-4)
    assert margin == pytest.approx(65.6, abs=0.1)


@pytest.mark.parametrize("ratio", [0.3, 4.0, 0.3 * (1 + 1j * FREQUENCY / 2e6)])
def test_two_pole(tmp_path, ratio):
    loop_gain = gain(FREQUENCY, 1000, [10e3, 20e6])
    write_loop(tmp_path, "loop_1ua.dat", loop_gain, ratio)
    write_loop(tmp_path, "loop_24ua.dat", loop_gain, ratio)
    crossover, margin = answer(1000, [10e3, 20e6])
    figures = loop.figures(tmp_path)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["crossover_mhz"] * 1e6 == pytest.approx(crossover, rel=5e-3)


def test_phase_past_minus_180_is_unwrapped(tmp_path):
    loop_gain = gain(FREQUENCY, 1000, [1e6, 1e6, 1e6])
    write_loop(tmp_path, "loop_1ua.dat", loop_gain)
    write_loop(tmp_path, "loop_24ua.dat", loop_gain)
    crossover, margin = answer(1000, [1e6, 1e6, 1e6])
    assert margin == pytest.approx(-72.8, abs=0.2)
    assert loop.figures(tmp_path)["pm_deg"] == pytest.approx(margin, abs=0.3)


@pytest.mark.parametrize("order", ["first", "second"])
def test_worse_file_is_reported(tmp_path, order):
    # the worse margin has the higher crossover, so the pair must stay together
    worse, better = [1000, [10e3, 8e6]], [300, [10e3, 20e6]]
    pair = (worse, better) if order == "first" else (better, worse)
    write_loop(tmp_path, "loop_1ua.dat", gain(FREQUENCY, *pair[0]), 0.3)
    write_loop(tmp_path, "loop_24ua.dat", gain(FREQUENCY, *pair[1]), 2.5)
    crossover, margin = answer(*worse)
    assert margin < answer(*better)[1] - 10
    assert crossover > answer(*better)[0] * 1.5
    figures = loop.figures(tmp_path)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["crossover_mhz"] * 1e6 == pytest.approx(crossover, rel=5e-3)


@pytest.mark.parametrize("order", ["first", "second"])
def test_lower_gain_is_reported(tmp_path, order):
    # 60 dB and 70 dB at DC; the poles sit far above the first point at 10 Hz
    low, high = [1000, [1e5, 20e6]], [3162.3, [1e5, 20e6]]
    pair = (low, high) if order == "first" else (high, low)
    write_loop(tmp_path, "loop_1ua.dat", gain(FREQUENCY, *pair[0]))
    write_loop(tmp_path, "loop_24ua.dat", gain(FREQUENCY, *pair[1]))
    assert loop.figures(tmp_path)["dc_gain_db"] == pytest.approx(60.0, abs=0.01)


def test_ngspice_sample():
    # Zs = 1k, Zl = 3k, so T = 0.75 G with the deck's poles
    figures = loop.figures(CASES / "ngspice")
    crossover, margin = answer(750, [10e3, 4e6])
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["crossover_mhz"] * 1e6 == pytest.approx(crossover, rel=5e-3)


def test_no_crossing_fails(tmp_path):
    frequency = np.logspace(1, 5, 161)
    write_loop(tmp_path, "loop_1ua.dat", gain(frequency, 1000, [10e3, 20e6]), frequency=frequency)
    write_loop(tmp_path, "loop_24ua.dat", gain(FREQUENCY, 1000, [10e3, 20e6]))
    with pytest.raises(MeasError, match="stays above 1"):
        loop.figures(tmp_path)


def test_inverted_loop_fails(tmp_path):
    write_loop(tmp_path, "loop_1ua.dat", -gain(FREQUENCY, 1000, [10e3, 20e6]))
    write_loop(tmp_path, "loop_24ua.dat", gain(FREQUENCY, 1000, [10e3, 20e6]))
    with pytest.raises(MeasError, match="positive"):
        loop.figures(tmp_path)


def test_small_loop_fails(tmp_path):
    write_loop(tmp_path, "loop_1ua.dat", gain(FREQUENCY, 0.5, [10e3]))
    write_loop(tmp_path, "loop_24ua.dat", gain(FREQUENCY, 1000, [10e3, 20e6]))
    with pytest.raises(MeasError, match="large"):
        loop.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    write_loop(tmp_path, "loop_24ua.dat", gain(FREQUENCY, 1000, [10e3, 20e6]))
    with pytest.raises(MeasError, match="loop_1ua.dat is missing"):
        loop.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    tv, ti = injections(FREQUENCY, gain(FREQUENCY, 1000, [10e3, 20e6]), 0.3)
    write_loop(tmp_path, "loop_1ua.dat", gain(FREQUENCY, 1000, [10e3, 20e6]))
    np.savetxt(tmp_path / "loop_24ua.dat", np.column_stack([FREQUENCY, tv.real, tv.imag, ti.real]),
               header="frequency tv_re tv_im ti_re", comments=" ")
    with pytest.raises(MeasError, match="4 columns"):
        loop.figures(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(MeasError, match="4 values, expected 5"):
        loop.figures(CASES / "garbled")
