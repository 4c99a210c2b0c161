#!/usr/bin/env python3
# ============================================================================
# lectia_clamp.py : layout of the lectia_clamp output hold
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import drawing  # noqa: E402

TOP = "lectia_clamp"

# One NMOS column over the vss rail: pdi enters at the left edge and out
# leaves at the right.
COLUMNS = [("m1", None)]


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
