#!/usr/bin/env python3
# ============================================================================
# lectia.py : the lectia macro, blocks placed and strapped
# ============================================================================
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1,  # noqa: E402
                     Drawing, Kit, LayoutError, logical_lines, snap)

TOP = "lectia"
ROOT = Path(__file__).resolve().parents[1]
SEQ_GDS = ROOT / "build/flow/work/results/ihp-sg13g2/lectia_seq/base/6_final.gds"
SEQ_NETLIST = ROOT / "build/flow/lectia_seq_routed.sp"

TOPMETAL2 = (134, 0)
BOUNDARY  = (189, 4)
TOP_LAYERS = {TOPMETAL1: "TopMetal1", TOPMETAL2: "TopMetal2"}

# ============================================================================
# Rule values
# ============================================================================
EDGE      = 2.4      # outline to the nearest block
WIRE      = 0.3      # Metal2 to Metal4 straps
SEQ_WIRE  = 0.2      # the sequencer's pins, each strap's first micron
SUPPLY    = 2.0      # TopMetal1 supply straps
TOP_SPACE = 1.64     # TopMetal1 to TopMetal1, TM1.b
TRACK     = 0.8      # pitch of the corridors' tracks and the guard lines
BUS       = 2.0      # Metal4 vss bus along the bottom edge
GRID_X    = 0.48     # Metal2 routing pitch, for the edge pins
PIN_DEPTH = 0.6      # pin stub length inside the outline
GAP       = 6.0      # feedback block to the OTA, the clamp stands in it
RING_GAP  = 1.5      # sequencer and pd buffer to their ptap ring
RING      = 0.78

# ============================================================================
# Schematic
# ============================================================================
# The macro's cell holds instances only: each line is a block and the top
# nets on its ports, in the block's own port order.
BLOCKS = ["lectia_pdctl", "lectia_test", "lectia_bias", "lectia_kick", "lectia_ota",
          "lectia_feedback", "lectia_gainsw", "lectia_clamp", "lectia_seq"]


def read_top(text, source="schematic"):
    ports, instances = None, {}
    for number, line in logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            continue
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == TOP:
                ports = words[2:]
            continue
        if keyword == ".ends":
            break
        if keyword[0] != "x" or len(words) < 3:
            raise LayoutError(f"{source}:{number}: the macro holds instances only, not {line!r}")
        block = words[-1].lower()
        if block not in BLOCKS:
            raise LayoutError(f"{source}:{number}: no layout for the block {block}")
        if any("=" in word for word in words):
            raise LayoutError(f"{source}:{number}: an instance of the macro takes no parameters")
        if block in instances:
            raise LayoutError(f"{source}:{number}: {block} is placed twice")
        instances[block] = words[1:-1]
    else:
        raise LayoutError(f"{source}: no subcircuit {TOP}" if ports is None
                          else f"{source}: subcircuit {TOP} has no .ends")
    missing = [block for block in BLOCKS if block not in instances]
    if missing:
        raise LayoutError(f"{source}: the macro lacks {', '.join(missing)}")
    return ports, instances


def block_ports(block):
    """A block's ports in its subcircuit's order, the sequencer's from its routed
    netlist."""
    path = SEQ_NETLIST if block == "lectia_seq" else ROOT / "cells" / f"{block}.sp"
    for _, line in logical_lines(path.read_text(), block):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == block:
            return words[2:]
    raise LayoutError(f"{path.relative_to(ROOT)}: no subcircuit {block}")


# ============================================================================
# Blocks
# ============================================================================
ORIENT = {"R0": (0.0, False), "MX": (0.0, True), "MY": (math.pi, True), "R180": (math.pi, False)}


class Block:
    """A block's GDS placed in the macro: its outline, labels and shapes in
    the macro's frame."""

    def __init__(self, library, name, path, rename=True):
        if not path.exists():
            raise LayoutError(f"{path.relative_to(ROOT)}: no layout, build it first")
        source = gdstk.read_gds(str(path), unit=1e-6)
        tops = [cell for cell in source.top_level() if cell.name == name]
        if len(tops) != 1:
            raise LayoutError(f"{path.relative_to(ROOT)}: no top cell {name}")
        self.cell = tops[0]
        for cell in [self.cell] + self.cell.dependencies(True):
            if rename and cell is not self.cell and not cell.name.startswith("sg13g2_"):
                cell.name = f"{name}_{cell.name}"
            library.add(cell)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.local = (x0, y0, x1, y1)
        self.name = name

    def place(self, x, y, orient="R0"):
        """Put the block's outline's lower-left corner at x, y."""
        self.rotation, self.reflect = ORIENT[orient]
        self.origin = (0.0, 0.0)
        corners = [self.map(px, py) for px in self.local[0::2] for py in self.local[1::2]]
        self.origin = (snap(x - min(c[0] for c in corners)), snap(y - min(c[1] for c in corners)))
        corners = [self.map(px, py) for px in self.local[0::2] for py in self.local[1::2]]
        self.box = (min(c[0] for c in corners), min(c[1] for c in corners),
                    max(c[0] for c in corners), max(c[1] for c in corners))
        return self

    def reference(self):
        return gdstk.Reference(self.cell, self.origin, rotation=self.rotation,
                               x_reflection=self.reflect)

    def map(self, x, y):
        if self.reflect:
            y = -y
        c, s = round(math.cos(self.rotation)), round(math.sin(self.rotation))
        return (self.origin[0] + c * x - s * y, self.origin[1] + s * x + c * y)

    def port(self, net):
        found = [label for label in self.cell.labels if label.text == net]
        if not found:
            raise LayoutError(f"{self.name}: no label {net}")
        return self.map(*found[0].origin)

    def shapes(self, layer):
        out = []
        for polygon in self.cell.get_polygons(layer=layer[0], datatype=layer[1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            a, b = self.map(x0, y0), self.map(x1, y1)
            out.append((min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1])))
        return out


def refuse_top_metal(block):
    for layer, name in TOP_LAYERS.items():
        if block.cell.get_polygons(layer=layer[0], datatype=layer[1]):
            raise LayoutError(f"the sequencer's GDS has shapes on {name}, which the macro keeps "
                              f"for its own straps and the SoC")


# ============================================================================
# Straps
# ============================================================================
LEVEL = {METAL1: 1, METAL2: 2, METAL3: 3, METAL4: 4, METAL5: 5}


class Straps:
    def __init__(self, draw):
        self.draw = draw

    def line(self, layer, points, width=WIRE):
        """Straight segments through the points, each with square ends."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"strap from {x0, y0} to {x1, y1} is not straight")
            self.draw.rect(layer, min(x0, x1) - half, min(y0, y1) - half,
                           max(x0, x1) + half, max(y0, y1) + half)

    def via(self, x, y, low, high):
        self.draw.stack(x, y, LEVEL[low], LEVEL[high])

    def top(self, x, y, low=METAL1):
        self.draw.top_stack(x, y, LEVEL[low])

    def pin(self, net, layer, x0, y0, x1, y1):
        self.draw.rect(layer, x0, y0, x1, y1)
        self.draw.label(layer, net, (x0 + x1) / 2, (y0 + y1) / 2)


def on_grid(value):
    return round(value / GRID_X) * GRID_X


# ============================================================================
# Floorplan
# ============================================================================
# The feedback block stands at the left with its MIMs at the bottom. The OTA
# sits to its right with its inputs towards it, and the gain switches lie in
# the empty corner between R20's descent and the OTA's inn, so x20, x80 and
# inn stay short. iin and out leave by the bottom edge with vss between them.
# The test block stands over the OTA with its iin edge over the switches' iin
# spine, and a corridor between them carries the selects to the switches,
# vref to the OTA's input and pdi to its sleep track. The bias and the kick
# sit over the test block, across a second corridor that brings t20, t80,
# pdi and nbias to it, and vbp drops from between them past the test block
# onto the OTA's vbp track. The sequencer and the pd buffer take the top right
# corner inside a ptap ring; the SoC's digital pins, vref and ibias leave by
# the top edge. Two TopMetal1 straps right of the test block's MIM carry vdd
# and vss, clear of every MIM and of the feedback block, and branch to the
# sequencer's Metal5 stripes.
def build(kit, schematic):
    _, instances = schematic
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)
    draw = Drawing(top)
    straps = Straps(draw)
    blocks = {name: Block(library, name, ROOT / "build/layout" / f"{name}.gds")
              for name in BLOCKS if name != "lectia_seq"}
    seq = Block(library, "lectia_seq", SEQ_GDS, rename=False)
    refuse_top_metal(seq)
    for name, nets in instances.items():
        if len(nets) != len(block_ports(name)):
            raise LayoutError(f"{name}: {len(nets)} nets for {len(block_ports(name))} ports")

    fb, ota, sw = blocks["lectia_feedback"], blocks["lectia_ota"], blocks["lectia_gainsw"]
    bias, kick, pdctl = blocks["lectia_bias"], blocks["lectia_kick"], blocks["lectia_pdctl"]
    clamp, test = blocks["lectia_clamp"], blocks["lectia_test"]

    # ---------------------------------------------------------------- placement
    band = 8.0                               # bottom band: vss bus and pins
    fb.place(EDGE + 2.0, band + 4.5)
    ota.place(fb.box[2] + GAP, band + 1.0)
    fb_out = fb.port("out")
    fb_x80 = fb.port("x80")
    riser = [b for b in fb.shapes(TOPMETAL1) if b[3] - b[1] > 100]
    if len(riser) != 1:
        raise LayoutError("lectia_feedback: no single TopMetal1 descent for x20")
    riser = riser[0]

    # gain switches mirrored top to bottom, x20 on top and x80 below, the inn
    # spine level with the OTA's inn track and the iin spine on the pin grid
    inn_y = ota.port("inn")[1]
    sw_x = riser[2] + 3.0
    sw.place(sw_x, 0, "MX")
    sw_x += on_grid(sw.port("iin")[0]) - sw.port("iin")[0]
    sw.place(sw_x, snap(inn_y - sw.port("inn")[1]), "MX")
    if sw.box[1] < fb_x80[1] + 1.0:
        raise LayoutError("lectia_gainsw: its x80 edge falls below the feedback block's x80")

    # clamp in the gap, its stubs level with the OTA's pdi track
    pdi_track = ota.port("pdi")
    clamp_x = fb.box[2] + (GAP - (clamp.local[2] - clamp.local[0])) / 2
    clamp.place(clamp_x, 0, "MY")
    clamp.place(clamp_x, snap(pdi_track[1] - clamp.port("pdi")[1]), "MY")

    # test block over the OTA, its iin stub over the switches' iin spine
    spine = [b for b in sw.shapes(METAL2) if b[0] <= sw.port("iin")[0] <= b[2]
             and b[3] - b[1] > 5]
    if len(spine) != 1:
        raise LayoutError("lectia_gainsw: no single Metal2 spine for iin")
    spine = spine[0]
    lower = corridor(ota.box[3], ["g80", "g20", "pdi", "vref"])
    test.place(0, lower["top"])
    test.place(snap(sw.port("iin")[0] - test.port("iin")[0]), lower["top"])
    if test.box[0] < riser[2] + 2.5:
        raise LayoutError("lectia_test: no room for vref and ibias beside x20's descent")

    # bias and kick over the test block, vbp dropping between them on the
    # OTA's vbp track
    upper = corridor(test.box[3], ["t80", "t20", "guard", "nbias", None, "pdi"])
    vbp_track = ota.port("vbp")
    track = [b for b in ota.shapes(METAL2) if b[1] <= vbp_track[1] <= b[3] and b[2] - b[0] > 20]
    if not track:
        raise LayoutError("lectia_ota: no Metal2 vbp track along its top")
    jog_x = snap(min(track, key=lambda b: b[0])[2] - 0.6)
    bias.place(jog_x - 1.5 - (bias.local[2] - bias.local[0]), upper["top"])
    kick.place(jog_x + 1.5, upper["top"])
    if kick.box[2] > ota.box[2]:
        raise LayoutError("lectia_kick: reaches past the OTA's right edge")

    # sequencer and pd buffer at the top right
    height = max(fb.box[3], bias.box[3] + RING_GAP + RING + 4.0 + (seq.local[3] - seq.local[1]))
    seq_x = on_grid(ota.box[2] - (seq.local[2] - seq.local[0]) - RING - RING_GAP)
    seq.place(seq_x, on_grid(height - (seq.local[3] - seq.local[1])))
    pdctl.place(seq.box[0] - 3.0 - (pdctl.local[2] - pdctl.local[0]), 0, "MY")
    pdctl.place(pdctl.box[0], snap(seq.port("VDD")[1] - pdctl.port("vdd")[1]), "MY")
    for block in list(blocks.values()) + [seq]:
        top.add(block.reference())

    # ---------------------------------------------------------------- outline
    width = ota.box[2] + EDGE
    top_edge = seq.box[3] + 4.0
    outline = (0.0, 0.0, snap(width), snap(top_edge))
    draw.rect(BOUNDARY, *outline)

    # ---------------------------------------------------------------- x20, x80, inn
    riser_x = (riser[0] + riser[2]) / 2
    x20 = sw.port("x20")
    straps.top(riser_x, x20[1], METAL2)
    straps.line(METAL2, [(riser_x, x20[1]), (x20[0], x20[1])])

    x80 = sw.port("x80")
    straps.line(METAL3, [fb_x80, (x80[0], fb_x80[1])])
    straps.via(x80[0], fb_x80[1], METAL2, METAL3)
    straps.line(METAL2, [(x80[0], fb_x80[1]), x80])

    inn = sw.port("inn")
    straps.line(METAL2, [(inn[0], inn_y), ota.port("inn")])

    # ---------------------------------------------------------------- out
    out_track = ota.port("out")
    out_y = out_track[1]
    out_x = on_grid(fb_out[0] - 2.0)
    straps.via(out_track[0], out_y, METAL2, METAL3)
    straps.line(METAL3, [(out_track[0], out_y), (out_x, out_y)])
    bus_out = [b for b in fb.shapes(METAL2) if b[1] < fb_out[1] - 0.5 and b[3] < fb_out[1]
               and b[0] < out_x < b[2]]
    if not bus_out:
        raise LayoutError("lectia_feedback: no out bus under the strips")
    out_bus_y = (bus_out[0][1] + bus_out[0][3]) / 2
    straps.line(METAL3, [(out_x, out_y), (out_x, out_bus_y)])
    straps.via(out_x, out_bus_y, METAL2, METAL3)

    # clamp: out up to the strap, pdi along the track
    clamp_out = clamp.port("out")
    straps.via(clamp_out[0], clamp_out[1], METAL2, METAL3)
    straps.line(METAL3, [clamp_out, (clamp_out[0], out_y)])
    straps.line(METAL2, [clamp.port("pdi"), pdi_track])

    # ---------------------------------------------------------------- bottom band
    bus_y = band / 2
    iin = sw.port("iin")
    iin_x = iin[0]
    straps.line(METAL2, [(iin_x, sw.box[1] + 0.6), (iin_x, WIRE / 2)])
    straps.pin("iin", METAL2, iin_x - WIRE / 2, 0.0, iin_x + WIRE / 2, PIN_DEPTH)

    straps.line(METAL3, [(out_x, out_y), (out_x, bus_y + 2.0)])
    straps.via(out_x, bus_y + 2.0, METAL2, METAL3)
    straps.line(METAL2, [(out_x, bus_y + 2.0), (out_x, WIRE / 2)])
    straps.pin("out", METAL2, out_x - WIRE / 2, 0.0, out_x + WIRE / 2, PIN_DEPTH)

    # vss between out and iin, up into the gap between the MIMs
    mims = sorted(b for b in fb.shapes(METAL5) if b[2] - b[0] > 10)
    shield_x = on_grid((mims[0][2] + mims[1][0]) / 2)
    straps.line(METAL2, [(shield_x, WIRE / 2), (shield_x, mims[0][3] - 2.0)])
    straps.via(shield_x, bus_y, METAL2, METAL4)
    straps.pin("vss", METAL2, shield_x - WIRE / 2, 0.0, shield_x + WIRE / 2, PIN_DEPTH)

    straps.line(METAL4, [(EDGE, bus_y), (ota.box[2], bus_y)], BUS)

    # feedback block's ring, down its left side
    ring_x = fb.box[0] + 0.39
    ring_y = fb_x80[1] - 2.0
    rings = [b for b in fb.shapes(METAL1) if b[0] <= ring_x <= b[2] and b[3] - b[1] > 100]
    if not rings:
        raise LayoutError("lectia_feedback: no ring on its left side")
    drop_x = fb.box[0] - 1.5
    straps.via(ring_x, ring_y, METAL1, METAL2)
    straps.line(METAL2, [(ring_x, ring_y), (drop_x, ring_y), (drop_x, bus_y)])
    straps.via(drop_x, bus_y, METAL2, METAL4)

    # iin up from the switches' spine to the test block, on Metal3 across x20
    test_iin = test.port("iin")
    straps.via(iin_x, spine[3] - 0.2, METAL2, METAL3)
    straps.line(METAL3, [(iin_x, spine[3] - 0.2), (iin_x, test_iin[1])])
    straps.via(iin_x, test_iin[1], METAL2, METAL3)

    # switches' rail, as a Metal4 shield over iin from the bus to the test
    # block's rail
    rail = sw.port("vss")
    test_rail = test.port("vss")
    shield = (iin_x - 0.9, iin_x + 1.6)
    straps.via(shield[1] - 0.2, rail[1], METAL1, METAL4)
    straps.via(shield[1] - 0.2, test_rail[1], METAL1, METAL4)
    draw.rect(METAL4, shield[0], bus_y, shield[1], test_iin[1] + 0.5)

    # clamp's rail and the OTA's rail to the bus
    clamp_rail = clamp.port("vss")
    straps.via(clamp_rail[0], clamp_rail[1], METAL1, METAL4)
    straps.line(METAL4, [clamp_rail, (clamp_rail[0], bus_y)])
    ota_rail = ota.port("vss")
    ox = ota.map(0, 0)[0]
    straps.via(ox + 2.0, ota_rail[1], METAL1, METAL4)
    straps.line(METAL4, [(ox + 2.0, ota_rail[1]), (ox + 2.0, bus_y)])

    # ---------------------------------------------------------------- supplies
    # Both straps stand right of the test block's MIM, whose top plate is
    # TopMetal1, by at least its spacing. Where the vss strap passes the test
    # block's edge, its bottom rail is carried out to it on Metal1.
    mim_edge = max(b[2] for b in test.shapes(TOPMETAL1))
    vdd_x = snap(mim_edge + TOP_SPACE + SUPPLY / 2 + 0.6)
    vss_x = snap(vdd_x + SUPPLY + TOP_SPACE + 0.1)
    if vdd_x + 0.5 > test.box[2]:
        raise LayoutError("lectia_test: no room for the vdd strap right of its MIM")
    rail_run = [b for b in test.shapes(METAL1) if b[0] <= test_rail[0] <= b[2]
                and b[1] <= test_rail[1] <= b[3] and b[2] - b[0] > 50]
    if not rail_run:
        raise LayoutError("lectia_test: no Metal1 vss rail along its bottom")
    rail_run = min(rail_run, key=lambda b: b[3] - b[1])
    if vss_x + 0.5 > rail_run[2]:
        draw.rect(METAL1, rail_run[2] - 0.1, rail_run[1], vss_x + 0.5, rail_run[3])
    straps.top(vss_x, bus_y, METAL4)
    straps.top(vss_x, ota_rail[1])
    straps.top(vdd_x, ota.port("vdd")[1])
    straps.top(vss_x, test_rail[1])
    straps.top(vdd_x, test.port("vdd")[1])
    straps.top(vss_x, bias.port("vss")[1])
    straps.top(vdd_x, bias.port("vdd")[1])
    seq_vss = seq.port("VSS")
    seq_vdd = seq.port("VDD")
    draw.rect(TOPMETAL1, vss_x - SUPPLY / 2, bus_y - SUPPLY / 2, vss_x + SUPPLY / 2,
              seq_vss[1] + SUPPLY / 2)
    draw.rect(TOPMETAL1, vss_x - SUPPLY / 2, seq_vss[1] - SUPPLY / 2, seq.box[0] + 4.0,
              seq_vss[1] + SUPPLY / 2)
    draw.rect(TOPMETAL1, vdd_x - SUPPLY / 2, ota.port("vdd")[1] - SUPPLY / 2, vdd_x + SUPPLY / 2,
              top_edge)
    draw.rect(TOPMETAL1, vdd_x - SUPPLY / 2, seq_vdd[1] - SUPPLY / 2, seq.box[0] + 4.0,
              seq_vdd[1] + SUPPLY / 2)
    for y in (seq_vss[1], seq_vdd[1]):
        draw.square(TOPVIA1, seq.box[0] + 3.0, y, 0.42)
    straps.pin("vdd", TOPMETAL1, vdd_x - SUPPLY / 2, top_edge - 2.0, vdd_x + SUPPLY / 2, top_edge)
    straps.pin("vss", TOPMETAL1, vss_x - SUPPLY / 2, bus_y - SUPPLY / 2, vss_x + SUPPLY / 2,
               bus_y + SUPPLY / 2)

    # bias and kick rails joined across their gap
    bridge = {}
    for net in ("vss", "vdd"):
        a = [b for b in bias.shapes(METAL1) if b[2] - b[0] > 15 and abs((b[1] + b[3]) / 2
             - bias.port(net)[1]) < 0.8]
        k = [b for b in kick.shapes(METAL1) if b[2] - b[0] > 15 and abs((b[1] + b[3]) / 2
             - kick.port(net)[1]) < 0.8]
        low, high = max(a[0][1], k[0][1]), min(a[0][3], k[0][3])
        if high - low < 0.3:
            raise LayoutError(f"bias and kick {net} rails do not line up")
        draw.rect(METAL1, bias.box[2] - 0.1, low, kick.box[0] + 0.1, high)
        bridge[net] = (low + high) / 2

    # ---------------------------------------------------------------- vbp
    # The drop runs between two vss lines from the bias and kick rails down to
    # the OTA, and the test block's tap between two more.
    bias_vbp, kick_vbp = bias.port("vbp"), kick.port("vbp")
    straps.line(METAL2, [bias_vbp, (jog_x, bias_vbp[1]), (jog_x, kick_vbp[1]), kick_vbp])
    straps.via(jog_x, kick_vbp[1] + 2.0, METAL2, METAL4)
    straps.via(jog_x, vbp_track[1], METAL2, METAL4)
    straps.line(METAL4, [(jog_x, kick_vbp[1] + 2.0), (jog_x, vbp_track[1])])
    guards = (jog_x - TRACK, jog_x + TRACK)
    for x in guards:
        straps.via(x, bridge["vss"], METAL1, METAL4)
        straps.line(METAL4, [(x, bridge["vss"]), (x, ota.box[3] - 3.5)])

    test_vbp = test.port("vbp")
    straps.line(METAL2, [test_vbp, (jog_x, test_vbp[1])])
    straps.via(jog_x, test_vbp[1], METAL2, METAL4)
    for y in (test_vbp[1] - TRACK, test_vbp[1] + TRACK):
        straps.line(METAL2, [(test.box[2] + 2.0, y), (guards[0], y)])
        straps.via(guards[0], y, METAL2, METAL4)

    # ---------------------------------------------------------------- left columns
    # vref and ibias come down from the top edge beside x20's descent, vref
    # nearer to it; nbias, pdi and pdb meet the bias block's left edge.
    columns = {"vref": snap(riser[2] + 0.8), "ibias": snap(riser[2] + 0.8 + TRACK),
               "nbias": bias.box[0] - 3 * TRACK, "pdi": bias.box[0] - 2 * TRACK,
               "pdb": bias.box[0] - TRACK}
    for net in ("nbias", "pdi", "pdb"):
        stub = bias.port(net)
        x = columns[net]
        straps.line(METAL2, [stub, (x, stub[1])])
        straps.via(x, stub[1], METAL2, METAL4)

    test_ibias, test_vref = test.port("ibias"), test.port("vref")
    for net, stub in (("ibias", test_ibias), ("vref", test_vref)):
        straps.line(METAL2, [stub, (columns[net], stub[1])])
        straps.via(columns[net], stub[1], METAL2, METAL4)

    # ---------------------------------------------------------------- lower corridor
    # vref and pdi reach the OTA's input and sleep tracks under the test block,
    # and the selects run on to the switches
    inp = ota.port("inp")
    vref_x = ox + 12.0
    straps.via(columns["vref"], lower["vref"], METAL2, METAL4)
    straps.line(METAL2, [(columns["vref"], lower["vref"]), (vref_x, lower["vref"])])
    straps.via(vref_x, lower["vref"], METAL2, METAL4)
    straps.line(METAL4, [(vref_x, lower["vref"]), (vref_x, inp[1])])
    straps.via(vref_x, inp[1], METAL2, METAL4)

    pdi_x = ox + 20.0
    pdi_drop = snap(test.box[2] + 5.2)
    straps.via(pdi_x, pdi_track[1], METAL2, METAL4)
    straps.line(METAL4, [(pdi_x, pdi_track[1]), (pdi_x, lower["pdi"])])
    straps.via(pdi_x, lower["pdi"], METAL3, METAL4)
    straps.line(METAL3, [(pdi_x, lower["pdi"]), (pdi_drop, lower["pdi"])])
    straps.via(pdi_drop, lower["pdi"], METAL3, METAL4)
    straps.line(METAL4, [(pdi_drop, lower["pdi"]), (pdi_drop, upper["pdi"])])

    # ---------------------------------------------------------------- upper corridor
    # nbias from the test block's right edge round to the bias block's left
    test_nbias = test.port("nbias")
    nbias_x = snap(test.box[2] + 1.2)
    straps.line(METAL2, [test_nbias, (nbias_x, test_nbias[1])])
    straps.via(nbias_x, test_nbias[1], METAL2, METAL4)
    straps.line(METAL4, [(nbias_x, test_nbias[1]), (nbias_x, upper["nbias"])])
    straps.via(nbias_x, upper["nbias"], METAL3, METAL4)
    straps.line(METAL3, [(nbias_x, upper["nbias"]), (columns["nbias"], upper["nbias"])])
    straps.via(columns["nbias"], upper["nbias"], METAL3, METAL4)
    straps.line(METAL4, [(columns["nbias"], upper["nbias"]),
                         (columns["nbias"], bias.port("nbias")[1])])

    # vss between nbias and the test selects, from the vss strap
    straps.line(METAL3, [(columns["nbias"] + 1.0, upper["guard"]), (vss_x, upper["guard"])])
    straps.top(vss_x, upper["guard"], METAL3)

    # pdi along the corridor into the test block's top and on down to the OTA
    test_pdi = test.port("pdi")
    spine_end = test.box[3] - 0.2
    straps.line(METAL4, [(columns["pdi"], bias.port("pdi")[1]), (columns["pdi"], upper["pdi"]),
                         (pdi_drop, upper["pdi"])])
    straps.line(METAL4, [(test_pdi[0], upper["pdi"]), (test_pdi[0], spine_end)])
    straps.via(test_pdi[0], spine_end, METAL3, METAL4)

    # ---------------------------------------------------------------- pd buffer
    buffer_pdi, buffer_pdb = pdctl.port("pdi"), pdctl.port("pdb")
    for net, stub, step in (("pdi", buffer_pdi, 1.0), ("pdb", buffer_pdb, 1.8)):
        x = columns[net]
        end = stub[0] - step
        straps.line(METAL2, [stub, (end, stub[1])])
        straps.via(end, stub[1], METAL2, METAL3)
        straps.line(METAL3, [(end, stub[1]), (x, stub[1])])
        straps.via(x, stub[1], METAL3, METAL4)
        straps.line(METAL4, [(x, bias.port(net)[1]), (x, stub[1])])

    # kick's pdb from the pdb column, over the bias
    kick_pdb = kick.port("pdb")
    entry = (kick.box[0] + 1.0, kick_pdb[1])
    over = bias.box[3] + 1.5
    straps.via(columns["pdb"], over, METAL3, METAL4)
    straps.line(METAL3, [(columns["pdb"], over), (entry[0], over), entry])
    straps.via(*entry, METAL2, METAL3)

    # ---------------------------------------------------------------- pins at the top
    for net, start in (("vref", lower["vref"]), ("ibias", test_ibias[1])):
        x = on_grid(columns[net])
        straps.line(METAL4, [(columns[net], start), (columns[net], top_edge - 2.0)])
        straps.via(columns[net], top_edge - 2.0, METAL2, METAL4)
        straps.line(METAL2, [(columns[net], top_edge - 2.0), (x, top_edge - 2.0),
                             (x, top_edge - WIRE / 2)])
        straps.pin(net, METAL2, x - WIRE / 2, top_edge - PIN_DEPTH, x + WIRE / 2, top_edge)

    seq_pins = {net: seq.port(net) for net in ("clk", "pd", "gain", "test", "ready")}
    for net, (x, y) in seq_pins.items():
        if abs(x - on_grid(x)) > 1e-6:
            raise LayoutError(f"lectia_seq: its pin {net} is off the {GRID_X} um grid")
        straps.line(METAL2, [(x, y), (x, seq.box[3] + 0.5)], SEQ_WIRE)
        straps.line(METAL2, [(x, seq.box[3] + 0.5), (x, top_edge - WIRE / 2)])
        straps.pin(net, METAL2, x - WIRE / 2, top_edge - PIN_DEPTH, x + WIRE / 2, top_edge)

    # pd to the buffer, under the other pins on Metal3
    buffer_pd = pdctl.port("pd")
    pd_x, _ = seq_pins["pd"]
    branch_y = seq.box[3] + 1.5
    straps.via(pd_x, branch_y, METAL2, METAL3)
    straps.line(METAL3, [(pd_x, branch_y), (buffer_pd[0] + 1.0, branch_y),
                         (buffer_pd[0] + 1.0, buffer_pd[1])])
    straps.via(buffer_pd[0] + 1.0, buffer_pd[1], METAL2, METAL3)
    straps.line(METAL2, [buffer_pd, (buffer_pd[0] + 1.0, buffer_pd[1])])

    # pd buffer's supply on the branches
    straps.top(pdctl.port("vdd")[0], seq_vdd[1])

    # ---------------------------------------------------------------- selects
    # Each select leaves the sequencer's bottom edge on Metal2 and drops on
    # Metal4 past the kick's MIM, the gain selects to the lower corridor and
    # the test selects to the upper one.
    kick_mim = max(kick.shapes(METAL5), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    leave_y = seq.box[1] - RING_GAP - RING - 1.5
    drops = {}
    for net in ("g20", "g80", "t20", "t80"):
        x, y = seq.port(net)
        straps.line(METAL2, [(x, y), (x, seq.box[1] - 0.5)], SEQ_WIRE)
        if x > kick_mim[2] + 1.0:
            straps.line(METAL2, [(x, seq.box[1] - 0.5), (x, leave_y)])
            straps.via(x, leave_y, METAL2, METAL4)
            drops[net] = (x, leave_y)
            continue
        drop = snap(kick_mim[2] + 1.0 + 4 * TRACK)
        straps.line(METAL2, [(x, seq.box[1] - 0.5), (x, leave_y + TRACK)])
        straps.via(x, leave_y + TRACK, METAL2, METAL3)
        straps.line(METAL3, [(x, leave_y + TRACK), (drop, leave_y + TRACK)])
        straps.via(drop, leave_y + TRACK, METAL3, METAL4)
        drops[net] = (drop, leave_y + TRACK)
    spread = sorted(x for x, _ in drops.values())
    if any(b - a < TRACK for a, b in zip(spread, spread[1:])):
        raise LayoutError("lectia_seq: its select pins leave no room for their drops")

    # gain selects along the lower corridor to the OTA's spines and the switches
    for net in ("g20", "g80"):
        label = ota.port(net)
        tracks = [b for b in ota.shapes(METAL2) if b[0] <= label[0] <= b[2]
                  and b[1] <= label[1] <= b[3] and b[2] - b[0] > 2]
        spines = [b for b in ota.shapes(METAL3) if b[3] - b[1] > 20 and tracks
                  and tracks[0][0] <= b[0] and b[2] <= tracks[0][2]
                  and abs(b[1] - tracks[0][1]) < 0.1]
        if len(spines) != 1:
            raise LayoutError(f"lectia_ota: no single Metal3 spine for {net}")
        spine_x, spine_top = (spines[0][0] + spines[0][2]) / 2, spines[0][3] - 0.2
        y = lower[net]
        straps.line(METAL4, [drops[net], (drops[net][0], y)])
        straps.via(drops[net][0], y, METAL3, METAL4)
        bus = sw.port(net)
        drop_x = bus[0] - 1.2 if net == "g20" else bus[0] + 0.8
        straps.line(METAL3, [(drops[net][0], y), (drop_x, y)])
        straps.via(spine_x, y, METAL3, METAL4)
        straps.line(METAL4, [(spine_x, y), (spine_x, spine_top)])
        straps.via(spine_x, spine_top, METAL3, METAL4)
        straps.via(drop_x, y, METAL3, METAL4)
        straps.line(METAL4, [(drop_x, y), (drop_x, bus[1])])
        straps.via(drop_x, bus[1], METAL1, METAL4)

    # test selects along the upper corridor into the test block's top
    for net in ("t20", "t80"):
        x = test.port(net)[0]
        y = upper[net]
        straps.line(METAL4, [drops[net], (drops[net][0], y)])
        straps.via(drops[net][0], y, METAL3, METAL4)
        straps.line(METAL3, [(drops[net][0], y), (x, y), (x, test.box[3])])

    # ---------------------------------------------------------------- sequencer ring
    ring = (min(seq.box[0], pdctl.box[0]) - RING_GAP - RING, seq.box[1] - RING_GAP - RING,
            seq.box[2] + RING_GAP + RING, seq.box[3] + 0.6)
    draw.tap_ring(kit, *ring, RING)
    straps.top(ring[0] + RING / 2, seq_vss[1])
    pdctl_vss = pdctl.port("vss")
    draw.rect(METAL1, ring[0] + 0.1, pdctl_vss[1] - 0.3, pdctl.box[2], pdctl_vss[1] + 0.3)

    return library, outline


def corridor(bottom, nets):
    """Track heights of a corridor over a block's top edge, one TRACK apart, a
    None leaving a track empty, and the height of the block above it."""
    heights = {}
    y = bottom + 0.9
    for net in nets:
        if net is not None:
            heights[net] = snap(y)
        y += TRACK
    heights["top"] = snap(y + 0.2)
    return heights


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / f"{TOP}.gds"
    try:
        schematic = read_top((ROOT / "cells" / f"{TOP}.sp").read_text(), "cells/lectia.sp")
        kit = Kit()
        library, outline = build(kit, schematic)
        for pcell in kit.cells.values():
            if pcell.name not in {cell.name for cell in library.cells}:
                library.add(pcell)
        box = library[TOP].bounding_box()
        if box[0][0] < outline[0] - 1e-6 or box[1][0] > outline[2] + 1e-6 or \
                box[0][1] < outline[1] - 1e-6 or box[1][1] > outline[3] + 1e-6:
            raise LayoutError(f"shapes reach beyond the outline {outline}: {box}")
    except (LayoutError, OSError) as error:
        print(f"lectia.py: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"{out}: {TOP}, {outline[2]:.2f} x {outline[3]:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
