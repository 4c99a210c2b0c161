#!/usr/bin/env python3
# ============================================================================
# lectia_kick.py : layout of the lectia_kick release one-shot
# ============================================================================
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (CONTACT, METAL1, METAL2, METAL3, METAL5, MOS_MODELS, NWELL, PAD,  # noqa: E402
                     TOP_WIDTH, TOPMETAL1, VIA1, VIA2, Drawing, LayoutError, largest, snap,
                     um, unique)
import drawing  # noqa: E402

TOP = "lectia_kick"


def read_cell(text, source="schematic"):
    """Ports, transistors, MIMs and rppd resistors of the kick's subcircuit."""
    return drawing.read_kinds(text, TOP, source, ("mos", "mim", "res"), "the kick")


# ============================================================================
# Floorplan
# ============================================================================
# The NMOS row stands over the vss rail at the bottom and the PMOS row, drawn
# mirrored, under the vdd rail at the top. Source and drain strips drop to
# Metal2 tracks between each row and its rail, gates reach Metal2 tracks in
# the middle, and nets on more than one track meet on Metal3 spines over their
# own devices. The delay node's spine stands right of the rows, beside the
# delay MIM, which sits between the rails. The folded delay resistor stands
# right of the MIM with its heads at the top: the delay node's head runs left
# to the spine, the other head down the right edge to its switch's track.
ROWS = {
    "nmos": ["n5", "n4", "n2", "n3", "n1"],
    "pmos": ["p4", "p2", "p3", "p1"],
}
MIM        = "c1"
RESISTOR   = "r1"
RAIL       = {"nmos": "vss", "pmos": "vdd"}
EDGE_PORTS = ["pdb", "vbp"]     # Metal2 stubs to the left edge
PROBES     = ["kick", "dly"]


def check_floorplan(schematic, source="schematic"):
    ports, devices, mims, resistors = schematic
    drawing.check_placed([name for row in ROWS.values() for name in row], [devices], source)
    if list(mims) != [MIM]:
        raise LayoutError(f"{source}: the floorplan draws one MIM, x{MIM}, but the schematic has "
                          f"{', '.join('x' + name for name in mims) or 'none'}")

    for kind, row in ROWS.items():
        rail, other = RAIL[kind], RAIL["pmos" if kind == "nmos" else "nmos"]
        for name in row:
            device = devices[name]
            if MOS_MODELS[device["model"]] != kind:
                raise LayoutError(f"{source}: x{name} is a {device['model']} in the {kind} row")
            if device["b"] != rail:
                raise LayoutError(f"{source}: x{name} has its bulk on {device['b']}, not {rail}")
            if device["g"] in RAIL.values():
                raise LayoutError(f"{source}: x{name} has its gate on {device['g']}, which no track carries")
            if other in (device["d"], device["s"]):
                raise LayoutError(f"{source}: x{name} has a strip on {other}, across the block from its rail")

    if mims[MIM]["bottom"] != RAIL["nmos"]:
        raise LayoutError(f"{source}: x{MIM} has its bottom plate on {mims[MIM]['bottom']}, "
                          f"not {RAIL['nmos']}")
    if list(resistors) != [RESISTOR]:
        raise LayoutError(f"{source}: the floorplan draws one resistor, x{RESISTOR}, but the "
                          f"schematic has {', '.join('x' + name for name in resistors) or 'none'}")
    resistor = resistors[RESISTOR]
    if mims[MIM]["top"] not in (resistor["plus"], resistor["minus"]):
        raise LayoutError(f"{source}: x{RESISTOR} does not reach {mims[MIM]['top']}, the top plate "
                          f"of x{MIM}")
    if resistor["bulk"] != RAIL["nmos"] or resistor["bends"] % 2 == 0:
        raise LayoutError(f"{source}: x{RESISTOR} needs its body on {RAIL['nmos']} and an odd "
                          f"number of bends, so both heads face the top")
    missing = [net for net in [*RAIL.values(), *EDGE_PORTS] if net not in ports]
    if missing:
        raise LayoutError(f"{source}: {', '.join(missing)} not among the ports")
    extra = [net for net in ports if net not in [*RAIL.values(), *EDGE_PORTS]]
    if extra:
        raise LayoutError(f"{source}: the floorplan has no stub for the port {', '.join(extra)}")
    return schematic


# ============================================================================
# Rule values
# ============================================================================
TAP        = {"nmos": ("ptap1", 0.78, 0.03), "pmos": ("ntap1", 1.0, 0.24)}  # cell, height, inset
WIRE       = 0.3     # Metal2 tracks and Metal3 spines
PITCH      = 0.6
MIN_TRACK  = 0.6     # Metal2 track length, 0.144 um2 at least
TRACK_GAP  = 0.5     # rail to the first track
GATE_RISE  = 0.3     # active to gate contact
EDGE_GAP   = 1.0     # left edge to the first device
DEVICE_GAP = 1.0
SPINE_GAP  = 1.0
MIM_GAP    = 1.0     # TopMetal1 island to the MIM's bottom plate
RAIL_CLEAR = 0.5     # MIM's bottom plate to either rail
RIGHT_GAP  = 0.5
RES_GAP    = 1.0     # MIM's bottom plate to the resistor
RES_CLEAR  = 0.5     # resistor to the vdd rail's tap
RISER_GAP  = 0.8     # resistor's right head to its riser
WELL_EDGE  = 0.31    # NWell beyond PMOS active


# ============================================================================
# Devices
# ============================================================================
def mos_item(kit, name, device):
    cell, activ, metal, poly = drawing.pcell_mos(kit, name, device)
    nets = [device["s"] if i % 2 == 0 else device["d"] for i in range(device["ng"] + 1)]
    return dict(name=name, cell=cell, activ=activ, strips=list(zip(metal, nets)),
                fingers=poly, gate=device["g"])


def spine_columns(reach, nets, taken):
    """A column for each net's spine at the middle of its vias, or the nearest
    place a pitch from every other spine."""
    columns = dict(taken)
    for net in nets:
        xs = sorted(x for (name, _), row in reach.items() if name == net for x in row)
        middle = xs[len(xs) // 2]
        offsets = sorted((k * PITCH for k in range(-len(columns) - 1, len(columns) + 2)), key=abs)
        columns[net] = next(snap(middle + offset) for offset in offsets
                            if middle + offset >= PITCH
                            and all(abs(middle + offset - x) >= PITCH for x in columns.values()))
    return columns


def plan_row(kit, kind, names, devices):
    """A row's devices left to right and its heights from the rail: tracks,
    active, gate contact and gate tracks."""
    rail = RAIL[kind]
    items = [mos_item(kit, name, devices[name]) for name in names]
    x = EDGE_GAP
    for item in items:
        item["x"] = x - item["activ"][0]
        x += item["activ"][2] - item["activ"][0] + DEVICE_GAP

    _, size, inset = TAP[kind]
    strip_nets = unique(net for item in items for _, net in item["strips"] if net != rail)
    gate_nets = unique(item["gate"] for item in items)
    y = inset + size + TRACK_GAP
    sd_y = {net: y + i * PITCH for i, net in enumerate(strip_nets)}
    active = y + (len(strip_nets) - 1) * PITCH + 0.6
    height = max(item["activ"][3] - item["activ"][1] for item in items)
    contact = active + height + GATE_RISE
    y = contact + CONTACT + 0.5
    gate_y = {net: y + i * PITCH for i, net in enumerate(gate_nets)}
    return dict(kind=kind, rail=rail, items=items, right=x - DEVICE_GAP, sd_y=sd_y,
                gate_y=gate_y, active=active, height=height, contact=contact,
                reach=y + (len(gate_nets) - 1) * PITCH)


# ============================================================================
# Layout
# ============================================================================
def build(kit, schematic):
    _, devices, mims, resistors = schematic
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)
    draw = Drawing(top)

    rows = {kind: plan_row(kit, kind, names, devices) for kind, names in ROWS.items()}
    nrow, prow = rows["nmos"], rows["pmos"]

    # ---------------------------------------------------------------- size
    tracks = {}
    for row in rows.values():
        for net in [*row["sd_y"], *row["gate_y"]]:
            tracks[net] = tracks.get(net, 0) + 1
    dly = mims[MIM]["top"]
    if dly not in tracks:
        raise LayoutError(f"no device reaches {dly}, the top plate of x{MIM}")
    island_x = max(row["right"] for row in rows.values()) + SPINE_GAP

    mim = kit.cell("cmim", w=um(mims[MIM]["w"]), l=um(mims[MIM]["l"]))
    plate = largest(mim, METAL5)
    plate_top_metal = largest(mim, TOPMETAL1)
    plate_left = island_x + TOP_WIDTH / 2 + MIM_GAP
    plate_bottom = TAP["nmos"][1] + TAP["nmos"][2] + RAIL_CLEAR
    plate_height = plate[3] - plate[1]
    resistor = resistors[RESISTOR]
    strip = kit.cell("rppd", w=um(resistor["w"]), l=um(resistor["l"]), b=resistor["bends"])
    (strip_x0, strip_y0), (strip_x1, strip_y1) = strip.bounding_box()
    heads = sorted(drawing.boxes(strip, METAL1))
    if len(heads) != 2:
        raise LayoutError(f"x{RESISTOR}: the PCell drew {len(heads)} heads")
    res_left = snap(plate_left + plate[2] - plate[0] + RES_GAP)
    width = snap(res_left + strip_x1 - strip_x0 + RISER_GAP + WIRE + RIGHT_GAP)
    height = snap(max(nrow["reach"] + PITCH + prow["reach"],
                      plate_bottom + plate_height + RAIL_CLEAR + sum(TAP["pmos"][1:]),
                      plate_bottom + strip_y1 - strip_y0 + RES_CLEAR + sum(TAP["pmos"][1:])))
    nrow["frame"] = drawing.Frame(draw, 0.0, False)
    prow["frame"] = drawing.Frame(draw, height, True)

    # ---------------------------------------------------------------- rails
    # The N-well and its tap stop short of the MIM; both Metal1 rails run the
    # whole width.
    well_right = snap(island_x + TOP_WIDTH / 2)
    for row, tap_right in ((nrow, width), (prow, well_right)):
        frame = row["frame"]
        name, size, inset = TAP[row["kind"]]
        tap = kit.cell(name, w=um(snap(tap_right - 2 * inset)), l=um(size))
        frame.place(tap, inset, inset)
        frame.rect(METAL1, 0.0, inset + 0.09, width, inset + size - 0.09)
        row["rail_y"] = (frame.y(inset), frame.y(inset + size))
    well = prow["active"] + prow["height"] + WELL_EDGE
    prow["frame"].rect(NWELL, 0.0, 0.0, well_right, well)

    # ---------------------------------------------------------------- devices
    reach = {}

    def track(net, y, x):
        reach.setdefault((net, snap(y)), []).append(x)

    for row in rows.values():
        frame, base = row["frame"], row["active"]
        rail_y = TAP[row["kind"]][2] + 0.3
        for item in row["items"]:
            x = item["x"]
            frame.place(item["cell"], x, base)
            for box, net in item["strips"]:
                center, half = x + (box[0] + box[2]) / 2, (box[2] - box[0]) / 2
                middle = base + (box[1] + box[3]) / 2
                if net == row["rail"]:
                    frame.rect(METAL1, center - half, rail_y, center + half, middle)
                    continue
                ty = row["sd_y"][net]
                frame.rect(METAL1, center - half, ty, center + half, middle)
                frame.via(center, ty)
                track(net, frame.y(ty), center)

            contact, ty = row["contact"], row["gate_y"][item["gate"]]
            for box in item["fingers"]:
                frame.gate(x, base, box, contact, ty, item["gate"], track)

    # ---------------------------------------------------------------- tracks and spines
    # A port's first track runs out to the left edge as its stub.
    stubs = {}
    for net in EDGE_PORTS:
        rows_of = sorted(y for n, y in reach if n == net)
        if not rows_of:
            raise LayoutError(f"{net}: no device reaches its stub")
        stubs[net] = rows_of[0]
    joined = [net for net in tracks if tracks[net] > 1 and net != dly]
    spine_x = spine_columns(reach, joined, {dly: island_x})
    spine_y = {net: [] for net in spine_x}
    for (net, ty), xs in reach.items():
        if net in spine_x:
            xs = xs + [spine_x[net]]
            draw.via(METAL2, VIA2, METAL3, spine_x[net], ty)
            spine_y[net].append(ty)
        if stubs.get(net) == ty:
            xs = xs + [WIRE / 2]
        left = min(xs) - WIRE / 2
        right = max(max(xs) + WIRE / 2, left + MIN_TRACK)
        draw.rect(METAL2, left, ty - WIRE / 2, right, ty + WIRE / 2)

    # ---------------------------------------------------------------- delay MIM
    # The top plate leaves on TopMetal1 for a stack down onto its spine, and
    # the bottom plate reaches the vss rail through a Metal5 tab and a stack
    # under the same spine.
    mim_x, mim_y = plate_left - plate[0], plate_bottom - plate[1]
    draw.place(mim, mim_x, mim_y)
    half = TOP_WIDTH / 2
    island_y = snap(mim_y + plate_top_metal[3] - half)
    draw.top_stack(island_x, island_y, 3)
    draw.rect(TOPMETAL1, island_x - half, island_y - half, mim_x + plate_top_metal[0] + 1.0,
              island_y + half)
    spine_y[dly].append(island_y)

    vss_y = sum(nrow["rail_y"]) / 2
    draw.stack(island_x, vss_y, 1, 5)
    draw.rect(METAL5, island_x - PAD / 2, vss_y - PAD / 2, plate_left + 0.1, plate_bottom + 1.0)

    # ---------------------------------------------------------------- delay resistor
    # Drawn upside down, so both heads face the top. The head beside the MIM
    # is the delay node, the far one the switch's drain.
    res_top = snap(height - sum(TAP["pmos"][1:]) - RES_CLEAR)
    res_x = res_left - strip_x0
    res_y = res_top + strip_y0
    draw.place_reflected(strip, res_x, res_y)
    head_y = [snap(res_y - (box[1] + box[3]) / 2) for box in heads]
    head_x = [snap(res_x + (box[0] + box[2]) / 2) for box in heads]
    low = resistor["minus"] if resistor["plus"] == dly else resistor["plus"]
    if low not in nrow["sd_y"]:
        raise LayoutError(f"x{RESISTOR}: {low} has no track in the NMOS row")
    draw.via(METAL1, VIA1, METAL2, head_x[0], head_y[0])
    draw.via(METAL2, VIA2, METAL3, island_x, head_y[0])
    draw.rect(METAL2, island_x - WIRE / 2, head_y[0] - WIRE / 2, head_x[0] + WIRE / 2,
              head_y[0] + WIRE / 2)
    spine_y[dly].append(head_y[0])
    riser_x = snap(res_left + strip_x1 - strip_x0 + RISER_GAP + WIRE / 2)
    low_y = nrow["sd_y"][low]
    draw.via(METAL1, VIA1, METAL2, head_x[1], head_y[1])
    draw.rect(METAL2, head_x[1] - WIRE / 2, head_y[1] - WIRE / 2, riser_x + WIRE / 2,
              head_y[1] + WIRE / 2)
    draw.rect(METAL2, riser_x - WIRE / 2, low_y - WIRE / 2, riser_x + WIRE / 2,
              head_y[1] + WIRE / 2)
    low_track = [xs for (net, y), xs in reach.items() if net == low and y == snap(low_y)]
    draw.rect(METAL2, min(low_track[0]) - WIRE / 2, low_y - WIRE / 2, riser_x + WIRE / 2,
              low_y + WIRE / 2)

    for net, xs in spine_x.items():
        ys = spine_y[net]
        draw.rect(METAL3, xs - WIRE / 2, min(ys) - WIRE / 2, xs + WIRE / 2, max(ys) + WIRE / 2)

    # ---------------------------------------------------------------- labels
    for row in rows.values():
        draw.label(METAL1, row["rail"], width / 2, sum(row["rail_y"]) / 2)
    for net in EDGE_PORTS:
        draw.label(METAL2, net, WIRE / 2, stubs[net])
    for net in PROBES:
        placed = sorted((y, min(xs)) for (n, y), xs in reach.items() if n == net)
        if not placed:
            raise LayoutError(f"{net}: no track to label")
        y, x = placed[0]
        draw.label(METAL2, net, x, y)

    return library


def main(argv):
    return drawing.script(argv, TOP, read_cell, check_floorplan, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
