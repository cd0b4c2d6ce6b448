#!/usr/bin/env python3
"""Loop gain, unity-gain frequency and phase margin from ngspice AC data."""

import argparse
import math
import sys

import numpy as np

from wrdata import DataError as ProbeError
from wrdata import in_run_folder, read_table


def read_complex(path, count):
    """Frequency and count complex vectors of an ngspice wrdata file."""
    data = read_table(path, 3 * count, 10)
    frequency = data[:, 0]
    if np.any(frequency <= 0):
        raise ProbeError(f"{path}: frequency must be positive")
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return frequency, vectors


def tian(return_voltage, inject_voltage, return_current):
    """Loop gain of a Tian probe from its voltage run and its current run.

    return_voltage and inject_voltage are the probe's two sides in the voltage run (the
    source rises from the return side to the injected side); return_current is the share of
    a unit current, injected on the amplifier side, that flows into the return side.
    """
    voltage_gain = -return_voltage / inject_voltage
    current_gain = return_current / (1 - return_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def unity_crossing(frequency, gain):
    """Frequency and phase (degrees) where |gain| first falls through 1."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise ProbeError("the gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise ProbeError("the gain never falls to 1")
    k = below[0]
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    return crossing, phase[k - 1] + share * (phase[k] - phase[k - 1])


def gain_db_at(frequency, gain, at):
    """Magnitude in dB at one frequency, interpolated on a log axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ProbeError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), 20 * np.log10(np.abs(gain))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("tian", "direct"))
    parser.add_argument("--file", required=True)
    parser.add_argument("--at", action="append", default=[], metavar="NAME=HZ",
                        help="also print the gain in dB at a frequency, under a figure name")
    args = parser.parse_args(argv)

    path = in_run_folder(args.file)
    try:
        if args.mode == "tian":
            frequency, (return_voltage, inject_voltage, return_current) = read_complex(path, 3)
            gain = tian(return_voltage, inject_voltage, return_current)
        else:
            frequency, (gain,) = read_complex(path, 1)
        crossing, phase = unity_crossing(frequency, gain)
        figures = {"ugf_mhz": crossing / 1e6}
        if args.mode == "tian":
            figures["pm_deg"] = 180 + phase
        for request in args.at:
            name, _, at = request.partition("=")
            try:
                figures[name] = gain_db_at(frequency, gain, float(at))
            except ValueError:
                raise ProbeError(f"--at {request}: expected NAME=HZ") from None
    except ProbeError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
