#!/usr/bin/env python3
"""Calibrated and tracked offset of mace-driver by the model, from operating points at the trim DAC's single-bit codes."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import ngspice, offset  # noqa: E402

POINTS_FILE = "offset_points.txt"

DECK = """\
.param ripple=0 code=0 gain=2

* input at vocm through 50 ohm
rsp vcm_src inp 50
rsn vcm_src inn 50

* spare buffers for the logic's done, saturated and busy outputs
* The kit draws mismatch in netlist order. The fixture's fifteen buffers and these three stand
* ahead of the driver as the logic's eighteen do in the driver bench, so each sample gets the same draws.
xspare_done spare_done 0 vddl 0 sg13g2_buf_2
xspare_saturated spare_saturated 0 vddl 0 sg13g2_buf_2
xspare_busy spare_busy 0 vddl 0 sg13g2_buf_2

xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0 mace_driver

.control
set num_threads=1

* output offset at code 0 and at each single-bit code
{steps}
.endc
"""


def set_code(code, vddl):
    """Control lines that put a code on the logic sources.

    The sources are altered in place, because an alterparam needs a reset, which
    parses the whole netlist again and took most of a run's time.
    """
    return [f"alter vlogic{bit} dc = {vddl * ((code >> bit) & 1):g}" for bit in range(offset.BITS)]


def print_point(name, code, value, points):
    return [f"let {name}_code_{code} = {value}", f"print {name}_code_{code} >> {points}"]


def code_steps(codes, vddl, points):
    """Control lines that print the output offset at each code, at the corner's temperature."""
    lines = []
    for code in codes:
        lines += set_code(code, vddl) + ["op"] + print_point(offset.AT_CORNER, code, "v(outp)-v(outn)", points)
    return "\n".join(lines)


def paired_steps(codes, vddl, points, temperature):
    """Control lines that print the output offset at each code, at the corner's temperature and at 27 C."""
    # A sweep from the corner to 27 C starts its 27 C point from the corner's solution.
    # An op at 27 C would start again from nothing, through gmin stepping, and cost as
    # much as the corner's own point.
    sweep = f"dc temp {temperature:g} {offset.SEARCH_TEMP:g} {offset.SEARCH_TEMP - temperature:g}"
    lines = []
    for code in codes:
        lines += set_code(code, vddl) + [sweep, "let swept = v(outp)-v(outn)"]
        lines += print_point(offset.AT_CORNER, code, "swept[0]", points)
        lines += print_point(offset.AT_27C, code, "swept[1]", points)
    return "\n".join(lines)


def corner_temperature(given=None):
    if given is not None:
        return given
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise ngspice.SimulationError("SIGNOFF_TEMP is not set to a number; give --temp with --points") from None


def point_names(temperature):
    """The sets of points that a run at this temperature holds."""
    if temperature != offset.SEARCH_TEMP:
        return (offset.AT_CORNER, offset.AT_27C)
    return (offset.AT_CORNER,)


def simulate():
    """Run the operating points in one ngspice run and return the offsets by name and code."""
    header, netlist, folder = ngspice.environment()
    points = folder / POINTS_FILE
    points.unlink(missing_ok=True)
    try:
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError):
        raise ngspice.SimulationError("SIGNOFF_VDDL is not set to a number") from None
    temperature = corner_temperature()
    names = point_names(temperature)

    # add the 27 C points at a corner away from 27 C
    if offset.AT_27C in names:
        steps = paired_steps(offset.POINT_CODES, vddl, POINTS_FILE, temperature)
    else:
        steps = code_steps(offset.POINT_CODES, vddl, POINTS_FILE)
    deck = "\n".join([
        ngspice.deck_head("mace-driver offset at the trim DAC's single-bit codes", header, netlist),
        DECK.format(steps=steps),
    ])
    ngspice.run(deck, folder, "model_offset")
    return offset.read_points(points, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", help="read the offsets of an earlier run instead of simulating")
    parser.add_argument("--temp", type=float, help="the corner's temperature in C, with --points")
    args = parser.parse_args(argv)

    try:
        if args.points:
            offsets = offset.read_points(args.points, point_names(corner_temperature(args.temp)))
        else:
            offsets = simulate()
    except ngspice.SimulationError as error:
        print(f"model_offset: {error}", file=sys.stderr)
        return 1

    # power-up search at the corner
    transfer = offset.Transfer.from_points(offsets[offset.AT_CORNER])
    result = offset.calibrate(transfer)
    step_mv = offset.input_mv(transfer.weights[0])
    print(f"code = {result.code}")
    print(f"saturated = {int(result.saturated)}")
    print(f"step_mv = {step_mv:.6f}")
    print(f"untrimmed_mv = {result.untrimmed_mv:.6f}")
    print(f"offset_mv = {result.offset_mv:.6f}")

    # tracking windows across the major carry
    print(f"carry_changes = {offset.carry_changes(transfer)}")

    # tracking at the corner from the 27 C code
    if offset.AT_27C in offsets:
        code_27c = offset.search(offset.Transfer.from_points(offsets[offset.AT_27C]))
        tracking = offset.settle(transfer, code_27c)

        # A code that never settles has no tracked offset, so its rows are left unmeasured
        # while the power-up figures above still count.
        if not tracking.settled:
            print(f"model_offset: tracking from code {code_27c} still moves after {tracking.windows} windows, "
                  "so no tracked offset is printed", file=sys.stderr)
            return 0
        print(f"model_offset: tracked from code {code_27c} to {tracking.code} in {tracking.windows} windows")
        print(f"code_27c = {code_27c}")
        print(f"tracked_code = {tracking.code}")
        print(f"untracked_offset_mv = {offset.input_mv(transfer.output(code_27c)):.6f}")
        print(f"tracked_offset_mv = {offset.input_mv(transfer.output(tracking.code)):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
