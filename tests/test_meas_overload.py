# ============================================================================
# test_meas_overload.py : overload recovery measurement
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import overload
from meas.common import MeasError
from test_meas_cli import post

CASES = ROOT / "tests" / "cases" / "meas"
TIME  = np.arange(0, 55001) * 0.1e-9
UP    = 0.5e-6
BACK  = 2.5e-6
EDGE  = 5e-9
FINAL = 0.54
RAIL  = 1.2


def edge(time, start, low, high, width=EDGE):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def programmed(time=TIME):
    return 12e-6 + edge(time, UP, 0, 38e-6) - edge(time, BACK, 0, 38e-6)


def recovering(tau, delay=0.0, start=RAIL, time=TIME):
    """Out at the rail through the overload, then back to FINAL delay after the step back."""
    moment = BACK + EDGE / 2 + delay
    after = FINAL + (start - FINAL) * np.exp(-np.clip(time - moment, 0, None) / tau)
    return np.select([time < UP, time < moment], [FINAL, start], after)


def expected(tau, delay=0.0, start=RAIL):
    return delay + tau * np.log(abs(start - FINAL) / (0.01 * FINAL))


def write_overload(folder, out, prog=None, time=TIME):
    prog = programmed(time) if prog is None else prog
    np.savetxt(folder / "overload.dat", np.column_stack([time, prog, out]), fmt="%.10e",
               header="time v(prog) v(out)", comments=" ")


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [100e-9, 200e-9])
def test_exponential_recovery(tmp_path, tau):
    write_overload(tmp_path, recovering(tau))
    figures = overload.figures(tmp_path)
    assert figures["recovery_us"] == pytest.approx(expected(tau) * 1e6, rel=2e-3)
    assert figures["out_peak_v"] == pytest.approx(RAIL)


def test_delay_off_the_rail(tmp_path):
    write_overload(tmp_path, recovering(100e-9, delay=300e-9))
    assert overload.figures(tmp_path)["recovery_us"] == \
        pytest.approx(expected(100e-9, delay=300e-9) * 1e6, rel=2e-3)


def test_recovery_from_below(tmp_path):
    write_overload(tmp_path, recovering(150e-9, start=0.2))
    assert overload.figures(tmp_path)["recovery_us"] == \
        pytest.approx(expected(150e-9, start=0.2) * 1e6, rel=2e-3)


def test_timed_from_the_step_back(tmp_path):
    # out recovers 100 ns after the step back, and not 2 us after the step up
    out = np.where(TIME < BACK + 100e-9, np.where(TIME < UP, FINAL, RAIL), FINAL)
    write_overload(tmp_path, out)
    assert overload.figures(tmp_path)["recovery_us"] == pytest.approx(0.1 - 0.0025, abs=2e-4)


def test_already_settled(tmp_path):
    write_overload(tmp_path, np.full_like(TIME, FINAL))
    assert overload.figures(tmp_path)["recovery_us"] == 0.0


# ----------------------------------------------------------------------------
# inputs that must fail
# ----------------------------------------------------------------------------

def test_no_step_fails(tmp_path):
    write_overload(tmp_path, recovering(100e-9), prog=np.full_like(TIME, 12e-6))
    with pytest.raises(MeasError, match="never steps"):
        overload.figures(tmp_path)


def test_no_step_back_fails(tmp_path):
    write_overload(tmp_path, recovering(100e-9), prog=12e-6 + edge(TIME, UP, 0, 38e-6))
    with pytest.raises(MeasError, match="never steps back"):
        overload.figures(tmp_path)


def test_unsettled_end_fails(tmp_path):
    out = recovering(100e-9) + np.where(TIME > 5.47e-6, 0.05, 0)
    write_overload(tmp_path, out)
    with pytest.raises(MeasError, match="last 50 ns"):
        overload.figures(tmp_path)


def test_short_record_fails(tmp_path):
    time = TIME[TIME <= BACK + 30e-9]
    write_overload(tmp_path, recovering(100e-9, time=time), prog=programmed(time), time=time)
    with pytest.raises(MeasError, match="less than 50 ns"):
        overload.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="overload.dat is missing"):
        overload.figures(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(MeasError, match="4 values, expected 3"):
        overload.figures(CASES / "garbled")


# ----------------------------------------------------------------------------
# as signoff runs it
# ----------------------------------------------------------------------------

def test_command_prints_figures(tmp_path):
    write_overload(tmp_path, recovering(100e-9))
    result = post("overload", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == \
        ["recovery_us", "out_peak_v"]
