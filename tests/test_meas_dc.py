# ============================================================================
# test_meas_dc.py : transimpedance error measurement
# ============================================================================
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


def write_dc(folder, iin, out, copy, names=("iin", "v(out)", "v(copy)")):
    columns = [iin, out, copy][:len(names)]
    np.savetxt(folder / "dc.dat", np.column_stack(columns), fmt="%.8e",
               header=" ".join(names), comments=" ")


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


def test_ngspice_sample():
    assert dc.figures(CASES / "ngspice")["zt_error_pct"] == pytest.approx(0.2, abs=1e-4)


def test_short_sweep_fails(tmp_path):
    iin = np.arange(1, 11) * 1e-6
    write_dc(tmp_path, iin, 0.3 + R * iin, 0.3 + R * iin)
    with pytest.raises(MeasError, match="cover"):
        dc.figures(tmp_path)


def test_reversed_current_fails(tmp_path):
    iin = -np.arange(1, 25) * 1e-6
    write_dc(tmp_path, iin, 0.3 + R * iin, 0.3 + R * iin)
    with pytest.raises(MeasError):
        dc.figures(tmp_path)


def test_sweep_scale_left_in_fails(tmp_path):
    iin = np.arange(1, 25) * 1e-6
    np.savetxt(tmp_path / "dc.dat", np.column_stack([iin, iin, R * iin, R * iin]),
               header="i-sweep i(vm) v(out) v(copy)", comments=" ")
    with pytest.raises(MeasError, match="4 columns"):
        dc.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        dc.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    iin = np.arange(1, 25) * 1e-6
    write_dc(tmp_path, iin, 0.3 + R * iin, None, names=("iin", "v(out)"))
    with pytest.raises(MeasError, match="2 columns"):
        dc.figures(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(MeasError, match="not a number"):
        dc.figures(CASES / "garbled")


def test_nan_fails(tmp_path):
    iin = np.arange(1, 25) * 1e-6
    out = 0.3 + R * iin
    out[5] = np.nan
    write_dc(tmp_path, iin, out, 0.3 + R * iin)
    with pytest.raises(MeasError, match="finite"):
        dc.figures(tmp_path)
