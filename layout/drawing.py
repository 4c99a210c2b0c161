# ============================================================================
# drawing.py : cell reader, kit PCells and drawing helpers for layout scripts
# ============================================================================
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# ============================================================================
# Layers
# ============================================================================
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
VIA3      = (49, 0)
VIA4      = (66, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
NWELL     = (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

GRID = 0.005
CUT  = 0.19
PAD  = 0.29

# Metal1 to Metal5 and the cuts between them, bottom first
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS   = [VIA1, VIA2, VIA3, VIA4]
STACK_PAD = 0.4      # a stack's pads on Metal2 to Metal4 hold Mn.d's 0.144 um2
TOP_CUT   = 0.42     # TopVia1, TV1.a
TOP_WIDTH = 1.64     # TopMetal1, TM1.a; also encloses TopVia1 by 0.42 (TV1.d)
TOP_ISLAND = 1.0     # Metal5 under TopVia1, at least 0.1 around it (TV1.c)
TAP_GAP   = 0.4      # between tap pieces, for pSD.b


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


def unique(items):
    return list(dict.fromkeys(items))


# ============================================================================
# Schematic
# ============================================================================
# Every device's model, size and nets come from the block's subcircuit; a
# layout script keeps only its floorplan.
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MIM_MODEL  = "cap_cmim"
RES_MODEL  = "rppd"
MOS_KEYS   = {"w", "l", "ng", "as", "ad", "ps", "pd"}
MIM_KEYS   = {"w", "l"}
RES_KEYS   = {"w", "l", "b"}
SCALE      = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
NUMBER     = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$")


def length(text, where):
    """A SPICE length in um."""
    match = NUMBER.match(text.lower())
    if not match or match.group(2) not in SCALE or float(match.group(1)) <= 0:
        raise LayoutError(f"{where}: can't read the length {text!r}")
    return round(float(match.group(1)) * SCALE[match.group(2)], 6)


def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LayoutError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_instance(line, where):
    tokens = line.split()
    nets, params = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or key.lower() in params:
                raise LayoutError(f"{where}: can't read {token!r}")
            params[key.lower()] = value
        elif params:
            raise LayoutError(f"{where}: {token!r} follows the parameters")
        else:
            nets.append(token)
    if not nets:
        raise LayoutError(f"{where}: no nets and no model")
    model = nets.pop().lower()

    if model in MOS_MODELS:
        kind, count, needed, allowed = "mos", 4, {"w", "l", "ng"}, MOS_KEYS
    elif model == MIM_MODEL:
        kind, count, needed, allowed = "mim", 2, MIM_KEYS, MIM_KEYS
    elif model == RES_MODEL:
        kind, count, needed, allowed = "res", 3, RES_KEYS, RES_KEYS
    else:
        raise LayoutError(f"{where}: the layout draws no {model}")
    if len(nets) != count:
        raise LayoutError(f"{where}: {model} takes {count} nets, not {len(nets)}")
    if needed - params.keys():
        raise LayoutError(f"{where}: no {', '.join(sorted(needed - params.keys()))}")
    if params.keys() - allowed:
        raise LayoutError(f"{where}: the layout can't draw {', '.join(sorted(params.keys() - allowed))}")

    if kind == "mim":
        return kind, dict(model=model, top=nets[0], bottom=nets[1],
                          w=length(params["w"], where), l=length(params["l"], where))
    if kind == "res":
        if not params["b"].isdigit():
            raise LayoutError(f"{where}: can't read b={params['b']}")
        return kind, dict(model=model, plus=nets[0], minus=nets[1], bulk=nets[2],
                          w=length(params["w"], where), l=length(params["l"], where),
                          bends=int(params["b"]))
    if not params["ng"].isdigit() or int(params["ng"]) < 1:
        raise LayoutError(f"{where}: can't read ng={params['ng']}")
    drain, gate, source, bulk = nets
    return kind, dict(model=model, w=length(params["w"], where), l=length(params["l"], where),
                      ng=int(params["ng"]), d=drain, g=gate, s=source, b=bulk)


def read_cell(text, top, source="schematic"):
    """Ports and devices of the subcircuit top, by instance name without its x: a table of
    transistors, one of MIMs and one of rppd resistors."""
    ports, found = None, {"mos": {}, "mim": {}, "res": {}}
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == top:
                ports = words[2:]
            continue
        if keyword == ".ends":
            break
        if keyword[0] != "x" or len(keyword) < 2:
            raise LayoutError(f"{where}: can't read {line!r}")
        kind, device = read_instance(line, where)
        name = words[0][1:].lower()
        if any(name in table for table in found.values()):
            raise LayoutError(f"{where}: {words[0]} is there twice")
        found[kind][name] = device
    else:
        raise LayoutError(f"{source}: no subcircuit {top}" if ports is None
                          else f"{source}: subcircuit {top} has no .ends")
    if not ports:
        raise LayoutError(f"{source}: subcircuit {top} has no ports")
    return ports, found["mos"], found["mim"], found["res"]


# ============================================================================
# Kit PCells
# ============================================================================
class Kit:
    def __init__(self):
        python = KIT / "libs.tech/klayout/python"
        sys.path[:0] = [str(python), str(python / "pycell4klayout-api/source/python")]
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.pya = pya
        self.cells = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            # Each PCell is made alone in a layout of its own and read back
            # without KLayout's context cell.
            layout = self.pya.Layout()
            layout.dbu = 0.001
            pcell = layout.create_cell(name, "SG13_dev", params)
            pcell.flatten(True)
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "pcell.gds")
                layout.write(path)
                read = gdstk.read_gds(path)
            cell = next(c for c in read.cells if c.name == pcell.name)
            cell.name = f"{name}_{len(self.cells)}"
            self.cells[key] = cell
        return self.cells[key]


def boxes(cell, layer):
    found = {tuple(round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
             for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(found)


def largest(cell, layer):
    found = boxes(cell, layer)
    if not found:
        raise LayoutError(f"{cell.name}: nothing on layer {layer[0]}/{layer[1]}")
    return max(found, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))


# ============================================================================
# Drawing helpers
# ============================================================================
class Drawing:
    def __init__(self, top):
        self.top = top

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, cut, upper, x, y):
        self.square(lower, x, y, PAD)
        self.square(cut, x, y, CUT)
        self.square(upper, x, y, PAD)

    def stack(self, x, y, low, high):
        """Pads and cuts from Metal low up to Metal high (1 to 5) at one point; a pad on
        Metal2 to Metal4 holds the minimum area."""
        if not 1 <= low <= high <= len(METALS):
            raise LayoutError(f"no stack from Metal{low} to Metal{high}")
        for level in range(low, high + 1):
            self.square(METALS[level - 1], x, y, PAD if level in (1, 5) else STACK_PAD)
        for level in range(low, high):
            self.square(CUTS[level - 1], x, y, CUT)

    def top_stack(self, x, y, low=1):
        """From Metal low up to TopMetal1 at one point: TopVia1 on a Metal5 island under a
        TopMetal1 square."""
        self.stack(x, y, low, 5)
        self.square(METAL5, x, y, TOP_ISLAND)
        self.square(TOPVIA1, x, y, TOP_CUT)
        self.square(TOPMETAL1, x, y, TOP_WIDTH)

    def tap_ring(self, kit, x0, y0, x1, y1, size=0.78, kind="ptap1"):
        """A ring of kit taps with Metal1 over it, outer edges x0, y0, x1, y1: whole rails at
        the bottom and the top, sides between them TAP_GAP apart."""
        for bottom in (y0, y1 - size):
            self.place(kit.cell(kind, w=um(snap(x1 - x0)), l=um(size)), x0, bottom)
            self.rect(METAL1, x0, bottom + 0.09, x1, bottom + size - 0.09)
        height = snap(y1 - y0 - 2 * size - 2 * TAP_GAP)
        for left in (x0, x1 - size):
            self.place(kit.cell(kind, w=um(size), l=um(height)), left, y0 + size + TAP_GAP)
            self.rect(METAL1, left + 0.09, y0 + 0.09, left + size - 0.09, y1 - 0.09)

    def place(self, cell, x, y, rotation=0):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def place_reflected(self, cell, x, y, rotation=0):
        # reflected across the horizontal axis first, then rotated
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation,
                                     x_reflection=True))

    def label(self, layer, text, x, y):
        texttype = TEXT[layer]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=texttype[0],
                                 texttype=texttype[1]))


def write(library, out, top):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"{out}: {top}")


def script(argv, top, read_cell, check_floorplan, build):
    """A block's layout script: its cell read and checked against the floorplan, drawn, and
    written to the path given or to build/layout; nothing is written on an error."""
    root = Path(__file__).resolve().parents[1]
    schematic = root / "cells" / f"{top}.sp"
    out = Path(argv[1]) if len(argv) > 1 else root / "build" / "layout" / f"{top}.gds"
    try:
        source = str(schematic.relative_to(root))
        cell = check_floorplan(read_cell(schematic.read_text(), source), source)
        kit = Kit()
        library = build(kit, cell)
        for pcell in kit.cells.values():
            library.add(pcell)
    except (LayoutError, OSError) as error:
        print(f"{top}.py: {error}", file=sys.stderr)
        return 1
    write(library, out, top)
    return 0
