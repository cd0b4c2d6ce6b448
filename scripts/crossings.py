#!/usr/bin/env python3
"""Benches at the crossings of the specification's ranges."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROJECT = "signoff/mace_driver.toml"
SCRATCH = "build/crossings/crossings.toml"
RUNS = "build/crossings/runs"
DOC = "doc/crossings.rst"
PARALLEL = 3

CROSSINGS = [
    {"name": "fast_hot", "process": "ff", "vdd": 3.0, "temp": 85,
     "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vddl": 1.08}},
    {"name": "slow_cold_high", "process": "ss", "vdd": 3.6, "temp": -20,
     "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vddl": 1.32}},
    {"name": "fast_wcs", "process": "ff", "vdd": 3.6, "temp": -20,
     "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vddl": 1.32}},
    {"name": "slow_bcs", "process": "ss", "vdd": 3.0, "temp": 85,
     "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vddl": 1.08}},
]

CROSSING_ABOUT = {
    "fast_hot": "fast process hot at the low supplies",
    "slow_cold_high": "slow process cold at the high supplies",
    "fast_wcs": "fast MOS with wcs resistors and capacitors",
    "slow_bcs": "slow MOS with bcs resistors and capacitors",
}

SIGNOFF_BENCHES = ["driver", "thd", "loop", "cmloop", "openloop", "noise", "psrr", "model"]

# Pass flags of the block benches
# These benches have no rows, so the flags that each deck computes for itself stand in
# for a limit and are shown with the value that a working block gives.
FLAGS = {
    "unit_bias": {"startup_ok": 1},
    "unit_comparator": {"decision_pos": 1, "decision_neg": 0, "decision_large": 1, "hold_ok": 1},
    "unit_level_up": {"works": 1},
    "unit_level_down": {"works": 1},
    "unit_cosim": {"code": 37, "saturated": 0, "sequence_ok": 1},
}

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
BARE_KEY = re.compile(r"[A-Za-z0-9_-]+$")
SOURCE_LINE = re.compile(r"Run at (revision .+)\.$")
MISS = " **miss**"


class FigureError(Exception):
    pass


# Configuration

def load_toml(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def includes(project):
    include = project.get("include", [])
    return [include] if isinstance(include, str) else list(include)


def scratch_config(project, limits_files):
    """The project's configuration with the crossing corners in place of the locked part."""
    config = {}
    for limits in limits_files:
        for key in ("kind", "kit"):
            if key in limits:
                config[key] = limits[key]
        if "models" in limits:
            config.setdefault("models", {}).update(limits["models"])
    config["corner"] = [dict(corner) for corner in CROSSINGS]
    for key, value in project.items():
        if key not in ("include", "spec", "fault"):
            config[key] = value
    return config


def toml_key(key):
    return key if BARE_KEY.match(key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{toml_key(k)} = {toml_value(v)}" for k, v in value.items()) + " }"
    raise TypeError(f"no TOML form for {value!r}")


def is_table_array(value):
    return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)


def to_toml(config):
    lines = []
    scalars = {k: v for k, v in config.items() if not isinstance(v, dict) and not is_table_array(v)}
    for key, value in scalars.items():
        lines.append(f"{toml_key(key)} = {toml_value(value)}")
    for key, value in config.items():
        if isinstance(value, dict):
            lines += ["", f"[{toml_key(key)}]"]
            lines += [f"{toml_key(k)} = {toml_value(v)}" for k, v in value.items()]
    for key, value in config.items():
        if is_table_array(value):
            for item in value:
                lines += ["", f"[[{toml_key(key)}]]"]
                lines += [f"{toml_key(k)} = {toml_value(v)}" for k, v in item.items()]
    text = "\n".join(lines) + "\n"

    # Check the round trip, because a lost key would change the benches without a word
    if tomllib.loads(text) != config:
        raise ValueError("the scratch configuration does not read back equal")
    return text


def crossing_limits(project, limits_files):
    """Limits of the rows that hold at every sign-off corner, by figure."""
    signoff_corners = {corner["name"] for limits in limits_files for corner in limits.get("corner", [])}
    limits = {}
    for rows in [limits.get("spec", []) for limits in limits_files] + [project.get("spec", [])]:
        for row in rows:
            if row.get("stretch") or ("min" not in row and "max" not in row):
                continue
            if "corners" in row and not signoff_corners <= set(row["corners"]):
                continue
            bench, _, figure = row["figure"].partition(".")
            bounds = limits.setdefault(bench, {}).setdefault(figure, {})
            if "min" in row:
                bounds["min"] = max(row["min"], bounds.get("min", -math.inf))
            if "max" in row:
                bounds["max"] = min(row["max"], bounds.get("max", math.inf))
            bounds.setdefault("unit", row.get("unit", ""))
    return limits


def flag_limits():
    return {bench: {name: {"min": value, "max": value} for name, value in flags.items()}
            for bench, flags in FLAGS.items()}


def bench_list(project):
    names = [bench["name"] for bench in project.get("bench", [])]
    return [name for name in names if name.startswith("unit_")] + SIGNOFF_BENCHES


def left_out_benches(project, benches):
    """Benches of the configuration that bear on a corner and were not run here."""
    return [bench["name"] for bench in project.get("bench", [])
            if bench["name"] not in benches and "no_corners" not in bench and not bench["name"].startswith("curve_")]


def selected_benches(requested, benches, known):
    """The benches named by --bench, each given once or with commas between them."""
    if not requested:
        return [bench for bench in benches if bench in known]
    names = [name.strip() for item in requested for name in item.split(",") if name.strip()]
    unknown = [name for name in names if name not in benches or name not in known]
    if unknown:
        raise FigureError(f"not a crossings bench: {', '.join(unknown)}; the benches are {', '.join(benches)}")
    return [bench for bench in benches if bench in names]


def uses_layout(project, cell="ota_core"):
    library = project.get("library", {})
    if "layout" in library and cell in library.get("cells", []):
        return True
    return any(entry.get("name") == cell and "layout" in entry for entry in project.get("cell", []))


# Figures

def parse_figures(text, bench, corner):
    """The figures of the line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise FigureError(f"expected one line '{prefix}...', found {len(lines)}")
    figures = {}
    for item in lines[0][len(prefix):].split(", "):
        name, equals, value = item.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not NAME.match(name):
            raise FigureError(f"not a figure: {lines[0][len(prefix):]}")
        try:
            float(value)
        except ValueError:
            raise FigureError(f"{name}: not a number: {value!r}") from None
        if name in figures:
            raise FigureError(f"{name}: printed twice")
        figures[name] = value
    return figures


def failure_reason(text, bench, corner):
    prefix = f"{bench} {corner}: "
    for line in text.splitlines():
        if line.startswith(prefix):
            return line[len(prefix):].strip()
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "signoff sim printed nothing"


def read_run(folder, bench, corner):
    """Figures of one run from its saved output and exit code."""
    output_path = os.path.join(folder, "sim.out")
    code_path = os.path.join(folder, "exit_code")
    for path in (output_path, code_path):
        if not os.path.isfile(path):
            raise FigureError(f"{path}: no such file")
    with open(output_path) as handle:
        text = handle.read()
    with open(code_path) as handle:
        code = handle.read().strip()
    if code != "0":
        raise FigureError(f"signoff sim exited {code}: {failure_reason(text, bench, corner)}")
    return parse_figures(text, bench, corner)


def read_source(folder):
    """Revision and ota_core netlist of one run, as run_one recorded them."""
    try:
        with open(os.path.join(folder, "source.json")) as handle:
            source = json.load(handle)
        return f"revision {source['revision']} on the {source['ota_core']}"
    except (OSError, ValueError, KeyError, TypeError):
        return None


def bench_source(runs, bench, corners):
    """The revision line of a bench's saved runs, or None where no run recorded one."""
    found = []
    for corner in corners:
        source = read_source(os.path.join(runs, bench, corner))
        if source and source not in found:
            found.append(source)
    return ", ".join(found) if found else None


def collect(runs, benches, corners):
    """Figures or the reason of the failure, for every bench and corner."""
    results = {}
    for bench in benches:
        for corner in corners:
            try:
                results[bench, corner] = read_run(os.path.join(runs, bench, corner), bench, corner)
            except FigureError as error:
                results[bench, corner] = str(error)
    return results


# Tables of the page already written

def sections(text):
    """Lines of each bench's section of a crossings page, by bench."""
    lines = text.splitlines()
    found = {}
    heads = [k for k in range(len(lines) - 1)
             if lines[k] and NAME.match(lines[k]) and lines[k + 1] == "~" * len(lines[k])]
    for k, head in enumerate(heads):
        end = heads[k + 1] if k + 1 < len(heads) else len(lines)
        body = lines[head + 2:end]
        for stop, line in enumerate(body):
            if line and set(line) <= {"-"} and stop > 0 and body[stop - 1]:
                body = body[:stop - 1]
                break
        found[lines[head]] = body
    return found


def table_columns(lines):
    """Header and rows of the first simple table in lines, split at the border's columns."""
    borders = [k for k, line in enumerate(lines) if line and set(line) <= {"=", " "}]
    if len(borders) < 3:
        raise FigureError("no simple table")
    border = lines[borders[0]]
    starts = [k for k, char in enumerate(border) if char == "=" and (k == 0 or border[k - 1] == " ")]

    def cells(line):
        return [line[start:end].strip() for start, end in zip(starts, starts[1:] + [None])]

    rows = [cells(line) for line in lines[borders[1] + 1:borders[2]] if line.strip()]
    return cells(lines[borders[0] + 1]), rows


def saved_tables(text, corners):
    """Figures, failures and revision line of every bench on a crossings page."""
    saved = {}
    for bench, lines in sections(text).items():
        source = next((found.group(1) for found in map(SOURCE_LINE.match, lines) if found), None)
        reasons = {}
        for line in lines:
            corner, colon, reason = line.removeprefix("- ").partition(": ")
            if line.startswith("- ") and colon and corner in corners:
                reasons[corner] = reason
        try:
            header, rows = table_columns(lines)
        except FigureError:
            header, rows = [], []
        results = {}
        for corner in corners:
            if corner in reasons:
                results[corner] = reasons[corner]
            elif corner in header:
                column = header.index(corner)
                results[corner] = {row[0]: row[column].removesuffix(MISS) for row in rows
                                   if row[column] and not row[column].startswith("not printed")}
            else:
                results[corner] = f"no saved run, and {DOC} has no {corner} column"
        saved[bench] = {"results": results, "source": source}
    return saved


def carry_over(results, sources, saved, runs, benches, corners):
    """Take the tables of the page for the benches that have no saved runs."""
    carried = []
    for bench in benches:
        if os.path.isdir(os.path.join(runs, bench)) or bench not in saved:
            continue
        for corner in corners:
            results[bench, corner] = saved[bench]["results"][corner]
        sources[bench] = saved[bench]["source"]
        carried.append(bench)
    return carried


# Table

def misses(value, bounds):
    number = float(value)
    low = bounds.get("min", -math.inf)
    high = bounds.get("max", math.inf)
    return not (low <= number <= high)


def limit_text(bounds):
    if not bounds:
        return ""
    unit = f" {bounds['unit']}" if bounds.get("unit") else ""
    if "min" in bounds and "max" in bounds:
        if bounds["min"] == bounds["max"]:
            return f"must be {bounds['min']:g}"
        return f"{bounds['min']:g} to {bounds['max']:g}{unit}"
    if "min" in bounds:
        return f"at least {bounds['min']:g}{unit}"
    return f"at most {bounds['max']:g}{unit}"


def cell_text(result, name, bounds):
    if isinstance(result, str):
        return "failed"
    if name not in result:
        return "not printed **miss**" if bounds else "not printed"
    value = result[name]
    if bounds and misses(value, bounds):
        return f"{value}{MISS}"
    return value


def simple_table(header, rows):
    """A reST simple table; the first column is never empty."""
    widths = [max(len(row[i]) for row in [header] + rows) for i in range(len(header))]
    border = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [border, line(header), border] + [line(row) for row in rows] + [border, ""]


def bench_table(bench, corners, results, limits, source=None):
    """One bench's figures at each corner, the revision of its runs and the reasons of its failed runs."""
    names = []
    for corner in corners:
        result = results[bench, corner]
        if isinstance(result, dict):
            names += [name for name in result if name not in names]
    names += [name for name in limits if name not in names]

    lines = [bench, "~" * len(bench), ""]
    if source:
        lines += [f"Run at {source}.", ""]
    if names:
        rows = [[name, limit_text(limits.get(name, {}))]
                + [cell_text(results[bench, corner], name, limits.get(name, {})) for corner in corners]
                for name in names]
        lines += simple_table(["Figure", "Limit"] + corners, rows)
    failed = [(corner, results[bench, corner]) for corner in corners if isinstance(results[bench, corner], str)]
    if failed:
        lines += ["The bench failed to run at these crossings:", ""]
        lines += [f"- {corner}: {reason}" for corner, reason in failed]
        lines.append("")
    return lines


def miss_list(benches, corners, results, limits):
    found = []
    for bench in benches:
        bench_limits = limits.get(bench, {})
        for corner in corners:
            result = results[bench, corner]
            if isinstance(result, str):
                found.append(f"{bench} at {corner} failed to run")
                continue
            for name, bounds in bench_limits.items():
                if name not in result:
                    found.append(f"{bench}.{name} at {corner} was not printed")
                elif misses(result[name], bounds):
                    found.append(f"{bench}.{name} at {corner} is {result[name]} ({limit_text(bounds)})")
    return found


def corner_table(corners):
    rows = []
    for corner in corners:
        passives = ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        rows.append([corner["name"], corner["process"], str(corner["vdd"]), str(corner["params"]["vddl"]),
                     str(corner["temp"]), passives, CROSSING_ABOUT.get(corner["name"], "")])
    header = ["Crossing", "Process", "vdd (V)", "vddl (V)", "Temperature (C)", "res, cap, hbt", "Case"]
    return simple_table(header, rows)


def document(project, corners, benches, results, limits, sources=None):
    sources = sources or {}
    names = [corner["name"] for corner in corners]
    unit_benches = [bench for bench in benches if bench.startswith("unit_")]
    other_benches = [bench for bench in benches if not bench.startswith("unit_")]
    left_out = left_out_benches(project, benches)
    found = miss_list(benches, names, results, limits)
    if uses_layout(project):
        netlist = ("on the extracted ota_core, whose layout the configuration gives, and on the schematics"
                   " of the other blocks")
    else:
        netlist = "on the schematics, because the configuration gives no layout of ota_core yet"

    title = "Crossings of the specification's ranges"
    lines = [".. Generated by scripts/crossings.py (make crossings). Edit the script and rerun it,",
             "   not this file.", "", title, "=" * len(title), ""]
    lines += [
        "The sign-off corners pair the slow process with the low supplies and the fast process with",
        "the high supplies. The ranges also allow the four crossings below, at which every block",
        "bench and the sign-off benches were run once, without mismatch, by ``make crossings``",
        f"{netlist}.",
        "",
    ]
    lines += corner_table(corners)
    lines += [
        f"The runs use a scratch configuration ({SCRATCH}), which is the project's",
        "configuration with these corners in place of the locked ones and with no rows, so",
        "``signoff`` judges nothing here. Each figure is given as ``signoff sim`` printed it.",
        "The locked limits stand beside the figures of the rows that hold at every sign-off",
        "corner. The block benches have no rows, so their own pass flags are given with the",
        "value of a working block instead. A figure outside its limit is marked **miss**, and a",
        "bench that failed to run is marked failed, with the reason below its table. Each",
        "bench's table names the revision of the project that its runs simulated.",
        "",
    ]
    if left_out:
        listed = " and ".join([", ".join(left_out[:-1]), left_out[-1]] if len(left_out) > 1 else left_out)
        noun = "benches were" if len(left_out) > 1 else "bench was"
        lines += [f"The {listed} {noun} not run at the crossings, nor were the mismatch samples.", ""]
    else:
        lines += ["The mismatch samples were not run at the crossings.", ""]
    lines += [
        "You can rerun some benches with ``python3 scripts/crossings.py --bench NAME,NAME``, which",
        "rewrites this page from the saved runs in build/crossings/runs. A bench with no saved",
        "runs keeps the table that this page already gives it.",
        "",
    ]
    if found:
        lines += ["These figures miss their limit or were not obtained:", ""]
        lines += [f"- {item}" for item in found] + [""]
    else:
        lines += ["Every figure with a limit meets it at the four crossings, and every bench ran.", ""]

    for heading, group in (("Block benches", unit_benches), ("Sign-off benches", other_benches)):
        lines += [heading, "-" * len(heading), ""]
        for bench in group:
            lines += bench_table(bench, names, results, limits.get(bench, {}), sources.get(bench))
    return "\n".join(lines).rstrip() + "\n"


# Runs

def project_source(project):
    """Revision of the working copy, and the netlist of ota_core that the configuration simulates."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else None

    # Leave doc/ out of the check, because this script rewrites its page there and no bench reads it
    revision = git("rev-parse", "--short=7", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"):
        revision += " with local changes"
    ota_core = "extracted ota_core" if uses_layout(project) else "schematic of ota_core"
    return {"revision": revision, "ota_core": ota_core}


def run_one(bench, corner, out, source=None):
    """One signoff sim run in its own folder, with its output, exit code and source saved beside it."""
    folder = os.path.join(ROOT, out)
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", SCRATCH, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", out]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text, code = result.stdout + result.stderr, result.returncode
    except OSError as error:
        text, code = f"{bench} {corner}: {error}\n", 127
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sim.out"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "exit_code"), "w") as handle:
        handle.write(f"{code}\n")
    if source:
        with open(os.path.join(folder, "source.json"), "w") as handle:
            json.dump(source, handle)


def run_all(jobs, parallel, source=None):
    """Run the jobs, a few at a time, and print each as it ends."""
    pending = list(jobs)
    lock = threading.Lock()
    done = [0]

    def worker():
        while True:
            with lock:
                if not pending:
                    return
                bench, corner = pending.pop(0)
                print(f"crossings: start {bench} at {corner}", flush=True)
            out = os.path.join(RUNS, bench, corner)
            run_one(bench, corner, out, source)
            try:
                status = f"{len(read_run(os.path.join(ROOT, out), bench, corner))} figures"
            except FigureError as error:
                status = f"failed, {error}"
            with lock:
                done[0] += 1
                print(f"crossings: [{done[0]}/{len(jobs)}] {bench} at {corner}: {status}", flush=True)

    threads = [threading.Thread(target=worker) for _ in range(parallel)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table-only", action="store_true", help="rewrite the document from the saved runs")
    parser.add_argument("--bench", action="append",
                        help="run only these benches, with commas between them (repeatable)")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help=f"runs at a time (default {PARALLEL})")
    args = parser.parse_args()
    if args.parallel < 1:
        sys.exit("crossings: --parallel must be at least 1")

    project = load_toml(PROJECT)
    limits_files = [load_toml(path) for path in includes(project)]
    benches = bench_list(project)
    known = {bench["name"] for bench in project.get("bench", [])}
    names = [corner["name"] for corner in CROSSINGS]
    try:
        selected = selected_benches(args.bench, benches, known)
    except FigureError as error:
        sys.exit(f"crossings: {error}")

    # Write and validate the scratch configuration
    os.makedirs(os.path.join(ROOT, os.path.dirname(SCRATCH)), exist_ok=True)
    with open(os.path.join(ROOT, SCRATCH), "w") as handle:
        handle.write(to_toml(scratch_config(project, limits_files)))
    print(f"crossings: wrote {SCRATCH}", flush=True)
    validation = subprocess.run(["signoff", "validate", SCRATCH], cwd=ROOT, capture_output=True, text=True)
    if validation.returncode != 0:
        sys.exit(f"crossings: {SCRATCH} is not valid:\n{validation.stdout}{validation.stderr}")

    # Record the benches missing from the configuration
    for bench in benches:
        if bench not in known:
            for corner in names:
                out = os.path.join(ROOT, RUNS, bench, corner)
                os.makedirs(out, exist_ok=True)
                with open(os.path.join(out, "sim.out"), "w") as handle:
                    handle.write(f"{bench} {corner}: no bench of this name in {PROJECT}\n")
                with open(os.path.join(out, "exit_code"), "w") as handle:
                    handle.write("2\n")

    # Run the selected benches at every crossing
    if not args.table_only:
        jobs = [(bench, corner) for bench in selected for corner in names]
        print(f"crossings: {len(jobs)} runs, {args.parallel} at a time", flush=True)
        run_all(jobs, args.parallel, project_source(project))

    # Write the tables
    limits = flag_limits()
    for bench, bounds in crossing_limits(project, limits_files).items():
        limits.setdefault(bench, {}).update(bounds)
    runs = os.path.join(ROOT, RUNS)
    results = collect(runs, benches, names)
    sources = {bench: bench_source(runs, bench, names) for bench in benches}
    page = os.path.join(ROOT, DOC)
    if os.path.isfile(page):
        with open(page) as handle:
            saved = saved_tables(handle.read(), names)
        for bench in carry_over(results, sources, saved, runs, benches, names):
            print(f"crossings: {bench} has no saved runs, so its table stays as {DOC} gives it", flush=True)
    with open(page, "w") as handle:
        handle.write(document(project, CROSSINGS, benches, results, limits, sources))
    found = miss_list(benches, names, results, limits)
    print(f"crossings: wrote {DOC}, {len(found)} misses or failures", flush=True)
    for item in found:
        print(f"crossings: {item}", flush=True)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
