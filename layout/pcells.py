# Kit PCells and drawing primitives shared by the layout scripts
#
# Each device is one of the kit's own PCells (pmosHV, nmosHV, rppd, cmim), generated once a
# variant through KLayout and read back into gdstk. Placement, matching and wiring stay in
# each block's script.

import argparse
import fcntl
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

# The kit's PCell library writes and removes fixed files in /tmp when it loads, so two KLayout
# runs at once (the planted faults build their layouts side by side) break each other.
PCELL_LOCK = Path(tempfile.gettempdir()) / "sg13g2_pcells.lock"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
GRID = 0.005

# GDS layers of the kit
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
PSD, NWELL, THICKOX, EXTBLOCK = (14, 0), (31, 0), (44, 0), (111, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {0: (6, 0), 1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL_TYPE = 25

# cut size, space and enclosure by the metal above and below
CUT_RULES = {0: (0.16, 0.20, 0.07), 1: (0.19, 0.29, 0.06), 2: (0.19, 0.29, 0.06), 3: (0.19, 0.29, 0.06),
             4: (0.19, 0.29, 0.06), 5: (0.42, 0.42, 0.42)}

# finger of the kit's MOS PCells: contact columns sit at 0.15 and l + 0.53 from its origin
STRIP_OFFSET = 0.15
STRIP_GAP = 0.38
GATE_REACH = 0.50
STRIP_HALF = 0.13


# rppd with b=0: contact head centre and implants (pSD, EXTBlock) past the body's ends, implants past its sides
RPPD_HEAD = 0.28
RPPD_IMPLANT_END = 0.61
RPPD_IMPLANT_SIDE = 0.2


def resistor_heads(y, length):
    """Centres of the lower and upper contact heads of an unbent rppd whose body starts at y."""
    return y - RPPD_HEAD, y + length + RPPD_HEAD


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, level, x0, y0, x1, y1):
    """Fill the rectangle with as many cuts of one level as fit, centred."""
    size, space, _ = CUT_RULES[level]
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    left = (x0 + x1 - nx * size - (nx - 1) * space) / 2
    bottom = (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(cell, CUT[level], x, y, x + size, y + size)


def stack(cell, x, y, low, high, width=0.4, height=0.4):
    """Metal pads from metal low to metal high, centred at (x, y), with cuts between them."""
    for level in range(low, high + 1):
        box(cell, METAL[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for level in range(low, high):
        margin = CUT_RULES[level][2]
        cuts(cell, level, x - width / 2 + margin, y - height / 2 + margin, x + width / 2 - margin, y + height / 2 - margin)


def wire(cell, level, x0, y0, x1, y1, width):
    """A straight wire from one point to another, square ends half its width beyond them."""
    half = width / 2
    if abs(x0 - x1) < 1e-9:
        box(cell, METAL[level], x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    elif abs(y0 - y1) < 1e-9:
        box(cell, METAL[level], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    else:
        raise ValueError(f"wire from ({x0}, {y0}) to ({x1}, {y1}) is not straight")


def via1(cell, x, y):
    box(cell, CUT[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, text, level, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level][0], texttype=LABEL_TYPE))


# Kit PCells
PCELL_SCRIPT = """
import json
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
for name, (pcell, params) in json.loads(open(variants).read()).items():
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise RuntimeError("no PCell " + pcell)
    holder = layout.create_cell(name)
    holder.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    holder.flatten(True)
    print("made", name)
layout.write(out)
"""


def close_slits(cell, layers, gap=0.05):
    """Merge shapes of the layers that lie closer than twice gap, by growing and shrinking them."""
    for layer in layers:
        shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        if not shapes:
            continue
        cell.remove(*shapes)
        grown = gdstk.offset(shapes, gap, join="miter", use_union=True, layer=layer[0], datatype=layer[1])
        cell.add(*gdstk.offset(grown, -gap, join="miter", use_union=True, layer=layer[0], datatype=layer[1]))


class Devices:
    """Kit PCell variants, each generated once by KLayout and read back as a flat gdstk cell."""

    def __init__(self):
        self.wanted = {}
        self.placed = []

    def want(self, pcell, **params):
        name = pcell + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items())).replace(".", "p")
        self.wanted[name] = (pcell, {key: str(value) for key, value in params.items()})
        return name

    def make(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        variants, out, script = folder / "variants.json", folder / "pcells.gds", folder / "pcells.py"
        variants.write_text(json.dumps(self.wanted, indent=1))
        script.write_text(PCELL_SCRIPT)
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT))
        print(f"generating {len(self.wanted)} PCell variants with KLayout", flush=True)
        with open(PCELL_LOCK, "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            done = subprocess.run(["klayout", "-zz", "-rd", f"variants={variants}", "-rd", f"out={out}", "-r", str(script)],
                                  env=environment, capture_output=True, text=True)
        if done.returncode or not out.exists():
            sys.exit(f"KLayout failed on the PCells:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
        library = gdstk.read_gds(str(out))
        made = {cell.name: cell for cell in library.cells if cell.name in self.wanted}
        # The bent rppd (b=3, ps=0.4u) leaves 20 to 40 nm slits in pSD and EXTBlock beside its contact heads,
        # which DRC flags as pSD.b and EXTB.b, so close them.
        for name, cell in made.items():
            if self.wanted[name][0] == "rppd":
                close_slits(cell, [PSD, EXTBLOCK])
        return made

    def place(self, name, x, y, rotation=0.0):
        self.placed.append((name, snap(x), snap(y), rotation))

    def insert(self, top, folder):
        made = self.make(folder)
        for name, x, y, rotation in self.placed:
            top.add(gdstk.Reference(made[name], (x, y), rotation=rotation))
        return list(made.values())


# MOS rows and tie rings
class Row:
    """Fingers of one width in a line, each a one-finger PCell, sharing the contact strips between them.

    fingers holds (l, gate net, side) with side "top" or "bottom" for the gate contact, or "dummy" for an
    end finger whose gate is tied to the outer strip; strips holds the net of every strip.
    """

    def __init__(self, cell, devices, kind, w, fingers, strips, x, y):
        assert len(strips) == len(fingers) + 1
        self.cell, self.w, self.y0, self.y1 = cell, w, y, y + w
        self.strips, self.strip_x = strips, []
        for l, _, _ in fingers:
            self.strip_x.append(x)
            devices.place(devices.want(kind, w=f"{w:g}u", l=f"{l:g}u", ng="1"), x - STRIP_OFFSET, y)
            x += l + STRIP_GAP
        self.strip_x.append(x)
        self.x0, self.x1 = self.strip_x[0] - STRIP_OFFSET, self.strip_x[-1] + STRIP_OFFSET

        # widen the strips for the vias
        for sx in self.strip_x:
            box(cell, METAL[1], sx - STRIP_HALF, y, sx + STRIP_HALF, y + w)

        # contact the gates beyond the diffusion
        self.gates = {}
        for n, (l, net, side) in enumerate(fingers):
            centre = self.strip_x[n] + 0.19 + l / 2
            up = side != "bottom"
            edge = y + w if up else y
            sign = 1 if up else -1
            box(cell, GATPOLY, centre - l / 2, edge, centre + l / 2, edge + sign * GATE_REACH)
            box(cell, CONT, centre - 0.08, edge + sign * 0.27, centre + 0.08, edge + sign * 0.43)
            if side == "dummy":
                outer = self.strip_x[0] - STRIP_HALF if n == 0 else self.strip_x[-1] + STRIP_HALF
                box(cell, METAL[1], outer, edge - 0.3, centre + 0.08 if n == 0 else centre - 0.08, edge + GATE_REACH)
                assert strips[n] == strips[n + 1] == (strips[0] if n == 0 else strips[-1])
            else:
                self.gates.setdefault((net, side), []).append(centre)
        for (net, side), centres in self.gates.items():
            middle = self.gate_y(side)
            reach = 0.13 if max(centres) - min(centres) > 0.1 else 0.2
            box(cell, METAL[1], min(centres) - reach, middle - 0.15, max(centres) + reach, middle + 0.15)

    def gate_y(self, side):
        return self.y1 + 0.35 if side == "top" else self.y0 - 0.35

    def bus(self, net, offset, left=None, right=None, width=0.6):
        """An M2 bus across the row, with a via on every strip of the net."""
        y = self.y0 + offset
        left = self.x0 - 0.2 if left is None else left
        right = self.x1 + 0.2 if right is None else right
        box(self.cell, METAL[2], left, y - width / 2, right, y + width / 2)
        for sx, strip in zip(self.strip_x, self.strips):
            if strip == net:
                via1(self.cell, sx, y)
        return y

    def tied(self, net, offset, outer):
        """A bus of the ring's net, across the ring and with a via on each of its sides."""
        y = self.bus(net, offset, left=outer[0], right=outer[2])
        for x in (outer[0] + 0.3, outer[2] - 0.3):
            via1(self.cell, x, y)
        return y

    def gate_exit(self, net, side, to_x, width=0.4):
        """Take the gate bus up to M2 at its end nearer to to_x and run it there."""
        centres = self.gates[(net, side)]
        start = min(centres) if to_x < min(centres) else max(centres)
        y = self.gate_y(side)
        via1(self.cell, start, y)
        wire(self.cell, 2, start, y, to_x, y, width)
        return y


def ring(cell, x0, y0, x1, y1, kind, width=0.6):
    """A tie ring of diffusion and Metal1, outer edges given; kind "p" is a substrate tie, "n" a well tie."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for n, (a, b, c, d) in enumerate(sides):
        box(cell, ACTIV, a, b, c, d)
        box(cell, METAL[1], a, b, c, d)
        if n < 2:
            cuts(cell, 0, a + 0.3, b + 0.07, c - 0.3, d - 0.07)
        else:
            cuts(cell, 0, a + 0.07, b + 0.3, c - 0.07, d - 0.3)
    if kind == "p":
        margin = 0.1
        box(cell, PSD, x0 - margin, y0 - margin, x1 + margin, y0 + width + margin)
        box(cell, PSD, x0 - margin, y1 - width - margin, x1 + margin, y1 + margin)
        box(cell, PSD, x0 - margin, y0 - margin, x0 + width + margin, y1 + margin)
        box(cell, PSD, x1 - width - margin, y0 - margin, x1 + margin, y1 + margin)


# rings of enclose(): margin past the row's ends, clearance and width, and the oxide and well past the ring
ROW_MARGIN = 0.2
RING_CLEARANCE = 1.0
RING_WIDTH = 0.6
OXIDE_PAST_RING = 0.4
WELL_PAST_RING = 0.7


def enclose(cell, rows, kind, clearance=RING_CLEARANCE, width=RING_WIDTH):
    """Ring rows with ties (a substrate tie for NMOS, a well tie and the well for PMOS), thick oxide over all."""
    x0 = min(row.x0 for row in rows) - ROW_MARGIN - clearance - width
    x1 = max(row.x1 for row in rows) + ROW_MARGIN + clearance + width
    y0 = min(row.y0 for row in rows) - GATE_REACH - clearance - width
    y1 = max(row.y1 for row in rows) + GATE_REACH + clearance + width
    ring(cell, x0, y0, x1, y1, kind, width)
    box(cell, THICKOX, x0 - OXIDE_PAST_RING, y0 - OXIDE_PAST_RING, x1 + OXIDE_PAST_RING, y1 + OXIDE_PAST_RING)
    if kind == "n":
        box(cell, NWELL, x0 - WELL_PAST_RING, y0 - WELL_PAST_RING, x1 + WELL_PAST_RING, y1 + WELL_PAST_RING)
    return x0, y0, x1, y1


def guard(cell, inner, width=RING_WIDTH):
    """A substrate-tie ring in thin oxide around a rectangle, given its inner edges; returns its outer edges."""
    x0, y0, x1, y1 = inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width
    ring(cell, x0, y0, x1, y1, "p", width)
    return x0, y0, x1, y1


def write(cell, made, out):
    """Move the cell's lower left corner to the origin and write it with its PCells; return its size."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x0, -y0)
    for text in cell.labels:
        text.origin = (snap(text.origin[0] - x0), snap(text.origin[1] - y0))
    for reference in cell.references:
        reference.origin = (snap(reference.origin[0] - x0), snap(reference.origin[1] - y0))
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *made)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return x0, y0, x1, y1


RENDER_SCRIPT = """
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
for layer in view.each_layer():
    if layer.source_layer in (51, 52, 63):
        layer.visible = False
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, int(width), int(height))
"""


def render(gds, png, width=1000, height=900):
    """Draw the layout with the kit's layer colours into a PNG."""
    with tempfile.TemporaryDirectory(prefix="layout_png_") as folder:
        script = Path(folder) / "render.py"
        script.write_text(RENDER_SCRIPT)
        arguments = {"gds": gds.resolve(), "png": png.resolve(), "lyp": KIT / "tech" / "sg13g2.lyp", "width": width, "height": height}
        png.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["klayout", "-zz", *(word for key, value in arguments.items() for word in ("-rd", f"{key}={value}")),
                        "-r", str(script)], check=True)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


def command_line(cell, draw, png, size):
    """Draw a leaf into --out, and with --png also render the committed picture."""
    parser = argparse.ArgumentParser(
        description=f"Draw the {cell} cell into a GDS file; with --png also generate {png}.")
    parser.add_argument("--out", type=Path, default=Path(f"build/gds/{cell}.gds"))
    parser.add_argument("--png", type=Path, nargs="?", const=png,
                        help=f"also render the layout to this PNG (default {png}), which generates the committed picture")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory(prefix=f"{cell}_pcells_") as folder:
        draw(args.out, Path(folder))
    if args.png:
        render(args.out, args.png, *size)
