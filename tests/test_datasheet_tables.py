# ============================================================================
# test_datasheet_tables.py : spreads and generated blocks of the datasheet
# ============================================================================
import csv
import re
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_tables as tables                        # noqa: E402
import plot_datasheet as plots                           # noqa: E402
from meas.common import MeasError                        # noqa: E402

TYP  = "typ_1p20V_27C"
HIGH = {"gain_high": 1.0}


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
    assert tables.spread({"fast_1p32V_125C sample 7": 61.0, "fast_1p32V_125C sample 8": 62.5})[:3] == \
        (61.0, None, 62.5)


def test_spread_without_a_corner_fails():
    with pytest.raises(MeasError):
        tables.spread({"nokit_corner": 1.0})


def test_place_reads_conditions():
    assert tables.place("typ_1p20V_27C gain_high=1") == (TYP, HIGH)
    assert tables.place("typ_1p20V_27C gain_high=1.0, sigma of 30 samples") == (TYP, HIGH)
    assert tables.place("fast_1p32V_125C sample 12") == ("fast_1p32V_125C", {})
    with pytest.raises(MeasError, match="not a number"):
        tables.place("typ_1p20V_27C gain_high=high")
    with pytest.raises(MeasError, match="conditions"):
        tables.place("typ_1p20V_27C gain_high")


# ----------------------------------------------------------------------------
# second gain: the row's own runs only
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_a_row_with_conditions(order):
    items = [("typ_1p20V_27C gain_high=1", 5.85), ("slow_1p08V_125C gain_high=1", 4.52),
             ("fast_1p32V_125C gain_high=1", 7.98)][::order]
    assert tables.spread(dict(items), HIGH)[:3] == (4.52, 5.85, 7.98)


def test_base_runs_never_serve_a_row_with_conditions():
    with pytest.raises(MeasError, match="mixes conditions"):
        tables.spread({"typ_1p20V_27C gain_high=1": 5.85, "slow_1p08V_125C": 4.98}, HIGH)
    with pytest.raises(MeasError, match="mixes conditions"):
        tables.spread({"typ_1p20V_27C": 6.25, "slow_1p08V_125C gain_high=1": 4.52})
    with pytest.raises(MeasError, match="mixes conditions"):
        tables.spread({"typ_1p20V_27C gain_high=0": 6.25})


def test_spread_needs_every_corner_of_the_row():
    values = {"typ_1p20V_27C gain_high=1": 5.85, "slow_1p08V_125C gain_high=1": 4.52}
    with pytest.raises(MeasError, match="no figure at slow_1p08V_m40C"):
        tables.spread(values, HIGH, tables.CORNERS)
    with pytest.raises(MeasError, match="outside its corners"):
        tables.spread(values, HIGH, (TYP,))


# ----------------------------------------------------------------------------
# a whole run, made up
# ----------------------------------------------------------------------------

def config_rows():
    rows = []
    for path in (ROOT / "signoff" / "lectia.limits.toml", ROOT / "signoff" / "lectia.toml"):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def places(row):
    """Where signoff puts a row's figures: corner, conditions, samples."""
    conditions = "".join(f" {name}={value}" for name, value in row.get("at", {}).items())
    found = []
    for corner in row.get("corners", tables.CORNERS):
        if row.get("samples") and row.get("statistic", "worst") == "worst":
            found += [f"{corner}{conditions} sample {k}" for k in range(1, 4)]
        elif row.get("samples"):
            found.append(f"{corner}{conditions}, {row['statistic']} of {row['samples']} samples")
        else:
            found.append(f"{corner}{conditions}")
    return found


# bandwidth_high_gain at each corner: typical in the middle, least at slow_1p08V_125C
BANDWIDTH_HIGH = {TYP: 5.85, "slow_1p08V_m40C": 5.07, "slow_1p08V_125C": 4.52,
                  "fast_1p32V_125C": 7.98, "fast_1p32V_m40C": 7.56}

# change k at each corner: settle, ready, lead
CHANGES = {corner: [(0.3 + 0.01 * index + 0.1 * k, 1.1 + 0.01 * k, 20.0 + index + 5 * k) for k in range(3)]
           for index, corner in enumerate(tables.CORNERS)}


BLOCKS = ("lectia_ota", "lectia_feedback", "lectia_gainsw")
EXTRACTED = "* The cells of the bench\n" + "".join(
    f"* {block}, extracted by Magic\n.subckt {block} vdd vss\n.ends {block}\n" for block in BLOCKS)
SCHEMATIC = "* The cells of the bench\n" + "".join(
    f"* {block}\n.subckt {block} vdd vss\n.ends {block}\n" for block in BLOCKS)


def write_values(run, rows, change=None):
    """values.csv as signoff writes it, and a cell file in each run's folder."""
    (run / "spec").mkdir(parents=True, exist_ok=True)
    with open(run / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for index, row in enumerate(rows):
            for k, where in enumerate(places(row)):
                value = 1.0 + index + 0.1 * k
                if row["name"] == "bandwidth_high_gain":
                    value = BANDWIDTH_HIGH[tables.corner_of(where)]
                if change:
                    where, value = change(row["name"], where, value)
                writer.writerow([row["name"], where, value, row.get("unit", ""), "schematic"])
                run_where = where.split(",")[0] + " sample 1" if ", " in where else where
                folder = run / "spec" / row["figure"].split(".")[0] / re.sub(r"[^\w.+-]", "_", run_where)
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "cells.spice").write_text(EXTRACTED)


def gain_record(path):
    """gain.dat of the gain bench: release at 0.7 us, the pin low at 1.9, high at 2.9, low at 4.3 us."""
    time = np.arange(0, 5.3e-6, 5e-9)
    pd = np.where(time < 0.7e-6, 1.2, 0.0)
    gain = np.where((time < 1.9e-6) | ((time > 2.9e-6) & (time < 4.3e-6)), 1.2, 0.0)
    prog = np.where(time < 3.85e-6, 5e-6, 12e-6)
    out = 0.3 + prog * np.where(gain > 0.6, 80e3, 20e3)
    ready = np.where(time > 1.8e-6, 1.2, 0.0)
    columns = np.column_stack([time, pd, gain, out, ready, np.full_like(time, 1.2), prog])
    with open(path, "w") as handle:
        handle.write("time v(pd) v(gain) v(out) v(ready) v(vdd) prog\n")
        np.savetxt(handle, columns, fmt="%.10e")


@pytest.fixture(scope="module")
def whole_run(tmp_path_factory):
    run = tmp_path_factory.mktemp("run") / "lectia"
    write_values(run, config_rows())
    names = [figure for figure, _, _ in tables.MODEL + tables.AGREEMENT + tables.SUPPLY]
    for index, corner in enumerate(tables.CORNERS):
        model = run / "spec" / "model" / corner
        model.mkdir(parents=True, exist_ok=True)
        (model / "command.log").write_text("".join(f"{name} = {index + 1.5}\n" for name in names))
        gain = run / "spec" / "gain" / corner
        gain.mkdir(parents=True, exist_ok=True)
        (gain / "post.log").write_text("".join(
            f"change{k}_settle_us = {settle}\nchange{k}_ready_us = {ready}\nchange{k}_lead_ns = {lead}\n"
            for k, (settle, ready, lead) in enumerate(CHANGES[corner], 1)))
    gain_record(run / "spec" / "gain" / TYP / "gain.dat")
    return run


@pytest.fixture
def run(whole_run, tmp_path):
    copy = tmp_path / "lectia"
    shutil.copytree(whole_run, copy)
    return copy


def line_of(table, parameter):
    found = [line for line in table.splitlines() if line.startswith(parameter + "  ")]
    assert len(found) == 1, table
    return found[0].split("  ")


def cells(line):
    return [cell.strip() for cell in line if cell.strip()]


def test_second_gain_table_known_answer(whole_run):
    generated = tables.tables(whole_run)["second_gain"]
    assert cells(line_of(generated, "-3 dB bandwidth, 1 pF line, 2 pF load")) == \
        ["-3 dB bandwidth, 1 pF line, 2 pF load", "4.52", "5.85", "7.98", "MHz", "at least 4",
         "extracted signal path"]
    assert cells(line_of(generated, "ready after a change of gain"))[-1] == \
        "extracted signal path, routed sequencer in transistors"
    assert cells(line_of(generated, "Model's -3 dB bandwidth against the transistors'"))[-1] == \
        "model against extracted signal path"
    assert cells(line_of(generated, "Supply current in sleep"))[-2:] == \
        ["extracted signal path, routed sequencer in transistors", "fast_1p32V_125C"]
    assert cells(line_of(generated, "Input noise current at 100 kHz (.noise estimate)"))[-1] == TYP


def test_self_test_table_known_answer(whole_run):
    generated = tables.tables(whole_run)["self_test"]
    step = cells(line_of(generated, "Step error, 80 kOhm, 1.25 uA in"))
    assert step[4:7] == ["%", "-3 to 3", "extracted signal path"]
    # the made-up run gives each row's corners 0.1 apart, the typical corner first
    assert float(step[2]) == float(step[1])
    assert float(step[3]) - float(step[1]) == pytest.approx(0.4)
    sigma = cells(line_of(generated, "Step error, sigma of 30 samples, 20 kOhm"))
    assert sigma[-1] == f"{TYP}, slow_1p08V_m40C"
    assert cells(line_of(generated, "ready after a change of test, 80 kOhm"))[-1] == \
        "extracted signal path, sequencer's RTL under d_cosim"
    assert cells(line_of(generated, "Supply current in sleep, test pin high"))[-2:] == \
        ["extracted signal path, routed sequencer in transistors", "fast_1p32V_125C"]


@pytest.mark.parametrize("order", [1, -1])
def test_second_gain_picks_in_both_orders(tmp_path, order):
    rows = config_rows()[::order]
    write_values(tmp_path, rows, change=lambda name, where, value: (
        where, {TYP: 2.0, "slow_1p08V_m40C": 3.0, "slow_1p08V_125C": 1.0}.get(tables.corner_of(where), 2.5)
        if name == "transimpedance_error_high_gain" else value))
    values, units = tables.read_values(tmp_path)
    generated = tables.sourced(tmp_path, values, units, tables.read_rows(), tables.SECOND_GAIN)
    assert cells(line_of(generated, "DC transimpedance error, 0.25 to 6 uA, against R80"))[1:5] == \
        ["1.000", "2.000", "3.000", "%"]


def test_base_table_takes_the_base_runs(whole_run):
    # the base row and the second gain's row name the same figure with different values
    generated = tables.tables(whole_run)
    base = cells(line_of(generated["electrical"], "-3 dB bandwidth, 1 pF line, 2 pF load"))
    high = cells(line_of(generated["second_gain"], "-3 dB bandwidth, 1 pF line, 2 pF load"))
    assert base[1:4] != high[1:4]
    assert "5.85" not in base


def test_source_from_the_cell_files(run):
    values, units = tables.read_values(run)
    for corner in tables.CORNERS:
        (run / "spec" / "ac" / f"{corner}_gain_high_1" / "cells.spice").write_text(SCHEMATIC)
    generated = tables.sourced(run, values, units, tables.read_rows(), tables.SECOND_GAIN)
    assert cells(line_of(generated, "Peaking"))[-1] == "schematic signal path"
    assert cells(line_of(generated, "Systematic output offset"))[-1] == "extracted signal path"

    (run / "spec" / "ac" / f"{TYP}_gain_high_1" / "cells.spice").write_text(EXTRACTED)
    with pytest.raises(MeasError, match="extracted in some runs"):
        tables.sourced(run, values, units, tables.read_rows(), tables.SECOND_GAIN)
    (run / "spec" / "ac" / f"{TYP}_gain_high_1" / "cells.spice").unlink()
    with pytest.raises(MeasError, match="netlists are unknown"):
        tables.sourced(run, values, units, tables.read_rows(), tables.SECOND_GAIN)


def test_gain_change_known_answer(whole_run):
    generated = tables.gain_change(whole_run)
    body = [cells(line.split("  ")) for line in generated.splitlines()[3:-1]]
    assert len(body) == 3 * len(tables.CORNERS)
    assert body[0] == ["1: to 20 kOhm at 5 uA", TYP, "0.300", "1.100", "0.800", "20.0"]
    assert body[len(tables.CORNERS)][0] == "2: to 80 kOhm at 5 uA"
    assert body[-1] == ["3: to 20 kOhm at 12 uA", "fast_1p32V_m40C", "0.540", "1.120", "0.580", "34.0"]


# ----------------------------------------------------------------------------
# runs that must fail
# ----------------------------------------------------------------------------

def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasError, match="values.csv"):
        tables.read_values(tmp_path)


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nbandwidth,typ_1p20V_27C,fast,MHz,x\n")
    with pytest.raises(MeasError, match="not a number"):
        tables.read_values(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                  "bandwidth,typ_1p20V_27C,6.2,MHz,configured\n"
                                                  "bandwidth,typ_1p20V_27C,6.3,MHz,configured\n")
    with pytest.raises(MeasError, match="twice"):
        tables.read_values(tmp_path)


@pytest.mark.parametrize("row", ["bandwidth_high_gain", "gain_change_ready_lead", "bandwidth"])
def test_missing_figure_fails(tmp_path, row):
    write_values(tmp_path, [spec for spec in config_rows() if spec["name"] != row])
    with pytest.raises(MeasError, match=f"no figure of {row}"):
        tables.tables(tmp_path)


def test_missing_corner_fails(run):
    write_values(run, config_rows(), change=lambda name, where, value: (
        where.replace("fast_1p32V_m40C", "nokit_corner") if name == "wake_settle_high_gain" else where, value))
    with pytest.raises(MeasError, match="wake_settle_high_gain: a row has no figure at fast_1p32V_m40C"):
        tables.tables(run)


@pytest.mark.parametrize("row, where", [
    ("transimpedance_error", "slow_1p08V_125C gain_high=1"),
    ("transimpedance_error_high_gain", "slow_1p08V_125C"),
    ("function_high_gain", "slow_1p08V_125C gain_high=0"),
])
def test_run_that_mixes_gains_fails(run, row, where):
    write_values(run, config_rows(), change=lambda name, place, value: (
        where if name == row and place.startswith("slow_1p08V_125C") else place, value))
    with pytest.raises(MeasError, match=f"{row}: .*mixes conditions"):
        tables.tables(run)


def at_second_gain(where):
    corner = tables.corner_of(where)
    return f"{corner} gain_high=1.0{where[len(corner):]}"


def test_run_of_every_bench_at_the_second_gain_fails(run):
    # signoff sim --at gain_high=1 puts every row, the base gain's too, at the second gain
    write_values(run, config_rows(), change=lambda name, where, value: (
        where if "gain_high" in where else at_second_gain(where), value))
    with pytest.raises(MeasError, match="transimpedance_error: .*mixes conditions"):
        tables.tables(run)


@pytest.mark.parametrize("lost", ["gain.dat", "post.log"])
def test_missing_gain_run_fails(run, lost):
    corner = TYP if lost == "gain.dat" else "slow_1p08V_125C"
    (run / "spec" / "gain" / corner / lost).unlink()
    with pytest.raises(MeasError, match="is missing"):
        tables.tables(run)


def test_gain_change_on_the_schematic_signal_path_fails(run):
    (run / "spec" / "gain" / "slow_1p08V_m40C" / "cells.spice").write_text(SCHEMATIC)
    with pytest.raises(MeasError, match="extracted in some runs"):
        tables.gain_change(run)
    for corner in tables.CORNERS:
        (run / "spec" / "gain" / corner / "cells.spice").write_text(SCHEMATIC)
    with pytest.raises(MeasError, match="did not take the signal path extracted"):
        tables.gain_change(run)


def test_gain_log_short_of_a_change_fails(run):
    log = run / "spec" / "gain" / "fast_1p32V_125C" / "post.log"
    full = log.read_text()
    log.write_text("".join(line for line in full.splitlines(True) if not line.startswith("change3_lead")))
    with pytest.raises(MeasError, match="does not print change3_lead_ns"):
        tables.gain_change(run)
    log.write_text(full + "change4_settle_us = 0.2\n")
    with pytest.raises(MeasError, match="more changes"):
        tables.gain_change(run)


def test_garbled_gain_record_fails(run):
    path = run / "spec" / "gain" / TYP / "gain.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match="not a number"):
        tables.gain_change(run)


# ----------------------------------------------------------------------------
# the datasheet itself
# ----------------------------------------------------------------------------

def test_fill_replaces_only_its_blocks():
    text = "intro\n.. generated: one\nold\n.. end generated: one\nkept\n"
    assert tables.fill(text, {"one": "new\n"}) == "intro\n.. generated: one\n\nnew\n\n.. end generated: one\nkept\n"
    with pytest.raises(MeasError, match="no place"):
        tables.fill(text, {"one": "new\n", "two": "x\n"})
    with pytest.raises(MeasError, match="unknown"):
        tables.fill(text, {})


def test_datasheet_has_a_place_for_every_table(whole_run, tmp_path):
    copy = tmp_path / "datasheet.rst"
    shutil.copy(ROOT / "doc" / "datasheet.rst", copy)
    assert tables.main([str(whole_run), str(copy)]) == 0
    text = copy.read_text()
    assert "ready low before the output leaves 1 %" in text
    assert "3: to 20 kOhm at 12 uA" in text


def test_command_fails_on_a_missing_run(tmp_path):
    copy = tmp_path / "datasheet.rst"
    shutil.copy(ROOT / "doc" / "datasheet.rst", copy)
    before = copy.read_text()
    assert tables.main([str(tmp_path / "nothing"), str(copy)]) == 1
    assert copy.read_text() == before


# ----------------------------------------------------------------------------
# plots of the second gain
# ----------------------------------------------------------------------------

def plot_run(run):
    for folder, scale in ((f"{TYP}", 20e3), (f"{TYP}_gain_high_1", 80e3)):
        place = run / "spec" / "ac" / folder
        frequency = np.logspace(3, 9, 50)
        for level in ("low", "mid", "top"):
            zt = scale / np.sqrt(1 + (frequency / 6e6) ** 2)
            np.savetxt(place / f"ac_{level}.dat", np.column_stack([frequency, zt]), header="frequency zt",
                       comments="", fmt="%.8e")


def test_plots_of_the_second_gain(run, tmp_path):
    plot_run(run)
    plots.gains(run, tmp_path / "zt_gains.png")
    plots.gain_change(run, tmp_path / "gain_change.png")
    assert (tmp_path / "zt_gains.png").stat().st_size > 1000
    assert (tmp_path / "gain_change.png").stat().st_size > 1000


def test_plot_names_its_source(run):
    plot_run(run)
    assert plots.core(run / "spec" / "ac" / TYP) == "extracted signal path"
    (run / "spec" / "ac" / TYP / "cells.spice").write_text(SCHEMATIC)
    assert plots.core(run / "spec" / "ac" / TYP) == "schematic signal path"
    (run / "spec" / "ac" / TYP / "cells.spice").unlink()
    with pytest.raises(MeasError, match="netlists are unknown"):
        plots.core(run / "spec" / "ac" / TYP)


def test_plot_without_the_second_gain_run_fails(run, tmp_path):
    plot_run(run)
    shutil.rmtree(run / "spec" / "ac" / f"{TYP}_gain_high_1")
    with pytest.raises(MeasError, match="gain_high_1 is missing"):
        plots.gains(run, tmp_path / "zt_gains.png")
    assert not (tmp_path / "zt_gains.png").exists()


def test_plot_names_its_run(run):
    assert plots.run_name(run) == "signoff sim, lectia"
    (run / "report.json").write_text('{"name": "lectia", "verdict": "PASS", "figures": {}}')
    assert plots.run_name(run) == "signoff run lectia, PASS, lectia"
    (run / "report.json").write_text('{"name": "lectia"')
    with pytest.raises(MeasError, match="not a signoff report"):
        plots.run_name(run)
