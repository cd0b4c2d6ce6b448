#!/usr/bin/env python3
"""Driver and track benches at their own looser tolerance against signoff's reltol of 1e-4."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "mace_driver.toml"
CORNERS = ("typical", "slow", "slow_cold", "fast")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
CODES = re.compile(r"^track: codes after each window((?: \d+)+)\s*$")

# Looser lines of the driver deck and their tight form: trtol, maximum step and clock edges
DRIVER_DECK = ROOT / "benches" / "driver.inc"
TIGHT_FORMS = (
    (re.compile(r"^set xtrtol=\S+\s*$"), None),
    (re.compile(r"^(tran 1n \S+ 0) 100n\s*$"), r"\1 50n"),
    (re.compile(r"^(vclk clk_src 0 pulse\(0 \{vddl\} 0) 20n 20n 480n 1u\)\s*$"), r"\1 2n 2n 498n 1u)"),
)
TRACK_COMMAND = 'command = "python3 benches/track.py"'
TRACK_TIGHT = 'command = "python3 benches/track.py --tight"'

# Bounds set before the runs: (kind, value) with kind equal, absolute, relative or step
BOUNDS = {
    "driver": {
        "code": ("equal", 0), "saturated_flag": ("equal", 0), "done_flag": ("equal", 0),
        **{f"strobe_{k}_mv": ("absolute", 1.0) for k in range(1, 7)},
        "offset_mv": ("absolute", 0.002), "offset_untrimmed_mv": ("absolute", 0.002),
        "gain": ("absolute", 1e-4), "power_mw": ("relative", 1e-3),
        "startup_us": ("step", "startup_step_us"), "cm_error_mv": ("absolute", 0.01),
    },
    "track": {
        "codes": ("equal", 0), "own_code": ("equal", 0), "start_code": ("equal", 0), "final_code": ("equal", 0),
        "settled_window": ("equal", 0), "late_changes": ("equal", 0),
        "offset_mv": ("absolute", 0.002), "settle_mv": ("absolute", 0.002),
        "settle_time_us": ("absolute", 0.02),
    },
}
BOUND_TEXT = {"equal": "the same", "absolute": "within {value:g}", "relative": "within {percent:g} %",
              "step": "within one time step ({value})"}


class CompareError(Exception):
    pass


def project_path(path):
    """A path as signoff reads it: from the project's root where it lies below it."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def figures_of(folder, bench):
    """Figures that a run printed: the deck's and its post script's, or a command's."""
    folder = pathlib.Path(folder)
    logs = ["command.log"] if bench == "track" else ["run.log", "post.log"]
    values = {}
    for name in logs:
        path = folder / name
        if not path.is_file():
            raise CompareError(f"{path} is missing")
        for line in path.read_text(errors="replace").splitlines():
            found = CODES.match(line)
            if found:
                values.setdefault("codes", []).append(tuple(int(word) for word in found.group(1).split()))
                continue
            found = FIGURE.match(line)
            if found:
                try:
                    number = float(found.group(2))
                except ValueError:
                    raise CompareError(f"{path}: '{line.strip()}' is not a number") from None
                values.setdefault(found.group(1), []).append(number)
    figures = {}
    for name, seen in values.items():
        if len(set(seen)) > 1:
            raise CompareError(f"{folder}: {name} was printed with {len(seen)} different values")
        figures[name] = seen[0]
    return figures


def compare(tight, loose, bounds):
    """(name, tight, loose, difference, bound, within) for every bounded figure of one run."""
    rows = []
    for name, (kind, value) in bounds.items():
        for side, figures in (("tight", tight), ("loose", loose)):
            if name not in figures:
                raise CompareError(f"the {side} run printed no {name}")
        a, b = tight[name], loose[name]
        if kind == "equal":
            rows.append((name, a, b, 0 if a == b else 1, 0, a == b))
            continue
        if not (math.isfinite(a) and math.isfinite(b)):
            raise CompareError(f"{name} is not finite: {a}, {b}")
        difference = abs(b - a)
        if kind == "absolute":
            bound = value
        elif kind == "relative":
            bound = value * max(abs(a), abs(b))
        else:
            if value not in tight or value not in loose:
                raise CompareError(f"a run printed no {value}")
            bound = max(tight[value], loose[value])
        rows.append((name, a, b, difference, bound, difference <= bound))
    return rows


def compare_run(tight_folder, loose_folder, bench):
    """Rows of one run; a run that gave no figures on one side is a row of its own, never a pass."""
    figures = {}
    for side, folder in (("tight", tight_folder), ("loose", loose_folder)):
        try:
            figures[side] = figures_of(folder, bench)
        except CompareError as error:
            return [("run", "ran", f"{side} run failed ({error})", 1, 0, False)]
    return compare(figures["tight"], figures["loose"], BOUNDS[bench])


def run_folders(out, bench):
    """Run folders of one signoff sim, by their name (typical, typical_sample_3, ...)."""
    base = pathlib.Path(out) / "spec" / bench
    if not base.is_dir():
        raise CompareError(f"{base} holds no runs")
    return {folder.name: folder for folder in sorted(base.iterdir()) if folder.is_dir()}


def tight_config(folder):
    """A copy of the configuration whose driver and track benches run at signoff's tolerance."""
    lines = DRIVER_DECK.read_text().splitlines()
    for pattern, tight in TIGHT_FORMS:
        found = [k for k, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise CompareError(f"{DRIVER_DECK} does not hold exactly one line like '{pattern.pattern}'")
        if tight is None:
            del lines[found[0]]
        else:
            lines[found[0]] = pattern.sub(tight, lines[found[0]])
    deck = folder / "driver_tight.sp"
    deck.write_text("\n".join(["mace-driver power-up, calibration and gain at signoff's tolerance", ".param gain=2",
                               *lines, ".end"]) + "\n")

    text = CONFIG.read_text()
    driver_deck = 'deck = "benches/driver.sp"'
    if text.count(driver_deck) != 1 or text.count(TRACK_COMMAND) != 1:
        raise CompareError(f"{CONFIG} does not name the driver deck and the track command once each")
    text = text.replace(driver_deck, f'deck = "{project_path(deck)}"').replace(TRACK_COMMAND, TRACK_TIGHT)
    config = folder / "mace_driver_tight.toml"
    config.write_text(text)
    return config


def simulate(config, bench, corner, samples, seed, at, jobs, out):
    """One signoff sim; returns its CPU seconds (user and system of its children)."""
    command = ["signoff", "sim", project_path(config), bench, "--corner", corner,
               "--samples", str(samples), "--out", str(out), "-j", str(jobs)]
    if seed is not None:
        command += ["--seed", str(seed)]
    for item in at:
        command += ["--at", item]
    print("compare: " + " ".join(command), flush=True)
    before = os.times()
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    after = os.times()
    (pathlib.Path(out) / "signoff.log").parent.mkdir(parents=True, exist_ok=True)
    (pathlib.Path(out) / "signoff.log").write_text(result.stdout + result.stderr)
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def report_lines(bench, results, cpu):
    """Table of the worst difference of each figure over all runs, and the runs out of bounds."""
    lines = []
    worst = {}
    for run, rows in results.items():
        for name, a, b, difference, bound, within in rows:
            if name not in worst or (difference - bound) > (worst[name][3] - worst[name][4]):
                worst[name] = (run, a, b, difference, bound, within)
    lines.append(f"{bench}: {len(results)} runs compared, CPU {cpu['tight'] / 60:.1f} min tight, "
                 f"{cpu['loose'] / 60:.1f} min at the bench's tolerance")
    lines.append(f"{'figure':22} {'largest difference':>20} {'its bound':>12}  run")
    for name, (run, a, b, difference, bound, within) in worst.items():
        mark = "" if within else "  OUT OF BOUND"
        if name == "run" or BOUNDS[bench][name][0] == "equal":
            lines.append(f"{name:22} {'same' if within else f'{a} != {b}':>20} {'the same':>12}  {run}{mark}")
        else:
            lines.append(f"{name:22} {difference:20.6g} {bound:12.6g}  {run}{mark}")
    outside = [(run, row) for run, rows in results.items() for row in rows if not row[5]]
    for run, (name, a, b, difference, bound, _) in outside:
        lines.append(f"out of bound: {run} {name}: {a} at 1e-4 against {b}")
    lines.append(f"{bench}: {'every figure within its bound' if not outside else f'{len(outside)} figures out of bound'}")
    return lines, not outside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=sorted(BOUNDS), default="driver")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--seed", help="another draw of mismatch samples (signoff sim --seed)")
    parser.add_argument("--at", action="append", default=[], help="a deck parameter, name=value")
    parser.add_argument("-j", "--jobs", type=int, default=max(1, len(os.sched_getaffinity(0))))
    parser.add_argument("--out", default="build/compare")
    parser.add_argument("--reuse-tight", action="store_true",
                        help="keep the tight runs already in --out, after a change of the looser tolerance alone")
    args = parser.parse_args(argv)

    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        config = tight_config(out)
        results, cpu = {}, {"tight": 0.0, "loose": 0.0}
        started = time.time()
        for corner in args.corners:
            folders = {}
            for side, side_config in (("tight", config), ("loose", CONFIG)):
                side_out = out / args.bench / side / corner
                if side == "tight" and args.reuse_tight and (side_out / "spec" / args.bench).is_dir():
                    print(f"compare: reusing {side_out}", flush=True)
                else:
                    cpu[side] += simulate(side_config, args.bench, corner, args.samples, args.seed, args.at,
                                          args.jobs, side_out)
                folders[side] = run_folders(side_out, args.bench)
            if set(folders["tight"]) != set(folders["loose"]):
                raise CompareError(f"{corner}: the two sides ran different runs")
            for run in folders["tight"]:
                results[run] = compare_run(folders["tight"][run], folders["loose"][run], args.bench)
        lines, passed = report_lines(args.bench, results, cpu)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    lines.append(f"{args.bench}: wall time {time.time() - started:.0f} s")
    report = out / f"{args.bench}_report.txt"
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"compare: wrote {report}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
