#!/usr/bin/env python3
"""gm/ID tables of the sg13_hv devices."""

import argparse
import math
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LENGTHS = ["0.45u", "0.6u", "1u", "2u", "4u"]
GM_ID_POINTS = [5, 8, 10, 12, 15, 18, 20]
WIDTH_UM = 10.0


def run_sweep(out_dir, corner):
    """Run benches/gmid.sp at one corner in out_dir."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(models):
        sys.exit(f"gmid: no ihp-sg13g2 models under {pdk_root}")
    os.makedirs(out_dir, exist_ok=True)
    shutil.copy(os.path.join(models, ".spiceinit"), os.path.join(out_dir, ".spiceinit"))
    deck = open(os.path.join(ROOT, "benches", "gmid.sp")).read()
    deck = deck.replace("mos_tt", f"mos_{corner}")
    with open(os.path.join(out_dir, "gmid.sp"), "w") as handle:
        handle.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
    result = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=out_dir, env=env,
                            capture_output=True, text=True, timeout=600)
    with open(os.path.join(out_dir, "gmid.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        sys.exit(f"gmid: ngspice failed, see {out_dir}/gmid.log")


def read_curve(path):
    """Return vgs, id, gm, gds, cgg of one wrdata file, with magnitudes."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8 or len(data) < 20:
        raise ValueError(f"{path}: expected 8 columns of wrdata output")
    vgs = np.abs(data[:, 0])
    drain = np.abs(data[:, 1])
    return vgs, drain, np.abs(data[:, 3]), np.abs(data[:, 5]), np.abs(data[:, 7])


def table_rows(curve, device, length):
    """Interpolate a curve at the gm/ID design points."""
    vgs, drain, gm, gds, cgg = curve
    gm_id = gm / drain
    rows = []
    # walk from weak to strong inversion, where gm/ID falls monotonically
    peak = int(np.argmax(gm_id))
    order = np.arange(len(gm_id) - 1, peak - 1, -1)
    for target in GM_ID_POINTS:
        x = gm_id[order]
        if not (x.min() <= target <= x.max()):
            continue
        pick = lambda y: float(np.interp(target, x, y[order]))
        current_density = pick(drain) / WIDTH_UM
        rows.append({
            "device": device, "l_um": float(length.rstrip("u")), "gm_id": target,
            "vgs": pick(vgs), "id_per_um": current_density,
            "gm_gds": pick(gm / gds), "ft_mhz": pick(gm / (2 * math.pi * cgg)) / 1e6,
        })
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gmid"))
    parser.add_argument("--plot", help="PNG of gm/ID against current density")
    args = parser.parse_args()

    print(f"gmid: sweeping at {args.corner}")
    run_sweep(args.out, args.corner)

    curves = {}
    rows = []
    for device in ("nmos", "pmos"):
        for length in LENGTHS:
            curve = read_curve(os.path.join(args.out, f"{device}_{length}"))
            curves[(device, length)] = curve
            rows.extend(table_rows(curve, device, length))

    # write the table
    table = os.path.join(args.out, f"gmid_{args.corner}.csv")
    with open(table, "w") as handle:
        handle.write("device,l_um,gm_id,vgs,id_per_um,gm_gds,ft_mhz\n")
        for row in rows:
            handle.write("{device},{l_um:g},{gm_id:g},{vgs:.3f},{id_per_um:.4g},"
                         "{gm_gds:.1f},{ft_mhz:.1f}\n".format(**row))
    print(f"gmid: wrote {table}")
    for row in rows:
        if row["gm_id"] in (10, 15):
            print("{device} L={l_um:g}u gm/ID={gm_id:g}: VGS={vgs:.3f} V, ID/W={id_per_um:.3g} A/um, "
                  "gm/gds={gm_gds:.0f}, fT={ft_mhz:.0f} MHz".format(**row))

    # plot the curves
    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
        for axis, device in zip(axes, ("nmos", "pmos")):
            for length in LENGTHS:
                vgs, drain, gm, gds, cgg = curves[(device, length)]
                keep = drain / WIDTH_UM > 1e-9
                axis.semilogx(drain[keep] / WIDTH_UM, (gm / drain)[keep], label=f"L = {length}m")
            axis.set_title(f"sg13_hv_{device}, {args.corner}, |VDS| = 1 V")
            axis.set_xlabel("ID/W (A/um)")
            axis.set_ylabel("gm/ID (1/V)")
            axis.set_ylim(0, 30)
            axis.grid(True, which="both", alpha=0.3)
            axis.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(args.plot, dpi=80)
        print(f"gmid: wrote {args.plot}")


if __name__ == "__main__":
    main()
