# ============================================================================
# test_meas_ramp.py : supply ramp and pd pulse measurement
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import ramp
from meas.common import MeasError
from test_meas_cli import post

CASES   = ROOT / "tests" / "cases" / "meas"
VDD     = 1.2
FINAL   = 0.55
TIME    = np.arange(0, 12601) * 1e-9
FIRST   = 10.701e-6
PULSE   = 11.201e-6
SECOND  = 11.301e-6
TAU     = 100e-9


def edge(time, start, low, high, width=2e-9):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def bump(time, centre, height, width=0.2e-6):
    return height * np.clip(1 - np.abs(time - centre) / width, 0, None)


def supply(time=TIME):
    return VDD * np.clip(time / 10e-6, 0, 1)


def power_down(time=TIME, pulse=True):
    pd = np.where(time < 10e-6, supply(time), VDD) - edge(time, FIRST - 1e-9, 0, VDD)
    if pulse:
        pd += edge(time, PULSE - 1e-9, 0, VDD) - edge(time, SECOND - 1e-9, 0, VDD)
    return pd


def output(time=TIME, hold=20e-9):
    """Out settling after each release and discharged by the pulse."""
    first = np.where(time >= FIRST, FINAL * (1 - np.exp(-(time - FIRST) / TAU)), 0.0)
    at_pulse = FINAL * (1 - np.exp(-(PULSE - FIRST) / TAU))
    held = at_pulse * np.exp(-np.clip(time - PULSE, 0, None) / hold)
    start = at_pulse * np.exp(-(SECOND - PULSE) / hold)
    second = FINAL - (FINAL - start) * np.exp(-np.clip(time - SECOND, 0, None) / TAU)
    return np.select([time < PULSE, time < SECOND], [first, held], second)


def write_ramp(folder, out=None, ready=None, pd=None, ready_at=SECOND + 1.065e-6, vdd=None,
               time=TIME):
    out = output(time) if out is None else out
    ready = edge(time, ready_at - 1e-9, 0, VDD) if ready is None else ready
    pd = power_down(time) if pd is None else pd
    vdd = supply(time) if vdd is None else vdd
    np.savetxt(folder / "ramp.dat", np.column_stack([time, pd, out, ready, vdd]), fmt="%.10e",
               header="time v(pd) v(out) v(ready) v(vdd)", comments=" ")


def second_settle():
    start = output(np.array([SECOND]))[0]
    return TAU * np.log((FINAL - start) / (0.01 * FINAL))


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_clean_restart(tmp_path):
    write_ramp(tmp_path)
    figures = ramp.figures(tmp_path)
    assert figures["ready_ramp_max_pct"] == 0.0
    assert figures["ready_high_vdd_v"] == 0.0
    assert figures["out_ramp_max_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["ready_pulse_max_pct"] == 0.0
    held = FINAL * (1 - np.exp(-0.5e-6 / TAU)) * np.exp(-5)
    assert figures["out_pulse_end_mv"] == pytest.approx(held * 1000, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(second_settle() * 1e6, rel=2e-3)
    assert figures["ready_us"] == pytest.approx(1.065, abs=1e-4)
    assert figures["ready_margin_us"] == pytest.approx(1.065 - second_settle() * 1e6, abs=1e-3)


def test_ramp_levels_against_final_supply(tmp_path):
    # ready follows 60 % of vdd until vdd reaches 0.3 V, and out lifts by 30 mV at 5 us
    vdd = supply()
    ready = np.where(vdd < 0.3, 0.6 * vdd, 0.0) + edge(TIME, SECOND + 1.065e-6, 0, VDD)
    out = output() + bump(TIME, 5e-6, 0.03)
    write_ramp(tmp_path, out=out, ready=ready)
    figures = ramp.figures(tmp_path)
    assert figures["ready_ramp_max_pct"] == pytest.approx(100 * 0.6 * 0.29988 / VDD, rel=2e-3)
    assert figures["ready_high_vdd_v"] == pytest.approx(0.29988, abs=1e-6)
    assert figures["out_ramp_max_mv"] == pytest.approx(30, rel=1e-3)
    assert figures["ready_pulse_max_pct"] == 0.0


def test_negative_out_counts_by_size(tmp_path):
    write_ramp(tmp_path, out=output() - bump(TIME, 4e-6, 0.02))
    assert ramp.figures(tmp_path)["out_ramp_max_mv"] == pytest.approx(20, rel=1e-3)


@pytest.mark.parametrize("order", ["larger first", "larger second"])
def test_largest_of_two_bumps(tmp_path, order):
    sleep, pulse = [0.09, 0.03], [0.06, 0.012]
    if order == "larger second":
        sleep.reverse()
        pulse.reverse()
    ready = (bump(TIME, 6e-6, sleep[0]) + bump(TIME, 8e-6, sleep[1])
             + bump(TIME, 11.0e-6, pulse[0], 20e-9) + bump(TIME, 11.25e-6, pulse[1], 20e-9)
             + edge(TIME, SECOND + 1.065e-6, 0, VDD))
    write_ramp(tmp_path, ready=ready)
    figures = ramp.figures(tmp_path)
    assert figures["ready_ramp_max_pct"] == pytest.approx(7.5, rel=1e-3)
    assert figures["ready_pulse_max_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["ready_high_vdd_v"] == 0.0


def test_count_not_restarted(tmp_path):
    # a pulse that fails to reset leaves ready 1.065 us after the first release
    write_ramp(tmp_path, ready_at=FIRST + 1.065e-6)
    figures = ramp.figures(tmp_path)
    assert figures["ready_us"] == pytest.approx(1.065 - 0.6, abs=1e-4)
    assert figures["ready_pulse_max_pct"] == 0.0


def test_ready_in_the_pulse(tmp_path):
    ready = edge(TIME, FIRST + 0.2e-6, 0, VDD) - edge(TIME, PULSE, 0, VDD) \
        + edge(TIME, SECOND + 1.065e-6, 0, VDD)
    write_ramp(tmp_path, ready=ready)
    figures = ramp.figures(tmp_path)
    assert figures["ready_pulse_max_pct"] == pytest.approx(100, rel=1e-6)
    assert figures["ready_ramp_max_pct"] == 0.0


def test_out_left_up_by_the_pulse(tmp_path):
    write_ramp(tmp_path, out=output(hold=200e-9))
    held = FINAL * (1 - np.exp(-0.5e-6 / TAU)) * np.exp(-0.5)
    assert ramp.figures(tmp_path)["out_pulse_end_mv"] == pytest.approx(held * 1000, rel=1e-3)


# ----------------------------------------------------------------------------
# inputs that must fail
# ----------------------------------------------------------------------------

def test_no_pulse_fails(tmp_path):
    write_ramp(tmp_path, pd=power_down(pulse=False))
    with pytest.raises(MeasError, match="1 times, expected 2"):
        ramp.figures(tmp_path)


def test_pulse_after_second_release_fails(tmp_path):
    pd = power_down() + edge(TIME, 12e-6, 0, VDD)
    write_ramp(tmp_path, pd=pd)
    with pytest.raises(MeasError, match="exactly once"):
        ramp.figures(tmp_path)


def test_ready_never_rising_fails(tmp_path):
    write_ramp(tmp_path, ready=np.zeros_like(TIME))
    with pytest.raises(MeasError, match="never rises"):
        ramp.figures(tmp_path)


def test_dead_supply_fails(tmp_path):
    write_ramp(tmp_path, vdd=np.zeros_like(TIME))
    with pytest.raises(MeasError, match="vdd ends at"):
        ramp.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="ramp.dat is missing"):
        ramp.figures(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(MeasError, match="not a number"):
        ramp.figures(CASES / "garbled")


# ----------------------------------------------------------------------------
# as signoff runs it
# ----------------------------------------------------------------------------

def test_command_prints_every_figure(tmp_path):
    write_ramp(tmp_path)
    result = post("ramp", str(tmp_path))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["ready_ramp_max_pct", "ready_high_vdd_v", "out_ramp_max_mv",
                     "ready_pulse_max_pct", "out_pulse_end_mv", "settle_us", "ready_us",
                     "ready_margin_us"]
