#!/usr/bin/env python3
"""Matching figures of ota_core: first-stage load centroids and paired-net capacitances."""

import argparse
import importlib
import math
import sys
import tempfile
from pathlib import Path

import gdstk

PAIRS = [("gate_p", "gate_n"), ("trimp", "trimn"), ("outp", "outn")]
LOADS = {"xm3": "trimp", "xm4": "trimn"}


def load_centroids(layout):
    """Draw the cell with empty PCells and take the centre of every load finger (gate cmc, drain on a trim node)."""
    sys.path.insert(0, str(layout))
    pcells = importlib.import_module("pcells")
    fingers = []
    original = pcells.Row.__init__

    # record every finger as drawn
    def recording(self, cell, devices, kind, w, fingers_, strips, x, y):
        original(self, cell, devices, kind, w, fingers_, strips, x, y)
        for n, (l, net, side) in enumerate(fingers_):
            if side != "dummy":
                centre = self.strip_x[n] + 0.19 + l / 2
                fingers.append((kind, w, l, net, {strips[n], strips[n + 1]}, centre, y + w / 2))

    pcells.Row.__init__ = recording
    pcells.Devices.make = lambda self, folder: {name: gdstk.Cell(name) for name in self.wanted}
    core = importlib.import_module("ota_core")
    with tempfile.TemporaryDirectory(prefix="core_matching_") as folder:
        core.build(Path(folder) / "ota_core.gds", Path(folder))

    centroids = {}
    for name, drain in LOADS.items():
        points = [(x, y) for kind, w, l, net, strips, x, y in fingers
                  if kind == "nmosHV" and net == "cmc" and drain in strips]
        centroids[name] = (len(points), sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    return centroids


def net_capacitances(netlist):
    """Total extracted capacitance on each net, every capacitor to any other net counted once."""
    totals = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"{netlist}: unparsed capacitor line: {line}")
        value = float(words[3].lower().replace("f", "e-15").replace("p", "e-12"))
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout", type=Path, default=Path("layout"), help="folder holding ota_core.py and pcells.py")
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/ota_core.spice"))
    args = parser.parse_args()

    # centroids from the drawing script
    print(f"drawing {args.layout / 'ota_core.py'} for the load centroids", flush=True)
    centroids = load_centroids(args.layout.resolve())
    for name, (count, x, y) in centroids.items():
        print(f"{name} ({LOADS[name]}): {count} fingers, centroid x = {x:.3f} um, y = {y:.3f} um")
    (_, x3, y3), (_, x4, y4) = centroids["xm3"], centroids["xm4"]
    print(f"centroid distance = {math.hypot(x3 - x4, y3 - y4):.3f} um")

    # paired nets of the extracted netlist
    print(f"reading {args.netlist}", flush=True)
    totals = net_capacitances(args.netlist)
    for first, second in PAIRS:
        if first not in totals or second not in totals:
            sys.exit(f"{args.netlist}: no capacitance on {first} or {second}")
        a, b = totals[first] * 1e15, totals[second] * 1e15
        print(f"{first} = {a:.2f} fF, {second} = {b:.2f} fF, imbalance = {abs(a - b) / ((a + b) / 2) * 100:.2f} %")


if __name__ == "__main__":
    main()
