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
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25),
        TOPMETAL1: (126, 25)}

GRID = 0.005
CUT  = 0.19
PAD  = 0.29

# Metal1 to Metal5 and the cuts between them, bottom first
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS   = [VIA1, VIA2, VIA3, VIA4]
STACK_PAD = 0.4      # a stack's pads on Metal2 to Metal4 hold Mn.d's 0.144 um2
TOP_CUT   = 0.42     # TopVia1, TV1.a
TOP_WIDTH = 1.64     # TopMetal1, TM1.a; also encloses TopVia1 by 0.42 (TV1.d)
STUB      = 0.2      # gate Metal1
CONTACT   = 0.16
POLY_HEAD = 0.3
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


SI_SCALE  = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
SI_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg]?)$")


def si_number(text, where, error=LayoutError):
    """A SPICE number with its scale suffix, in SI units."""
    match = SI_NUMBER.match(text.lower())
    if not match:
        raise error(f"{where}: can't read the number {text!r}")
    return float(match.group(1)) * SI_SCALE[match.group(2)]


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


KIND_NAMES = {"mos": "transistor", "mim": "MIM", "res": "resistor"}


def read_kinds(text, top, source, kinds, what):
    """Ports and the tables of the device kinds that a block draws, in the
    order asked; a device of any other kind is refused."""
    ports, devices, mims, resistors = read_cell(text, top, source)
    tables = {"mos": devices, "mim": mims, "res": resistors}
    for kind, table in tables.items():
        if kind not in kinds and table:
            raise LayoutError(f"{source}: {what} draws no {KIND_NAMES[kind]}, but has "
                              f"{', '.join('x' + name for name in table)}")
    return (ports, *(tables[kind] for kind in kinds))


def check_placed(placed, tables, source):
    """Every name that a floorplan places is in the schematic, and every device
    of the schematic is placed once."""
    known = {name for table in tables for name in table}
    for name in placed:
        if name not in known:
            raise LayoutError(f"{source}: the floorplan places x{name}, which the schematic lacks")
    for name in sorted(known):
        if placed.count(name) != 1:
            raise LayoutError(f"{source}: x{name} is placed {placed.count(name)} times by the floorplan")


# ============================================================================
# Kit PCells
# ============================================================================
class Kit:
    def __init__(self):
        python = KIT / "libs.tech/klayout/python"
        sys.path[:0] = [str(python), str(python / "pycell4klayout-api/source/python")]
        sys.dont_write_bytecode = True
        # The kit's library writes each preprocessed module to one fixed name in the
        # temporary folder and removes it once loaded, so two scripts that start together
        # (the faults' builds) race on it. Each script loads the library from a temporary
        # folder of its own.
        previous = tempfile.tempdir
        with tempfile.TemporaryDirectory() as private:
            tempfile.tempdir = private
            try:
                import pya
                import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
            finally:
                tempfile.tempdir = previous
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


def finger(device):
    """One finger of a transistor, the size of its dummy."""
    return dict(device, w=round(device["w"] / device["ng"], 6), ng=1)


def pcell_mos(kit, name, device):
    """A transistor's PCell with its source and drain strips and its gate
    fingers, each as a box."""
    width = snap(device["w"] / device["ng"])
    if width < 0.3 and round(width / 0.01, 6) % 1:
        raise LayoutError(f"x{name}: finger width {width} um is off the 10 nm grid")
    cell = kit.cell(MOS_MODELS[device["model"]], model=device["model"], w=um(device["w"]),
                    l=um(device["l"]), ng=device["ng"])
    activ = largest(cell, ACTIV)
    strips = [b for b in boxes(cell, METAL1) if b[1] <= activ[1] + 0.01]
    fingers = boxes(cell, GATPOLY)
    if len(strips) != device["ng"] + 1 or len(fingers) != device["ng"]:
        raise LayoutError(f"x{name}: the PCell drew {len(strips)} strips and {len(fingers)} gates")
    return cell, activ, strips, fingers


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


class Frame:
    """Heights measured from a band's own edge: up from the bottom, or down
    from the top for a mirrored band."""

    def __init__(self, draw, offset, mirrored):
        self.draw, self.offset, self.mirrored = draw, offset, mirrored

    def y(self, local):
        return self.offset - local if self.mirrored else self.offset + local

    def rect(self, layer, x0, y0, x1, y1):
        a, b = self.y(y0), self.y(y1)
        self.draw.rect(layer, x0, min(a, b), x1, max(a, b))

    def via(self, x, y):
        self.draw.via(METAL1, VIA1, METAL2, x, self.y(y))

    def place(self, cell, x, y, rotation=0):
        if self.mirrored:
            self.draw.place_reflected(cell, x, self.y(y), -rotation)
        else:
            self.draw.place(cell, x, self.y(y), rotation)

    def strips(self, item, x, shift, rail, rail_top, rows, track):
        """A placed device's source and drain strips: down to the rail on Metal1, or up to
        their net's track with a via onto Metal2, which track() records."""
        for box, net in zip(item["strips"], item["nets"]):
            center, half = x + (box[0] + box[2]) / 2, (box[2] - box[0]) / 2
            middle = shift + (box[1] + box[3]) / 2
            if net == rail:
                self.rect(METAL1, center - half, rail_top, center + half, middle)
                continue
            row = rows[net]
            self.rect(METAL1, center - half, row, center + half, middle)
            self.via(center, row)
            track(net, self.y(row), center)

    def gate(self, x, shift, box, contact, row, net, track):
        """A finger's gate: poly up to a contact at height contact, then a Metal1 stub to its
        net's track at height row with a via onto Metal2, which track() records."""
        center = x + (box[0] + box[2]) / 2
        head = max(box[2] - box[0], POLY_HEAD) / 2
        self.rect(GATPOLY, x + box[0], shift + box[3] - 0.01, x + box[2], contact)
        self.rect(GATPOLY, center - head, contact - 0.07, center + head, contact + CONTACT + 0.07)
        self.rect(CONT, center - CONTACT / 2, contact, center + CONTACT / 2, contact + CONTACT)
        self.rect(METAL1, center - STUB / 2, contact - 0.05, center + STUB / 2, row)
        self.via(center, row)
        track(net, self.y(row), center)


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


# ============================================================================
# Row of gate columns
# ============================================================================
# One row of gate columns, left to right, each an NMOS under a PMOS on one
# gate. Column 1 takes its gate from the left edge and every later column from
# the output of the column before it, so the chain runs on Metal1 between the
# device rows. Outputs leave by the right edge on Metal2, vss runs along the
# bottom edge and vdd along the top. The small blocks draw themselves this way.
ROW_RAILS = {"nmos": "vss", "pmos": "vdd"}


def read_row(text, top, source="schematic"):
    """Ports and transistors of a row cell."""
    return read_kinds(text, top, source, ("mos",), "the row")


def check_row(schematic, columns, source="schematic"):
    """Each column's gate and output, checked against the nets of the cell."""
    ports, devices = schematic
    check_placed([name for column in columns for name in column if name], [devices], source)

    found = []
    for index, column in enumerate(columns):
        if not column[0]:
            raise LayoutError(f"column {index + 1} has no NMOS; every column stands on the vss rail")
        nets = set()
        for kind, name in zip(("nmos", "pmos"), column):
            if not name:
                continue
            device, rail = devices[name], ROW_RAILS[kind]
            if MOS_MODELS[device["model"]] != kind:
                raise LayoutError(f"{source}: x{name} is a {device['model']}, where the row "
                                  f"draws {kind.upper()}")
            if device["ng"] != 1:
                raise LayoutError(f"{source}: x{name} has ng={device['ng']}; the row draws "
                                  f"single-finger devices")
            if device["b"] != rail:
                raise LayoutError(f"{source}: x{name} has its bulk on {device['b']}, not {rail}")
            ends = [net for net in (device["d"], device["s"]) if net != rail]
            if len(ends) != 1:
                raise LayoutError(f"{source}: x{name} needs one end on {rail} and one off it")
            nets.add((device["g"], ends[0]))
        if len(nets) != 1:
            raise LayoutError(f"{source}: column {index + 1} has gates and outputs "
                              f"{sorted(nets)}, one of each a column")
        found.append(nets.pop())

    used = {ROW_RAILS[kind] for column in columns for kind, name in zip(("nmos", "pmos"), column) if name}
    for index, (gate, output) in enumerate(found):
        if index == 0 and gate not in ports:
            raise LayoutError(f"{source}: the first gate, {gate}, is not a port")
        if index and gate != found[index - 1][1]:
            raise LayoutError(f"{source}: column {index + 1} has its gate on {gate}, not on "
                              f"column {index}'s output {found[index - 1][1]}")
        if gate in ROW_RAILS.values() or output in ROW_RAILS.values() or gate == output:
            raise LayoutError(f"{source}: column {index + 1} joins {gate} to {output}")
        if output not in ports and index + 1 == len(found):
            raise LayoutError(f"{source}: the last output, {output}, is not a port")
        used.update((gate, output))
    for net in ports:
        if net not in used:
            raise LayoutError(f"{source}: the port {net} reaches no column")
    missing = [net for net in sorted(used) if net in ROW_RAILS.values() and net not in ports]
    if missing:
        raise LayoutError(f"{source}: {', '.join(missing)} not among the ports")
    return ports, devices, found


# ---------------------------------------------------------------- row rules
ROW_TAP         = {"ptap1": 0.78, "ntap1": 1.0}   # rail height; ntap1 at 1 um for NBL.a
ROW_LEFT        = 0.9     # edge to the first column, room for the gate stub
ROW_RIGHT       = 0.5     # last column to the edge
ROW_COLUMN_GAP  = 0.7     # keeps the PMOS implants apart, pSD.b
ROW_RAIL_GAP    = 0.4     # ptap to NMOS active
ROW_NTAP_GAP    = 0.6     # PMOS active to ntap
ROW_GATE_RISE   = 0.45    # NMOS active to the gate line
ROW_PMOS_RISE   = 0.5     # gate line to PMOS active
ROW_WELL_MARGIN = 0.31    # NWell beyond PMOS active
ROW_PITCH       = 0.6     # Metal2 output tracks
ROW_WIRE        = 0.3
ROW_HEAD        = 0.3     # poly head and its Metal1 pad
ROW_CONTACT     = 0.16
ROW_VIA_REACH   = 0.45    # first gate pad to its via


def row_item(kit, name, device):
    cell, activ, strips, fingers = pcell_mos(kit, name, device)
    return dict(cell=cell, activ=activ, rail=strips[0], out=strips[1], poly=fingers[0],
                height=activ[3] - activ[1])


def tap_edge(kit, kind):
    """How far a kit tap's implant or well reaches beyond its active."""
    (x0, y0), _ = kit.cell(kind, w="2u", l=um(ROW_TAP[kind])).bounding_box()
    return snap(-min(x0, y0))


def tap(kit, draw, kind, width, bottom):
    """A kit tap across the whole width, flush with both side edges; returns
    its active's span."""
    edge = tap_edge(kit, kind)
    draw.place(kit.cell(kind, w=um(snap(width - 2 * edge)), l=um(ROW_TAP[kind])), edge, bottom)
    return bottom, bottom + ROW_TAP[kind]


def draw_row(kit, schematic, columns, top_name):
    ports, devices, chain = schematic
    library = gdstk.Library(top_name, unit=1e-6, precision=1e-9)
    top = library.new_cell(top_name)
    draw = Drawing(top)

    # ---------------------------------------------------------------- columns
    items, x = [], ROW_LEFT
    for column in columns:
        pair = [row_item(kit, name, devices[name]) if name else None for name in column]
        width = max(item["activ"][2] for item in pair if item)
        items.append(dict(x=x, nmos=pair[0], pmos=pair[1]))
        x += width + ROW_COLUMN_GAP
    width = snap(x - ROW_COLUMN_GAP + ROW_RIGHT)
    nmos = [c["nmos"] for c in items if c["nmos"]]
    pmos = [c["pmos"] for c in items if c["pmos"]]

    # ---------------------------------------------------------------- heights
    ptap = tap(kit, draw, "ptap1", width, tap_edge(kit, "ptap1"))
    draw.rect(METAL1, 0.0, 0.0, width, ptap[1] - 0.09)
    n_bottom = ptap[1] + ROW_RAIL_GAP
    n_top = n_bottom + max((item["height"] for item in nmos), default=0.0)
    gate_y = n_top + ROW_GATE_RISE
    tracks = {output: gate_y + (len(chain) - 1 - index) * ROW_PITCH
              for index, (_, output) in enumerate(chain) if output in ports}
    if pmos:
        p_bottom = gate_y + ROW_PMOS_RISE
        p_top = p_bottom + max(item["height"] for item in pmos)
        ntap = tap(kit, draw, "ntap1", width, p_top + ROW_NTAP_GAP)
        height = ntap[1] + tap_edge(kit, "ntap1")
        draw.rect(METAL1, 0.0, ntap[0] + 0.09, width, height)
        draw.rect(NWELL, 0.0, p_bottom - ROW_WELL_MARGIN, width, height)

    # ---------------------------------------------------------------- devices
    for index, column in enumerate(items):
        x = column["x"]
        lower, upper = [], []
        for item, kind in ((column["nmos"], "nmos"), (column["pmos"], "pmos")):
            if not item:
                continue
            y = n_bottom if kind == "nmos" else p_top - item["height"]
            draw.place(item["cell"], x, y)
            rail, out, poly = item["rail"], item["out"], item["poly"]
            if kind == "nmos":
                draw.rect(METAL1, x + rail[0], ptap[1] - 0.1, x + rail[2], y + 0.01)
                lower = [y + out[3], y + poly[3]]
            else:
                draw.rect(METAL1, x + rail[0], y + rail[3] - 0.01, x + rail[2], ntap[0] + 0.1)
                upper = [y + out[1], y + poly[1]]
            column.update(out_x=(x + out[0], x + out[2]), poly_x=(x + poly[0], x + poly[2]),
                          head_x=x + (rail[0] + rail[2]) / 2)

        # output strip and gate poly across the band
        output = chain[index][1]
        out_left, out_right = column["out_x"]
        strip_bottom = lower[0] - 0.01 if lower else gate_y
        strip_top = upper[0] + 0.01 if upper else tracks.get(output, gate_y) + ROW_WIRE / 2
        draw.rect(METAL1, out_left, strip_bottom, out_right, strip_top)
        poly_bottom = lower[1] - 0.01 if lower else gate_y - ROW_HEAD / 2
        poly_top = upper[1] + 0.01 if upper else gate_y + ROW_HEAD / 2
        draw.rect(GATPOLY, column["poly_x"][0], poly_bottom, column["poly_x"][1], poly_top)

        # gate head on the rail side of the poly
        head = column["head_x"]
        draw.rect(GATPOLY, head - ROW_HEAD / 2, gate_y - ROW_HEAD / 2, column["poly_x"][1], gate_y + ROW_HEAD / 2)
        draw.square(CONT, head, gate_y, ROW_CONTACT)
        if index == 0:
            via_x = head - ROW_HEAD / 2 - ROW_VIA_REACH
            draw.via(METAL1, VIA1, METAL2, via_x, gate_y)
            draw.rect(METAL2, 0.0, gate_y - ROW_WIRE / 2, via_x + ROW_WIRE / 2, gate_y + ROW_WIRE / 2)
            draw.label(METAL2, chain[0][0], ROW_WIRE / 2, gate_y)
            pad_left = via_x - ROW_WIRE / 2
        else:
            pad_left = items[index - 1]["out_x"][0]
        draw.rect(METAL1, pad_left, gate_y - ROW_HEAD / 2, head + ROW_HEAD / 2, gate_y + ROW_HEAD / 2)

        # output stub to the right edge
        if output in tracks:
            center = (out_left + out_right) / 2
            draw.via(METAL1, VIA1, METAL2, center, tracks[output])
            draw.rect(METAL2, center - ROW_WIRE / 2, tracks[output] - ROW_WIRE / 2, width,
                      tracks[output] + ROW_WIRE / 2)
            draw.label(METAL2, output, width - ROW_WIRE / 2, tracks[output])

    # ---------------------------------------------------------------- rail labels
    draw.label(METAL1, ROW_RAILS["nmos"], width / 2, ptap[1] / 2)
    if pmos:
        draw.label(METAL1, ROW_RAILS["pmos"], width / 2, (ntap[0] + height) / 2)
    return library
