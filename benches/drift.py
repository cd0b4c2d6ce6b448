#!/usr/bin/env python3
"""Offset drift after a trim at 27 C, from the offsets that drift.sp writes."""

import argparse
import sys

from wrdata import in_run_folder

CAL_TEMP = 27.0


def drift(offset_cal, offset_cold, offset_hot, cold=-20.0, hot=85.0):
    """Slopes to each end of the range and the worse of the two, in uV/C from volts."""
    to_cold = abs(offset_cold - offset_cal) / (CAL_TEMP - cold) * 1e6
    to_hot = abs(offset_hot - offset_cal) / (hot - CAL_TEMP) * 1e6
    return to_cold, to_hot, max(to_cold, to_hot)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="drift_offsets.txt")
    args = parser.parse_args(argv)

    path = in_run_folder(args.file)
    try:
        with open(path) as handle:
            words = handle.read().split()
        offsets = [float(word) for word in words]
    except (OSError, ValueError) as error:
        print(f"drift: {path}: {error}", file=sys.stderr)
        return 1
    if len(offsets) != 3:
        print(f"drift: {path}: expected three offsets (27 C, cold, hot), got {len(offsets)}", file=sys.stderr)
        return 1

    to_cold, to_hot, worst = drift(*offsets)
    print(f"drift_cold_uv_per_c = {to_cold:.4f}")
    print(f"drift_hot_uv_per_c = {to_hot:.4f}")
    print(f"drift_uv_per_c = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
