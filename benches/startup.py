#!/usr/bin/env python3
"""Start-up time of the output common mode from an ngspice wrdata file."""

import argparse
import sys

import numpy as np

from wrdata import DataError as StartupError
from wrdata import in_run_folder, read_table


def startup_time(time, error, ramp_end, release, band):
    """Time from ramp_end to the last entry into |error| <= band before release.

    Returns None when the error is outside the band at release.
    """
    if not time[0] <= ramp_end < release <= time[-1]:
        raise StartupError("the record does not span the ramp end and the release")
    window = (time >= ramp_end) & (time <= release)
    if not np.any(window):
        raise StartupError("no sample between the ramp end and the release")
    at_release = np.interp(release, time, error)
    if abs(at_release) > band:
        return None
    outside = np.nonzero(window & (np.abs(error) > band))[0]
    if len(outside) == 0:
        return 0.0

    # interpolate the entry between the last sample outside and the next one
    k = outside[-1]
    t0, t1 = time[k], time[k + 1]
    e0, e1 = abs(error[k]), abs(error[k + 1])
    entry = t0 + (e0 - band) / (e0 - e1) * (t1 - t0) if e0 != e1 else t1
    return max(entry, ramp_end) - ramp_end


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="driver_cm.txt")
    parser.add_argument("--ramp-end", type=float, default=1e-6)
    parser.add_argument("--release", type=float, default=6.25e-6)
    parser.add_argument("--band", type=float, default=0.01)
    args = parser.parse_args(argv)

    try:
        data = read_table(in_run_folder(args.file), 2, 2)
        time, error = data[:, 0], data[:, 1]
        result = startup_time(time, error, args.ramp_end, args.release, args.band)
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    if result is None:
        print(f"startup: the output common mode is outside {args.band * 1e3:g} mV of vocm at release",
              file=sys.stderr)
        return 0
    print(f"startup_us = {result * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
