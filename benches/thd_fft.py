#!/usr/bin/env python3
"""Harmonic distortion of a settled sine from an ngspice wrdata file."""

import argparse
import math
import sys

import numpy as np

from wrdata import DataError as WaveformError
from wrdata import in_run_folder, read_table


def harmonics(time, value, frequency, periods, points_per_period=512, count=9):
    """Amplitudes of the fundamental and its harmonics over the last whole periods."""
    span = periods / frequency
    stop = time[-1]
    start = stop - span
    if start < time[0] - 1e-15:
        raise WaveformError(f"the waveform lasts {time[-1] - time[0]:.3g} s, less than {periods} periods")
    if points_per_period < 2 * count + 2:
        raise WaveformError("too few points a period for the harmonics asked for")

    # resample the window uniformly, one period = points_per_period samples
    samples = periods * points_per_period
    grid = start + np.arange(samples) * (span / samples)
    uniform = np.interp(grid, time, value)

    # coherent window, so the harmonics fall on bins k*periods
    spectrum = np.fft.rfft(uniform) / samples * 2
    return [abs(spectrum[k * periods]) for k in range(1, count + 1)]


def distortion(amplitudes):
    """THD, HD2 and HD3 in dBc from harmonic amplitudes."""
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise WaveformError("no fundamental")
    power = sum(a * a for a in amplitudes[1:])
    to_dbc = lambda a: 20 * math.log10(max(a, 1e-30) / fundamental)
    return {
        "thd_dbc": 10 * math.log10(max(power, 1e-60) / fundamental ** 2),
        "hd2_dbc": to_dbc(amplitudes[1]),
        "hd3_dbc": to_dbc(amplitudes[2]),
        "fund_vpk": fundamental,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="thd_wave.txt")
    parser.add_argument("--freq", type=float, default=200e3)
    parser.add_argument("--periods", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        data = read_table(in_run_folder(args.file), 2, 64)
        time, value = data[:, 0], data[:, 1]
        result = distortion(harmonics(time, value, args.freq, args.periods))
    except WaveformError as error:
        print(f"thd_fft: {error}", file=sys.stderr)
        return 1
    for name in ("thd_dbc", "hd2_dbc", "hd3_dbc", "fund_vpk"):
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
