# ============================================================================
# test_layout_clamp.py : the output clamp's layout script and its cell
# ============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lectia_clamp.py"
CELL = ROOT / "cells" / "lectia_clamp.sp"

sys.path.insert(0, str(SCRIPT.parent))
layout = load("layout", SCRIPT.stem)
LayoutError = layout.drawing.LayoutError

SAMPLE = """\
* ------------------------------------------------------------------------
* sample.sp  two cells, the second read
* ------------------------------------------------------------------------
.subckt lectia_pdctl vdd vss pd pdi pdb
xn1  pdb  pd   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lectia_pdctl

.subckt lectia_clamp vss out pdi
* holds out at vss
xm1   out  pdi  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p
+ ps=1.68u pd=1.68u
.ends lectia_clamp
"""


def with_line(old, new, text=SAMPLE):
    assert old in text
    return text.replace(old, new)


def checked(text):
    return layout.check_floorplan(layout.read_cell(text, "sample.sp"), "sample.sp")


# ============================================================================
# Reading and floorplan
# ============================================================================
def test_known_table():
    ports, devices = layout.read_cell(SAMPLE, "sample.sp")
    assert ports == ["vss", "out", "pdi"]
    assert devices == {"m1": dict(model="sg13_lv_nmos", w=1.0, l=0.13, ng=1, d="out", g="pdi",
                                  s="vss", b="vss")}


def test_cell_fills_the_floorplan():
    _, devices, chain = layout.check_floorplan(layout.read_cell(CELL.read_text()))
    assert chain == [("pdi", "out")]
    assert (devices["m1"]["w"], devices["m1"]["l"]) == (1.0, 0.13)


@pytest.mark.parametrize("old, new, message", [
    ("w=1u l=0.13u ng=1 as", "w=1u l=0.13u ng=1 m=2 as", "can't draw m"),
    ("w=1u l=0.13u ng=1 as", "w=1u l=0.l3u ng=1 as", "length '0.l3u'"),
    ("xm1   out  pdi  vss  vss", "xm1   out  pdi  vss", "takes 4 nets, not 3"),
    (".subckt lectia_clamp", ".subckt lectia_clump", "no subcircuit lectia_clamp"),
])
def test_garbled_line_fails(old, new, message):
    with pytest.raises(LayoutError, match=message):
        layout.read_cell(with_line(old, new), "sample.sp")


@pytest.mark.parametrize("old, new, message", [
    ("xm1 ", "xm2 ", "places xm1, which the schematic lacks"),
    (".ends lectia_clamp", "xm2 out pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends lectia_clamp",
     "xm2 is placed 0 times"),
    (".ends lectia_clamp", "xr1 out vss vss rppd w=1u l=2u b=0\n.ends lectia_clamp",
     "draws no resistor"),
    ("vss  vss  sg13_lv_nmos", "vss  vss  sg13_lv_pmos", "draws NMOS"),
    ("w=1u l=0.13u ng=1 as", "w=1u l=0.13u ng=2 as", "single-finger"),
    ("xm1   out  pdi  vss  vss", "xm1   out  pdi  vss  out", "bulk on out"),
    ("xm1   out  pdi", "xm1   pdi  pdi", "joins pdi to pdi"),
    ("lectia_clamp vss out pdi", "lectia_clamp vss out", "first gate, pdi, is not a port"),
    ("lectia_clamp vss out pdi", "lectia_clamp out pdi", "vss not among the ports"),
    ("lectia_clamp vss out pdi", "lectia_clamp vdd vss out pdi", "vdd reaches no column"),
])
def test_floorplan_refuses(old, new, message):
    with pytest.raises(LayoutError, match=message):
        checked(with_line(old, new))


# ============================================================================
# Drawn block
# ============================================================================
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("clamp") / "lectia_clamp.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), str(out)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    cell = next(c for c in gdstk.read_gds(str(out)).cells if c.name == "lectia_clamp")
    return cell, {label.text: label for label in cell.labels}


def test_every_port_is_labelled_on_metal(drawn):
    cell, labels = drawn
    assert set(labels) == {"vss", "out", "pdi"}
    for label in labels.values():
        polygons = cell.get_polygons(layer=label.layer, datatype=0)
        assert any(gdstk.inside([label.origin], polygon)[0] for polygon in polygons), label.text


def test_ports_sit_on_the_edges(drawn):
    cell, labels = drawn
    (left, bottom), (right, _) = cell.bounding_box()
    assert labels["pdi"].origin[0] - left < 0.2 and right - labels["out"].origin[0] < 0.2
    assert labels["pdi"].layer == labels["out"].layer == 10
    assert labels["vss"].origin[1] - bottom < 0.5 and labels["vss"].layer == 8


def test_script_fails_without_writing(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "cells").mkdir()
    for name in ("lectia_clamp.py", "drawing.py"):
        shutil.copy(SCRIPT.parent / name, tmp_path / "layout" / name)
    text = CELL.read_text()
    (tmp_path / "cells" / "lectia_clamp.sp").write_text(with_line("sg13_lv_nmos", "sg13_lv_pmos", text))
    out = tmp_path / "out.gds"
    result = subprocess.run([sys.executable, "layout/lectia_clamp.py", str(out)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr == ("lectia_clamp.py: cells/lectia_clamp.sp: xm1 is a sg13_lv_pmos, "
                             "where the row draws NMOS\n")
    assert not out.exists()
