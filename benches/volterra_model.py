#!/usr/bin/env python3
"""Volterra distortion model of the driver against its own transistor transient."""

import argparse
import csv
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import ngspice                                              # noqa: E402
from model.devices import OWN_TOLERANCE, RESOLUTION_FACTOR, Characterisation  # noqa: E402
from model.netlist import KIT_DEVICES, NetlistError, flatten, parse, schematic_name  # noqa: E402
from model.noise import NoiseError, input_noise, integrated_uvrms      # noqa: E402
from model.volterra import Distortion, LinearCircuit, ModelError, dbc, error_db  # noqa: E402
from thd_fft import WaveformError, distortion, harmonics              # noqa: E402
from wrdata import DataError, read_table                               # noqa: E402

INPUT_PEAK = 0.4         # peak at each input times the gain, for 1.6 Vpp differential at the output
GAINS = (1, 2, 4)
SIGNAL = 200e3
HIGH = 2e6
SWEEP = np.logspace(4, np.log10(40e6), 27)      # 10 kHz to past the unity-gain frequency
AMPLITUDES_VPP = np.round(np.arange(0.4, 2.01, 0.2), 1)     # differential output
DRIVER = "xdut.xopen."
CORE = "xcore"
SHOWN = 4
SOURCES = """
.param ripple=0 code=32 gain={gain} fsig={frequency} apk={amplitude}
vsp inp_src vcm_src dc 0 ac 1 sin(0 {{apk}} {{fsig}})
vsn inn_src vcm_src dc 0 sin(0 {{-apk}} {{fsig}})
rsp inp_src inp 50
rsn inn_src inn 50
xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0 mace_driver
"""


class BenchError(Exception):
    pass


def circuit_text(netlist, sources):
    """The THD bench's circuit with every include inlined, for the flat netlist."""
    parts = [netlist.read_text(), (ngspice.pdk_root() / ngspice.STANDARD_CELLS).read_text(),
             ngspice.analog_top(), (ROOT / "benches" / "fixture.inc").read_text(), sources]
    return "\n".join(parts)


def operating_point(header, netlist, sources, folder):
    """Operating point, and .noise of the same circuit for comparison."""
    deck = ngspice.deck_head("mace-driver model operating point", header, netlist) + sources + """
.control
set filetype=ascii
op
write op.raw
noise v(outp,outn) vsp dec 10 1k 1meg
setplot noise2
let spice_noise_uvrms = inoise_total*1e6
print spice_noise_uvrms
.endc
"""
    log = ngspice.run(deck, folder, "op")
    for line in log.splitlines():
        if line.strip().startswith("spice_noise_uvrms"):
            try:
                return ngspice.read_raw(folder / "op.raw"), float(line.split("=")[1])
            except (IndexError, ValueError):
                break
    raise BenchError("the operating-point run printed no .noise figure")


def transistor_distortion(header, netlist, folder, gain):
    """THD, HD2 and HD3 of the sign-off THD testbench at one gain, run here because benches share no results."""
    body = ngspice.without_includes(ROOT / "benches" / "thd.inc")
    deck = (ngspice.deck_head(f"mace-driver THD at gain {gain} for the model", header, netlist)
            + f"\n.param gain={gain}\n" + body)
    ngspice.run(deck, folder, "thd")
    data = read_table(folder / "thd_wave.txt", 2, 64)
    return distortion(harmonics(data[:, 0], data[:, 1], SIGNAL, 2))


def unit_names(netlist_text):
    """Schematic device of every drawn unit of ota_core, by the unit's local name."""
    _, cells = parse(netlist_text)
    if "ota_core" not in cells:
        raise BenchError("the netlist has no ota_core")
    extracted = flatten(netlist_text + "\nxcell " + " ".join(cells["ota_core"].ports) + " ota_core\n")
    extracted = [e for e in extracted if e.kind in KIT_DEVICES]
    schematic_text = "\n".join((ROOT / "spice" / name).read_text() for name in ("ota.spice", "cmfb.spice"))
    schematic_text += "\n" + ngspice.without_includes(ROOT / "spice" / "ota_core.spice")
    schematic = flatten(schematic_text + "\nxcell " + " ".join(cells["ota_core"].ports) + " ota_core\n")
    schematic = [e for e in schematic if e.kind in KIT_DEVICES]
    for device in schematic:
        device.name = device.name.removeprefix("xcell.")
        device.nodes = tuple(node.removeprefix("xcell.") for node in device.nodes)
    schematic_names = {device.name for device in schematic}
    names = {}
    for unit in extracted:
        local = unit.name.removeprefix("xcell.")
        if local in schematic_names:
            names[local] = local
        else:
            names[local] = schematic_name(unit, schematic, "xcell.") or "dummies"
    return names


def display_name(name, units):
    """Name of a device in the shares: a drawn unit under its schematic device."""
    short = name.removeprefix(DRIVER)
    if short.startswith(CORE + "."):
        local = short[len(CORE) + 1:]
        return f"{CORE}.{units.get(local, local)}"
    return short


def report_notes(notes, units, path):
    """Print the largest first-order departures that the fit check let pass, and write them all."""
    notes = sorted(notes, key=lambda note: -abs(note.fitted - note.conductance))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "term", "fitted_s", "ac_s", "node_admittance_s", "share"])
        for note in notes:
            writer.writerow([note.device, note.term, f"{note.fitted:.6g}", f"{note.conductance:.6g}",
                             f"{note.node_admittance:.6g}", f"{note.share:.3g}"])
    if not notes:
        return
    largest = max(note.share for note in notes)
    print(f"model: note: {len(notes)} first-order terms depart from the AC conductance by over "
          f"{OWN_TOLERANCE:.0%} of their device's, by at most {largest:.2g} of the admittance "
          f"at their nodes ({path.name})", flush=True)
    for note in notes[:SHOWN]:
        print(f"model: note: {display_name(note.device, units)} {note.term} term {note.fitted:.4g} S against "
              f"{note.conductance:.4g} S from AC, {note.share:.2g} of the admittance at its nodes", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", type=int, choices=GAINS, default=2, help="closed-loop gain of the network")
    parser.add_argument("--no-transient", action="store_true", help="skip the transistor THD transient")
    args = parser.parse_args(argv)
    amplitude = INPUT_PEAK / args.gain
    started = time.process_time()
    try:
        header, netlist, folder = ngspice.environment()
        temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
        sources = SOURCES.format(gain=args.gain, frequency=SIGNAL, amplitude=amplitude)
        text = netlist.read_text()
        elements = flatten(circuit_text(netlist, sources))
        units = unit_names(text)
        print(f"model: gain {args.gain}, {amplitude:g} V peak at each input, {len(elements)} elements, "
              f"{len(units)} units of ota_core", flush=True)

        # linearise at the operating point
        op, spice_noise = operating_point(header, netlist, sources, folder)
        devices = Characterisation(elements, op)
        devices.run("mace-driver model devices", header, folder)
        print(f"model: {len(devices.devices)} devices characterised", flush=True)
        report_notes(devices.notes, units, folder / "fit_notes.csv")
        print(f"model: {devices.unresolved} second- and third-order terms within {RESOLUTION_FACTOR} times "
              f"their sweep's resolution are not injected", flush=True)
        inputs = {"vsp": amplitude, "vsn": -amplitude}
        circuit = LinearCircuit(devices.elements, devices.admittance, inputs)
        model = Distortion(circuit, devices.coefficients, ("outp", "outn"))
        grouped = lambda c: display_name(c.device, units)
        by_term = lambda c: f"{display_name(c.device, units)} {c.term}{' mixed' if c.mixing else ''}"

        # distortion from 10 kHz to past the unity-gain frequency
        with open(folder / "model_sweep.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["frequency_hz", "hd2_dbc", "hd3_dbc", "fundamental_v"])
            for frequency in SWEEP:
                result = model.analyse(frequency)
                writer.writerow([f"{frequency:.6g}", f"{result.hd2_dbc:.3f}", f"{result.hd3_dbc:.3f}",
                                 f"{abs(result.fundamental):.6g}"])
        # HD3 at 200 kHz against the amplitude
        with open(folder / "model_amplitude.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["output_vpp", "apk_v", "fundamental_vpp", "hd2_dbc", "hd3_dbc"])
            for vpp in AMPLITUDES_VPP:
                peak = vpp / (4 * args.gain)
                scaled = LinearCircuit(devices.elements, devices.admittance, {"vsp": peak, "vsn": -peak})
                result = Distortion(scaled, devices.coefficients, ("outp", "outn")).analyse(SIGNAL)
                writer.writerow([f"{vpp:g}", f"{peak:g}", f"{2 * abs(result.fundamental):.6g}",
                                 f"{result.hd2_dbc:.3f}", f"{result.hd3_dbc:.3f}"])
        at_signal = model.analyse(SIGNAL)
        at_high = model.analyse(HIGH)
        for label, result in (("200 kHz", at_signal), ("2 MHz", at_high)):
            print(f"model: {label}: fundamental {abs(result.fundamental):.4f} V, "
                  f"HD2 {result.hd2_dbc:.1f} dBc, HD3 {result.hd3_dbc:.1f} dBc")
            for title, key in (("device", grouped), ("term", by_term)):
                shares = result.shares(3, key)
                with open(folder / f"shares_{title}_{label.replace(' ', '')}.csv", "w", newline="") as handle:
                    writer = csv.writer(handle)
                    writer.writerow(["source", "hd3_dbc", "fraction"])
                    for name, phasor in shares:
                        writer.writerow([name, f"{dbc(phasor, result.fundamental):.2f}",
                                         f"{abs(phasor) / abs(result.third):.4f}"])
                for name, phasor in shares[:SHOWN]:
                    print(f"model: {label} HD3 share of {name}: {dbc(phasor, result.fundamental):.1f} dBc, "
                          f"{abs(phasor) / abs(result.third):.2f} of the total")

        # noise beside .noise
        density, parts = input_noise(model, devices.noise, devices.noise_frequency,
                                     2 * amplitude, temperature)
        noise_uvrms = integrated_uvrms(devices.noise_frequency, density)
        print(f"model: noise from 1 kHz to 1 MHz {noise_uvrms:.2f} uVrms, .noise {spice_noise:.2f} uVrms")
        power = np.trapezoid(density, devices.noise_frequency)
        grouped_noise = {}
        for name, part in parts.items():
            key = display_name(name, units)
            grouped_noise[key] = grouped_noise.get(key, 0) + np.trapezoid(part, devices.noise_frequency) / power
        shares = sorted(grouped_noise.items(), key=lambda item: -item[1])
        with open(folder / "shares_noise.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["source", "fraction"])
            for name, share in shares:
                writer.writerow([name, f"{share:.4g}"])
        for name, share in shares[:SHOWN]:
            print(f"model: noise share of {name}: {share:.2f} of the power")

        # transistors
        print(f"model_hd3_dbc = {at_signal.hd3_dbc:.2f}")
        print(f"model_hd2_dbc = {at_signal.hd2_dbc:.2f}")
        print(f"hd3_2mhz_dbc = {at_high.hd3_dbc:.2f}")
        print(f"noise_uvrms = {noise_uvrms:.3f}")
        print(f"spice_noise_uvrms = {spice_noise:.3f}")
        if not args.no_transient:
            measured = transistor_distortion(header, netlist, folder, args.gain)
            print(f"model: transistors at 200 kHz: fundamental {measured['fund_vpk']:.4f} V, "
                  f"HD2 {measured['hd2_dbc']:.1f} dBc, HD3 {measured['hd3_dbc']:.1f} dBc, "
                  f"THD {measured['thd_dbc']:.1f} dBc")
            print(f"thd_dbc = {measured['thd_dbc']:.2f}")
            print(f"transistor_hd3_dbc = {measured['hd3_dbc']:.2f}")
            print(f"hd3_error_db = {error_db(at_signal.hd3_dbc, measured['hd3_dbc']):.2f}")
    except (ngspice.SimulationError, NetlistError, ModelError, NoiseError, BenchError,
            WaveformError, DataError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    simulator = os.times()
    print(f"model: {time.process_time() - started:.0f} s of CPU in Python, "
          f"{simulator.children_user + simulator.children_system:.0f} s in ngspice", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
