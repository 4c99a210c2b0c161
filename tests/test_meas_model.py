# ============================================================================
# test_meas_model.py : model fits against known answers
# ============================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import model
from meas.common import MeasError, average
from tests.test_meas_cli import post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
FREQUENCY = np.logspace(3, 9, 241)


# ---------------------------------------------------------------- tables

def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def closed_loop_sweep(gain, rf=20e3, cf=1.5e-12, cin=0.3e-12, cline=1e-12):
    """Nodes and currents of the TIA loop for a given OTA gain, 1 A drawn at the source."""
    s = 2j * np.pi * FREQUENCY
    feedback = 1 / rf + s * cf
    # out = -A inn; source current = (out - inn) Yf - inn s (cin + cline)
    inn = 1 / ((-gain - 1) * feedback - s * (cin + cline))
    out = -gain * inn
    pin = -(inn * s * cin + (inn - out) * feedback)
    source = pin - inn * s * cline
    return {"frequency": FREQUENCY, "out": out, "ref": 0 * out, "inn": inn, "pin": pin,
            "source": source}, feedback


def write_sweep(path, sweep):
    columns = {"frequency": sweep["frequency"]}
    for name in ("out", "ref", "inn", "pin", "source"):
        columns[f"{name}re"] = sweep[name].real
        columns[f"{name}im"] = sweep[name].imag
    write(path, columns)


# ---------------------------------------------------------------- OTA gain

@pytest.mark.parametrize("fz", [-80e6, 80e6, np.inf])
def test_two_pole_fit_known_answer(fz):
    gain = model.two_pole(1200, 20e3, 110e6, fz, FREQUENCY)
    fitted = model.fit_gain([(FREQUENCY, gain)])
    assert fitted["a0"] == pytest.approx(1200, rel=1e-3)
    assert fitted["f1"] == pytest.approx(20e3, rel=1e-3)
    assert fitted["f2"] == pytest.approx(110e6, rel=1e-2)
    if np.isfinite(fz):
        assert np.sign(fitted["fz"]) == np.sign(fz)
        assert fitted["fz"] == pytest.approx(fz, rel=2e-2)
    else:
        assert abs(fitted["fz"]) > 1e9


def test_two_pole_fit_joins_sweeps():
    low = model.two_pole(1000, 20e3, 100e6, -80e6, FREQUENCY)
    high = model.two_pole(1100, 20e3, 100e6, -80e6, FREQUENCY)
    fitted = model.fit_gain([(FREQUENCY, low), (FREQUENCY, high)])
    assert 1000 < fitted["a0"] < 1100


def test_two_pole_fit_reports_a_third_pole():
    good = model.fit_gain([(FREQUENCY, model.two_pole(1000, 20e3, 30e6, np.inf, FREQUENCY))])
    gain = model.two_pole(1000, 20e3, 30e6, np.inf, FREQUENCY) / (1 + 1j * FREQUENCY / 3e6) ** 2
    assert good["miss"] < 1e-3
    assert model.fit_gain([(FREQUENCY, gain)])["miss"] > 0.05


def test_two_pole_fit_needs_the_band():
    few = FREQUENCY[FREQUENCY > 30e6]
    with pytest.raises(MeasError, match="fewer than 20"):
        model.fit_gain([(few, model.two_pole(1000, 20e3, 1e8, np.inf, few))])


# ---------------------------------------------------------------- feedback and input

def test_feedback_known_answer(tmp_path):
    omega = 2 * np.pi * FREQUENCY[FREQUENCY <= 1e8]
    write(tmp_path / "feedback.dat", {"frequency": omega / 2 / np.pi,
                                      "yre": np.full(omega.size, 1 / 20e3), "yim": omega * 1.5e-12})
    rf, cf, admittance = model.fit_feedback(tmp_path)
    assert rf == pytest.approx(20e3, rel=1e-6)
    assert cf == pytest.approx(1.5e-12, rel=1e-6)
    assert admittance(1e6) == pytest.approx(1 / 20e3 + 2j * np.pi * 1e6 * 1.5e-12, rel=1e-3)


@pytest.mark.parametrize("name, message", [("feedback_garbled.dat", "not a number"),
                                           ("feedback_columns.dat", "columns"),
                                           ("absent.dat", "missing")])
def test_feedback_bad_tables_fail(name, message):
    with pytest.raises(MeasError, match=message):
        model.fit_feedback(CASES, name)


def test_input_capacitance_known_answer():
    sweep, feedback = closed_loop_sweep(model.two_pole(1000, 20e3, 100e6, np.inf, FREQUENCY))
    admittance = lambda f: np.interp(f, FREQUENCY, feedback.real) + 1j * np.interp(f, FREQUENCY, feedback.imag)
    assert model.fit_input(sweep, admittance) == pytest.approx(0.3e-12, rel=1e-3)


# ---------------------------------------------------------------- closed loop

def test_bandwidth_is_the_lower_in_both_orders(tmp_path):
    narrow, _ = closed_loop_sweep(model.two_pole(1000, 20e3, 100e6, np.inf, FREQUENCY), cf=2e-12)
    wide, _ = closed_loop_sweep(model.two_pole(1000, 20e3, 100e6, np.inf, FREQUENCY), cf=1e-12)
    widths = []
    for first, second in ((narrow, wide), (wide, narrow), (narrow, narrow), (wide, wide)):
        write_sweep(tmp_path / "ac_1ua.dat", first)
        write_sweep(tmp_path / "ac_24ua.dat", second)
        widths.append(model.bandwidth(tmp_path)[0])
    assert widths[0] == widths[1] == widths[2]
    assert widths[3] > 1.5 * widths[2]
    # Rf Cf of 40 ns sets 4 MHz, and the input capacitance with A0/(1 + s/p1) adds a little
    assert 3.9e6 < widths[2] < 4.6e6


# ---------------------------------------------------------------- wake-up and currents

def wake_table(pd_rises=False):
    time = np.linspace(0, 4.1e-6, 4101)
    release = 1.5e-6
    awake = (time > release) & (time < release + 2e-6)
    pd = np.where(awake, 0.0, 1.2)
    if pd_rises:
        pd = 1.2 - pd
    out = np.where(awake, 0.54 * (1 - np.exp(-(time - release) / 20e-9)), 0.0)
    supply = np.where(awake, 312e-6, 1e-6)
    input_current = np.where(awake, 12e-6, 0.0)
    return {"time": time, "pd": pd, "out": out, "ready": 0 * time, "supply": supply,
            "input": input_current}


TIMING = {"t_lead": 0.5e-6, "t_burst": 2e-6, "t_tail": 0.5e-6}


def test_supply_currents_known_answer():
    isleep, iactive = model.supply_currents(wake_table(), TIMING)
    assert isleep == pytest.approx(1e-6)
    assert iactive == pytest.approx(300e-6)


def test_release_on_a_rising_pd_fails():
    with pytest.raises(MeasError, match="pd"):
        model.supply_currents(wake_table(pd_rises=True), TIMING)


def test_burst_charge_known_answer():
    # 2 us at 312 uA and 0.5 us at 1 uA
    assert model.burst_charge(wake_table(), TIMING) == pytest.approx(624.5e-12, rel=2e-3)


def test_settling_known_answer():
    # 20 ns to 1 %: ln(100) time constants
    assert model.wake_settling(wake_table(), TIMING) == pytest.approx(20e-9 * np.log(100), rel=2e-2)


def test_output_miss():
    table = wake_table()
    assert model.output_miss(table, table, TIMING) == 0
    shifted = dict(table, out=table["out"] + 0.01)
    assert model.output_miss(table, shifted, TIMING) == pytest.approx(0.01)


# ---------------------------------------------------------------- numbers and command line

@pytest.mark.parametrize("word, value", [("2u", 2e-6), ("10meg", 1e7), ("0.5", 0.5), ("1.5e-12", 1.5e-12)])
def test_si_number(word, value):
    assert model.si_number(word, "test") == pytest.approx(value)


def test_si_number_garbled():
    with pytest.raises(MeasError):
        model.si_number("2uu", "test")


def test_fit_only_with_garbled_tables_fails(tmp_path):
    for name in ("header.spice", "cells.spice"):
        shutil.copy(CASES / name, tmp_path)
    shutil.copy(CASES / "feedback_garbled.dat", tmp_path / "feedback.dat")
    result = post("model", str(tmp_path), "--fit-only")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "feedback.dat" in result.stderr


def test_no_folder_fails():
    result = post("model")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# ---------------------------------------------------------------- shared average

def test_average_known_answer_and_window():
    time = np.linspace(0, 1e-6, 101)
    # a ramp from 0 to 1 V averages 0.25 V over its first half, with ends between points
    assert average(time, time / 1e-6, 0.0, 0.5e-6) == pytest.approx(0.25)
    assert average(time, time / 1e-6, 0.105e-6, 0.205e-6) == pytest.approx(0.155)
    with pytest.raises(MeasError, match="outside"):
        average(time, time, 0.5e-6, 1.1e-6)
    with pytest.raises(MeasError, match="outside"):
        average(time, time, 0.5e-6, 0.4e-6)
