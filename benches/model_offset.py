#!/usr/bin/env python3
"""Calibrated offset of mace-driver by the model, from seven operating points of the driver."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import ngspice, offset  # noqa: E402

POINTS_FILE = "offset_points.txt"

DECK = """\
.param ripple=0 code=0

* input at vocm through 50 ohm
rsp vcm_src inp 50
rsn vcm_src inn 50

* spare buffers for the logic's done, saturated and busy outputs
* The kit draws mismatch in netlist order. The fixture's thirteen buffers and these three stand
* ahead of the driver as the logic's sixteen do in the driver bench, so each sample gets the same draws.
xspare_done spare_done 0 vddl 0 sg13g2_buf_2
xspare_saturated spare_saturated 0 vddl 0 sg13g2_buf_2
xspare_busy spare_busy 0 vddl 0 sg13g2_buf_2

xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p comp vdd vddl 0 mace_driver

.control
set num_threads=1

* output offset at code 0 and at each single-bit code
{steps}
.endc
"""


def code_steps(codes, vddl, points):
    """Control lines that set each code on the logic sources and print the output offset.

    The sources are altered in place, because an alterparam needs a reset, which
    parses the whole netlist again and took most of a run's time.
    """
    lines = []
    for code in codes:
        for bit in range(offset.BITS):
            lines.append(f"alter vlogic{bit} dc = {vddl * ((code >> bit) & 1):g}")
        lines += ["op", f"let offset_code_{code} = v(outp)-v(outn)", f"print offset_code_{code} >> {points}"]
    return "\n".join(lines)


def simulate():
    """Run the seven operating points in one ngspice run and return the offsets by code."""
    header, netlist, folder = ngspice.environment()
    points = folder / POINTS_FILE
    points.unlink(missing_ok=True)
    try:
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError):
        raise ngspice.SimulationError("SIGNOFF_VDDL is not set to a number") from None
    steps = code_steps(offset.POINT_CODES, vddl, POINTS_FILE)
    deck = "\n".join([
        ngspice.deck_head("mace-driver offset at the trim DAC's single-bit codes", header, netlist),
        DECK.format(steps=steps),
    ])
    ngspice.run(deck, folder, "model_offset")
    return offset.read_points(points)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", help="read the offsets of an earlier run instead of simulating")
    args = parser.parse_args(argv)

    try:
        if args.points:
            offsets = offset.read_points(args.points)
        else:
            offsets = simulate()
    except ngspice.SimulationError as error:
        print(f"model_offset: {error}", file=sys.stderr)
        return 1

    transfer = offset.Transfer.from_points(offsets)
    result = offset.calibrate(transfer)
    step_mv = offset.input_mv(transfer.weights[0])
    print(f"code = {result.code}")
    print(f"saturated = {int(result.saturated)}")
    print(f"step_mv = {step_mv:.6f}")
    print(f"untrimmed_mv = {result.untrimmed_mv:.6f}")
    print(f"offset_mv = {result.offset_mv:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
