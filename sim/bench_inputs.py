#!/usr/bin/env python3
# ============================================================================
# bench_inputs.py : bench includes drawn from the cells and the sequencer
# ============================================================================
import re
import sys
from pathlib import Path

TWIN_DEVICE  = "xm6"
MILLER_DEVICES = ("xcc1", "xcc2")
SELECT_CELL  = "sg13g2_dfrbpq_1"
FEEDBACK     = "lectia_feedback"
SCHEMATIC_SUFFIX = "_schematic"

# select registers by the net on their output, with the bench parameter of their pin and
# the suffix of their pull's names
SELECTS = (("g80",         "gain_high", ""),
           ("test_select", "test_high", "_test"))

# Node of the kit's sg13g2_dfrbpq_1 that holds its state with the clock still: the slave
# latch, which Q follows.
SELECT_NODE  = "net5"


def device_line(cell_text, device):
    """The fields of the cell's one line of device."""
    found = [line for line in cell_text.splitlines()
             if line.split() and line.split()[0].lower() == device]
    if len(found) != 1:
        raise ValueError(f"the cell holds {len(found)} lines of {device}, expected 1")
    return found[0], found[0].split()


def twin(cell_text, device=TWIN_DEVICE):
    """Subcircuit m6_twin holding one copy of the cell's device line."""
    line, fields = device_line(cell_text, device)
    if (len(fields) < 7 or not re.fullmatch(r"[a-z]\w*", fields[5], re.I)
            or not all(re.fullmatch(r"\w+=\S+", field) for field in fields[6:])):
        raise ValueError(f"cannot read the line of {device}: {line}")
    return "\n".join([
        "* m6_twin.inc  twin of M6, written by sim/bench_inputs.py from cells/lectia_ota.sp",
        ".subckt m6_twin d g s b",
        f"xm6   d g s b {fields[5]} {' '.join(fields[6:])}",
        ".ends m6_twin",
        "",
    ])


def miller_twin(cell_text, devices=MILLER_DEVICES):
    """Subcircuit miller_twin with a copy of each Miller capacitor half, top plates apart and
    bottom plates joined, in the cell's order."""
    lines = [".subckt miller_twin " + " ".join(f"t{i}" for i in range(1, len(devices) + 1)) + " b"]
    for index, device in enumerate(devices, 1):
        line, fields = device_line(cell_text, device)
        if (len(fields) < 4 or fields[3].lower() != "cap_cmim"
                or not all(re.fullmatch(r"\w+=\S+", field) for field in fields[4:])):
            raise ValueError(f"cannot read the line of {device}: {line}")
        lines.append(f"{device} t{index} b cap_cmim {' '.join(fields[4:])}")
    return "\n".join(["* twin of the Miller capacitor halves, written by sim/bench_inputs.py",
                      *lines, ".ends miller_twin", ""])


def renamed_subcircuit(cell_text, name=FEEDBACK, suffix=SCHEMATIC_SUFFIX):
    """The cell's subcircuit name, as it stands, under the name name + suffix, so that a bench can
    hold it beside the extracted block, which signoff supplies under the cell's own name."""
    lines = cell_text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"the cell holds {len(starts)} subcircuits {name}, expected 1")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        words = [word.lower() for word in lines[end].split()]
        if words[:1] == [".subckt"]:
            break
        if words[:1] == [".ends"]:
            if words[1:] not in ([], [name]):
                raise ValueError(f"subcircuit {name} ends as {lines[end].strip()}")
            header = lines[start].split()
            body = lines[start + 1:end]
            if not any(line.strip() and not line.lstrip().startswith(("*", "+")) for line in body):
                raise ValueError(f"subcircuit {name} holds no device")
            return "\n".join([
                f"* {name}{suffix}  copy of the schematic's {name}, written by sim/bench_inputs.py",
                " ".join([header[0], name + suffix] + header[2:]),
                *body,
                f".ends {name}{suffix}",
                "",
            ])
    raise ValueError(f"subcircuit {name} has no .ends")


def select_preset(netlist_text, prefix="xdut.xseq", flat=False):
    """Pulls that start the gate netlist's select registers at their pins' levels.
    In the macro's flat extraction a register's inner node is named
    xseq_<instance>_<node>, in lower case."""
    instances = [fields for fields in map(str.split, netlist_text.splitlines())
                 if len(fields) > 2 and fields[0].lower().startswith("x")]
    if flat:
        title = ("select_preset_macro.inc", "routed netlist, as the macro's extraction names it")
    else:
        title = ("select_preset.inc", "gate netlist")
    lines = [f"* {title[0]}  select registers' state at DC, written by sim/bench_inputs.py",
             f"* from the sequencer's {title[1]}"]
    for output, parameter, suffix in SELECTS:
        found = [fields for fields in instances if fields[-1] == SELECT_CELL and fields[1] == output]
        if len(found) != 1:
            raise ValueError(f"the netlist holds {len(found)} {SELECT_CELL} driving {output}, "
                             "expected 1")
        if flat:
            node = f"{prefix}_{found[0][0].lower()}_{SELECT_NODE}"
        else:
            node = f"{prefix}.{found[0][0]}.{SELECT_NODE}"
        source, pull, preset = f"vpreset{suffix}", f"rpreset{suffix}", f"preset{suffix}"
        lines += [f"{source:<12} {preset:<11} 0      {{{parameter}*vdd}}",
                  f"{pull:<12} {preset:<11} {node} 1k"]
    return "\n".join(lines + [""])


def main(argv):
    if len(argv) != 6:
        sys.exit("usage: bench_inputs.py OTA_CELL GATE_NETLIST FEEDBACK_CELL ROUTED_NETLIST FOLDER")
    cell, netlist, feedback, routed, folder = (Path(name) for name in argv[1:])
    try:
        text = cell.read_text()
        outputs = {"m6_twin.inc": twin(text) + miller_twin(text),
                   "select_preset.inc": select_preset(netlist.read_text()),
                   "select_preset_macro.inc": select_preset(routed.read_text(), flat=True),
                   f"{FEEDBACK}{SCHEMATIC_SUFFIX}.inc": renamed_subcircuit(feedback.read_text())}
    except (OSError, ValueError) as error:
        sys.exit(f"bench_inputs: {error}")
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in outputs.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
