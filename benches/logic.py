#!/usr/bin/env python3
"""Self-checking Icarus bench of cal_sar, with its failure and unknown-output counts."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "cal_sar_tb.sv", ROOT / "rtl" / "cal_sar.sv"]
FIGURES = ("failures", "unknown_outputs")
SHOWN = 20

# The testbench stops itself at a simulated-time limit. A zero-delay loop never
# reaches it, so vvp also gets a generous wall-clock limit as a last resort.
WALL_LIMIT_S = 600


class BenchError(Exception):
    pass


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "logic"


def parse_log(text):
    """(failures, unknown_outputs) from the testbench's log; each line must appear exactly once."""
    counts = {}
    for name in FIGURES:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
        if not lines:
            raise BenchError(f"the log has no '{name} = N' line")
        if len(lines) > 1:
            raise BenchError(f"the log has {len(lines)} '{name}' lines")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise BenchError(f"unreadable line '{lines[0]}'")
        counts[name] = int(match[1])
    return counts["failures"], counts["unknown_outputs"]


def run(command, log, **options):
    try:
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, **options)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} had not finished after {WALL_LIMIT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise BenchError(f"{command[0]} exited with {done.returncode}: {' / '.join(last)}; see {log}")
    return done.stdout


def simulate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "cal_sar_tb.vvp"
    program.unlink(missing_ok=True)

    # Compile the testbench and the RTL
    print("logic: compiling " + " ".join(str(path.relative_to(ROOT)) for path in SOURCES), flush=True)
    run(["iverilog", "-g2012", "-Wall", "-s", "cal_sar_tb", "-o", str(program), *map(str, SOURCES)],
        folder / "compile.log")

    # Run the searches
    print(f"logic: running the searches, log in {folder / 'logic.log'}", flush=True)
    return run(["vvp", "-n", str(program)], folder / "logic.log", cwd=folder, timeout=WALL_LIMIT_S)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", type=Path, help="only read the counts from a testbench log")
    parser.add_argument("--require-pass", action="store_true",
                        help="exit 1 after the counts when either is not zero")
    args = parser.parse_args(argv)

    try:
        text = args.log.read_text() if args.log else simulate(work_folder())
        failures, unknown = parse_log(text)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Show the first complaints
    complaints = [line.strip() for line in text.splitlines() if re.match(r"\s*(FAIL|unknown output)", line)]
    for line in complaints[:SHOWN]:
        print(f"logic: {line}", file=sys.stderr)
    if len(complaints) > SHOWN:
        print(f"logic: {len(complaints) - SHOWN} more in the log", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 1 if args.require_pass and (failures or unknown) else 0


if __name__ == "__main__":
    sys.exit(main())
