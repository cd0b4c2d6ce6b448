#!/usr/bin/env python3
"""Start-up time of the output common mode from an ngspice wrdata file."""

import argparse
import sys

import numpy as np

from wrdata import DataError as StartupError
from wrdata import in_run_folder, read_table


def startup_time(time, error, ramp_end, release, band, settle_span):
    """Start-up time, the settled common-mode error and the record's time step at the entry.

    The settled error is the mean over settle_span before release, and start-up runs from
    ramp_end to the last entry into band around it. A waveform that still moves by more than
    band over settle_span has not settled, and raises StartupError. The time step of the
    record where the entry is interpolated bounds how far two runs may differ.
    """
    if not time[0] <= ramp_end < release - settle_span < release <= time[-1]:
        raise StartupError("the record does not span the ramp end, the settling span and the release")
    window = (time >= ramp_end) & (time <= release)
    if not np.any(window):
        raise StartupError("no sample between the ramp end and the release")

    # settled error over the span before release
    span = (time >= release - settle_span) & (time <= release)
    if np.count_nonzero(span) < 2:
        raise StartupError("too few samples in the settling span")
    settled = float(np.mean(error[span]))
    if np.ptp(error[span]) > band:
        raise StartupError(f"the output common mode still moves by {np.ptp(error[span]) * 1e3:.1f} mV "
                           f"in the {settle_span * 1e6:g} us before release")

    # last entry into the band around it
    deviation = np.abs(error - settled)
    outside = np.nonzero(window & (deviation > band))[0]
    if len(outside) == 0:
        return 0.0, settled, 0.0
    k = outside[-1]
    t0, t1 = time[k], time[k + 1]
    e0, e1 = deviation[k], deviation[k + 1]
    entry = t0 + (e0 - band) / (e0 - e1) * (t1 - t0) if e0 != e1 else t1
    return max(entry, ramp_end) - ramp_end, settled, t1 - t0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="driver_cm.txt")
    parser.add_argument("--ramp-end", type=float, default=1e-6)
    parser.add_argument("--release", type=float, default=6.25e-6)
    parser.add_argument("--band", type=float, default=0.01)
    parser.add_argument("--settle-span", type=float, default=1e-6)
    args = parser.parse_args(argv)

    try:
        data = read_table(in_run_folder(args.file), 2, 2)
        time, error = data[:, 0], data[:, 1]
        startup, settled, step = startup_time(time, error, args.ramp_end, args.release, args.band, args.settle_span)
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"startup_us = {startup * 1e6:.4f}")
    print(f"cm_error_mv = {abs(settled) * 1e3:.4f}")
    print(f"startup_step_us = {step * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
