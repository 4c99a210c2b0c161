# ============================================================================
# test_layout_macro.py : macro script, straps' include and LEF
# ============================================================================
import functools
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "lectia.gds"
LEF = ROOT / "build" / "layout" / "lectia.lef"
EXTRACTED = ROOT / "build" / "extracted" / "lectia.spice"
WIRED = ROOT / "build" / "macro" / "lectia_wired.sp"


macro = load("layout", "lectia")
straps = load("layout", "straps")
lef = load("layout", "lef")

TOP = """\
.include lectia_ota.sp
.subckt lectia vdd vss pd gain test clk vref ibias iin out ready
xpdctl vdd vss pd pdi pdb                                lectia_pdctl
xtest  vdd vss ibias vref iin t20 t80 pdi nbias vbp      lectia_test
xbias  vdd vss nbias pdi pdb vbp                         lectia_bias
xkick  vdd vss pdb vbp                                   lectia_kick
xota   vdd vss vref inn out vbp pdi g20 g80              lectia_ota
xfb    out x20 x80 vss                                   lectia_feedback
xsw    iin inn x20 x80 g20 g80 vss                       lectia_gainsw
xclamp vss out pdi                                       lectia_clamp
xseq   clk pd gain test ready g20 g80 t20 t80 vdd vss    lectia_seq
.ends lectia
"""

# ============================================================================
# Macro cell
# ============================================================================
def test_macro_cell_is_read():
    ports, instances = macro.read_top(TOP, "top.sp")
    assert ports == ["vdd", "vss", "pd", "gain", "test", "clk", "vref", "ibias", "iin", "out",
                     "ready"]
    assert instances["lectia_gainsw"] == ["iin", "inn", "x20", "x80", "g20", "g80", "vss"]
    assert instances["lectia_test"][-4:] == ["t80", "pdi", "nbias", "vbp"]


@pytest.mark.parametrize("old, new, message", [
    (".ends lectia\n", "cw1 iin vss 20f\n.ends lectia\n", "instances only"),
    ("xclamp vss out pdi                                       lectia_clamp\n", "",
     "lacks lectia_clamp"),
    ("xtest  vdd vss ibias vref iin t20 t80 pdi nbias vbp      lectia_test\n", "",
     "lacks lectia_test"),
    ("lectia_clamp\n", "lectia_clamp\nxclamp2 vss out pdi lectia_clamp\n", "placed twice"),
    ("lectia_kick\n", "lectia_kick m=2\n", "no layout for the block m=2"),
    ("lectia_seq\n", "lectia_sequencer\n", "no layout for the block lectia_sequencer"),
    (".ends lectia\n", "", "has no .ends"),
    (".subckt lectia", ".subckt other", "no subcircuit lectia"),
])
def test_garbled_macro_cell_is_refused(old, new, message):
    assert old in TOP
    with pytest.raises(macro.LayoutError, match=message):
        macro.read_top(TOP.replace(old, new, 1), "top.sp")


def test_corridor_known_answer():
    tracks = macro.corridor(10.0, ["g80", None, "vref"])
    assert tracks == pytest.approx({"g80": 10.9, "vref": 12.5, "top": 13.5})


def test_sequencer_with_top_metal_is_refused():
    library = gdstk.Library()
    cell = library.new_cell("lectia_seq")
    cell.add(gdstk.rectangle((0, 0), (2, 2), layer=10))
    block = type("Seq", (), {"cell": cell})()
    macro.refuse_top_metal(block)
    cell.add(gdstk.rectangle((0, 0), (2, 2), layer=134))
    with pytest.raises(macro.LayoutError, match="TopMetal2"):
        macro.refuse_top_metal(block)


# ============================================================================
# Straps' include
# ============================================================================
MACRO_EXTRACTED = """\
* extracted
.subckt lectia vdd vss pd gain test clk vref ibias iin out ready
X0 out xota_n1 vss vss sg13_lv_nmos w=1u l=1u ad=1p as=1p
Cw0 out iin 2e-15
Cw1 out vss 10f
Cw2 out xota_n1 3f
Cw3 x80 out 1.5f
.ends lectia
"""
OTA_EXTRACTED = """\
.subckt lectia_ota vdd vss inp inn out vbp pdi g20 g80
Cw0 out vss 4f
Cw1 out n1 3f
.ends lectia_ota
"""


def test_straps_known_answer():
    _, _, table = straps.straps(MACRO_EXTRACTED, TOP, {"lectia_ota": OTA_EXTRACTED})
    # out to vss: 10 f, plus 3 f to an inner OTA node lumped to ground, less the OTA's 7 f
    assert table[("out", "vss")] == pytest.approx(6e-15)
    assert table[("iin", "out")] == pytest.approx(2e-15)
    assert table[("out", "x80")] == pytest.approx(1.5e-15)


@pytest.mark.parametrize("text, message", [
    (MACRO_EXTRACTED.replace("Cw1 out vss 10f", "Cw1 out vss ten"), "can't read"),
    (MACRO_EXTRACTED.replace(".ends lectia", ""), "no .ends"),
    ("* empty\n", "no subcircuit lectia"),
])
def test_garbled_extraction_is_refused(text, message):
    with pytest.raises(straps.StrapError, match=message):
        straps.straps(text, TOP, {"lectia_ota": OTA_EXTRACTED})


def test_macro_cell_with_other_inner_nets_is_refused():
    renamed = TOP.replace("xclamp vss out pdi", "xclamp vss out pdi2")
    with pytest.raises(straps.StrapError, match="nets between the blocks"):
        straps.straps(MACRO_EXTRACTED, renamed, {"lectia_ota": OTA_EXTRACTED})


def test_leaf_with_wrong_ports_is_refused():
    short = OTA_EXTRACTED.replace(" g20 g80\n", "\n")
    with pytest.raises(straps.StrapError, match="ports extracted"):
        straps.straps(MACRO_EXTRACTED, TOP, {"lectia_ota": short})


def test_wired_top_carries_the_instances_and_straps():
    text = WIRED.read_text()
    assert "generated by layout/straps.py" in text
    _, body = straps.subcircuit(text, "lectia", str(WIRED))
    assert sum(line.startswith("x") for line in body) == 10
    assert body[-1].split()[-1] == "lectia_straps"
    ports, straps_body = straps.subcircuit(text, "lectia_straps", str(WIRED))
    assert ports[-len(straps.INNER):] == straps.INNER
    caps = straps.capacitors(straps_body, str(WIRED))
    out = sum(value for a, b, value in caps if "out" in (a, b))
    assert 1e-15 < out < 200e-15
    nbias = sum(value for a, b, value in caps if "nbias" in (a, b))
    assert 1e-15 < nbias < 100e-15


# ============================================================================
# LEF
# ============================================================================
def test_outline_less_holes_known_answer():
    rects = lef.subtract((0, 0, 10, 10), [(2, 0, 3, 1), (2, 9, 3, 10)])
    area = sum((r[2] - r[0]) * (r[3] - r[1]) for r in rects)
    assert area == pytest.approx(100 - 2)
    assert (2, 1, 3, 9) in rects
    assert lef.subtract((0, 0, 4, 4), []) == [(0, 0, 4, 4)]


def test_antenna_known_answer():
    netlist = ("X0 out vref n1 vdd sg13_lv_pmos ad=2p as=1p w=10u l=1u\n"
               "X1 vref clk vss vss sg13_lv_nmos ad=0.5p as=0.25p w=1u l=0.13u\n")
    gate, diffusion = lef.antenna(netlist, {"vref", "clk", "out"})
    assert gate["vref"] == pytest.approx(10.0)
    assert gate["clk"] == pytest.approx(0.13)
    assert diffusion["vref"] == pytest.approx(0.5)
    assert diffusion["out"] == pytest.approx(2.0)


@pytest.mark.parametrize("netlist, message", [
    ("X0 out vref n1 vdd sg13_lv_pmos ad=2p as=1p w=10u\n", "has no"),
    ("X0 out vref n1 vdd sg13_lv_pmos ad=2p as=1p w=ten l=1u\n", "can't read"),
    ("* nothing\n", "no transistor"),
])
def test_garbled_antenna_input_is_refused(netlist, message):
    with pytest.raises(lef.LefError, match=message):
        lef.antenna(netlist, {"vref"})


def lef_pins(path):
    pins = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = words[1]
            pins[current] = {"rects": [], "gate": None}
        elif words[:1] == ["END"] and current and words[1:] == [current]:
            current = None
        elif current and words[:1] == ["RECT"]:
            pins[current]["rects"].append(tuple(float(v) for v in words[1:5]))
        elif current and words[:1] == ["ANTENNAGATEAREA"]:
            pins[current]["gate"] = float(words[1])
    return pins


def lef_obstructions(path, layer):
    text = path.read_text()
    body = text[text.index("  OBS"):]
    rects, inside = [], False
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            inside = words[1] == layer
        elif inside and words[:1] == ["RECT"]:
            rects.append(tuple(float(v) for v in words[1:5]))
    return rects


def test_lef_pins_match_the_macro_cell():
    pins = lef_pins(LEF)
    ports, _ = macro.read_top((ROOT / "cells" / "lectia.sp").read_text())
    assert sorted(pins) == sorted(ports)
    # the OTA's input gate behind vref, 60 um2, and the test block's amplifier
    # input, 3 x 1 um
    assert pins["vref"]["gate"] == pytest.approx(63.0, rel=0.02)
    assert pins["clk"]["gate"] > 0 and pins["pd"]["gate"] > pins["clk"]["gate"]
    assert pins["test"]["gate"] > 0


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


@functools.lru_cache(maxsize=None)
def net_layers(gds):
    """Each labelled net's shapes by metal, Metal1 to TopMetal1, in the
    flattened macro: {name: {metal: region}}."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("lectia")
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
    cuts = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
    texts = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]
    metal = [l2n.make_layer(layout.layer(*m), f"m{i}") for i, m in enumerate(metals)]
    cut = [l2n.make_layer(layout.layer(*c), f"v{i}") for i, c in enumerate(cuts)]
    for i, m in enumerate(metal):
        l2n.connect(m)
        l2n.connect(m, l2n.make_text_layer(layout.layer(*texts[i]), f"t{i}"))
        if i < len(cut):
            l2n.connect(m, cut[i])
            l2n.connect(cut[i], metal[i + 1])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name("lectia")
    found = {}
    for net in circuit.each_net():
        for name in net.name.split(","):
            layers = found.setdefault(name, {layer: db.Region() for layer in METALS})
            for layer, m in zip(METALS, metal):
                layers[layer] += l2n.shapes_of_net(net, m, True)
    return found


def net_shapes(gds, names, layers=METALS):
    """Shapes of the nets that carry the named labels on the given metals."""
    found = net_layers(gds)
    shapes = {}
    for name in names:
        region = db.Region()
        for layer in layers:
            region += found.get(name, {}).get(layer, db.Region())
        shapes[name] = region
    return shapes


def reach(region, um):
    return region.sized(round(um * 1000))


def test_net_shapes_of_a_drawn_pair_known_answer(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("lectia")
    cell.add(gdstk.rectangle((0, 0), (10, 0.3), layer=10))
    cell.add(gdstk.rectangle((0, 2), (10, 2.3), layer=10))
    cell.add(gdstk.Label("a", (5, 0.15), layer=10, texttype=25))
    cell.add(gdstk.Label("b", (5, 2.15), layer=10, texttype=25))
    library.write_gds(str(tmp_path / "pair.gds"))
    shapes = net_shapes(tmp_path / "pair.gds", ["a", "b", "c"])
    assert shapes["a"].area() == 3000 * 1000
    assert shapes["c"].is_empty()
    assert (reach(shapes["a"], 1.0) & shapes["b"]).is_empty()
    assert not (reach(shapes["a"], 2.0) & shapes["b"]).is_empty()


def test_topmetal2_left_to_the_soc_misses_the_quiet_nets():
    shapes = net_shapes(GDS, ["x20", "x80", "inn", "nz"])
    blocked = db.Region()
    for rect in lef_obstructions(LEF, "TopMetal2"):
        blocked.insert(db.DBox(*rect).to_itype(0.001))
    pins = lef_pins(LEF)
    (x0, y0, x1, y1) = (0, 0, max(r[2] for p in pins.values() for r in p["rects"]),
                        max(r[3] for p in pins.values() for r in p["rects"]))
    open_area = db.Region(db.DBox(x0, y0, x1, y1).to_itype(0.001)) - blocked
    for name, region in shapes.items():
        assert not region.is_empty(), f"no shapes found for {name}"
        assert (region & open_area).is_empty(), f"TopMetal2 is open over {name}"


def test_topmetal2_left_to_the_soc_misses_the_test_mim():
    plate = net_shapes(GDS, ["nbias"], ["TopMetal1"])["nbias"]
    assert not plate.is_empty(), "no TopMetal1 on nbias"
    blocked = db.Region()
    for rect in lef_obstructions(LEF, "TopMetal2"):
        blocked.insert(db.DBox(*rect).to_itype(0.001))
    assert (plate - blocked).is_empty(), "TopMetal2 is open over the test block's MIM"


# The test block's switch gates stand about 4 um from x20's descent; every
# other quiet net is far from the test selects.
SELECT_CLEARANCE = {"inn": 10.0, "x80": 10.0, "nz": 10.0, "x20": 3.0}


def test_test_selects_keep_off_the_quiet_nets():
    shapes = net_shapes(GDS, ["t20", "t80", *SELECT_CLEARANCE])
    for select in ("t20", "t80"):
        assert not shapes[select].is_empty(), f"no shapes found for {select}"
        for quiet, clearance in SELECT_CLEARANCE.items():
            assert not shapes[quiet].is_empty(), f"no shapes found for {quiet}"
            near = reach(shapes[select], clearance) & shapes[quiet]
            assert near.is_empty(), f"{select} comes within {clearance} um of {quiet}"


def test_iin_runs_beside_out_on_no_layer():
    # out's strap crosses iin once, on another layer, under the feedback block
    for layer in METALS:
        shapes = net_shapes(GDS, ["iin", "out"], [layer])
        near = reach(shapes["iin"], 5.0) & shapes["out"]
        assert near.is_empty(), f"iin comes within 5 um of out on {layer}"


def test_pin_test_sits_with_the_logic_pins():
    pins = lef_pins(LEF)
    text = LEF.read_text()
    top_edge = float(text.split(" BY ")[1].split()[0])
    for name in ("clk", "pd", "gain", "test", "ready"):
        (x0, y0, x1, y1), = pins[name]["rects"]
        assert y1 == pytest.approx(top_edge), f"{name} is not on the top edge"
        centre = (x0 + x1) / 2
        assert centre / 0.48 == pytest.approx(round(centre / 0.48), abs=1e-3), \
            f"{name} is off the 0.48 um grid"
    assert re.search(r"PIN test\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n.*\n.*\n"
                     r"    PORT\n      LAYER Metal2 ;", text)


def test_lef_script_refuses_a_missing_extraction(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "lef.py"), str(GDS),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.lef")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "absent.spice" in result.stderr
    assert not (tmp_path / "out.lef").exists()


def test_supply_straps_keep_off_the_feedback_block_and_every_mim():
    library = gdstk.read_gds(str(GDS))
    top = next(cell for cell in library.cells if cell.name == "lectia")
    pins = lef.supply_straps(top, lef.pin_shapes(top, list(lef.PORTS)))
    straps_top = [box for net in ("vdd", "vss") for layer, box in pins[net] if layer == "TopMetal1"]
    assert len(straps_top) >= 4, "the supplies have fewer TopMetal1 straps than drawn"
    keep_out = [p.bounding_box() for p in top.get_polygons(layer=36, datatype=0)]
    assert len(keep_out) >= 6, "fewer MIMs than the OTA, feedback, kick and test blocks hold"
    keep_out += [r.bounding_box() for r in top.references if r.cell.name == "lectia_feedback"]
    for (a, b) in straps_top:
        for (c, d) in keep_out:
            overlap = a[0] < d[0] and c[0] < b[0] and a[1] < d[1] and c[1] < b[1]
            assert not overlap, f"TopMetal1 at {a}-{b} lies over {c}-{d}"
