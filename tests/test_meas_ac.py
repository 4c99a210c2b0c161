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
FILES = ("ac_low.dat", "ac_mid.dat", "ac_top.dat")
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


def write_all(folder, curves):
    for name, zt in zip(FILES, curves):
        write_ac(folder, name, zt)


def rotated(items, shift):
    return items[shift:] + items[:shift]


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_one_pole(tmp_path):
    write_all(tmp_path, [one_pole(8e6)] * 3)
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


@pytest.mark.parametrize("shift", [0, 1, 2])
def test_worst_of_three_files(tmp_path, shift):
    # the slow file has no peaking, the peaking file is the faster one
    write_all(tmp_path, rotated([one_pole(3e6), two_pole(5e6, 1.2), one_pole(8e6)], shift))
    figures = ac.figures(tmp_path)
    assert figures["bw_mhz"] == pytest.approx(3.0, rel=2e-3)
    assert figures["peaking_db"] == pytest.approx(two_pole_answer(5e6, 1.2)[1], abs=0.01)


@pytest.mark.parametrize("shift", [0, 1, 2])
def test_smaller_bandwidth_and_larger_peaking(tmp_path, shift):
    # the third response lies between the other two in both figures
    cases = [(4e6, 0.8), (6e6, 1.0), (7e6, 0.9)]
    answers = [two_pole_answer(*case) for case in cases]
    assert answers[0][0] < answers[1][0] < answers[2][0]
    assert answers[0][1] < answers[2][1] < answers[1][1]
    write_all(tmp_path, rotated([two_pole(*case) for case in cases], shift))
    figures = ac.figures(tmp_path)
    assert figures["bw_mhz"] * 1e6 == pytest.approx(answers[0][0], rel=2e-3)
    assert figures["peaking_db"] == pytest.approx(answers[1][1], abs=0.01)


def test_reference_is_taken_at_10_khz(tmp_path):
    # A low-frequency step of 6 dB below 1 kHz must not move the reference.
    zt = one_pole(2e6) * np.where(FREQUENCY < 1e3, 2.0, 1.0)
    write_all(tmp_path, [zt] * 3)
    assert ac.figures(tmp_path)["bw_mhz"] == pytest.approx(2.0, rel=2e-3)


# ----------------------------------------------------------------------------
# ngspice sample
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, bandwidth, peaking", [
    ("ac_low.dat", 1 / (2 * np.pi * 20e3 * 1e-12), 0.0),
    ("ac_mid.dat", *two_pole_answer(8e6, 1.0)),
    ("ac_top.dat", *two_pole_answer(5e6, 0.8)),
])
def test_ngspice_sample_files(name, bandwidth, peaking):
    found = ac.response(CASES / "ngspice", name)
    assert found[0] == pytest.approx(bandwidth, rel=5e-3)
    assert found[1] == pytest.approx(peaking, abs=0.01)


def test_ngspice_sample():
    # bandwidth from the top sweep, peaking from the mid-scale one
    figures = ac.figures(CASES / "ngspice")
    assert figures["bw_mhz"] * 1e6 == pytest.approx(two_pole_answer(5e6, 0.8)[0], rel=5e-3)
    assert figures["peaking_db"] == pytest.approx(two_pole_answer(8e6, 1.0)[1], abs=0.01)


# ----------------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------------

def test_no_crossing_fails(tmp_path):
    frequency = np.logspace(2, 6, 201)
    write_all(tmp_path, [one_pole(8e6)] * 3)
    write_ac(tmp_path, "ac_mid.dat", R / np.abs(1 + 1j * frequency / 8e6), frequency)
    with pytest.raises(MeasError, match="ac_mid.dat: .*never falls"):
        ac.figures(tmp_path)


def test_sweep_above_reference_fails(tmp_path):
    frequency = np.logspace(5, 9, 201)
    write_all(tmp_path, [one_pole(8e6)] * 3)
    write_ac(tmp_path, "ac_top.dat", R / np.abs(1 + 1j * frequency / 8e6), frequency)
    with pytest.raises(MeasError, match="ac_top.dat: .*10 kHz"):
        ac.figures(tmp_path)


@pytest.mark.parametrize("missing", FILES)
def test_missing_file_fails(tmp_path, missing):
    write_all(tmp_path, [one_pole(8e6)] * 3)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasError, match=f"{missing} is missing"):
        ac.figures(tmp_path)


def test_old_file_names_are_not_read(tmp_path):
    write_ac(tmp_path, "ac_1ua.dat", one_pole(8e6))
    write_ac(tmp_path, "ac_24ua.dat", one_pole(8e6))
    with pytest.raises(MeasError, match="ac_low.dat is missing"):
        ac.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    write_all(tmp_path, [one_pole(8e6)] * 3)
    np.savetxt(tmp_path / "ac_mid.dat", FREQUENCY, header="frequency", comments=" ")
    with pytest.raises(MeasError, match="1 columns"):
        ac.figures(tmp_path)


def test_complex_vector_fails(tmp_path):
    # wrdata writes a complex vector as two columns under one repeated name
    zt = R / (1 + 1j * FREQUENCY / 8e6)
    write_all(tmp_path, [one_pole(8e6)] * 3)
    np.savetxt(tmp_path / "ac_top.dat", np.column_stack([FREQUENCY, zt.real, zt.imag]),
               header="frequency zt zt", comments=" ")
    with pytest.raises(MeasError, match="3 columns"):
        ac.figures(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(MeasError, match="ac_top.dat:3: value 'nan' is not finite"):
        ac.figures(CASES / "garbled")
