# ============================================================================
# datasheet_tables.py  datasheet tables from a signoff run
# ============================================================================
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.common import MeasError, edges, signal_path_source  # noqa: E402
from meas.model import printed                           # noqa: E402
from meas.readers import read_table                      # noqa: E402
from meas.model_records import corners as locked_corners  # noqa: E402

# the specification's corners in their locked order, the typical one first
CORNERS = tuple(locked_corners())
TYPICAL = CORNERS[0]
MARK = re.compile(r"(?ms)^(\.\. generated: (\w+)\n)(.*?)(^\.\. end generated: \2\n)")
CONDITION = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


# sources of a figure, the signal path's netlists taken from the cell file of each run
CORE   = "{core}"
ROUTED = "{core}, routed sequencer in transistors"
MODEL  = "model against {core}"
COSIM  = "{core}, sequencer's RTL under d_cosim"

ELECTRICAL = [
    # row, parameter, decimals
    ("transimpedance_error", "DC transimpedance error, 1 to 24 uA, against Rf", 3),
    ("bandwidth",            "-3 dB bandwidth, 1 pF line, 2 pF load", 2),
    ("peaking",              "Peaking", 2),
    ("phase_margin",         "Phase margin of the TIA loop", 1),
    ("rz_tracking",          "n gm6 R1 C1 / Cc, Cc1's branch, 12.5 uA", 3),
    ("rz_tracking_cc2",      "n gm6 R2 C2 / Cc, Cc2's branch, 12.5 uA", 3),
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

SECOND_GAIN = [
    # row, parameter, decimals, source
    ("transimpedance_error_high_gain", "DC transimpedance error, 0.25 to 6 uA, against R80", 3, CORE),
    ("bandwidth_high_gain",            "-3 dB bandwidth, 1 pF line, 2 pF load", 2, CORE),
    ("peaking_high_gain",              "Peaking", 2, CORE),
    ("phase_margin_high_gain",         "Phase margin of the TIA loop", 1, CORE),
    ("rz_tracking_high_gain",          "n gm6 R1 C1 / Cc, Cc1's branch, 3.1 uA", 3, CORE),
    ("offset_nominal_high_gain",       "Systematic output offset", 2, CORE),
    ("input_noise_high_gain",          "Input noise current at 100 kHz (.noise estimate)", 2, CORE),
    ("wake_settle_high_gain",          "Output within 1 % after release", 3, CORE),
    ("ready_high_gain",                "ready after release", 3, CORE),
    ("ready_after_settle_high_gain",   "ready after the output has settled", 3, CORE),
    ("function_high_gain",             "Burst error, whole circuit", 3, CORE),
    ("gain_change_settle",             "Output within 1 % after a change of gain", 3, ROUTED),
    ("gain_change_ready",              "ready after a change of gain", 3, ROUTED),
    ("gain_change_ready_after_settle", "ready after the output has settled, gain changed", 3, ROUTED),
    ("gain_change_ready_lead",         "ready low before the output leaves 1 %", 1, ROUTED),
    ("powerdown_current_high_gain",    "Supply current in sleep", 2, ROUTED),
    ("sleep_nodes_held_high_gain",     "Nodes left floating in sleep", 0, ROUTED),
    ("model_bandwidth_high_gain",      "Model's -3 dB bandwidth against the transistors'", 2, MODEL),
]

SELF_TEST = [
    # row, parameter, decimals, source
    ("test_step_error",                         "Step error, 20 kOhm, 5 uA in", 2, CORE),
    ("test_step_error_high_gain",               "Step error, 80 kOhm, 1.25 uA in", 2, CORE),
    ("test_step_sigma",                         "Step error, sigma of 30 samples, 20 kOhm", 2, CORE),
    ("test_step_sigma_high_gain",               "Step error, sigma of 30 samples, 80 kOhm", 2, CORE),
    ("test_change_settle",                      "Output within 1 % after a change of test, 20 kOhm", 3, COSIM),
    ("test_change_settle_high_gain",            "Output within 1 % after a change of test, 80 kOhm", 3, COSIM),
    ("test_change_ready",                       "ready after a change of test, 20 kOhm", 3, COSIM),
    ("test_change_ready_high_gain",             "ready after a change of test, 80 kOhm", 3, COSIM),
    ("test_change_ready_after_settle",          "ready after the output has settled, 20 kOhm", 3, COSIM),
    ("test_change_ready_after_settle_high_gain", "ready after the output has settled, 80 kOhm", 3, COSIM),
    ("powerdown_current_test",                  "Supply current in sleep, test pin high", 2, ROUTED),
]

# the gain bench's figures of each change of the pin, and ready's margin from two of them
CHANGE = ("settle_us", "ready_us", "lead_ns")
CHANGE_HEADINGS = ["settle (us)", "ready (us)", "ready after settle (us)", "lead of ready (ns)"]
RESISTORS = {False: "20 kOhm", True: "80 kOhm"}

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
            if line["where"] in values.get(line["row"], {}):
                raise MeasError(f"{path}: {line['row']} at {line['where']} is listed twice")
            values.setdefault(line["row"], {})[line["where"]] = number
            units[line["row"]] = line["unit"]
    return values, units


def read_rows():
    """Each row's limits, conditions (at) and corners, from the lock and the project's own file."""
    rows = {}
    for path in (ROOT / "signoff" / "lectia.limits.toml", ROOT / "signoff" / "lectia.toml"):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                at = {name.lower(): float(value) for name, value in row.get("at", {}).items()}
                rows[row["name"]] = {"bounds": (row.get("min"), row.get("max")), "at": at,
                                     "corners": tuple(row.get("corners", CORNERS)),
                                     "bench": row["figure"].partition(".")[0]}
    return rows


# ---------------------------------------------------------------- tables

def place(where):
    """Corner and conditions of a figure's place, such as 'typ_1p20V_27C gain_high=1, sigma of 30 samples'."""
    words = where.split(",")[0].split()
    if not words:
        raise MeasError("a figure has no place")
    conditions = {}
    for word in words[1:]:
        if word == "sample":
            break
        match = CONDITION.match(word)
        if not match:
            raise MeasError(f"'{where}' is not a corner with conditions")
        try:
            conditions[match[1].lower()] = float(match[2])
        except ValueError:
            raise MeasError(f"'{where}': {match[1]} is not a number") from None
    return words[0], conditions


def corner_of(where):
    return place(where)[0]


def spread(values, at=None, corners=None):
    """Least, typical and greatest of a row's figures over the corners, and the corners.

    Every figure must come from the row's own runs, those with exactly its conditions (at), and
    where corners is given, from exactly those corners."""
    at = at or {}
    found = {}
    for where, value in values.items():
        corner, conditions = place(where)
        if conditions != at:
            raise MeasError(f"a figure at '{where}' is not from the row's own runs "
                            f"({conditions_text(at)}), so the run mixes conditions")
        if corner in CORNERS:
            found.setdefault(corner, []).append(value)
    if not found:
        raise MeasError("a row has no figure at a corner of the specification")
    if corners is not None and set(found) != set(corners):
        missing = [corner for corner in corners if corner not in found]
        raise MeasError(f"a row has no figure at {', '.join(missing)}" if missing else
                        f"a row has figures at {', '.join(sorted(set(found) - set(corners)))}, "
                        "outside its corners")
    every = [value for numbers in found.values() for value in numbers]
    typical = found.get(TYPICAL, [None])[0]
    if len(every) == 1:
        return None, every[0], None, list(found)
    return min(every), typical, max(every), list(found)


def conditions_text(at):
    return " ".join(f"{name}={value:g}" for name, value in sorted(at.items())) or "no conditions"


def row_spread(name, values, rows):
    if name not in values:
        raise MeasError(f"the run has no figure of {name}")
    if name not in rows:
        raise MeasError(f"{name} is no row of the configuration")
    try:
        return spread(values[name], rows[name]["at"], rows[name]["corners"])
    except MeasError as error:
        raise MeasError(f"{name}: {error}") from None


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


def electrical(values, units, rows):
    lines = []
    for name, parameter, decimals in ELECTRICAL:
        least, typical, greatest, corners = row_spread(name, values, rows)
        note = "" if len(corners) == len(CORNERS) else ", ".join(corners)
        lines.append([parameter, number(least, decimals), number(typical, decimals),
                      number(greatest, decimals), units.get(name, ""),
                      limit_text(rows[name]["bounds"]), note])
    return grid(["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Only at"], lines)


def source(run, name, places, bench, pattern):
    """The row's source, with the signal path extracted or not as the cell file of each of its
    runs says.

    signoff's netlist column says "schematic" whenever any block is a schematic, so it cannot
    tell whether the drawn blocks were extracted."""
    found = set()
    for where in places:
        # a statistic over samples reads the netlists of its first sample's run
        if ", " in where:
            where = where.split(",")[0] + " sample 1"
        path = Path(run) / "spec" / bench / re.sub(r"[^\w.+-]", "_", where) / "cells.spice"
        found.add(signal_path_source(path))
    if len(found) != 1:
        raise MeasError(f"{name}: the signal path is extracted in some runs and not in others")
    return pattern.format(core=found.pop())


def sourced(run, values, units, rows, table):
    lines = []
    for name, parameter, decimals, pattern in table:
        least, typical, greatest, corners = row_spread(name, values, rows)
        note = "" if len(corners) == len(CORNERS) else ", ".join(corners)
        origin = source(run, name, values[name], rows[name]["bench"], pattern)
        lines.append([parameter, number(least, decimals), number(typical, decimals),
                      number(greatest, decimals), units.get(name, ""),
                      limit_text(rows[name]["bounds"]), origin, note])
    return grid(["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Only at"], lines)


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


def changes(run):
    """Each change of the gain pin after release in the gain bench: its new gain and input (A)."""
    table = read_table(Path(run) / "spec" / "gain" / TYPICAL, "gain.dat",
                       ("time", "pd", "gain", "out", "ready", "vdd", "prog"))
    time, half = table["time"], table["vdd"] / 2
    releases = edges(time, table["pd"] - half, rising=False)
    if len(releases) != 1:
        raise MeasError(f"gain.dat at {TYPICAL}: pd falls {len(releases)} times, expected once")
    found = [(moment, True) for moment in edges(time, table["gain"] - half, rising=True)]
    found += [(moment, False) for moment in edges(time, table["gain"] - half, rising=False)]
    return [(high, float(np.interp(moment, time, table["prog"])))
            for moment, high in sorted(found) if moment > releases[0]]


def gain_change(run):
    pins = changes(run)
    if not pins:
        raise MeasError(f"gain.dat at {TYPICAL}: the gain pin never changes after release")

    # the datasheet names this table's source in its introduction
    if source(run, "gain bench", CORNERS, "gain", CORE) != "extracted signal path":
        raise MeasError("the gain bench did not take the signal path extracted")
    found = {}
    for corner in CORNERS:
        log = Path(run) / "spec" / "gain" / corner / "post.log"
        found[corner] = printed(log, [f"change{k}_{suffix}" for k in range(1, len(pins) + 1)
                                      for suffix in CHANGE])
        if re.search(rf"(?m)^change{len(pins) + 1}_", log.read_text()):
            raise MeasError(f"{log} prints more changes than the {len(pins)} of gain.dat")

    lines = []
    for k, (high, current) in enumerate(pins, 1):
        label = f"{k}: to {RESISTORS[high]} at {current * 1e6:g} uA"
        for corner in CORNERS:
            settle, ready, lead = (found[corner][f"change{k}_{suffix}"] for suffix in CHANGE)
            lines.append([label, corner, number(settle, 3), number(ready, 3),
                          number(ready - settle, 3), number(lead, 1)])
    return grid(["Change", "Corner"] + CHANGE_HEADINGS, lines)


def tables(run):
    values, units = read_values(run)
    rows = read_rows()
    limits = {name: row["bounds"] for name, row in rows.items()}
    return {"electrical": electrical(values, units, rows),
            "second_gain": sourced(run, values, units, rows, SECOND_GAIN),
            "self_test": sourced(run, values, units, rows, SELF_TEST),
            "gain_change": gain_change(run),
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
