# ============================================================================
# test_layout_feedback.py : the feedback block's layout script and its reading of the cell
# ============================================================================
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lectia_feedback.py"
CELL = ROOT / "cells" / "lectia_feedback.sp"

layout = load("layout", SCRIPT.stem)

SAMPLE = """\
* ------------------------------------------------------------------------
* sample.sp  two cells, the second read
* ------------------------------------------------------------------------
.subckt lectia_ota vdd vss
xm1  vdd  vss  vss  vss  sg13_lv_nmos w=1u l=1u ng=1
.ends lectia_ota

.subckt lectia_feedback out x20 x80 vss
* ---- base gain
xr20  x20  out  vss rppd w=2u l=154.5u b=0
xc20  x20  out  cap_cmim w=31.6u l=31.6u
* ---- second gain
XR80A x80  r80a vss rppd w=2u l=154.5u b=0
xr80b r80a r80b vss rppd w=2u
+ l=0.1545m b=0
xr80c r80b r80c vss rppd w=2u l=154.5u b=0
xr80d r80c out  vss rppd w=2u l=154.5u b=0
xc80  x80  out  cap_cmim w=17.5u l=17.5u
.ends lectia_feedback
"""

UNIT = dict(model="rppd", bulk="vss", w=2.0, l=154.5, bends=0)
RESISTORS = {
    "r20":  dict(UNIT, plus="x20", minus="out"),
    "r80a": dict(UNIT, plus="x80", minus="r80a"),
    "r80b": dict(UNIT, plus="r80a", minus="r80b"),
    "r80c": dict(UNIT, plus="r80b", minus="r80c"),
    "r80d": dict(UNIT, plus="r80c", minus="out"),
}
MIMS = {
    "c20": dict(model="cap_cmim", top="x20", bottom="out", w=31.6, l=31.6),
    "c80": dict(model="cap_cmim", top="x80", bottom="out", w=17.5, l=17.5),
}


def with_line(old, new, text=SAMPLE):
    assert old in text
    return text.replace(old, new)


def read(text):
    return layout.check_floorplan(layout.read_cell(text, "sample.sp"), "sample.sp")


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def test_known_table():
    ports, mims, resistors = layout.read_cell(SAMPLE, "sample.sp")
    assert ports == ["out", "x20", "x80", "vss"]
    assert resistors == RESISTORS
    assert mims == MIMS


def test_chains_from_out():
    chains = layout.chains(RESISTORS)
    assert chains == {
        "x20": [("r20", "out", "x20")],
        "x80": [("r80d", "out", "r80c"), ("r80c", "r80c", "r80b"), ("r80b", "r80b", "r80a"),
                ("r80a", "r80a", "x80")],
    }


def test_the_cell_fills_the_floorplan():
    schematic = layout.read_cell(CELL.read_text(), "lectia_feedback.sp")
    assert layout.check_floorplan(schematic) is schematic
    ports, mims, resistors = schematic
    assert ports == ["out", "x20", "x80", "vss"]
    assert set(resistors) == set(layout.STRIPS)
    assert set(mims) == set(layout.MIM_ROW)


@pytest.mark.parametrize("old, new, message", [
    ("rppd w=2u l=154.5u b=0\nxc20", "rppd w=2u l=154.5u\nxc20", "no b"),
    ("rppd w=2u l=154.5u b=0\nxc20", "rppd w=2u l=154.5u b=x\nxc20", "can't read b=x"),
    ("xr20  x20  out  vss rppd", "xr20  x20  out  rppd", "rppd takes 3 nets, not 2"),
    ("xr20  x20  out  vss rppd w=2u", "xr20  x20  out  vss rppd w=2uu", "length '2uu'"),
    ("xr20  x20  out  vss rppd w=2u l=154.5u b=0",
     "xr20  x20  out  vss rppd w=2u l=154.5u b=0 m=2", "can't draw m"),
    ("xr20  x20  out  vss rppd", "xr20  x20  out  vss rhigh", "draws no rhigh"),
    ("xr20  x20  out  vss rppd w=2u l=154.5u b=0", "r20 x20 out 20k", "can't read 'r20"),
    ("xr80c r80b", "xr80b r80b", "there twice"),
    ("+ l=0.1545m b=0", "+ l=0.1545m b=0 w=3u", "can't read 'w=3u'"),
    (".ends lectia_feedback\n", "", "has no .ends"),
    (".subckt lectia_feedback", ".subckt lectia_feedbac", "no subcircuit lectia_feedback"),
    (".subckt lectia_feedback out x20 x80 vss", ".subckt lectia_feedback x20 x80 vss",
     "has no port out"),
    ("xc80  x80  out  cap_cmim w=17.5u l=17.5u",
     "xc80  x80  out  cap_cmim w=17.5u l=17.5u\nxm1 out x20 vss vss sg13_lv_nmos w=1u l=1u ng=1",
     "draws no transistor, but has xm1"),
])
def test_garbled_line_fails(old, new, message):
    with pytest.raises(layout.LayoutError, match=message):
        read(with_line(old, new))


def test_error_names_the_line():
    with pytest.raises(layout.LayoutError, match=r"^sample.sp:10: no b$"):
        layout.read_cell(with_line("rppd w=2u l=154.5u b=0\nxc20", "rppd w=2u l=154.5u\nxc20"),
                         "sample.sp")


# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    # a device gone or one more
    ("xr80c r80b r80c vss rppd w=2u l=154.5u b=0\n", "", "places xr80c, which"),
    ("xc80  x80  out  cap_cmim w=17.5u l=17.5u\n", "", "places xc80, which"),
    ("xc80  x80  out  cap_cmim w=17.5u l=17.5u",
     "xc80  x80  out  cap_cmim w=17.5u l=17.5u\nxr80e out x80 vss rppd w=2u l=154.5u b=0",
     "xr80e is placed 0 times"),
    # not the unit strip
    ("xr20  x20  out  vss rppd w=2u l=154.5u", "xr20  x20  out  vss rppd w=2u l=150u",
     r"xr20 is not the unit strip \(l 150.0 against 154.5 of xr80a\)"),
    ("xr80d r80c out  vss rppd w=2u", "xr80d r80c out  vss rppd w=4u",
     r"xr80d is not the unit strip \(w 4.0"),
    ("xr80d r80c out  vss rppd w=2u l=154.5u b=0", "xr80d r80c out  vss rppd w=2u l=154.5u b=1",
     "xr80d is not the unit strip"),
    # the substrate tie
    ("xr80b r80a r80b vss rppd", "xr80b r80a r80b x80 rppd", "xr80b's body is on x80"),
    # the chains
    ("xr80c r80b r80c vss", "xr80c r80b r80x vss", "xr80a, xr80b, xr80c are in no chain from out"),
    ("xr80b r80a r80b vss", "xr80b r80a r80c vss",
     "the chain from out through xr80d ends on r80c, which is no network end"),
    ("xr20  x20  out  vss", "xr20  x20  vss  vss", "xr20 is in no chain from out"),
    ("xr80d r80c out  vss", "xr80d r80c x20  vss", "xr80a, xr80b, xr80c, xr80d are in no chain"),
    # the MIMs
    ("xc80  x80  out  cap_cmim", "xc80  out  x80  cap_cmim", "xc80 lies from out to x80"),
    ("xc80  x80  out  cap_cmim", "xc80  x20  out  cap_cmim", "two MIMs shunt one network"),
])
def test_floorplan_fails(old, new, message):
    with pytest.raises(layout.LayoutError, match=message):
        read(with_line(old, new))


def test_chain_end_must_be_a_port():
    text = with_line(".subckt lectia_feedback out x20 x80 vss", ".subckt lectia_feedback out x20 vss")
    with pytest.raises(layout.LayoutError, match="the network end x80 is no port"):
        read(text)


def test_chain_loop_fails():
    resistors = dict(RESISTORS, r80a=dict(UNIT, plus="r80a", minus="out"))
    with pytest.raises(layout.LayoutError, match="ends on out"):
        layout.chains(resistors)


# ----------------------------------------------------------------------------
# the script
# ----------------------------------------------------------------------------

def scratch_project(tmp_path, cell_text):
    (tmp_path / "layout").mkdir()
    (tmp_path / "cells").mkdir()
    for name in ("lectia_feedback.py", "drawing.py"):
        (tmp_path / "layout" / name).write_text((SCRIPT.parent / name).read_text())
    (tmp_path / "cells" / "lectia_feedback.sp").write_text(cell_text)


def run_script(tmp_path, *arguments):
    return subprocess.run([sys.executable, "layout/lectia_feedback.py", *map(str, arguments)],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)


def test_script_fails_without_writing(tmp_path):
    scratch_project(tmp_path, with_line("rppd w=2u l=154.5u b=0\nxc20", "rppd w=2u l=154.5u\nxc20"))
    out = tmp_path / "out.gds"
    result = run_script(tmp_path, out)
    assert result.returncode == 1
    assert result.stderr == "lectia_feedback.py: cells/lectia_feedback.sp:10: no b\n"
    assert not out.exists()


def test_script_draws_the_cell(tmp_path):
    scratch_project(tmp_path, CELL.read_text())
    out = tmp_path / "Out Dir" / "feedback.gds"
    result = run_script(tmp_path, out)
    assert result.returncode == 0, result.stderr
    cell = {cell.name: cell for cell in gdstk.read_gds(str(out)).cells}["lectia_feedback"]
    labels = {label.text: (label.layer, label.texttype) for label in cell.labels}
    # the ports on Metal1, and the chain's inner nodes on their links: Metal2 where a link
    # passes R20's pad, Metal1 between neighbours
    assert labels == {"out": (8, 25), "x20": (8, 25), "x80": (8, 25), "vss": (8, 25),
                      "r80a": (8, 25), "r80b": (10, 25), "r80c": (8, 25)}
    kinds = [reference.cell.name.rsplit("_", 1)[0] for reference in cell.references]
    # five strips and a dummy at each end, two MIMs, a ring of four tap pieces
    assert kinds.count("rppd") == 7
    assert kinds.count("cmim") == 2
    assert kinds.count("ptap1") == 4
