# ============================================================================
# test_layout_rules.py : LU.b and wide-metal spacing on drawn samples
# ============================================================================
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

rules = load("layout", SCRIPT.stem)

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
TOPMETAL2 = (134, 0)
METAL_N = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}

KEYS = ["lu_b_violations", "m1_e_violations", "m1_f_violations", "mn_e_violations",
        "mn_f_violations", "tm2_br_violations", "metal_wide_space_violations"]


def draw(path, shapes, top="sample"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (left, bottom, right, top_edge) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def counts(tmp_path, shapes):
    found, _ = rules.measure(draw(tmp_path / "sample.gds", shapes), "sample")
    assert found["metal_wide_space_violations"] == sum(
        found[key] for key in KEYS[1:-1])
    return found


def cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# ============================================================================
# LU.b
# ============================================================================
# Tie at the origin, 1 um of P+ Activ under pSD.
TIE = [(ACTIV, (-1, -1, 0, 0)), (PSD, (-1.2, -1.2, 0.2, 0.2))]


@pytest.mark.parametrize("reach, expected", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("direction", ["right", "down"])
def test_lu_b_far_edge(tmp_path, reach, expected, direction):
    strip = (5, -0.5, reach, 0) if direction == "right" else (-1, -reach - 1, -0.5, -5)
    found = counts(tmp_path, TIE + [(ACTIV, strip)])
    assert found["lu_b_violations"] == expected


@pytest.mark.parametrize("corner, expected", [(14.0, 0), (14.3, 1)])
def test_lu_b_diagonal_is_euclidean(tmp_path, corner, expected):
    # Corner distances are 19.80 and 20.22 um, both inside a 20 um square.
    found = counts(tmp_path, TIE + [(ACTIV, (corner - 1, corner - 1, corner, corner))])
    assert found["lu_b_violations"] == expected


@pytest.mark.parametrize("half, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_guard_ring_centre(tmp_path, half, expected):
    # The farthest point of the N+ square is the ring's centre.
    sides = [(-half - 1, -half - 1, half + 1, -half), (-half - 1, half, half + 1, half + 1),
             (-half - 1, -half, -half, half), (half, -half, half + 1, half)]
    shapes = [(ACTIV, side) for side in sides]
    shapes += [(PSD, (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2))
               for left, bottom, right, top in sides]
    shapes.append((ACTIV, (-0.5, -0.5, 0.5, 0.5)))
    assert counts(tmp_path, shapes)["lu_b_violations"] == expected


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    shapes = TIE + [(NWELL, (-2, -2, 1, 1)), (ACTIV, (5, 0, 6, 1))]
    assert counts(tmp_path, shapes)["lu_b_violations"] == 1


def test_lu_b_nwell_tap_is_exempt(tmp_path):
    shapes = TIE + [(NWELL, (28, -2, 34, 3)), (ACTIV, (30, 0, 32, 1))]
    assert counts(tmp_path, shapes)["lu_b_violations"] == 0


def test_lu_b_no_tie(tmp_path):
    assert counts(tmp_path, [(ACTIV, (0, 0, 1, 1))])["lu_b_violations"] == 1


# ============================================================================
# Wide-metal spacing
# ============================================================================
def pair(layer, width, run, space, side, neighbour_width=0.16):
    # A wide line from the origin and a neighbour 1 um longer at each end.
    if side == "right":
        neighbour = (width + space, -1, width + space + neighbour_width, run + 1)
    else:
        neighbour = (-space - neighbour_width, -1, -space, run + 1)
    return [(layer, (0, 0, width, run)), (layer, neighbour)]


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("width, run, space, expected", [
    (0.31, 1.1, 0.22, 0),
    (0.31, 1.1, 0.21, 1),
    (0.29, 1.1, 0.21, 0),
    (0.30, 1.1, 0.21, 0),
    (0.31, 0.9, 0.21, 0),
    (0.31, 1.0, 0.21, 0),
    (0.31, 1.1, 0.23, 0),
])
def test_m1_e(tmp_path, side, width, run, space, expected):
    found = counts(tmp_path, pair(METAL1, width, run, space, side))
    assert found["m1_e_violations"] == expected
    assert found["metal_wide_space_violations"] == expected


def test_m1_e_two_wide_lines(tmp_path):
    shapes = [(METAL1, (0, 0, 0.31, 1.1)), (METAL1, (0.52, 0, 0.83, 1.1))]
    assert counts(tmp_path, shapes)["m1_e_violations"] == 1


@pytest.mark.parametrize("layer", METAL_N)
@pytest.mark.parametrize("width, space, expected", [
    (0.40, 0.24, 0),
    (0.40, 0.23, 1),
    (0.39, 0.23, 0),
    (0.40, 0.22, 1),
])
def test_mn_e(tmp_path, layer, width, space, expected):
    found = counts(tmp_path, pair(METAL_N[layer], width, 1.1, space, "right", 0.2))
    assert found["mn_e_violations"] == expected
    assert found["metal_wide_space_violations"] == expected


@pytest.mark.parametrize("layer, key, narrow_key", [
    (METAL1, "m1_f_violations", "m1_e_violations"),
    (METAL_N["Metal4"], "mn_f_violations", "mn_e_violations"),
])
@pytest.mark.parametrize("width, run, space, expected", [
    (10.1, 10.5, 0.60, 0),
    (10.1, 10.5, 0.59, 1),
    (9.9, 10.5, 0.59, 0),
    (10.1, 9.9, 0.59, 0),
])
def test_ten_micron_rule(tmp_path, layer, key, narrow_key, width, run, space, expected):
    found = counts(tmp_path, pair(layer, width, run, space, "left", 0.5))
    assert found[key] == expected
    assert found[narrow_key] == 0


@pytest.mark.parametrize("width, run, space, expected", [
    (5.1, 51, 5.0, 0),
    (5.1, 51, 4.9, 1),
    (4.9, 51, 4.9, 0),
    (5.1, 49.9, 4.9, 0),
])
def test_tm2_br(tmp_path, width, run, space, expected):
    found = counts(tmp_path, pair(TOPMETAL2, width, run, space, "right", 2.0))
    assert found["tm2_br_violations"] == expected
    assert found["metal_wide_space_violations"] == expected


def test_shapes_in_placed_cells(tmp_path):
    # The wide line sits in a child placed twice, once turned by 90 degrees.
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sample")
    child = layout.create_cell("wide_line")
    metal1 = layout.layer(*METAL1)
    child.shapes(metal1).insert(db.DBox(0, 0, 0.31, 1.1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, False, 0, 0)))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(1, False, 10, 0)))
    top.shapes(metal1).insert(db.DBox(0.52, -1, 0.68, 2.1))
    top.shapes(metal1).insert(db.DBox(8.9, 0.52, 11, 0.68))
    layout.write(str(tmp_path / "placed.gds"))
    found, _ = rules.measure(tmp_path / "placed.gds", "sample")
    assert found["m1_e_violations"] == 2


# ============================================================================
# Command line
# ============================================================================
def test_clean_layout_passes(tmp_path):
    path = draw(tmp_path / "clean.gds", TIE + pair(METAL1, 0.31, 1.1, 0.22, "right"))
    result = cli(path, "sample")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "".join(f"rules.{key} = 0\n" for key in KEYS)


def test_violation_fails_with_place(tmp_path):
    path = draw(tmp_path / "dirty.gds", TIE + pair(METAL1, 0.31, 1.1, 0.21, "right"))
    result = cli(path, "sample")
    assert result.returncode == 1
    assert "rules.m1_e_violations = 1\n" in result.stdout
    assert "rules.metal_wide_space_violations = 1\n" in result.stdout
    assert "M1.e Metal1 (0.310, 0.000; 0.520, 1.100) um" in result.stderr


def test_missing_file_fails(tmp_path):
    result = cli(tmp_path / "absent.gds", "sample")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nnot a stream file\n")
    result = cli(path, "sample")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a readable layout" in result.stderr


def test_truncated_file_fails(tmp_path):
    path = draw(tmp_path / "cut.gds", TIE + pair(METAL1, 0.31, 1.1, 0.22, "right"))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    result = cli(path, "sample")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_top_cell_fails(tmp_path):
    path = draw(tmp_path / "other.gds", TIE)
    result = cli(path, "lectia_ota")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no cell lectia_ota" in result.stderr


@pytest.mark.parametrize("shapes", [[], [(PSD, (0, 0, 1, 1)), (NWELL, (0, 0, 2, 2))]])
def test_empty_cell_fails(tmp_path, shapes):
    path = draw(tmp_path / "empty.gds", shapes)
    result = cli(path, "sample")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no Activ and no metal" in result.stderr


def test_coarse_database_unit_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.01
    layout.create_cell("sample").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "coarse.gds"))
    result = cli(tmp_path / "coarse.gds", "sample")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "coarser than 1 nm" in result.stderr


def test_wrong_arguments_fail(tmp_path):
    result = cli(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""
