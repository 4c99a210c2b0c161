# ============================================================================
# gain.py : settling and ready around changes of a select pin
# ============================================================================
import sys

import numpy as np

from meas.common import MeasError, check_scale, crossing, edges, folder_parser, run
from meas.readers import read_table
from meas.wake import BAND, settling

TABLE   = "gain.dat"
# the second column is the pin that changes, gain or test
COLUMNS = ("time", "pd", "pin", "out", "ready", "vdd", "iin")
STEP    = 1e-6      # A, a step of the programmed input that ends a change's window
BEFORE  = 50e-9     # s, window for out's old value


def window_end(time, iin, change, following):
    """End of a change's window: the next change, or where iin moves, or the record's end."""
    end = following if following is not None else time[-1]
    start = np.interp(change, time, iin)
    moved = np.flatnonzero((time > change) & (time < end) & (np.abs(iin - start) > STEP))
    return time[moved[0]] if moved.size else end


def leaves_band(time, out, change, old):
    """First time after change at which out is outside +-1% of its old value."""
    band = BAND * abs(old)
    outside = np.flatnonzero((time > change) & (np.abs(out - old) > band))
    if outside.size == 0:
        return None
    k = outside[0]
    edge = old + np.sign(out[k] - old) * band
    return crossing(time[k - 1], time[k], out[k - 1], out[k], edge)


def change_timing(table, ready_edges, change, end, name=TABLE):
    """Settle, ready and lead (s) for the change at time change, judged up to end.

    ready_edges holds ready's falls and rises through vdd/2 over the whole record.
    """
    time, out = table["time"], table["out"]
    ready = table["ready"] - table["vdd"] / 2
    if change - BEFORE < time[0]:
        raise MeasError(f"{name}: less than 50 ns of record before the change at "
                        f"{change * 1e6:.4f} us")
    before = (time >= change - BEFORE) & (time <= change)
    old = float(np.mean(out[before]))

    inside = time <= end
    settle = settling(name, time[inside], out[inside], change, "the change")

    all_falls, all_rises = ready_edges
    falls = [moment for moment in all_falls if change < moment < end]
    rises = [moment for moment in all_rises if change < moment < end]
    if np.interp(change, time, ready) <= 0:
        raise MeasError(f"{name}: ready is low at the change at {change * 1e6:.4f} us")
    if not falls:
        raise MeasError(f"{name}: ready does not fall after the change at {change * 1e6:.4f} us")
    rises = [moment for moment in rises if moment > falls[0]]
    if not rises:
        raise MeasError(f"{name}: ready does not rise again after the change at "
                        f"{change * 1e6:.4f} us")
    if len(falls) > 1:
        raise MeasError(f"{name}: ready falls twice after the change at {change * 1e6:.4f} us")

    departure = leaves_band(time[inside], out[inside], change, old)
    if departure is None:
        raise MeasError(f"{name}: out never leaves its old band after the change at "
                        f"{change * 1e6:.4f} us")
    return settle, rises[0] - change, departure - falls[0]


def figures(folder, name=TABLE):
    table = read_table(folder, name, COLUMNS)
    time = table["time"]
    check_scale(name, time, strict=False)
    half = table["vdd"] / 2

    releases = edges(time, table["pd"] - half, rising=False)
    if len(releases) != 1:
        raise MeasError(f"{name}: pd falls {len(releases)} times, expected once")
    changes = sorted(edges(time, table["pin"] - half, rising=True) +
                     edges(time, table["pin"] - half, rising=False))
    changes = [moment for moment in changes if moment > releases[0]]
    if not changes:
        raise MeasError(f"{name}: the pin never changes after release")

    ready = table["ready"] - half
    ready_edges = (edges(time, ready, rising=False), edges(time, ready, rising=True))
    results = []
    for k, change in enumerate(changes):
        following = changes[k + 1] if k + 1 < len(changes) else None
        end = window_end(time, table["iin"], change, following)
        results.append(change_timing(table, ready_edges, change, end, name))

    found = {}
    for k, (settle, ready, lead) in enumerate(results, 1):
        found[f"change{k}_settle_us"] = settle * 1e6
        found[f"change{k}_ready_us"] = ready * 1e6
        found[f"change{k}_lead_ns"] = lead * 1e9
    found["change_settle_us"] = max(settle for settle, _, _ in results) * 1e6
    found["change_ready_us"] = max(ready for _, ready, _ in results) * 1e6
    found["change_ready_margin_us"] = min(ready - settle for settle, ready, _ in results) * 1e6
    found["change_ready_lead_ns"] = min(lead for _, _, lead in results) * 1e9
    return found


def main(argv=None):
    parser = folder_parser("meas.gain")
    parser.add_argument("--table", default=TABLE, help=f"record of the run (default: {TABLE})")
    return run(parser, lambda folder, args: figures(folder, args.table), argv)


if __name__ == "__main__":
    sys.exit(main())
