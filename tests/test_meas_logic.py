# ============================================================================
# test_meas_logic.py : sequencer self-check and reset test
# ============================================================================
import shutil
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import records
from meas import logic
from meas.common import MeasError
from test_meas_cli import post

PLAN = logic.plan(50e6, 1e-6, 0)
FIRST, FOURTH = PLAN.releases[0], PLAN.releases[-1]
FIRST_SLEEP = PLAN.sleeps[0]
VDD = records.VDD


def checks(**options):
    failures = logic.check_record("case", records.record(**options))
    return Counter(failure.check for failure in failures)


def write_runs(folder, spoiled=None, **options):
    for item in logic.plans():
        changes = options if item.name == spoiled else {}
        records.write(folder / item.name / logic.TABLE, records.record(item=item, **changes))


# ----------------------------------------------------------------------------
# known answer and each check made to fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("item", logic.plans(), ids=lambda item: item.name)
def test_known_answer_passes_at_every_run(item):
    assert checks(item=item) == {}


FAULTS = {
    "ready_at_edge_50":     ({"edge": 50},                      {"early": 2, "count": 3}),
    "ready_at_edge_53":     ({"edge": 53},                      {"count": 3}),
    "ready_at_edge_55":     ({"edge": 55},                      {"count": 3}),
    "slow_clock":           ({"item": logic.plan(1 / 23e-9, 1e-6, 0)}, {"late": 2}),
    "ready_behind_edge":    ({"rise_delay": 4e-9},              {"count": 3}),
    "ready_behind_pd":      ({"fall_delay": 4e-9},              {"fall": 2}),
    "out_slow":             ({"tau": 400e-9},                   {"settle": 3}),
    "count_kept_by_pulse":  ({"restart": False},                {"early": 1, "count": 1}),
    "ready_by_time":        ({"timer": True},                   {"stop": 1, "count": 1}),
    "ready_glitch":         ({"extra": [(FIRST + 1.3e-6, 0.0), (FIRST + 1.31e-6, VDD)]},
                             {"hold": 1}),
    "ready_in_sleep":       ({"extra": [(FIRST_SLEEP + 0.1e-6, VDD),
                                        (FIRST_SLEEP + 0.11e-6, 0.0)]},
                             {"sleep": 1}),
    "ready_inverted":       ({"invert": True},                  {"sleep": 3, "fall": 1, "early": 4}),
}


@pytest.mark.parametrize("name", FAULTS)
def test_fault_is_caught(name):
    options, expected = FAULTS[name]
    assert checks(**options) == Counter(expected)


def test_every_check_has_a_failing_case():
    caught = set()
    for options, expected in FAULTS.values():
        caught |= set(expected)
    assert caught == set(logic.CHECKS)


# the half of each failing case passes
@pytest.mark.parametrize("options", [
    {"item": logic.plan(1 / 22e-9, 1e-6, 0)},
    {"rise_delay": 1e-9},
    {"fall_delay": 1e-9},
    {"tau": 200e-9},
], ids=["clock_22ns", "ready_1ns_behind_edge", "ready_1ns_behind_pd", "out_tau_200ns"])
def test_margin_inside_bound_passes(options):
    assert checks(**options) == {}


# ----------------------------------------------------------------------------
# one failure at either end
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("index, release", [(0, FIRST), (3, FOURTH)])
def test_failure_belongs_to_its_release(index, release):
    failures = logic.check_record("case", records.record(edge={index: 53}))
    assert [failure.check for failure in failures] == ["count"]
    assert f"release at {release * 1e6:.4f} us" in failures[0].message


@pytest.mark.parametrize("spoiled", [logic.plans()[0].name, logic.plans()[-1].name])
def test_failures_counted_in_first_or_last_run(tmp_path, spoiled):
    write_runs(tmp_path, spoiled, edge=53)
    result = post("logic", "--tables", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 3\n"
    assert all(line.startswith(spoiled) for line in result.stderr.splitlines())


def test_known_runs_give_no_failures(tmp_path):
    write_runs(tmp_path)
    result = post("logic", "--tables", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\n"


# ----------------------------------------------------------------------------
# missing and garbled tables
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / logic.plans()[-1].name / logic.TABLE).unlink()
    result = post("logic", "--tables", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr


@pytest.mark.parametrize("garbled", sorted(path.name for path in (CASES / "garbled").iterdir()))
def test_garbled_table_fails(tmp_path, garbled):
    write_runs(tmp_path)
    shutil.copy(CASES / "garbled" / garbled, tmp_path / logic.plans()[0].name / logic.TABLE)
    result = post("logic", "--tables", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "meas.logic:" in result.stderr


def test_short_run_fails(tmp_path):
    write_runs(tmp_path)
    columns = records.record()
    cut = columns["time"] < 0.6 * PLAN.end
    short = {name: values[cut] for name, values in columns.items()}
    records.write(tmp_path / PLAN.name / logic.TABLE, short)
    result = post("logic", "--tables", str(tmp_path))
    assert result.returncode != 0
    assert "the record ends" in result.stderr


def test_other_stimulus_fails(tmp_path):
    write_runs(tmp_path)
    records.write(tmp_path / PLAN.name / logic.TABLE, records.record(item=logic.plans()[1]))
    result = post("logic", "--tables", str(tmp_path))
    assert result.returncode != 0
    assert "not as planned" in result.stderr


def test_record_awake_from_start_fails():
    columns = records.record()
    columns["pd"] = VDD - columns["pd"]
    with pytest.raises(MeasError, match="begin in sleep"):
        logic.check_record("case", columns)


def test_record_without_release_fails():
    columns = records.record()
    columns["pd"] = columns["vdd"].copy()
    with pytest.raises(MeasError, match="never falls"):
        logic.check_record("case", columns)


# ----------------------------------------------------------------------------
# run folder
# ----------------------------------------------------------------------------

def test_run_folder_names_no_root_variable(tmp_path):
    work = logic.prepare(tmp_path, PLAN)
    for path in work.iterdir():
        assert "$ROOT" not in path.read_text(), path.name
    assert str(logic.COSIM) in (work / "lectia_seq_cosim.sp").read_text()
    assert ".include lectia_seq_cosim.sp" in (work / logic.DECK.name).read_text()


def test_missing_cosim_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "COSIM", tmp_path / "lectia_seq.vvp")
    with pytest.raises(MeasError, match="missing"):
        logic.check_builds()


def test_wrong_cosim_image_fails(tmp_path, monkeypatch):
    logic.reset_test(tmp_path)
    monkeypatch.setattr(logic, "COSIM", tmp_path / "reset" / "lectia_seq_reset_tb.vvp")
    with pytest.raises(MeasError, match="top module"):
        logic.check_builds()


# ----------------------------------------------------------------------------
# reset test
# ----------------------------------------------------------------------------

def test_reset_count_read():
    assert logic.reset_count("reset_unknowns = 7\nreset_test_end\n", 0) == 7


@pytest.mark.parametrize("text, status, message", [
    ("reset_unknowns = 0\n", 0, "did not reach its end"),
    ("reset_unknowns = 0\nreset_test_end\n", 1, "status 1"),
    ("reset_unknowns = x\nreset_test_end\n", 0, "printed 0"),
    ("reset_unknowns = 0\nreset_unknowns = 0\nreset_test_end\n", 0, "printed 2"),
    ("", 0, "did not reach its end"),
])
def test_reset_output_garbled_fails(text, status, message):
    with pytest.raises(MeasError, match=message):
        logic.reset_count(text, status)


def test_reset_test_passes_on_rtl(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_counts_unreset_ready(tmp_path, monkeypatch):
    # ready reset only on the gated clock, which stands still in sleep
    text = logic.RTL.read_text()
    head, ready_block = text.rsplit("always_ff @(posedge gated_clock or posedge pd)", 1)
    assert "ready <=" in ready_block
    broken = tmp_path / "lectia_seq.sv"
    broken.write_text(head + "always_ff @(posedge gated_clock)" + ready_block)
    monkeypatch.setattr(logic, "RTL", broken)
    assert logic.reset_test(tmp_path) > 0


def test_unfinished_reset_test_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RESET_BENCH", CASES / "unfinished_tb.sv")
    with pytest.raises(MeasError, match="did not reach its end"):
        logic.reset_test(tmp_path)


def test_reset_test_without_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RESET_BENCH", tmp_path / "absent_tb.sv")
    with pytest.raises(MeasError, match="iverilog failed"):
        logic.reset_test(tmp_path)
