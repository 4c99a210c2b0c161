# ============================================================================
# test_plot_tracking.py : reading signoff sim's printed figures for the plot
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plot_tracking  # noqa: E402

OUTPUT = """\
dc typ_1p20V_27C temp=-40.0: out_25ua_v=0.79536, rz_ratio=1.0826, zt_error_pct=-0.0738
dc typ_1p20V_27C temp=125.0: out_25ua_v=0.80916, rz_ratio=0.9624, zt_error_pct=-0.1263
loop typ_1p20V_27C temp=125.0: pm_deg=64.5, crossover_mhz=11.2
row rz_tracking, met on the schematic: 1.08265 (at least 0.9, at most 1.1)
"""


def test_values_by_corner_and_temperature():
    values = plot_tracking.parse(OUTPUT, "dc", "rz_ratio")
    assert values == {("typ_1p20V_27C", -40.0): 1.0826, ("typ_1p20V_27C", 125.0): 0.9624}


def test_other_bench_is_left_alone():
    assert plot_tracking.parse(OUTPUT, "loop", "pm_deg") == {("typ_1p20V_27C", 125.0): 64.5}


def test_missing_figure_fails():
    with pytest.raises(plot_tracking.PlotError, match="no pm_deg"):
        plot_tracking.parse(OUTPUT, "dc", "pm_deg")


def test_garbled_number_fails():
    with pytest.raises(plot_tracking.PlotError, match="not a number"):
        plot_tracking.parse("dc tt temp=27.0: rz_ratio=1.0x3", "dc", "rz_ratio")
