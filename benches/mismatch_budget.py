#!/usr/bin/env python3
"""Untrimmed offset and output common mode of mace-driver by source of mismatch."""

import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import ngspice, offset  # noqa: E402

POINTS_FILE = "budget_points.txt"
NETLIST_FILE = "budget_cells.spice"
MASK_PARAMETER = "mmx"
KIT_SIGMA = "(mm_ok != 1 ? 0 : 1)"

# Groups in the order of the report
GROUPS = (
    ("pair", "Input pair"),
    ("loads", "First-stage loads"),
    ("second_stage", "Second-stage NMOS"),
    ("second_loads", "Second-stage PMOS loads and cascodes"),
    ("ota_tail", "OTA tail and its cascode"),
    ("equaliser", "Equaliser"),
    ("nulling", "Nulling resistors"),
    ("cmfb_pair", "CMFB error pair"),
    ("cmfb_diode", "CMFB diode"),
    ("cmfb_idle", "CMFB idle-side diode"),
    ("cmfb_tail", "CMFB tail and its cascode"),
    ("cmfb_sense", "CMFB sense resistors"),
    ("dac_msb", "Trim DAC, bit 5 units"),
    ("dac_lsb", "Trim DAC, units of bits 0 to 4 and the rounding element"),
    ("dac_switches", "Trim DAC, switches and dump path"),
    ("bias", "Bias"),
    ("cal_switches", "Calibration switches"),
    ("gain_network", "Gain network resistors"),
    ("comparator", "Comparator"),
    ("level_shifters", "Level shifters"),
    ("dummies", "Shorted dummies"),
)
GROUP_NAMES = tuple(name for name, _ in GROUPS)
MASKS = ("all", "none") + GROUP_NAMES
TOTAL_MASKS = ("all", "none")

# Schematic devices of ota and cmfb by name
SCHEMATIC_DEVICES = {
    "ota": {"xmt": "ota_tail", "xmtc": "ota_tail", "xm1": "pair", "xm2": "pair", "xm3": "loads", "xm4": "loads",
            "xme1": "equaliser", "xme2": "equaliser", "xm7": "second_stage", "xm8": "second_stage",
            "xm9": "second_loads", "xm9c": "second_loads", "xm10": "second_loads", "xm10c": "second_loads",
            "xrz1": "nulling", "xrz2": "nulling"},
    "cmfb": {"xrs1": "cmfb_sense", "xrs2": "cmfb_sense", "xmt": "cmfb_tail", "xmtc": "cmfb_tail",
             "xm1": "cmfb_pair", "xm2": "cmfb_pair", "xm3": "cmfb_diode", "xm4": "cmfb_idle"},
}
CELL_GROUPS = {"bias": "bias", "cal_switches": "cal_switches", "comparator": "comparator",
               "level_up": "level_shifters", "level_down": "level_shifters", "gain_network": "gain_network"}
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODEL = "rppd"
POINT_LINE = re.compile(r"^(\w+?)_(vd|cm)\s*=\s*(\S+)\s*$")

DECK = """\
.param ripple=0 code={code} gain=2
{mask_parameters}

* input at vocm through 50 ohm
rsp vcm_src inp 50
rsn vcm_src inn 50

* spare buffers for the logic's done, saturated and busy outputs
* The kit draws mismatch in netlist order, so these keep the driver bench's draws (model_offset.py).
xspare_done spare_done 0 vddl 0 sg13g2_buf_2
xspare_saturated spare_saturated 0 vddl 0 sg13g2_buf_2
xspare_busy spare_busy 0 vddl 0 sg13g2_buf_2

xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0 mace_driver

.control
set num_threads=1
{masks}
.endc
"""


class BudgetError(RuntimeError):
    """A netlist, library or result that the budget cannot use."""


# Kit libraries with a mask on every mismatch draw

def split_arguments(text, start):
    """Arguments of a call whose opening parenthesis ends just before start, and the index of its close."""
    depth = 0
    arguments = []
    begin = start
    for index in range(start, len(text)):
        character = text[index]
        if character == "(":
            depth += 1
        elif character == ")":
            if depth == 0:
                arguments.append(text[begin:index])
                return arguments, index
            depth -= 1
        elif character == "," and depth == 0:
            arguments.append(text[begin:index])
            begin = index + 1
    raise BudgetError("unbalanced parentheses in a kit expression")


def masked_draws(text):
    """The kit's agauss and gauss draws scaled by the device parameter mmx, and how many were found.

    Every draw is still taken with a unit sigma divisor, so a device with mmx=0 consumes the same
    random numbers as with mmx=1 and the devices after it keep their draws.
    """
    pieces = []
    position = 0
    count = 0
    for found in re.finditer(r"\b(a?gauss)\(", text):
        if found.start() < position:
            continue
        arguments, close = split_arguments(text, found.end())
        if len(arguments) != 3 or arguments[2].strip() != KIT_SIGMA:
            continue
        nominal, variation = arguments[0].strip(), arguments[1].strip()
        pieces.append(text[position:found.start()])
        pieces.append(f"(({nominal})+{MASK_PARAMETER}*({found.group(1)}({nominal}, {variation}, 1)-({nominal})))")
        position = close + 1
        count += 1
    pieces.append(text[position:])
    return "".join(pieces), count


def absolute_includes(text, folder, local=None):
    """A kit file's .include lines pointed at the kit folder, or at local copies by name."""
    local = local or {}

    def replace(found):
        name = found.group(1)
        return f".include {local.get(name, pathlib.Path(folder) / name)}"
    return re.sub(r"^(?:\s*)\.include\s+(\S+)", lambda found: "  " + replace(found), text, flags=re.MULTILINE)


def masked_mos_library(kit_folder, out_folder):
    """Copies of cornerMOShv.lib and sg13g2_moshv_mod_mismatch.lib with masked draws; the corner file's path."""
    source = pathlib.Path(kit_folder) / "sg13g2_moshv_mod_mismatch.lib"
    text, count = masked_draws(source.read_text())
    if count == 0 or KIT_SIGMA in text:
        raise BudgetError(f"{source} holds no mismatch draw in the expected form")
    text, headers = re.subn(r"^(\.subckt sg13_hv_[np]mos d g s b\n\+[^\n]*)", rf"\1 {MASK_PARAMETER}=1", text,
                            flags=re.MULTILINE | re.IGNORECASE)
    if headers != 2:
        raise BudgetError(f"{source}: expected the parameter lines of sg13_hv_nmos and sg13_hv_pmos")
    model = pathlib.Path(out_folder) / "masked_moshv_mod_mismatch.lib"
    model.write_text(absolute_includes(text, kit_folder))
    corner = pathlib.Path(out_folder) / "masked_cornerMOShv.lib"
    corner_text = (pathlib.Path(kit_folder) / "cornerMOShv.lib").read_text()
    corner.write_text(absolute_includes(corner_text, kit_folder, {"sg13g2_moshv_mod_mismatch.lib": model}))
    return corner


def masked_resistor_library(kit_folder, out_folder):
    """Copies of cornerRES.lib and resistors_mod_mismatch.lib with masked draws; the corner file's path."""
    source = pathlib.Path(kit_folder) / "resistors_mod_mismatch.lib"
    text, count = masked_draws(source.read_text())
    if count == 0 or KIT_SIGMA in text:
        raise BudgetError(f"{source} holds no mismatch draw in the expected form")
    text, headers = re.subn(r"^(\.param [^\n]*\bmm_ok=1\b[^\n]*)", rf"\1 {MASK_PARAMETER}=1", text,
                            flags=re.MULTILINE)
    if headers == 0:
        raise BudgetError(f"{source}: no resistor parameter line with mm_ok")
    model = pathlib.Path(out_folder) / "masked_resistors_mod_mismatch.lib"
    model.write_text(absolute_includes(text, kit_folder))
    corner = pathlib.Path(out_folder) / "masked_cornerRES.lib"
    corner_text = (pathlib.Path(kit_folder) / "cornerRES.lib").read_text()
    corner.write_text(absolute_includes(corner_text, kit_folder, {"resistors_mod_mismatch.lib": model}))
    return corner


def masked_header(header_text, out_folder):
    """The sign-off header with the hv MOS and resistor libraries replaced by masked copies.

    A header without their mismatch sections is a run without samples, which the budget cannot split.
    The lv MOS and the MIM capacitors keep the kit's own draws: the first serve only the logic's
    buffers and the second bear on no operating point.
    """
    replaced = {}
    lines = []
    for line in header_text.splitlines():
        found = re.match(r"^\.lib\s+(\S+)/(cornerMOShv|cornerRES)\.lib\s+(\w+)\s*$", line.strip(), re.IGNORECASE)
        if found:
            folder, kind, section = found.groups()
            if not section.endswith("_mismatch"):
                raise BudgetError(f"the header loads {kind}.lib section {section}, which draws no mismatch; "
                                  "run the bench with samples")
            make = masked_mos_library if kind == "cornerMOShv" else masked_resistor_library
            line = f".lib {make(folder, out_folder)} {section}"
            replaced[kind] = True
        lines.append(line)
    missing = {"cornerMOShv", "cornerRES"} - set(replaced)
    if missing:
        raise BudgetError(f"the header loads no {' or '.join(sorted(missing))}.lib")
    return "\n".join(lines) + "\n"


# Device groups

def joined_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_terms(line):
    """Name, terminal nets and model of a kit MOS or rppd instance line, else None."""
    code = line.split(";", 1)[0].split()
    if len(code) >= 6 and code[0][0] in "xX" and code[5].lower() in MOS_MODELS:
        return code[0], [net.lower() for net in code[1:5]], code[5].lower()
    if len(code) >= 5 and code[0][0] in "xX" and code[4].lower() == RESISTOR_MODEL:
        return code[0], [net.lower() for net in code[1:4]], RESISTOR_MODEL
    return None


def extracted_core_group(nets, model):
    """Group of a device of the extracted ota_core, from its nets."""
    if model == RESISTOR_MODEL:
        if "xcmfb_vcm" in nets[:2]:
            return "cmfb_sense"
        if {"xota_comp_p", "xota_comp_n"} & set(nets[:2]):
            return "nulling"
        return None
    drain, gate, source, bulk = nets
    channel = {drain, source}
    if len({drain, gate, source, bulk}) == 1:
        return "dummies"
    if gate in ("gate_p", "gate_n"):
        return "pair"
    if gate in ("eq", "eqb"):
        return "equaliser"
    if model == "sg13_hv_nmos":
        if gate == "cmc":
            return "loads"
        if gate == "cmc_fb":
            return "cmfb_diode"
        if gate == "xcmfb_dummy":
            return "cmfb_idle"
        if gate in ("trimp", "trimn") and channel & {"outp", "outn"}:
            return "second_stage"
        return None
    if gate in ("xcmfb_vcm", "vocm"):
        return "cmfb_pair"
    if "xcmfb_tail_c" in channel:
        return "cmfb_tail"
    if "xota_tail_c" in channel:
        return "ota_tail"
    if channel & {"xota_outp_c", "xota_outn_c"}:
        return "second_loads"
    return None


def dac_msb_net(lines):
    """The tail net of the DAC's bit 5: tail5 where the netlist names it, else the net of the most units.

    The netlist that the benches simulate comes from Magic and names the tails by position, so
    there bit 5's tail is the one that the most unit sources (gate on vbdac) feed.
    """
    units = {}
    cell = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            cell = words[1].lower() if words[0].lower() == ".subckt" else None
        terms = device_terms(line)
        if cell != "trim_dac" or terms is None or terms[2] != "sg13_hv_pmos":
            continue
        drain, gate, source, bulk = terms[1]
        if gate == "vbdac" and len({drain, gate, source, bulk}) > 1:
            tail = drain if source == "vdd" else source
            units[tail] = units.get(tail, 0) + 1
    if not units or "tail5" in units:
        return "tail5"
    counts = sorted(units.values(), reverse=True)
    if len(counts) > 1 and counts[0] == counts[1]:
        raise BudgetError("no single tail net of the trim DAC feeds the most units")
    return max(units, key=units.get)


def dac_group(nets, model, msb_net="tail5"):
    """Group of a device of the trim DAC, drawn or schematic, from its nets."""
    if model != "sg13_hv_pmos":
        return None
    drain, gate, source, bulk = nets
    if len({drain, gate, source, bulk}) == 1:
        return "dummies"
    if gate == "vbdac":
        return "dac_msb" if msb_net in (drain, source) else "dac_lsb"
    return "dac_switches"


def device_group(cell, name, nets, model, msb_net="tail5"):
    """Group of one device line inside the subcircuit cell, or None where no rule covers it."""
    if cell == "ota_core":
        return extracted_core_group(nets, model)
    if cell in SCHEMATIC_DEVICES:
        return SCHEMATIC_DEVICES[cell].get(name.lower())
    if cell == "trim_dac":
        return dac_group(nets, model, msb_net)
    return CELL_GROUPS.get(cell)


def masked_netlist(text):
    """The netlist with mmx={mm_GROUP} on every kit MOS and rppd line, and the count of devices by group.

    Kit devices that no rule places stop the bench, so that no mismatch is left out of the budget.
    """
    lines = []
    counts = {name: 0 for name in GROUP_NAMES}
    cell = None
    source_lines = joined_lines(text)
    msb_net = dac_msb_net(source_lines)
    for line in source_lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        terms = device_terms(line)
        if terms is not None:
            name, nets, model = terms
            group = device_group(cell, name, nets, model, msb_net)
            if group is None:
                raise BudgetError(f"no group for {name} ({model} on {' '.join(nets)}) in {cell or 'the top level'}")
            code, _, comment = line.partition(";")
            line = f"{code.rstrip()} {MASK_PARAMETER}={{mm_{group}}}" + (f" ;{comment}" if comment else "")
            counts[group] += 1
        lines.append(line)
    return "\n".join(lines) + "\n", counts


# Deck and results

def mask_steps(points, masks=MASKS):
    """Control lines that set each mask, take the operating point and print its output."""
    lines = []
    for mask in masks:
        lines.append(f"* mismatch of {mask}")
        for group in GROUP_NAMES:
            on = mask == "all" or mask == group
            lines.append(f"alterparam mm_{group} = {int(on)}")
        lines += ["reset", "op",
                  f"let {mask}_vd = v(outp)-v(outn)",
                  f"let {mask}_cm = (v(outp)+v(outn))/2-v(vocm)",
                  f"print {mask}_vd {mask}_cm >> {points}"]
    return "\n".join(lines)


def read_points(path, masks=MASKS):
    """Differential output and common-mode error in volts by mask, from the deck's print lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} was not written")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        found = POINT_LINE.match(line)
        if not found or found.group(1) not in masks:
            raise BudgetError(f"{path}:{number}: unreadable line '{line.strip()}'")
        mask, quantity, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise BudgetError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: {mask}_{quantity} is {value}")
        entry = points.setdefault(mask, {})
        if quantity in entry:
            raise BudgetError(f"{path}:{number}: {mask}_{quantity} given twice")
        entry[quantity] = value
    missing = [f"{mask}_{quantity}" for mask in masks for quantity in ("vd", "cm")
               if quantity not in points.get(mask, {})]
    if missing:
        raise BudgetError(f"{path}: no value for {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return points


def figures(points):
    """Input-referred offsets and output common-mode errors in mV: total, nominal and each group's share.

    A group's share is its operating point with only its own mismatch less the point with none.
    Points of the totals alone give the total and nominal figures only.
    """
    result = {}
    for quantity, prefix, scale in (("vd", "offset", 1e3 / offset.GAIN), ("cm", "cm", 1e3)):
        nominal = points["none"][quantity]
        result[f"{prefix}_total_mv"] = points["all"][quantity] * scale
        result[f"{prefix}_nominal_mv"] = nominal * scale
        for group in GROUP_NAMES:
            if group in points:
                result[f"{prefix}_{group}_mv"] = (points[group][quantity] - nominal) * scale
    return result


def simulate(code, masks=MASKS):
    header, netlist, folder = ngspice.environment()
    folder = pathlib.Path(folder)
    points = folder / POINTS_FILE
    points.unlink(missing_ok=True)

    # mask every device of the cells and of the analog top
    header_text = masked_header(header.read_text(), folder)
    cells, counts = masked_netlist(netlist.read_text())
    top, top_counts = masked_netlist(ngspice.analog_top())
    for group, count in top_counts.items():
        counts[group] += count
    (folder / NETLIST_FILE).write_text(cells)
    (folder / "budget_header.spice").write_text(header_text)
    print("budget: devices by group: " + ", ".join(f"{group} {count}" for group, count in counts.items()))
    empty = [group for group in ("pair", "loads", "cmfb_pair", "cmfb_diode", "dac_msb", "dac_lsb")
             if counts[group] == 0]
    if empty:
        raise BudgetError(f"the netlist holds no device of {', '.join(empty)}")

    deck = "\n".join([
        "mace-driver untrimmed offset by source of mismatch",
        f".include {folder / 'budget_header.spice'}",
        f".include {folder / NETLIST_FILE}",
        f".include {ngspice.pdk_root() / ngspice.STANDARD_CELLS}",
        top,
        f".include {ngspice.ROOT / 'benches' / 'fixture.inc'}",
        DECK.format(code=code, mask_parameters="\n".join(f".param mm_{group}=1" for group in GROUP_NAMES),
                    masks=mask_steps(POINTS_FILE, masks)),
    ])
    ngspice.run(deck, folder, "mismatch_budget")
    return read_points(points, masks)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", help="read the operating points of an earlier run instead of simulating")
    parser.add_argument("--code", type=int, default=offset.RESET_CODE, help="trim code of the operating points")
    parser.add_argument("--totals", action="store_true", help="all mismatch and none only, without the groups")
    args = parser.parse_args(argv)

    masks = TOTAL_MASKS if args.totals else MASKS
    try:
        points = read_points(args.points, masks) if args.points else simulate(args.code, masks)
    except (BudgetError, ngspice.SimulationError) as error:
        print(f"mismatch_budget: {error}", file=sys.stderr)
        return 1
    for name, value in figures(points).items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
