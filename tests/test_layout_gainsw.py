# ============================================================================
# test_layout_gainsw.py : the switches' layout script and its reading of the cell
# ============================================================================
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lectia_gainsw.py"
CELL = ROOT / "cells" / "lectia_gainsw.sp"

layout = load("layout", SCRIPT.stem)

SAMPLE = """\
* ------------------------------------------------------------------------
* sample.sp  two cells, the second read
* ------------------------------------------------------------------------
.subckt lectia_clamp vss out pdi
xm1  out  pdi  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
.ends lectia_clamp

.subckt lectia_gainsw iin inn x20 x80 g20 g80 vss
* ---- base gain
xf20  x20  g20  iin  vss  sg13_lv_nmos w=20u  l=0.13u ng=4 as=5.3p  ad=3.8p
+ ps=12.1u pd=1.52u
xs20  x20  g20  inn  vss  sg13_lv_nmos w=4e-6 l=130n  ng=1
* ---- second gain
XF80  x80  g80  f80  vss  sg13_lv_nmos w=3u   l=0.13u ng=1
xrf80 f80  iin  vss  rppd w=1u l=9u b=0
xs80  x80  g80  inn  vss  sg13_lv_nmos w=4u   l=0.13u ng=1
.ends lectia_gainsw
"""

DEVICES = {
    "f20": dict(model="sg13_lv_nmos", w=20.0, l=0.13, ng=4, d="x20", g="g20", s="iin", b="vss"),
    "s20": dict(model="sg13_lv_nmos", w=4.0, l=0.13, ng=1, d="x20", g="g20", s="inn", b="vss"),
    "f80": dict(model="sg13_lv_nmos", w=3.0, l=0.13, ng=1, d="x80", g="g80", s="f80", b="vss"),
    "s80": dict(model="sg13_lv_nmos", w=4.0, l=0.13, ng=1, d="x80", g="g80", s="inn", b="vss"),
}
RESISTORS = {"rf80": dict(model="rppd", plus="f80", minus="iin", bulk="vss", w=1.0, l=9.0,
                          bends=0)}


def with_line(old, new, text=SAMPLE):
    assert old in text
    return text.replace(old, new)


def checked(text):
    return layout.check_floorplan(layout.read_cell(text, "sample.sp"), "sample.sp")


# ============================================================================
# Reading
# ============================================================================
def test_known_table():
    ports, devices, resistors = layout.read_cell(SAMPLE, "sample.sp")
    assert ports == ["iin", "inn", "x20", "x80", "g20", "g80", "vss"]
    assert devices == DEVICES
    assert resistors == RESISTORS


def test_cell_fills_the_floorplan():
    schematic = layout.read_cell(CELL.read_text(), "lectia_gainsw.sp")
    assert layout.check_floorplan(schematic) is schematic
    _, devices, resistors = schematic
    assert (devices["f20"]["w"], devices["f20"]["ng"]) == (20.0, 4)
    assert (devices["f80"]["s"], resistors["rf80"]["plus"], resistors["rf80"]["minus"]) == \
        ("f80", "f80", "iin")
    assert {devices[name]["s"] for name in ("s20", "s80")} == {"inn"}


@pytest.mark.parametrize("old, new, message", [
    ("ng=4 as", "ng=4.0 as", "ng=4.0"),
    ("w=20u ", "w=2Ou ", "length '2Ou'"),
    ("l=130n", "l=-130n", "'-130n'"),
    ("l=9u b=0", "l=9u b=zero", "b=zero"),
    ("w=1u l=9u b=0", "w=1u b=0", "no l"),
    ("rppd w=1u", "rhigh w=1u", "draws no rhigh"),
    ("f80  iin  vss  rppd", "f80  iin  rppd", "takes 3 nets, not 2"),
    (" ng=1\nxrf80", " ng=1 m=2\nxrf80", "can't draw m"),
    ("w=4u   l=0.13u ng=1\n.ends", "w=4u   l=0.13u\n.ends", "no ng"),
    ("x80  g80  inn  vss  sg13", "x80  g80  inn  sg13", "takes 4 nets, not 3"),
    ("xs80 ", "xf20 ", "there twice"),
    ("xrf80 f80  iin  vss  rppd w=1u l=9u b=0", "rrf80 f80 iin 2.4k", "can't read 'rrf80"),
    (".ends lectia_gainsw\n", "", "has no .ends"),
    (".subckt lectia_gainsw", ".subckt lectia_gainsv", "no subcircuit lectia_gainsw"),
])
def test_garbled_line_fails(old, new, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.read_cell(with_line(old, new), "sample.sp")


def test_error_names_the_line():
    with pytest.raises(layout.LayoutError, match=r"^sample.sp:15: can't read b=two$"):
        layout.read_cell(with_line("b=0", "b=two"), "sample.sp")


# ============================================================================
# Floorplan
# ============================================================================
@pytest.mark.parametrize("old, new, message", [
    ("xs80  x80  g80  inn  vss  sg13_lv_nmos w=4u   l=0.13u ng=1\n", "",
     "places xs80, which the schematic lacks"),
    ("xrf80 f80  iin  vss  rppd w=1u l=9u b=0\n", "", "places xrf80, which the schematic lacks"),
    (".ends lectia_gainsw", "xk1 inn g20 vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends lectia_gainsw",
     "xk1 is placed 0 times"),
    (".ends lectia_gainsw", "xc1 inn x20 cap_cmim w=5u l=5u\n.ends lectia_gainsw", "draws no MIM"),
    ("inn  vss  sg13_lv_nmos w=4e-6", "inn  vss  sg13_lv_pmos w=4e-6", "NMOS only"),
    ("x80  g80  inn  vss  sg13", "x80  g80  inn  x80  sg13", "bulk on x80"),
    ("iin  vss  rppd", "iin  inn  rppd", "body on inn"),
    ("l=9u b=0", "l=9u b=2", "straight rppd"),
    ("x20  g20  inn  vss", "x20  g80  inn  vss", "gates on g20, g80"),
    ("x20  g20  iin  vss", "x20  g20  vss  vss", "strip on vss"),
    ("xs80  x80  g80  inn", "xs80  x80  g80  x20", "x20 joins two bands"),
    ("lectia_gainsw iin inn x20", "lectia_gainsw iin x20", "inn not among the ports"),
    ("xs20  x20  g20  inn", "xs20  x80  g20  inn", "x80 joins two bands"),
])
def test_floorplan_refuses(old, new, message):
    with pytest.raises(layout.LayoutError, match=message):
        checked(with_line(old, new))


def test_end_net_must_reach_its_band():
    text = with_line("xf20  x20  g20  iin", "xf20  y20  g20  iin")
    text = with_line("xs20  x20  g20  inn", "xs20  y20  g20  inn", text)
    with pytest.raises(layout.LayoutError, match="x20 reaches no device of band 1"):
        checked(text)


@pytest.mark.parametrize("nets, symmetric, expected", [
    (["inn", "x20"], True, ["x20", "inn"]),
    (["x20", "inn"], True, ["x20", "inn"]),
    (["f80", "iin"], True, ["iin", "f80"]),
    (["iin", "f80"], True, ["iin", "f80"]),
    (["f80", "x80"], True, ["f80", "x80"]),
    (["inn", "x20", "inn"], False, ["inn", "x20", "inn"]),
])
def test_spine_nets_face_their_spines(nets, symmetric, expected):
    assert layout.orient(dict(nets=nets, symmetric=symmetric))["nets"] == expected


def test_quarter_turn():
    assert layout.rotate((0.0, -0.43, 1.0, 9.43)) == (-9.43, 0.0, 0.43, 1.0)


# ============================================================================
# Drawn block
# ============================================================================
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("gainsw") / "lectia_gainsw.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), str(out)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    cell = next(c for c in gdstk.read_gds(str(out)).cells if c.name == "lectia_gainsw")
    return cell, {label.text: label.origin for label in cell.labels}


def test_every_port_is_labelled(drawn):
    _, labels = drawn
    assert set(labels) == {"iin", "inn", "x20", "x80", "g20", "g80", "vss"}


def test_pins_sit_on_opposite_edges(drawn):
    cell, labels = drawn
    (left, bottom), (right, top) = cell.bounding_box()
    assert labels["iin"][0] - left < 0.5 and right - labels["inn"][0] < 0.5
    assert labels["x20"][1] - bottom < 0.5 and top - labels["x80"][1] < 0.5


def test_vss_rail_between_the_networks(drawn):
    _, labels = drawn
    assert labels["x20"][1] < labels["g20"][1] < labels["vss"][1] < labels["g80"][1] < labels["x80"][1]


def test_overlapping_tracks_fail(monkeypatch):
    # sense switch to the left of the force switch: inn's track crosses iin's
    monkeypatch.setattr(layout, "BANDS", [["s20", "f20"], ["rf80", "f80", "s80"]])
    schematic = layout.check_floorplan(layout.read_cell(CELL.read_text()))
    with pytest.raises(layout.LayoutError, match="iin and inn overlap on one track row"):
        layout.build(layout.drawing.Kit(), schematic)


def test_script_fails_without_writing(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "cells").mkdir()
    for name in ("lectia_gainsw.py", "drawing.py"):
        (tmp_path / "layout" / name).write_text((SCRIPT.parent / name).read_text())
    text = CELL.read_text()
    (tmp_path / "cells" / "lectia_gainsw.sp").write_text(with_line(" b=0", " b=0 m=2", text))
    line = next(number for number, row in enumerate(text.splitlines(), 1) if row.startswith("xrf80"))
    out = tmp_path / "out.gds"
    result = subprocess.run([sys.executable, "layout/lectia_gainsw.py", str(out)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr == f"lectia_gainsw.py: cells/lectia_gainsw.sp:{line}: the layout can't draw m\n"
    assert not out.exists()
