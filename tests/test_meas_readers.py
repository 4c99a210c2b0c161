# ============================================================================
# test_meas_readers.py : wrdata table and ASCII raw readers
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.common import MeasError
from meas.readers import node_name, read_raw, read_table

SAMPLES = ROOT / "tests" / "cases" / "meas" / "ngspice"


# ----------------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------------

def test_wrdata_sample():
    table = read_table(SAMPLES, "wake_low.dat", ("time", "pd", "out", "ready", "vdd"))
    assert list(table) == ["time", "pd", "out", "ready", "vdd"]
    assert table["time"][0] == 0.0
    assert table["vdd"] == pytest.approx(np.full_like(table["time"], 1.2))


def test_columns_by_position():
    table = read_table(SAMPLES, "dc.dat", ("iin", "out", "copy"))
    assert table["iin"][1] == pytest.approx(1e-6)
    assert table["out"][1] == pytest.approx(0.30004 + 0.02)
    assert table["copy"][1] == pytest.approx(0.32)


def test_seven_column_sample():
    table = read_table(SAMPLES, "gain.dat", ("time", "pd", "gain", "out", "ready", "vdd", "iin"))
    assert table["gain"][0] == pytest.approx(1.2)
    assert table["iin"][0] == pytest.approx(5e-6)
    assert table["iin"][-1] == pytest.approx(7e-6)
    assert table["time"][-1] == pytest.approx(4.5e-6)


def test_header_required(tmp_path):
    (tmp_path / "a.dat").write_text(" 1.0 2.0\n 2.0 3.0\n")
    with pytest.raises(MeasError, match="vector names"):
        read_table(tmp_path, "a.dat", ("x", "y"))


def test_short_row_fails(tmp_path):
    (tmp_path / "a.dat").write_text(" x y\n 1.0 2.0\n 2.0\n")
    with pytest.raises(MeasError, match="a.dat:3"):
        read_table(tmp_path, "a.dat", ("x", "y"))


def test_empty_file_fails(tmp_path):
    (tmp_path / "a.dat").write_text("")
    with pytest.raises(MeasError, match="empty"):
        read_table(tmp_path, "a.dat", ("x", "y"))


def test_infinite_value_fails(tmp_path):
    (tmp_path / "a.dat").write_text(" x y\n 1.0 inf\n")
    with pytest.raises(MeasError, match="finite"):
        read_table(tmp_path, "a.dat", ("x", "y"))


# ----------------------------------------------------------------------------
# ASCII raw files
# ----------------------------------------------------------------------------

def test_transient_raw_sample():
    plot = read_raw(SAMPLES / "pd_nodes.raw")[0]
    assert plot.name == "Transient Analysis"
    assert plot.names[:2] == ["time", "v(vdd)"]
    assert plot.types[-1] == "current"
    assert plot.values.shape == (59, 9)
    assert plot.values[-1, 1] == pytest.approx(1.2)


def test_complex_raw_sample():
    plot = read_raw(SAMPLES / "loop_nodes.raw")[0]
    assert plot.names == ["frequency", "v(xb1.x)", "v(xb1.y)"]
    assert np.iscomplexobj(plot.values)
    assert plot.values[0, 0] == pytest.approx(100)


def test_several_plots(tmp_path):
    text = (SAMPLES / "loop_nodes.raw").read_text() + (SAMPLES / "pd_nodes.raw").read_text()
    (tmp_path / "both.raw").write_text(text)
    plots = read_raw(tmp_path / "both.raw")
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]


@pytest.mark.parametrize("name", ["v(xdut.x1.n)", "xdut.x1.n", "V(XDUT.X1.N)", " XDUT.x1.N "])
def test_node_names(name):
    assert node_name(name) == "xdut.x1.n"
