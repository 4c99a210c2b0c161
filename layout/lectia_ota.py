#!/usr/bin/env python3
# ============================================================================
# lectia_ota.py : layout of the lectia_ota core
# ============================================================================
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5,  # noqa: E402
                     MOS_MODELS, NWELL, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4,
                     Drawing, LayoutError, boxes, snap, um, unique)
import drawing  # noqa: E402

TOP = "lectia_ota"


def read_cell(text, source="schematic"):
    """Ports, transistors and MIMs of the core's subcircuit."""
    return drawing.read_kinds(text, TOP, source, ("mos", "mim"), "the core")


def check_floorplan(schematic, source="schematic"):
    _, devices, mims = schematic
    banded = [name for _, entries in BANDS for entry in entries
              for name in entry.rstrip("+").split("/")]
    drawing.check_placed(banded + MIM_COLUMN, [devices, mims], source)
    return schematic


# ============================================================================
# Floorplan
# ============================================================================
# Bands run bottom to top, each a row of devices over its own tap rail. A/B
# puts two devices of one size in one diffusion as ABBA fingers around their
# common source; a trailing + adds a dummy device at each end. Source and
# drain strips drop to Metal2 tracks under their band, gates rise to tracks
# above it, and nets shared by bands meet on Metal3 spines at the right.
BANDS = [
    ("ptap", ["m3/m4", "mcb", "m6b", "s1", "s2", "s3", "s4", "s5", "s6", "s7", "s8", "s9", "s10",
              "s11", "s12"]),
    ("ptap", ["m6", "mc", "m6r", "mcr", "mb", "mbc", "m6d1", "mt", "m6d2", "mch", "mgn", "mtn"]),
    ("ntap", ["m1/m2+"]),
    ("ntap", ["m5", "m7", "m8", "m9", "mgp", "mtp"]),
]

# Miller capacitor halves, bottom to top, in one column right of the core
MIM_COLUMN = ["cc1", "cc2"]

PROBES = ["n1", "nz", "nz2", "gz2", "gzt", "nc", "vcn", "rtop", "rmid"]

# ============================================================================
# Rule values
# ============================================================================
TAP        = {"ptap": 0.78, "ntap": 1.0}   # rail height; ntap1 at 1 um for NBL.a
RAIL       = {"ptap": "vss", "ntap": "vdd"}
PITCH      = 0.6     # Metal2 tracks and Metal3 spines
WIRE       = 0.3
MIN_TRACK  = 0.6     # Metal2 track length, 0.144 um2 at least
STUB       = 0.2     # gate Metal1
CONTACT    = 0.16
POLY_HEAD  = 0.3
TOP_CUT    = 0.42    # TopVia1
TOP_WIDTH  = 1.64    # TopMetal1 strap and its Metal5 island
MIM_GAP    = 1.6     # between the halves' bottom plates
DEVICE_GAP = 1.0
DUMMY_GAP  = 0.3
TAP_GAP    = 0.4     # between tap pieces, for pSD.b
WELL_EDGE  = 0.5     # NWell beyond ntap
WELL_SPACE = 0.7     # NWell to ptap
RING_GAP   = WELL_EDGE + WELL_SPACE
CORE_GAP   = 1.0     # ntap ring to the first device
SPINE_GAP  = 1.5     # devices to spines, spines to the ntap ring


# ============================================================================
# Device stacks
# ============================================================================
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
                raise LayoutError(f"{entry}: {key} differs, the pair can't share a diffusion")
        owners = [(first, second, second, first)[i % 4] for i in range(2 * first["ng"])]
        strips = [owners[0]["d"]]
        for i in range(1, len(owners)):
            strips.append(first["s"] if i % 2 else owners[i]["d"])
        strips.append(owners[-1]["d"])
        gates = [owner["g"] for owner in owners]
    fingers = len(gates)
    width = snap(first["w"] / first["ng"])
    if width < 0.3 and round(width / 0.01, 6) % 1:
        raise LayoutError(f"{entry}: finger width {width} um is off the 10 nm grid")
    kind = MOS_MODELS[first["model"]]
    cell = kit.cell(kind, model=first["model"], w=um(snap(width * fingers)), l=um(first["l"]),
                    ng=fingers)
    activ = max(boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    metal = [b for b in boxes(cell, METAL1) if b[1] <= activ[1] + 0.01]
    poly = boxes(cell, GATPOLY)
    if len(metal) != fingers + 1 or len(poly) != fingers:
        raise LayoutError(f"{entry}: the PCell drew {len(metal)} strips and {len(poly)} gates")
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
# Layout
# ============================================================================
def build(kit, schematic):
    ports, devices, mims = schematic
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)
    draw = Drawing(top)

    bands = []
    for kind, entries in BANDS:
        rail = RAIL[kind]
        for entry in entries:
            for name in entry.rstrip("+").split("/"):
                if devices[name]["b"] != rail:
                    raise LayoutError(f"{name}: bulk {devices[name]['b']} in a band tied to {rail}")
        stacks = [item for entry in entries for item in stack(kit, devices, entry)]
        sd_nets = unique(n for item in stacks for _, n in item["strips"] if n != rail)
        gate_nets = unique(n for item in stacks for _, n in item["fingers"])
        bands.append(dict(kind=kind, stacks=stacks, sd_nets=sd_nets, gate_nets=gate_nets))
    kinds = [band["kind"] for band in bands]
    if "ptap" in kinds[kinds.index("ntap"):]:
        raise LayoutError("the ptap bands must lie below the ntap bands")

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
    mim_nets = unique(net for name in MIM_COLUMN for net in (mims[name]["top"], mims[name]["bottom"]))
    seen = {}
    for net, _ in tracks:
        seen[net] = seen.get(net, 0) + 1
    spine_nets = [net for net in seen if seen[net] > 1 or net in mim_nets]
    missing = [net for net in mim_nets if net not in seen]
    if missing:
        raise LayoutError(f"no device reaches the MIM net {', '.join(missing)}")
    right = max(band["right"] for band in bands)
    spine_x = {net: right + SPINE_GAP + i * PITCH for i, net in enumerate(spine_nets)}
    spine_y = {net: [ty for (n, ty) in tracks if n == net] for net in spine_nets}

    for (net, ty), xs in tracks.items():
        xs = xs + [spine_x[net]] if net in spine_x else xs
        # a lone via's track is stretched to the right for M2.d
        end = max(max(xs) + WIRE / 2, min(xs) - WIRE / 2 + MIN_TRACK)
        draw.rect(METAL2, min(xs) - WIRE / 2, ty - WIRE / 2, end, ty + WIRE / 2)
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
    # Each top plate leaves on TopMetal1 for a TopVia1 on a Metal5 island, each
    # bottom plate on a Metal5 tab; Metal4 lines bring both from the spines.
    cells = [kit.cell("cmim", w=um(mims[name]["w"]), l=um(mims[name]["l"])) for name in MIM_COLUMN]
    plates = [boxes(cell, METAL5)[0] for cell in cells]
    column = sum(plate[3] - plate[1] for plate in plates) + MIM_GAP * (len(plates) - 1)
    island = x1 + 1.0
    plate_y = snap((top_ptap[1] - column) / 2)
    half = TOP_WIDTH / 2
    for name, mim, plate in zip(MIM_COLUMN, cells, plates):
        mim_x = island + TOP_WIDTH + 1.6 - plate[0]
        mim_y = plate_y - plate[1]
        draw.place(mim, mim_x, mim_y)
        height = plate[3] - plate[1]

        bottom_y = snap(plate_y + 0.15 * height)
        tab = mim_x + plate[0]
        bottom_via = tab - 0.75
        draw.rect(METAL5, tab - 1.5, bottom_y - 0.5, tab + 0.1, bottom_y + 0.5)
        draw.via(METAL4, VIA4, METAL5, bottom_via, bottom_y)

        top_y = snap(plate_y + 0.85 * height)
        top_via = island + 0.4
        draw.rect(METAL5, island, top_y - half, island + TOP_WIDTH, top_y + half)
        draw.via(METAL4, VIA4, METAL5, top_via, top_y)
        draw.square(TOPVIA1, island + TOP_WIDTH - 0.54, top_y, TOP_CUT)
        draw.rect(TOPMETAL1, top_via, top_y - half, mim_x + 1.0, top_y + half)

        for net, line_y, end in ((mims[name]["bottom"], bottom_y, bottom_via),
                                 (mims[name]["top"], top_y, top_via)):
            xs = spine_x[net]
            draw.rect(METAL4, xs - WIRE / 2, line_y - WIRE / 2, end, line_y + WIRE / 2)
            draw.via(METAL3, VIA3, METAL4, xs, line_y)
            spine_y[net].append(line_y)
        plate_y += height + MIM_GAP

    for net, xs in spine_x.items():
        ys = spine_y[net]
        draw.rect(METAL3, xs - WIRE / 2, min(ys) - WIRE / 2, xs + WIRE / 2, max(ys) + WIRE / 2)

    # ---------------------------------------------------------------- labels
    draw.label(METAL1, "vss", x0 + 2.0, ptap_rails[0][0] + TAP["ptap"] / 2)
    draw.label(METAL1, "vdd", xn0 + 2.0, top_ntap[0] + TAP["ntap"] / 2)
    for net in unique(ports + PROBES):
        if net in ("vdd", "vss"):
            continue
        placed = sorted((ty, min(xs)) for (n, ty), xs in tracks.items() if n == net)
        if not placed:
            raise LayoutError(f"{net}: no track to label")
        ty, x = placed[0]
        draw.label(METAL2, net, x, ty)

    return library


def main(argv):
    return drawing.script(argv, TOP, read_cell, check_floorplan, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
