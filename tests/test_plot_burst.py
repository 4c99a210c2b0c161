# ============================================================================
# test_plot_burst.py : the burst plot's data and the signal path's source
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plot_burst  # noqa: E402

KICK = "* lectia_kick\n.subckt lectia_kick vdd vss pdb vbp\n.ends lectia_kick\n"
BLOCKS = ("lectia_feedback", "lectia_ota", "lectia_gainsw")


def cells_of(extracted):
    """A cell file holding the signal path's blocks, those named extracted by Magic."""
    text = "* The cells of bench burst\n"
    for block in BLOCKS:
        head = f"* {block}, extracted by Magic" if block in extracted else f"* {block}"
        text += f"{head}\n.subckt {block} vdd vss\n* {block} is read above\n.ends {block}\n"
    return text


EXTRACTED = cells_of(BLOCKS)
SCHEMATIC = cells_of(())


def run_folder(tmp_path, cells, rows=4, columns=5):
    folder = tmp_path / "typ_1p20V_27C"
    folder.mkdir()
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    lines = ["time out ready copy pd"]
    lines += [" ".join(f"{row * 1e-7 + column * 0.1:g}" for column in range(columns))
              for row in range(rows)]
    (folder / "burst.dat").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("cells, source", [
    (KICK + EXTRACTED, "extracted signal path"),
    (KICK + SCHEMATIC, "schematic signal path"),
])
def test_source(tmp_path, cells, source):
    assert plot_burst.core_source(run_folder(tmp_path, cells)) == source


@pytest.mark.parametrize("cells, message", [
    (None, "is missing"),
    (KICK, "holds no lectia_ota, lectia_feedback, lectia_gainsw"),
    (KICK + EXTRACTED.split("* lectia_gainsw,")[0], "holds no lectia_gainsw"),
    (cells_of(("lectia_ota",)), "only lectia_ota of the signal path extracted"),
    (cells_of(("lectia_ota", "lectia_gainsw")), "only lectia_ota, lectia_gainsw of the signal path"),
    (EXTRACTED.replace("lectia_ota, extracted", "lectia_ota, drawn"), "can't read"),
])
def test_unknown_source_fails(tmp_path, cells, message):
    with pytest.raises(plot_burst.PlotError, match=message):
        plot_burst.core_source(run_folder(tmp_path, cells))


def test_plot_names_its_source(tmp_path):
    target = tmp_path / "burst.png"
    assert plot_burst.main(run_folder(tmp_path, EXTRACTED), target) == "extracted signal path"
    assert target.stat().st_size > 1000


@pytest.mark.parametrize("rows, columns", [(4, 4), (1, 5)])
def test_garbled_table_fails(tmp_path, rows, columns):
    with pytest.raises(plot_burst.PlotError, match="does not hold"):
        plot_burst.main(run_folder(tmp_path, EXTRACTED, rows, columns), tmp_path / "burst.png")


def test_missing_table_fails(tmp_path):
    folder = run_folder(tmp_path, EXTRACTED)
    (folder / "burst.dat").unlink()
    with pytest.raises(plot_burst.PlotError, match="run the burst bench"):
        plot_burst.main(folder, tmp_path / "burst.png")
