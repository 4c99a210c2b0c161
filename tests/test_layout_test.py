# ============================================================================
# test_layout_test.py : the test block's layout script and its cell reading
# ============================================================================
import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lectia_test.py"
CELL = ROOT / "cells" / "lectia_test.sp"

layout = load("layout", SCRIPT.stem)

SAMPLE = """\
* ------------------------------------------------------------------------
* sample.sp  two cells, the second read
* ------------------------------------------------------------------------
.subckt lectia_clamp vss out pdi
xm1  out  pdi  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
.ends lectia_clamp

.subckt lectia_test vdd vss ibias vref iin t20 t80 pdi nbias vbp
* ---- reference
xmr   dr    nbias vss  vss  sg13_lv_nmos w=24u  l=12u   ng=4 as=6.36p ad=4.56p
+ ps=14.1u pd=1.52u
xswr  ibias vdd   dr   vss  sg13_lv_nmos w=2u   l=130n  ng=1
* ---- drain regulation
xma0  tail  vbp   vdd  vdd  sg13_lv_pmos w=0.5u l=0.7u  ng=1
xma1  mld   ibias tail vdd  sg13_lv_pmos w=3u   l=1u    ng=1
xma2  nbias vref  tail vdd  sg13_lv_pmos w=3u   l=1u    ng=1
xma3  mld   mld   vss  vss  sg13_lv_nmos w=1u   l=2u    ng=1
xma4  nbias mld   vss  vss  sg13_lv_nmos w=1u   l=2u    ng=1
xcc   nbias ibias cap_cmim w=30u l=30u
xhdt  tail  pdi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xsd   ibias pdi   nbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xst   vdd   ibias nbias vss sg13_lv_nmos w=0.5u l=2u    ng=1
* ---- outputs
XMO1  x1    nbias vss  vss  sg13_lv_nmos w=2.4e-5 l=12u ng=4
xmo4  x4    nbias vss  vss  sg13_lv_nmos w=6u   l=12u   ng=1
* ---- steering
xsw1  iin   t20   x1   vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xsv1  vdd   s1    x1   vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xhd1  x1    pdi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xsw4  iin   t80   x4   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xsv4  vdd   s4    x4   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xhd4  x4    pdi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
* ---- steering gates
xpa1  sa1   t20   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xpb1  s1    pdi   sa1  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xna1  s1    t20   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb1  s1    pdi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa4  sa4   t80   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xpb4  s4    pdi   sa4  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xna4  s4    t80   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb4  s4    pdi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lectia_test
"""

PORTS = ["vdd", "vss", "ibias", "vref", "iin", "t20", "t80", "pdi", "nbias", "vbp"]


def with_line(old, new, text=SAMPLE):
    assert old in text
    return text.replace(old, new)


def checked(text):
    return layout.check_floorplan(layout.read_cell(text, "sample.sp"), "sample.sp")


# ============================================================================
# Reading
# ============================================================================
def test_known_table():
    ports, devices, mims = layout.read_cell(SAMPLE, "sample.sp")
    assert ports == PORTS
    assert len(devices) == 26
    assert devices["mr"] == dict(model="sg13_lv_nmos", w=24.0, l=12.0, ng=4, d="dr", g="nbias",
                                 s="vss", b="vss")
    assert devices["mo1"] == dict(devices["mr"], d="x1")
    assert devices["swr"] == dict(model="sg13_lv_nmos", w=2.0, l=0.13, ng=1, d="ibias", g="vdd",
                                  s="dr", b="vss")
    assert mims == {"cc": dict(model="cap_cmim", top="nbias", bottom="ibias", w=30.0, l=30.0)}


def test_cell_fills_the_floorplan():
    schematic = layout.read_cell(CELL.read_text(), "lectia_test.sp")
    assert layout.check_floorplan(schematic) is schematic
    ports, devices, mims = schematic
    assert ports == PORTS
    fingers = {name: layout.drawing.finger(devices[name]) for name in ("mr", "mo1", "mo4")}
    assert {(f["w"], f["l"]) for f in fingers.values()} == {(6.0, 12.0)}
    assert (mims["cc"]["top"], mims["cc"]["w"], mims["cc"]["l"]) == ("nbias", 30.0, 30.0)


@pytest.mark.parametrize("old, new, message", [
    ("w=24u  l=12u   ng=4", "w=24u  l=12u   ng=four", "ng=four"),
    ("w=6u   l=12u", "w=6v   l=12u", "length '6v'"),
    ("l=130n", "l=-130n", "'-130n'"),
    ("w=6u   l=12u   ng=1", "w=6u   ng=1", "no l"),
    ("w=6u   l=12u   ng=1", "w=6u   l=12u   ng=1 m=2", "can't draw m"),
    ("cap_cmim w=30u", "cap_rfcmim w=30u", "draws no cap_rfcmim"),
    ("xcc   nbias ibias cap_cmim", "xcc   nbias cap_cmim", "takes 2 nets, not 1"),
    ("xsv4 ", "xsv1 ", "there twice"),
    ("+ ps=14.1u", "ps=14.1u", "can't read 'ps=14.1u pd=1.52u'"),
    (".ends lectia_test\n", "", "has no .ends"),
    (".subckt lectia_test", ".subckt lectia_tests", "no subcircuit lectia_test"),
])
def test_garbled_line_fails(old, new, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.read_cell(with_line(old, new), "sample.sp")


def test_error_names_the_line():
    with pytest.raises(layout.LayoutError, match=r"^sample.sp:25: can't read ng=1.5$"):
        layout.read_cell(with_line("w=6u   l=12u   ng=1", "w=6u   l=12u   ng=1.5"), "sample.sp")


def test_wire_load_is_refused():
    with pytest.raises(layout.LayoutError, match="can't read 'cw1"):
        layout.read_cell(with_line(".ends lectia_test", "cw1 nbias vss 20f\n.ends lectia_test"),
                         "sample.sp")


# ============================================================================
# Floorplan
# ============================================================================
@pytest.mark.parametrize("old, new, message", [
    ("xhd4  x4    pdi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1\n", "",
     "places xhd4, which the schematic lacks"),
    (".ends lectia_test", "xk1 x4 pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends lectia_test",
     "xk1 is placed 0 times"),
    (".ends lectia_test", "xc2 nbias vss cap_cmim w=5u l=5u\n.ends lectia_test",
     "xc2 is placed 0 times"),
    ("xcc   nbias ibias cap_cmim w=30u l=30u",
     "xcc   nbias ibias vss vss sg13_lv_nmos w=1u l=1u ng=1", "xcc is a transistor"),
    ("xmo4  x4    nbias vss  vss  sg13_lv_nmos w=6u   l=12u   ng=1",
     "xmo4  x4    nbias vss  vss  sg13_lv_nmos w=12u  l=12u   ng=2",
     "xmo4 has 2 fingers, but the row holds 1"),
    ("w=6u   l=12u   ng=1", "w=5u   l=12u   ng=1", "xmo4 differs from xmr in its finger's w"),
    ("w=2.4e-5 l=12u", "w=2.4e-5 l=8u", "xmo1 differs from xmr in its finger's l"),
    ("x4    nbias vss  vss", "x4    nbias dr   vss", "xmo4 differs from xmr in its finger's s"),
    ("x4    nbias vss  vss", "x4    mld   vss  vss", "xmo4 differs from xmr in its finger's g"),
    ("x4    nbias vss  vss", "vdd   nbias vss  vss", "xmo4 has its drain on vdd"),
    ("xmr   dr    nbias vss  vss  sg13_lv_nmos", "xmr   dr    nbias vss  vss  sg13_lv_pmos",
     "draws NMOS fingers"),
    ("xma3  mld   mld   vss  vss  sg13_lv_nmos", "xma3  mld   mld   vss  vss  sg13_lv_pmos",
     "xma3 is a sg13_lv_pmos in the nmos band"),
    ("xpa4  sa4   t80   vdd  vdd", "xpa4  sa4   t80   vdd  vss",
     "xpa4 has its bulk on vss, not vdd"),
    ("t20 t80 pdi nbias vbp", "t20 t80 pdi nbias", "vbp not among the ports"),
    ("t20 t80 pdi nbias vbp", "t20 t80 pdi nbias vbp mld", "gives mld no edge"),
])
def test_floorplan_refuses(old, new, message):
    with pytest.raises(layout.LayoutError, match=message):
        checked(with_line(old, new))


def test_row_off_centroid_is_refused(monkeypatch):
    monkeypatch.setattr(layout, "ROW", ["+", "mr", "mo1", "mo1", "mo4", "mr", "mr", "mo1", "mo1",
                                        "mr", "+"])
    with pytest.raises(layout.LayoutError, match="xmr is off the row's centroid"):
        checked(SAMPLE)


def test_port_without_a_track_fails():
    text = with_line("xma2  nbias vref", "xma2  nbias mld ")
    with pytest.raises(layout.LayoutError, match="no device reaches vref"):
        layout.build(layout.drawing.Kit(), checked(text))


# ============================================================================
# Drawn block
# ============================================================================
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("test") / "lectia_test.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), str(out)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    cell = next(c for c in gdstk.read_gds(str(out)).cells if c.name == "lectia_test")
    return cell, {label.text: label for label in cell.labels}


def test_every_port_is_on_its_edge(drawn):
    cell, labels = drawn
    assert set(labels) == set(PORTS)
    (left, bottom), (right, top) = cell.bounding_box()
    assert {labels[net].layer for net in ("vdd", "vss")} == {8}
    for net in ("iin", "ibias", "vref"):
        assert labels[net].layer == 10 and labels[net].origin[0] - left < 0.2
    for net in ("nbias", "vbp"):
        assert labels[net].layer == 10 and right - labels[net].origin[0] < 0.2
    for net in ("t20", "t80", "pdi"):
        assert labels[net].layer == 30 and top - labels[net].origin[1] < 0.2
    assert labels["vss"].origin[1] - bottom < 1.0 and top - labels["vdd"].origin[1] < 1.5


def test_matched_row_is_one_orientation_at_one_pitch(drawn):
    cell, _ = drawn
    fingers = [ref for ref in cell.references
               if [round(v, 3) for corner in ref.cell.bounding_box() for v in corner] ==
               [0.0, -0.18, 12.68, 6.18]]
    assert len(fingers) == len(layout.ROW) == 11
    assert {(round(ref.rotation, 6), ref.x_reflection, ref.origin[1]) for ref in fingers} == \
        {(round(math.pi / 2, 6), False, fingers[0].origin[1])}
    xs = sorted(ref.origin[0] for ref in fingers)
    assert len({round(b - a, 3) for a, b in zip(xs, xs[1:])}) == 1


def test_mim_is_drawn(drawn):
    cell, _ = drawn
    plates = [ref for ref in cell.references
              if [round(v, 3) for corner in ref.cell.bounding_box() for v in corner] ==
              [-0.6, -0.6, 30.6, 30.6]]
    assert len(plates) == 1


def test_script_fails_without_writing(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "cells").mkdir()
    for name in ("lectia_test.py", "drawing.py"):
        (tmp_path / "layout" / name).write_text((SCRIPT.parent / name).read_text())
    text = CELL.read_text()
    (tmp_path / "cells" / "lectia_test.sp").write_text(
        text.replace(".ends lectia_test", "cw1   nbias vss  20f\n.ends lectia_test"))
    line = text.splitlines().index(".ends lectia_test") + 1
    out = tmp_path / "out.gds"
    result = subprocess.run([sys.executable, "layout/lectia_test.py", str(out)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr == (f"lectia_test.py: cells/lectia_test.sp:{line}: "
                             f"can't read 'cw1   nbias vss  20f'\n")
    assert not out.exists()


def test_missing_cell_fails(tmp_path):
    (tmp_path / "layout").mkdir()
    for name in ("lectia_test.py", "drawing.py"):
        (tmp_path / "layout" / name).write_text((SCRIPT.parent / name).read_text())
    out = tmp_path / "out.gds"
    result = subprocess.run([sys.executable, "layout/lectia_test.py", str(out)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "lectia_test.sp" in result.stderr and "No such file" in result.stderr
    assert not out.exists()
