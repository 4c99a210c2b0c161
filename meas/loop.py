# ============================================================================
# loop.py : loop crossover and phase margin, two-injection method
# ============================================================================
import sys

import numpy as np

from meas.common import MeasError, check_scale, crossing, folder_parser, run
from meas.readers import read_table

# sweeps of each gain, by the figures' suffix
GAINS   = {
    "":           ("loop_1ua.dat", "loop_12.5ua.dat", "loop_24ua.dat"),
    "_high_gain": ("loop_high_0.25ua.dat", "loop_high_3.1ua.dat", "loop_high_6ua.dat"),
}
COLUMNS = ("frequency", "tv_re", "tv_im", "ti_re", "ti_im")


def margin(folder, filename):
    """Crossover frequency (Hz), phase margin (deg) and low-frequency |T| of one loop sweep."""
    table = read_table(folder, filename, COLUMNS)
    frequency = table["frequency"]
    check_scale(filename, frequency)
    if frequency[0] <= 0:
        raise MeasError(f"{filename}: frequency must be positive")

    # Middlebrook's combination of the voltage and current injections
    tv = table["tv_re"] + 1j * table["tv_im"]
    ti = table["ti_re"] + 1j * table["ti_im"]
    denominator = tv + ti + 2
    if (denominator == 0).any():
        raise MeasError(f"{filename}: Tv + Ti + 2 is zero")
    loop = (tv * ti - 1) / denominator
    magnitude = np.abs(loop)
    if (magnitude == 0).any():
        raise MeasError(f"{filename}: |T| is zero")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1 or abs(phase[0]) >= 90:
        raise MeasError(f"{filename}: T is not large and positive at {frequency[0]:.4g} Hz "
                        f"(|T| = {magnitude[0]:.4g}, phase {phase[0]:.1f} deg)")

    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasError(f"{filename}: |T| stays above 1 up to {frequency[-1]:.4g} Hz")
    k = below[0]
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    x = crossing(x0, x1, np.log10(magnitude[k - 1]), np.log10(magnitude[k]), 0.0)
    phase_at = np.interp(x, [x0, x1], [phase[k - 1], phase[k]])
    return 10 ** x, 180 + phase_at, magnitude[0]


def figures(folder):
    found = {}
    for suffix, files in GAINS.items():
        results = [margin(folder, filename) for filename in files]
        crossover, phase_margin, _ = min(results, key=lambda result: result[1])
        low_gain = min(result[2] for result in results)
        found[f"pm{suffix}_deg"] = phase_margin
        found[f"crossover{suffix}_mhz"] = crossover / 1e6
        found[f"dc_gain{suffix}_db"] = 20 * np.log10(low_gain)
    return found


def main(argv=None):
    return run(folder_parser("meas.loop"), lambda folder, args: figures(folder), argv)


if __name__ == "__main__":
    sys.exit(main())
