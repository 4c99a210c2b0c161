# ============================================================================
# test_layout_cell.py : the layout script's reading of the core's schematic
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lectia_ota.py"
CELL = ROOT / "cells" / "lectia_ota.sp"

layout = load("layout", SCRIPT.stem)

SAMPLE = """\
* ------------------------------------------------------------------------
* sample.sp  two cells, the second read
* ------------------------------------------------------------------------
.subckt lectia_bias vdd vss
xm1  vdd  vss  vss  vss  sg13_lv_nmos w=1u l=1u ng=1
.ends lectia_bias

.subckt lectia_ota vdd vss inp out g20
* ---- group
xmcs  out  g20  inp  vss  sg13_lv_nmos w=20u  l=0.13u ng=4 as=5.3p  ad=3.8p
+ ps=12.1u pd=1.52u
XM7   out  inp  vdd  vdd  sg13_lv_pmos w=0.224e-3 l=700n ng=40
xcc2  inp  out  cap_cmim w=23.6u l=21u
.ends lectia_ota
"""

TABLE = {
    "mcs": dict(model="sg13_lv_nmos", w=20.0, l=0.13, ng=4, d="out", g="g20", s="inp", b="vss"),
    "m7":  dict(model="sg13_lv_pmos", w=224.0, l=0.7, ng=40, d="out", g="inp", s="vdd", b="vdd"),
}


def with_line(old, new):
    assert old in SAMPLE
    return SAMPLE.replace(old, new)


def test_known_table():
    ports, devices, mims = layout.read_cell(SAMPLE, "sample.sp")
    assert ports == ["vdd", "vss", "inp", "out", "g20"]
    assert devices == TABLE
    assert mims == {"cc2": dict(model="cap_cmim", top="inp", bottom="out", w=23.6, l=21.0)}


@pytest.mark.parametrize("old, new, message", [
    ("ng=4 as", "ng=four as", "ng=four"),
    ("w=20u ", "w=2Ou ", "length '2Ou'"),
    ("l=700n", "l=-700n", "'-700n'"),
    ("l=700n", "l=700x", "'700x'"),
    (" ng=40", "", "no ng"),
    (" ng=40", " ng=40 m=2", "can't draw m"),
    ("out  inp  vdd  vdd  sg13", "out  inp  vdd  sg13", "takes 4 nets, not 3"),
    ("xcc2  inp  out  cap_cmim", "xcc2  inp  cap_cmim", "takes 2 nets, not 1"),
    ("cap_cmim w=23.6u", "cap_rfcmim w=23.6u", "draws no cap_rfcmim"),
    ("xcc2  inp  out  cap_cmim w=23.6u l=21u", "ccc2  inp  out  1.5p", "can't read 'ccc2"),
    ("xcc2  inp  out  cap_cmim w=23.6u l=21u", "xcc2  inp  out  cap_cmim w=23.6u l=21u l=2u",
     "can't read 'l=2u'"),
    ("w=23.6u l=21u", "w=23.6u out l=21u", "follows the parameters"),
    ("XM7 ", "xmcs", "there twice"),
    (".ends lectia_ota\n", "", "has no .ends"),
    (".subckt lectia_ota", ".subckt lectia_otb", "no subcircuit lectia_ota"),
])
def test_garbled_line_fails(old, new, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.read_cell(with_line(old, new), "sample.sp")


def test_error_names_the_line():
    with pytest.raises(layout.LayoutError, match=r"^sample.sp:12: no ng$"):
        layout.read_cell(with_line(" ng=40", ""), "sample.sp")


def test_schematic_fills_the_floorplan():
    schematic = layout.read_cell(CELL.read_text(), "lectia_ota.sp")
    assert layout.check_floorplan(schematic) is schematic
    ports, devices, mims = schematic
    assert {"g20", "g80"} <= set(ports)
    assert devices["m6d1"]["g"] == "rtop" and devices["m6d2"]["g"] == "gz2"
    assert set(mims) == {"cc1", "cc2"}


def schematic_with(line_filter, extra=""):
    lines = [line for line in CELL.read_text().splitlines() if line_filter(line)]
    end = lines.index(".ends lectia_ota")
    return "\n".join(lines[:end] + ([extra] if extra else []) + lines[end:])


@pytest.mark.parametrize("gone, message", [
    ("xm6d2 ", "places xm6d2, which"),
    ("xcc2 ", "places xcc2, which"),
])
def test_missing_device_fails(gone, message):
    text = schematic_with(lambda line: not line.startswith(gone))
    with pytest.raises(layout.LayoutError, match=message):
        layout.check_floorplan(layout.read_cell(text))


def test_unplaced_device_fails():
    text = schematic_with(lambda line: True, "xmx  nz  g20  out  vss  sg13_lv_nmos w=1u l=0.13u ng=1")
    with pytest.raises(layout.LayoutError, match="xmx is placed 0 times"):
        layout.check_floorplan(layout.read_cell(text))


def test_script_fails_without_writing(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "cells").mkdir()
    for name in ("lectia_ota.py", "drawing.py"):
        (tmp_path / "layout" / name).write_text((SCRIPT.parent / name).read_text())
    (tmp_path / "cells" / "lectia_ota.sp").write_text(with_line(" ng=40", ""))
    out = tmp_path / "out.gds"
    result = subprocess.run([sys.executable, "layout/lectia_ota.py", str(out)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr == "lectia_ota.py: cells/lectia_ota.sp:12: no ng\n"
    assert not out.exists()
