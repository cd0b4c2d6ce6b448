# ota_core layout

import argparse
import math
import tempfile
from pathlib import Path

import gdstk

from pcells import (CUT, GATE_REACH, METAL, OXIDE_PAST_RING, RING_CLEARANCE, RING_WIDTH, ROW_MARGIN, STRIP_GAP,
                    STRIP_HALF, STRIP_OFFSET, WELL_PAST_RING, Devices, Row, box, enclose, guard, label, render, stack,
                    via1, wire, write)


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


def load_units(pattern, drains, gate, side, l):
    """Single fingers of two loads, read from pattern (ABBAAB...), neighbours sharing a source strip (vss) and
    pairs of one load a drain strip, so that the row ends on drain strips."""
    fingers, strips = [], [drains[pattern[0]]]
    for n, key in enumerate(pattern):
        fingers.append((l, gate, side))
        if n % 2:
            assert pattern[n + 1:n + 2] in ("", key), f"fingers {n} and {n + 1} of {pattern} share a drain"
            strips.append(drains[key])
        else:
            strips.append("vss")
    return fingers, strips


def cascode_units(count, supply, middle, out, lower, upper):
    """Units of a PMOS source and its cascode in one diffusion: supply, lower, middle, upper, out, upper, middle, lower."""
    fingers, strips = [], [supply]
    for _ in range(count):
        fingers += [(lower[0], lower[1], "top"), (upper[0], upper[1], "bottom"),
                    (upper[0], upper[1], "bottom"), (lower[0], lower[1], "top")]
        strips += [middle, out, middle, supply]
    return fingers, strips


# Kit rules that space the blocks
NWELL_SPACE = 1.8                   # NW.b1, wells of different nets
WELL_TO_TIE = 0.62                  # NW.f1, well to a substrate tie in thick oxide (NW.f is 0.24 in thin)
OXIDE_SPACE = 0.86                  # TGO.e
OXIDE_TO_ACTIVE = 0.27              # TGO.b, thick oxide to diffusion in thin oxide
POLY_END_SPACE = 0.4                # facing gate ends, above Gat.b (0.18)
ACTIVE_SPACE = 0.25                 # across a break in the diffusion, above Act.b (0.21)
DIFFUSION_BREAK = 2 * STRIP_OFFSET + ACTIVE_SPACE
TRACK_SPACE = 0.4                   # Metal2 tracks of the pin channel, above M2.b (0.21)

# Reach of an enclose() ring past its row: outer edge to the first strip (x), outer edge to the diffusion (y)
RING_REACH_X = ROW_MARGIN + RING_CLEARANCE + RING_WIDTH + STRIP_OFFSET
RING_REACH_Y = GATE_REACH + RING_CLEARANCE + RING_WIDTH


def ring_gap(first, second):
    """Least space between the outer edges of two rings of kind "n" (a well tie in its well, wells of different
    nets), "p" (a substrate tie in thick oxide, from enclose) or "guard" (a substrate tie in thin oxide)."""
    kinds = sorted((first, second))
    if kinds == ["n", "n"]:
        return 2 * WELL_PAST_RING + NWELL_SPACE
    gap = OXIDE_PAST_RING + OXIDE_TO_ACTIVE if "guard" in kinds else 2 * OXIDE_PAST_RING + OXIDE_SPACE
    if "n" in kinds:
        gap = max(gap, WELL_PAST_RING + WELL_TO_TIE)
    return gap


# Floorplan, in um from the axis of symmetry (x) and the bottom of the upper input row (y)
PAIR_W, PAIR_L = 30.0, 0.5
PAIR_ROW_GAP = 2.0
TAIL_W = 40.0
LOAD_W, DIODE_W, LOAD_L = 4.25, 4.0, 1.0
LOAD_ROWS = ("ABBAABBAAB", "BAABBAABBA")   # xm3 (A) and xm4 (B), one finger a letter, mirror images
LOAD_ROW_GAP = 2 * GATE_REACH + POLY_END_SPACE
DIODE_GAP = GATE_REACH + POLY_END_SPACE
EQ_X, EQ_GATE_X = 4.5, 7.5
STAGE_W, STAGE_L = 25.0, 0.5
STAGE_RISE = 14.0                   # second-stage row above the bottom of its load
SOURCE_W = 54.0
CMFB_PAIR_W, CMFB_TAIL_W, CMFB_LOAD_W = 10.0, 12.0, 4.0
CMFB_DUMMY_BUS = 2.0
MILLER = 60.0
MIM_PLATE_MARGIN = 0.6              # cmim bottom plate past its MIM
PLATE_CLEARANCE = 0.9               # output load ring to the Miller bottom plate
# Four stripes of 93.2 um and three bends of 2 w + ps make the centre line 380 um, the schematic's l.
SENSE = {"w": "1u", "l": "93.2u", "b": "3", "ps": "0.4u"}
NULLING_W, NULLING_L = 2.0, 6.0
NULLING = {"w": f"{NULLING_W:g}u", "l": f"{NULLING_L:g}u", "b": "0"}
RPPD_HEAD, RPPD_END = 0.28, 0.43    # rppd contact centre and PCell edge past the body
RESISTOR_CLEARANCE = 1.5
SENSE_CAP, SENSE_CAP_X = 8.0, 36.6
SENSE_LINE_DROP = 1.5               # vcm line below the lowest CMFB ring

TRIM_X, GATE_X = 9.4, 10.6          # first-stage and input trunks, each side
VBP_X, VBPC_X = 33.3, 34.2          # bias trunks, each side
OUT_X = 53.5                        # output trunk, each side
NULLING_X = OUT_X + 2.0             # nulling resistor body, each side
CAP_EDGE = 35.0                     # inner edge of each Miller capacitor's bottom plate
CHANNEL_CLEARANCE = 1.0             # pin channel to the rings above and below it
PIN_TRACKS = (("gate", GATE_X, 0.4), ("trim", TRIM_X, 0.4), ("out", OUT_X, 1.0))
SUPPLY_RING_WIDTH, SUPPLY_RING_GAP = 3.0, 1.5
SIDES = {-1: {"gate": "gate_p", "trim": "trimp", "out": "outp", "source": "outp_c"},
         1: {"gate": "gate_n", "trim": "trimn", "out": "outn", "source": "outn_c"}}


def pin_channel(top):
    """Metal2 tracks of the wires to the side pins, from the top down; returns their centres and the bottom."""
    tracks = {}
    for name, _, width in PIN_TRACKS:
        pad = max(0.6, width)
        tracks[name] = top - pad / 2
        top -= pad + TRACK_SPACE
    return tracks, top + TRACK_SPACE


def draw_core(cell, devices):
    """Input pair, tail, equalising switches and first-stage loads, on the axis. Returns the places that later steps use."""
    marks = {}

    # input pair in two rows
    rows = []
    for y, pattern, sides in ((0.0, "ABBAAB", ("top", "bottom")), (-PAIR_W - PAIR_ROW_GAP, "BAABBA", ("bottom", "top"))):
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
    marks["gate_top"] = rows[0].gate_y("top")

    # substrate-tie ring at vss around the pair's well
    clearance = ring_gap("n", "guard")
    pair_guard = guard(cell, (pair_ring[0] - clearance, pair_ring[1] - clearance,
                              pair_ring[2] + clearance, pair_ring[3] + clearance))
    marks["pair_area"], marks["guard"] = pair_ring, pair_guard

    # tail array above the pair
    y = pair_guard[3] + ring_gap("guard", "n") + RING_REACH_Y
    fingers, strips = cascode_units(3, "vdd", "tail_c", "tail", (1.0, "vbp"), (0.5, "vbpc"))
    tail = Row(cell, devices, "pmosHV", TAIL_W, fingers, strips, -span(fingers) / 2, y)
    tail_ring = enclose(cell, [tail], "n")
    tail.tied("vdd", 4.0, tail_ring)
    tail.bus("tail_c", 16.0)
    tail_y = tail.bus("tail", 28.0)
    stack(cell, 0.0, tail_y, 2, 3, 0.6, 0.6)
    stack(cell, 0.0, pair_ring[3] - RING_WIDTH / 2, 1, 3, 0.6, 0.6)
    wire(cell, 3, 0.0, tail_y, 0.0, pair_ring[3] - RING_WIDTH / 2, 0.8)
    for sign in (-1, 1):
        for net, side, x in (("vbp", "top", VBP_X), ("vbpc", "bottom", VBPC_X)):
            y = tail.gate_exit(net, side, sign * x)
            stack(cell, sign * x, y, 2, 3, 0.6, 0.6)
    marks["vbp_top"], marks["vbpc_top"] = tail.gate_y("top"), tail.gate_y("bottom")
    marks["drops"] = [("vdd", 0.0, tail_ring[3] - RING_WIDTH / 2, 1)]

    # equalising switches above the tail
    y = tail_ring[3] + max(ring_gap("n", "n"), ring_gap("n", "p")) + RING_REACH_Y
    for sign, kind, l, gate in ((-1, "nmosHV", 0.45, "eq"), (1, "pmosHV", 0.4, "eqb")):
        fingers = [(l, gate, "top")]
        row = Row(cell, devices, kind, 2.0, fingers, ["trimp", "trimn"], sign * EQ_X - span(fingers) / 2, y)
        outer = enclose(cell, [row], "p" if kind == "nmosHV" else "n")
        row.bus("trimp", 0.5, left=-TRIM_X)
        row.bus("trimn", 1.5, right=TRIM_X)
        gate_y = row.gate_exit(gate, "top", sign * EQ_GATE_X)
        stack(cell, sign * EQ_GATE_X, gate_y, 2, 3, 0.6, 0.6)
        marks[gate] = (sign * EQ_GATE_X, gate_y)
        marks["drops"].append(("vss" if kind == "nmosHV" else "vdd", sign * EQ_X, outer[3] - RING_WIDTH / 2, 1))
    for sign, net, offset in ((-1, "trimp", 0.5), (1, "trimn", 1.5)):
        stack(cell, sign * TRIM_X, y + offset, 2, 3, 0.6, 0.6)
    marks["trim_top"] = {-1: y + 0.5, 1: y + 1.5}

    # pin channel below the pair
    marks["tracks"], channel_bottom = pin_channel(pair_guard[1] - CHANNEL_CLEARANCE)
    draw_loads(cell, devices, marks, channel_bottom - CHANNEL_CLEARANCE)
    return marks


def draw_loads(cell, devices, marks, top):
    """First-stage loads in two mirrored rows of single fingers, and the CMFB diode in a row below them, in one ring."""
    drains = {"A": "trimp", "B": "trimn"}
    rows, dummies = [], []
    y = top - RING_REACH_Y - LOAD_W
    for pattern, side in zip(LOAD_ROWS, ("bottom", "top")):
        fingers, strips = load_units(pattern, drains, "cmc", side, LOAD_L)
        rows.append(Row(cell, devices, "nmosHV", LOAD_W, fingers, strips, -span(fingers) / 2, y))

        # dummies at vss beyond a diffusion break, because a dummy sharing the end drain strip is shorted on trimp
        # or trimn, and Magic then books a lump of that node's area on it
        dummy = [(LOAD_L, "vss", "dummy")]
        reach = span(dummy) + DIFFUSION_BREAK
        for x in (rows[-1].strip_x[0] - reach, rows[-1].strip_x[-1] + DIFFUSION_BREAK):
            dummies.append(Row(cell, devices, "nmosHV", LOAD_W, dummy, ["vss", "vss"], x, y))
        y -= LOAD_ROW_GAP + LOAD_W
    fingers = [(LOAD_L, "vss", "dummy"), (LOAD_L, "cmc_fb", "bottom"), (LOAD_L, "cmc_fb", "bottom"), (LOAD_L, "vss", "dummy")]
    y = rows[-1].y0 - DIODE_GAP - DIODE_W
    diode = Row(cell, devices, "nmosHV", DIODE_W, fingers, ["vss", "vss", "cmc_fb", "vss", "vss"], -span(fingers) / 2, y)
    outer = enclose(cell, rows + dummies + [diode], "p")
    assert abs(outer[3] - top) < 1e-6

    # drain and source buses, trimp on the upper track and trimn on the lower one of every row
    low, high = 0.7, LOAD_W - 0.7
    ends = []
    for row in rows:
        row.bus("trimp", high, left=-TRIM_X)
        row.bus("trimn", low, right=TRIM_X)
        row.tied("vss", LOAD_W / 2, outer)
        stack(cell, -TRIM_X, row.y0 + high, 2, 3, 0.6, 0.6)
        stack(cell, TRIM_X, row.y0 + low, 2, 3, 0.6, 0.6)
        ends.append(row.y0 + low)
    marks["trim_bottom"] = min(ends)
    for row in dummies + [diode]:
        row.tied("vss", row.w / 2, outer)

    # load gates joined between the rows, cmc on Metal2 over them
    upper, lower = rows
    contacts = upper.gates[("cmc", "bottom")] + lower.gates[("cmc", "top")]
    middle = (upper.y0 + lower.y1) / 2
    box(cell, METAL[1], min(contacts) - 0.13, lower.gate_y("top") - 0.15, max(contacts) + 0.13, upper.gate_y("bottom") + 0.15)
    wire(cell, 2, min(contacts), middle, max(contacts), middle, 0.4)
    for x in sorted(set(round(x, 3) for x in contacts))[::2]:
        via1(cell, x, middle)
    marks["cmc"] = (0.0, middle)

    # diode drain to its gates under the row
    drain = diode.strip_x[diode.strips.index("cmc_fb")]
    bottom = diode.gate_y("bottom")
    box(cell, METAL[1], drain - STRIP_HALF, bottom - 0.15, drain + STRIP_HALF, diode.y0)
    stack(cell, drain, bottom, 1, 3, 0.4, 0.4)
    marks["cmc_fb"] = (drain, bottom)

    # ties to the pair's guard across the pin channel, and drops to vss
    guard_ring = marks["guard"]
    for sign in (-1, 1):
        x = sign * (min(guard_ring[2], outer[2]) - RING_WIDTH / 2)
        wire(cell, 1, x, outer[3] - RING_WIDTH / 2, x, guard_ring[1] + RING_WIDTH / 2, RING_WIDTH)
        marks["drops"].append(("vss", sign * (outer[2] - 1.5), outer[1] + RING_WIDTH / 2, -1))
    marks["loads"] = outer
    marks["cmfb_top"] = outer[1] - ring_gap("p", "n") - RING_REACH_Y


def draw_outputs(cell, devices, marks):
    """Second stages, Miller capacitors and nulling resistors, one mirror image each side."""
    load_y = marks["guard"][1] + RING_REACH_Y
    plate_bottom = load_y + SOURCE_W + RING_REACH_Y + PLATE_CLEARANCE
    mim_bottom = plate_bottom + MIM_PLATE_MARGIN
    marks["outputs"] = {}
    for sign, names in SIDES.items():
        out, trim = names["out"], names["trim"]

        # load and cascode
        fingers, strips = cascode_units(2, "vdd", names["source"], out, (1.0, "vbp"), (0.5, "vbpc"))
        if sign > 0:
            fingers, strips = flipped(fingers, strips)
        width = span(fingers)
        x = -CAP_EDGE - RING_REACH_X - width if sign < 0 else CAP_EDGE + RING_REACH_X
        load = Row(cell, devices, "pmosHV", SOURCE_W, fingers, strips, x, load_y)
        outer = enclose(cell, [load], "n")
        load.tied("vdd", 6.0, outer)
        load.bus(names["source"], 27.0)
        out_y = load.bus(out, 48.0, left=-OUT_X if sign < 0 else None, right=OUT_X if sign > 0 else None)
        stack(cell, sign * OUT_X, out_y, 2, 3, 0.6, 0.6)
        for net, side, trunk in (("vbp", "top", VBP_X), ("vbpc", "bottom", VBPC_X)):
            gate_y = load.gate_exit(net, side, sign * trunk)
            stack(cell, sign * trunk, gate_y, 2, 3, 0.6, 0.6)
        marks["drops"].append(("vdd", sign * 44.0, outer[1] + RING_WIDTH / 2, -1))
        top_of_output = out_y

        # second-stage NMOS
        fingers = [(STAGE_L, trim, "top")] * 2
        strips = ["vss", out, "vss"]
        edge = NULLING_X + NULLING_W / 2 + RESISTOR_CLEARANCE + RING_REACH_X
        x = -edge - span(fingers) if sign < 0 else edge
        stage = Row(cell, devices, "nmosHV", STAGE_W, fingers, strips, x, load.y0 + STAGE_RISE)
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
        marks["drops"].append(("vss", (outer[0] + outer[2]) / 2, outer[1] + RING_WIDTH / 2, -1))

        # Miller capacitor
        mim_x = -CAP_EDGE - MIM_PLATE_MARGIN - MILLER if sign < 0 else CAP_EDGE + MIM_PLATE_MARGIN
        devices.place(devices.want("cmim", w=f"{MILLER:g}u", l=f"{MILLER:g}u"), mim_x, mim_bottom)
        feed = (sign * (CAP_EDGE + 1.0), mim_bottom + 6.0)
        stack(cell, *feed, 3, 5, 1.0, 1.0)
        wire(cell, 4, sign * TRIM_X, feed[1], feed[0], feed[1], 0.6)
        stack(cell, sign * TRIM_X, feed[1], 3, 4, 0.6, 0.6)

        # nulling resistor
        body_x = sign * NULLING_X
        resistor_y = plate_bottom - 5.0 - NULLING_L - RPPD_END
        devices.place(devices.want("rppd", **NULLING), body_x - NULLING_W / 2, resistor_y)
        plate = (body_x, plate_bottom - 2.0)
        top_plate_feed(cell, plate, (body_x - 1.0, plate[1] - 1.0, body_x + 1.0, mim_bottom + 0.5))
        wire(cell, 1, body_x, resistor_y + NULLING_L + RPPD_HEAD, body_x, plate[1], 0.6)
        lower = resistor_y - RPPD_HEAD
        stack(cell, body_x, lower, 1, 2, 1.6, 0.3)
        wire(cell, 2, body_x, lower, sign * OUT_X, lower, 0.4)
        stack(cell, sign * OUT_X, lower, 2, 3, 0.6, 0.6)
        marks["outputs"][sign] = max(top_of_output, lower)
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
    diode_x, diode_y = marks["cmc_fb"]
    assert abs(diode_x) < 1e-6
    stack(cell, 0.0, cmc_fb_y, 2, 3, 0.6, 0.6)
    wire(cell, 3, 0.0, cmc_fb_y, 0.0, diode_y, 0.6)
    marks["cmc_fb"] = (0.0, (pair_ring[3] + marks["loads"][1]) / 2)
    dummy_y = pair.bus("dummy", 5.0)
    tail_y = pair.bus("cmfb_tail", 8.0, left=pair_ring[0])
    for x in (pair_ring[0] + RING_WIDTH / 2, pair_ring[2] - RING_WIDTH / 2):
        via1(cell, x, tail_y)
    wire(cell, 2, pair.x1, tail_y, pair_ring[2], tail_y, 0.6)
    vcm_x = -1.22
    stack(cell, vcm_x, pair.gate_y("top"), 1, 3, 0.6, 0.3)
    vocm_y = pair.gate_exit("vocm", "bottom", 1.6)
    stack(cell, 1.6, vocm_y, 2, 3, 0.6, 0.6)

    # tail source and cascode
    fingers, strips = cascode_units(2, "vdd", "cmfb_tail_c", "cmfb_tail", (1.0, "vbp"), (0.5, "vbpc"))
    x = pair_ring[0] - ring_gap("n", "n") - RING_REACH_X - span(fingers)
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
    marks["drops"].append(("vdd", (tail_ring[0] + tail_ring[2]) / 2, tail_ring[1] + RING_WIDTH / 2, -1))

    # diode load of the idle side
    fingers = [(1.0, "dummy", "top")] * 2
    x = pair_ring[2] + ring_gap("n", "p") + RING_REACH_X
    load = Row(cell, devices, "nmosHV", CMFB_LOAD_W, fingers, ["vss", "dummy", "vss"], x, dummy_y - CMFB_DUMMY_BUS)
    load_ring = enclose(cell, [load], "p")
    load.bus("dummy", CMFB_DUMMY_BUS, left=pair.x1)
    load.tied("vss", 3.4, load_ring)
    box(cell, METAL[1], load.strip_x[1] - STRIP_HALF, load.y1, load.strip_x[1] + STRIP_HALF, load.gate_y("top"))
    marks["drops"].append(("vss", (load_ring[0] + load_ring[2]) / 2, load_ring[1] + RING_WIDTH / 2, -1))

    # sense capacitors
    vcm_line = min(pair_ring[1], tail_ring[1], load_ring[1]) - SENSE_LINE_DROP
    for sign, names in SIDES.items():
        mim_x = -SENSE_CAP_X - SENSE_CAP if sign < 0 else SENSE_CAP_X
        mim_y = top - 9.0 - SENSE_CAP / 2
        devices.place(devices.want("cmim", w=f"{SENSE_CAP:g}u", l=f"{SENSE_CAP:g}u"), mim_x, mim_y)
        bottom = (mim_x + SENSE_CAP - MIM_PLATE_MARGIN if sign < 0 else mim_x + MIM_PLATE_MARGIN, mim_y + MIM_PLATE_MARGIN)
        stack(cell, *bottom, 2, 5, 0.8, 0.8)
        wire(cell, 2, bottom[0], bottom[1], bottom[0], vcm_line, 0.4)
        feed_x = mim_x - 2.6 if sign < 0 else mim_x + SENSE_CAP + 2.6
        feed = (feed_x, mim_y + 4.0)
        strap = (feed_x - 1.0 if sign < 0 else mim_x + SENSE_CAP - 0.5, feed[1] - 1.0,
                 mim_x + 0.5 if sign < 0 else feed_x + 1.0, feed[1] + 1.0)
        top_plate_feed(cell, feed, strap, low=2)
        wire(cell, 2, feed_x, feed[1], sign * OUT_X, feed[1], 0.6)
        stack(cell, sign * OUT_X, feed[1], 2, 3, 0.6, 0.6)
    wire(cell, 2, -SENSE_CAP_X - MIM_PLATE_MARGIN, vcm_line, SENSE_CAP_X + MIM_PLATE_MARGIN, vcm_line, 0.4)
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
    tracks = marks["tracks"]

    # supply rings and the ties to them
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    step = SUPPLY_RING_GAP + SUPPLY_RING_WIDTH
    vss_ring = (x0 - step, y0 - step, x1 + step, y1 + step)
    vdd_ring = (x0 - 2 * step, y0 - 2 * step, x1 + 2 * step, y1 + 2 * step)
    for outer in (vss_ring, vdd_ring):
        a, b, c, d = outer
        width = SUPPLY_RING_WIDTH
        for side in ((a, b, c, b + width), (a, d - width, c, d), (a, b, a + width, d), (c - width, b, c, d)):
            box(cell, METAL[4], *side)
    half = SUPPLY_RING_WIDTH / 2
    centre = {("vss", -1): vss_ring[1] + half, ("vss", 1): vss_ring[3] - half,
              ("vdd", -1): vdd_ring[1] + half, ("vdd", 1): vdd_ring[3] - half}
    for net, x, y, direction in marks["drops"]:
        stack(cell, x, y, 1, 3, 0.6, 0.6)
        end = centre[(net, direction)]
        wire(cell, 3, x, y, x, end, 0.8)
        stack(cell, x, end, 3, 4, 1.0, 1.0)
    left, right, bottom, top = vdd_ring[0], vdd_ring[2], vdd_ring[1], vdd_ring[3]

    # trunks
    for sign, names in SIDES.items():
        wire(cell, 3, sign * GATE_X, marks["gate_top"], sign * GATE_X, tracks["gate"], 0.8)
        wire(cell, 3, sign * TRIM_X, marks["trim_top"][sign], sign * TRIM_X, marks["trim_bottom"], 0.8)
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
        for track, x, width in PIN_TRACKS:
            net, y = names[track], tracks[track]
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
    label(cell, "vdd", 4, 0.0, vdd_ring[3] - half)
    label(cell, "vss", 4, 0.0, vss_ring[3] - half)
    label(cell, "cmc", 2, *marks["cmc"])
    label(cell, "cmc_fb", 3, *marks["cmc_fb"])


def build(out, folder):
    cell = gdstk.Cell("ota_core")
    devices = Devices()
    marks = draw_core(cell, devices)
    draw_outputs(cell, devices, marks)
    draw_cmfb(cell, devices, marks, marks["cmfb_top"])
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
