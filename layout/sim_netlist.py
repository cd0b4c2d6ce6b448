#!/usr/bin/env python3
"""Simulation netlist of a drawn cell, without its shorted dummies."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
MAGIC_SCRIPT = """\
crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
extract no resistance
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o {netlist}
quit -noprompt
"""


class NetlistError(RuntimeError):
    """An extraction that failed or a netlist that can't be used."""


def schematic_ports(schematic, cell):
    """Port names of the cell's .subckt line in its schematic, continuations joined."""
    text = pathlib.Path(schematic).read_text().lower()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0] == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"{schematic} has no .subckt {cell}")


def extract(gds, cell, folder):
    """Run Magic on the GDS and return the text of its ext2spice netlist."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    rcfile = pathlib.Path(pdk_root, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    if not rcfile.is_file():
        raise NetlistError(f"{rcfile} does not exist; set PDK_ROOT to the folder that holds ihp-sg13g2")
    if not pathlib.Path(gds).is_file():
        raise NetlistError(f"{gds} does not exist; run make layout first")
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{cell}.magic.spice"
    raw.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=pathlib.Path(gds).resolve(), cell=cell, netlist=raw.name))
    print(f"sim_netlist: extracting {cell} with Magic", flush=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file():
        raise NetlistError(f"Magic did not write {raw} (exit {result.returncode}, see {folder / 'extract.log'})")
    return raw.read_text()


def simulation_netlist(text, cell, ports):
    """The cell as a subcircuit with the schematic's ports and no shorted dummies.

    A MOS device whose four terminals share one net, or a resistor whose two ends
    and body do, carries no current and its capacitances join that net to itself,
    so leaving it out changes nothing but the time a simulation takes. Every other
    device and capacitor is kept. Returns the netlist text and the number of
    devices kept and left out.
    """
    body, terminals, kept, dropped, opened = [], set(), 0, 0, False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1].lower() != cell:
                raise NetlistError(f"the extraction holds .subckt {words[1:2]}, not {cell}")
            opened = True
            continue
        if head == ".ends":
            break
        if not opened:
            continue
        words = [word.replace("#", "_h") for word in words]
        if head.startswith("x"):
            if len(words) >= 5 and words[4].lower() in RESISTORS:
                nodes, model = words[1:4], words[4].lower()
            elif len(words) >= 6:
                nodes, model = words[1:5], words[5].lower()
            else:
                raise NetlistError(f"cannot read the device line '{line.strip()}'")
            if model in MOS | RESISTORS and len(set(nodes)) == 1:
                dropped += 1
                continue
            if model in MOS:
                words.append("pre_layout=0")
            terminals.update(nodes)
            kept += 1
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"cannot read the capacitor line '{line.strip()}'")
            if re.fullmatch(r"0+(\.0*)?", words[3]):
                continue
        else:
            raise NetlistError(f"unexpected line '{line.strip()}' in the extraction")
        body.append(" ".join(words))
    if not opened:
        raise NetlistError(f"the extraction holds no .subckt {cell}")
    if kept == 0:
        raise NetlistError(f"the extraction of {cell} holds no device")

    nets = {word.lower() for line in body for word in line.split()[1:]}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"no net of the layout is labelled {', '.join(missing)}")

    # Magic gives each resistor's body a net of its own that only capacitors reach, which leaves the
    # operating point's matrix singular, so each such net gets a 1e15 ohm shunt to ground as in signoff's own.
    floating = sorted({node for line in body if line[0] in "Cc" for node in line.split()[1:3]} - terminals - set(ports))
    shunts = [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(floating)]
    header = [f"* {cell}, extracted by Magic without shorted dummies (written by layout/sim_netlist.py)",
              f".subckt {cell} {' '.join(ports)}"]
    return "\n".join(header + body + shunts + [f".ends {cell}", ""]), kept, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--out", help="default build/sim/CELL.spice")
    args = parser.parse_args(argv)

    gds = pathlib.Path(args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds")
    out = pathlib.Path(args.out or ROOT / "build" / "sim" / f"{args.cell}.spice")
    try:
        ports = schematic_ports(ROOT / "spice" / f"{args.cell}.spice", args.cell)
        text = extract(gds, args.cell, out.parent / args.cell)
        netlist, kept, dropped = simulation_netlist(text, args.cell, ports)
    except NetlistError as error:
        print(f"sim_netlist: {error}", file=sys.stderr)
        return 1
    out.write_text(netlist)
    print(f"sim_netlist: wrote {out}, {kept} devices, {dropped} shorted dummies left out", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
