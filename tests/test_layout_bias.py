# ============================================================================
# test_layout_bias.py : the bias mirror's layout script and its cell reading
# ============================================================================
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lectia_bias.py"
CELL = ROOT / "cells" / "lectia_bias.sp"

layout = load("layout", SCRIPT.stem)

SAMPLE = """\
* ------------------------------------------------------------------------
* sample.sp  two cells, the second read
* ------------------------------------------------------------------------
.subckt lectia_clamp vss out pdi
xm1  out  pdi  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
.ends lectia_clamp

.subckt lectia_bias vdd vss nbias pdi pdb vbp
* ---- copy of the reference
xmn1  nb1  nbias vss  vss  sg13_lv_nmos w=22.8u l=12u ng=4 as=6.04p ad=4.33p
+ ps=13.5u pd=1.52u
* ---- drain switch
xsw1  vbp  pdb  nb1  vss  sg13_lv_nmos w=2u   l=130n  ng=1
xsw2  nb1  pdi  vss  vss  sg13_lv_nmos w=5e-7 l=0.13u ng=1
xhdn  nbias pdi vss  vss  sg13_lv_nmos w=0.15u l=4u ng=1
XMP0  vbp  vbp  vdd  vdd  sg13_lv_pmos w=11.2u l=0.7u ng=2
xsw3  vbp  pdb  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
.ends lectia_bias
"""

DEVICES = {
    "mn1": dict(model="sg13_lv_nmos", w=22.8, l=12.0, ng=4, d="nb1", g="nbias", s="vss", b="vss"),
    "sw1": dict(model="sg13_lv_nmos", w=2.0, l=0.13, ng=1, d="vbp", g="pdb", s="nb1", b="vss"),
    "sw2": dict(model="sg13_lv_nmos", w=0.5, l=0.13, ng=1, d="nb1", g="pdi", s="vss", b="vss"),
    "hdn": dict(model="sg13_lv_nmos", w=0.15, l=4.0, ng=1, d="nbias", g="pdi", s="vss", b="vss"),
    "mp0": dict(model="sg13_lv_pmos", w=11.2, l=0.7, ng=2, d="vbp", g="vbp", s="vdd", b="vdd"),
    "sw3": dict(model="sg13_lv_pmos", w=1.0, l=0.13, ng=1, d="vbp", g="pdb", s="vdd", b="vdd"),
}
PORTS = ["vdd", "vss", "nbias", "pdi", "pdb", "vbp"]


def with_line(old, new, text=SAMPLE):
    assert old in text
    return text.replace(old, new)


def checked(text):
    return layout.check_floorplan(layout.read_cell(text, "sample.sp"), "sample.sp")


# ============================================================================
# Reading
# ============================================================================
def test_known_table():
    ports, devices = layout.read_cell(SAMPLE, "sample.sp")
    assert ports == PORTS
    assert devices == DEVICES


def test_cell_fills_the_floorplan():
    schematic = layout.read_cell(CELL.read_text(), "lectia_bias.sp")
    assert layout.check_floorplan(schematic) is schematic
    ports, devices = schematic
    assert ports == PORTS
    assert (devices["mn1"]["w"], devices["mn1"]["l"], devices["mn1"]["ng"]) == (22.8, 12.0, 4)
    assert (devices["mn1"]["g"], devices["sw1"]["d"], devices["sw1"]["s"]) == ("nbias", "vbp", "nb1")
    assert (devices["mp0"]["ng"], devices["mp0"]["d"], devices["mp0"]["g"]) == (2, "vbp", "vbp")


@pytest.mark.parametrize("old, new, message", [
    ("w=11.2u l=0.7u ng=2", "w=11.2u l=0.7u ng=two", "ng=two"),
    ("w=22.8u l=12u ng=4", "w=22.8u l=12uu ng=4", "length '12uu'"),
    ("l=130n", "l=-130n", "'-130n'"),
    ("w=1u   l=0.13u ng=1\n.ends", "w=1u   ng=1\n.ends", "no l"),
    ("w=1u   l=0.13u ng=1\n.ends", "w=1u   l=0.13u ng=1 m=2\n.ends", "can't draw m"),
    ("vdd  vdd  sg13_lv_pmos w=1u", "vdd  vdd  sg13_hv_pmos w=1u", "draws no sg13_hv_pmos"),
    ("nb1  pdi  vss  vss  sg13", "nb1  pdi  vss  sg13", "takes 4 nets, not 3"),
    ("xsw3 ", "xsw1 ", "there twice"),
    ("+ ps=13.5u", "ps=13.5u", "can't read 'ps=13.5u pd=1.52u'"),
    (".ends lectia_bias\n", "", "has no .ends"),
    (".subckt lectia_bias", ".subckt lectia_biass", "no subcircuit lectia_bias"),
])
def test_garbled_line_fails(old, new, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.read_cell(with_line(old, new), "sample.sp")


def test_error_names_the_line():
    with pytest.raises(layout.LayoutError, match=r"^sample.sp:16: can't read ng=0$"):
        layout.read_cell(with_line("w=11.2u l=0.7u ng=2", "w=11.2u l=0.7u ng=0"), "sample.sp")


def test_wire_load_is_refused():
    with pytest.raises(layout.LayoutError, match="can't read 'cw1"):
        layout.read_cell(with_line(".ends lectia_bias", "cw1 vbp vss 20f\n.ends lectia_bias"),
                         "sample.sp")


# ============================================================================
# Floorplan
# ============================================================================
@pytest.mark.parametrize("old, new, message", [
    ("xsw2  nb1  pdi  vss  vss  sg13_lv_nmos w=5e-7 l=0.13u ng=1\n", "",
     "places xsw2, which the schematic lacks"),
    (".ends lectia_bias", "xk1 vbp pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends lectia_bias",
     "xk1 is placed 0 times"),
    (".ends lectia_bias", "xc1 vbp vss cap_cmim w=5u l=5u\n.ends lectia_bias", "draws no MIM"),
    ("nb1  pdi  vss  vss  sg13_lv_nmos", "nb1  pdi  vss  vss  sg13_lv_pmos", "xsw2 is a sg13_lv_pmos"),
    ("vbp  pdb  vdd  vdd", "vbp  pdb  vdd  vss", "xsw3 has its bulk on vss, not vdd"),
    ("nb1  pdi  vss  vss", "nb1  vss  vss  vss", "xsw2 has its gate on vss"),
    ("nb1  pdi  vss  vss", "nb1  pdi  vdd  vss", "xsw2 has a strip on vdd"),
    ("nbias pdi pdb vbp", "nbias pdi vbp", "pdb not among the ports"),
    ("nbias pdi pdb vbp", "nbias pdi pdb vbp nb1", "gives nb1 no edge"),
    ("XMP0  vbp  vbp  vdd", "XMP0  vbp  pdi  vdd", "gates on pdb, pdi"),
])
def test_floorplan_refuses(old, new, message):
    with pytest.raises(layout.LayoutError, match=message):
        checked(with_line(old, new))


def test_matched_pair_must_agree(monkeypatch):
    monkeypatch.setattr(layout, "MATCHED", ["mn1", "sw2"])
    with pytest.raises(layout.LayoutError, match="xsw2 differs from xmn1 in w"):
        checked(SAMPLE)


def test_dummy_takes_the_matched_model(monkeypatch):
    monkeypatch.setattr(layout, "BANDS", [("nmos", "vss", ["mn1", "sw1", "sw2", "hdn"]),
                                          ("pmos", "vdd", ["+", "mp0", "sw3"])])
    with pytest.raises(layout.LayoutError, match="the dummy is a sg13_lv_nmos in the pmos band"):
        checked(SAMPLE)


# ============================================================================
# Drawn block
# ============================================================================
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias") / "lectia_bias.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), str(out)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    cell = next(c for c in gdstk.read_gds(str(out)).cells if c.name == "lectia_bias")
    return cell, {label.text: label for label in cell.labels}


def test_every_port_is_labelled(drawn):
    _, labels = drawn
    assert set(labels) == set(PORTS)
    assert {labels[net].layer for net in ("vdd", "vss")} == {8}
    assert {labels[net].layer for net in ("nbias", "pdi", "pdb", "vbp")} == {10}


def test_stubs_and_rails_reach_the_edges(drawn):
    cell, labels = drawn
    (left, bottom), (right, top) = cell.bounding_box()
    for net in ("nbias", "pdi", "pdb"):
        assert labels[net].origin[0] - left < 0.2
    assert right - labels["vbp"].origin[0] < 0.2
    assert labels["vss"].origin[1] - bottom < 1.0 and top - labels["vdd"].origin[1] < 1.0

    metal1 = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (8, 0)]
    rails = [box for box in metal1 if box[0][0] == left and box[1][0] == right]
    assert any(box[0][1] == bottom for box in rails) and any(box[1][1] == top for box in rails)


def test_mirror_has_one_orientation_and_dummies(drawn):
    cell, _ = drawn

    def sized(width):
        return [ref for ref in cell.references
                if [round(v, 3) for corner in ref.cell.bounding_box() for v in corner] ==
                [0.0, -0.18, width, 5.88]]

    mirror, dummies = sized(49.82), sized(12.68)
    assert len(mirror) == 1 and len(dummies) == 2
    assert {(ref.rotation, ref.x_reflection, ref.origin[1]) for ref in mirror + dummies} == \
        {(0, False, mirror[0].origin[1])}
    left, right = sorted(ref.origin[0] for ref in dummies)
    x = mirror[0].origin[0]
    assert left < x < right
    assert round(x - (left + 12.68), 3) == round(right - (x + 49.82), 3)


def test_script_fails_without_writing(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "cells").mkdir()
    for name in ("lectia_bias.py", "drawing.py"):
        (tmp_path / "layout" / name).write_text((SCRIPT.parent / name).read_text())
    text = CELL.read_text()
    (tmp_path / "cells" / "lectia_bias.sp").write_text(
        text.replace(".ends lectia_bias", "cw1   vbp  vss  20f\n.ends lectia_bias"))
    line = text.splitlines().index(".ends lectia_bias") + 1
    out = tmp_path / "out.gds"
    result = subprocess.run([sys.executable, "layout/lectia_bias.py", str(out)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr == (f"lectia_bias.py: cells/lectia_bias.sp:{line}: "
                             f"can't read 'cw1   vbp  vss  20f'\n")
    assert not out.exists()
