# ============================================================================
# test_meas_logic.py : sequencer self-check and reset test
# ============================================================================
import dataclasses
import shutil
import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import records
from meas import logic
from meas.common import MeasError
from test_meas_cli import post

PLAN = logic.plans()[0]
FIRST, SECOND, FOURTH = PLAN.releases[0], PLAN.releases[1], PLAN.releases[-1]
FIRST_SLEEP = PLAN.sleeps[0]
UP = PLAN.gains[0][0]
TEST_UP = PLAN.tests[0][0]
VDD = records.VDD


def checks(**options):
    failures = logic.check_record("case", records.record(**options))
    return Counter(failure.check for failure in failures)


def write_runs(folder, spoiled=None, **options):
    for item in logic.plans():
        changes = options if item.name == spoiled else {}
        records.write(folder / item.name / logic.TABLE, records.record(item=item, **changes))


# ----------------------------------------------------------------------------
# counts from the RTL
# ----------------------------------------------------------------------------

def test_counts_follow_the_rtl():
    assert logic.RELEASE_EDGE == 54
    assert logic.GAIN_EDGES == 40


@pytest.mark.parametrize("text", [
    "localparam int unsigned WAKE_EDGES = 52;\n",
    "localparam int unsigned GAIN_EDGES = 40;\nlocalparam int unsigned GAIN_EDGES = 44;\n",
    "localparam int unsigned GAIN_EDGES = forty;\n",
    "",
])
def test_rtl_without_one_gain_count_fails(text):
    with pytest.raises(MeasError, match="GAIN_EDGES"):
        logic.rtl_count("GAIN_EDGES", text)


# ----------------------------------------------------------------------------
# known answer and each check made to fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("item", logic.plans(), ids=lambda item: item.name)
def test_known_answer_passes_at_every_run(item):
    assert checks(item=item) == {}


# Each plan has four releases (the third cut short by a pd pulse, the fourth with the clock
# stopped). The first has gain changes up and down, a pulse of the gain pin that holds a clk
# edge, the test current switched on and off, a gain change under it, and changes of both pins
# at once and a period apart, so ready rises eight times after a change. The second has a gain
# change taken back during its count and a test change in the same count, which restart it.
FAULTS = {
    "ready_at_edge_50":     ({"edge": 50},                      {"early": 2, "count": 3}),
    "ready_at_edge_53":     ({"edge": 53},                      {"count": 3}),
    "ready_at_edge_55":     ({"edge": 55},                      {"count": 3}),
    "slow_clock":           ({"item": logic.plan(1 / 23e-9, 1e-6, 0)}, {"late": 2}),
    "ready_behind_edge":    ({"rise_delay": 4e-9},              {"count": 12}),
    "ready_behind_pd":      ({"fall_delay": 4e-9},              {"fall": 2}),
    "out_slow":             ({"tau": 300e-9},                   {"settle": 6}),
    "count_kept_by_pulse":  ({"restart": False},                {"early": 1, "count": 1}),
    "ready_by_time":        ({"timer": True},                   {"stop": 1, "count": 1}),
    "ready_glitch":         ({"extra": [(FIRST + 1.25e-6, 0.0), (FIRST + 1.26e-6, VDD)]},
                             {"hold": 1}),
    "ready_in_sleep":       ({"extra": [(FIRST_SLEEP + 0.1e-6, VDD),
                                        (FIRST_SLEEP + 0.11e-6, 0.0)]},
                             {"sleep": 1}),
    "ready_inverted":       ({"invert": True},                  {"sleep": 3, "fall": 1, "early": 4}),

    # gain path
    "gain_ready_early":     ({"extra": [(UP + 0.4e-6, VDD)]},   {"early": 1, "count": 1}),
    "gain_edge_39":         ({"gain_edge": logic.GAIN_EDGES - 1}, {"count": 9}),
    "gain_edge_41":         ({"gain_edge": logic.GAIN_EDGES + 1}, {"count": 9}),
    "gain_edge_doubled":    ({"gain_edge": 2 * logic.GAIN_EDGES}, {"count": 9, "late": 8}),
    "select_on_clear":      ({"select_on_clear": True},         {"lead": 6}),
    "select_before_clear":  ({"clear_late": True},              {"lead": 12, "hold": 7, "settle": 9}),
    "pin_ignored":          ({"ignore_pin": True},              {"select": 4}),
    "select_kept_in_sleep": ({"keep_in_sleep": True},           {"sleep": 2, "select": 2}),
    "g20_behind_g80":       ({"g20_delay": 5e-9},               {"sleep": 2, "select": 3}),
    "select_glitch":        ({"extra_select": [(FIRST + 0.6e-6, 1), (FIRST + 0.62e-6, 0)]},
                             {"select": 2}),

    # test path
    "test_ready_early":     ({"extra": [(TEST_UP + 0.4e-6, VDD)]}, {"early": 1, "count": 1}),
    "test_on_clear":        ({"test_on_clear": True},           {"lead": 4}),
    "test_pin_ignored":     ({"ignore_test": True},             {"test": 3}),
    "test_kept_in_sleep":   ({"test_in_sleep": True},           {"sleep": 1, "test": 1}),
    "test_lines_swapped":   ({"swap_tests": True},              {"test": 3}),
    "t20_behind_t80":       ({"test_delay": 5e-9},              {"sleep": 1, "test": 10, "count": 1}),
    "test_glitch":          ({"extra_test": [(FIRST + 0.6e-6, 1), (FIRST + 0.62e-6, 0)]},
                             {"test": 2}),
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
    {"tau": 150e-9},
    {"g20_delay": 1e-9},
    {"test_delay": 1e-9},
], ids=["clock_22ns", "ready_1ns_behind_edge", "ready_1ns_behind_pd", "out_tau_150ns",
        "g20_1ns_behind_g80", "t20_1ns_behind_t80"])
def test_margin_inside_bound_passes(options):
    assert checks(**options) == {}


# ----------------------------------------------------------------------------
# gain changes
# ----------------------------------------------------------------------------

def test_lead_failure_names_its_change():
    failures = logic.check_record("case", records.record(select_on_clear=True))
    moves = [failure.message for failure in failures if failure.check == "lead"]
    assert moves[0].startswith("case: lead: switch move at")
    assert f"{(UP + 3 * PLAN.period) * 1e6:.2f}" in moves[0]


def test_missed_short_pulse_of_the_pin_passes():
    # in odd runs the pin's short pulse holds no clk edge and the sequencer never sees it
    item = logic.plans()[1]
    blip, blip_end = item.gains[2][0], item.gains[3][0]
    assert not any(blip < moment < blip_end for moment in item.clock)
    assert checks(item=item) == {}


def test_caught_short_pulse_clears_ready_without_a_move():
    item = logic.plans()[0]
    blip, blip_end = item.gains[2][0], item.gains[3][0]
    assert any(blip < moment < blip_end for moment in item.clock)
    columns = records.record(item=item)
    half = columns["vdd"] / 2
    falls = logic.edges(columns["time"], columns["ready"] - half, rising=False)
    moves = logic.crossings(columns["time"], columns["g80"] - half)
    assert any(blip < fall < blip + 4 * item.period for fall in falls)
    assert not any(blip < move < blip + 0.5e-6 for move in moves)


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_settle_reports_the_larger_error_in_either_order(order):
    # two spikes on out while ready is high after the first release, 1.5 % and 3 % of its final
    rise = FIRST + logic.RELEASE_EDGE * PLAN.period
    sizes = (0.015, 0.03) if order == "small_first" else (0.03, 0.015)
    final = records.final(PLAN.current, 0, 0)
    spikes = [(rise + 0.05e-6, sizes[0] * final), (rise + 0.2e-6, sizes[1] * final)]
    failures = logic.check_record("case", records.record(spikes=spikes))
    assert [failure.check for failure in failures] == ["settle"]
    assert "out is 3% from" in failures[0].message


def test_lasting_drops_short_pulses_only():
    assert list(logic.lasting(np.array([1.0, 5.0, 5.0 + 1e-9, 9.0]) * 1e-6)) == \
        pytest.approx([1e-6, 9e-6])
    assert list(logic.lasting(np.array([1e-6, 1e-6 + 3e-9]))) == pytest.approx([1e-6, 1e-6 + 3e-9])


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


@pytest.mark.parametrize("fault, count", [("select_on_clear", 6), ("test_on_clear", 4)])
def test_select_fault_counted_from_the_command(tmp_path, fault, count):
    write_runs(tmp_path, logic.plans()[2].name, **{fault: True})
    result = post("logic", "--tables", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"failures = {count}\n"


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


GARBLED = {
    "six_columns.dat":    "has 6 columns",
    "header_only.dat":    "no data rows",
    "no_names.dat":       "no line of vector names",
    "not_a_number.dat":   "not finite",
    "short_row.dat":      "11 values, expected 12",
    "time_backwards.dat": "does not increase",
}


def test_every_garbled_case_is_listed():
    assert sorted(path.name for path in (CASES / "garbled").iterdir()) == sorted(GARBLED)


@pytest.mark.parametrize("garbled", sorted(GARBLED))
def test_garbled_table_fails(tmp_path, garbled):
    write_runs(tmp_path)
    shutil.copy(CASES / "garbled" / garbled, tmp_path / logic.plans()[0].name / logic.TABLE)
    result = post("logic", "--tables", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "meas.logic:" in result.stderr
    assert GARBLED[garbled] in result.stderr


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
    other = next(item for item in logic.plans()[1:] if item.end >= PLAN.end)
    records.write(tmp_path / PLAN.name / logic.TABLE, records.record(item=other))
    result = post("logic", "--tables", str(tmp_path))
    assert result.returncode != 0
    assert "not as planned" in result.stderr


@pytest.mark.parametrize("pin", ["gain", "test"])
def test_pin_left_out_fails(tmp_path, pin):
    write_runs(tmp_path)
    columns = records.record(item=logic.plans()[1])
    columns[pin] = 0 * columns[pin]
    records.write(tmp_path / logic.plans()[1].name / logic.TABLE, columns)
    result = post("logic", "--tables", str(tmp_path))
    assert result.returncode != 0
    assert f"{pin} changes 0 times" in result.stderr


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
        if path.suffix != ".vvp":
            assert "$ROOT" not in path.read_text(), path.name
    assert ".include lectia_seq_cosim.sp" in (work / logic.DECK.name).read_text()


def test_run_folder_reaches_the_image_through_a_lower_case_link(tmp_path):
    work = logic.prepare(tmp_path / "RunFolder", PLAN)
    view = (work / "lectia_seq_cosim.sp").read_text()
    assert 'sim_args=["./lectia_seq.vvp"]' in view
    assert str(logic.COSIM) not in view
    link = work / "lectia_seq.vvp"
    assert link.is_symlink() and link.resolve() == logic.COSIM.resolve()


def test_stimulus_drives_the_gain_and_test_pins():
    text = logic.stimulus(PLAN)
    assert "vgains gains  0      pwl(" in text and "vtests tests  0      pwl(" in text
    assert text.count("{vdd}") > 2 * len(PLAN.clock)


def test_time_out_follows_the_run_length():
    longer = dataclasses.replace(PLAN, end=2 * PLAN.end)
    step = logic.STEP_TIME_OUT * PLAN.end / logic.MAX_STEP
    assert logic.time_out(PLAN) == pytest.approx(logic.BASE_TIME_OUT + step)
    assert logic.time_out(longer) == pytest.approx(logic.BASE_TIME_OUT + 2 * step)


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


def broken_rtl(tmp_path, old, new):
    text = logic.RTL.read_text()
    assert text.count(old) == 1
    broken = tmp_path / "lectia_seq.sv"
    broken.write_text(text.replace(old, new))
    return broken


def test_reset_test_counts_unreset_ready(tmp_path, monkeypatch):
    # ready reset only on the gated clock, which stands still in sleep
    text = logic.RTL.read_text()
    head, ready_block = text.rsplit("always_ff @(posedge gated_clock or posedge pd)", 1)
    assert "ready <=" in ready_block
    broken = tmp_path / "lectia_seq.sv"
    broken.write_text(head + "always_ff @(posedge gated_clock)" + ready_block)
    monkeypatch.setattr(logic, "RTL", broken)
    assert logic.reset_test(tmp_path) > 0


@pytest.mark.parametrize("register", ["select", "test_select"])
def test_reset_test_counts_unreset_select(tmp_path, monkeypatch, register):
    # a select left out of the sleep reset keeps its unknown start in sleep
    broken = broken_rtl(tmp_path, f"        if (pd)\n            {register} <= 1'b0;\n        else if",
                        "        if (pd)\n            ;\n        else if")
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
