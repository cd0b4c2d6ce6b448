# trim_dac layout

import math
from pathlib import Path

import gdstk

from pcells import (ACTIV, CUT, GATE_REACH, METAL, NWELL, PSD, STRIP_GAP, STRIP_HALF, STRIP_OFFSET, THICKOX, Devices,
                    Row, box, command_line, cuts, label, ring, stack, via1, wire, write)

PNG = Path("doc/plots/trim_dac_layout.png")

# Devices, as in spice/trim_dac.spice
UNIT_W, UNIT_L = 2.0, 27.0
HALF_W = 1.0
SWITCH_W, SWITCH_L = 1.0, 0.4
BITS = {5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
SWITCHES = {5: 4, 4: 2, 3: 1, 2: 1, 1: 1, 0: 1}

# Array of inner slots, with one more row and column of dummies all round
COLUMNS, ROWS = 3, 23

# Rules and clearances (um)
M1_SPACE, MX_SPACE = 0.18, 0.21            # M1.b, M2.b and M3.b
VIA_SIZE, VIA_END = 0.19, 0.05             # V1.a and V2.a, endcap enclosure M1.c1 and M2.c1
TIE_W = 0.6                                # width of every well and substrate tie
TIE_CUT_END, TIE_CUT_EDGE = 0.3, 0.07      # contacts of a tie bar from its ends and sides, as in pcells.ring
UNIT_TO_TIE = 0.6                          # diffusion of a unit to a tie's, leaves pSD 0.42 from the tie (pSD.d1 0.03)
GATE_CLEARANCE = 0.5                       # beyond the gate contact's pad to the next row's strips (M1.b 0.18)
WELL_MARGIN = 0.7                          # NWell beyond a tie inside thick oxide (NW.e1 0.62)
OXIDE_MARGIN = 0.4                         # thick oxide beyond the ties (TGO.a 0.27)
WELL_TO_SUBSTRATE_TIE = 1.0                # NWell to the substrate ring (NW.f 0.24, TGO.b 0.27 from the oxide)
PSD_OVER_ACTIV = 0.18                      # the PCell's pSD beyond its diffusion, across the gate
PSD_BEYOND_GATE = 0.4                      # and along it (pSD.i1)
GROUP_GAP = 1.0                            # between the diffusions of two switch groups
PAD = 0.4                                  # via pads
GATE_PAD_REACH, GATE_PAD_H = 0.2, 0.3      # a one-finger gate's Metal1 pad, as pcells.Row draws it
GATE_STACK_W = 0.5                         # a via stack on a gate pad: 0.5 by 0.3 for M2.d and M3.d (0.144 um2)
TRUNK_FROM_DRAIN = 1.0                     # the first trunk from a unit's drain strip
TRACK_W, TRACK_PITCH = 0.4, 0.4 + 0.3      # channel tracks: Metal2, 0.3 apart
TRUNK_W, TRUNK_PITCH = 0.4, 0.4 + 0.4      # Metal3 trunks over the units' gates
STUB_W = 0.3                               # Metal2 stubs from the drains to the trunks

# Within a unit slot, from the bottom of a full unit's diffusion: the half unit's diffusion is centred,
# and the vdd bus and the drain stubs have their vias inside its strips with room for an endcap.
HALF_Y = (UNIT_W - HALF_W) / 2
VDD_Y = HALF_Y + VIA_SIZE / 2 + 2 * VIA_END
DRAIN_Y = HALF_Y + HALF_W - VIA_SIZE / 2 - 2 * VIA_END
assert DRAIN_Y - STUB_W / 2 - (VDD_Y + PAD / 2) >= MX_SPACE, "the vdd bus and the drain stubs are too close"

DIFFUSION = UNIT_L + STRIP_GAP + 2 * STRIP_OFFSET     # of a single-finger unit
PITCH_X = DIFFUSION + 2 * UNIT_TO_TIE + TIE_W
PITCH_Y = UNIT_W + GATE_REACH + GATE_CLEARANCE

TAILS = ["tail5", "tail4", "tail3", "tail2", "tail1", "tail0", "tail_round", "tail_half"]
TAIL_OF = {**{str(bit): f"tail{bit}" for bit in BITS}, "round": "tail_round", "half": "tail_half"}


def via(cell, level, x, y):
    """One cut between metal level and level + 1."""
    half = VIA_SIZE / 2
    box(cell, CUT[level], x - half, y - half, x + half, y + half)


def tie(cell, x0, y0, x1, y1):
    """A bar of well tie: diffusion (n+ in the well) and Metal1, contacts all along."""
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, METAL[1], x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        cuts(cell, 0, x0 + TIE_CUT_END, y0 + TIE_CUT_EDGE, x1 - TIE_CUT_END, y1 - TIE_CUT_EDGE)
    else:
        cuts(cell, 0, x0 + TIE_CUT_EDGE, y0 + TIE_CUT_END, x1 - TIE_CUT_EDGE, y1 - TIE_CUT_END)


def plan_array():
    """Map inner slots (column, row) to '5' ... '0', 'round', 'half' or None (a spare dummy).

    Bit 0 takes the centre slot and the rounding element's unit and half unit the slots just below and
    above it. The four corners are spare. The other slots go in pairs that mirror each other through the
    centre, nearest first, each pair to the bit that is furthest behind its share of the pairs so far, so
    that every bit spreads from the middle to the edge and keeps its centroid at the centre.
    """
    centre = (COLUMNS // 2, ROWS // 2)
    plan = {centre: "0", (centre[0], centre[1] - 1): "round", (centre[0], centre[1] + 1): "half"}
    for column, row in ((0, 0), (COLUMNS - 1, 0)):
        plan[(column, row)] = plan[(COLUMNS - 1 - column, ROWS - 1 - row)] = None
    pairs = []
    for column in range(COLUMNS):
        for row in range(ROWS):
            mirror = (COLUMNS - 1 - column, ROWS - 1 - row)
            if (column, row) not in plan and (column, row) < mirror:
                distance = math.hypot((column - centre[0]) * PITCH_X, (row - centre[1]) * PITCH_Y)
                pairs.append((distance, (column, row), mirror))
    pairs.sort()
    wanted = {str(bit): count // 2 for bit, count in BITS.items() if count > 1}
    assert sum(wanted.values()) == len(pairs), "the array's slots do not fit the bits"
    given = dict.fromkeys(wanted, 0)
    for n, (_, slot, mirror) in enumerate(pairs):
        bit = max(wanted, key=lambda b: (wanted[b] * (n + 1) / len(pairs) - given[b], int(b)))
        given[bit] += 1
        plan[slot] = plan[mirror] = bit
    return plan


def centroids(plan):
    """Each device kind's centroid from the array's centre, in um."""
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    found = {}
    for (column, row), kind in plan.items():
        if kind is not None:
            found.setdefault(kind, []).append(((column - centre[0]) * PITCH_X, (row - centre[1]) * PITCH_Y))
    return {kind: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots), len(spots))
            for kind, spots in found.items()}


def draw_array(cell, devices, plan):
    """Units and dummies, with the vdd buses, drain stubs, gate stacks and the well ties between the columns.

    Returns marks: the box of the array's tie ring, the tops of the tail trunks, the gate stacks and more.
    """
    marks = {"trunks": {net: [] for net in TAILS}, "vbdac": []}
    total_columns, total_rows = COLUMNS + 2, ROWS + 2
    left = [column * PITCH_X for column in range(total_columns)]
    bottom = [row * PITCH_Y for row in range(total_rows)]
    ring_box = (left[0] - UNIT_TO_TIE - TIE_W, bottom[0] - UNIT_TO_TIE - TIE_W,
                left[-1] + DIFFUSION + UNIT_TO_TIE + TIE_W, bottom[-1] + PITCH_Y + TIE_W)
    marks["ring"] = ring_box

    # trunk positions in every column: one track per tail, counted leftwards from the drain strips
    drain_x = [x + DIFFUSION - STRIP_OFFSET for x in left]
    track_x = {net: -TRUNK_FROM_DRAIN - n * TRUNK_PITCH for n, net in enumerate(TAILS)}
    stubs = {}

    for column in range(total_columns):
        x = left[column] + STRIP_OFFSET
        centre_x = left[column] + DIFFUSION / 2
        for row in range(total_rows):
            y = bottom[row]
            kind = plan.get((column - 1, row - 1)) if 0 < column <= COLUMNS and 0 < row <= ROWS else None
            if kind is None:
                Row(cell, devices, "pmosHV", UNIT_W, [(UNIT_L, "vdd", "dummy")], ["vdd", "vdd"], x, y)
                for sx in (x, x + UNIT_L + STRIP_GAP):
                    via1(cell, sx, y + VDD_Y)
                continue
            net = TAIL_OF[kind]
            w, low = (HALF_W, y + HALF_Y) if kind == "half" else (UNIT_W, y)
            unit = Row(cell, devices, "pmosHV", w, [(UNIT_L, "vbdac", "top")], ["vdd", net], x, low)
            via1(cell, unit.strip_x[0], y + VDD_Y)
            # drain to its trunk
            trunk = drain_x[column] + track_x[net]
            via1(cell, unit.strip_x[1], y + DRAIN_Y)
            wire(cell, 2, trunk, y + DRAIN_Y, unit.strip_x[1], y + DRAIN_Y, STUB_W)
            via(cell, 2, trunk, y + DRAIN_Y)
            stubs.setdefault((column, net), []).append(y + DRAIN_Y)
            # gate to the column's vbdac trunk
            gate_y = unit.gate_y("top")
            stack(cell, centre_x, gate_y, 1, 3, PAD, PAD)
            marks["vbdac"].append((centre_x, gate_y))

        # pSD over the whole column, so that the rows' implants do not leave slits (pSD.b)
        box(cell, PSD, left[column] - PSD_OVER_ACTIV, bottom[0] - PSD_BEYOND_GATE,
            left[column] + DIFFUSION + PSD_OVER_ACTIV, bottom[-1] + UNIT_W + PSD_BEYOND_GATE)

    # trunks, from each net's highest stub in a column down to the channel, which draw() adds
    for (column, net), ys in stubs.items():
        marks["trunks"][net].append((drain_x[column] + track_x[net], max(ys)))

    # well ties: a bar between every two columns (the ring around the array and the switches comes later)
    for column in range(1, total_columns):
        x = left[column] - UNIT_TO_TIE - TIE_W
        tie(cell, x, ring_box[1] + TIE_W, x + TIE_W, ring_box[3] - TIE_W)
    # vdd bus on every row, across the ring and the bars
    for row in range(total_rows):
        y = bottom[row] + VDD_Y
        wire(cell, 2, ring_box[0] + TIE_W / 2, y, ring_box[2] - TIE_W / 2, y, PAD)
        for column in range(total_columns + 1):
            via1(cell, ring_box[0] + TIE_W / 2 + column * PITCH_X, y)
    marks["vdd_rows"] = [bottom[row] + VDD_Y for row in range(total_rows)]
    marks["centre"] = (left[COLUMNS // 2 + 1] + DIFFUSION / 2, bottom[ROWS // 2 + 1] + UNIT_W / 2)
    return marks


def switch_groups():
    """Each group of switches in one diffusion, as (name, fingers, strips)."""
    groups = []
    for bit in BITS:
        tail, count = f"tail{bit}", SWITCHES[bit]
        if count == 1:
            fingers = [(SWITCH_L, f"d{bit}b", "bottom"), (SWITCH_L, f"d{bit}", "bottom")]
            strips = ["trimp", tail, "trimn"]
        else:
            fingers = [(SWITCH_L, f"d{bit}b", "bottom")] * count + [(SWITCH_L, f"d{bit}", "bottom")] * count
            strips = [tail]
            for output in ["trimp"] * (count // 2) + ["trimn"] * (count // 2):
                strips += [output, tail]
        groups.append((f"bit{bit}", fingers, strips))
    for name in ("round", "half"):
        tail = f"tail_{name}"
        groups.append((f"{name}_switches", [(SWITCH_L, f"{name}_pb", "bottom"), (SWITCH_L, f"{name}_nb", "bottom")],
                       ["trimp", tail, "trimn"]))
        groups.append((f"{name}_dump", [(SWITCH_L, f"{name}_n", "bottom"), (SWITCH_L, f"{name}_p", "bottom")],
                       [tail, f"dump_{name}", "dump"]))
    groups.append(("clamp", [(SWITCH_L, "vss", "bottom")], ["vss", "dump"]))
    return groups


def draw(out, folder):
    cell = gdstk.Cell("trim_dac")
    devices = Devices()
    plan = plan_array()
    marks = draw_array(cell, devices, plan)
    ring_box = marks["ring"]

    # channel tracks below the array, top down, then the switches
    tracks = TAILS + ["dump", "trimp", "trimn", "vss"]
    first = ring_box[1] - M1_SPACE - PAD
    track_y = {net: first - n * TRACK_PITCH for n, net in enumerate(tracks)}
    switch_top = track_y[tracks[-1]] - PAD - M1_SPACE
    switch_y = switch_top - SWITCH_W

    groups = switch_groups()
    widths = [len(fingers) * (SWITCH_L + STRIP_GAP) + 2 * STRIP_OFFSET for _, fingers, _ in groups]
    x = marks["centre"][0] - (sum(widths) + GROUP_GAP * (len(groups) - 1)) / 2 + STRIP_OFFSET
    spans = {net: [] for net in tracks}
    gates = []
    for (name, fingers, strips), width in zip(groups, widths):
        row = Row(cell, devices, "pmosHV", SWITCH_W, fingers, strips, x, switch_y)
        for sx, net in zip(row.strip_x, strips):
            if net in track_y:
                top = track_y[net] + PAD / 2
                box(cell, METAL[1], sx - STRIP_HALF, row.y1, sx + STRIP_HALF, top)
                via1(cell, sx, track_y[net])
                spans[net].append(sx)
        for (net, side), centres in row.gates.items():
            if net == "vss":
                # the clamp's gate to its own vss strip
                y = row.gate_y(side)
                box(cell, METAL[1], row.strip_x[0] - STRIP_HALF, y - GATE_PAD_H / 2, centres[0] + GATE_PAD_REACH,
                    y + GATE_PAD_H / 2)
                box(cell, METAL[1], row.strip_x[0] - STRIP_HALF, y - GATE_PAD_H / 2, row.strip_x[0] + STRIP_HALF, row.y0)
                continue
            gates.append((net, sum(centres) / len(centres), row.gate_y(side)))
        x += width + GROUP_GAP

    # well tie ring around the array and the switches, with a bar between them
    lower = switch_y - GATE_REACH - GATE_CLEARANCE - PAD - TIE_W
    outer = (ring_box[0], lower, ring_box[2], ring_box[3])
    ring(cell, *outer, "n", TIE_W)
    tie(cell, outer[0] + TIE_W, ring_box[1], outer[2] - TIE_W, ring_box[1] + TIE_W)
    box(cell, THICKOX, outer[0] - OXIDE_MARGIN, outer[1] - OXIDE_MARGIN, outer[2] + OXIDE_MARGIN, outer[3] + OXIDE_MARGIN)
    well = (outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
    box(cell, NWELL, *well)

    # substrate ring around the well, and the vbdac line above the array inside it
    vbdac_y = outer[3] + WELL_MARGIN + PAD / 2
    substrate = (well[0] - WELL_TO_SUBSTRATE_TIE - TIE_W, well[1] - WELL_TO_SUBSTRATE_TIE - TIE_W,
                 well[2] + WELL_TO_SUBSTRATE_TIE + TIE_W, vbdac_y + PAD / 2 + WELL_TO_SUBSTRATE_TIE + TIE_W)
    ring(cell, *substrate, "p", TIE_W)

    # tails: trunks down to their tracks, which run from the leftmost to the rightmost trunk or strip
    for net in TAILS:
        for tx, top in marks["trunks"][net]:
            wire(cell, 3, tx, track_y[net], tx, top, TRUNK_W)
            via(cell, 2, tx, track_y[net])
            spans[net].append(tx)
    for net, xs in spans.items():
        if xs and net not in ("trimp", "trimn", "vss"):
            wire(cell, 2, min(xs), track_y[net], max(xs), track_y[net], TRACK_W)

    # vbdac: a trunk over each column's gates, joined above the array and brought to the top edge
    columns = sorted({x for x, _ in marks["vbdac"]})
    for cx in columns:
        low = min(y for x, y in marks["vbdac"] if x == cx)
        wire(cell, 3, cx, low, cx, vbdac_y, TRUNK_W)
        via(cell, 2, cx, vbdac_y)
    wire(cell, 2, columns[0], vbdac_y, columns[-1], vbdac_y, TRACK_W)
    middle = columns[len(columns) // 2]
    wire(cell, 3, middle, vbdac_y, middle, substrate[3] - TRUNK_W / 2, TRUNK_W)
    label(cell, "vbdac", 3, middle, substrate[3] - TRUNK_W / 2)

    # outputs to the right edge, vss to the substrate ring and the left edge
    for net in ("trimp", "trimn"):
        wire(cell, 2, min(spans[net]), track_y[net], substrate[2] - TRACK_W / 2, track_y[net], TRACK_W)
        label(cell, net, 2, substrate[2] - TRACK_W / 2, track_y[net])
    wire(cell, 2, substrate[0] + TRACK_W / 2, track_y["vss"], max(spans["vss"]), track_y["vss"], TRACK_W)
    via1(cell, substrate[0] + TIE_W / 2, track_y["vss"])
    label(cell, "vss", 2, substrate[0] + TRACK_W / 2, track_y["vss"])

    # vdd: the middle row's bus to the left edge
    vdd_y = marks["vdd_rows"][len(marks["vdd_rows"]) // 2]
    wire(cell, 2, substrate[0] + PAD / 2, vdd_y, ring_box[0] + TIE_W / 2, vdd_y, PAD)
    label(cell, "vdd", 2, substrate[0] + PAD / 2, vdd_y)

    # switch gates down to the bottom edge
    for net, gx, gy in gates:
        stack(cell, gx, gy, 1, 3, GATE_STACK_W, GATE_PAD_H)
        wire(cell, 3, gx, gy, gx, substrate[1] + TRUNK_W / 2, GATE_PAD_H)
        label(cell, net, 3, gx, substrate[1] + TRUNK_W / 2)

    made = devices.insert(cell, folder)
    x0, y0, x1, y1 = write(cell, made, out)
    units = sum(1 for kind in plan.values() if kind is not None)
    print(f"wrote {out}: {x1 - x0:.2f} um by {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2, "
          f"{len(cell.references)} PCell instances ({units} units and "
          f"{(COLUMNS + 2) * (ROWS + 2) - units} dummies in the array)", flush=True)
    for kind, (cx, cy, count) in sorted(centroids(plan).items()):
        print(f"  {kind:>5}: {count:2d} units, centroid {cx:+.2f} um, {cy:+.2f} um from the centre")
    return plan


def main():
    command_line("trim_dac", draw, PNG, (1000, 720))


if __name__ == "__main__":
    main()
