# ============================================================================
# test_datasheet_tables.py : spreads and generated blocks of the datasheet
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_tables as tables                        # noqa: E402
from meas.common import MeasError                        # noqa: E402


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    items = [("typ_1p20V_27C", 2.0), ("slow_1p08V_125C", 1.0), ("fast_1p32V_125C", 3.0)][::order]
    least, typical, greatest, corners = tables.spread(dict(items))
    assert (least, typical, greatest) == (1.0, 2.0, 3.0)
    assert len(corners) == 3


def test_spread_of_samples_and_sigma():
    values = {"typ_1p20V_27C, sigma of 30 samples": 2.0, "slow_1p08V_m40C, sigma of 30 samples": 2.5}
    assert tables.spread(values)[:3] == (2.0, 2.0, 2.5)
    assert tables.spread({"fast_1p32V_125C": 1.4})[:3] == (None, 1.4, None)


def test_spread_without_a_corner_fails():
    with pytest.raises(MeasError):
        tables.spread({"nokit_corner": 1.0})


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasError, match="values.csv"):
        tables.read_values(tmp_path)


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nbandwidth,typ_1p20V_27C,fast,MHz,x\n")
    with pytest.raises(MeasError, match="not a number"):
        tables.read_values(tmp_path)


def test_fill_replaces_only_its_blocks():
    text = "intro\n.. generated: one\nold\n.. end generated: one\nkept\n"
    assert tables.fill(text, {"one": "new\n"}) == "intro\n.. generated: one\n\nnew\n\n.. end generated: one\nkept\n"
    with pytest.raises(MeasError, match="no place"):
        tables.fill(text, {"one": "new\n", "two": "x\n"})
    with pytest.raises(MeasError, match="unknown"):
        tables.fill(text, {})
