#!/usr/bin/env python3
# ============================================================================
# lectia_gainsw.py : layout of the lectia_gainsw gain switches
# ============================================================================
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (CONT, GATPOLY, METAL1, METAL2, MOS_MODELS, Drawing, LayoutError,  # noqa: E402
                     boxes, snap, um, unique)
import drawing  # noqa: E402

TOP = "lectia_gainsw"


def read_cell(text, source="schematic"):
    """Ports, transistors and rppd resistors of the switches' subcircuit."""
    return drawing.read_kinds(text, TOP, source, ("mos", "res"), "the switch block")


# ============================================================================
# Floorplan
# ============================================================================
# Two bands, bottom to top, one a network, each over one gate line. The base
# gain's band has its tracks below its devices and the second gain's band is
# drawn mirrored, so x20 and x80 leave by opposite edges with both gate lines
# and the vss rail between them. Both bands end at the right edge, where the
# sense switches meet the inn spine.
BANDS = [
    ["f20", "s20"],
    ["rf80", "f80", "s80"],
]
ENDS   = ["x20", "x80"]                  # each band's outer track, at the block's edge
SPINES = {"iin": "left", "inn": "right"}
RAIL   = "vss"


def check_floorplan(schematic, source="schematic"):
    ports, devices, resistors = schematic
    drawing.check_placed([name for band in BANDS for name in band], [devices, resistors], source)

    for name, device in devices.items():
        if MOS_MODELS[device["model"]] != "nmos":
            raise LayoutError(f"{source}: x{name} is a {device['model']}; the switches draw NMOS only")
        if device["b"] != RAIL:
            raise LayoutError(f"{source}: x{name} has its bulk on {device['b']}, not {RAIL}")
        if RAIL in (device["d"], device["s"]):
            raise LayoutError(f"{source}: x{name} has a strip on {RAIL}, which no track carries")
    for name, resistor in resistors.items():
        if resistor["bulk"] != RAIL:
            raise LayoutError(f"{source}: x{name} has its body on {resistor['bulk']}, not {RAIL}")
        if resistor["bends"]:
            raise LayoutError(f"{source}: x{name} has b={resistor['bends']}; "
                              f"the layout draws a straight rppd")

    missing = [net for net in [*SPINES, *ENDS, RAIL] if net not in ports]
    if missing:
        raise LayoutError(f"{source}: {', '.join(missing)} not among the ports")

    bands_of = {}
    for index, band in enumerate(BANDS):
        gates = unique(devices[name]["g"] for name in band if name in devices)
        if len(gates) != 1:
            raise LayoutError(f"{source}: band {index + 1} has gates on {', '.join(gates)}, "
                              f"one gate line a band")
        for name in band:
            item = devices.get(name) or resistors[name]
            nets = (item["d"], item["s"]) if name in devices else (item["plus"], item["minus"])
            for net in nets:
                bands_of.setdefault(net, set()).add(index)
        if ENDS[index] not in bands_of or index not in bands_of[ENDS[index]]:
            raise LayoutError(f"{source}: {ENDS[index]} reaches no device of band {index + 1}")
    for net, bands in bands_of.items():
        if len(bands) > 1 and net not in SPINES:
            raise LayoutError(f"{source}: {net} joins two bands but has no spine")
    return schematic


# ============================================================================
# Rule values
# ============================================================================
WIRE       = 0.3     # Metal2 tracks and spines
PITCH      = 0.6
MIN_TRACK  = 0.6     # Metal2 track length, 0.144 um2 at least
M2_SPACE   = 0.21
TRACK_GAP  = 0.5     # inner track to the devices
DEVICE_GAP = 1.0
SPINE_GAP  = 1.0
CONTACT    = 0.16
POLY_HEAD  = 0.3
GATE_RISE  = 0.3     # active to gate contact
RAIL_GAP   = 0.4     # gate line to the ptap rail, over M1.e
TAP        = 0.78


# ============================================================================
# Devices
# ============================================================================
def rotate(box):
    """A box turned a quarter counter-clockwise about the origin."""
    x0, y0, x1, y1 = box
    return (-y1, x0, -y0, x1)


def mos_item(kit, name, device):
    cell, activ, metal, poly = drawing.pcell_mos(kit, name, device)
    nets = [device["s"] if i % 2 == 0 else device["d"] for i in range(device["ng"] + 1)]
    return dict(name=name, cell=cell, rotation=0, left=activ[0], right=activ[2], bottom=activ[1],
                height=activ[3] - activ[1], strips=metal, nets=nets, gate=device["g"],
                fingers=poly, symmetric=device["ng"] % 2 == 1)


def resistor_item(kit, name, resistor):
    # The strip lies across the band, so both heads face the tracks.
    cell = kit.cell("rppd", w=um(resistor["w"]), l=um(resistor["l"]), b=resistor["bends"])
    heads = sorted(rotate(b) for b in boxes(cell, METAL1))
    if len(heads) != 2:
        raise LayoutError(f"x{name}: the PCell drew {len(heads)} heads")
    (x0, y0), (x1, y1) = cell.bounding_box()
    extent = rotate((x0, y0, x1, y1))
    return dict(name=name, cell=cell, rotation=math.pi / 2, left=extent[0], right=extent[2],
                bottom=extent[1], height=extent[3] - extent[1], strips=heads,
                nets=[resistor["plus"], resistor["minus"]], gate=None, fingers=[], symmetric=True)


def orient(item):
    # A device that reads the same both ways puts a net bound for a spine on
    # that spine's side.
    first, last = item["nets"][0], item["nets"][-1]
    if item["symmetric"] and (SPINES.get(first) == "right" or SPINES.get(last) == "left"):
        item["nets"] = item["nets"][::-1]
    return item


# ============================================================================
# Layout
# ============================================================================
def build(kit, schematic):
    ports, devices, resistors = schematic
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)
    draw = Drawing(top)

    bands = []
    for index, names in enumerate(BANDS):
        items = [orient(mos_item(kit, name, devices[name]) if name in devices
                        else resistor_item(kit, name, resistors[name])) for name in names]
        x = 0.0
        for item in items:
            item["x"] = x - item["left"]
            x += item["right"] - item["left"] + DEVICE_GAP
        bands.append(dict(items=items, width=x - DEVICE_GAP, end=ENDS[index]))

    # ---------------------------------------------------------------- columns
    core = max(band["width"] for band in bands)
    first = WIRE + SPINE_GAP
    for band in bands:
        for item in band["items"]:
            item["x"] += first + core - band["width"]
    right_edge = first + core + SPINE_GAP + WIRE
    spine_x = {"left": WIRE / 2, "right": right_edge - WIRE / 2}

    # ---------------------------------------------------------------- rows
    row_y = [WIRE / 2, WIRE / 2 + PITCH]
    base = row_y[1] + WIRE / 2 + TRACK_GAP
    for band in bands:
        gates = [item for item in band["items"] if item["gate"]]
        band["contact"] = base + max(item["height"] for item in gates) + GATE_RISE
        band["top"] = band["contact"] + CONTACT + 0.07
    rail = bands[0]["top"] + RAIL_GAP
    rail_top = rail + TAP
    bands[0]["frame"] = drawing.Frame(draw, 0.0, False)
    bands[1]["frame"] = drawing.Frame(draw, rail_top + RAIL_GAP + bands[1]["top"], True)

    # ---------------------------------------------------------------- devices
    tracks, spine_rows = [], {}
    for band in bands:
        frame = band["frame"]
        rows = {}
        for item in band["items"]:
            x = item["x"]
            frame.place(item["cell"], x, base - item["bottom"], item["rotation"])
            for box, net in zip(item["strips"], item["nets"]):
                center, half = x + (box[0] + box[2]) / 2, (box[2] - box[0]) / 2
                middle = base - item["bottom"] + (box[1] + box[3]) / 2
                ty = row_y[0] if net == band["end"] else row_y[1]
                frame.rect(METAL1, center - half, ty, center + half, middle)
                frame.via(center, ty)
                rows.setdefault((net, ty), []).append(center)
            if not item["gate"]:
                continue
            contact = band["contact"]
            heads = []
            for box in item["fingers"]:
                center = x + (box[0] + box[2]) / 2
                frame.rect(GATPOLY, x + box[0], base - item["bottom"] + box[3] - 0.01,
                           x + box[2], contact)
                frame.rect(GATPOLY, center - POLY_HEAD / 2, contact - 0.07,
                           center + POLY_HEAD / 2, contact + CONTACT + 0.07)
                frame.rect(CONT, center - CONTACT / 2, contact, center + CONTACT / 2,
                           contact + CONTACT)
                heads.append(center)
            band.setdefault("heads", []).extend(heads)
            band["gate"] = item["gate"]

        heads = band["heads"]
        frame.rect(METAL1, min(heads) - POLY_HEAD / 2, band["contact"] - 0.07,
                   max(heads) + POLY_HEAD / 2, band["contact"] + CONTACT + 0.07)
        band["bus"] = (snap((min(heads) + max(heads)) / 2), frame.y(band["contact"] + CONTACT / 2))

        # inner track nets share one row, so their spans must keep apart
        spans = []
        for (net, ty), xs in rows.items():
            if net in SPINES:
                xs = xs + [spine_x[SPINES[net]]]
                spine_rows.setdefault(net, []).append(frame.y(ty))
            left, right = min(xs) - WIRE / 2, max(max(xs) + WIRE / 2, min(xs) - WIRE / 2 + MIN_TRACK)
            frame.rect(METAL2, left, ty - WIRE / 2, right, ty + WIRE / 2)
            tracks.append((net, left, frame.y(ty)))
            if ty == row_y[1]:
                spans.append((left, right, net))
        spans.sort()
        for (_, right, net), (left, _, other) in zip(spans, spans[1:]):
            if left - right < M2_SPACE:
                raise LayoutError(f"{net} and {other} overlap on one track row")

    # ---------------------------------------------------------------- spines
    for net, ys in spine_rows.items():
        center = spine_x[SPINES[net]]
        draw.rect(METAL2, center - WIRE / 2, min(ys) - WIRE / 2, center + WIRE / 2,
                  max(ys) + WIRE / 2)

    # ---------------------------------------------------------------- substrate ties
    # One ptap rail across the block between the gate lines reaches every
    # NMOS within LU.b's 20 um and keeps x20 from x80.
    draw.place(kit.cell("ptap1", w=um(snap(right_edge)), l=um(TAP)), 0.0, rail)
    draw.rect(METAL1, 0.0, rail + 0.09, right_edge, rail_top - 0.09)

    # ---------------------------------------------------------------- labels
    for net in ports:
        if net == RAIL:
            draw.label(METAL1, net, right_edge / 2, (rail + rail_top) / 2)
        elif net in SPINES:
            ys = spine_rows.get(net)
            if not ys:
                raise LayoutError(f"{net}: no device reaches its spine")
            draw.label(METAL2, net, spine_x[SPINES[net]], (min(ys) + max(ys)) / 2)
        elif any(band["gate"] == net for band in bands):
            band = next(band for band in bands if band["gate"] == net)
            draw.label(METAL1, net, *band["bus"])
        else:
            placed = sorted((y, left) for n, left, y in tracks if n == net)
            if not placed:
                raise LayoutError(f"{net}: no track to label")
            y, left = placed[0]
            draw.label(METAL2, net, left + WIRE / 2, y)

    return library


def main(argv):
    return drawing.script(argv, TOP, read_cell, check_floorplan, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
