# ============================================================================
# test_meas_wake.py : wake settling and ready timing measurement
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import wake
from meas.common import MeasError

CASES = ROOT / "tests" / "cases" / "meas"
VDD = 1.2
TIME = np.arange(0, 3001) * 1e-9
RELEASE = 1.001e-6


def ramp(time, start, low, high, edge=2e-9):
    return low + (high - low) * np.clip((time - start) / edge, 0, 1)


def exponential(tau, time=TIME):
    return np.where(time < RELEASE, 0.3, 0.8 - 0.5 * np.exp(-(time - RELEASE) / tau))


def write_wake(folder, name, out, ready_at=1.5e-6, pd=None, ready=None, time=TIME):
    pd = ramp(time, 1e-6, VDD, 0) if pd is None else pd
    ready = ramp(time, ready_at, 0, VDD) if ready is None else ready
    vdd = np.full_like(time, VDD)
    np.savetxt(folder / name, np.column_stack([time, pd, out, ready, vdd]), fmt="%.10e",
               header="time v(pd) v(out) v(ready) v(vdd)", comments=" ")


def settle_time(tau):
    return tau * np.log(0.5 / 0.008)


def test_exponential_settle_and_ready(tmp_path):
    write_wake(tmp_path, "wake_low.dat", exponential(100e-9), ready_at=1.5e-6)
    write_wake(tmp_path, "wake_top.dat", exponential(100e-9), ready_at=1.5e-6)
    figures = wake.figures(tmp_path)
    assert figures["settle_us"] == pytest.approx(settle_time(100e-9) * 1e6, rel=2e-3)
    assert figures["ready_us"] == pytest.approx(0.5, abs=1e-4)
    assert figures["ready_margin_us"] == pytest.approx(0.5 - settle_time(100e-9) * 1e6, abs=1e-3)


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_of_two_files(tmp_path, order):
    # slow output with early ready against fast output with late ready
    cases = [(exponential(150e-9), 1.45e-6), (exponential(100e-9), 1.6e-6)]
    if order == "second":
        cases.reverse()
    write_wake(tmp_path, "wake_low.dat", cases[0][0], ready_at=cases[0][1])
    write_wake(tmp_path, "wake_top.dat", cases[1][0], ready_at=cases[1][1])
    figures = wake.figures(tmp_path)
    slow, fast = settle_time(150e-9) * 1e6, settle_time(100e-9) * 1e6
    assert figures["settle_us"] == pytest.approx(slow, rel=2e-3)
    assert figures["ready_us"] == pytest.approx(0.6, abs=1e-4)
    assert figures["ready_margin_us"] == pytest.approx(min(0.45 - slow, 0.6 - fast), abs=1e-3)
    assert figures["ready_margin_us"] < 0


def test_ringing_from_above(tmp_path):
    # underdamped response whose last exit from the band is through the upper edge
    time = np.arange(0, 30001) * 0.1e-9
    after = np.clip(time - RELEASE, 0, None)
    error = -0.5 * np.exp(-after / 130e-9) * np.cos(2 * np.pi * after / 200e-9)
    out = np.where(time < RELEASE, 0.3, 0.8 + error)
    write_wake(tmp_path, "wake_low.dat", out, time=time)
    write_wake(tmp_path, "wake_top.dat", out, time=time)

    dense = np.linspace(RELEASE, 3e-6, 2000001)
    dense_after = dense - RELEASE
    dense_error = -0.5 * np.exp(-dense_after / 130e-9) * np.cos(2 * np.pi * dense_after / 200e-9)
    last = dense[np.flatnonzero(np.abs(dense_error) > 0.008)[-1]]
    assert dense_error[np.flatnonzero(np.abs(dense_error) > 0.008)[-1]] > 0
    assert wake.figures(tmp_path)["settle_us"] == pytest.approx((last - RELEASE) * 1e6, abs=2e-4)


def test_settled_from_release(tmp_path):
    out = np.full_like(TIME, 0.8)
    write_wake(tmp_path, "wake_low.dat", out)
    write_wake(tmp_path, "wake_top.dat", out)
    figures = wake.figures(tmp_path)
    assert figures["settle_us"] == 0.0
    assert figures["ready_margin_us"] == pytest.approx(0.5, abs=1e-4)


def test_last_release_counts(tmp_path):
    # pd pulses once before the release, and ready falls with the second sleep
    pd = VDD - ramp(TIME, 0.1e-6, 0, VDD) + ramp(TIME, 0.3e-6, 0, VDD) - ramp(TIME, 1e-6, 0, VDD)
    ready = ramp(TIME, 0.2e-6, 0, VDD) - ramp(TIME, 0.3e-6, 0, VDD) + ramp(TIME, 1.5e-6, 0, VDD)
    write_wake(tmp_path, "wake_low.dat", exponential(100e-9), pd=pd, ready=ready)
    write_wake(tmp_path, "wake_top.dat", exponential(100e-9))
    figures = wake.figures(tmp_path)
    assert figures["ready_us"] == pytest.approx(0.5, abs=1e-4)
    assert figures["settle_us"] == pytest.approx(settle_time(100e-9) * 1e6, rel=2e-3)


def test_ngspice_sample():
    figures = wake.figures(CASES / "ngspice")
    slow = settle_time(150e-9) * 1e6
    assert figures["settle_us"] == pytest.approx(slow, rel=5e-3)
    assert figures["ready_us"] == pytest.approx(0.6995, abs=1e-3)
    assert figures["ready_margin_us"] == pytest.approx(0.6995 - slow, abs=5e-3)


def test_no_release_fails(tmp_path):
    write_wake(tmp_path, "wake_low.dat", exponential(100e-9), pd=np.zeros_like(TIME))
    write_wake(tmp_path, "wake_top.dat", exponential(100e-9))
    with pytest.raises(MeasError, match="pd never falls"):
        wake.figures(tmp_path)


def test_ready_before_release_only_fails(tmp_path):
    write_wake(tmp_path, "wake_low.dat", exponential(100e-9), ready_at=0.5e-6)
    write_wake(tmp_path, "wake_top.dat", exponential(100e-9))
    with pytest.raises(MeasError, match="never rises"):
        wake.figures(tmp_path)


def test_ready_falling_again_fails(tmp_path):
    ready = ramp(TIME, 1.5e-6, 0, VDD) - ramp(TIME, 2e-6, 0, VDD)
    write_wake(tmp_path, "wake_low.dat", exponential(100e-9))
    write_wake(tmp_path, "wake_top.dat", exponential(100e-9), ready=ready)
    with pytest.raises(MeasError, match="falls again"):
        wake.figures(tmp_path)


def test_unsettled_end_fails(tmp_path):
    out = exponential(100e-9) + np.where(TIME > 2.96e-6, 0.05, 0)
    write_wake(tmp_path, "wake_low.dat", exponential(100e-9))
    write_wake(tmp_path, "wake_top.dat", out)
    with pytest.raises(MeasError, match="last 50 ns"):
        wake.figures(tmp_path)


@pytest.mark.parametrize("missing", ["wake_low.dat", "wake_top.dat"])
def test_missing_file_fails(tmp_path, missing):
    write_wake(tmp_path, "wake_low.dat", exponential(100e-9))
    write_wake(tmp_path, "wake_top.dat", exponential(100e-9))
    (tmp_path / missing).unlink()
    with pytest.raises(MeasError, match=f"{missing} is missing"):
        wake.figures(tmp_path)


def test_old_file_names_are_not_read(tmp_path):
    write_wake(tmp_path, "wake_1ua.dat", exponential(100e-9))
    write_wake(tmp_path, "wake_24ua.dat", exponential(100e-9))
    with pytest.raises(MeasError, match="wake_low.dat is missing"):
        wake.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    write_wake(tmp_path, "wake_low.dat", exponential(100e-9))
    np.savetxt(tmp_path / "wake_top.dat", np.column_stack([TIME, TIME, TIME, TIME]),
               header="time v(pd) v(out) v(ready)", comments=" ")
    with pytest.raises(MeasError, match="4 columns"):
        wake.figures(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(MeasError, match="wake_top.dat has no data rows"):
        wake.figures(CASES / "garbled")
