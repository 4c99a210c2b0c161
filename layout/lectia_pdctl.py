#!/usr/bin/env python3
# ============================================================================
# lectia_pdctl.py : layout of the lectia_pdctl power-down buffer
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import drawing  # noqa: E402

TOP = "lectia_pdctl"

# Two inverter columns: pd enters at the left edge, pdb and pdi leave at the right.
COLUMNS = [("n1", "p1"), ("n2", "p2")]


def read_cell(text, source="schematic"):
    return drawing.read_row(text, TOP, source)


def check_floorplan(schematic, source="schematic"):
    return drawing.check_row(schematic, COLUMNS, source)


def build(kit, schematic):
    return drawing.draw_row(kit, schematic, COLUMNS, TOP)


def main(argv):
    return drawing.script(argv, TOP, read_cell, check_floorplan, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
