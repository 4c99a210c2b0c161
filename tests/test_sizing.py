# -----------------------------------------------------------------------------
# test_sizing.py  checks of the gm/ID sizing tables
# -----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import gmid  # noqa: E402

SLOPE = 1.30
ISPEC = 150e-9
LENGTH = 1.0
CORNER = "typ_1p20V_27C"
TEMPERATURE = 27.0
VTO = 0.35
UT = gmid.thermal_voltage(TEMPERATURE)


# =============================================================================
# Synthetic EKV table
# =============================================================================

def ekv_table(slope=SLOPE, ispec=ISPEC, length=LENGTH, vds=0.6):
    """Unified charge-control model swept from deep weak to strong inversion."""
    inversion = np.logspace(-5, 3, 400)
    root = np.sqrt(1.0 + inversion)
    vgs = VTO + slope * UT * (root - 2.0 + np.log(root - 1.0))
    data = {
        "vgs":       vgs,
        "id_per_w":  inversion * ispec / (length * 1e-6),
        "gm_id":     gmid.gm_id_from_inversion(inversion, slope, UT),
        "gds_id":    np.full_like(vgs, 0.05),
        "gm_gds":    gmid.gm_id_from_inversion(inversion, slope, UT) / 0.05,
        "vth":       0.3 + 0.1 * vgs,
        "cgg_per_w": np.full_like(vgs, 1e-9),
        "ft":        np.full_like(vgs, 1e9),
        "vdsat":     2 * UT * root + 3 * UT,
    }
    metadata = {
        "device":           "nmos",
        "corner":           CORNER,
        "temperature_c":    f"{TEMPERATURE:g}",
        "length_um":        f"{length:g}",
        "width_um":         "10",
        "vds":              f"{vds:g}",
        "slope_factor":     f"{slope:.6f}",
        "ispec_per_square": f"{ispec:.6e}",
    }
    return metadata, data


@pytest.fixture
def table_dir(tmp_path):
    metadata, data = ekv_table()
    gmid.write_table(gmid.table_path(CORNER, "nmos", LENGTH, 0.6, tmp_path),
                     metadata, data)
    return tmp_path


def nmos_table(folder):
    return gmid.table_path(CORNER, "nmos", LENGTH, 0.6, folder)


# =============================================================================
# Conversion
# =============================================================================

def test_inversion_three():
    expected = 2.0 / (3.0 * SLOPE * UT)
    assert gmid.gm_id_from_inversion(3.0, SLOPE, UT) == pytest.approx(
        expected, rel=1e-12)


def test_weak_inversion_limit():
    assert gmid.gm_id_from_inversion(0.0, SLOPE, UT) == pytest.approx(
        1.0 / (SLOPE * UT), rel=1e-12)


def test_conversion_round_trip():
    inversion = np.array([0.01, 0.3, 1.0, 3.0, 10.0, 100.0])
    gm_id = gmid.gm_id_from_inversion(inversion, SLOPE, UT)
    assert gmid.inversion_from_gm_id(gm_id, SLOPE, UT) == pytest.approx(
        inversion, rel=1e-9)


def test_thermal_voltage():
    assert gmid.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-3)


# =============================================================================
# Extraction
# =============================================================================

@pytest.mark.parametrize("slope,ispec,length", [
    (1.30, 150e-9, 1.0),
    (1.22, 200e-9, 0.26),
    (1.45, 50e-9, 4.0),
])
def test_extraction(slope, ispec, length):
    _, data = ekv_table(slope, ispec, length)
    found_slope, found_ispec = gmid.extract_ekv(
        data["id_per_w"], data["gm_id"], length, TEMPERATURE)
    assert found_slope == pytest.approx(slope, rel=0.005)
    assert found_ispec == pytest.approx(ispec, rel=0.03)


def test_extraction_ignores_leakage_spike():
    # A cold PMOS sweep starts on the junction leakage floor, where the
    # model returns gm/ID far above the weak-inversion plateau.
    _, data = ekv_table()
    gm_id = data["gm_id"].copy()
    gm_id[:5] = [90.0, 5.0, 31.0, 60.0, 12.0]
    found_slope, found_ispec = gmid.extract_ekv(
        data["id_per_w"], gm_id, LENGTH, TEMPERATURE)
    assert found_slope == pytest.approx(SLOPE, rel=0.005)
    assert found_ispec == pytest.approx(ISPEC, rel=0.03)


def test_extraction_needs_moderate_inversion():
    _, data = ekv_table()
    weak = data["id_per_w"] * LENGTH * 1e-6 / ISPEC < 0.1
    with pytest.raises(gmid.SizingError, match="moderate-inversion"):
        gmid.extract_ekv(data["id_per_w"][weak], data["gm_id"][weak],
                         LENGTH, TEMPERATURE)


# =============================================================================
# Interpolation
# =============================================================================

def test_size_by_inversion(table_dir):
    current = 100e-6
    result = gmid.size("nmos", LENGTH, CORNER, current, inversion=3.0,
                       table_dir=table_dir)
    expected_width = current / (3.0 * ISPEC / (LENGTH * 1e-6)) * 1e6
    assert result["width_um"] == pytest.approx(expected_width, rel=1e-3)
    assert result["gm_id"] == pytest.approx(2.0 / (3.0 * SLOPE * UT),
                                            rel=1e-3)
    assert result["gm"] == pytest.approx(result["gm_id"] * current)
    assert result["inversion"] == pytest.approx(3.0)
    assert result["vdsat_estimate"] == pytest.approx(7.0 * UT, rel=1e-9)


def test_size_by_gm_id(table_dir):
    gm_id = gmid.gm_id_from_inversion(8.0, SLOPE, UT)
    result = gmid.size("nmos", LENGTH, CORNER, 10e-6, gm_id=float(gm_id),
                       table_dir=table_dir)
    assert result["inversion"] == pytest.approx(8.0, rel=2e-3)
    assert result["gm_id"] == pytest.approx(gm_id, rel=1e-6)


def test_linear_column_interpolation(table_dir):
    result = gmid.size("nmos", LENGTH, CORNER, 10e-6, inversion=2.0,
                       table_dir=table_dir)
    root = math.sqrt(3.0)
    vgs = VTO + SLOPE * UT * (root - 2.0 + math.log(root - 1.0))
    assert result["vgs"] == pytest.approx(vgs, abs=2e-4)
    assert result["vth"] == pytest.approx(0.3 + 0.1 * result["vgs"],
                                          rel=1e-6)


def test_vgs_at_inversion(table_dir):
    root = math.sqrt(11.0)
    vgs = VTO + SLOPE * UT * (root - 2.0 + math.log(root - 1.0))
    assert gmid.vgs_at_inversion(CORNER, "nmos", LENGTH, 10.0,
                                 table_dir=table_dir) == pytest.approx(
                                     vgs, abs=2e-4)


# =============================================================================
# Errors
# =============================================================================

def test_missing_table(tmp_path):
    with pytest.raises(gmid.SizingError, match="missing"):
        gmid.size("nmos", LENGTH, CORNER, 1e-6, inversion=1.0,
                  table_dir=tmp_path)


def test_non_numeric_table(table_dir):
    path = nmos_table(table_dir)
    lines = path.read_text().splitlines()
    cells = lines[-50].split(",")
    cells[2] = "abc"
    lines[-50] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.SizingError, match="non-numeric"):
        gmid.read_table(path)


def test_missing_column(table_dir):
    path = nmos_table(table_dir)
    text = path.read_text().replace("gm_id,", "gmid,", 1)
    path.write_text(text)
    with pytest.raises(gmid.SizingError, match="missing column.*gm_id"):
        gmid.read_table(path)


def test_short_row(table_dir):
    path = nmos_table(table_dir)
    lines = path.read_text().splitlines()
    lines[-10] = lines[-10].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.SizingError, match="cells"):
        gmid.read_table(path)


def test_missing_fit(table_dir):
    path = nmos_table(table_dir)
    lines = [line for line in path.read_text().splitlines()
             if "slope_factor" not in line]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.SizingError, match="slope_factor"):
        gmid.read_table(path)


@pytest.mark.parametrize("request_arguments", [
    {"inversion": 1e6},
    {"inversion": 1e-9},
    {"gm_id": 200.0},
    {"gm_id": 0.01},
])
def test_out_of_range(table_dir, request_arguments):
    with pytest.raises(gmid.SizingError, match="outside the table"):
        gmid.size("nmos", LENGTH, CORNER, 1e-6, table_dir=table_dir,
                  **request_arguments)


def test_length_not_tabulated(table_dir):
    with pytest.raises(gmid.SizingError, match="not tabulated"):
        gmid.size("nmos", 0.7, CORNER, 1e-6, inversion=1.0,
                  table_dir=table_dir)


def test_target_required(table_dir):
    with pytest.raises(gmid.SizingError, match="exactly one"):
        gmid.size("nmos", LENGTH, CORNER, 1e-6, table_dir=table_dir)
    with pytest.raises(gmid.SizingError, match="exactly one"):
        gmid.size("nmos", LENGTH, CORNER, 1e-6, inversion=1.0, gm_id=10.0,
                  table_dir=table_dir)


def test_command_line_error(table_dir, capsys):
    # Stub the other tables so that the command does not start a build.
    for corner in gmid.CORNERS:
        for device in gmid.DEVICES:
            for length in gmid.LENGTHS:
                for vds in gmid.DRAIN_VOLTAGES:
                    path = gmid.table_path(corner, device, length, vds,
                                           table_dir)
                    if not path.exists():
                        path.parent.mkdir(parents=True, exist_ok=True)
                        path.write_text("vgs\n")
    status = gmid.main(["--tables", str(table_dir), "size", "--device",
                        "nmos", "--l", "1", "--id", "1e-6", "--if", "1e6"])
    assert status == 1
    assert "outside the table" in capsys.readouterr().err


# =============================================================================
# Kit tables
# =============================================================================

@pytest.fixture(scope="module")
def kit_tables(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("tables")
    count, _ = gmid.build(folder)
    assert count == 72
    return folder


def test_kit_fit_is_physical(kit_tables):
    for corner in gmid.CORNERS:
        for device in gmid.DEVICES:
            for length in gmid.LENGTHS:
                metadata, _ = gmid.read_table(gmid.table_path(
                    corner, device, length, 0.6, kit_tables))
                assert 1.1 < metadata["slope_factor"] < 1.6
                assert 10e-9 < metadata["ispec_per_square"] < 1e-6


def test_kit_gm_matches_operating_point(kit_tables, tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    result = gmid.size("nmos", 0.5, CORNER, 150e-6, inversion=5.0,
                       table_dir=kit_tables)
    fingers = math.ceil(result["width_um"] / 10.0)
    deck = tmp_path / "check.sp"
    deck.write_text(f"""* sized device operating point
.lib {kit / gmid.MODEL_LIBRARY} mos_tt
.temp 27
x1 d g 0 0 sg13_lv_nmos w={result['width_um']:.6f}u l=0.5u ng={fingers}
vd d 0 0.6
vg g 0 {result['vgs']:.6f}
.control
pre_osdi {kit / gmid.OSDI_MODEL}
set num_threads=1
op
print @n.x1.nsg13_lv_nmos[ids] @n.x1.nsg13_lv_nmos[gm]
.endc
.end
""")
    output = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True,
                            text=True, timeout=120).stdout
    values = {}
    for line in output.splitlines():
        if line.startswith("@n.x1.nsg13_lv_nmos["):
            name, _, value = line.partition("=")
            values[name.strip()[20:-1]] = float(value)
    assert set(values) == {"ids", "gm"}, output
    assert values["ids"] == pytest.approx(150e-6, rel=0.03)
    assert values["gm"] == pytest.approx(result["gm"], rel=0.03)
