#!/usr/bin/env python3
# ============================================================================
# lef.py : the macro's abstract from its GDS and extraction
# ============================================================================
import argparse
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import si_number  # noqa: E402

TOP = "lectia"

LAYERS = {(8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4",
          (67, 0): "Metal5", (126, 0): "TopMetal1", (134, 0): "TopMetal2"}
TEXTS  = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0), (50, 25): (50, 0),
          (67, 25): (67, 0), (126, 25): (126, 0)}
ROUTED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# The SoC keeps TopMetal2 off these blocks: the feedback networks, the gain
# switches and the OTA with its Miller capacitors and inputs, since one wire
# across C80 puts about 2 fF onto x80, and the test block, whose MIM holds
# the mirror's gates (nbias) on TopMetal1.
SHIELDED = ["lectia_feedback", "lectia_gainsw", "lectia_ota", "lectia_test", "lectia_bias",
            "lectia_kick"]

PORTS = {
    "vdd":   ("INOUT", "POWER"),
    "vss":   ("INOUT", "GROUND"),
    "pd":    ("INPUT", "SIGNAL"),
    "gain":  ("INPUT", "SIGNAL"),
    "test":  ("INPUT", "SIGNAL"),
    "clk":   ("INPUT", "CLOCK"),
    "vref":  ("INPUT", "ANALOG"),
    "ibias": ("INPUT", "ANALOG"),
    "iin":   ("INOUT", "ANALOG"),
    "out":   ("OUTPUT", "ANALOG"),
    "ready": ("OUTPUT", "SIGNAL"),
}


class LefError(Exception):
    pass


# ============================================================================
# Pins and outline from the GDS
# ============================================================================
def read_gds(path):
    library = gdstk.read_gds(str(path), unit=1e-6)
    tops = [cell for cell in library.cells if cell.name == TOP]
    if not tops:
        raise LefError(f"{path}: no cell {TOP}")
    return tops[0]


def pin_shapes(top, ports):
    """Each port's metal under its labels in the top cell."""
    shapes = defaultdict(list)
    own = [(LAYERS[(p.layer, p.datatype)], p.bounding_box()) for p in top.polygons
           if (p.layer, p.datatype) in LAYERS]
    for label in top.labels:
        layer = TEXTS.get((label.layer, label.texttype))
        if layer is None or label.text not in ports:
            continue
        name = LAYERS[layer]
        x, y = label.origin
        hits = [box for layer_name, box in own if layer_name == name
                and box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
        if not hits:
            raise LefError(f"label {label.text} at ({x:.2f}, {y:.2f}) lies on no {name} shape "
                           f"of the top cell")
        box = min(hits, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        shapes[label.text].append((name, box))
    missing = [port for port in ports if port not in shapes]
    if missing:
        raise LefError(f"no pin shape for {', '.join(missing)}")
    return shapes


def supply_straps(top, shapes):
    """A supply pin takes every TopMetal1 strap of the top cell that its label's
    strap touches, so the whole strap is the SoC's to land on."""
    straps = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == (126, 0)]
    for net in ("vdd", "vss"):
        seeds = [box for layer, box in shapes[net] if layer == "TopMetal1"]
        grown = list(seeds)
        changed = True
        while changed:
            changed = False
            for box in straps:
                if box in grown:
                    continue
                if any(touch(box, other) for other in grown):
                    grown.append(box)
                    changed = True
        shapes[net] = [(layer, box) for layer, box in shapes[net] if layer != "TopMetal1"] + \
                      [("TopMetal1", box) for box in grown]
    return shapes


def touch(a, b):
    return a[0][0] <= b[1][0] and b[0][0] <= a[1][0] and a[0][1] <= b[1][1] and b[0][1] <= a[1][1]


def subtract(outline, holes):
    """The outline less the holes, as rectangles in vertical slabs."""
    x0, y0, x1, y1 = outline
    xs = sorted({x0, x1} | {min(max(h[0], x0), x1) for h in holes} | {min(max(h[2], x0), x1)
                                                                      for h in holes})
    rects = []
    for left, right in zip(xs, xs[1:]):
        if right - left < 1e-6:
            continue
        cuts = sorted((h[1], h[3]) for h in holes if h[0] < right and h[2] > left)
        y = y0
        for bottom, top in cuts:
            if bottom > y:
                rects.append((left, y, right, bottom))
            y = max(y, top)
        if y < y1:
            rects.append((left, y, right, y1))
    return rects


# ============================================================================
# Antenna areas from the extraction
# ============================================================================
def value(text):
    return si_number(text, "extraction", LefError)


def antenna(netlist, nets):
    """Gate and diffusion area (um2) of the transistors on each net."""
    gate, diffusion = defaultdict(float), defaultdict(float)
    devices = 0
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "X" or len(words) < 6:
            continue
        model = words[5]
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            width, length = value(params["w"]) * 1e6, value(params["l"]) * 1e6
            drain_area = value(params["ad"]) * 1e12
            source_area = value(params["as"]) * 1e12
        except KeyError as missing:
            raise LefError(f"extraction: {words[0]} has no {missing}") from None
        drain, gate_net, source = words[1], words[2], words[3]
        devices += 1
        if gate_net in nets:
            gate[gate_net] += width * length
        if drain in nets:
            diffusion[drain] += drain_area
        if source in nets:
            diffusion[source] += source_area
    if not devices:
        raise LefError("extraction: no transistor")
    return gate, diffusion


# ============================================================================
# LEF
# ============================================================================
def write_lef(path, outline, shapes, blocks, gate, diffusion):
    x0, y0, x1, y1 = outline
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {TOP}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {TOP} 0 0 ;",
             f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;", "  SYMMETRY X Y ;"]
    for port, (direction, use) in PORTS.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use not in ("POWER", "GROUND"):
            layer = shapes[port][0][0]
            lines.append(f"    ANTENNAGATEAREA {gate.get(port, 0.0):.4f} LAYER {layer} ;")
            lines.append(f"    ANTENNADIFFAREA {diffusion.get(port, 0.0):.4f} LAYER {layer} ;")
        lines.append("    PORT")
        for layer, box in shapes[port]:
            lines += [f"      LAYER {layer} ;",
                      f"        RECT {box[0][0]:.3f} {box[0][1]:.3f} {box[1][0]:.3f} {box[1][1]:.3f} ;"]
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for layer in ROUTED:
        holes = [(b[0][0], b[0][1], b[1][0], b[1][1]) for pins in shapes.values()
                 for name, b in pins if name == layer]
        lines.append(f"    LAYER {layer} ;")
        for rect in subtract(outline, holes):
            lines.append("      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*rect))
    lines.append("    LAYER TopMetal2 ;")
    for rect in blocks:
        lines.append("      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*rect))
    lines += ["  END", f"END {TOP}", "", "END LIBRARY", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def shielded_boxes(top):
    """TopMetal2 kept: each shielded block, and the span from the feedback
    block to the OTA down to the bottom edge, where x20, x80, inn, iin and out
    run between them."""
    placed = {}
    for reference in top.references:
        (a, b) = reference.bounding_box()
        placed[reference.cell.name] = (a[0], a[1], b[0], b[1])
    missing = [name for name in SHIELDED if name not in placed]
    if missing:
        raise LefError(f"the macro places no {', '.join(missing)}")
    boxes = [placed[name] for name in SHIELDED]
    fb, ota = placed["lectia_feedback"], placed["lectia_ota"]
    boxes.append((fb[0], 0.0, ota[2], ota[3]))
    return boxes


def main(argv=None):
    parser = argparse.ArgumentParser(description="the macro's LEF from its GDS and extraction")
    parser.add_argument("gds")
    parser.add_argument("extracted")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        top = read_gds(args.gds)
        boundary = top.get_polygons(layer=189, datatype=4, depth=0)
        if len(boundary) != 1:
            raise LefError(f"{args.gds}: {len(boundary)} outlines on prBoundary, not one")
        (x0, y0), (x1, y1) = boundary[0].bounding_box()
        if abs(x0) > 1e-6 or abs(y0) > 1e-6:
            raise LefError(f"{args.gds}: the outline does not start at the origin")
        outline = (0.0, 0.0, round(x1, 3), round(y1, 3))
        shapes = supply_straps(top, pin_shapes(top, list(PORTS)))
        netlist = Path(args.extracted).read_text()
        if f".subckt {TOP}" not in netlist:
            raise LefError(f"{args.extracted}: no subcircuit {TOP}")
        gate, diffusion = antenna(netlist, set(PORTS))
        write_lef(args.out, outline, shapes, shielded_boxes(top), gate, diffusion)
    except (LefError, OSError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {TOP} {outline[2]:.2f} x {outline[3]:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
