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

.subckt lectia_bias vdd vss ibias pdi pdb vbp
xmn0  ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p
+ ps=4.68u pd=4.68u
* ---- gate switch
xsw1  nbm  pdb  ibias vss sg13_lv_nmos w=0.5u l=130n ng=1
xsw2  nbm  pdi  vss  vss  sg13_lv_nmos w=5e-7 l=0.13u ng=1
* ---- mirror
XMN1  vbp  nbm  vss  vss  sg13_lv_nmos w=4u l=2u ng=1
xmp0  vbp  vbp  vdd  vdd  sg13_lv_pmos w=11.2u l=0.7u ng=2
xsw3  vbp  pdb  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1
.ends lectia_bias
"""

DEVICES = {
    "mn0": dict(model="sg13_lv_nmos", w=4.0, l=2.0, ng=1, d="ibias", g="ibias", s="vss", b="vss"),
    "sw1": dict(model="sg13_lv_nmos", w=0.5, l=0.13, ng=1, d="nbm", g="pdb", s="ibias", b="vss"),
    "sw2": dict(model="sg13_lv_nmos", w=0.5, l=0.13, ng=1, d="nbm", g="pdi", s="vss", b="vss"),
    "mn1": dict(model="sg13_lv_nmos", w=4.0, l=2.0, ng=1, d="vbp", g="nbm", s="vss", b="vss"),
    "mp0": dict(model="sg13_lv_pmos", w=11.2, l=0.7, ng=2, d="vbp", g="vbp", s="vdd", b="vdd"),
    "sw3": dict(model="sg13_lv_pmos", w=1.0, l=0.13, ng=1, d="vbp", g="pdb", s="vdd", b="vdd"),
}
PORTS = ["vdd", "vss", "ibias", "pdi", "pdb", "vbp"]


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
    assert (devices["mn0"]["w"], devices["mn0"]["l"]) == (devices["mn1"]["w"], devices["mn1"]["l"])
    assert (devices["mp0"]["ng"], devices["mp0"]["d"], devices["mp0"]["g"]) == (2, "vbp", "vbp")


@pytest.mark.parametrize("old, new, message", [
    ("w=11.2u l=0.7u ng=2", "w=11.2u l=0.7u ng=two", "ng=two"),
    ("w=4u l=2u ng=1 as", "w=4u l=2uu ng=1 as", "length '2uu'"),
    ("l=130n", "l=-130n", "'-130n'"),
    ("w=1u l=0.13u ng=1\n.ends", "w=1u ng=1\n.ends", "no l"),
    ("w=1u l=0.13u ng=1\n.ends", "w=1u l=0.13u ng=1 m=2\n.ends", "can't draw m"),
    ("vdd  vdd  sg13_lv_pmos w=1u", "vdd  vdd  sg13_hv_pmos w=1u", "draws no sg13_hv_pmos"),
    ("nbm  pdi  vss  vss  sg13", "nbm  pdi  vss  sg13", "takes 4 nets, not 3"),
    ("xsw3 ", "xsw1 ", "there twice"),
    ("+ ps=4.68u", "ps=4.68u", "can't read 'ps=4.68u pd=4.68u'"),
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
    ("xsw2  nbm  pdi  vss  vss  sg13_lv_nmos w=5e-7 l=0.13u ng=1\n", "",
     "places xsw2, which the schematic lacks"),
    (".ends lectia_bias", "xk1 vbp pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends lectia_bias",
     "xk1 is placed 0 times"),
    (".ends lectia_bias", "xc1 vbp vss cap_cmim w=5u l=5u\n.ends lectia_bias", "draws no MIM"),
    ("vss  vss  sg13_lv_nmos w=4u l=2u", "vss  vss  sg13_lv_nmos w=4u l=1u", "xmn1 differs from xmn0 in l"),
    ("vss  vss  sg13_lv_nmos w=4u l=2u", "vss  vss  sg13_lv_nmos w=8u l=2u", "xmn1 differs from xmn0 in w"),
    ("nbm  pdi  vss  vss  sg13_lv_nmos", "nbm  pdi  vss  vss  sg13_lv_pmos", "xsw2 is a sg13_lv_pmos"),
    ("vbp  pdb  vdd  vdd", "vbp  pdb  vdd  vss", "xsw3 has its bulk on vss, not vdd"),
    ("nbm  pdi  vss  vss", "nbm  vss  vss  vss", "xsw2 has its gate on vss"),
    ("nbm  pdi  vss  vss", "nbm  pdi  vdd  vss", "xsw2 has a strip on vdd"),
    ("ibias pdi pdb vbp", "ibias pdi vbp", "pdb not among the ports"),
    ("ibias pdi pdb vbp", "ibias pdi pdb vbp nbm", "gives nbm no edge"),
    ("xmp0  vbp  vbp  vdd", "xmp0  vbp  pdi  vdd", "gates on pdb, pdi"),
])
def test_floorplan_refuses(old, new, message):
    with pytest.raises(layout.LayoutError, match=message):
        checked(with_line(old, new))


def test_dummy_takes_the_matched_model(monkeypatch):
    monkeypatch.setattr(layout, "BANDS", [("nmos", "vss", ["mn0", "mn1", "sw1", "sw2"]),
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
    assert {labels[net].layer for net in ("ibias", "pdi", "pdb", "vbp")} == {10}


def test_stubs_and_rails_reach_the_edges(drawn):
    cell, labels = drawn
    (left, bottom), (right, top) = cell.bounding_box()
    for net in ("ibias", "pdi", "pdb"):
        assert labels[net].origin[0] - left < 0.2
    assert right - labels["vbp"].origin[0] < 0.2
    assert labels["vss"].origin[1] - bottom < 1.0 and top - labels["vdd"].origin[1] < 1.0

    metal1 = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (8, 0)]
    rails = [box for box in metal1 if box[0][0] == left and box[1][0] == right]
    assert any(box[0][1] == bottom for box in rails) and any(box[1][1] == top for box in rails)


def test_mirror_has_one_orientation_and_dummies(drawn):
    cell, _ = drawn
    units = [ref for ref in cell.references
             if [round(v, 3) for corner in ref.cell.bounding_box() for v in corner] ==
             [0.0, -0.18, 2.68, 4.18]]
    assert len(units) == 4
    assert {(ref.rotation, ref.x_reflection, ref.origin[1]) for ref in units} == \
        {(0, False, units[0].origin[1])}
    xs = sorted(ref.origin[0] for ref in units)
    assert len({round(b - a, 3) for a, b in zip(xs, xs[1:])}) == 1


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
