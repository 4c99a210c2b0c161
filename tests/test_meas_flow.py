# ============================================================================
# test_meas_flow.py : route violations and slack from the flow's reports
# ============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import flow
from meas.common import MeasError
from test_meas_cli import post

CASES = ROOT / "tests" / "cases" / "flow"
NAMES = ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
         "setup_slack_fast_ns", "hold_slack_fast_ns"]

CLEAN = {
    "route_violations":    0,
    "setup_slack_slow_ns": 4.209,
    "hold_slack_slow_ns":  0.366,
    "setup_slack_fast_ns": 4.5,
    "hold_slack_fast_ns":  0.125,
}
FAILING = {
    "route_violations":    3,
    "setup_slack_slow_ns": -0.412,
    "hold_slack_slow_ns":  -0.02,
    "setup_slack_fast_ns": 4.5,
    "hold_slack_fast_ns":  -0.135,
}


def copy_case(name, folder):
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder / path.name)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def reverse_rows(path):
    """Same report with every table's rows in the opposite order."""
    lines, rows = [], []
    for line in path.read_text().splitlines() + [""]:
        if line.endswith("(MET)") or line.endswith("(VIOLATED)"):
            rows.append(line)
            continue
        lines.extend(reversed(rows))
        rows = []
        lines.append(line)
    path.write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, expected", [("clean", CLEAN), ("failing", FAILING)])
def test_known_answer(case, expected):
    figures = flow.figures(CASES / case)
    assert list(figures) == NAMES
    assert figures == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("case, expected", [("clean", CLEAN), ("failing", FAILING)])
def test_worst_in_either_order(tmp_path, case, expected):
    copy_case(case, tmp_path)
    for corner in flow.CORNERS:
        reverse_rows(tmp_path / f"timing_{corner}.rpt")
    assert (tmp_path / "timing_slow.rpt").read_text() != (CASES / case / "timing_slow.rpt").read_text()
    assert flow.figures(tmp_path) == pytest.approx(expected, abs=1e-9)


def test_picoseconds_are_scaled(tmp_path):
    copy_case("clean", tmp_path)
    report = tmp_path / "timing_fast.rpt"
    edit(report, " time 1ns", " time 1ps")
    figures = flow.figures(tmp_path)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.125e-3)
    assert figures["setup_slack_slow_ns"] == pytest.approx(4.209)


def test_command_line_prints_the_figures():
    result = post("flow", str(CASES / "clean"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 4.209",
        "hold_slack_slow_ns = 0.366",
        "setup_slack_fast_ns = 4.5",
        "hold_slack_fast_ns = 0.125",
    ]


# ----------------------------------------------------------------------------
# missing or garbled reports
# ----------------------------------------------------------------------------

BROKEN = {
    "no_slow_report":     ("timing_slow.rpt", None, None, "does not exist"),
    "no_drc_report":      ("route_drc.rpt", None, None, "does not exist"),
    "no_route_log":       ("route.log", None, None, "does not exist"),
    "stray_line":         ("timing_slow.rpt", "max_delay/setup group clk\n",
                           "max_delay/setup group clk\nWarning: ready has no parasitics.\n",
                           "unparsed line"),
    "no_paths":           ("timing_fast.rpt", "min_delay/hold group clk\n", "No paths found.\n",
                           "unparsed line"),
    "slack_sign":         ("timing_fast.rpt", "0.125 (MET)", "-0.125 (MET)", "is marked MET"),
    "slack_arithmetic":   ("timing_slow.rpt", "0.777    0.366", "0.777    0.636", "does not follow"),
    "swapped_corner":     ("timing_slow.rpt", "corner slow", "corner fast", "not 'slow'"),
    "wrong_liberty":      ("timing_fast.rpt", "fast_1p32V_m40C", "typ_1p20V_25C", "reads"),
    "no_time_unit":       ("timing_slow.rpt", " time 1ns\n", "", "before the time unit"),
    "odd_time_unit":      ("timing_slow.rpt", " time 1ns", " time 1fortnight", "not understood"),
    "count_disagrees":    ("route.log", "violations = 0.", "violations = 2.", "last count"),
    "drc_text":           ("route_drc.rpt", None, "router gave up\n", "unparsed line"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_reports_fail(tmp_path, case):
    name, old, new, message = BROKEN[case]
    copy_case("clean", tmp_path)
    path = tmp_path / name
    if new is None:
        path.unlink()
    elif old is None:
        path.write_text(new)
    else:
        edit(path, old, new)

    with pytest.raises(MeasError, match=message):
        flow.figures(tmp_path)
    result = post("flow", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "meas.flow:" in result.stderr


def test_hold_table_is_required(tmp_path):
    copy_case("clean", tmp_path)
    report = tmp_path / "timing_slow.rpt"
    report.write_text(report.read_text().split("min_delay/hold")[0])
    with pytest.raises(MeasError, match="no min_delay/hold path"):
        flow.figures(tmp_path)


def test_route_log_without_count_fails(tmp_path):
    copy_case("clean", tmp_path)
    log = tmp_path / "route.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if "Number of violations" not in line))
    with pytest.raises(MeasError, match="no violation count"):
        flow.figures(tmp_path)


def test_drc_report_with_violations_needs_its_count(tmp_path):
    copy_case("failing", tmp_path)
    edit(tmp_path / "route.log", "violations = 3.", "violations = 0.")
    with pytest.raises(MeasError, match="lists 3 violations"):
        flow.figures(tmp_path)


def test_garbled_folder_fails():
    result = post("flow", str(ROOT / "tests" / "cases" / "meas" / "garbled"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "meas.flow:" in result.stderr
