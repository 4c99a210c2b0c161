# ============================================================================
# test_meas_cli.py : post scripts run as signoff runs them
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "meas"

FIGURES = {
    "dc":    ["zt_error_pct"],
    "ac":    ["bw_mhz", "peaking_db"],
    "loop":  ["pm_deg", "crossover_mhz", "dc_gain_db",
              "pm_high_gain_deg", "crossover_high_gain_mhz", "dc_gain_high_gain_db"],
    "wake":  ["settle_us", "ready_us", "ready_margin_us"],
    "gain":  ["change1_settle_us", "change1_ready_us", "change1_lead_ns",
              "change2_settle_us", "change2_ready_us", "change2_lead_ns",
              "change_settle_us", "change_ready_us", "change_ready_margin_us",
              "change_ready_lead_ns"],
    "sleep": ["floating_nodes"],
}
# these write their own records in their tests, and have garbled cases here only
GARBLED = [*FIGURES, "ramp", "overload", "noise"]


def post(module, *arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"meas.{module}", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("module", FIGURES)
def test_figures_from_signoff_dir(module):
    result = post(module, folder=CASES / "ngspice")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES[module]
    for line in lines:
        float(line.split(" = ")[1])


@pytest.mark.parametrize("module", GARBLED)
def test_garbled_input_fails_without_figures(module):
    result = post(module, str(CASES / "garbled"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"meas.{module}:" in result.stderr


def test_no_folder_fails():
    result = post("ac")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_argument_overrides_environment(tmp_path):
    result = post("dc", str(CASES / "ngspice"), folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "zt_error_pct = 0.2\n"


def test_second_gain_dc_folder():
    result = post("dc", str(CASES / "ngspice" / "high_gain"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "zt_error_pct = -0.1\n"
