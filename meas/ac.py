# ============================================================================
# ac.py : closed-loop bandwidth and peaking
# ============================================================================
import sys

import numpy as np

from meas.common import MeasError, check_scale, crossing, folder_parser, run
from meas.readers import read_table

# near zero, mid-scale and near full scale of the gain that the bench ran
FILES     = ("ac_low.dat", "ac_mid.dat", "ac_top.dat")
REFERENCE = 10e3                        # Hz
DROP      = 20 * np.log10(1 / np.sqrt(2))  # dB


def response(folder, filename):
    """Bandwidth (Hz) and peaking (dB) of one closed-loop sweep."""
    table = read_table(folder, filename, ("frequency", "zt"))
    return closed_loop(filename, table["frequency"], table["zt"])


def closed_loop(filename, frequency, zt):
    """Bandwidth (Hz) and peaking (dB) of |zt| against frequency."""
    check_scale(filename, frequency)
    if frequency[0] <= 0 or (zt <= 0).any():
        raise MeasError(f"{filename}: frequency and |zt| must be positive")
    if not frequency[0] <= REFERENCE <= frequency[-1]:
        raise MeasError(f"{filename}: the sweep does not include 10 kHz")

    # gain relative to 10 kHz, from 10 kHz up
    log_frequency = np.log10(frequency)
    gain = 20 * np.log10(zt)
    reference = np.interp(np.log10(REFERENCE), log_frequency, gain)
    above = frequency > REFERENCE
    x = np.concatenate(([np.log10(REFERENCE)], log_frequency[above]))
    y = np.concatenate(([reference], gain[above])) - reference

    below = np.flatnonzero(y <= DROP)
    if below.size == 0:
        raise MeasError(f"{filename}: |zt| never falls 3 dB below its 10 kHz value "
                        f"up to {frequency[-1]:.4g} Hz")
    k = below[0]
    bandwidth = 10 ** crossing(x[k - 1], x[k], y[k - 1], y[k], DROP)
    return bandwidth, max(0.0, y.max())


def figures(folder):
    results = [response(folder, filename) for filename in FILES]
    return {
        "bw_mhz":     min(bandwidth for bandwidth, _ in results) / 1e6,
        "peaking_db": max(peaking for _, peaking in results),
    }


def main(argv=None):
    return run(folder_parser("meas.ac"), lambda folder, args: figures(folder), argv)


if __name__ == "__main__":
    sys.exit(main())
