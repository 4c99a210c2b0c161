#!/usr/bin/env python3
# ============================================================================
# lectia_test.py : layout of the lectia_test self-test mirror
# ============================================================================
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (CONT, CONTACT, GATPOLY, POLY_HEAD, STUB, METAL1, METAL2, METAL3, METAL5, MOS_MODELS, NWELL,  # noqa: E402
                     TOP_WIDTH, TOPMETAL1, VIA1, VIA2, Drawing, LayoutError, largest, snap,
                     um, unique)
import drawing  # noqa: E402

TOP = "lectia_test"


def read_cell(text, source="schematic"):
    """Ports, transistors and MIMs of the test block's subcircuit."""
    return drawing.read_kinds(text, TOP, source, ("mos", "mim"), "the test block")


# ============================================================================
# Floorplan
# ============================================================================
# The matched row stands on a vss rail at the bottom edge, one diffusion a
# finger, each turned a quarter so that its length runs up: source on the
# rail, drain up to a Metal2 track above the row, gate from a contact at its
# right side up to the mirror's gate track. A + is a finger of the same size
# with every terminal on vss. Above the row the small devices stand as in the
# bias block, an NMOS band on a second vss rail and a PMOS band hanging from
# the vdd rail, each with its own gate tracks in the channel between them.
# Nets on more than one track meet on Metal3 spines right of the bands, and
# the Miller capacitor stands right of the spines between the rails.
ROW = ["+", "mr", "mo1", "mo1", "mr", "mo4", "mr", "mo1", "mo1", "mr", "+"]
BANDS = [
    ("nmos", "vss", ["sw1", "sw4", "sv1", "hd1", "sv4", "hd4", "na1", "nb1", "na4", "nb4",
                     "swr", "sd", "st", "hdt", "ma3", "ma4"]),
    ("pmos", "vdd", ["pa1", "pb1", "pa4", "pb4", "ma0", "ma1", "ma2"]),
]
MIM   = "cc"
EDGES = {"iin": "left", "ibias": "left", "vref": "left", "t20": "top", "t80": "top",
         "pdi": "top", "nbias": "right", "vbp": "right"}
DUMMY = "+"


def check_floorplan(schematic, source="schematic"):
    ports, devices, mims = schematic
    matched = unique(name for name in ROW if name != DUMMY)
    banded = [name for _, _, names in BANDS for name in names]
    drawing.check_placed(matched + banded + [MIM], [devices, mims], source)
    for name in matched + banded:
        if name not in devices:
            raise LayoutError(f"{source}: x{name} is a MIM, where the floorplan draws a transistor")
    if MIM not in mims:
        raise LayoutError(f"{source}: x{MIM} is a transistor, where the floorplan draws a MIM")

    # ---------------------------------------------------------------- matched row
    first = devices[matched[0]]
    if MOS_MODELS[first["model"]] != "nmos" or first["s"] != "vss" or first["b"] != "vss":
        raise LayoutError(f"{source}: the row draws NMOS fingers with source and bulk on vss, "
                          f"not x{matched[0]}")
    unit = drawing.finger(first)
    middle = (len(ROW) - 1) / 2
    for name in matched:
        device = devices[name]
        places = [index for index, entry in enumerate(ROW) if entry == name]
        if device["ng"] != len(places):
            raise LayoutError(f"{source}: x{name} has {device['ng']} fingers, but the row "
                              f"holds {len(places)}")
        for key in ("model", "w", "l", "g", "s", "b"):
            if drawing.finger(device)[key] != unit[key]:
                raise LayoutError(f"{source}: x{name} differs from x{matched[0]} in its finger's "
                                  f"{key}, so the row can't match them")
        if sum(places) / len(places) != middle:
            raise LayoutError(f"x{name} is off the row's centroid")
        if device["d"] in ("vdd", "vss") or device["d"] == device["g"]:
            raise LayoutError(f"{source}: x{name} has its drain on {device['d']}, which no "
                              f"track above the row carries")

    # ---------------------------------------------------------------- bands
    for kind, rail, names in BANDS:
        for name in names:
            device = devices[name]
            if MOS_MODELS[device["model"]] != kind:
                raise LayoutError(f"{source}: x{name} is a {device['model']} in the {kind} band")
            if device["b"] != rail:
                raise LayoutError(f"{source}: x{name} has its bulk on {device['b']}, not {rail}")

    expected = ["vdd", "vss", *EDGES]
    missing = [net for net in expected if net not in ports]
    if missing:
        raise LayoutError(f"{source}: {', '.join(missing)} not among the ports")
    unknown = [net for net in ports if net not in expected]
    if unknown:
        raise LayoutError(f"{source}: the floorplan gives {', '.join(unknown)} no edge")
    return schematic


# ============================================================================
# Rule values
# ============================================================================
TAP          = {"nmos": 0.78, "pmos": 1.0}   # ptap1 and ntap1 height; ntap1 at 1 um for NBL.a
TAP_MARGIN   = {"nmos": 0.03, "pmos": 0.5}   # pSD and NWell beyond the tap
WIRE         = 0.3     # Metal2 tracks, Metal3 spines, drain risers
PITCH        = 0.6
MIN_TRACK    = 0.6     # Metal2 track length, 0.144 um2 at least
GATE_RISE    = 0.3     # active to gate contact
GATE_REACH   = 0.4     # turned finger's active to its gate contact's centre, Cnt.f and M1.b
TRACK_GAP    = 0.5
DEVICE_GAP   = 1.0
FINGER_GAP   = 1.2     # between turned fingers, room for the gate contact
EDGE_GAP     = 1.0     # left edge to the first device, past the vss strap
STRAP        = 0.4     # Metal1 joining the two vss rails at the left edge
ROW_RISE     = 0.5     # vss rail to the turned fingers
SPINE_GAP    = 1.0
MIM_GAP      = 1.0     # TopMetal1 island to the MIM's bottom plate
RAIL_CLEAR   = 0.5     # MIM's bottom plate to either rail
RIGHT_GAP    = 0.5
WELL_EDGE    = 0.5     # NWell beyond the PMOS active
TAB          = 0.6     # Metal5 tab to the bottom plate


# ============================================================================
# Devices
# ============================================================================
def mos_item(kit, name, device, dummy=False):
    cell, activ, strips, fingers = drawing.pcell_mos(kit, name, device)
    if dummy:
        nets, gate = [device["b"]] * len(strips), device["b"]
    else:
        nets = [device["s"] if i % 2 == 0 else device["d"] for i in range(len(strips))]
        gate = device["g"]
    return dict(name=name, cell=cell, activ=activ, height=activ[3] - activ[1], strips=strips,
                nets=nets, fingers=fingers, gate=gate, dummy=dummy)


def turned(box):
    """A box after a quarter turn anticlockwise about the origin."""
    x0, y0, x1, y1 = box
    return (-y1, x0, -y0, x1)


def plan_band(kit, kind, rail, names, devices):
    """A band's devices left to right and its heights from its own edge: tap,
    source and drain tracks, active, gate contact and gate tracks."""
    items = [mos_item(kit, name, devices[name]) for name in names]
    x = EDGE_GAP
    for item in items:
        item["x"] = x - item["activ"][0]
        x += item["activ"][2] - item["activ"][0] + DEVICE_GAP
    tap = (TAP_MARGIN[kind], TAP_MARGIN[kind] + TAP[kind])
    sd_nets = unique(net for item in items for net in item["nets"] if net != rail)
    gate_nets = unique(item["gate"] for item in items)
    y = tap[1] + TRACK_GAP
    sd_y = {net: y + i * PITCH for i, net in enumerate(sd_nets)}
    base = y + len(sd_nets) * PITCH
    height = max(item["height"] for item in items)
    contact = base + height + GATE_RISE
    y = contact + CONTACT + TRACK_GAP
    gate_y = {net: y + i * PITCH for i, net in enumerate(gate_nets)}
    return dict(kind=kind, rail=rail, items=items, right=x - DEVICE_GAP, tap=tap, sd_y=sd_y,
                base=base, height=height, contact=contact, gate_y=gate_y,
                reach=y + (len(gate_nets) - 1) * PITCH)


# ============================================================================
# Layout
# ============================================================================
def build(kit, schematic):
    ports, devices, mims = schematic
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)
    draw = Drawing(top)

    tracks = {}

    def track(net, y, x):
        tracks.setdefault((net, snap(y)), []).append(x)

    # ---------------------------------------------------------------- matched row
    matched = unique(name for name in ROW if name != DUMMY)
    unit = drawing.finger(devices[matched[0]])
    fingers = [mos_item(kit, name, unit if name == DUMMY else drawing.finger(devices[name]),
                        dummy=name == DUMMY) for name in ROW]
    activ = turned(fingers[0]["activ"])
    finger_width, finger_height = activ[2] - activ[0], activ[3] - activ[1]
    rail = (TAP_MARGIN["nmos"], TAP_MARGIN["nmos"] + TAP["nmos"])
    row_base = rail[1] + ROW_RISE
    drains = unique(devices[name]["d"] for name in matched)
    gate = unit["g"]
    row_nets = drains + [gate] + [net for net, side in EDGES.items()
                                  if side == "right" and net not in drains + [gate]]
    row_y = {net: snap(row_base + finger_height + TRACK_GAP + i * PITCH)
             for i, net in enumerate(row_nets)}
    for net in row_nets[len(drains) + 1:]:
        tracks[(net, row_y[net])] = []

    rail_top = rail[1] - 0.3
    x = EDGE_GAP
    for item in fingers:
        origin = (x - activ[0], row_base - activ[1])
        draw.place(item["cell"], *origin, rotation=math.pi / 2)
        source, drain = [turned(box) for box in item["strips"]]
        poly = turned(item["fingers"][0])
        middle = x + finger_width / 2
        draw.rect(METAL1, x, rail_top, x + finger_width, origin[1] + source[3])

        contact_x = x + finger_width + GATE_REACH
        contact_y = row_base + finger_height / 2
        head = POLY_HEAD / 2
        draw.rect(GATPOLY, origin[0] + poly[2] - 0.01, contact_y - head, contact_x + head,
                  contact_y + head)
        draw.square(CONT, contact_x, contact_y, CONTACT)
        drain_low, drain_high = origin[1] + drain[1], origin[1] + drain[3]
        if item["dummy"]:
            # The dummy's drain and gate drop to the rail beside its own active.
            draw.rect(METAL1, contact_x - STUB / 2, rail_top, contact_x + STUB / 2, drain_high)
            draw.rect(METAL1, x + finger_width - STUB, drain_low, contact_x, drain_high)
        else:
            net = item["nets"][1]
            draw.rect(METAL1, middle - WIRE / 2, drain_low, middle + WIRE / 2, row_y[net])
            draw.via(METAL1, VIA1, METAL2, middle, row_y[net])
            track(net, row_y[net], middle)
            draw.rect(METAL1, contact_x - STUB / 2, contact_y - CONTACT / 2 - 0.05,
                      contact_x + STUB / 2, row_y[gate])
            draw.via(METAL1, VIA1, METAL2, contact_x, row_y[gate])
            track(gate, row_y[gate], contact_x)
        x += finger_width + FINGER_GAP
    row_right = x - FINGER_GAP + GATE_REACH + EDGE_GAP

    # ---------------------------------------------------------------- bands
    bands = [plan_band(kit, kind, band_rail, names, devices) for kind, band_rail, names in BANDS]
    nband, pband = bands
    band_bottom = snap(row_y[row_nets[-1]] + PITCH)
    mim = kit.cell("cmim", w=um(mims[MIM]["w"]), l=um(mims[MIM]["l"]))
    plate, plate_top_metal = largest(mim, METAL5), largest(mim, TOPMETAL1)
    plate_height = plate[3] - plate[1]
    height = snap(max(band_bottom + nband["reach"] + PITCH + pband["reach"],
                      band_bottom + nband["tap"][1] + 2 * RAIL_CLEAR + plate_height
                      + pband["tap"][1]))
    nband["frame"] = drawing.Frame(draw, band_bottom, False)
    pband["frame"] = drawing.Frame(draw, height, True)

    for band in bands:
        frame, base, contact = band["frame"], band["base"], band["contact"]
        band_rail_top = band["tap"][1] - 0.3
        for item in band["items"]:
            x, shift = item["x"], base - item["activ"][1]
            frame.place(item["cell"], x, shift)
            frame.strips(item, x, shift, band["rail"], band_rail_top, band["sd_y"], track)

            for box in item["fingers"]:
                frame.gate(x, shift, box, contact, band["gate_y"][item["gate"]], item["gate"], track)

    # ---------------------------------------------------------------- spines
    # A net on two tracks or more, a supply reached from the other band, a port
    # at the top edge and each plate of the MIM take a spine; the plates' spines
    # stand last, next to the MIM, with the top plate's outermost.
    rows_of = {}
    for net, y in tracks:
        rows_of.setdefault(net, []).append(y)
    plates = [mims[MIM]["bottom"], mims[MIM]["top"]]
    for net in [*EDGES, *plates]:
        if net not in rows_of:
            raise LayoutError(f"no device reaches {net}")
    spine_nets = [net for net in rows_of
                  if (len(rows_of[net]) > 1 or net in ("vdd", "vss") or EDGES.get(net) == "top")
                  and net not in plates] + plates
    spine_left = max(band["right"] for band in bands) + SPINE_GAP
    spine_x = {net: snap(spine_left + i * PITCH) for i, net in enumerate(spine_nets)}
    spine_y = {net: list(rows_of[net]) for net in spine_nets}

    left_rows = {net: min(rows_of[net]) for net, side in EDGES.items() if side != "top"}
    island_x = spine_x[plates[1]]
    plate_left = island_x + TOP_WIDTH / 2 + MIM_GAP
    width = snap(max(row_right, plate_left + plate[2] - plate[0] + RIGHT_GAP))

    for (net, y), xs in tracks.items():
        if net in spine_x:
            xs = xs + [spine_x[net]]
            draw.via(METAL2, VIA2, METAL3, spine_x[net], y)
        left, end = min(xs) - WIRE / 2, max(xs) + WIRE / 2
        if left_rows.get(net) == y:
            if EDGES[net] == "left":
                left = 0.0
            else:
                end = width
        end = max(end, left + MIN_TRACK)
        draw.rect(METAL2, left, y - WIRE / 2, end, y + WIRE / 2)

    # ---------------------------------------------------------------- rails and well
    # The vdd rail and both vss rails run the whole width; the NWell and its tap
    # stop short of the MIM.
    well_right = snap(island_x + TOP_WIDTH / 2)
    draw.place(kit.cell("ptap1", w=um(snap(width - 2 * rail[0])), l=um(TAP["nmos"])), rail[0],
               rail[0])
    draw.rect(METAL1, 0.0, 0.0, width, rail[1] - 0.09)
    rail_y = {}
    for band in bands:
        frame, (low, high), kind = band["frame"], band["tap"], band["kind"]
        margin = TAP_MARGIN[kind]
        right = width if kind == "nmos" else well_right
        tap = kit.cell("ptap1" if kind == "nmos" else "ntap1", w=um(snap(right - 2 * margin)),
                       l=um(TAP[kind]))
        draw.place(tap, margin, min(frame.y(low), frame.y(high)))
        frame.rect(METAL1, 0.0, low + 0.09 if kind == "nmos" else 0.0, width, high - 0.09)
        rail_y[band["rail"]] = frame.y((low + high) / 2)
        if kind == "pmos":
            frame.rect(NWELL, 0.0, 0.0, well_right, band["base"] + band["height"] + WELL_EDGE)
    draw.rect(METAL1, 0.0, 0.0, STRAP, band_bottom + nband["tap"][1] - 0.09)

    for net in ("vdd", "vss"):
        if net in spine_x:
            draw.stack(spine_x[net], rail_y[net], 1, 3)
            spine_y[net].append(rail_y[net])
    for net, side in EDGES.items():
        if side == "top":
            spine_y[net].append(height)

    # ---------------------------------------------------------------- Miller capacitor
    # The top plate leaves on TopMetal1 for a stack down onto its spine, the
    # bottom plate on a Metal5 tab to a stack on its own spine.
    plate_bottom = band_bottom + nband["tap"][1] + RAIL_CLEAR
    mim_x, mim_y = plate_left - plate[0], plate_bottom - plate[1]
    draw.place(mim, mim_x, mim_y)
    half = TOP_WIDTH / 2
    island_y = snap(mim_y + plate_top_metal[3] - half)
    draw.top_stack(island_x, island_y, 3)
    draw.rect(TOPMETAL1, island_x - half, island_y - half, mim_x + plate_top_metal[0] + 1.0,
              island_y + half)
    spine_y[plates[1]].append(island_y)

    tab_x, tab_y = spine_x[plates[0]], snap(plate_bottom + 1.0)
    draw.stack(tab_x, tab_y, 3, 5)
    draw.rect(METAL5, tab_x - TAB / 2, tab_y - TAB / 2, plate_left + 0.1, tab_y + TAB / 2)
    spine_y[plates[0]].append(tab_y)

    for net, x in spine_x.items():
        ys = spine_y[net]
        end = height if EDGES.get(net) == "top" else max(ys) + WIRE / 2
        draw.rect(METAL3, x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, end)

    # ---------------------------------------------------------------- labels
    draw.label(METAL1, "vss", width / 2, (rail[1] - 0.09) / 2)
    draw.label(METAL1, "vdd", width / 2, rail_y["vdd"])
    for net, side in EDGES.items():
        if side == "top":
            draw.label(METAL3, net, spine_x[net], height - WIRE / 2)
        else:
            draw.label(METAL2, net, WIRE / 2 if side == "left" else width - WIRE / 2,
                       left_rows[net])

    return library


def main(argv):
    return drawing.script(argv, TOP, read_cell, check_floorplan, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
