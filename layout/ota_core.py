# ota_core layout

import argparse
import math
import tempfile
from pathlib import Path

import gdstk

from pcells import (CUT, METAL, STRIP_GAP, STRIP_HALF, Devices, Row, box, enclose, label, render, stack, via1, wire,
                    write)


def span(fingers):
    return sum(l + STRIP_GAP for l, _, _ in fingers)


def flipped(fingers, strips):
    return list(reversed(fingers)), list(reversed(strips))


def pair_units(pattern, devices, source, l):
    """Two-finger units of a matched pair that share source strips, a dummy at each end."""
    fingers, strips = [(l, source, "dummy")], [source, source]
    for key in pattern:
        gate, drain, side = devices[key]
        fingers += [(l, gate, side)] * 2
        strips += [drain, source]
    fingers.append((l, source, "dummy"))
    strips.append(source)
    return fingers, strips


def cascode_units(count, supply, middle, out, lower, upper):
    """Units of a PMOS source and its cascode in one diffusion: supply, lower, middle, upper, out, upper, middle, lower."""
    fingers, strips = [], [supply]
    for _ in range(count):
        fingers += [(lower[0], lower[1], "top"), (upper[0], upper[1], "bottom"),
                    (upper[0], upper[1], "bottom"), (lower[0], lower[1], "top")]
        strips += [middle, out, middle, supply]
    return fingers, strips


# Floorplan, in um from the axis of symmetry (x) and the bottom of the upper input row (y)
PAIR_W, PAIR_L = 30.0, 0.5
TAIL_W = 40.0
LOAD_W, DIODE_W, LOAD_L = 4.25, 4.0, 1.0
STAGE_W, STAGE_L = 25.0, 0.5
SOURCE_W = 54.0
CMFB_PAIR_W, CMFB_TAIL_W, CMFB_LOAD_W = 10.0, 12.0, 4.0
MILLER = 60.0
# Four stripes of 93.2 um and three bends of 2 w + ps make the centre line 380 um, the schematic's l.
SENSE = {"w": "1u", "l": "93.2u", "b": "3", "ps": "0.4u"}
NULLING = {"w": "2u", "l": "6u", "b": "0"}
SENSE_CAP, SENSE_CAP_X = 8.0, 36.6

TRIM_X, GATE_X = 9.4, 10.6          # first-stage and input trunks, each side
VBP_X, VBPC_X = 33.3, 34.2          # bias trunks, each side
OUT_X = 53.5                        # output trunk, each side
CAP_EDGE = 35.0                     # inner edge of each Miller capacitor's bottom plate
SIDES = {-1: {"gate": "gate_p", "trim": "trimp", "out": "outp", "source": "outp_c"},
         1: {"gate": "gate_n", "trim": "trimn", "out": "outn", "source": "outn_c"}}


def draw_core(cell, devices):
    """Input pair, tail, equalising switches and first-stage loads, on the axis. Returns the places that later steps use."""
    marks = {}

    # input pair in two rows
    rows = []
    for y, pattern, sides in ((0.0, "ABBAAB", ("top", "bottom")), (-PAIR_W - 2.0, "BAABBA", ("bottom", "top"))):
        halves = {"A": ("gate_p", "trimp", sides[0]), "B": ("gate_n", "trimn", sides[1])}
        fingers, strips = pair_units(pattern, halves, "tail", PAIR_L)
        rows.append(Row(cell, devices, "pmosHV", PAIR_W, fingers, strips, -span(fingers) / 2, y))
    pair_ring = enclose(cell, rows, "n")
    for row in rows:
        row.bus("trimp", 5.0, left=-TRIM_X)
        row.tied("tail", 15.0, pair_ring)
        row.bus("trimn", 25.0, right=TRIM_X)
        stack(cell, -TRIM_X, row.y0 + 5.0, 2, 3, 0.6, 0.6)
        stack(cell, TRIM_X, row.y0 + 25.0, 2, 3, 0.6, 0.6)
        for sign, net in ((-1, "gate_p"), (1, "gate_n")):
            side = next(side for (gate, side) in row.gates if gate == net)
            y = row.gate_exit(net, side, sign * GATE_X)
            stack(cell, sign * GATE_X, y, 2, 3, 0.6, 0.6)
    marks["pair_top"], marks["pair_bottom"] = pair_ring[3], pair_ring[1]
    marks["gate_top"] = rows[0].gate_y("top")

    # tail array above the pair
    y = pair_ring[3] + 0.5 + 1.8 + 0.5 + 2.1
    fingers, strips = cascode_units(3, "vdd", "tail_c", "tail", (1.0, "vbp"), (0.5, "vbpc"))
    tail = Row(cell, devices, "pmosHV", TAIL_W, fingers, strips, -span(fingers) / 2, y)
    tail_ring = enclose(cell, [tail], "n")
    tail.tied("vdd", 4.0, tail_ring)
    tail.bus("tail_c", 16.0)
    tail_y = tail.bus("tail", 28.0)
    stack(cell, 0.0, tail_y, 2, 3, 0.6, 0.6)
    stack(cell, 0.0, pair_ring[3] - 0.3, 1, 3, 0.6, 0.6)
    wire(cell, 3, 0.0, tail_y, 0.0, pair_ring[3] - 0.3, 0.8)
    for sign in (-1, 1):
        for net, side, x in (("vbp", "top", VBP_X), ("vbpc", "bottom", VBPC_X)):
            y = tail.gate_exit(net, side, sign * x)
            stack(cell, sign * x, y, 2, 3, 0.6, 0.6)
    marks["vbp_top"], marks["vbpc_top"] = tail.gate_y("top"), tail.gate_y("bottom")
    marks["drops"] = [("vdd", 0.0, tail_ring[3] - 0.3, 1)]

    # equalising switches above the tail
    y = tail_ring[3] + 0.5 + 1.8 + 2.1
    for sign, kind, l, gate in ((-1, "nmosHV", 0.45, "eq"), (1, "pmosHV", 0.4, "eqb")):
        fingers = [(l, gate, "top")]
        row = Row(cell, devices, kind, 2.0, fingers, ["trimp", "trimn"], sign * 4.5 - span(fingers) / 2, y)
        outer = enclose(cell, [row], "p" if kind == "nmosHV" else "n")
        row.bus("trimp", 0.5, left=-TRIM_X)
        row.bus("trimn", 1.5, right=TRIM_X)
        gate_y = row.gate_exit(gate, "top", sign * 7.5)
        stack(cell, sign * 7.5, gate_y, 2, 3, 0.6, 0.6)
        marks[gate] = (sign * 7.5, gate_y)
        marks["drops"].append(("vss" if kind == "nmosHV" else "vdd", sign * 4.5, outer[3] - 0.3, 1))
    for sign, net, offset in ((-1, "trimp", 0.5), (1, "trimn", 1.5)):
        stack(cell, sign * TRIM_X, y + offset, 2, 3, 0.6, 0.6)
    marks["trim_top"] = {-1: y + 0.5, 1: y + 1.5}

    # first-stage loads and diode units
    y = -1.0 - LOAD_W / 2 - 0.9
    load_span = 2 * 5 * (LOAD_L + STRIP_GAP) + (LOAD_L + STRIP_GAP) + 2 * 1.0
    marks["cmc_ends"], marks["cmc_fb_ends"] = [], []
    for sign, names in SIDES.items():
        trim = names["trim"]
        first = [(LOAD_L, "cmc", "top")] * 5
        sequence = [(LOAD_W, first, [trim, "vss"] * 3), (DIODE_W, [(LOAD_L, "cmc_fb", "bottom")], ["vss", "cmc_fb"]),
                    (LOAD_W, first, ["vss", trim] * 3)]
        if sign > 0:
            sequence = [(w, *flipped(f, s)) for w, f, s in reversed(sequence)]
        x = -TRIM_X - 2.0 - 1.95 - load_span if sign < 0 else TRIM_X + 2.0 + 1.95
        parts = []
        for w, fingers, strips in sequence:
            parts.append(Row(cell, devices, "nmosHV", w, fingers, strips, x, y))
            x = parts[-1].strip_x[-1] + 1.0
        outer = enclose(cell, parts, "p")
        for part in parts:
            part.bus(trim, 1.0, left=outer[0] + 0.3, right=outer[2] - 0.3)
            part.tied("vss", 3.25, outer)
        wire(cell, 2, outer[2] if sign < 0 else outer[0], y + 1.0, sign * TRIM_X, y + 1.0, 0.6)
        stack(cell, sign * TRIM_X, y + 1.0, 2, 3, 0.6, 0.6)
        contacts = parts[0].gates[("cmc", "top")] + parts[2].gates[("cmc", "top")]
        top = parts[0].gate_y("top")
        box(cell, METAL[1], min(contacts) - 0.13, top - 0.15, max(contacts) + 0.13, top + 0.15)
        inner = max(contacts) if sign < 0 else min(contacts)
        stack(cell, inner, top, 1, 4, 0.6, 0.3)
        marks["cmc_ends"].append((inner, top))
        diode = parts[1]
        drain = diode.strip_x[diode.strips.index("cmc_fb")]
        bottom = diode.gate_y("bottom")
        box(cell, METAL[1], drain - STRIP_HALF, bottom - 0.15, drain + STRIP_HALF, diode.y0)
        box(cell, METAL[1], min(drain, diode.gates[("cmc_fb", "bottom")][0]) - 0.13, bottom - 0.15,
            max(drain, diode.gates[("cmc_fb", "bottom")][0]) + 0.13, bottom + 0.15)
        stack(cell, drain, bottom, 1, 4, 0.4, 0.4)
        marks["cmc_fb_ends"].append((drain, bottom))
        marks["drops"].append(("vss", outer[0] + 1.5 if sign < 0 else outer[2] - 1.5, outer[1] + 0.3, -1))
    wire(cell, 4, marks["cmc_ends"][0][0], marks["cmc_ends"][0][1], marks["cmc_ends"][1][0], marks["cmc_ends"][1][1], 0.6)
    wire(cell, 4, marks["cmc_fb_ends"][0][0], marks["cmc_fb_ends"][0][1], marks["cmc_fb_ends"][1][0],
         marks["cmc_fb_ends"][1][1], 0.6)
    return marks


def draw_outputs(cell, devices, marks):
    """Second stages, Miller capacitors and nulling resistors, one mirror image each side."""
    lowest = marks["pair_bottom"] - 0.6
    plate_bottom = lowest + 2.1 + SOURCE_W + 2.1 + 0.9
    mim_bottom = plate_bottom + 0.6
    marks["outputs"] = {}
    for sign, names in SIDES.items():
        out, trim = names["out"], names["trim"]

        # load and cascode
        fingers, strips = cascode_units(2, "vdd", names["source"], out, (1.0, "vbp"), (0.5, "vbpc"))
        if sign > 0:
            fingers, strips = flipped(fingers, strips)
        width = span(fingers)
        y = plate_bottom - 0.9 - 2.1 - SOURCE_W
        x = -CAP_EDGE - 1.95 - width if sign < 0 else CAP_EDGE + 1.95
        load = Row(cell, devices, "pmosHV", SOURCE_W, fingers, strips, x, y)
        outer = enclose(cell, [load], "n")
        load.tied("vdd", 6.0, outer)
        load.bus(names["source"], 27.0)
        out_y = load.bus(out, 48.0, left=-OUT_X if sign < 0 else None, right=OUT_X if sign > 0 else None)
        stack(cell, sign * OUT_X, out_y, 2, 3, 0.6, 0.6)
        for net, side, trunk in (("vbp", "top", VBP_X), ("vbpc", "bottom", VBPC_X)):
            gate_y = load.gate_exit(net, side, sign * trunk)
            stack(cell, sign * trunk, gate_y, 2, 3, 0.6, 0.6)
        marks["drops"].append(("vdd", sign * 44.0, outer[1] + 0.3, -1))
        top_of_output = out_y

        # second-stage NMOS
        fingers = [(STAGE_L, trim, "top")] * 2
        strips = ["vss", out, "vss"]
        x = -OUT_X - 4.5 - 1.95 - span(fingers) if sign < 0 else OUT_X + 4.5 + 1.95
        stage = Row(cell, devices, "nmosHV", STAGE_W, fingers, strips, x, load.y0 + 14.0)
        outer = enclose(cell, [stage], "p")
        stage.tied("vss", 3.0, outer)
        stage.bus(out, 12.5, left=OUT_X if sign > 0 else None, right=-OUT_X if sign < 0 else None)
        stack(cell, sign * OUT_X, stage.y0 + 12.5, 2, 3, 0.6, 0.6)
        contacts = stage.gates[(trim, "top")]
        inner = max(contacts) if sign < 0 else min(contacts)
        gate_y = stage.gate_y("top")
        stack(cell, inner, gate_y, 1, 4, 0.6, 0.3)
        wire(cell, 4, inner, gate_y, sign * TRIM_X, gate_y, 0.6)
        stack(cell, sign * TRIM_X, gate_y, 3, 4, 0.6, 0.6)
        marks["drops"].append(("vss", (outer[0] + outer[2]) / 2, outer[1] + 0.3, -1))

        # Miller capacitor
        mim_x = -CAP_EDGE - 0.6 - MILLER if sign < 0 else CAP_EDGE + 0.6
        devices.place(devices.want("cmim", w=f"{MILLER:g}u", l=f"{MILLER:g}u"), mim_x, mim_bottom)
        feed = (sign * (CAP_EDGE + 1.0), mim_bottom + 6.0)
        stack(cell, *feed, 3, 5, 1.0, 1.0)
        wire(cell, 4, sign * TRIM_X, feed[1], feed[0], feed[1], 0.6)
        stack(cell, sign * TRIM_X, feed[1], 3, 4, 0.6, 0.6)

        # nulling resistor
        body_x = sign * (OUT_X + 2.0)
        resistor_y = plate_bottom - 5.0 - 6.43
        devices.place(devices.want("rppd", **NULLING), body_x - 1.0, resistor_y)
        plate = (body_x, plate_bottom - 2.0)
        top_plate_feed(cell, plate, (body_x - 1.0, plate[1] - 1.0, body_x + 1.0, mim_bottom + 0.5))
        wire(cell, 1, body_x, resistor_y + 6.28, body_x, plate[1], 0.6)
        stack(cell, body_x, resistor_y - 0.28, 1, 2, 1.6, 0.3)
        wire(cell, 2, body_x, resistor_y - 0.28, sign * OUT_X, resistor_y - 0.28, 0.4)
        stack(cell, sign * OUT_X, resistor_y - 0.28, 2, 3, 0.6, 0.6)
        marks["outputs"][sign] = max(top_of_output, resistor_y - 0.28)
        marks[f"bias_{sign}"] = (load.gate_y("top"), load.gate_y("bottom"))


def top_plate_feed(cell, at, strap, low=1):
    """Bring a MIM top plate out on a TopMetal1 strap to a TopVia1 over an island of Metal5, then down."""
    x, y = at
    box(cell, METAL[6], *strap)
    box(cell, CUT[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    stack(cell, x, y, low, 5, 1.2, 1.2)


def draw_cmfb(cell, devices, marks, top):
    """Error pair, its tail and diode load, sense capacitors and sense resistors, below the core."""

    # error pair
    y = top - CMFB_PAIR_W
    halves = {"A": ("vcm", "cmc_fb", "top"), "B": ("vocm", "dummy", "bottom")}
    fingers, strips = pair_units("ABBA", halves, "cmfb_tail", 1.0)
    pair = Row(cell, devices, "pmosHV", CMFB_PAIR_W, fingers, strips, -span(fingers) / 2, y)
    pair_ring = enclose(cell, [pair], "n")
    cmc_fb_y = pair.bus("cmc_fb", 2.0)
    stack(cell, 0.0, cmc_fb_y, 2, 4, 0.6, 0.6)
    wire(cell, 4, 0.0, cmc_fb_y, 0.0, marks["cmc_fb_ends"][0][1], 0.6)
    dummy_y = pair.bus("dummy", 5.0)
    tail_y = pair.bus("cmfb_tail", 8.0, left=pair_ring[0])
    for x in (pair_ring[0] + 0.3, pair_ring[2] - 0.3):
        via1(cell, x, tail_y)
    wire(cell, 2, pair.x1, tail_y, pair_ring[2], tail_y, 0.6)
    vcm_x = -1.22
    stack(cell, vcm_x, pair.gate_y("top"), 1, 3, 0.6, 0.3)
    vocm_y = pair.gate_exit("vocm", "bottom", 1.6)
    stack(cell, 1.6, vocm_y, 2, 3, 0.6, 0.6)

    # tail source and cascode
    fingers, strips = cascode_units(2, "vdd", "cmfb_tail_c", "cmfb_tail", (1.0, "vbp"), (0.5, "vbpc"))
    x = pair_ring[0] - 0.5 - 1.8 - 0.5 - 1.95 - span(fingers)
    tail = Row(cell, devices, "pmosHV", CMFB_TAIL_W, fingers, strips, x, top - CMFB_TAIL_W)
    tail_ring = enclose(cell, [tail], "n")
    tail.tied("vdd", 2.0, tail_ring)
    tail.bus("cmfb_tail_c", 6.0)
    assert abs(tail.y0 + 10.0 - tail_y) < 1e-6
    tail.bus("cmfb_tail", 10.0, right=pair_ring[0])
    for net, side, trunk in (("vbp", "top", VBP_X), ("vbpc", "bottom", VBPC_X)):
        gate_y = tail.gate_exit(net, side, -trunk)
        stack(cell, -trunk, gate_y, 2, 3, 0.6, 0.6)
        marks[net + "_bottom"] = gate_y
    marks["drops"].append(("vdd", (tail_ring[0] + tail_ring[2]) / 2, tail_ring[1] + 0.3, -1))

    # diode load of the idle side
    fingers = [(1.0, "dummy", "top")] * 2
    x = pair_ring[2] + 0.7 + 1.5 + 1.95
    load = Row(cell, devices, "nmosHV", CMFB_LOAD_W, fingers, ["vss", "dummy", "vss"], x, dummy_y - 2.0)
    load_ring = enclose(cell, [load], "p")
    load.bus("dummy", 2.0, left=pair.x1)
    load.tied("vss", 3.4, load_ring)
    box(cell, METAL[1], load.strip_x[1] - STRIP_HALF, load.y1, load.strip_x[1] + STRIP_HALF, load.gate_y("top"))
    marks["drops"].append(("vss", (load_ring[0] + load_ring[2]) / 2, load_ring[1] + 0.3, -1))

    # sense capacitors
    lowest = min(pair_ring[1], tail_ring[1], load_ring[1]) - 0.5
    vcm_line = lowest - 1.0
    for sign, names in SIDES.items():
        mim_x = -SENSE_CAP_X - SENSE_CAP if sign < 0 else SENSE_CAP_X
        mim_y = top - 9.0 - SENSE_CAP / 2
        devices.place(devices.want("cmim", w=f"{SENSE_CAP:g}u", l=f"{SENSE_CAP:g}u"), mim_x, mim_y)
        bottom = (mim_x + SENSE_CAP - 0.6 if sign < 0 else mim_x + 0.6, mim_y + 0.6)
        stack(cell, *bottom, 2, 5, 0.8, 0.8)
        wire(cell, 2, bottom[0], bottom[1], bottom[0], vcm_line, 0.4)
        feed_x = mim_x - 2.6 if sign < 0 else mim_x + SENSE_CAP + 2.6
        feed = (feed_x, mim_y + 4.0)
        strap = (feed_x - 1.0 if sign < 0 else mim_x + SENSE_CAP - 0.5, feed[1] - 1.0,
                 mim_x + 0.5 if sign < 0 else feed_x + 1.0, feed[1] + 1.0)
        top_plate_feed(cell, feed, strap, low=2)
        wire(cell, 2, feed_x, feed[1], sign * OUT_X, feed[1], 0.6)
        stack(cell, sign * OUT_X, feed[1], 2, 3, 0.6, 0.6)
    wire(cell, 2, -SENSE_CAP_X - 0.6, vcm_line, SENSE_CAP_X + 0.6, vcm_line, 0.4)
    stack(cell, vcm_x, vcm_line, 2, 3, 0.6, 0.6)

    # sense resistors, ends at the axis
    resistor_y = vcm_line - 0.7 - 5.4
    name = devices.want("rppd", **SENSE)
    devices.place(name, -1.5, resistor_y, rotation=math.pi / 2)
    devices.place(name, 1.5, resistor_y + 5.2, rotation=-math.pi / 2)
    outputs = resistor_y - 1.5
    for sign, names in SIDES.items():
        x = sign * 1.22
        stack(cell, x, resistor_y + 4.7, 1, 2, 0.3, 0.9)
        stack(cell, x, resistor_y + 0.5, 1, 2, 0.3, 0.9)
        wire(cell, 2, x, resistor_y + 0.5, x, outputs, 0.4)
        wire(cell, 2, x, outputs, sign * OUT_X, outputs, 0.6)
        stack(cell, sign * OUT_X, outputs, 2, 3, 0.6, 0.6)
    wire(cell, 2, -1.22, resistor_y + 4.7, 1.22, resistor_y + 4.7, 0.4)
    stack(cell, vcm_x, resistor_y + 4.7, 2, 3, 0.4, 0.6)
    wire(cell, 3, vcm_x, resistor_y + 4.7, vcm_x, pair.gate_y("top"), 0.6)
    marks["vocm"] = (1.6, vocm_y)
    marks["outputs_bottom"] = outputs


def finish(cell, marks):
    """Trunks, supply rings, the wires to the pins and the pin labels."""
    channel = marks["pair_bottom"] - 0.5 - 0.8

    # supply rings and the ties to them
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    vss_ring = (x0 - 4.5, y0 - 4.5, x1 + 4.5, y1 + 4.5)
    vdd_ring = (x0 - 9.0, y0 - 9.0, x1 + 9.0, y1 + 9.0)
    for outer in (vss_ring, vdd_ring):
        a, b, c, d = outer
        for side in ((a, b, c, b + 3.0), (a, d - 3.0, c, d), (a, b, a + 3.0, d), (c - 3.0, b, c, d)):
            box(cell, METAL[4], *side)
    centre = {("vss", -1): vss_ring[1] + 1.5, ("vss", 1): vss_ring[3] - 1.5,
              ("vdd", -1): vdd_ring[1] + 1.5, ("vdd", 1): vdd_ring[3] - 1.5}
    for net, x, y, direction in marks["drops"]:
        stack(cell, x, y, 1, 3, 0.6, 0.6)
        end = centre[(net, direction)]
        wire(cell, 3, x, y, x, end, 0.8)
        stack(cell, x, end, 3, 4, 1.0, 1.0)
    left, right, bottom, top = vdd_ring[0], vdd_ring[2], vdd_ring[1], vdd_ring[3]

    # trunks
    for sign, names in SIDES.items():
        wire(cell, 3, sign * GATE_X, marks["gate_top"], sign * GATE_X, channel - 0.2, 0.8)
        wire(cell, 3, sign * TRIM_X, marks["trim_top"][sign], sign * TRIM_X, channel - 1.2, 0.8)
        wire(cell, 3, sign * OUT_X, marks["outputs"][sign], sign * OUT_X, marks["outputs_bottom"], 0.8)
        bias_top, bias_bottom = marks[f"bias_{sign}"]
        if sign < 0:
            wire(cell, 3, sign * VBP_X, top, sign * VBP_X, marks["vbp_bottom"], 0.6)
            wire(cell, 3, sign * VBPC_X, top, sign * VBPC_X, marks["vbpc_bottom"], 0.6)
        else:
            wire(cell, 3, sign * VBP_X, marks["vbp_top"], sign * VBP_X, bias_top, 0.6)
            wire(cell, 3, sign * VBPC_X, marks["vbpc_top"], sign * VBPC_X, bias_bottom, 0.6)

        # wires to the pins at the sides, mirrored
        edge = left if sign < 0 else right
        for net, x, y, width in ((names["gate"], GATE_X, channel - 0.2, 0.4), (names["trim"], TRIM_X, channel - 1.2, 0.4),
                                 (names["out"], OUT_X, channel - 2.6, 1.0)):
            stack(cell, sign * x, y, 2, 3, max(0.6, width), max(0.6, width))
            wire(cell, 2, sign * x, y, edge - sign * width / 2, y, width)
            label(cell, net, 2, edge - sign * 0.3, y)

    # wires to the pins at the top and bottom
    for net, (x, y) in (("eq", marks["eq"]), ("eqb", marks["eqb"])):
        wire(cell, 3, x, y, x, top - 0.3, 0.6)
        label(cell, net, 3, x, top - 0.3)
    label(cell, "vbp", 3, -VBP_X, top - 0.3)
    label(cell, "vbpc", 3, -VBPC_X, top - 0.3)
    x, y = marks["vocm"]
    wire(cell, 3, x, y, x, bottom + 0.3, 0.6)
    label(cell, "vocm", 3, x, bottom + 0.3)
    label(cell, "vdd", 4, 0.0, vdd_ring[3] - 1.5)
    label(cell, "vss", 4, 0.0, vss_ring[3] - 1.5)
    label(cell, "cmc", 4, *marks["cmc_ends"][0])
    label(cell, "cmc_fb", 4, 0.0, marks["cmc_fb_ends"][0][1])


def build(out, folder):
    cell = gdstk.Cell("ota_core")
    devices = Devices()
    marks = draw_core(cell, devices)
    draw_outputs(cell, devices, marks)
    draw_cmfb(cell, devices, marks, marks["pair_bottom"] - 0.5 - 0.8 - 4.5)
    made = devices.insert(cell, folder)
    finish(cell, marks)
    x0, y0, x1, y1 = write(cell, made, out)
    print(f"wrote {out}: {x1 - x0:.2f} um by {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2, "
          f"{len(cell.references)} PCell instances, axis at x = {-x0:.2f} um, upper input row at y = {-y0:.2f} um", flush=True)
    return x1 - x0, y1 - y0


def main():
    parser = argparse.ArgumentParser(description="Draw the ota_core cell into a GDS file.")
    parser.add_argument("--out", type=Path, default=Path("build/gds/ota_core.gds"))
    parser.add_argument("--png", type=Path, help="also render the layout to this PNG, as for doc/plots/ota_core_layout.png")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory(prefix="ota_core_pcells_") as folder:
        build(args.out, Path(folder))
    if args.png:
        render(args.out, args.png)


if __name__ == "__main__":
    main()
