# ============================================================================
# test_meas_duty.py : burst-duty currents against known answers
# ============================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import duty, model
from meas.common import MeasError
from tests.test_meas_cli import post
from tests.test_meas_model import write

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "duty"
OSDI = ROOT / "build" / "model" / "lectia.osdi"

FIGURES = ["average_ua", "burst_ua", "analog_sleep_ua", "analog_active_ua", "logic_sleep_ua",
           "logic_active_ua", "isleep_ua", "iactive_ua"]


# ---------------------------------------------------------------- tables

def steps(time, levels):
    """A current that takes each (start, value) from its start on."""
    current = np.zeros_like(time)
    for start, value in levels:
        current[time >= start] = value
    return current


def burst_table(timing, sleep, lead, spike, active, stop):
    """Supply through one burst with the deck's timing: the sleep current, a step from just after
    the sleep window to release that the window must miss, a spike for 300 ns after release that
    the active window must miss, then the active current."""
    time = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    release, end = timing["t_release"], timing["t_release"] + timing["t_burst"]
    pd = np.where((time > release) & (time < end), 0.0, 1.2)
    supply = steps(time, [(0, sleep), (release - timing["t_lead"] - 98e-9, lead),
                          (release, spike), (release + 300e-9, active), (end, sleep)])
    return {"time": time, "pd": pd, "supply": supply}


def analog_table(timing):
    # 12 uA of input current awake, which the output sources and the figure leaves out
    table = burst_table(timing, 1.5e-6, 40e-6, 500e-6, 312e-6, 2.0e-6)
    release, end = timing["t_release"], timing["t_release"] + timing["t_burst"]
    table["input"] = np.where((table["time"] > release) & (table["time"] < end), 12e-6, 0.0)
    table["out"] = np.zeros_like(table["time"])
    table["ready"] = np.zeros_like(table["time"])
    return table


def logic_table(timing):
    stop = timing["t_release"] + timing["t_burst"] + timing["t_tail"] + 20e-9
    return burst_table(timing, 0.4e-6, 3e-6, 5e-6, 2.5e-6, stop)


def write_tables(folder, timings):
    analog, logic = analog_table(timings[0]), logic_table(timings[1])
    write(folder / "wake.dat", {name: analog[name] for name in ("time", "pd", "out", "ready", "supply", "input")})
    write(folder / "logic.dat", {name: logic[name] for name in ("time", "pd", "supply")})


# ---------------------------------------------------------------- parts

def test_parts_known_answer():
    timings = model.deck_timings()
    parts = model.supply_parts(analog_table(timings[0]), logic_table(timings[1]), timings)
    assert parts["analog_sleep"] == pytest.approx(1.5e-6, rel=1e-3)
    assert parts["analog_active"] == pytest.approx(300e-6, rel=1e-3)
    assert parts["logic_sleep"] == pytest.approx(0.4e-6, rel=1e-3)
    assert parts["logic_active"] == pytest.approx(2.5e-6, rel=1e-3)
    assert parts["isleep"] == pytest.approx(1.9e-6, rel=1e-3)
    assert parts["iactive"] == pytest.approx(302.5e-6, rel=1e-3)


def test_logic_table_takes_no_input():
    timing = model.deck_timings()[1]
    assert model.supply_currents(logic_table(timing), timing)[1] == pytest.approx(2.5e-6, rel=1e-3)


def test_reference_charge_known_answer():
    timings = model.deck_timings()
    analog, logic = analog_table(timings[0]), logic_table(timings[1])
    # each: 300 ns of spike, 500 ns active and 300 ns of sleep after pd rises
    expected = (300e-9 * 500e-6 + 500e-9 * 312e-6 + 300e-9 * 1.5e-6
                + 300e-9 * 5e-6 + 500e-9 * 2.5e-6 + 300e-9 * 0.4e-6)
    assert model.reference_charge(analog, logic, timings) == pytest.approx(expected, rel=2e-3)


def test_card_holds_the_summed_currents_alone():
    parts = {"analog_sleep": 1.5e-6, "logic_sleep": 0.4e-6, "isleep": 1.9e-6,
             "analog_active": 300e-6, "logic_active": 2.5e-6, "iactive": 302.5e-6}
    assert duty.card(parts) == {"isleep": 1.9e-6, "iactive": 302.5e-6}


# ---------------------------------------------------------------- decks

def test_decks_share_the_burst_and_the_clock_phase():
    wake, logic = model.deck_timings()
    assert logic["t_burst"] == wake["t_burst"] and logic["t_tail"] == wake["t_tail"]
    periods = (wake["t_release"] - logic["t_release"]) / 20e-9
    assert periods == pytest.approx(round(periods))
    # the logic's sleep window opens a clock period after the start at the earliest
    assert logic["t_release"] - logic["t_lead"] - 140e-9 >= 20e-9 - 1e-15


def test_stop_known_answer():
    wake, logic = model.deck_timings()
    assert float(model.stop_time(wake, tail=True)["stop"]) == pytest.approx(1.902e-6)
    assert float(model.stop_time(wake, tail=False)["stop"]) == pytest.approx(1.582e-6)
    assert float(model.stop_time(logic, tail=False)["stop"]) == pytest.approx(0.942e-6)


def test_decks_with_another_burst_fail(monkeypatch):
    monkeypatch.setattr(model, "LOGIC_DECK", str(CASES / "logic_long_burst.sp"))
    with pytest.raises(MeasError, match="differ in t_burst"):
        model.deck_timings()


def test_logic_deck_takes_its_stop():
    text = model.compose(model.LOGIC_DECK, "lectia", [], model.ROUTED, {"stop": "1.12e-06"})
    assert "tran 0.2n 1.12e-06 0 1n" in text
    assert "{" + "stop}" not in text and "{" + "sequencer}" not in text
    assert f".include {model.ROUTED}" in text


# ---------------------------------------------------------------- tables that fail

@pytest.mark.parametrize("name, message", [("logic_garbled.dat", "not a number"),
                                           ("logic_columns.dat", "columns"),
                                           ("absent.dat", "missing")])
def test_bad_logic_tables_fail(name, message):
    with pytest.raises(MeasError, match=message):
        model.read_logic(CASES, name)


def test_pd_that_never_falls_fails():
    timing = model.deck_timings()[1]
    table = logic_table(timing)
    table["pd"] = np.full_like(table["time"], 1.2)
    with pytest.raises(MeasError, match="pd does not"):
        model.supply_currents(table, timing)


def test_logic_cut_before_the_window_ends_fails():
    timing = model.deck_timings()[1]
    table = logic_table(timing)
    kept = table["time"] < timing["t_release"] + timing["t_burst"] - 100e-9
    with pytest.raises(MeasError, match="outside the record"):
        model.supply_currents({name: values[kept] for name, values in table.items()}, timing)


# ---------------------------------------------------------------- model runs

@pytest.fixture
def spice_init(tmp_path, monkeypatch):
    """ngspice's start-up file with the model loaded, as signoff gives it."""
    assert OSDI.is_file(), f"{OSDI} is missing (make model)"
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    run = tmp_path / "run"
    run.mkdir()
    for name in ("header.spice", "cells.spice"):
        shutil.copy(CASES / name, run)
    return run


def test_duty_run_known_answer(spice_init):
    # 10 us awake in 1 ms, each drawing iactive and the 25 uA that the output sources
    includes = [str(spice_init / "header.spice"), str(spice_init / "cells.spice")]
    figures = model.duty_run(spice_init, includes, {"isleep": 1.9e-6, "iactive": 302.5e-6}, "test")
    assert figures["average_ua"] == pytest.approx(1.9 + (302.5 + 25 - 1.9) * 0.01, rel=1e-2)
    assert figures["burst_ua"] == pytest.approx((10 * (302.5 + 25) + 0.5 * 1.9) / 10.5, rel=1e-2)


def test_command_from_tables_known_answer(spice_init):
    write_tables(spice_init, model.deck_timings())
    result = post("duty", str(spice_init), "--tables-only")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == FIGURES
    values = {name: float(value) for name, value in figures.items()}
    assert values["analog_active_ua"] == pytest.approx(300, rel=1e-3)
    assert values["logic_sleep_ua"] == pytest.approx(0.4, rel=1e-3)
    assert values["iactive_ua"] == pytest.approx(302.5, rel=1e-3)
    assert values["average_ua"] == pytest.approx(1.9 + (302.5 + 25 - 1.9) * 0.01, rel=1e-2)


def test_command_with_a_garbled_table_fails(spice_init):
    write_tables(spice_init, model.deck_timings())
    shutil.copy(CASES / "logic_garbled.dat", spice_init / "logic.dat")
    result = post("duty", str(spice_init), "--tables-only")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "meas.duty:" in result.stderr and "logic.dat" in result.stderr


def test_command_without_the_header_fails(spice_init):
    write_tables(spice_init, model.deck_timings())
    (spice_init / "header.spice").unlink()
    result = post("duty", str(spice_init), "--tables-only")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_HEADER" in result.stderr


def test_deck_that_prints_no_figure_fails(spice_init, monkeypatch):
    monkeypatch.setattr(model, "DUTY_DECK", str(CASES / "duty_silent.sp"))
    includes = [str(spice_init / "header.spice"), str(spice_init / "cells.spice")]
    with pytest.raises(MeasError, match="does not print burst_ua"):
        model.duty_run(spice_init, includes, {"isleep": 1e-6, "iactive": 3e-4}, "test")


def test_deck_with_an_error_fails(spice_init, monkeypatch):
    monkeypatch.setattr(model, "DUTY_DECK", str(CASES / "duty_broken.sp"))
    includes = [str(spice_init / "header.spice"), str(spice_init / "cells.spice")]
    with pytest.raises(MeasError, match="ngspice failed"):
        model.duty_run(spice_init, includes, {"isleep": 1e-6, "iactive": 3e-4}, "test")


def test_run_past_its_limit_fails(spice_init, monkeypatch):
    monkeypatch.setattr(model, "RUN_LIMIT", 0.01)
    includes = [str(spice_init / "header.spice"), str(spice_init / "cells.spice")]
    with pytest.raises(MeasError, match="ran longer than"):
        model.duty_run(spice_init, includes, {"isleep": 1e-6, "iactive": 3e-4}, "test")


def test_no_folder_fails():
    result = post("duty")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
