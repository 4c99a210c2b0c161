# ============================================================================
# test_meas_ac.py : closed-loop bandwidth and peaking measurement
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import ac
from meas.common import MeasError

CASES = ROOT / "tests" / "cases" / "meas"
R = 20e3
FREQUENCY = np.logspace(2, 9, 7 * 50 + 1)


def one_pole(corner):
    return R / np.abs(1 + 1j * FREQUENCY / corner)


def two_pole(natural, quality):
    s = 1j * FREQUENCY / natural
    return R / np.abs(s ** 2 + s / quality + 1)


def two_pole_answer(natural, quality):
    """Analytic -3 dB frequency (Hz) and peaking (dB) of a two-pole low-pass."""
    a = 1 - 1 / (2 * quality ** 2)
    bandwidth = natural * np.sqrt(a + np.sqrt(a ** 2 + 1))
    peaking = 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality ** 2))) if quality > 0.7072 else 0.0
    return bandwidth, peaking


def write_ac(folder, name, zt, frequency=FREQUENCY):
    np.savetxt(folder / name, np.column_stack([frequency, zt]), fmt="%.8e",
               header="frequency zt", comments=" ")


def test_one_pole(tmp_path):
    write_ac(tmp_path, "ac_1ua.dat", one_pole(8e6))
    write_ac(tmp_path, "ac_24ua.dat", one_pole(8e6))
    figures = ac.figures(tmp_path)
    assert figures["bw_mhz"] == pytest.approx(8.0, rel=2e-3)
    assert figures["peaking_db"] == 0.0


def test_two_pole_answer_matches_dense_sweep():
    frequency = np.logspace(6, 8, 200001)
    s = 1j * frequency / 5e6
    gain = 20 * np.log10(1 / np.abs(s ** 2 + s / 1.2 + 1))
    bandwidth, peaking = two_pole_answer(5e6, 1.2)
    assert bandwidth == pytest.approx(frequency[np.flatnonzero(gain < -3.0103)[0]], rel=1e-4)
    assert peaking == pytest.approx(gain.max(), abs=1e-4)


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_of_two_files(tmp_path, order):
    # the slow file has no peaking, the peaking file is the faster one
    slow, peaked = one_pole(3e6), two_pole(5e6, 1.2)
    names = ("ac_1ua.dat", "ac_24ua.dat") if order == "first" else ("ac_24ua.dat", "ac_1ua.dat")
    write_ac(tmp_path, names[0], slow)
    write_ac(tmp_path, names[1], peaked)
    bandwidth, peaking = two_pole_answer(5e6, 1.2)
    figures = ac.figures(tmp_path)
    assert figures["bw_mhz"] == pytest.approx(3.0, rel=2e-3)
    assert figures["peaking_db"] == pytest.approx(peaking, abs=0.01)


@pytest.mark.parametrize("order", ["first", "second"])
def test_smaller_bandwidth_and_larger_peaking(tmp_path, order):
    low, high = two_pole(4e6, 0.8), two_pole(6e6, 1.0)
    pair = (low, high) if order == "first" else (high, low)
    write_ac(tmp_path, "ac_1ua.dat", pair[0])
    write_ac(tmp_path, "ac_24ua.dat", pair[1])
    figures = ac.figures(tmp_path)
    assert figures["bw_mhz"] * 1e6 == pytest.approx(two_pole_answer(4e6, 0.8)[0], rel=2e-3)
    assert figures["peaking_db"] == pytest.approx(two_pole_answer(6e6, 1.0)[1], abs=0.01)


def test_reference_is_taken_at_10_khz(tmp_path):
    # A low-frequency step of 6 dB below 1 kHz must not move the reference.
    zt = one_pole(2e6) * np.where(FREQUENCY < 1e3, 2.0, 1.0)
    write_ac(tmp_path, "ac_1ua.dat", zt)
    write_ac(tmp_path, "ac_24ua.dat", zt)
    assert ac.figures(tmp_path)["bw_mhz"] == pytest.approx(2.0, rel=2e-3)


def test_ngspice_sample():
    figures = ac.figures(CASES / "ngspice")
    bandwidth, peaking = two_pole_answer(5e6, 0.8)
    assert figures["bw_mhz"] * 1e6 == pytest.approx(bandwidth, rel=5e-3)
    assert figures["peaking_db"] == pytest.approx(peaking, abs=0.01)


def test_no_crossing_fails(tmp_path):
    frequency = np.logspace(2, 6, 201)
    write_ac(tmp_path, "ac_1ua.dat", R / np.abs(1 + 1j * frequency / 8e6), frequency)
    write_ac(tmp_path, "ac_24ua.dat", one_pole(8e6))
    with pytest.raises(MeasError, match="never falls"):
        ac.figures(tmp_path)


def test_sweep_above_reference_fails(tmp_path):
    frequency = np.logspace(5, 9, 201)
    write_ac(tmp_path, "ac_1ua.dat", R / np.abs(1 + 1j * frequency / 8e6), frequency)
    write_ac(tmp_path, "ac_24ua.dat", one_pole(8e6))
    with pytest.raises(MeasError, match="10 kHz"):
        ac.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    write_ac(tmp_path, "ac_1ua.dat", one_pole(8e6))
    with pytest.raises(MeasError, match="ac_24ua.dat is missing"):
        ac.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    write_ac(tmp_path, "ac_1ua.dat", one_pole(8e6))
    np.savetxt(tmp_path / "ac_24ua.dat", FREQUENCY, header="frequency", comments=" ")
    with pytest.raises(MeasError, match="1 columns"):
        ac.figures(tmp_path)


def test_complex_vector_fails(tmp_path):
    # wrdata writes a complex vector as two columns under one repeated name
    zt = R / (1 + 1j * FREQUENCY / 8e6)
    write_ac(tmp_path, "ac_1ua.dat", one_pole(8e6))
    np.savetxt(tmp_path / "ac_24ua.dat", np.column_stack([FREQUENCY, zt.real, zt.imag]),
               header="frequency zt zt", comments=" ")
    with pytest.raises(MeasError, match="3 columns"):
        ac.figures(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(MeasError, match="not finite"):
        ac.figures(CASES / "garbled")
