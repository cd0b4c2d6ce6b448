# gain_network layout

from pathlib import Path

import gdstk

from pcells import (CUT, GATE_REACH, RING_CLEARANCE, RING_WIDTH, ROW_MARGIN, RPPD_IMPLANT_END, RPPD_IMPLANT_SIDE,
                    STRIP_GAP, STRIP_OFFSET, WELL_PAST_RING, Devices, Row, box, command_line, enclose, guard, label,
                    resistor_heads, stack, via1, wire, write)

PNG = Path("doc/plots/gain_network_layout.png")

# Devices, as in spice/gain_network.spice
UNIT_W, RIN_L, RF_L = 2.0, 114.33, 115.1
SWITCH_W = 4.0
SWITCH_L = {"nmosHV": 0.45, "pmosHV": 0.4}

# Array of 20 units in one row, a dummy at each end. Each group is a pair of units mirrored through the
# centre, listed here from the centre outwards. The sides take turns (p n n p) so that both sit at about
# the same distance from the centre, and the input units lie between branches a, b and c, d.
PAIRS = ["rf_pa", "rf_na", "rf_nb", "rf_pb", "rin_p", "rin_n", "rf_nc", "rf_pc", "rf_pd", "rf_nd"]
UNITS = 2 * len(PAIRS)

# Rules and clearances (um)
UNIT_GAP = 1.0                  # between unit bodies, leaves 0.6 between SalBlocks (Sal.b 0.42)
UNIT_TO_RING = 1.0              # implants of the end units to the guard ring (EXTB.c 0.31 to its pSD)
HEAD_TO_TRACK = 0.9             # a contact head to the nearest channel track, past the PCell's implants
TRACK_W, TRACK_PITCH = 0.4, 0.4 + 0.3      # Metal2 channel tracks, 0.3 apart (M2.b 0.21)
STUB_W = 0.4                    # Metal1 stubs from the heads, Metal3 stubs from the switches
TRACK_TO_RING = 0.6             # last track to the guard ring's inner edge
BLOCK_GAP = 1.5                 # guard ring to the switch rings (NW.f1 0.62 past the well's 0.7)
SWITCH_SPACE = 2.0              # between the rings of two switch blocks of one side (TGO.e 0.86 past the oxide)
WELL_SPACE = 1.8                # NW.b1, between the two sides' wells
GROUP_GAP = 1.0                 # between the diffusions of a block's two rows
PAD = 0.4                       # via stacks on a bus or a ring
GATE_STACK_W, GATE_STACK_H = 0.5, 0.3      # a via stack on a gate pad, for M2.d and M3.d
EXIT = 0.6                      # a row's end strip to the Metal3 drop of its bottom gate bus
BUS_Y = {"br": 0.8, "in": 2.0, "sum": 3.2}  # over a switch row's diffusion: branch stacks, replica and summing buses
GATE_CHANNEL_CLEARANCE = 0.7    # the switches' wells to the gate tracks above them

PITCH = UNIT_W + UNIT_GAP
SIDES = {-1: "p", 1: "n"}
OUTPUT_OF = {"p": "outn", "n": "outp"}

# Channel tracks, nearest the array first. Nets of the p side left of the axis and of the n side right of
# it share a track, so that the two sides' wires are mirror images.
TOP_TRACKS = [("outp", "outn"), ("in_p",), ("in_n",), ("br_pa", "br_na"), ("br_pb", "br_nb"), ("br_pc", "br_nc"),
              ("br_pd", "br_nd"), ("sum_p", "sum_n"), ("vdd",), ("vss",)]
BOTTOM_TRACKS = [("inp",), ("inn",)] + [(f"mid_{side}{branch}",) for side in "pn" for branch in "abcd"]
GATE_TRACKS = [("cal",), ("calb",), ("rf_half",), ("rf_halfb",), ("rf_quarter",), ("rf_quarterb",)]
PIN_SIDE = {"inp": -1, "inn": 1, "outp": -1, "outn": 1, "sum_p": -1, "sum_n": 1, "vss": -1, "vdd": 1,
            **{net: -1 for (net,) in GATE_TRACKS}}


def plan_array():
    """Each of the 20 inner slots, left to right, as (group, bottom net, top net).

    A feedback branch is two units in series: the first from its switch (br) to the middle node, the second
    from the middle node to the output. The p side's first units sit left of the centre and the n side's
    right of it, so that each side's branch ends face its own switches.
    """
    plan = [None] * UNITS
    for k, group in enumerate(PAIRS):
        left, right = UNITS // 2 - 1 - k, UNITS // 2 + k
        kind, branch = group.split("_")
        side = branch[0]
        if kind == "rin":
            plan[left] = plan[right] = (group, f"in{side}", f"in_{side}")
            continue
        first, second = (group, f"mid_{branch}", f"br_{branch}"), (group, f"mid_{branch}", OUTPUT_OF[side])
        plan[left], plan[right] = (first, second) if side == "p" else (second, first)
    return plan


def centroids(plan):
    """Each group's centroid from the array's centre, in um, with its unit count."""
    centre = (UNITS - 1) / 2
    found = {}
    for n, (group, _, _) in enumerate(plan):
        found.setdefault(group, []).append((n - centre) * PITCH)
    return {group: (sum(spots) / len(spots), len(spots)) for group, spots in found.items()}


class Channel:
    """Metal2 tracks, reached by Metal1 stubs from the array and Metal3 stubs from the switches."""

    def __init__(self, cell, tracks, first_y, step):
        self.cell = cell
        self.y = {net: first_y + n * step for n, nets in enumerate(tracks) for net in nets}
        self.xs = {net: [] for net in self.y}

    def metal1_stub(self, net, x, y):
        wire(self.cell, 1, x, y, x, self.y[net], STUB_W)
        via1(self.cell, x, self.y[net])
        self.xs[net].append(x)

    def metal3_stub(self, net, x, y):
        wire(self.cell, 3, x, self.y[net], x, y, STUB_W)
        via(self.cell, 2, x, self.y[net])
        self.xs[net].append(x)

    def draw(self, edges):
        """Each net from its leftmost to its rightmost stub, and a pin's net on to its edge of the cell."""
        spans = {}
        for net, xs in self.xs.items():
            assert xs, f"no stub reaches the {net} track"
            left, right = min(xs), max(xs)
            if net in PIN_SIDE:
                end = edges[0] + TRACK_W / 2 if PIN_SIDE[net] < 0 else edges[1] - TRACK_W / 2
                left, right = min(left, end), max(right, end)
                label(self.cell, net, 2, end, self.y[net])
            wire(self.cell, 2, left, self.y[net], right, self.y[net], TRACK_W)
            spans[net] = (left, right)

        # check that the two nets of a shared track stay apart
        for net, (left, right) in spans.items():
            for other, (other_left, other_right) in spans.items():
                if net < other and self.y[net] == self.y[other]:
                    gap = max(other_left - right, left - other_right) - TRACK_W
                    assert gap >= TRACK_PITCH - TRACK_W, f"{net} and {other} overlap on their shared track"


def via(cell, level, x, y):
    """One cut between metal level and level + 1."""
    half = 0.095
    box(cell, CUT[level], x - half, y - half, x + half, y + half)


def draw_array(cell, devices, plan, bottom, top):
    """Units and the two end dummies, their heads on the channels, the dummies' heads on the guard ring."""
    heads = {}
    for slot in range(UNITS + 2):
        x = slot * PITCH
        if 0 < slot <= UNITS:
            group, low_net, high_net = plan[slot - 1]
            length = RIN_L if group.startswith("rin") else RF_L
        else:
            low_net = high_net = "vss"
            length = RF_L
        y = (RF_L - length) / 2
        devices.place(devices.want("rppd", w=f"{UNIT_W:g}u", l=f"{length:g}u", b="0"), x, y)
        low, high = resistor_heads(y, length)
        heads[slot] = (x + UNIT_W / 2, low, high)
        if low_net == "vss":
            continue
        bottom.metal1_stub(low_net, x + UNIT_W / 2, low)
        top.metal1_stub(high_net, x + UNIT_W / 2, high)
    return heads


def switch_rows(kind, side):
    """The two rows of one kind of switch on one side, left to right on the p side, as (fingers, strips).

    The first row holds branch a's switch, the replica's four fingers and branch b's switch, which share the
    summing node's strips; the second holds branches c and d, which share one enable.
    """
    l = SWITCH_L[kind]
    enables = {"nmosHV": ("calb", "rf_half", "rf_quarter", "vdd"), "pmosHV": ("cal", "rf_halfb", "rf_quarterb", "vss")}
    first, second, third, replica = enables[kind]
    fingers = [(l, first, "top")] + [(l, replica, "bottom")] * 4 + [(l, second, "top")]
    strips = [f"br_{side}a", f"sum_{side}", f"in_{side}", f"sum_{side}", f"in_{side}", f"sum_{side}", f"br_{side}b"]
    return [(fingers, strips), ([(l, third, "top")] * 2, [f"br_{side}c", f"sum_{side}", f"br_{side}d"])]


def span(fingers):
    return sum(l + STRIP_GAP for l, _, _ in fingers) + 2 * STRIP_OFFSET


def draw_block(cell, devices, kind, sign, inner, y, channel, gates):
    """One side's switches of one kind in their ring, from inner (the ring's edge nearer the axis) outwards.

    Returns the ring's outer edges.
    """
    side = SIDES[sign]
    rows = switch_rows(kind, side)
    if sign > 0:
        rows = [(fingers[::-1], strips[::-1]) for fingers, strips in reversed(rows)]
    reach = ROW_MARGIN + RING_CLEARANCE + RING_WIDTH
    total = sum(span(fingers) for fingers, _ in rows) + GROUP_GAP * (len(rows) - 1) + 2 * reach
    x = (inner - total if sign < 0 else inner) + reach
    placed = []
    for fingers, strips in rows:
        placed.append(Row(cell, devices, kind, SWITCH_W, fingers, strips, x + STRIP_OFFSET, y))
        x += span(fingers) + GROUP_GAP
    outer = enclose(cell, placed, "p" if kind == "nmosHV" else "n")

    # strips: branch ends straight down, replica and summing strips on buses first
    for row in placed:
        for net, offset in ((f"in_{side}", BUS_Y["in"]), (f"sum_{side}", BUS_Y["sum"])):
            if net in row.strips:
                bus_y = row.bus(net, offset)
                xs = [sx for sx, strip in zip(row.strip_x, row.strips) if strip == net]
                drop = xs[len(xs) // 2]
                stack(cell, drop, bus_y, 2, 3, PAD, PAD)
                channel.metal3_stub(net, drop, bus_y)
        for sx, strip in zip(row.strip_x, row.strips):
            if strip.startswith("br_"):
                stack(cell, sx, row.y0 + BUS_Y["br"], 1, 3, PAD, PAD)
                channel.metal3_stub(strip, sx, row.y0 + BUS_Y["br"])

        # gates: enables up to the gate channel, the replica's supply down to the track
        for (net, where), centres in row.gates.items():
            if where == "bottom":
                end = row.x0 - EXIT if sign < 0 else row.x1 + EXIT
                gate_y = row.gate_exit(net, where, end)
                stack(cell, end, gate_y, 2, 3, PAD, PAD)
                channel.metal3_stub(net, end, gate_y)
                continue
            gx = sum(centres) / len(centres)
            gate_y = row.gate_y(where)
            stack(cell, gx, gate_y, 1, 3, GATE_STACK_W, GATE_STACK_H)
            gates.append((net, gx, gate_y))

    # ring to its supply's track, from the outer corner
    corner = outer[0] + RING_WIDTH / 2 if sign < 0 else outer[2] - RING_WIDTH / 2
    ring_y = outer[1] + RING_WIDTH / 2
    stack(cell, corner, ring_y, 1, 3, PAD, PAD)
    channel.metal3_stub("vss" if kind == "nmosHV" else "vdd", corner, ring_y)
    return outer


def draw(out, folder):
    cell = gdstk.Cell("gain_network")
    devices = Devices()
    plan = plan_array()

    # channels below and above the array
    bottom = Channel(cell, BOTTOM_TRACKS, -RPPD_IMPLANT_END - HEAD_TO_TRACK - TRACK_W / 2, -TRACK_PITCH)
    top = Channel(cell, TOP_TRACKS, RF_L + RPPD_IMPLANT_END + HEAD_TO_TRACK + TRACK_W / 2, TRACK_PITCH)
    heads = draw_array(cell, devices, plan, bottom, top)

    # guard ring at vss around the array and both channels, the dummies' heads on its sides
    inner = (-RPPD_IMPLANT_SIDE - UNIT_TO_RING, min(bottom.y.values()) - TRACK_W / 2 - TRACK_TO_RING,
             (UNITS + 1) * PITCH + UNIT_W + RPPD_IMPLANT_SIDE + UNIT_TO_RING,
             max(top.y.values()) + TRACK_W / 2 + TRACK_TO_RING)
    ring = guard(cell, inner)
    for slot, edge in ((0, ring[0] + RING_WIDTH / 2), (UNITS + 1, ring[2] - RING_WIDTH / 2)):
        x, low, high = heads[slot]
        for y in (low, high):
            wire(cell, 1, edge, y, x, y, 0.3)
    top.xs["vss"].append(ring[0] + RING_WIDTH / 2)
    via1(cell, ring[0] + RING_WIDTH / 2, top.y["vss"])

    # switches above the ring, mirrored about the array's axis: PMOS nearer the axis, NMOS outside them
    axis = ((UNITS + 1) * PITCH + UNIT_W) / 2
    row_y = ring[3] + BLOCK_GAP + WELL_PAST_RING + RING_WIDTH + RING_CLEARANCE + GATE_REACH
    gates = []
    tops = []
    for sign in SIDES:
        well_edge = axis + sign * WELL_SPACE / 2
        pmos = draw_block(cell, devices, "pmosHV", sign, well_edge + sign * WELL_PAST_RING, row_y, top, gates)
        inner_edge = pmos[0] if sign < 0 else pmos[2]
        nmos = draw_block(cell, devices, "nmosHV", sign, inner_edge + sign * (WELL_PAST_RING + SWITCH_SPACE), row_y,
                          top, gates)
        tops += [pmos[3] + WELL_PAST_RING, nmos[3]]

    # enables: gate stacks up to their tracks
    enables = Channel(cell, GATE_TRACKS, max(tops) + GATE_CHANNEL_CLEARANCE + TRACK_W / 2, TRACK_PITCH)
    for net, gx, gy in gates:
        wire(cell, 3, gx, gy, gx, enables.y[net], STUB_W)
        via(cell, 2, gx, enables.y[net])
        enables.xs[net].append(gx)

    edges = (ring[0], ring[2])
    for channel in (bottom, top, enables):
        channel.draw(edges)

    made = devices.insert(cell, folder)
    x0, y0, x1, y1 = write(cell, made, out)
    print(f"wrote {out}: {x1 - x0:.2f} um by {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2, "
          f"{len(cell.references)} PCell instances ({UNITS} units and 2 dummies in the array)", flush=True)
    for group, (cx, count) in sorted(centroids(plan).items()):
        print(f"  {group:>5}: {count:2d} units, centroid {cx:+.2f} um from the centre")
    return plan


def main():
    command_line("gain_network", draw, PNG, (600, 1000))


if __name__ == "__main__":
    main()
