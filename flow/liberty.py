#!/usr/bin/env python3
# ============================================================================
# liberty.py  Liberty view of the lectia macro at one corner
# ============================================================================

import argparse
import os
import re
import sys

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Every port of the macro has a role here. A port of the subcircuit that is
# missing from this table stops the script, so a new pin is never dropped.
PINS = {
    "vdd":   ("power",  None),
    "vss":   ("ground", None),
    "pd":    ("input",  "digital"),
    "gain":  ("input",  "digital"),
    "test":  ("input",  "digital"),
    "clk":   ("input",  "clock"),
    "vref":  ("input",  "analog"),
    "ibias": ("input",  "analog"),
    "iin":   ("inout",  "analog"),
    "out":   ("output", "analog"),
    "ready": ("output", "digital"),
}
LOADED = ("clk", "pd", "gain", "test")

# (from, to, edge of ready) as the timing Tcl prints them
ARCS = [("clk", "ready", "rise"), ("clk", "ready", "fall"), ("pd", "ready", "fall")]


class ViewError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ViewError(f"cannot read {what} {path}: {error.strerror}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ViewError(f"{what}: '{text}' is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise ViewError(f"{what}: '{text}' is not a finite number")
    return value


# ---------------------------------------------------------------- macro ports

def read_ports(path, cell="lectia"):
    text = read_text(path, "subcircuit file")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = None
    closed = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2 and words[1] == cell:
            if ports is not None:
                raise ViewError(f"{path}: .subckt {cell} appears twice")
            ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends" and ports is not None and not closed:
            if len(words) > 1 and words[1] != cell:
                raise ViewError(f"{path}: .subckt {cell} closed by '.ends {words[1]}'")
            closed = True

    if ports is None:
        raise ViewError(f"{path}: no .subckt {cell}")
    if not closed:
        raise ViewError(f"{path}: .subckt {cell} has no .ends")
    if len(set(ports)) != len(ports):
        raise ViewError(f"{path}: .subckt {cell} repeats a port: {' '.join(ports)}")
    unknown = [port for port in ports if port not in PINS]
    missing = [pin for pin in PINS if pin not in ports]
    if unknown or missing:
        raise ViewError(f"{path}: ports of {cell} do not match the macro's pins"
                        f" (unknown: {' '.join(unknown) or 'none'};"
                        f" missing: {' '.join(missing) or 'none'})")
    return ports


# ---------------------------------------------------------------- routed netlist

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?)"
INSTANCE   = re.compile(rf"^\s*([A-Za-z_][\w$]*)\s+({IDENTIFIER})\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*({IDENTIFIER})\s*\)")


def read_loads(path, nets):
    """Instance pins on each named net of a gate netlist: {net: [(cell, pin)]}."""
    text = read_text(path, "routed netlist")
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    body = re.search(r"\bmodule\s+\w+\s*\((.*?)\)\s*;(.*)\bendmodule\b", text, re.S)
    if not body:
        raise ViewError(f"{path}: no complete module")

    loads = {net: [] for net in nets}
    for statement in body.group(2).split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire", "supply0", "supply1"):
            continue
        if keyword == "assign":
            named = [net for net in nets if re.search(rf"(?<![\w\\]){net}(?![\w\[])", statement)]
            if named:
                raise ViewError(f"{path}: port {named[0]} passes through an assign: {statement}")
            continue
        match = INSTANCE.match(statement)
        if not match or CONNECTION.sub("", match.group(3)).replace(",", "").strip():
            raise ViewError(f"{path}: cannot read statement '{statement[:60]}'")
        for pin, net in CONNECTION.findall(match.group(3)):
            if net.strip() in loads:
                loads[net.strip()].append((match.group(1), pin))
    return loads


# ---------------------------------------------------------------- kit Liberty

def block(text, start, what):
    """Text of the {...} group that opens at or after start."""
    opening = text.find("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise ViewError(f"{what}: unbalanced braces")


def read_kit(path, cells):
    """Header values and input pin capacitances {(cell, pin): pf} of a kit Liberty."""
    text = read_text(path, "kit Liberty")
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise ViewError(f"{path}: not a Liberty library")
    if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text):
        raise ViewError(f"{path}: capacitance unit is not 1 pf")
    if not re.search(r'time_unit\s*:\s*"1ns"', text):
        raise ViewError(f"{path}: time unit is not 1 ns")

    header = {}
    for key in ("nom_process", "nom_temperature", "nom_voltage",
                "input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library"):
        match = re.search(rf"^\s*{key}\s*:\s*([^;\s]+)\s*;", text, re.M)
        if not match:
            raise ViewError(f"{path}: no {key}")
        header[key] = number(match.group(1), f"{path}: {key}")

    capacitances = {}
    for cell in sorted(set(cells)):
        match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
        if not match:
            raise ViewError(f"{path}: no cell {cell}")
        body = block(text, match.start(), f"{path}: cell {cell}")
        for pin in re.finditer(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body, re.M):
            group = block(body, pin.start(), f"{path}: {cell}/{pin.group(1)}")
            value = re.search(r"^\s*capacitance\s*:\s*([^;\s]+)\s*;", group, re.M)
            if value:
                capacitances[(cell, pin.group(1))] = number(value.group(1),
                                                            f"{path}: {cell}/{pin.group(1)}")
    return header, capacitances


# ---------------------------------------------------------------- parasitics

def read_wires(path, nets):
    """Total capacitance of each named net in a SPEF file, in pf."""
    text = read_text(path, "SPEF")
    if not text.lstrip().startswith("*SPEF"):
        raise ViewError(f"{path}: not a SPEF file")
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    scales = {"PF": 1.0, "FF": 1e-3}
    if not unit or unit.group(2).upper() not in scales:
        raise ViewError(f"{path}: no capacitance unit in PF or FF")
    scale = number(unit.group(1), f"{path}: *C_UNIT") * scales[unit.group(2).upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b",
                        text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            words = line.split()
            if len(words) == 2 and words[0].startswith("*"):
                names[words[0]] = words[1].replace("\\", "")

    wires = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        net = names.get(match.group(1), match.group(1))
        wires[net] = number(match.group(2), f"{path}: *D_NET {net}") * scale
    missing = [net for net in nets if net not in wires]
    if missing:
        raise ViewError(f"{path}: no *D_NET for {' '.join(missing)}")
    return {net: wires[net] for net in nets}


def pin_capacitances(netlist, spef, kit):
    loads = read_loads(netlist, LOADED)
    for net in LOADED:
        if not loads[net]:
            raise ViewError(f"{netlist}: port {net} reaches no cell")
    cells = {net: [] for net in LOADED}
    header, table = read_kit(kit, [cell for net in LOADED for cell, _ in loads[net]])
    wires = read_wires(spef, LOADED)

    totals = {}
    for net in LOADED:
        total = wires[net]
        for cell, pin in loads[net]:
            if (cell, pin) not in table:
                raise ViewError(f"{kit}: no input capacitance for {cell}/{pin} on {net}")
            total += table[(cell, pin)]
            cells[net].append(f"{cell}/{pin}")
        totals[net] = total
    return header, totals, cells, wires


# ---------------------------------------------------------------- timing report

MARKER = re.compile(r"^lectia-path (\w+) (\w+) (rise|fall) slew (\S+) load (\S+)\s*$")
ENDING = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+ready \(out\)\s*$")
EXTERNAL = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+\^\s+input external delay\s*$")
CLOCK_EDGE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+clock clk \(rise edge\)\s*$")


def read_timing(path, corner, kit_name):
    """Delay and transition of each arc on the report's grid:
    {(from, to, edge): {(slew, load): (delay, transition)}}."""
    text = read_text(path, "timing report")
    lines = text.splitlines()

    expected = [f"corner {corner}", f"liberty {kit_name}"]
    if lines[:2] != expected:
        raise ViewError(f"{path}: report is not of corner {corner} with {kit_name}"
                        f" (starts {lines[:2]})")
    units = {tuple(line.split()) for line in lines if len(line.split()) == 2}
    for unit in (("time", "1ns"), ("capacitance", "1pF")):
        if unit not in units:
            raise ViewError(f"{path}: report units lack '{' '.join(unit)}'")
    if "lectia-end" not in (line.strip() for line in lines):
        raise ViewError(f"{path}: report is cut short (no lectia-end)")

    sections = []
    for line in lines:
        marker = MARKER.match(line)
        if marker:
            sections.append((marker.groups(), []))
        elif line.strip() == "lectia-end":
            sections.append((None, []))
        elif sections:
            sections[-1][1].append(line)

    arcs = {arc: {} for arc in ARCS}
    for key, body in sections:
        if key is None:
            continue
        source, sink, edge, slew, load = key
        arc = (source, sink, edge)
        if arc not in arcs:
            raise ViewError(f"{path}: unexpected path {source} to {sink} {edge}")
        where = f"{path}: {source} to {sink} {edge} at slew {slew} load {load}"
        point = (number(slew, where), number(load, where))
        if point in arcs[arc]:
            raise ViewError(f"{where}: reported twice")
        arcs[arc][point] = read_path(body, source, edge, where)

    slews = sorted({slew for arc in arcs.values() for slew, _ in arc})
    loads = sorted({load for arc in arcs.values() for _, load in arc})
    for arc, points in arcs.items():
        if len(points) != len(slews) * len(loads) or not points:
            raise ViewError(f"{path}: {arc[0]} to {arc[1]} {arc[2]} is not on the full"
                            f" grid of {len(slews)} slews and {len(loads)} loads")
    return slews, loads, arcs


def read_path(body, source, edge, where):
    text = "\n".join(body)
    if "No paths found" in text:
        raise ViewError(f"{where}: OpenSTA found no path")
    starts = re.findall(r"^Startpoint: (.*)$", text, re.M)
    if len(starts) != 1:
        raise ViewError(f"{where}: {len(starts)} paths instead of one")

    symbol = {"rise": "^", "fall": "v"}[edge]
    endings = [ENDING.match(line) for line in body if ENDING.match(line)]
    if len(endings) != 1:
        raise ViewError(f"{where}: no single 'ready (out)' line")
    transition, _, arrival, found = endings[0].groups()
    if found != symbol:
        raise ViewError(f"{where}: ready {'rises' if found == '^' else 'falls'}")

    if source == "clk":
        if "clocked by clk" not in starts[0] or "flip-flop" not in starts[0]:
            raise ViewError(f"{where}: path starts at '{starts[0]}'")
        clock = [CLOCK_EDGE.match(line) for line in body if CLOCK_EDGE.match(line)]
        if not clock or not re.search(r"^\s*\S+\s+\S+\s+\S+\s+\^\s+clk \(in\)\s*$", text, re.M):
            raise ViewError(f"{where}: the clock is not expanded from the rise of clk")
        origin = number(clock[0].group(2), where)
    else:
        if not starts[0].startswith(f"{source} (input port"):
            raise ViewError(f"{where}: path starts at '{starts[0]}'")
        external = [EXTERNAL.match(line) for line in body if EXTERNAL.match(line)]
        if len(external) != 1 or not re.search(rf"^\s*\S+\s+\S+\s+\S+\s+\^\s+{source} \(in\)\s*$",
                                               text, re.M):
            raise ViewError(f"{where}: path does not start at the rise of {source}")
        origin = number(external[0].group(2), where)

    delay = number(arrival, where) - origin
    transition = number(transition, where)
    if delay <= 0 or transition <= 0:
        raise ViewError(f"{where}: delay {delay} or transition {transition} is not positive")
    return delay, transition


# ---------------------------------------------------------------- macro area

def read_area(lef, cell="lectia"):
    text = read_text(lef, "LEF")
    macro = re.search(rf"^\s*MACRO\s+{cell}\s*$(.*?)^\s*END\s+{cell}\s*$", text, re.M | re.S)
    if not macro:
        raise ViewError(f"{lef}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise ViewError(f"{lef}: MACRO {cell} has no SIZE")
    return number(size.group(1), f"{lef}: SIZE") * number(size.group(2), f"{lef}: SIZE")


# ---------------------------------------------------------------- writer

def values(numbers):
    return ", ".join(f"{value:.4f}" for value in numbers)


def table(name, template, slews, loads, points, field):
    rows = [values(points[(slew, load)][field] for load in loads) for slew in slews]
    body = ", \\\n".join(f'                    "{row}"' for row in rows)
    return (f"                {name} ({template}) {{\n"
            f'                    index_1 ("{values(slews)}");\n'
            f'                    index_2 ("{values(loads)}");\n'
            f"                    values ( \\\n{body} \\\n"
            f"                    );\n"
            f"                }}\n")


def liberty(corner, kit_name, ports, header, capacitances, slews, loads, arcs, area):
    name = f"lectia_{corner}"
    template = f"lectia_delay_{len(slews)}x{len(loads)}"
    operating = f"{name}_conditions"
    thresholds = "".join(
        f"    {key} : {header[key]:g};\n" for key in sorted(header) if "threshold" in key)

    text = (f"/* lectia macro at {kit_name[:-4]}, from the routed lectia_seq */\n\n"
            f"library ({name}) {{\n"
            f'    comment : "lectia macro, timing of the routed lectia_seq with {kit_name}";\n'
            f"    delay_model : table_lookup;\n"
            f'    time_unit : "1ns";\n'
            f'    voltage_unit : "1V";\n'
            f'    current_unit : "1uA";\n'
            f'    pulling_resistance_unit : "1kohm";\n'
            f'    leakage_power_unit : "1pW";\n'
            f"    capacitive_load_unit (1, pf);\n"
            f"    default_input_pin_cap : 0;\n"
            f"    default_inout_pin_cap : 0;\n"
            f"    default_output_pin_cap : 0;\n"
            f"{thresholds}"
            f"    slew_derate_from_library : {header['slew_derate_from_library']:g};\n"
            f"    nom_process : {header['nom_process']:g};\n"
            f"    nom_temperature : {header['nom_temperature']:g};\n"
            f"    nom_voltage : {header['nom_voltage']:g};\n"
            f"    operating_conditions ({operating}) {{\n"
            f"        process : {header['nom_process']:g};\n"
            f"        temperature : {header['nom_temperature']:g};\n"
            f"        voltage : {header['nom_voltage']:g};\n"
            f"    }}\n"
            f"    default_operating_conditions : {operating};\n"
            f"    voltage_map (VDD, {header['nom_voltage']:g});\n"
            f"    voltage_map (VSS, 0);\n\n"
            f"    lu_table_template ({template}) {{\n"
            f"        variable_1 : input_net_transition;\n"
            f"        variable_2 : total_output_net_capacitance;\n"
            f'        index_1 ("{values(slews)}");\n'
            f'        index_2 ("{values(loads)}");\n'
            f"    }}\n\n"
            f"    cell (lectia) {{\n"
            f"        area : {area:.4f};\n"
            f"        is_macro_cell : true;\n"
            f"        dont_touch : true;\n"
            f"        dont_use : true;\n")

    for port in ports:
        role, kind = PINS[port]
        if role in ("power", "ground"):
            text += (f"        pg_pin ({port}) {{\n"
                     f"            voltage_name : {'VDD' if role == 'power' else 'VSS'};\n"
                     f"            pg_type : primary_{role};\n"
                     f"        }}\n")
            continue

        text += (f"        pin ({port}) {{\n"
                 f"            direction : {role};\n"
                 f"            related_power_pin : vdd;\n"
                 f"            related_ground_pin : vss;\n")
        if kind == "clock":
            text += "            clock : true;\n"
        if port in capacitances:
            text += f"            capacitance : {capacitances[port]:.5f};\n"

        # pd, gain and test go to their own synchronisers inside (pd to the
        # reset pins and the clock gate), so none gets a setup or hold check.
        if port == "ready":
            text += ("            timing () {\n"
                     '                related_pin : "clk";\n'
                     "                timing_type : rising_edge;\n")
            for edge in ("rise", "fall"):
                points = arcs[("clk", "ready", edge)]
                text += table(f"cell_{edge}", template, slews, loads, points, 0)
                text += table(f"{edge}_transition", template, slews, loads, points, 1)
            points = arcs[("pd", "ready", "fall")]
            text += ("            }\n"
                     "            timing () {\n"
                     '                related_pin : "pd";\n'
                     "                timing_sense : negative_unate;\n"
                     "                timing_type : clear;\n"
                     + table("cell_fall", template, slews, loads, points, 0)
                     + table("fall_transition", template, slews, loads, points, 1)
                     + "            }\n")
        text += "        }\n"
    return text + "    }\n}\n"


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty view of the lectia macro")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--cells", required=True, help="cells/lectia.sp")
    parser.add_argument("--report", required=True, help="liberty_timing.tcl output")
    parser.add_argument("--netlist", required=True, help="routed netlist 6_final.v")
    parser.add_argument("--spef", required=True, help="routed parasitics 6_final.spef")
    parser.add_argument("--kit-lib", required=True, help="kit Liberty of the corner")
    area = parser.add_mutually_exclusive_group()
    area.add_argument("--area", type=float, help="macro area in um2")
    area.add_argument("--lef", help="macro LEF, whose SIZE gives the area")
    parser.add_argument("--output", "-o", required=True)
    arguments = parser.parse_args(argv)

    try:
        kit_name = os.path.basename(arguments.kit_lib)
        if kit_name != CORNERS[arguments.corner]:
            raise ViewError(f"{arguments.kit_lib}: corner {arguments.corner} takes"
                            f" {CORNERS[arguments.corner]}")
        if arguments.lef:
            area = read_area(arguments.lef)
        elif arguments.area is not None:
            area = arguments.area
        else:
            raise ViewError("no macro area: give --area in um2 or --lef with the macro's SIZE")
        if not area > 0:
            raise ViewError(f"macro area {area} um2 is not positive")

        ports = read_ports(arguments.cells)
        header, capacitances, cells, wires = pin_capacitances(
            arguments.netlist, arguments.spef, arguments.kit_lib)
        slews, loads, arcs = read_timing(arguments.report, arguments.corner, kit_name)
        text = liberty(arguments.corner, kit_name, ports, header, capacitances,
                       slews, loads, arcs, area)
    except ViewError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1

    partial = arguments.output + ".part"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, arguments.output)

    # summary at the SDC's point, or the grid's middle
    slew = min(slews, key=lambda value: abs(value - 0.2))
    load = min(loads, key=lambda value: abs(value - 0.01))
    print(f"{arguments.output}: area {area:.1f} um2")
    for net in LOADED:
        print(f"  {net:5s} {capacitances[net] * 1e3:7.2f} fF"
              f"  (wire {wires[net] * 1e3:.2f} fF, {' '.join(cells[net])})")
    for arc, points in arcs.items():
        delay, transition = points[(slew, load)]
        print(f"  {arc[0]} to {arc[1]} {arc[2]:4s} {delay:.4f} ns, transition {transition:.4f} ns"
              f" at {slew} ns and {load} pf")
    return 0


if __name__ == "__main__":
    sys.exit(main())
