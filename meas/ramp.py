# ============================================================================
# ramp.py : sleep through the supply ramp, and restart after a pd pulse
# ============================================================================
import sys

import numpy as np

from meas import wake
from meas.common import MeasError, check_scale, edges, folder_parser, run
from meas.readers import read_table

FILE = "ramp.dat"


def window_max(time, signal, start, stop):
    """Largest value of signal from start to stop, its ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return max(ends.max(), signal[inside].max(initial=-np.inf))


def figures(folder):
    table = read_table(folder, FILE, wake.COLUMNS)
    time, out, ready, vdd = table["time"], table["out"], table["ready"], table["vdd"]
    check_scale(FILE, time, strict=False)
    supply = vdd[-1]
    if supply <= 0:
        raise MeasError(f"{FILE}: vdd ends at {supply:.4g} V")

    # first release, the pulse and the second release
    pd = table["pd"] - vdd / 2
    falls = edges(time, pd, rising=False)
    if len(falls) != 2:
        raise MeasError(f"{FILE}: pd falls through vdd/2 {len(falls)} times, expected 2")
    first, second = falls
    rises = [moment for moment in edges(time, pd, rising=True) if moment > first]
    if len(rises) != 1 or not first < rises[0] < second:
        raise MeasError(f"{FILE}: pd does not rise exactly once between the two releases")

    # sleep windows, judged against the corner's final supply
    ready_ramp = window_max(time, ready, time[0], first)
    ready_pulse = window_max(time, ready, first, second)
    out_ramp = window_max(time, np.abs(out), time[0], first)
    out_pulse = abs(np.interp(second, time, out))

    # highest supply in the ramp at which ready still reads high against its own vdd
    sleep = time <= first
    high = sleep & (ready > vdd / 2)
    high_vdd = vdd[high].max(initial=0.0)

    # settling and ready after the second release
    settle, ready_delay = wake.record_timing(FILE, table)
    return {
        "ready_ramp_max_pct":  100 * ready_ramp / supply,
        "ready_high_vdd_v":    high_vdd,
        "out_ramp_max_mv":     1000 * out_ramp,
        "ready_pulse_max_pct": 100 * ready_pulse / supply,
        "out_pulse_end_mv":    1000 * out_pulse,
        "settle_us":           settle * 1e6,
        "ready_us":            ready_delay * 1e6,
        "ready_margin_us":     (ready_delay - settle) * 1e6,
    }


def main(argv=None):
    return run(folder_parser("meas.ramp"), lambda folder, args: figures(folder), argv)


if __name__ == "__main__":
    sys.exit(main())
