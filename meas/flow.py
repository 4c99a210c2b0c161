# ============================================================================
# flow.py : route violations and slack of the routed sequencer
# ============================================================================
import math
import re
import sys

from meas.common import MeasError, folder_parser, run

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DRC_REPORT = "route_drc.rpt"
ROUTE_LOG  = "route.log"

TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}

# OpenSTA's report_checks -format end
GROUP  = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*)$")
HEAD   = re.compile(r"^\s*(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)\s*$")
ROW    = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.(\d+)) \((MET|VIOLATED)\)$")
UNIT   = re.compile(r"^\s+(\w+) (\S+)$")

# TritonRoute's DRC report and log
VIOLATION = re.compile(r"^violation type: \S")
DETAIL    = re.compile(r"^\s+(srcs:|bbox = |comment:)")
COUNT     = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def read_text(path):
    if not path.is_file():
        raise MeasError(f"{path} does not exist")
    return path.read_text().splitlines()


# ---------------------------------------------------------------- timing

def time_scale(unit, path, number):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([pnu]s)", unit)
    if not match:
        raise MeasError(f"{path}:{number}: time unit '{unit}' is not understood")
    return float(match.group(1)) * TIME_UNITS[match.group(2)]


def worst_slacks(path, corner):
    """Worst setup and hold slack in ns from one corner's report_checks -format end."""
    lines = read_text(path)
    worst = {"max_delay/setup": math.inf, "min_delay/hold": math.inf}
    rows = dict.fromkeys(worst, 0)
    header = {}
    scale = None
    group = None

    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue

        # header written by the timing script, then report_units
        if group is None:
            words = line.split()
            if len(words) == 2 and words[0] in ("corner", "liberty") and words[0] not in header:
                header[words[0]] = words[1]
                continue
            unit = UNIT.match(line)
            if unit and len(header) == 2:
                if unit.group(1) == "time":
                    scale = time_scale(unit.group(2), path, number)
                continue

        match = GROUP.match(line)
        if match:
            if scale is None:
                raise MeasError(f"{path}:{number}: a path group comes before the time unit")
            group = match.group(1)
            continue
        if group is not None and HEAD.match(line):
            continue

        match = ROW.match(line)
        if group is None or not match:
            raise MeasError(f"{path}:{number}: unparsed line '{line.strip()}'")
        required, actual, slack = (float(match.group(k)) for k in (2, 3, 4))
        met = match.group(6) == "MET"
        if met != (slack >= 0):
            raise MeasError(f"{path}:{number}: slack {slack} is marked {match.group(6)}")

        # slack is required - actual for setup and actual - required for hold
        expected = required - actual if group == "max_delay/setup" else actual - required
        if abs(expected - slack) > 1.5 * 10 ** -len(match.group(5)):
            raise MeasError(f"{path}:{number}: slack {slack} does not follow from "
                            f"{required} and {actual}")
        worst[group] = min(worst[group], slack * scale)
        rows[group] += 1

    if header.get("corner") != corner:
        raise MeasError(f"{path}: report is for corner '{header.get('corner')}', not '{corner}'")
    if header.get("liberty") != CORNERS[corner]:
        raise MeasError(f"{path}: report reads '{header.get('liberty')}', not {CORNERS[corner]}")
    for group, count in rows.items():
        if count == 0:
            raise MeasError(f"{path}: no {group} path")
    return worst["max_delay/setup"], worst["min_delay/hold"]


# ---------------------------------------------------------------- routing

def route_violations(folder):
    """Violations in TritonRoute's final DRC report, checked against its log."""
    path = folder / DRC_REPORT
    found = 0
    for number, line in enumerate(read_text(path), 1):
        if VIOLATION.match(line):
            found += 1
        elif line.strip() and not (found and DETAIL.match(line)):
            raise MeasError(f"{path}:{number}: unparsed line '{line.strip()}'")

    # The report is empty when the route is clean, so the log's last count vouches for it.
    log = folder / ROUTE_LOG
    counts = [int(match.group(1)) for line in read_text(log) for match in [COUNT.search(line)] if match]
    if not counts:
        raise MeasError(f"{log} has no violation count from the detailed router")
    if counts[-1] != found:
        raise MeasError(f"{path} lists {found} violations, the last count in {log} is {counts[-1]}")
    return found


# ---------------------------------------------------------------- figures

def figures(folder):
    result = {"route_violations": route_violations(folder)}
    for corner in CORNERS:
        setup, hold = worst_slacks(folder / f"timing_{corner}.rpt", corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    return result


def main(argv=None):
    parser = folder_parser("meas.flow")
    return run(parser, lambda folder, args: figures(folder), argv)


if __name__ == "__main__":
    sys.exit(main())
