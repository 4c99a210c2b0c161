# ============================================================================
# datasheet_tables.py  datasheet tables from a signoff run
# ============================================================================
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.common import MeasError                        # noqa: E402
from meas.model import printed                           # noqa: E402
from meas.model_records import corners as locked_corners  # noqa: E402

# the specification's corners in their locked order, the typical one first
CORNERS = tuple(locked_corners())
TYPICAL = CORNERS[0]
MARK = re.compile(r"(?ms)^(\.\. generated: (\w+)\n)(.*?)(^\.\. end generated: \2\n)")

ELECTRICAL = [
    # row, parameter, decimals
    ("transimpedance_error", "DC transimpedance error, 1 to 24 uA, against Rf", 3),
    ("bandwidth",            "-3 dB bandwidth, 1 pF line, 2 pF load", 2),
    ("peaking",              "Peaking", 2),
    ("phase_margin",         "Phase margin of the TIA loop", 1),
    ("rz_tracking",          "R(M6d) n gm6 at 12.5 uA", 3),
    ("offset_nominal",       "Systematic output offset", 2),
    ("offset_sigma",         "Output offset, sigma of 30 mismatch samples", 2),
    ("input_noise",          "Input noise current at 100 kHz (.noise estimate)", 2),
    ("wake_settle",          "Output within 1 % after release", 3),
    ("ready_time",           "ready after release", 3),
    ("ready_after_settle",   "ready after the output has settled", 3),
    ("function",             "Burst error, whole circuit", 3),
    ("overload_recovery",    "Recovery from 2 us at 50 uA", 3),
    ("powerdown_current",    "Supply current in sleep", 2),
    ("active_current",       "Supply current awake, 24 uA in", 0),
    ("sleep_nodes_held",     "Nodes left floating in sleep", 0),
]

LOGIC = [
    ("logic_bench",      "Failed checks of the self-checking bench"),
    ("logic_reset",      "Unknown outputs in the reset test"),
    ("flow_violations",  "Detailed-route violations"),
    ("setup_slack_slow", "Setup slack, slow corner, 5 % derate"),
    ("hold_slack_slow",  "Hold slack, slow corner, 5 % derate"),
    ("setup_slack_fast", "Setup slack, fast corner, 5 % derate"),
    ("hold_slack_fast",  "Hold slack, fast corner, 5 % derate"),
]

MODEL = [
    # figure, heading, decimals
    ("a0_db", "A0 (dB)", 1), ("p1_khz", "p1 (kHz)", 1), ("p2_mhz", "p2 (MHz)", 1),
    ("zero_mhz", "zero (MHz)", 1), ("rf_kohm", "Rf (kOhm)", 3), ("cf_pf", "Cf (pF)", 3),
    ("cin_pf", "Cin (pF)", 3), ("twake_ns", "wake (ns)", 2), ("vlin_mv", "vlin (mV)", 0),
]

AGREEMENT = [
    ("bw_mhz", "bw transistors (MHz)", 3), ("bw_model_mhz", "bw model (MHz)", 3),
    ("bw_error_pct", "error (%)", 2), ("settle_us", "settle transistors (us)", 3),
    ("settle_model_us", "settle model (us)", 3),
]

SUPPLY = [
    ("isleep_ua", "sleep (uA)", None), ("iactive_ua", "awake, in the count (uA)", 1),
    ("short_burst_ua", "1.1 us window, transistors (uA)", 1),
    ("short_burst_model_ua", "1.1 us window, model (uA)", 1),
    ("duty_average_ua", "1 % duty, model (uA)", 2),
]


# ---------------------------------------------------------------- readers

def read_values(run):
    """Figures of the run's rows: {row: {where: value}}, and each row's unit."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasError(f"{path} is missing; run signoff run signoff/lectia.toml first")
    values, units = {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MeasError(f"{path} lacks the columns row, where, value and unit")
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise MeasError(f"{path}: '{line['value']}' of {line['row']} is not a number") from None
            values.setdefault(line["row"], {})[line["where"]] = number
            units[line["row"]] = line["unit"]
    return values, units


def read_limits():
    limits = {}
    for path in (ROOT / "signoff" / "lectia.limits.toml", ROOT / "signoff" / "lectia.toml"):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                limits[row["name"]] = (row.get("min"), row.get("max"))
    return limits


# ---------------------------------------------------------------- tables

def corner_of(where):
    """The corner of a figure's place, such as 'typ_1p20V_27C, sigma of 30 samples'."""
    return re.split(r",| sample", where)[0].strip()


def spread(values):
    """Least, typical and greatest of a row's figures over the corners, and the corners."""
    corners = {}
    for where, value in values.items():
        if corner_of(where) in CORNERS:
            corners.setdefault(corner_of(where), []).append(value)
    if not corners:
        raise MeasError("a row has no figure at a corner of the specification")
    every = [value for found in corners.values() for value in found]
    typical = corners.get(TYPICAL, [None])[0]
    if len(every) == 1:
        return None, every[0], None, list(corners)
    return min(every), typical, max(every), list(corners)


def limit_text(bounds):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def grid(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule]) + "\n"


def number(value, decimals):
    """A figure with the given decimals, or three significant digits where decimals is None."""
    if value is None:
        return ""
    return f"{value:.3g}" if decimals is None else f"{value:.{decimals}f}"


def electrical(values, units, limits):
    rows = []
    for name, parameter, decimals in ELECTRICAL:
        if name not in values:
            raise MeasError(f"the run has no figure of {name}")
        least, typical, greatest, corners = spread(values[name])
        note = "" if len(corners) == len(CORNERS) else ", ".join(corners)
        rows.append([parameter, number(least, decimals), number(typical, decimals),
                     number(greatest, decimals), units.get(name, ""), limit_text(limits[name]), note])
    return grid(["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Only at"], rows)


def logic(values, limits):
    rows = []
    for name, parameter in LOGIC:
        if name not in values:
            raise MeasError(f"the run has no figure of {name}")
        rows.append([parameter, f"{next(iter(values[name].values())):g}", limit_text(limits[name])])
    return grid(["Figure", "Value", "Limit"], rows)


def per_corner(run, figures):
    names = [figure for figure, _, _ in figures]
    rows = []
    for corner in CORNERS:
        found = printed(Path(run) / "spec" / "model" / corner / "command.log", names)
        rows.append([corner] + [number(found[figure], decimals) for figure, _, decimals in figures])
    return grid(["Corner"] + [heading for _, heading, _ in figures], rows)


def tables(run):
    values, units = read_values(run)
    limits = read_limits()
    return {"electrical": electrical(values, units, limits),
            "logic": logic(values, limits),
            "model": per_corner(run, MODEL),
            "agreement": per_corner(run, AGREEMENT),
            "supply": per_corner(run, SUPPLY)}


def fill(text, generated):
    """Replace each block between '.. generated: NAME' and '.. end generated: NAME'."""
    seen = set()

    def replace(match):
        name = match[2]
        if name not in generated:
            raise MeasError(f"the datasheet asks for an unknown table {name}")
        seen.add(name)
        return f"{match[1]}\n{generated[name]}\n{match[4]}"

    text = MARK.sub(replace, text)
    if missing := set(generated) - seen:
        raise MeasError(f"the datasheet has no place for {', '.join(sorted(missing))}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_tables")
    parser.add_argument("run", help="signoff run folder, such as build/signoff/lectia")
    parser.add_argument("datasheet", help="reStructuredText datasheet whose tables are renewed")
    args = parser.parse_args(argv)
    try:
        path = Path(args.datasheet)
        path.write_text(fill(path.read_text(), tables(args.run)))
    except (MeasError, OSError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_tables: renewed the tables of {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
