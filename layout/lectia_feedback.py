#!/usr/bin/env python3
# ============================================================================
# lectia_feedback.py : layout of the lectia_feedback networks
# ============================================================================
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (CUT, METAL1, METAL2, METAL5, TOP_WIDTH, TOPMETAL1, VIA1,  # noqa: E402
                     Drawing, LayoutError, boxes, um)
import drawing  # noqa: E402

TOP = "lectia_feedback"

OUT, SUBSTRATE = "out", "vss"
PSD = (14, 0)

# ============================================================================
# Floorplan
# ============================================================================
# The strips stand side by side, left to right, with a dummy at each end. R20
# sits in the middle of R80's four units, so both networks have their centroid
# at the array's centre and a linear gradient of sheet resistance or of width
# across the array moves R20 and R80 by the same fraction. Each strip has the
# end that lies nearer out, along its own chain, at the bottom if it is an even
# number of strips from out and at the top if odd, so R80's units end
# alternately at top and bottom and its far end x80 falls at the bottom, where
# C80 sits, and R20's far end x20 at the top.
STRIPS = ["r80a", "r80b", "r20", "r80c", "r80d"]

# The kit's rppd model carries each strip's body capacitance to vss (about
# 35.8 fF). Magic extracts the body (PolyRes) as a node of its own that joins
# neither end and floats, so that capacitance lands on no chain node and is
# counted once, by the model. The chain's inner nodes carry only their links.

# MIMs, left to right, in one row under the array: the one whose network ends at
# the bottom (C80) under its end, the other (C20) to its right under the
# descent of its end from the top.
MIM_ROW = ["c80", "c20"]

# ============================================================================
# Rule values
# ============================================================================
STRIP_GAP = 1.0      # poly to poly; pSD, SalBlock and EXTBlock stay 0.6 apart
RING      = 0.78     # ptap ring width
RING_GAP  = 1.3      # a strip's pSD to the ring's Activ
WIRE      = 0.3
BUS_DROP  = 1.0      # out's Metal2 bus, under the bottom pads
MIM_DROP  = 1.5      # ring to the MIMs' bottom plates
MIM_GAP   = 3.0      # between the MIMs' bottom plates, out's bridge in it
BRIDGE    = 1.0      # out's Metal5 bridge between the bottom plates
TOP_RISE  = 3.0      # x20's TopMetal1 above the top ring
TOP_SIDE  = 1.2      # x20's TopMetal1 outside the ring
SHIELD    = 0.4      # vss Metal1 line between x80's and out's drops


def read_cell(text, source="schematic"):
    """Ports, MIMs and rppd strips of the feedback block's subcircuit."""
    ports, mims, resistors = drawing.read_kinds(text, TOP, source, ("mim", "res"),
                                                "the feedback block")
    for port in (OUT, SUBSTRATE):
        if port not in ports:
            raise LayoutError(f"{source}: {TOP} has no port {port}")
    return ports, mims, resistors


def chains(resistors, ports=(), source="schematic"):
    """Each network as its strips from out to its far end, the first port or the first node
    that joins no other strip: {end: [(name, near, far), ...]}."""
    terminals = {}
    for name, strip in resistors.items():
        for net in (strip["plus"], strip["minus"]):
            terminals.setdefault(net, []).append(name)
    found, used = {}, set()
    for first in sorted(terminals.get(OUT, [])):
        chain, near, name = [], OUT, first
        while True:
            strip = resistors[name]
            far = strip["minus"] if strip["plus"] == near else strip["plus"]
            chain.append((name, near, far))
            used.add(name)
            following = [other for other in terminals[far] if other != name]
            if len(following) != 1 or far == OUT or far in ports:
                break
            near, name = far, following[0]
            if name in used:
                raise LayoutError(f"{source}: x{name} closes a loop")
        if far == OUT or len(terminals[far]) > 1 and far not in ports:
            raise LayoutError(f"{source}: the chain from out through x{first} ends on {far}, "
                              f"which is no network end")
        found[far] = chain
    stray = sorted(set(resistors) - used)
    if stray:
        raise LayoutError(f"{source}: {', '.join('x' + name for name in stray)} "
                          f"{'is' if len(stray) == 1 else 'are'} in no chain from out")
    return found


def check_floorplan(schematic, source="schematic"):
    """The floorplan's strips and MIMs against the schematic, and the unit strip."""
    ports, mims, resistors = schematic
    drawing.check_placed(STRIPS + MIM_ROW, [resistors, mims], source)
    unit = resistors[STRIPS[0]]
    for name, strip in resistors.items():
        for key in ("model", "w", "l", "bends"):
            if strip[key] != unit[key]:
                raise LayoutError(f"{source}: x{name} is not the unit strip ({key} {strip[key]} "
                                  f"against {unit[key]} of x{STRIPS[0]})")
        if strip["bulk"] != SUBSTRATE:
            raise LayoutError(f"{source}: x{name}'s body is on {strip['bulk']}, not on the "
                              f"substrate tie {SUBSTRATE}")
    if unit["bends"]:
        raise LayoutError(f"{source}: the floorplan draws straight strips, not b={unit['bends']}")
    networks = chains(resistors, ports, source)
    for end in networks:
        if end not in ports:
            raise LayoutError(f"{source}: the network end {end} is no port")
    for name in MIM_ROW:
        mim = mims[name]
        if mim["bottom"] != OUT or mim["top"] not in networks:
            raise LayoutError(f"{source}: x{name} lies from {mim['top']} to {mim['bottom']}, "
                              f"not across a network with its bottom plate on {OUT}")
    if len({mims[name]["top"] for name in MIM_ROW}) != len(MIM_ROW):
        raise LayoutError(f"{source}: two MIMs shunt one network")
    return schematic


# ============================================================================
# Layout
# ============================================================================
def build(kit, schematic):
    ports, mims, resistors = schematic
    networks = chains(resistors, ports)
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)
    draw = Drawing(top)

    # ---------------------------------------------------------------- strips
    unit = resistors[STRIPS[0]]
    strip = kit.cell("rppd", w=um(unit["w"]), l=um(unit["l"]), b=0)
    pads = sorted(boxes(strip, METAL1), key=lambda box: box[1])
    bottom_pad, top_pad = pads[0], pads[-1]
    pitch = unit["w"] + STRIP_GAP
    order = ["dummy"] + STRIPS + ["dummy"]
    x_of = {name: (index * pitch) for index, name in enumerate(order) if name != "dummy"}
    for index in range(len(order)):
        draw.place(strip, index * pitch, 0)
    centre = {name: x + unit["w"] / 2 for name, x in x_of.items()}

    # the net at each end of each strip
    ends = {}
    for end, chain in networks.items():
        for step, (name, near, far) in enumerate(chain):
            ends[name] = (near, far) if step % 2 == 0 else (far, near)   # (bottom, top)
    pad_y = {"bottom": (bottom_pad[1] + bottom_pad[3]) / 2, "top": (top_pad[1] + top_pad[3]) / 2}
    pad_box = {"bottom": bottom_pad, "top": top_pad}

    # ---------------------------------------------------------------- ring
    extent = boxes(strip, PSD)
    left = min(b[0] for b in extent) - RING_GAP - RING
    right = (len(order) - 1) * pitch + max(b[2] for b in extent) + RING_GAP + RING
    low = min(b[1] for b in extent) - RING_GAP - RING
    high = max(b[3] for b in extent) + RING_GAP + RING
    draw.tap_ring(kit, left, low, right, high, RING)
    ring_inner = {"bottom": low + RING - 0.09, "top": high - RING + 0.09}

    # dummies: both ends on the ring, so that LVS drops them as shorted
    for index in (0, len(order) - 1):
        x = index * pitch + unit["w"] / 2
        draw.rect(METAL1, x - WIRE, ring_inner["bottom"], x + WIRE, bottom_pad[3])
        draw.rect(METAL1, x - WIRE, top_pad[1], x + WIRE, ring_inner["top"])

    # ---------------------------------------------------------------- chain links
    # Neighbours join on Metal1 along their pads; a link that passes another
    # strip's pad goes over it on Metal2. Each link is labelled with its node, so
    # that the extracted netlist keeps the schematic's names.
    for inner in sorted({net for pair in ends.values() for net in pair} - set(ports)):
        joined = [(name, side) for name, pair in ends.items() for side, net in zip(("bottom", "top"), pair)
                  if net == inner]
        if len(joined) != 2 or joined[0][1] != joined[1][1]:
            raise LayoutError(f"{inner}: the chain's node does not join two strips at one end")
        (first, side), (second, _) = sorted(joined, key=lambda item: x_of[item[0]])
        box, y = pad_box[side], pad_y[side]
        between = [name for name in STRIPS if x_of[first] < x_of[name] < x_of[second]]
        if between:
            for name in (first, second):
                draw.square(VIA1, centre[name], y, CUT)
            draw.rect(METAL2, centre[first] - WIRE / 2, y - WIRE / 2, centre[second] + WIRE / 2,
                      y + WIRE / 2)
            draw.label(METAL2, inner, centre[first], y)
        else:
            draw.rect(METAL1, x_of[first] + box[0], box[1], x_of[second] + box[2], box[3])
            draw.label(METAL1, inner, centre[first], y)

    # ---------------------------------------------------------------- MIM row
    cells = {name: kit.cell("cmim", w=um(mims[name]["w"]), l=um(mims[name]["l"])) for name in MIM_ROW}
    plate = {name: boxes(cell, METAL5)[0] for name, cell in cells.items()}
    top_metal = {name: boxes(cell, TOPMETAL1)[0] for name, cell in cells.items()}
    end_of = {mims[name]["top"]: name for name in MIM_ROW}
    end_side = {end: ("bottom" if ends[chain[-1][0]][0] == end else "top")
                for end, chain in networks.items()}
    plate_top = low - MIM_DROP
    origin, x = {}, left
    for name in MIM_ROW:
        origin[name] = (x - plate[name][0], plate_top - plate[name][3])
        draw.place(cells[name], *origin[name])
        x += plate[name][2] - plate[name][0] + MIM_GAP
    placed_plate = {name: (origin[name][0] + plate[name][0], origin[name][1] + plate[name][1],
                           origin[name][0] + plate[name][2], origin[name][1] + plate[name][3])
                    for name in MIM_ROW}
    placed_top = {name: (origin[name][0] + top_metal[name][0], origin[name][1] + top_metal[name][1],
                         origin[name][0] + top_metal[name][2], origin[name][1] + top_metal[name][3])
                  for name in MIM_ROW}

    # ---------------------------------------------------------------- network ends
    # Each end rises to TopMetal1 at its pad. One at the bottom drops straight onto
    # its MIM's top plate; one at the top crosses the top ring and comes down
    # outside the ring's right side onto its MIM.
    half = TOP_WIDTH / 2
    labels = {}
    for end, chain in networks.items():
        name = chain[-1][0]
        side = end_side[end]
        x, y = centre[name], pad_y[side]
        draw.top_stack(x, y)
        labels[end] = (x, y)
        target = placed_top[end_of[end]]
        if side == "bottom":
            if not target[0] + half <= x <= target[2] - half:
                raise LayoutError(f"{end}: its MIM x{end_of[end]} does not lie under its pad")
            draw.rect(TOPMETAL1, x - half, target[3] - half, x + half, y + half)
        else:
            rise = high + TOP_RISE
            side_x = right + TOP_SIDE + half
            if not target[0] + half <= side_x <= target[2] - half:
                raise LayoutError(f"{end}: its MIM x{end_of[end]} does not lie under its descent")
            draw.rect(TOPMETAL1, x - half, y - half, x + half, rise + half)
            draw.rect(TOPMETAL1, x - half, rise - half, side_x + half, rise + half)
            draw.rect(TOPMETAL1, side_x - half, target[3] - half, side_x + half, rise + half)

    # ---------------------------------------------------------------- out
    # The strips' out pads drop on Metal1 to a Metal2 bus under the array, which
    # runs to the gap between the MIMs and down to a Metal5 bridge that joins
    # both bottom plates.
    out_strips = [chain[0][0] for chain in networks.values()]
    bus_y = bottom_pad[1] - BUS_DROP
    for name in out_strips:
        if ends[name][0] != OUT:
            raise LayoutError(f"x{name}: out is not at its bottom")
        draw.rect(METAL1, centre[name] - WIRE / 2, bus_y - WIRE / 2, centre[name] + WIRE / 2,
                  bottom_pad[3])
        draw.via(METAL1, VIA1, METAL2, centre[name], bus_y)
    first, second = (placed_plate[name] for name in MIM_ROW[:2])
    gap_x = (first[2] + second[0]) / 2
    bridge_y = plate_top - BRIDGE
    xs = [centre[name] for name in out_strips] + [gap_x]
    draw.rect(METAL2, min(xs) - WIRE / 2, bus_y - WIRE / 2, max(xs) + WIRE / 2, bus_y + WIRE / 2)
    draw.rect(METAL2, gap_x - WIRE / 2, bridge_y, gap_x + WIRE / 2, bus_y + WIRE / 2)
    draw.stack(gap_x, bridge_y, 2, 5)
    draw.rect(METAL5, first[2] - 0.5, bridge_y - BRIDGE / 2, second[0] + 0.5, bridge_y + BRIDGE / 2)

    # ---------------------------------------------------------------- vss shield
    # A vss line rises from the ring beside a bottom end's strip, on the side of
    # the out pads, so that it stands between that end's drop and out's.
    for end in networks:
        if end_side[end] != "bottom":
            continue
        name = networks[end][-1][0]
        toward = 1 if sum(x_of[other] for other in out_strips) > x_of[name] * len(out_strips) else -1
        shield_x = centre[name] + toward * pitch / 2
        draw.rect(METAL1, shield_x - SHIELD / 2, ring_inner["bottom"], shield_x + SHIELD / 2,
                  bottom_pad[1] - 0.25)

    # ---------------------------------------------------------------- labels
    draw.label(METAL1, SUBSTRATE, left + 2.0, low + RING / 2)
    draw.label(METAL1, OUT, *(centre[out_strips[-1]], pad_y["bottom"]))
    for end, (x, y) in labels.items():
        draw.label(METAL1, end, x, y)
    missing = [port for port in ports if port not in (OUT, SUBSTRATE) and port not in labels]
    if missing:
        raise LayoutError(f"no label for the port {', '.join(missing)}")

    return library


def main(argv):
    return drawing.script(argv, TOP, read_cell, check_floorplan, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
