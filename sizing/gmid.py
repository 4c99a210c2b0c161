#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gmid.py  gm/ID sizing tables for the SG13G2 LV MOS
# -----------------------------------------------------------------------------

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

# =============================================================================
# Setup
# =============================================================================

ROOT = Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "sizing"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

CORNERS = {
    "typ_1p20V_27C":   ("mos_tt",  27.0),
    "slow_1p08V_m40C": ("mos_ss", -40.0),
    "slow_1p08V_125C": ("mos_ss", 125.0),
}
DEVICES = ("nmos", "pmos")
LENGTHS = (0.13, 0.26, 0.5, 1.0, 2.0, 4.0)
DRAIN_VOLTAGES = (0.6, 0.2)
WIDTH = 10.0

VGS_START = -0.2
VGS_STOP = 1.2
VGS_STEP = 0.005

COLUMNS = ("vgs", "id_per_w", "gm_id", "gds_id", "gm_gds", "vth",
           "cgg_per_w", "ft", "vdsat")
UNITS = ("V", "A/m", "1/V", "1/V", "1", "V", "F/m", "Hz", "V")
METADATA = ("device", "corner", "temperature_c", "length_um", "width_um",
            "vds", "slope_factor", "ispec_per_square")

# Moderate-inversion window of the I_spec fit, as a fraction of the
# weak-inversion gm/ID (0.9 is i_f near 0.5, 0.45 is i_f near 9).
FIT_HIGH = 0.90
FIT_LOW = 0.45


class SizingError(Exception):
    pass


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def length_tag(length):
    return f"{length:g}"


def table_path(corner, device, length, vds, table_dir=None):
    base = Path(table_dir) if table_dir else TABLE_DIR
    return base / corner / f"{device}_L{length_tag(length)}_vds{vds:g}.csv"


# =============================================================================
# Inversion coefficient
# =============================================================================

def gm_id_from_inversion(inversion, slope_factor, ut):
    inversion = np.asarray(inversion, dtype=float)
    return 2.0 / (slope_factor * ut * (np.sqrt(1.0 + inversion) + 1.0))


def inversion_from_gm_id(gm_id, slope_factor, ut):
    gm_id = np.asarray(gm_id, dtype=float)
    root = 2.0 / (slope_factor * ut * gm_id) - 1.0
    return root * root - 1.0


def vdsat_estimate(inversion, ut):
    return 2.0 * ut * math.sqrt(1.0 + inversion) + 3.0 * ut


def plateau_index(gm_id):
    """Index of the weak-inversion gm/ID peak, found from the strong side.

    The sweep is walked down from its highest VGS while gm/ID keeps rising.
    A plain maximum is avoided because the junction leakage floor at low VGS
    gives spurious gm/ID spikes, mostly in cold PMOS.
    """
    gm_id = np.asarray(gm_id, dtype=float)
    index = len(gm_id) - 1
    while index > 0 and gm_id[index - 1] >= gm_id[index]:
        index -= 1
    return index


def extract_ekv(id_per_w, gm_id, length_um, temperature_c):
    """Slope factor and specific current per square from one VGS sweep."""
    ut = thermal_voltage(temperature_c)
    id_per_w = np.asarray(id_per_w, dtype=float)
    gm_id = np.asarray(gm_id, dtype=float)

    # weak-inversion plateau
    peak = plateau_index(gm_id)
    plateau = gm_id[peak]
    slope_factor = 1.0 / (ut * plateau)

    # moderate-inversion fit, strong side of the peak only
    ratio = gm_id[peak:] / plateau
    current = id_per_w[peak:] * length_um * 1e-6
    window = (ratio <= FIT_HIGH) & (ratio >= FIT_LOW)
    if np.count_nonzero(window) < 4:
        raise SizingError("too few moderate-inversion points to fit I_spec")
    current = current[window]
    measured = np.log(gm_id[peak:][window])

    def error(log_ispec):
        model = gm_id_from_inversion(current / math.exp(log_ispec),
                                     slope_factor, ut)
        return float(np.sum((np.log(model) - measured) ** 2))

    guess = np.log(current / inversion_from_gm_id(
        gm_id[peak:][window], slope_factor, ut))
    centre = float(np.median(guess))
    result = minimize_scalar(error, bounds=(centre - 3.0, centre + 3.0),
                             method="bounded",
                             options={"xatol": 1e-6})
    return slope_factor, math.exp(result.x)


# =============================================================================
# Table files
# =============================================================================

def write_table(path, metadata, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        for key in METADATA:
            handle.write(f"# {key} = {metadata[key]}\n")
        handle.write("# units = " + ",".join(UNITS) + "\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in zip(*(data[name] for name in COLUMNS)):
            handle.write(",".join(f"{value:.8e}" for value in row) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"table {path} is missing "
                          "(run 'python3 sizing/gmid.py build')")
    metadata = {}
    header = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line:
                continue
            if line.startswith("#"):
                key, sep, value = line[1:].partition("=")
                if sep:
                    metadata[key.strip()] = value.strip()
                continue
            cells = [cell.strip() for cell in line.split(",")]
            if header is None:
                header = cells
                missing = [name for name in COLUMNS if name not in header]
                if missing:
                    raise SizingError(f"{path}: missing column(s) "
                                      + ", ".join(missing))
                continue
            if len(cells) != len(header):
                raise SizingError(f"{path} line {number}: {len(cells)} cells, "
                                  f"header has {len(header)}")
            try:
                values = [float(cell) for cell in cells]
            except ValueError:
                raise SizingError(f"{path} line {number}: non-numeric value "
                                  f"in {line!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise SizingError(f"{path} line {number}: non-finite value")
            rows.append(values)
    if header is None:
        raise SizingError(f"{path}: no header row")
    if len(rows) < 4:
        raise SizingError(f"{path}: only {len(rows)} data rows")
    missing = [key for key in METADATA if key not in metadata]
    if missing:
        raise SizingError(f"{path}: missing metadata " + ", ".join(missing))
    for key in ("temperature_c", "length_um", "width_um", "vds",
                "slope_factor", "ispec_per_square"):
        try:
            metadata[key] = float(metadata[key])
        except ValueError:
            raise SizingError(f"{path}: metadata {key} is not a number") \
                from None
    array = np.array(rows)
    data = {name: array[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(data["vgs"]) <= 0):
        raise SizingError(f"{path}: vgs is not strictly increasing")
    return metadata, data


# =============================================================================
# Interpolation
# =============================================================================

def _interpolate_at_vgs(data, vgs):
    point = {}
    for name in COLUMNS:
        if name == "id_per_w":
            point[name] = math.exp(np.interp(vgs, data["vgs"],
                                             np.log(data["id_per_w"])))
        else:
            point[name] = float(np.interp(vgs, data["vgs"], data[name]))
    point["vgs"] = float(vgs)
    return point


def point_at_current_density(data, id_per_w):
    # rising part only, below it the sweep sits on the leakage floor
    density = data["id_per_w"]
    start = len(density) - 1
    while start > 0 and 0 < density[start - 1] < density[start]:
        start -= 1
    density = density[start:]
    if len(density) < 4:
        raise SizingError("table current does not rise with VGS")
    if not density[0] <= id_per_w <= density[-1]:
        raise SizingError(f"ID/W of {id_per_w:.4g} A/m is outside the table "
                          f"({density[0]:.4g} to {density[-1]:.4g} A/m)")
    vgs = np.interp(math.log(id_per_w), np.log(density),
                    data["vgs"][start:])
    return _interpolate_at_vgs(data, vgs)


def point_at_gm_id(data, gm_id):
    peak = plateau_index(data["gm_id"])
    branch = data["gm_id"][peak:]
    vgs = data["vgs"][peak:]
    if len(branch) < 2 or not branch[-1] <= gm_id <= branch[0]:
        raise SizingError(f"gm/ID of {gm_id:.4g} 1/V is outside the table "
                          f"({branch[-1]:.4g} to {branch[0]:.4g} 1/V)")
    return _interpolate_at_vgs(data, np.interp(gm_id, branch[::-1],
                                               vgs[::-1]))


# =============================================================================
# Sizing
# =============================================================================

def size(device, length, corner, drain_current, inversion=None, gm_id=None,
         vds=0.6, table_dir=None):
    """Width and operating point of one device at a given current."""
    if (inversion is None) == (gm_id is None):
        raise SizingError("give exactly one of inversion and gm_id")
    if device not in DEVICES:
        raise SizingError(f"unknown device {device!r}")
    if corner not in CORNERS:
        raise SizingError(f"unknown corner {corner!r}")
    if not any(abs(length - value) < 1e-9 for value in LENGTHS):
        raise SizingError(f"L = {length:g} um is not tabulated (L = "
                          + ", ".join(f"{value:g}" for value in LENGTHS)
                          + " um)")
    if drain_current <= 0:
        raise SizingError("drain current must be positive")

    metadata, data = read_table(table_path(corner, device, length, vds,
                                           table_dir))
    slope_factor = metadata["slope_factor"]
    ispec = metadata["ispec_per_square"]
    length_m = metadata["length_um"] * 1e-6
    ut = thermal_voltage(metadata["temperature_c"])

    if inversion is not None:
        if inversion <= 0:
            raise SizingError("inversion coefficient must be positive")
        point = point_at_current_density(data, inversion * ispec / length_m)
    else:
        point = point_at_gm_id(data, gm_id)
        inversion = point["id_per_w"] * length_m / ispec

    width = drain_current / point["id_per_w"]
    return {
        "device":          device,
        "corner":          corner,
        "length_um":       metadata["length_um"],
        "vds":             metadata["vds"],
        "width_um":        width * 1e6,
        "drain_current":   drain_current,
        "gm":              point["gm_id"] * drain_current,
        "gm_id":           point["gm_id"],
        "inversion":       inversion,
        "vgs":             point["vgs"],
        "vth":             point["vth"],
        "vdsat_estimate":  vdsat_estimate(inversion, ut),
        "vdsat_model":     point["vdsat"],
        "gm_gds":          point["gm_gds"],
        "ft":              point["ft"],
        "cgg":             point["cgg_per_w"] * width,
        "slope_factor":    slope_factor,
        "ispec_per_square": ispec,
    }


def vgs_at_inversion(corner, device, length, inversion, vds=0.6,
                     table_dir=None):
    metadata, data = read_table(table_path(corner, device, length, vds,
                                           table_dir))
    density = inversion * metadata["ispec_per_square"] \
        / (metadata["length_um"] * 1e-6)
    return point_at_current_density(data, density)["vgs"]


# =============================================================================
# Table build
# =============================================================================

MODEL_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI_MODEL = "libs.tech/ngspice/osdi/psp103.osdi"
QUANTITIES = ("ids", "gm", "gds", "vth", "cgg", "cgsol", "cgdol", "vdss")


def _kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    for part in (MODEL_LIBRARY, OSDI_MODEL):
        if not (kit / part).is_file():
            raise SizingError(f"kit file {kit / part} is missing")
    return kit


def _instance(device, length, vds):
    return f"{device[0]}{length_tag(length).replace('.', 'p')}" \
           f"v{vds:g}".replace(".", "p")


def _deck(corner, work):
    kit = _kit()
    section, temperature = CORNERS[corner]
    lines = [f"* gm/ID sweep {corner}",
             f".lib {kit / MODEL_LIBRARY} {section}",
             f".temp {temperature:g}",
             "vg g 0 0",
             "eg gp 0 g 0 -1"]
    saves = []
    writes = []
    for device in DEVICES:
        for vds in DRAIN_VOLTAGES:
            drain = f"d{device[0]}{vds:g}".replace(".", "p")
            sign = "" if device == "nmos" else "-"
            gate = "g" if device == "nmos" else "gp"
            lines.append(f"v{drain} {drain} 0 {sign}{vds:g}")
            for length in LENGTHS:
                name = _instance(device, length, vds)
                lines.append(f"x{name} {drain} {gate} 0 0 sg13_lv_{device} "
                             f"w={WIDTH:g}u l={length:g}u ng=1")
                vectors = [f"@n.x{name}.nsg13_lv_{device}[{quantity}]"
                           for quantity in QUANTITIES]
                saves.extend(vectors)
                writes.append(f"wrdata {work / (name + '.dat')} "
                              + " ".join(vectors))
    lines += [".control",
              f"pre_osdi {kit / OSDI_MODEL}",
              "set num_threads=1",
              "save " + " ".join(saves),
              f"dc vg {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g}",
              "set wr_singlescale",
              "set wr_vecnames"]
    lines += writes
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _run_corner(corner, table_dir):
    work = Path(table_dir) / "work" / corner
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    deck = work / "sweep.sp"
    deck.write_text(_deck(corner, work))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work,
                            capture_output=True, text=True, timeout=600)
    (work / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed on {corner}, see "
                          f"{work / 'ngspice.log'}")
    return work


def _load_sweep(path):
    if not path.is_file():
        raise SizingError(f"ngspice wrote no {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            array = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SizingError(f"{path}: {error}") from None
    expected = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    if array.shape != (expected, len(QUANTITIES) + 1):
        raise SizingError(f"{path}: {array.shape} values, expected "
                          f"{expected} rows of {len(QUANTITIES) + 1}")
    columns = {"vgs": array[:, 0]}
    for index, quantity in enumerate(QUANTITIES, start=1):
        if f"[{quantity}]" not in names[index]:
            raise SizingError(f"{path}: column {names[index]} is not "
                              f"{quantity}")
        columns[quantity] = array[:, index]
    return columns


def _convert(corner, device, length, vds, sweep):
    _, temperature = CORNERS[corner]
    width = WIDTH * 1e-6
    current = np.abs(sweep["ids"])
    gm = np.abs(sweep["gm"])
    gds = np.abs(sweep["gds"])

    # The kit's cgg is intrinsic, so the overlaps are added for the
    # gate capacitance an AC probe sees.
    cgg = sweep["cgg"] + sweep["cgsol"] + sweep["cgdol"]

    keep = current > 0
    if np.count_nonzero(keep) < len(current) - 2:
        raise SizingError(f"{corner} {device} L={length:g} vds={vds:g}: "
                          "drain current is not positive")
    data = {
        "vgs":       sweep["vgs"][keep],
        "id_per_w":  current[keep] / width,
        "gm_id":     gm[keep] / current[keep],
        "gds_id":    gds[keep] / current[keep],
        "gm_gds":    gm[keep] / gds[keep],
        "vth":       np.abs(sweep["vth"][keep]),
        "cgg_per_w": cgg[keep] / width,
        "ft":        gm[keep] / (2 * math.pi * cgg[keep]),
        "vdsat":     np.abs(sweep["vdss"][keep]),
    }
    slope_factor, ispec = extract_ekv(data["id_per_w"], data["gm_id"],
                                      length, temperature)
    metadata = {
        "device":           device,
        "corner":           corner,
        "temperature_c":    f"{temperature:g}",
        "length_um":        f"{length:g}",
        "width_um":         f"{WIDTH:g}",
        "vds":              f"{vds:g}",
        "slope_factor":     f"{slope_factor:.5f}",
        "ispec_per_square": f"{ispec:.6e}",
    }
    return metadata, data


def build(table_dir=None, jobs=2):
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    table_dir = Path(table_dir) if table_dir else TABLE_DIR
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=min(jobs, 2)) as pool:
        works = dict(zip(CORNERS, pool.map(
            lambda corner: _run_corner(corner, table_dir), CORNERS)))
    count = 0
    for corner, work in works.items():
        for device in DEVICES:
            for vds in DRAIN_VOLTAGES:
                for length in LENGTHS:
                    sweep = _load_sweep(
                        work / (_instance(device, length, vds) + ".dat"))
                    metadata, data = _convert(corner, device, length, vds,
                                              sweep)
                    write_table(table_path(corner, device, length, vds,
                                           table_dir), metadata, data)
                    count += 1
    return count, time.monotonic() - start


def tables_present(table_dir=None):
    return all(table_path(corner, device, length, vds, table_dir).is_file()
               for corner in CORNERS for device in DEVICES
               for length in LENGTHS for vds in DRAIN_VOLTAGES)


# =============================================================================
# Command line
# =============================================================================

SUMMARY_INVERSIONS = (1, 3, 10, 30)


def summary_rows(table_dir=None, vds=0.6):
    rows = []
    for corner in CORNERS:
        for device in DEVICES:
            for length in LENGTHS:
                metadata, data = read_table(table_path(corner, device, length,
                                                       vds, table_dir))
                density = metadata["ispec_per_square"] \
                    / (metadata["length_um"] * 1e-6)
                voltages = []
                for inversion in SUMMARY_INVERSIONS:
                    try:
                        voltages.append(point_at_current_density(
                            data, inversion * density)["vgs"])
                    except SizingError:
                        voltages.append(float("nan"))
                rows.append((corner, device, length,
                             metadata["slope_factor"],
                             metadata["ispec_per_square"], voltages))
    return rows


def _print_summary(rows, vds):
    print(f"VDS = {vds:g} V, W = {WIDTH:g} um, I_spec per square (W/L = 1)")
    print(f"{'corner':<17} {'dev':<5} {'L/um':>5} {'n':>6} "
          f"{'Ispec/nA':>9} "
          + " ".join(f"{'VGS@' + str(value):>8}" for value in
                     SUMMARY_INVERSIONS))
    for corner, device, length, slope, ispec, voltages in rows:
        print(f"{corner:<17} {device:<5} {length:>5g} {slope:>6.3f} "
              f"{ispec * 1e9:>9.1f} "
              + " ".join(f"{value:>8.3f}" for value in voltages))


def _print_size(result):
    layout = [
        ("device",         "device",          "{}"),
        ("corner",         "corner",          "{}"),
        ("L",              "length_um",       "{:.3g} um"),
        ("VDS",            "vds",             "{:.3g} V"),
        ("ID",             "drain_current",   "{:.4g} A"),
        ("W",              "width_um",        "{:.4g} um"),
        ("gm",             "gm",              "{:.4g} S"),
        ("gm/ID",          "gm_id",           "{:.3f} 1/V"),
        ("i_f",            "inversion",       "{:.3f}"),
        ("VGS",            "vgs",             "{:.4f} V"),
        ("VTH",            "vth",             "{:.4f} V"),
        ("VDsat estimate", "vdsat_estimate",  "{:.4f} V"),
        ("VDsat model",    "vdsat_model",     "{:.4f} V"),
        ("gm/gds",         "gm_gds",          "{:.1f}"),
        ("fT",             "ft",              "{:.4g} Hz"),
        ("Cgg",            "cgg",             "{:.4g} F"),
        ("n",              "slope_factor",    "{:.3f}"),
        ("I_spec/square",  "ispec_per_square", "{:.4g} A"),
    ]
    for label, key, form in layout:
        print(f"{label:<15} {form.format(result[key])}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID sizing tables")
    parser.add_argument("--tables", default=None,
                        help="table folder (default build/sizing)")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("build")

    sizing = commands.add_parser("size")
    sizing.add_argument("--device", required=True, choices=DEVICES)
    sizing.add_argument("--l", type=float, required=True)
    sizing.add_argument("--corner", default="typ_1p20V_27C",
                        choices=tuple(CORNERS))
    sizing.add_argument("--id", type=float, required=True)
    sizing.add_argument("--vds", type=float, default=0.6)
    target = sizing.add_mutually_exclusive_group(required=True)
    target.add_argument("--if", dest="inversion", type=float)
    target.add_argument("--gm-id", type=float)

    summary = commands.add_parser("summary")
    summary.add_argument("--vds", type=float, default=0.6)

    options = parser.parse_args(argv)
    try:
        if options.command == "build":
            count, elapsed = build(options.tables)
            print(f"{count} tables in {elapsed:.1f} s")
            return 0
        if not tables_present(options.tables):
            count, elapsed = build(options.tables)
            print(f"built {count} tables in {elapsed:.1f} s",
                  file=sys.stderr)
        if options.command == "size":
            _print_size(size(options.device, options.l, options.corner,
                             options.id, inversion=options.inversion,
                             gm_id=options.gm_id, vds=options.vds,
                             table_dir=options.tables))
        else:
            _print_summary(summary_rows(options.tables, options.vds),
                           options.vds)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
