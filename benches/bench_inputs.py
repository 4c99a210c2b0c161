#!/usr/bin/env python3
# ============================================================================
# bench_inputs.py : bench includes drawn from the cells and the sequencer
# ============================================================================
import re
import sys
from pathlib import Path

TWIN_DEVICE  = "xm6"
SELECT       = "g80"
SELECT_CELL  = "sg13g2_dfrbpq_1"

# Node of the kit's sg13g2_dfrbpq_1 that holds its state with the clock still: the slave
# latch, which Q follows.
SELECT_NODE  = "net5"


def twin(cell_text, device=TWIN_DEVICE):
    """Subcircuit m6_twin holding one copy of the cell's device line."""
    found = [line for line in cell_text.splitlines()
             if line.split() and line.split()[0].lower() == device]
    if len(found) != 1:
        raise ValueError(f"the cell holds {len(found)} lines of {device}, expected 1")
    fields = found[0].split()
    if (len(fields) < 7 or not re.fullmatch(r"[a-z]\w*", fields[5], re.I)
            or not all(re.fullmatch(r"\w+=\S+", field) for field in fields[6:])):
        raise ValueError(f"cannot read the line of {device}: {found[0]}")
    return "\n".join([
        "* m6_twin.inc  twin of M6, written by benches/bench_inputs.py from cells/lectia_ota.sp",
        ".subckt m6_twin d g s b",
        f"xm6   d g s b {fields[5]} {' '.join(fields[6:])}",
        ".ends m6_twin",
        "",
    ])


def select_preset(netlist_text, prefix="xdut.xseq"):
    """A pull that starts the gate netlist's select register at the pin's level."""
    instances = [fields for fields in map(str.split, netlist_text.splitlines())
                 if len(fields) > 2 and fields[0].lower().startswith("x")]
    found = [fields for fields in instances if fields[-1] == SELECT_CELL and fields[1] == SELECT]
    if len(found) != 1:
        raise ValueError(f"the netlist holds {len(found)} {SELECT_CELL} driving {SELECT}, "
                         "expected 1")
    node = f"{prefix}.{found[0][0]}.{SELECT_NODE}"
    return "\n".join([
        "* select_preset.inc  select register's state at DC, written by benches/bench_inputs.py",
        "* from the sequencer's gate netlist",
        "vpreset preset 0      {gain_high*vdd}",
        f"rpreset preset {node} 1k",
        "",
    ])


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: bench_inputs.py OTA_CELL GATE_NETLIST FOLDER")
    cell, netlist, folder = (Path(name) for name in argv[1:])
    try:
        outputs = {"m6_twin.inc": twin(cell.read_text()),
                   "select_preset.inc": select_preset(netlist.read_text())}
    except (OSError, ValueError) as error:
        sys.exit(f"bench_inputs: {error}")
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in outputs.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
