#!/usr/bin/env python3
# ============================================================================
# open_loop.py : test block's copy with its drain loop opened
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_inputs import renamed_subcircuit  # noqa: E402

CELL   = "lectia_test"
SUFFIX = "_open"
INPUT  = "xma1"     # amplifier input on the pin
PIN    = "ibias"
SENSE  = "sense"


def opened(cell_text, name=CELL, device=INPUT, pin=PIN, sense=SENSE):
    """The cell's subcircuit as name + SUFFIX, with the gate of device moved from pin to a new
    port sense, so that a bench can drive the loop's input apart from the node it regulates."""
    lines = renamed_subcircuit(cell_text, name, SUFFIX).splitlines()
    lines[0] = f"* {name}{SUFFIX}  {name} with {device}'s gate on a port of its own, written by sim/open_loop.py"
    lines[1] = f"{lines[1]} {sense}"
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(found) != 1:
        raise ValueError(f"the cell holds {len(found)} lines of {device}, expected 1")
    fields = lines[found[0]].split()
    if len(fields) < 6 or fields[2] != pin:
        raise ValueError(f"{device}'s gate is not on {pin}: {lines[found[0]].strip()}")
    fields[2] = sense
    lines[found[0]] = " ".join(fields)
    if sense in lines[1].split()[2:-1]:
        raise ValueError(f"{name} already has a port {sense}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: open_loop.py TEST_CELL OUTPUT")
    try:
        text = opened(Path(argv[1]).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"open_loop: {error}")
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
