# ============================================================================
# test_open_loop.py : the test block's copy with its drain loop opened
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sim" / "open_loop.py"
CELL = ROOT / "cells" / "lectia_test.sp"

open_loop = load("sim", "open_loop")

SAMPLE = """\
.subckt lectia_test vdd vss ibias vref iin t20 t80 pdi nbias vbp
xmr   dr    nbias vss  vss  sg13_lv_nmos w=24u l=12u ng=4
xma1  mld   ibias tail vdd  sg13_lv_pmos w=3u  l=1u  ng=1
xma2  nbias vref  tail vdd  sg13_lv_pmos w=3u  l=1u  ng=1
xswr  ibias vdd   dr   vss  sg13_lv_nmos w=2u  l=0.13u ng=1
.ends lectia_test
"""


def test_input_gate_moves_to_its_own_port():
    text = open_loop.opened(SAMPLE)
    lines = text.splitlines()
    assert lines[1].split() == [".subckt", "lectia_test_open", "vdd", "vss", "ibias", "vref", "iin",
                                "t20", "t80", "pdi", "nbias", "vbp", "sense"]
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("x")}
    assert devices["xma1"][1:4] == ["mld", "sense", "tail"]
    # the regulated node keeps every other terminal
    assert devices["xma2"][2] == "vref"
    assert devices["xswr"][1] == "ibias"
    assert lines[-1] == ".ends lectia_test_open"


def test_the_cell_itself_opens():
    text = open_loop.opened(CELL.read_text())
    fields = [line.split() for line in text.splitlines() if line.startswith("xma1 ")]
    assert len(fields) == 1 and fields[0][2] == "sense"


def test_input_not_on_the_pin_fails():
    with pytest.raises(ValueError, match="not on ibias"):
        open_loop.opened(SAMPLE.replace("xma1  mld   ibias", "xma1  mld   vref "))


def test_missing_input_fails():
    with pytest.raises(ValueError, match="0 lines of xma1"):
        open_loop.opened(SAMPLE.replace("xma1", "xmb1"))


def test_port_already_there_fails():
    with pytest.raises(ValueError, match="already has a port sense"):
        open_loop.opened(SAMPLE.replace("nbias vbp\n", "nbias vbp sense\n", 1))


def test_missing_cell_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.sp"),
                             str(tmp_path / "out.inc")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "open_loop:" in result.stderr
    assert not (tmp_path / "out.inc").exists()


def test_garbled_cell_fails(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(SAMPLE.replace(".ends lectia_test\n", ""))
    result = subprocess.run([sys.executable, str(SCRIPT), str(garbled), str(tmp_path / "out.inc")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no .ends" in result.stderr
