#!/usr/bin/env python3
"""Driver and track bench runs of the design review's cases."""

import argparse
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/mace_driver.toml"

# cases: name, bench, corner, parameters, what is expected
CASES = {
    "r3": [
        # 15.75 codes of offset rail the MSB decision and leave a quarter step on the next bit
        ("r3_rail_then_quarter", "driver", "slow_cold", {"offset_ua": "{offset}"}, "code near 16, offset_mv under 1"),
    ],
    "r5": [
        ("r5_vocm_absent", "driver", "typical", {"vocm_delay": "1"}, "saturated_flag = 1"),
        ("r5_vocm_at_30us", "driver", "typical", {"vocm_delay": "29u"}, "recorded"),
    ],
    "b5": [
        # vocm falls to 0 V after the code is loaded and before the first window opens
        ("b5_vocm_absent_in_windows", "track", "typical", {"vocm_drop": "7.5e-6"}, "recorded"),
    ],
    "c2": [
        # 0.4 V differential, full scale at gain 2, held through the search or the windows, each
        # run after its reference with the input at vocm
        ("c2_driver_typical_vocm", "driver", "typical", {"vin_cal": "0"}, "reference"),
        ("c2_driver_typical_held", "driver", "typical", {"vin_cal": "0.4"}, "code within 1, offset_mv under 1"),
        ("c2_driver_slow_vocm", "driver", "slow", {"vin_cal": "0"}, "reference"),
        ("c2_driver_slow_held", "driver", "slow", {"vin_cal": "0.4"}, "code within 1, offset_mv under 1"),
        ("c2_track_typical_vocm", "track", "typical", {"vin_hold": "0"}, "reference"),
        ("c2_track_typical_held", "track", "typical", {"vin_hold": "0.4"}, "final code within 1, offset_mv under 1"),
    ],
}

# held runs and their references with the input at vocm
REFERENCES = {
    "c2_driver_typical_held": "c2_driver_typical_vocm",
    "c2_driver_slow_held": "c2_driver_slow_vocm",
    "c2_track_typical_held": "c2_track_typical_vocm",
}


def run_bench(bench, name, corner, parameters):
    """Run one bench once and return its printed figures."""
    out = os.path.join("build", "review", name)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", out]
    for key, value in parameters.items():
        command += ["--at", f"{key}={value}"]
    print(f"review: {name}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    text = result.stdout + result.stderr
    with open(os.path.join(ROOT, out + ".log"), "w") as handle:
        handle.write(text)
    first = text.splitlines()[0] if text else ""
    figures = dict(re.findall(r"(\w+)=(-?[0-9.eE+-]+)", first))
    if result.returncode != 0 and not figures:
        sys.exit(f"review: {name} failed to run, see {out}.log")
    if bench == "track":
        figures["codes"] = window_codes(os.path.join(ROOT, out), name)
    return figures, first


def window_codes(out, name):
    """The codes after each window that the track bench printed in its one run folder."""
    paths = glob.glob(os.path.join(out, "spec", "track", "*", "command.log"))
    if len(paths) != 1:
        sys.exit(f"review: {name} left {len(paths)} track run logs in {out}, one expected")
    path = paths[0]
    with open(path) as handle:
        lines = [line for line in handle if line.startswith("track: codes after each window ")]
    codes = lines[-1].split()[5:] if lines else []
    if len(codes) != 6 or not all(code.isdigit() for code in codes):
        sys.exit(f"review: {name} printed no six window codes in {path}")
    return " ".join(codes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", choices=sorted(CASES))
    args = parser.parse_args()
    os.makedirs(os.path.join(ROOT, "build", "review"), exist_ok=True)

    # size the R3 offset from the corner's own DAC unit current
    offset = None
    if args.case == "r3":
        nominal, _ = run_bench("unit_bias", "r3_unit_current", "slow_cold", {})
        unit = float(nominal["idac_unit_ua"])
        offset = 15.75 * 2 * unit
        print(f"review: slow_cold Iu = {unit:.4f} uA, offset current {offset:.3f} uA", flush=True)

    found = {}
    for name, bench, corner, parameters, expected in CASES[args.case]:
        values = {key: value.format(offset=offset) for key, value in parameters.items()}
        figures, line = run_bench(bench, name, corner, values)
        found[name] = figures
        keep = ("code", "codes", "offset_mv", "saturated_flag", "done_flag", "startup_us", "gain",
                "own_code", "start_code", "final_code")
        reference = found.get(REFERENCES.get(name), {})
        parts = []
        for key in keep:
            if key in figures:
                against = f" against {reference[key]} at vocm" if key in reference else ""
                parts.append(f"{key} = {figures[key]}{against}")
        summary = ", ".join(parts)
        print(f"review: {name} at {corner} with {values}: {summary or line} (expected {expected})", flush=True)


if __name__ == "__main__":
    main()
