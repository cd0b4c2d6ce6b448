#!/usr/bin/env python3
"""Plots of the Volterra model: HD2 and HD3 against frequency, and the shares of HD3."""

import argparse
import csv
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/mace_driver.toml"
OUT = "build/model_plots"
CORNER = "typical"
POINTS = ROOT / "doc" / "plots" / "thd_points.csv"
SHOWN = 6


class PlotError(Exception):
    pass


def read_csv(path, comment="#"):
    """Rows of a CSV file as dictionaries, comment lines skipped."""
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith(comment)))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def column(rows, name, path):
    try:
        return [float(row[name]) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: column {name} is missing or not a number") from None


def plot_frequency(folder, path):
    sweep = read_csv(folder / "model_sweep.csv")
    points = read_csv(POINTS)
    frequency = [f / 1e6 for f in column(sweep, "frequency_hz", "model_sweep.csv")]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.semilogx(frequency, column(sweep, "hd2_dbc", "model_sweep.csv"), color="tab:blue", label="HD2, model")
    axis.semilogx(frequency, column(sweep, "hd3_dbc", "model_sweep.csv"), color="tab:red", label="HD3, model")
    measured = [f / 1e6 for f in column(points, "frequency_hz", POINTS)]
    axis.semilogx(measured, column(points, "hd2_dbc", POINTS), "o", color="tab:blue", mfc="none",
                  label="HD2, transistors")
    axis.semilogx(measured, column(points, "hd3_dbc", POINTS), "s", color="tab:red", mfc="none",
                  label="HD3, transistors")
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Harmonic (dBc)")
    axis.set_ylim(-170, -20)
    axis.set_title("1.6 Vpp differential, typical, extracted ota_core", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_shares(folder, path):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.8), dpi=100)
    for axis, label, title in zip(axes, ("200kHz", "2MHz"), ("200 kHz", "2 MHz")):
        name = f"shares_term_{label}.csv"
        rows = read_csv(folder / name)[:SHOWN]
        fractions = column(rows, "fraction", name)
        sources = [row["source"].replace("xcore.", "").replace(" mixed", ", mixed") for row in rows]
        axis.barh(range(len(rows)), fractions, color="tab:red")
        axis.set_yticks(range(len(rows)), sources, fontsize=7)
        axis.invert_yaxis()
        axis.set_xlabel("Part of the HD3 phasor's magnitude", fontsize=8)
        axis.set_title(f"HD3 at {title}", fontsize=10)
        axis.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--replot", action="store_true", help="plot the last run again")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    folder = out / "spec" / "model" / CORNER
    try:
        if not args.replot:
            print(f"model plots: signoff sim {args.config} model --corner {CORNER}", flush=True)
            done = subprocess.run(["signoff", "sim", args.config, "model", "--corner", CORNER,
                                   "--out", str(out)], cwd=ROOT)
            if done.returncode != 0:
                raise PlotError("signoff sim failed")
        plot_frequency(folder, ROOT / "doc" / "plots" / "model_harmonics.png")
        plot_shares(folder, ROOT / "doc" / "plots" / "model_hd3_shares.png")
    except PlotError as error:
        print(f"model plots: {error}", file=sys.stderr)
        return 1
    print("model plots: doc/plots/model_harmonics.png and doc/plots/model_hd3_shares.png", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
