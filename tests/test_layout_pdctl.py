# ============================================================================
# test_layout_pdctl.py : the power-down buffer's layout script and its cell
# ============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lectia_pdctl.py"
CELL = ROOT / "cells" / "lectia_pdctl.sp"

layout = load("layout", SCRIPT.stem)

SAMPLE = """\
* ------------------------------------------------------------------------
* sample.sp  two cells, the second read
* ------------------------------------------------------------------------
.subckt lectia_clamp vss out pdi
xm1  out  pdi  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
.ends lectia_clamp

.subckt lectia_pdctl vdd vss pd pdi pdb
xn1  pdb  pd   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p
+ ps=1.18u pd=1.18u
XP1  pdb  pd   vdd  vdd  sg13_lv_pmos w=1e-6 l=130n  ng=1
xn2  pdi  pdb  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xp2  vdd  pdb  pdi  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
.ends lectia_pdctl
"""

DEVICES = {
    "n1": dict(model="sg13_lv_nmos", w=0.5, l=0.13, ng=1, d="pdb", g="pd", s="vss", b="vss"),
    "p1": dict(model="sg13_lv_pmos", w=1.0, l=0.13, ng=1, d="pdb", g="pd", s="vdd", b="vdd"),
    "n2": dict(model="sg13_lv_nmos", w=1.0, l=0.13, ng=1, d="pdi", g="pdb", s="vss", b="vss"),
    "p2": dict(model="sg13_lv_pmos", w=2.0, l=0.13, ng=1, d="vdd", g="pdb", s="pdi", b="vdd"),
}
PORTS = {"vdd", "vss", "pd", "pdi", "pdb"}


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
    assert ports == ["vdd", "vss", "pd", "pdi", "pdb"]
    assert devices == DEVICES


def test_chain_of_gates_and_outputs():
    # xp2 has drain and source the other way round, which a single finger allows
    assert checked(SAMPLE)[2] == [("pd", "pdb"), ("pdb", "pdi")]


def test_cell_fills_the_floorplan():
    _, devices, chain = layout.check_floorplan(layout.read_cell(CELL.read_text()))
    assert chain == [("pd", "pdb"), ("pdb", "pdi")]
    assert [devices[name]["w"] for name in ("n1", "p1", "n2", "p2")] == [0.5, 1.0, 1.0, 2.0]


@pytest.mark.parametrize("old, new, message", [
    ("w=1u   l=0.13u ng=1\nxp2", "w=1z   l=0.13u ng=1\nxp2", "length '1z'"),
    ("l=130n  ng=1", "l=130n  ng=one", "ng=one"),
    ("l=130n  ng=1", "l=130n", "no ng"),
    ("xn2  pdi  pdb  vss  vss", "xn2  pdi  pdb  vss", "takes 4 nets, not 3"),
    ("w=2u   l=0.13u ng=1", "w=2u   l=0.13u ng=1 m=2", "can't draw m"),
    ("xp2 ", "xn1 ", "there twice"),
    ("XP1 ", "mp1 ", "can't read 'mp1"),
    ("sg13_lv_pmos w=2u", "sg13_hv_pmos w=2u", "draws no sg13_hv_pmos"),
    (".ends lectia_pdctl\n", "", "has no .ends"),
])
def test_garbled_line_fails(old, new, message):
    with pytest.raises(layout.drawing.LayoutError, match=message):
        layout.read_cell(with_line(old, new), "sample.sp")


# ============================================================================
# Floorplan
# ============================================================================
@pytest.mark.parametrize("old, new, message", [
    ("xn2  pdi  pdb  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1\n", "",
     "places xn2, which the schematic lacks"),
    (".ends lectia_pdctl", "xn3 pdi pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends lectia_pdctl",
     "xn3 is placed 0 times"),
    (".ends lectia_pdctl", "xc1 pdi vss cap_cmim w=5u l=5u\n.ends lectia_pdctl",
     "draws no MIM"),
    ("vss  sg13_lv_nmos w=1u   l=0.13u", "vss  sg13_lv_pmos w=1u   l=0.13u", "draws NMOS"),
    ("w=2u   l=0.13u ng=1", "w=2u   l=0.13u ng=2", "single-finger"),
    ("xn2  pdi  pdb  vss  vss", "xn2  pdi  pdb  vss  pdi", "bulk on pdi"),
    ("xn1  pdb  pd   vss", "xn1  vss  pd   vss", "one end on vss and one off it"),
    ("xn2  pdi  pdb  vss", "xn2  pdi  pd   vss", "gates and outputs"),
    ("xn2  pdi  pdb", "xn2  pdb  pdb", "gates and outputs"),
    ("xn2  pdi  pdb  vss  vss", "xn2  pdi  pd   vss  vss", "column 2 has gates and outputs"),
    ("vdd vss pd pdi pdb\n", "vdd vss pd pdi pdb spare\n", "spare reaches no column"),
    ("vdd vss pd pdi pdb\n", "vss pd pdi pdb\n", "vdd not among the ports"),
    ("vdd vss pd pdi pdb\n", "vdd vss pdi pdb\n", "first gate, pd, is not a port"),
    ("vdd vss pd pdi pdb\n", "vdd vss pd pdb\n", "last output, pdi, is not a port"),
])
def test_floorplan_refuses(old, new, message):
    with pytest.raises(layout.drawing.LayoutError, match=message):
        checked(with_line(old, new))


def test_broken_chain_fails():
    text = with_line("xn2  pdi  pdb", "xn2  pdi  pdx")
    text = with_line("xp2  vdd  pdb", "xp2  vdd  pdx", text)
    text = with_line("pd pdi pdb\n", "pd pdi pdb pdx\n", text)
    with pytest.raises(layout.drawing.LayoutError, match="gate on pdx, not on column 1's output pdb"):
        checked(text)


def test_column_without_nmos_fails():
    schematic = layout.read_cell(SAMPLE, "sample.sp")
    columns = [("n1", "p1"), (None, "p2"), ("n2", None)]
    with pytest.raises(layout.drawing.LayoutError, match="column 2 has no NMOS"):
        layout.drawing.check_row(schematic, columns)


# ============================================================================
# Drawn block
# ============================================================================
def on_metal(cell, label):
    layer = {8: 0, 10: 0}
    polygons = cell.get_polygons(layer=label.layer, datatype=layer[label.layer])
    return any(gdstk.inside([label.origin], polygon)[0] for polygon in polygons)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("pdctl") / "lectia_pdctl.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), str(out)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    cell = next(c for c in gdstk.read_gds(str(out)).cells if c.name == "lectia_pdctl")
    return cell, {label.text: label for label in cell.labels}


def test_every_port_is_labelled_on_metal(drawn):
    cell, labels = drawn
    assert set(labels) == PORTS
    assert all(on_metal(cell, label) for label in labels.values())


def test_ports_sit_on_the_edges(drawn):
    cell, labels = drawn
    (left, bottom), (right, top) = cell.bounding_box()
    assert (left, bottom) == (0.0, 0.0)
    assert labels["pd"].origin[0] - left < 0.2 and labels["pd"].layer == 10
    for net in ("pdi", "pdb"):
        assert right - labels[net].origin[0] < 0.2 and labels[net].layer == 10
    assert labels["vss"].origin[1] < 0.5 and top - labels["vdd"].origin[1] < 1.0
    assert labels["vss"].layer == labels["vdd"].layer == 8


def test_script_fails_without_writing(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "cells").mkdir()
    for name in ("lectia_pdctl.py", "drawing.py"):
        shutil.copy(SCRIPT.parent / name, tmp_path / "layout" / name)
    text = CELL.read_text()
    text = with_line("ng=1 as=0.68p", "ng=2 as=0.68p", text)
    (tmp_path / "cells" / "lectia_pdctl.sp").write_text(text)
    out = tmp_path / "out.gds"
    result = subprocess.run([sys.executable, "layout/lectia_pdctl.py", str(out)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr == ("lectia_pdctl.py: cells/lectia_pdctl.sp: xp2 has ng=2; "
                             "the row draws single-finger devices\n")
    assert not out.exists()
