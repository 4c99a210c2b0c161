# ============================================================================
# test_meas_model_records.py : linearity figures and the record
# ============================================================================
import numpy as np
import pytest

from meas import model_records
from meas.common import MeasError

CURRENT = np.arange(0, 25.05e-6, 0.1e-6)


def table(out):
    return {"sweep": CURRENT, "input": CURRENT, "out": out}


def test_slope_error_known_answer():
    slope_error, departure = model_records.linearity(table(0.3 + CURRENT * 20e3 * 0.998), 20e3)
    assert slope_error == pytest.approx(-0.2, abs=1e-9)
    assert departure == pytest.approx(0, abs=1e-9)


def test_slope_error_sign_and_factor():
    slope_error, _ = model_records.linearity(table(0.3 + CURRENT * 40e3), 20e3)
    assert slope_error == pytest.approx(100)


def test_departure_known_answer():
    # 1 mV more at 25 uA only, against a 0.5 V full scale
    out = 0.3 + CURRENT * 20e3
    out[-1] += 1e-3
    _, departure = model_records.linearity(table(out), 20e3)
    assert departure == pytest.approx(0.2, rel=1e-6)


def test_short_sweep_fails():
    short = {"sweep": CURRENT[:100], "input": CURRENT[:100], "out": CURRENT[:100]}
    with pytest.raises(MeasError, match="0 to 25 uA"):
        model_records.linearity(short, 20e3)


def test_falling_sweep_fails():
    reversed_table = {"sweep": CURRENT, "input": CURRENT[::-1].copy(), "out": CURRENT}
    with pytest.raises(MeasError):
        model_records.linearity(reversed_table, 20e3)


def test_card_without_rf_fails(tmp_path):
    card = tmp_path / "card.inc"
    card.write_text(".model lectia_fit lectia_va (\n+ cf = 1.5e-12\n+ )\n")
    with pytest.raises(MeasError, match="rf"):
        model_records.model_rf(card)
    card.write_text(".model lectia_fit lectia_va (\n+ rf       = 20000.2\n+ )\n")
    assert model_records.model_rf(card) == pytest.approx(20000.2)


def test_record_names_each_failure():
    rows = {"good": {"slope_error_pct": -0.1, "inl_pct": 0.0, "duty_average_ua": 4.0},
            "bad": {"slope_error_pct": -0.4, "inl_pct": 0.0, "duty_average_ua": 15.0},
            "broken": "ngspice failed"}
    text = model_records.record(rows, 2)
    assert "fail: slope_error_pct, duty_average_ua" in text
    assert "run failed: ngspice failed" in text
    assert "2 of 3 corners failed." in text
