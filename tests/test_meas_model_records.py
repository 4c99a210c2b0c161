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


def test_second_gain_known_answer():
    current = np.arange(0, 6.2501e-6, 0.025e-6)
    out = 0.3 + current * 80e3 * 1.002
    out[-1] += 0.5e-3
    slope_error, departure = model_records.linearity({"input": current, "out": out}, 80e3,
                                                     6.25e-6, (0.25e-6, 6e-6))
    assert slope_error == pytest.approx(0.2, abs=1e-6)
    # 0.5 mV against the second gain's 0.5 V full scale
    assert departure == pytest.approx(0.1, rel=1e-2)
    # the base gain's resistor, a factor of 4 off
    assert model_records.linearity({"input": current, "out": out}, 20e3, 6.25e-6,
                                   (0.25e-6, 6e-6))[0] == pytest.approx(300.8, rel=1e-3)


def test_second_gain_sweep_short_fails():
    current = np.arange(0, 3e-6, 0.025e-6)
    with pytest.raises(MeasError, match="6.25 uA"):
        model_records.linearity({"input": current, "out": current}, 80e3, 6.25e-6, (0.25e-6, 6e-6))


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
    card.write_text(".model lectia_fit lectia_va (\n+ rf       = 20000.2\n+ rf_high  = 80001\n+ )\n")
    assert model_records.model_rf(card) == pytest.approx(20000.2)
    assert model_records.model_rf(card, "rf_high") == pytest.approx(80001)
    card.write_text(".model lectia_fit lectia_va (\n+ rf       = 20000.2\n+ )\n")
    with pytest.raises(MeasError, match="rf_high"):
        model_records.model_rf(card, "rf_high")


def test_record_names_each_failure():
    good = {"slope_error_pct": -0.1, "inl_pct": 0.0, "slope_error_high_gain_pct": 0.1,
            "inl_high_gain_pct": 0.0, "duty_average_ua": 4.0}
    rows = {"good": good,
            "bad": dict(good, slope_error_pct=-0.4, duty_average_ua=15.0),
            "second": dict(good, slope_error_high_gain_pct=0.4, inl_high_gain_pct=0.06),
            "broken": "ngspice failed"}
    text = model_records.record(rows, 3)
    assert "fail: slope_error_pct, duty_average_ua" in text
    assert "fail: slope_error_high_gain_pct, inl_high_gain_pct" in text
    assert "3 of 4 corners failed." in text
    assert "run failed: ngspice failed" in text


def test_record_names_the_cards_run(tmp_path):
    card = tmp_path / "typ.inc"
    card.write_text("* from build/run (signoff run) on commit abc1234\n.model x y ()\n")
    bare = tmp_path / "bare.inc"
    bare.write_text("* lectia model parameters\n")
    assert model_records.provenance(card) == "build/run (signoff run) on commit abc1234"
    assert model_records.provenance(bare) is None
    good = {"slope_error_pct": -0.1, "inl_pct": 0.0, "slope_error_high_gain_pct": 0.1,
            "inl_high_gain_pct": 0.0, "duty_average_ua": 4.0}
    text = model_records.record({"typ": good}, 0, [model_records.provenance(card)])
    assert "The cards were fitted in build/run (signoff run) on commit abc1234." in text
    text = model_records.record({"typ": good}, 0, [None])
    assert "Some cards name no run or commit." in text
