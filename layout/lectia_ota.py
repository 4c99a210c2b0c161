#!/usr/bin/env python3
# ============================================================================
# lectia_ota.py : layout of the lectia_ota core
# ============================================================================
import os
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TOP = "lectia_ota"

# ============================================================================
# Devices
# ============================================================================
# Sizes follow the schematic of lectia_ota; w is the total width over ng fingers.
#   name  model          w     l     ng  drain  gate   source  bulk
DEVICES = """
  m5    sg13_lv_pmos   22.4  0.7    4  tail   vbp    vdd     vdd
  m1    sg13_lv_pmos   60    1      6  mir    inn    tail    vdd
  m2    sg13_lv_pmos   60    1      6  n1     inp    tail    vdd
  m3    sg13_lv_nmos    5    1      2  mir    mir    vss     vss
  m4    sg13_lv_nmos    5    1      2  n1     mir    vss     vss
  m6    sg13_lv_nmos   80    0.5   16  nc     n1     vss     vss
  mc    sg13_lv_nmos   80    0.5   16  out    vcn    nc      vss
  m7    sg13_lv_pmos  224    0.7   40  out    vbp    vdd     vdd
  m9    sg13_lv_pmos   11.2  0.7    2  vcn    vbp    vdd     vdd
  mcb   sg13_lv_nmos    4    0.5    1  vcn    vcn    cb      vss
  m6b   sg13_lv_nmos    1    1      1  cb     vcn    vss     vss
  m8    sg13_lv_pmos   22.4  0.7    4  rtop   vbp    vdd     vdd
  m6r   sg13_lv_nmos    8.5  0.5    2  rcs    rmid   vss     vss
  mcr   sg13_lv_nmos    8.5  0.5    2  rmid   vcn    rcs     vss
  mb    sg13_lv_nmos    8.5  0.5    2  bd     rtop   rmid    vss
  mbc   sg13_lv_nmos    8.5  0.5    2  rtop   vdd    bd      vss
  m6d   sg13_lv_nmos   82.4  0.5   16  nz     rtop   n1      vss
  s1    sg13_lv_nmos    0.5  0.13   1  n1     pdi    vss     vss
  s2    sg13_lv_nmos    0.5  0.13   1  tail   pdi    vss     vss
  s3    sg13_lv_nmos    0.5  0.13   1  mir    pdi    vss     vss
  s4    sg13_lv_nmos    0.5  0.13   1  rtop   pdi    vss     vss
  s5    sg13_lv_nmos    0.5  0.13   1  rmid   pdi    vss     vss
  s6    sg13_lv_nmos    0.5  0.13   1  nz     pdi    vss     vss
  s7    sg13_lv_nmos    0.5  0.13   1  vcn    pdi    vss     vss
  s8    sg13_lv_nmos    0.5  0.13   1  nc     pdi    vss     vss
  s9    sg13_lv_nmos    0.5  0.13   1  cb     pdi    vss     vss
  s10   sg13_lv_nmos    0.5  0.13   1  rcs    pdi    vss     vss
"""

# Miller capacitor, top plate first
#   name  top  bottom  w     l
MIM = ("cc", "nz", "out", 31.6, 31.6)

# ============================================================================
# Floorplan
# ============================================================================
# Bands run bottom to top, each a row of devices over its own tap rail. A/B
# puts two devices of one size in one diffusion as ABBA fingers around their
# common source; a trailing + adds a dummy device at each end. Source and
# drain strips drop to Metal2 tracks under their band, gates rise to tracks
# above it, and nets shared by bands meet on Metal3 spines at the right.
BANDS = [
    ("ptap", ["m3/m4", "mcb", "m6b", "s1", "s2", "s3", "s4", "s5", "s6", "s7", "s8", "s9", "s10"]),
    ("ptap", ["m6", "mc", "m6r", "mcr", "mb", "mbc", "m6d"]),
    ("ntap", ["m1/m2+"]),
    ("ntap", ["m5", "m7", "m8", "m9"]),
]

PORTS = ["vdd", "vss", "inp", "inn", "out", "vbp", "pdi"]
PROBES = ["n1", "nz", "nc", "vcn", "rtop", "rmid"]

# ============================================================================
# Layers and rule values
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
TEXT = {METAL1: (8, 25), METAL2: (10, 25)}

GRID       = 0.005
TAP        = {"ptap": 0.78, "ntap": 1.0}   # rail height; ntap1 at 1 um for NBL.a
RAIL       = {"ptap": "vss", "ntap": "vdd"}
PITCH      = 0.6     # Metal2 tracks and Metal3 spines
WIRE       = 0.3
CUT        = 0.19
PAD        = 0.29
STUB       = 0.2     # gate Metal1
CONTACT    = 0.16
POLY_HEAD  = 0.3
TOP_CUT    = 0.42    # TopVia1
TOP_WIDTH  = 1.64    # TopMetal1 strap and its Metal5 island
DEVICE_GAP = 1.0
DUMMY_GAP  = 0.3
TAP_GAP    = 0.4     # between tap pieces, for pSD.b
WELL_EDGE  = 0.5     # NWell beyond ntap
WELL_SPACE = 0.7     # NWell to ptap
RING_GAP   = WELL_EDGE + WELL_SPACE
CORE_GAP   = 1.0     # ntap ring to the first device
SPINE_GAP  = 1.5     # devices to spines, spines to the ntap ring


def snap(value):
    return round(value / GRID) * GRID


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


def unique(items):
    return list(dict.fromkeys(items))


def um(value):
    return f"{value:g}u"


# ============================================================================
# Device stacks
# ============================================================================
def read_devices():
    devices = {}
    for line in DEVICES.strip().splitlines():
        name, model, w, l, ng, drain, gate, source, bulk = line.split()
        devices[name] = dict(model=model, w=float(w), l=float(l), ng=int(ng), d=drain, g=gate,
                             s=source, b=bulk)
    return devices


def stack(kit, devices, entry):
    """One diffusion: the PCell and the net of every strip and finger."""
    dummies = entry.endswith("+")
    names = entry.rstrip("+").split("/")
    first = devices[names[0]]
    if len(names) == 1:
        strips = [first["s"] if i % 2 == 0 else first["d"] for i in range(first["ng"] + 1)]
        gates = [first["g"]] * first["ng"]
    else:
        second = devices[names[1]]
        for key in ("model", "w", "l", "ng", "s", "b"):
            if first[key] != second[key]:
                raise SystemExit(f"{entry}: {key} differs, the pair can't share a diffusion")
        owners = [(first, second, second, first)[i % 4] for i in range(2 * first["ng"])]
        strips = [owners[0]["d"]]
        for i in range(1, len(owners)):
            strips.append(first["s"] if i % 2 else owners[i]["d"])
        strips.append(owners[-1]["d"])
        gates = [owner["g"] for owner in owners]
    fingers = len(gates)
    width = snap(first["w"] / first["ng"])
    if width < 0.3 and round(width / 0.01, 6) % 1:
        raise SystemExit(f"{entry}: finger width {width} um is off the 10 nm grid")
    kind = "pmos" if "pmos" in first["model"] else "nmos"
    cell = kit.cell(kind, model=first["model"], w=um(snap(width * fingers)), l=um(first["l"]),
                    ng=fingers)
    activ = max(boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    metal = [b for b in boxes(cell, METAL1) if b[1] <= activ[1] + 0.01]
    poly = boxes(cell, GATPOLY)
    if len(metal) != fingers + 1 or len(poly) != fingers:
        raise SystemExit(f"{entry}: the PCell drew {len(metal)} strips and {len(poly)} gates")
    body = dict(name=entry, cell=cell, activ=activ, strips=list(zip(metal, strips)),
                fingers=list(zip(poly, gates)), gap=DEVICE_GAP)
    if not dummies:
        return [body]

    # Dummies sit in diffusions of their own with every terminal on the bulk,
    # so that LVS drops them; a dummy finger in the shared diffusion would
    # hang on a drain and stay in the netlist.
    cell = kit.cell(kind, model=first["model"], w=um(width), l=um(first["l"]), ng=1)
    activ = max(boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    metal = [b for b in boxes(cell, METAL1) if b[1] <= activ[1] + 0.01]
    dummy = dict(name=entry + "dummy", cell=cell, activ=activ,
                 strips=[(box, first["b"]) for box in metal],
                 fingers=[(box, first["b"]) for box in boxes(cell, GATPOLY)], gap=DUMMY_GAP)
    return [dummy, body, dict(dummy, gap=DEVICE_GAP)]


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

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def label(self, layer, text, x, y):
        texttype = TEXT[layer]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=texttype[0],
                                 texttype=texttype[1]))


# ============================================================================
# Layout
# ============================================================================
def build(kit):
    devices = read_devices()
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)
    draw = Drawing(top)

    bands = []
    for kind, entries in BANDS:
        stacks = [item for entry in entries for item in stack(kit, devices, entry)]
        rail = RAIL[kind]
        sd_nets = unique(n for item in stacks for _, n in item["strips"] if n != rail)
        gate_nets = unique(n for item in stacks for _, n in item["fingers"])
        bands.append(dict(kind=kind, stacks=stacks, sd_nets=sd_nets, gate_nets=gate_nets))
    kinds = [band["kind"] for band in bands]
    if "ptap" in kinds[kinds.index("ntap"):]:
        raise SystemExit("the ptap bands must lie below the ntap bands")

    # ---------------------------------------------------------------- rows
    x0 = 0.0
    xn0 = x0 + TAP["ptap"] + RING_GAP
    x_left = xn0 + TAP["ntap"] + CORE_GAP
    y = 0.0
    for index, band in enumerate(bands):
        if index and band["kind"] != bands[index - 1]["kind"]:
            y += RING_GAP - WELL_EDGE
        band["rail"] = (y, y + TAP[band["kind"]])
        y = band["rail"][1] + 0.5
        band["sd_y"] = {net: y + i * PITCH for i, net in enumerate(band["sd_nets"])}
        y += max(len(band["sd_nets"]) - 1, 0) * PITCH + 0.6
        band["active_y"] = y
        y += max(item["activ"][3] - item["activ"][1] for item in band["stacks"])
        band["contact_y"] = y + 0.3
        y = band["contact_y"] + CONTACT + 0.5
        # gates tied to the supply go to the rail above
        above = RAIL["ntap"] if index + 1 == len(bands) else RAIL[bands[index + 1]["kind"]]
        band["above"] = above
        band["gate_y"] = {net: y + i * PITCH
                          for i, net in enumerate(n for n in band["gate_nets"] if n != above)}
        y += max(len(band["gate_y"]) - 1, 0) * PITCH + 0.6

        x = x_left
        for item in band["stacks"]:
            item["x"] = x - item["activ"][0]
            x += item["activ"][2] - item["activ"][0] + item["gap"]
        band["right"] = x - item["gap"]

    top_ntap = (y, y + TAP["ntap"])
    top_ptap = (top_ntap[1] + RING_GAP, top_ntap[1] + RING_GAP + TAP["ptap"])
    for index, band in enumerate(bands):
        following = bands[index + 1]["rail"] if index + 1 < len(bands) else top_ntap
        band["above_y"] = following[0] + 0.3

    # ---------------------------------------------------------------- devices
    tracks = {}

    def track(net, y, x):
        tracks.setdefault((net, snap(y)), []).append(x)

    for band in bands:
        rail_y = band["rail"][0] + 0.3
        base = band["active_y"]
        for item in band["stacks"]:
            x = item["x"]
            draw.place(item["cell"], x, base)
            for box, net in item["strips"]:
                center, half = x + (box[0] + box[2]) / 2, (box[2] - box[0]) / 2
                if net == RAIL[band["kind"]]:
                    draw.rect(METAL1, center - half, rail_y, center + half, base + box[3] / 2)
                else:
                    ty = band["sd_y"][net]
                    draw.rect(METAL1, center - half, ty, center + half, base + box[3] / 2)
                    draw.via(METAL1, VIA1, METAL2, center, ty)
                    track(net, ty, center)
            for box, net in item["fingers"]:
                center = x + (box[0] + box[2]) / 2
                head = max(box[2] - box[0], POLY_HEAD) / 2
                contact = band["contact_y"]
                draw.rect(GATPOLY, x + box[0], base + box[3] - 0.01, x + box[2], contact)
                draw.rect(GATPOLY, center - head, contact - 0.07, center + head, contact + CONTACT + 0.07)
                draw.square(CONT, center, contact + CONTACT / 2, CONTACT)
                if net == band["above"]:
                    end = band["above_y"]
                else:
                    end = band["gate_y"][net]
                    draw.via(METAL1, VIA1, METAL2, center, end)
                    track(net, end, center)
                draw.rect(METAL1, center - STUB / 2, contact - 0.05, center + STUB / 2, end)

    # ---------------------------------------------------------------- spines
    mim_nets = MIM[1:3]
    seen = {}
    for net, _ in tracks:
        seen[net] = seen.get(net, 0) + 1
    spine_nets = [net for net in seen if seen[net] > 1 or net in mim_nets]
    right = max(band["right"] for band in bands)
    spine_x = {net: right + SPINE_GAP + i * PITCH for i, net in enumerate(spine_nets)}

    for (net, ty), xs in tracks.items():
        xs = xs + [spine_x[net]] if net in spine_x else xs
        draw.rect(METAL2, min(xs) - WIRE / 2, ty - WIRE / 2, max(xs) + WIRE / 2, ty + WIRE / 2)
        if net in spine_x:
            draw.via(METAL2, VIA2, METAL3, spine_x[net], ty)

    # ---------------------------------------------------------------- taps
    xn1 = (max(spine_x.values()) if spine_x else right) + SPINE_GAP + TAP["ntap"]
    x1 = xn1 + RING_GAP + TAP["ptap"]

    ptap_rails = [b["rail"] for b in bands if b["kind"] == "ptap"] + [top_ptap]
    ntap_rails = [b["rail"] for b in bands if b["kind"] == "ntap"] + [top_ntap]
    for kind, rails, left, right_edge in (("ptap", ptap_rails, x0, x1), ("ntap", ntap_rails, xn0, xn1)):
        size = TAP[kind]
        kind_cell = kind + "1"
        for y0, y1 in rails:
            draw.place(kit.cell(kind_cell, w=um(snap(right_edge - left)), l=um(size)), left, y0)
            draw.rect(METAL1, left, y0 + 0.09, right_edge, y1 - 0.09)
        for (_, below), (above, _) in zip(rails, rails[1:]):
            height = snap(above - below - 2 * TAP_GAP)
            for side in (left, right_edge - size):
                draw.place(kit.cell(kind_cell, w=um(size), l=um(height)), side, below + TAP_GAP)
                draw.rect(METAL1, side + 0.09, below - 0.3, side + size - 0.09, above + 0.3)
    draw.rect(NWELL, xn0 - WELL_EDGE, ntap_rails[0][0] - WELL_EDGE, xn1 + WELL_EDGE,
              top_ntap[1] + WELL_EDGE)

    # ---------------------------------------------------------------- Miller capacitor
    # The top plate leaves on TopMetal1 for a TopVia1 on a Metal5 island, the
    # bottom plate on a Metal5 tab; Metal4 lines bring both from the spines.
    _, top_net, bottom_net, width, length = MIM
    mim = kit.cell("cmim", w=um(width), l=um(length))
    plate = boxes(mim, METAL5)[0]
    island = x1 + 1.0
    mim_x = island + TOP_WIDTH + 1.6 - plate[0]
    mim_y = snap((top_ptap[1] - length) / 2)
    draw.place(mim, mim_x, mim_y)

    bottom_y = mim_y + 0.15 * length
    tab = mim_x + plate[0]
    bottom_via = tab - 0.75
    draw.rect(METAL5, tab - 1.5, bottom_y - 0.5, tab + 0.1, bottom_y + 0.5)
    draw.via(METAL4, VIA4, METAL5, bottom_via, bottom_y)

    top_y = mim_y + 0.85 * length
    top_via = island + 0.4
    half = TOP_WIDTH / 2
    draw.rect(METAL5, island, top_y - half, island + TOP_WIDTH, top_y + half)
    draw.via(METAL4, VIA4, METAL5, top_via, top_y)
    draw.square(TOPVIA1, island + TOP_WIDTH - 0.54, top_y, TOP_CUT)
    draw.rect(TOPMETAL1, top_via, top_y - half, mim_x + 1.0, top_y + half)

    for net, line_y, end in ((bottom_net, bottom_y, bottom_via), (top_net, top_y, top_via)):
        xs = spine_x[net]
        draw.rect(METAL4, xs - WIRE / 2, line_y - WIRE / 2, end, line_y + WIRE / 2)
        draw.via(METAL3, VIA3, METAL4, xs, line_y)
        track(net, line_y, xs)

    for net, xs in spine_x.items():
        ys = [ty for (n, ty) in tracks if n == net]
        draw.rect(METAL3, xs - WIRE / 2, min(ys) - WIRE / 2, xs + WIRE / 2, max(ys) + WIRE / 2)

    # ---------------------------------------------------------------- labels
    draw.label(METAL1, "vss", x0 + 2.0, ptap_rails[0][0] + TAP["ptap"] / 2)
    draw.label(METAL1, "vdd", xn0 + 2.0, top_ntap[0] + TAP["ntap"] / 2)
    for net in PORTS + PROBES:
        if net in ("vdd", "vss"):
            continue
        placed = sorted((ty, min(xs)) for (n, ty), xs in tracks.items()
                        if n == net and ty not in (bottom_y, top_y))
        if not placed:
            raise SystemExit(f"{net}: no track to label")
        ty, x = placed[0]
        draw.label(METAL2, net, x, ty)

    for cell in kit.cells.values():
        library.add(cell)
    return library


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout/lectia_ota.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library = build(Kit())
    library.write_gds(str(out))
    print(f"{out}: {TOP}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
