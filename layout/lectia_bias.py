#!/usr/bin/env python3
# ============================================================================
# lectia_bias.py : layout of the lectia_bias gated mirror
# ============================================================================
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (CONT, CONTACT, GATPOLY, POLY_HEAD, STUB, METAL1, METAL2, METAL3, MOS_MODELS, NWELL, VIA1, VIA2,  # noqa: E402
                     Drawing, LayoutError, snap, um, unique)
import drawing  # noqa: E402

TOP = "lectia_bias"


def read_cell(text, source="schematic"):
    """Ports and transistors of the mirror's subcircuit."""
    return drawing.read_kinds(text, TOP, source, ("mos",), "the mirror")


# ============================================================================
# Floorplan
# ============================================================================
# The NMOS band stands on the vss rail at the bottom edge and the PMOS band
# hangs from the vdd rail at the top edge, both with their gates towards one
# channel of gate tracks in the middle. Source and drain tracks lie between
# each band and its rail. A + is a dummy of one finger of the matched devices
# with every terminal on the rail. Nets on more than one track meet on Metal3
# spines at the right.
BANDS = [
    ("nmos", "vss", ["+", "mn1", "+", "sw1", "sw2", "hdn"]),
    ("pmos", "vdd", ["mp0", "sw3"]),
]
MATCHED = ["mn1"]
EDGES   = {"nbias": "left", "pdi": "left", "pdb": "left", "vbp": "right"}
DUMMY   = "+"


def check_floorplan(schematic, source="schematic"):
    ports, devices = schematic
    drawing.check_placed([name for _, _, names in BANDS for name in names if name != DUMMY],
                         [devices], source)

    first = devices[MATCHED[0]]
    for name in MATCHED[1:]:
        for key in ("model", "w", "l", "ng", "s", "b"):
            if devices[name][key] != first[key]:
                raise LayoutError(f"{source}: x{name} differs from x{MATCHED[0]} in {key}, "
                                  f"so the two can't match")

    rails = [rail for _, rail, _ in BANDS]
    for kind, rail, names in BANDS:
        for name in names:
            device = first if name == DUMMY else devices[name]
            label = "the dummy" if name == DUMMY else f"x{name}"
            if MOS_MODELS[device["model"]] != kind:
                raise LayoutError(f"{source}: {label} is a {device['model']} in the {kind} band")
            if device["b"] != rail:
                raise LayoutError(f"{source}: {label} has its bulk on {device['b']}, not {rail}")
            if name == DUMMY:
                continue
            if device["g"] in rails:
                raise LayoutError(f"{source}: x{name} has its gate on {device['g']}, "
                                  f"which no gate track carries")
            for net in (device["d"], device["s"]):
                if net in rails and net != rail:
                    raise LayoutError(f"{source}: x{name} has a strip on {net}, "
                                      f"which the {kind} band can't reach")

    expected = set(rails) | set(EDGES)
    missing = [net for net in expected if net not in ports]
    if missing:
        raise LayoutError(f"{source}: {', '.join(sorted(missing))} not among the ports")
    unknown = [net for net in ports if net not in expected]
    if unknown:
        raise LayoutError(f"{source}: the floorplan gives {', '.join(unknown)} no edge")

    gates = [{devices[name]["g"] for name in names if name != DUMMY} for _, _, names in BANDS]
    shared = gates[0] & gates[1]
    if len(shared) > 1:
        raise LayoutError(f"{source}: both bands have gates on {', '.join(sorted(shared))}; "
                          f"the channel carries one shared gate net")
    return schematic


# ============================================================================
# Rule values
# ============================================================================
TAP         = {"nmos": 0.78, "pmos": 1.0}   # ptap1 and ntap1 height; ntap1 at 1 um for NBL.a
TAP_MARGIN  = {"nmos": 0.03, "pmos": 0.5}   # pSD and NWell beyond the tap
WIRE        = 0.3     # Metal2 tracks, Metal3 spines
PITCH       = 0.6
MIN_TRACK   = 0.6     # Metal2 track length, 0.144 um2 at least
GATE_RISE   = 0.3     # active to gate contact
TRACK_GAP   = 0.5
DEVICE_GAP  = 1.0
MATCH_GAP   = 0.3     # between matched devices and their dummies
EDGE_GAP    = 0.6     # left edge to the first device
SPINE_GAP   = 1.0
WELL_EDGE   = 0.5     # NWell beyond the PMOS active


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


# ============================================================================
# Layout
# ============================================================================
def build(kit, schematic):
    ports, devices = schematic
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)
    draw = Drawing(top)

    bands = []
    for kind, rail, names in BANDS:
        dummy = drawing.finger(devices[MATCHED[0]])
        items = [mos_item(kit, MATCHED[0] + "dummy", dummy, dummy=True) if name == DUMMY
                 else mos_item(kit, name, devices[name]) for name in names]
        x = EDGE_GAP
        for index, item in enumerate(items):
            item["x"] = x - item["activ"][0]
            following = names[index + 1] if index + 1 < len(names) else None
            paired = {names[index], following} <= set(MATCHED) | {DUMMY}
            x += item["activ"][2] - item["activ"][0] + (MATCH_GAP if paired else DEVICE_GAP)
        sd_nets = unique(net for item in items for net in item["nets"] if net != rail)
        gate_nets = unique(item["gate"] for item in items if not item["dummy"])
        bands.append(dict(kind=kind, rail=rail, items=items, sd_nets=sd_nets,
                          gate_nets=gate_nets, right=x))

    # ---------------------------------------------------------------- rows
    for band in bands:
        kind = band["kind"]
        band["tap"] = (TAP_MARGIN[kind], TAP_MARGIN[kind] + TAP[kind])
        y = band["tap"][1] + TRACK_GAP
        band["sd_y"] = {net: y + i * PITCH for i, net in enumerate(band["sd_nets"])}
        band["base"] = y + max(len(band["sd_nets"]) - 1, 0) * PITCH + PITCH
        band["contact"] = band["base"] + max(item["height"] for item in band["items"]) + GATE_RISE
        band["inner"] = band["contact"] + CONTACT + TRACK_GAP

    # The channel holds the NMOS band's own gate nets lowest and the PMOS band's
    # highest, so no gate stub crosses a stub of the other band.
    lower, upper = (band["gate_nets"] for band in bands)
    channel = ([net for net in lower if net not in upper] + [net for net in lower if net in upper]
               + [net for net in upper if net not in lower])
    channel_y = {net: snap(bands[0]["inner"] + i * PITCH) for i, net in enumerate(channel)}
    height = bands[0]["inner"] + (len(channel) - 1) * PITCH + bands[1]["inner"]
    bands[0]["frame"] = drawing.Frame(draw, 0.0, False)
    bands[1]["frame"] = drawing.Frame(draw, height, True)

    # ---------------------------------------------------------------- devices
    tracks = {}

    def track(net, y, x):
        tracks.setdefault((net, snap(y)), []).append(x)

    for band in bands:
        frame, base, contact = band["frame"], band["base"], band["contact"]
        rail_top = band["tap"][1] - 0.3
        for item in band["items"]:
            x, shift = item["x"], base - item["activ"][1]
            frame.place(item["cell"], x, shift)
            frame.strips(item, x, shift, band["rail"], rail_top, band["sd_y"], track)

            for box in item["fingers"]:
                center = x + (box[0] + box[2]) / 2
                head = max(box[2] - box[0], POLY_HEAD) / 2
                if item["dummy"]:
                    # A dummy's gate drops to the rail beside its own strips, so
                    # it never reaches the channel.
                    low = base - GATE_RISE - CONTACT
                    frame.rect(GATPOLY, x + box[0], low, x + box[2], shift + box[1] + 0.01)
                    frame.rect(GATPOLY, center - head, low - 0.07, center + head, base - GATE_RISE + 0.07)
                    frame.rect(CONT, center - CONTACT / 2, low, center + CONTACT / 2, low + CONTACT)
                    frame.rect(METAL1, center - STUB / 2, rail_top, center + STUB / 2, low + CONTACT + 0.05)
                    continue
                frame.rect(GATPOLY, x + box[0], shift + box[3] - 0.01, x + box[2], contact)
                frame.rect(GATPOLY, center - head, contact - 0.07, center + head, contact + CONTACT + 0.07)
                frame.rect(CONT, center - CONTACT / 2, contact, center + CONTACT / 2, contact + CONTACT)
                row = channel_y[item["gate"]]
                start = frame.y(contact - 0.05)
                draw.rect(METAL1, center - STUB / 2, min(start, row), center + STUB / 2, max(start, row))
                draw.via(METAL1, VIA1, METAL2, center, row)
                track(item["gate"], row, center)

    # ---------------------------------------------------------------- spines
    rows_of = {}
    for net, y in tracks:
        rows_of.setdefault(net, []).append(y)
    spine_nets = [net for net in rows_of if len(rows_of[net]) > 1]
    right = max(band["right"] for band in bands) - DEVICE_GAP + SPINE_GAP
    spine_x = {net: right + i * PITCH for i, net in enumerate(spine_nets)}
    width = snap(right + max(len(spine_nets) - 1, 0) * PITCH + PITCH)

    missing = [net for net in EDGES if net not in rows_of]
    if missing:
        raise LayoutError(f"{', '.join(missing)}: no track to carry the port")
    stubs = {}
    for net, side in EDGES.items():
        rows = sorted(rows_of[net], key=lambda y: (y not in channel_y.values(), y))
        stubs[net] = (rows[0], side)

    for (net, y), xs in tracks.items():
        left, end = min(xs) - WIRE / 2, max(xs) + WIRE / 2
        if net in spine_x:
            end = max(end, spine_x[net] + WIRE / 2)
            draw.via(METAL2, VIA2, METAL3, spine_x[net], y)
        if stubs.get(net) == (y, "left"):
            left = 0.0
        elif stubs.get(net) == (y, "right"):
            end = width
        end = max(end, left + MIN_TRACK)
        draw.rect(METAL2, left, y - WIRE / 2, end, y + WIRE / 2)
    for net, x in spine_x.items():
        ys = rows_of[net]
        draw.rect(METAL3, x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)

    # ---------------------------------------------------------------- rails and well
    for band in bands:
        frame, (low, high), kind = band["frame"], band["tap"], band["kind"]
        margin = TAP_MARGIN[kind]
        tap = kit.cell("ptap1" if kind == "nmos" else "ntap1", w=um(snap(width - 2 * margin)),
                       l=um(TAP[kind]))
        draw.place(tap, margin, min(frame.y(low), frame.y(high)))
        frame.rect(METAL1, 0.0, 0.0, width, high - 0.09)
        band["label"] = (width / 2, frame.y((high - 0.09) / 2))
        if kind == "pmos":
            deepest = band["base"] + max(item["height"] for item in band["items"])
            frame.rect(NWELL, 0.0, 0.0, width, deepest + WELL_EDGE)

    # ---------------------------------------------------------------- labels
    for band in bands:
        draw.label(METAL1, band["rail"], *band["label"])
    for net, (y, side) in stubs.items():
        draw.label(METAL2, net, WIRE / 2 if side == "left" else width - WIRE / 2, y)

    return library


def main(argv):
    return drawing.script(argv, TOP, read_cell, check_floorplan, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
