# ============================================================================
# test_layout_kick.py : the kick's layout script and its reading of the cell
# ============================================================================
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lectia_kick.py"
CELL = ROOT / "cells" / "lectia_kick.sp"

layout = load("layout", SCRIPT.stem)

SAMPLE = """\
* ------------------------------------------------------------------------
* sample.sp  two cells, the second read
* ------------------------------------------------------------------------
.subckt lectia_clamp vss out pdi
xm1  out  pdi  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
.ends lectia_clamp

.subckt lectia_kick vdd vss pdb vbp
* ---- delay node
xp1   dly  pdb  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xr1   dly  dlr  vss  rppd w=0.5u l=15u b=17
xn1   dlr  pdb  vss  vss  sg13_lv_nmos w=500n l=13e-8 ng=1
xc1   dly  vss  cap_cmim w=16u
+ l=16u
* ---- gate and pull-down
xp2   kickb pdb vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xp3   kickb dly vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xn2   kickb pdb mid  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XN3   mid   dly vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xp4   kick kickb vdd vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xn4   kick kickb vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xn5   vbp  kick vss  vss  sg13_lv_nmos w=0.3u l=4u    ng=2
.ends lectia_kick
"""

PORTS = ["vdd", "vss", "pdb", "vbp"]


def with_line(old, new, text=SAMPLE):
    assert old in text
    return text.replace(old, new)


def checked(text):
    return layout.check_floorplan(layout.read_cell(text, "sample.sp"), "sample.sp")


# ============================================================================
# Reading
# ============================================================================
def test_known_table():
    ports, devices, mims, resistors = layout.read_cell(SAMPLE, "sample.sp")
    assert ports == PORTS
    assert set(devices) == {"p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4", "n5"}
    assert devices["n1"] == dict(model="sg13_lv_nmos", w=0.5, l=0.13, ng=1, d="dlr", g="pdb",
                                 s="vss", b="vss")
    assert resistors == {"r1": dict(model="rppd", plus="dly", minus="dlr", bulk="vss", w=0.5,
                                    l=15.0, bends=17)}
    assert devices["n3"] == dict(model="sg13_lv_nmos", w=0.5, l=0.13, ng=1, d="mid", g="dly",
                                 s="vss", b="vss")
    assert (devices["n5"]["l"], devices["n5"]["ng"]) == (4.0, 2)
    assert mims == {"c1": dict(model="cap_cmim", top="dly", bottom="vss", w=16.0, l=16.0)}


def test_cell_fills_the_floorplan():
    schematic = layout.read_cell(CELL.read_text(), "lectia_kick.sp")
    assert layout.check_floorplan(schematic) is schematic
    ports, devices, mims, resistors = schematic
    assert ports == PORTS
    assert (devices["n1"]["w"], devices["n1"]["l"]) == (0.5, 0.13)
    assert (resistors["r1"]["l"], resistors["r1"]["bends"]) == (15.0, 17)
    assert (devices["n5"]["w"], devices["n5"]["l"], devices["n5"]["d"]) == (0.3, 4.0, "vbp")
    assert (mims["c1"]["top"], mims["c1"]["w"], mims["c1"]["l"]) == ("dly", 16.0, 16.0)


@pytest.mark.parametrize("old, new, message", [
    ("w=500n l=13e-8 ng=1", "w=500n l=13e-8 ng=one", "ng=one"),
    ("w=500n l=13e-8", "w=5OOn l=13e-8", "length '5OOn'"),
    ("l=4u    ng=2", "l=-4u    ng=2", "'-4u'"),
    ("w=500n l=13e-8 ng=1", "w=500n ng=1", "no l"),
    ("l=15u b=17", "l=15u b=seventeen", "can't read b=seventeen"),
    ("cap_cmim w=16u", "cap_rfcmim w=16u", "draws no cap_rfcmim"),
    ("xc1   dly  vss  cap_cmim", "xc1   dly  cap_cmim", "takes 2 nets, not 1"),
    ("l=16u\n", "l=16u m=2\n", "can't draw m"),
    ("kick vss  vss  sg13_lv_nmos", "kick vss  sg13_lv_nmos", "takes 4 nets, not 3"),
    ("XN3 ", "xn2 ", "there twice"),
    ("xn4   kick kickb vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1",
     "rkick kick vss 10k", "can't read 'rkick"),
    (".ends lectia_kick\n", "", "has no .ends"),
    (".subckt lectia_kick", ".subckt lectia_kik", "no subcircuit lectia_kick"),
])
def test_garbled_line_fails(old, new, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.read_cell(with_line(old, new), "sample.sp")


def test_error_names_the_line():
    with pytest.raises(layout.LayoutError, match=r"^sample.sp:12: can't read ng=1.5$"):
        layout.read_cell(with_line("l=13e-8 ng=1", "l=13e-8 ng=1.5"), "sample.sp")


# ============================================================================
# Floorplan
# ============================================================================
@pytest.mark.parametrize("old, new, message", [
    ("XN3   mid   dly vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1\n", "",
     "places xn3, which the schematic lacks"),
    (".ends lectia_kick", "xn6 vbp kick vss vss sg13_lv_nmos w=0.3u l=4u ng=1\n.ends lectia_kick",
     "xn6 is placed 0 times"),
    (".ends lectia_kick", "xr2 vbp kick vss rppd w=1u l=9u b=1\n.ends lectia_kick",
     "schematic has xr1, xr2"),
    ("xr1   dly  dlr  vss  rppd w=0.5u l=15u b=17\n", "", "resistor, xr1, but the schematic has none"),
    ("xr1   dly  dlr", "xr1   mid  dlr", "xr1 does not reach dly"),
    ("l=15u b=17", "l=15u b=16", "odd number of bends"),
    ("dlr  vss  rppd", "dlr  vdd  rppd", "body on vss"),
    (".ends lectia_kick", "xc2 kick vss cap_cmim w=7u l=7u\n.ends lectia_kick",
     "schematic has xc1, xc2"),
    ("xc1   dly  vss  cap_cmim w=16u\n+ l=16u\n", "", "schematic has none"),
    ("xc1   dly  vss  cap_cmim", "xc1   vss  dly  cap_cmim", "bottom plate on dly"),
    ("xn4   kick kickb vss vss  sg13_lv_nmos", "xn4   kick kickb vss vss  sg13_lv_pmos",
     "sg13_lv_pmos in the nmos row"),
    ("xp4   kick kickb vdd vdd  sg13_lv_pmos", "xp4   kick kickb vdd vdd  sg13_lv_nmos",
     "sg13_lv_nmos in the pmos row"),
    ("xn5   vbp  kick vss  vss", "xn5   vbp  kick vss  vbp", "bulk on vbp"),
    ("xp2   kickb pdb vdd  vdd", "xp2   kickb pdb vdd  vss", "bulk on vss, not vdd"),
    ("xn2   kickb pdb mid", "xn2   kickb vdd mid", "gate on vdd"),
    ("xn4   kick kickb vss", "xn4   kick kickb vdd", "strip on vdd"),
    ("lectia_kick vdd vss pdb vbp", "lectia_kick vdd vss pdb", "vbp not among the ports"),
    ("lectia_kick vdd vss pdb vbp", "lectia_kick vdd vss pdb vbp kick", "no stub for the port kick"),
])
def test_floorplan_refuses(old, new, message):
    with pytest.raises(layout.LayoutError, match=message):
        checked(with_line(old, new))


def test_mim_net_must_reach_a_device():
    text = with_line("xr1   dly", "xr1   float", with_line("xc1   dly  vss", "xc1   float  vss"))
    with pytest.raises(layout.LayoutError, match="no device reaches float, the top plate of xc1"):
        layout.build(layout.drawing.Kit(), checked(text))


def test_spines_keep_a_pitch():
    reach = {("kick", 1.0): [3.0, 4.0, 5.0], ("kickb", 2.0): [4.2], ("kickb", 3.0): [4.0, 9.0]}
    columns = layout.spine_columns(reach, ["kick", "kickb"], {"dly": 20.0})
    assert columns["kick"] == 4.0
    assert abs(columns["kickb"] - columns["kick"]) >= layout.PITCH - 1e-9
    assert columns["dly"] == 20.0


# ============================================================================
# Drawn block
# ============================================================================
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("kick") / "lectia_kick.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), str(out)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    cell = next(c for c in gdstk.read_gds(str(out)).cells if c.name == "lectia_kick")
    return cell, {label.text: ((label.layer, label.texttype), label.origin) for label in cell.labels}


def test_every_port_is_labelled(drawn):
    _, labels = drawn
    assert set(PORTS) <= set(labels)
    assert {"kick", "dly"} <= set(labels)


def test_rails_and_stubs_sit_on_the_edges(drawn):
    cell, labels = drawn
    (left, bottom), (right, top) = cell.bounding_box()
    assert labels["vss"][0] == (8, 25) and labels["vss"][1][1] - bottom < 1.0
    assert labels["vdd"][0] == (8, 25) and top - labels["vdd"][1][1] < 1.5
    for port in ("pdb", "vbp"):
        layer, (x, _) = labels[port]
        assert layer == (10, 25) and x - left < 0.5


def test_script_fails_without_writing(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "cells").mkdir()
    for name in ("lectia_kick.py", "drawing.py"):
        (tmp_path / "layout" / name).write_text((SCRIPT.parent / name).read_text())
    text = CELL.read_text()
    (tmp_path / "cells" / "lectia_kick.sp").write_text(
        with_line("xc1   dly  vss  cap_cmim w=16u l=16u", "xc1   dly  vss  cap_cmim w=16u l=16u m=2",
                  text))
    line = next(number for number, row in enumerate(text.splitlines(), 1) if row.startswith("xc1"))
    out = tmp_path / "out.gds"
    result = subprocess.run([sys.executable, "layout/lectia_kick.py", str(out)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr == f"lectia_kick.py: cells/lectia_kick.sp:{line}: the layout can't draw m\n"
    assert not out.exists()
