#!/usr/bin/env python3
"""Offset and common-mode budgets of mace-driver by source of mismatch."""

import argparse
import csv
import fcntl
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from mismatch_budget import GROUPS  # noqa: E402

PROJECT = "signoff/mace_driver.toml"
BENCH = "mismatch_budget"
SCRATCH = pathlib.Path("build/offset_budget")
CELLS = '["ota_core", "bias", "trim_dac", "comparator", "level_up", "level_down", "cal_switches"]'
QUANTITIES = {"offset": "Untrimmed offset at the driver input, code 32",
              "cm": "Output common mode against vocm, code 32"}
WHERE = re.compile(r"^(\w+) sample (\d+)$")
PCELL_LOCK = pathlib.Path(tempfile.gettempdir()) / "sg13g2_pcells.lock"

# CMFB devices that scale together, so that the diode current and the loads' mirror ratio change in step
CMFB_SCALED = ("xmt", "xmtc", "xm1", "xm2", "xm3", "xm4")
CMFB_DIODES = ("xm3", "xm4")

# Standard runs of make offset-budget: name, corner, seed
STANDARD_RUNS = (("typical", "typical", None), ("slow", "slow", None))


class BudgetError(RuntimeError):
    """A configuration, run or value file that the budget cannot use."""


def figure_names(totals=False):
    names = []
    for quantity in QUANTITIES:
        names += [f"{quantity}_total_mv", f"{quantity}_nominal_mv"]
        if not totals:
            names += [f"{quantity}_{group}_mv" for group, _ in GROUPS]
    return names


# Scratch configuration and cells

def cell_block(text, cell):
    """The span of the [[cell]] entry of cell in a configuration's text."""
    found = [match for match in re.finditer(r'^\[\[cell\]\]\s*\nname = "(\w+)"\s*\n(?:[a-z_]+ = [^\n]*\n)*', text,
                                            re.MULTILINE) if match.group(1) == cell]
    if len(found) != 1:
        raise BudgetError(f"{PROJECT} has no single [[cell]] entry for {cell}")
    return found[0].span()


def scratch_config(project_text, samples, layouts=None, schematics=None, totals=False):
    """The project's configuration with the budget bench, a reported row for each figure and cells swapped.

    layouts maps a cell to the GDS that replaces its layout, and schematics maps a cell to the
    schematic that is simulated in place of its layout. A swapped cell loses its own simulation
    netlist (the extracted key), which belongs to the layout that it replaces.
    """
    text = project_text
    swaps = [(cell, f'layout = "{path}"') for cell, path in (layouts or {}).items()]
    swaps += [(cell, f'schematic = "{path}"') for cell, path in (schematics or {}).items()]
    for cell, replacement in swaps:
        start, end = cell_block(text, cell)
        block, count = re.subn(r'^layout = "[^"\n]*"', replacement, text[start:end], flags=re.MULTILINE)
        if count != 1:
            raise BudgetError(f"the [[cell]] entry of {cell} has no layout to replace")
        block = re.sub(r'^extracted = "[^"\n]*"\n', "", block, flags=re.MULTILINE)
        text = text[:start] + block + text[end:]

    names = figure_names(totals)
    command = f"python3 benches/{BENCH}.py" + (" --totals" if totals else "")
    lines = [text.rstrip(), "", "# Budget by source of mismatch", "[[bench]]", f'name = "{BENCH}"',
             f'command = "{command}"', f"cell = {CELLS}",
             "as_printed = [" + ", ".join(f'"{name}"' for name in names) + "]"]
    for name in names:
        lines += ["", "[[spec]]", f'name = "budget_{name}"', f'figure = "{BENCH}.{name}"', "stretch = true",
                  'unit = "mV"', f"samples = {samples}", f'about = "Budget figure {name} (reported)"']
    return "\n".join(lines) + "\n"


def scaled_cmfb(text, scale, diode_width=None):
    """The CMFB schematic with the m of its tail, error pair and both diodes multiplied by scale.

    diode_width, in um, replaces the finger width of both diodes, which trims the loads' mirror ratio.
    """
    lines = []
    seen = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in CMFB_SCALED:
            code, _, comment = line.partition(";")
            code, count = re.subn(r"\bm=(\d+)\b", lambda found: f"m={int(found.group(1)) * scale}", code)
            if count != 1:
                raise BudgetError(f"{words[0]} of the CMFB has no single m to scale")
            if diode_width is not None and words[0] in CMFB_DIODES:
                code, count = re.subn(r"\bw=\S+", f"w={diode_width:g}u", code)
                if count != 1:
                    raise BudgetError(f"{words[0]} of the CMFB has no single w to replace")
            line = code + (";" + comment if comment else "")
            seen.add(words[0])
        lines.append(line)
    missing = set(CMFB_SCALED) - seen
    if missing:
        raise BudgetError(f"the CMFB schematic has no {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def core_schematic(scale, folder, diode_width=None):
    """A copy of the ota_core schematic with the CMFB scaled; the path of its top file."""
    name = f"ota_core_cmfb_x{scale}" + (f"_diode_{diode_width:g}u" if diode_width is not None else "")
    target = pathlib.Path(folder) / name
    target.mkdir(parents=True, exist_ok=True)
    for file in ("ota_core.spice", "ota.spice"):
        (target / file).write_text((ROOT / "spice" / file).read_text())
    (target / "cmfb.spice").write_text(scaled_cmfb((ROOT / "spice" / "cmfb.spice").read_text(), scale, diode_width))
    return target / "ota_core.spice"


def old_layout(revision, cell, folder):
    """Build the layout of cell from the layout scripts of an earlier revision; the GDS path."""
    source = pathlib.Path(folder) / f"layout_{revision}"
    gds = pathlib.Path(folder) / f"{cell}_{revision}.gds"
    source.mkdir(parents=True, exist_ok=True)
    print(f"offset_budget: layout scripts of {revision} into {source}", flush=True)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", revision, "layout"], capture_output=True)
    if archive.returncode != 0:
        raise BudgetError(f"git archive {revision} layout failed: {archive.stderr.decode().strip()}")
    subprocess.run(["tar", "-x", "-C", str(source)], input=archive.stdout, check=True)

    # An older pcells.py takes no lock, so hold the one that the current scripts take while KLayout runs.
    with open(PCELL_LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run([sys.executable, str(source / "layout" / f"{cell}.py"), "--out", str(gds.resolve())],
                                cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip(), flush=True)
    if result.returncode != 0 or not gds.is_file():
        raise BudgetError(f"the {cell} layout of {revision} failed: {result.stderr.strip()[-400:]}")
    return gds


def run(name, corner, samples, seed, jobs, runs, layouts, schematics, totals):
    """Run the budget bench through signoff sim in its own folder; the path of its values.csv."""
    SCRATCH.mkdir(parents=True, exist_ok=True)
    config = SCRATCH / f"{name}.toml"
    config.write_text(scratch_config((ROOT / PROJECT).read_text(), samples, layouts, schematics, totals))
    out = pathlib.Path(runs) / name
    command = ["signoff", "sim", str(config), BENCH, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    if seed is not None:
        command += ["--seed", str(seed)]
    print("offset_budget: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise BudgetError(f"signoff sim for {name} exited with {result.returncode}")
    return out / "spec" / "values.csv"


# Values and budget

def read_values(path, totals=False):
    """Budget figures by name and sample number from a values.csv of signoff sim, and the corner."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} does not exist")
    wanted = set(figure_names(totals))
    values = {}
    corners = set()
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BudgetError(f"{path} has no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            row = record["row"] or ""
            if not row.startswith("budget_"):
                continue
            name = row[len("budget_"):]
            if name not in wanted:
                raise BudgetError(f"{path}:{number}: unknown budget row {row}")
            found = WHERE.match(record["where"] or "")
            if not found:
                raise BudgetError(f"{path}:{number}: '{record['where']}' names no sample")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise BudgetError(f"{path}:{number}: '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise BudgetError(f"{path}:{number}: {row} is {value}")
            corners.add(found.group(1))
            sample = int(found.group(2))
            by_sample = values.setdefault(name, {})
            if sample in by_sample:
                raise BudgetError(f"{path}:{number}: {row} given twice for sample {sample}")
            by_sample[sample] = value
    missing = sorted(wanted - set(values))
    if missing:
        raise BudgetError(f"{path}: no values of {', '.join(missing[:3])}" + (" and more" if len(missing) > 3 else ""))
    samples = set(values["offset_total_mv"])
    uneven = [name for name in values if set(values[name]) != samples]
    if uneven:
        raise BudgetError(f"{path}: {uneven[0]} covers other samples than offset_total_mv")
    if len(corners) != 1:
        raise BudgetError(f"{path}: values from {len(corners)} corners, expected one")
    return values, corners.pop()


def rms(numbers):
    return math.sqrt(sum(number * number for number in numbers) / len(numbers))


def totals(values, quantity):
    """Nominal, the mismatch part's rms, and the worst sample by magnitude with its total."""
    samples = sorted(values[f"{quantity}_total_mv"])
    total = [values[f"{quantity}_total_mv"][sample] for sample in samples]
    nominal = [values[f"{quantity}_nominal_mv"][sample] for sample in samples]
    worst = max(range(len(samples)), key=lambda index: abs(total[index]))
    return {
        "samples": samples,
        "total": total,
        "mismatch": [t - n for t, n in zip(total, nominal)],
        "nominal": sum(nominal) / len(nominal),
        "total_rms": rms(total),
        "mismatch_rms": rms([t - n for t, n in zip(total, nominal)]),
        "worst_sample": samples[worst],
        "worst_total": total[worst],
    }


def budget(values, quantity):
    """Each group's rms over the samples and its share of the mismatch part's mean square."""
    result = totals(values, quantity)
    samples = result["samples"]
    total_square = result["mismatch_rms"] ** 2
    if total_square == 0:
        raise BudgetError(f"the {quantity} figures show no mismatch at all")
    rows = []
    for group, label in GROUPS:
        part = [values[f"{quantity}_{group}_mv"][sample] for sample in samples]
        rows.append({"group": group, "label": label, "rms": rms(part), "share": rms(part) ** 2 / total_square,
                     "worst": max(part, key=abs)})
    residual = [result["mismatch"][index] - sum(values[f"{quantity}_{group}_mv"][sample] for group, _ in GROUPS)
                for index, sample in enumerate(samples)]
    result.update({
        "rows": rows,
        "sum_rms": math.sqrt(sum(row["rms"] ** 2 for row in rows)),
        "sum_share": sum(row["share"] for row in rows),
        "largest_residual": max(residual, key=abs),
    })
    return result


def layout_table(header, body):
    widths = [max(len(line[k]) for line in body + [header]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    return "\n".join(lines + [rule]) + "\n"


def caption(result, quantity, corner, unit):
    return (f"{QUANTITIES[quantity]}, {len(result['samples'])} samples at {corner}: "
            f"nominal {result['nominal']:.3f} {unit}, rms of the mismatch part {result['mismatch_rms']:.3f} {unit}, "
            f"rms with the nominal {result['total_rms']:.3f} {unit}, "
            f"worst sample {result['worst_sample']} at {result['worst_total']:.3f} {unit}")


def rst_table(result, quantity, corner, unit="mV", least_share=0.0):
    """An rst table of one budget, the groups below least_share folded into one row."""
    body = []
    folded = []
    for row in result["rows"]:
        if row["share"] < least_share:
            folded.append(row)
            continue
        body.append((row["label"], f"{row['rms']:.3f}", f"{100 * row['share']:.1f} %"))
    if folded:
        square = sum(row["rms"] ** 2 for row in folded)
        body.append((f"Other groups, each below {100 * least_share:.0f} %", f"{math.sqrt(square):.3f}",
                     f"{100 * sum(row['share'] for row in folded):.1f} %"))
    body.append(("Sum of the groups", f"{result['sum_rms']:.3f}", f"{100 * result['sum_share']:.1f} %"))
    body.append(("Total, mismatch part", f"{result['mismatch_rms']:.3f}", "100 %"))
    text = caption(result, quantity, corner, unit)
    text += f", largest residual of the sum {result['largest_residual']:.4f} {unit}"
    return text + "\n\n" + layout_table(("Source", f"rms, {unit}", "Share"), body)


def report(values_path, least_share=0.0, totals_only=False):
    values, corner = read_values(values_path, totals_only)
    text = []
    for quantity in QUANTITIES:
        if totals_only:
            text.append(caption(totals(values, quantity), quantity, corner, "mV") + "\n")
        else:
            text.append(rst_table(budget(values, quantity), quantity, corner, least_share=least_share))
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="run the budget bench and print its tables")
    run_parser.add_argument("--name", help="run name, also its folder under --runs")
    run_parser.add_argument("--corner", default="typical", help="corners, with commas between them")
    run_parser.add_argument("--samples", type=int, default=20)
    run_parser.add_argument("--seed", type=int)
    run_parser.add_argument("-j", "--jobs", type=int, default=2)
    run_parser.add_argument("--runs", default=str(SCRATCH / "runs"))
    run_parser.add_argument("--old-layout", action="append", default=[], metavar="CELL=REVISION",
                            help="simulate the layout that the scripts of REVISION draw for CELL")
    run_parser.add_argument("--core-schematic", action="store_true", help="simulate the ota_core schematic")
    run_parser.add_argument("--cmfb-scale", type=int, metavar="K",
                            help="simulate a copy of the ota_core schematic with the CMFB devices K times wider")
    run_parser.add_argument("--cmfb-diode-width", type=float, metavar="UM",
                            help="with --cmfb-scale, the finger width of both CMFB diodes in um")
    run_parser.add_argument("--standard", action="store_true", help="the runs of make offset-budget")
    table_parser = commands.add_parser("table", help="print the tables of an earlier run")
    table_parser.add_argument("values", help="spec/values.csv of a budget run")
    for sub in (run_parser, table_parser):
        sub.add_argument("--totals", action="store_true", help="the totals alone, without the groups")
        sub.add_argument("--fold", type=float, default=0.0, help="fold groups below this share into one row")
    args = parser.parse_args(argv)

    # Work from the project's root, where signoff and the scratch paths expect to start.
    if args.command == "run":
        args.runs = str(pathlib.Path(args.runs).resolve())
    else:
        args.values = str(pathlib.Path(args.values).resolve())
    os.chdir(ROOT)

    try:
        if args.command == "table":
            print(report(args.values, args.fold, args.totals))
            return 0
        layouts = {}
        for entry in args.old_layout:
            cell, _, revision = entry.partition("=")
            if not cell or not revision:
                raise BudgetError(f"--old-layout takes CELL=REVISION, not '{entry}'")
            layouts[cell] = old_layout(revision, cell, SCRATCH)
        schematics = {}
        if args.cmfb_scale is not None:
            if args.cmfb_scale < 1:
                raise BudgetError("--cmfb-scale takes a whole number of 1 or more")
            schematics["ota_core"] = core_schematic(args.cmfb_scale, SCRATCH, args.cmfb_diode_width)
        elif args.cmfb_diode_width is not None:
            raise BudgetError("--cmfb-diode-width needs --cmfb-scale")
        elif args.core_schematic:
            schematics["ota_core"] = "spice/ota_core.spice"
        if args.standard:
            runs = STANDARD_RUNS
        else:
            corners = args.corner.split(",")
            base = args.name or "budget"
            runs = tuple((base if len(corners) == 1 else f"{base}_{corner}", corner, args.seed) for corner in corners)
        for name, corner, seed in runs:
            values = run(name, corner, args.samples, seed, args.jobs, args.runs, layouts, schematics, args.totals)
            print(report(values, args.fold, args.totals), flush=True)
    except BudgetError as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
