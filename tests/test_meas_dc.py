# ============================================================================
# test_meas_dc.py : transimpedance error measurement
# ============================================================================
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import dc
from meas.common import MeasError

CASES = ROOT / "tests" / "cases" / "meas"
R = 20e3
R_HIGH = 80e3


def write_dc(folder, iin, out, copy, names=("iin", "v(out)", "v(copy)"), name="dc.dat"):
    columns = [iin, out, copy][:len(names)]
    np.savetxt(folder / name, np.column_stack(columns), fmt="%.8e",
               header=" ".join(names), comments=" ")


def write_high(folder, iin, out, copy):
    write_dc(folder, iin, out, copy, name="dc_high.dat")


# ----------------------------------------------------------------------------
# base gain
# ----------------------------------------------------------------------------

def test_ratio_of_slopes(tmp_path):
    iin = np.arange(1, 25) * 1e-6
    write_dc(tmp_path, iin, 0.3 + 1.002 * R * iin, 0.3 + R * iin)
    assert dc.figures(tmp_path)["zt_error_pct"] == pytest.approx(0.2, abs=1e-6)


def test_copy_steeper_gives_negative_error(tmp_path):
    iin = np.arange(1, 25) * 1e-6
    write_dc(tmp_path, iin, 0.3 + R * iin, 0.3 + 1.002 * R * iin)
    assert dc.figures(tmp_path)["zt_error_pct"] == pytest.approx(100 * (1 / 1.002 - 1), abs=1e-6)


def test_fit_ignores_points_outside_window(tmp_path):
    iin = np.arange(0, 31) * 1e-6
    out = 0.3 + 1.002 * R * np.clip(iin, 1e-6, 24e-6)
    out[0] = 0.0
    write_dc(tmp_path, iin, out, 0.3 + R * iin)
    assert dc.figures(tmp_path)["zt_error_pct"] == pytest.approx(0.2, abs=1e-6)


def test_offset_does_not_matter(tmp_path):
    iin = np.linspace(1e-6, 24e-6, 47)
    write_dc(tmp_path, iin, 0.55 + 1.002 * R * iin, 0.3 + R * iin)
    assert dc.figures(tmp_path)["zt_error_pct"] == pytest.approx(0.2, abs=1e-6)


def test_edges_reached_between_points(tmp_path):
    # No point lies within 1 % of 1 or 24 uA, but the sweep runs past both.
    iin = np.arange(0, 44) * 0.7e-6
    out = 0.3 + 1.002 * R * np.clip(iin, 1.4e-6, 23.8e-6)
    write_dc(tmp_path, iin, out, 0.3 + R * iin)
    assert dc.figures(tmp_path)["zt_error_pct"] == pytest.approx(0.2, abs=1e-6)


def test_ngspice_sample():
    assert dc.figures(CASES / "ngspice")["zt_error_pct"] == pytest.approx(0.2, abs=1e-4)


# ----------------------------------------------------------------------------
# second gain
# ----------------------------------------------------------------------------

def test_high_ratio_of_slopes(tmp_path):
    iin = np.arange(1, 25) * 0.25e-6
    write_high(tmp_path, iin, 0.3 + 0.997 * R_HIGH * iin, 0.3 + R_HIGH * iin)
    assert dc.figures(tmp_path)["zt_error_pct"] == pytest.approx(-0.3, abs=1e-6)


def test_high_copy_shallower_gives_positive_error(tmp_path):
    iin = np.arange(1, 25) * 0.25e-6
    write_high(tmp_path, iin, 0.3 + R_HIGH * iin, 0.3 + 0.997 * R_HIGH * iin)
    assert dc.figures(tmp_path)["zt_error_pct"] == pytest.approx(100 * (1 / 0.997 - 1), abs=1e-6)


def test_high_fit_uses_its_own_window(tmp_path):
    # Out overloads above 6 uA and sticks below 0.25 uA, and either would bend the fit.
    iin = np.arange(0, 41) * 0.25e-6
    out = 0.3 + 1.002 * R_HIGH * np.clip(iin, 0.25e-6, 6e-6)
    write_high(tmp_path, iin, out, 0.3 + R_HIGH * iin)
    assert dc.figures(tmp_path)["zt_error_pct"] == pytest.approx(0.2, abs=1e-6)


def test_high_edges_reached_between_points(tmp_path):
    iin = np.arange(0, 25) * 0.3e-6
    out = 0.3 + 1.002 * R_HIGH * np.clip(iin, 0.3e-6, 6e-6)
    write_high(tmp_path, iin, out, 0.3 + R_HIGH * iin)
    assert dc.figures(tmp_path)["zt_error_pct"] == pytest.approx(0.2, abs=1e-6)


def test_high_ngspice_sample():
    assert dc.figures(CASES / "ngspice" / "high_gain")["zt_error_pct"] == pytest.approx(-0.1, abs=1e-4)


# ----------------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, last", [(2, 24), (1, 20)])
def test_short_sweep_fails(tmp_path, first, last):
    iin = np.arange(first, last + 1) * 1e-6
    write_dc(tmp_path, iin, 0.3 + R * iin, 0.3 + R * iin)
    with pytest.raises(MeasError, match="dc.dat: the sweep does not cover 1 to 24 uA"):
        dc.figures(tmp_path)


@pytest.mark.parametrize("first, last", [(0.5, 6.25), (0, 5)])
def test_high_short_sweep_fails(tmp_path, first, last):
    iin = np.linspace(first, last, 21) * 1e-6
    write_high(tmp_path, iin, 0.3 + R_HIGH * iin, 0.3 + R_HIGH * iin)
    with pytest.raises(MeasError, match="dc_high.dat: the sweep does not cover 0.25 to 6 uA"):
        dc.figures(tmp_path)


def test_reversed_current_fails(tmp_path):
    iin = -np.arange(1, 25) * 1e-6
    write_dc(tmp_path, iin, 0.3 + R * iin, 0.3 + R * iin)
    with pytest.raises(MeasError, match="fewer than 3 points"):
        dc.figures(tmp_path)


@pytest.mark.parametrize("name, step", [("dc.dat", 1e-6), ("dc_high.dat", 0.25e-6)])
def test_flat_copy_fails(tmp_path, name, step):
    iin = np.arange(0, 26) * step
    write_dc(tmp_path, iin, 0.3 + R * iin, np.full_like(iin, 0.3), name=name)
    with pytest.raises(MeasError, match="zero slope"):
        dc.figures(tmp_path)


def test_sweep_scale_left_in_fails(tmp_path):
    iin = np.arange(1, 25) * 1e-6
    np.savetxt(tmp_path / "dc.dat", np.column_stack([iin, iin, R * iin, R * iin]),
               header="i-sweep i(vm) v(out) v(copy)", comments=" ")
    with pytest.raises(MeasError, match="4 columns"):
        dc.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match=r"dc.dat or dc_high.dat\) is missing"):
        dc.figures(tmp_path)


def test_both_gains_fail(tmp_path):
    iin = np.arange(0, 26) * 1e-6
    write_dc(tmp_path, iin, 0.3 + R * iin, 0.3 + R * iin)
    iin = np.arange(0, 26) * 0.25e-6
    write_high(tmp_path, iin, 0.3 + R_HIGH * iin, 0.3 + R_HIGH * iin)
    with pytest.raises(MeasError, match="both gains"):
        dc.figures(tmp_path)


@pytest.mark.parametrize("name", ["dc.dat", "dc_high.dat"])
def test_missing_column_fails(tmp_path, name):
    iin = np.arange(0, 26) * 1e-6
    write_dc(tmp_path, iin, 0.3 + R * iin, None, names=("iin", "v(out)"), name=name)
    with pytest.raises(MeasError, match=f"{name} has 2 columns"):
        dc.figures(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(MeasError, match="dc.dat:3: 'ngspice' is not a number"):
        dc.figures(CASES / "garbled")


def test_garbled_high_file_fails(tmp_path):
    shutil.copy(CASES / "garbled" / "dc.dat", tmp_path / "dc_high.dat")
    with pytest.raises(MeasError, match="dc_high.dat:3: 'ngspice' is not a number"):
        dc.figures(tmp_path)


@pytest.mark.parametrize("name", ["dc.dat", "dc_high.dat"])
def test_nan_fails(tmp_path, name):
    iin = np.arange(0, 26) * 1e-6
    out = 0.3 + R * iin
    out[5] = np.nan
    write_dc(tmp_path, iin, out, 0.3 + R * iin, name=name)
    with pytest.raises(MeasError, match="finite"):
        dc.figures(tmp_path)
