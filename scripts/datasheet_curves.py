#!/usr/bin/env python3
"""Datasheet curves of mace-driver."""

import argparse
import concurrent.futures
import csv
import dataclasses
import glob
import math
import os
import resource
import subprocess
import sys
import time
import tomllib

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop_gain  # noqa: E402
import thd_fft  # noqa: E402
from wrdata import DataError, read_table  # noqa: E402

CONFIG = "signoff/mace_driver.toml"
OUT = "build/datasheet"
PLOTS = "doc/plots"
CORNER = "typical"
CORNER_TEXT = "typical (tt, 3.3 V, 27 C)"
PARALLEL = 3

FREQUENCIES = [20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6]
GAINS = [1, 2, 4]
NOMINAL_GAIN = 2
GAIN_TOLERANCE = 0.05
AMPLITUDES_VPP = [0.4, 0.8, 1.2, 1.6, 2.0, 2.4]
NOMINAL_VPP = 1.6
AMPLITUDE_FREQUENCY = 200e3
THD_PERIODS = 2
MODEL_AMPLITUDES_VPP = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0]
MODEL_LIMITS_DB = [1, 3]
PSRR_SAMPLES = 20
NOISE_BAND = (1e3, 1e6)

CURVE_BENCHES = {
    "curve_thd": "benches/curves/thd.sp",
    "curve_noise": "benches/curves/noise.sp",
    "curve_psrr": "benches/curves/psrr.sp",
    "curve_calibration": "benches/curves/calibration.sp",
}
SIGNOFF_BENCHES = ["loop", "cmloop"]
CURVES = ["thd-frequency", "thd-amplitude", "loop-gain", "noise", "psrr", "calibration"]

CALIBRATION_COLUMNS = ["vdd", "vddl", "vocm", "rst_n", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
                       "cal", "eq", "strobe", "comp", "done", "saturated", "outp", "outn"]

WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100


@dataclasses.dataclass
class Run:
    name: str
    bench: str
    options: list
    samples: int = 0


# Measurements

def integrated_noise(frequency, density, start, stop):
    """RMS of a density in V/sqrt(Hz) over [start, stop], trapezoidal in power."""
    if not frequency[0] <= start < stop <= frequency[-1]:
        raise DataError(f"the band {start:g} to {stop:g} Hz lies outside the sweep")
    inside = (frequency > start) & (frequency < stop)
    grid = np.concatenate(([start], frequency[inside], [stop]))
    power = np.interp(np.log10(grid), np.log10(frequency), np.log10(density ** 2))
    return math.sqrt(np.trapezoid(10 ** power, grid))


def trim_code(bits, vddl):
    """The trim code at each time point from the six bit voltages, trim5 first."""
    if len(bits) != 6:
        raise DataError(f"expected 6 trim bits, got {len(bits)}")
    code = np.zeros(len(vddl), dtype=int)
    for bit in bits:
        code = 2 * code + (np.asarray(bit) > np.asarray(vddl) / 2)
    return code


def rising_edges(time, value, level):
    """Times at which value rises through level, interpolated."""
    value = np.asarray(value)
    above = value > level
    found = []
    for k in np.nonzero(~above[:-1] & above[1:])[0]:
        v0, v1 = value[k] - level, value[k + 1] - level
        found.append(time[k] + (time[k + 1] - time[k]) * (-v0) / (v1 - v0))
    return np.array(found)


def first_rise_after(time, value, level, after):
    edges = rising_edges(time, value, level)
    later = edges[edges > after]
    if len(later) == 0:
        raise DataError(f"no rising edge after {after * 1e6:.2f} us")
    return later[0]


def worst_sample(values):
    """The sample number (from 1) with the lowest value."""
    if not values:
        raise DataError("no samples")
    return min(values, key=lambda sample: (values[sample], sample))


# Runs

def curve_runs():
    """Every simulation, the longest first."""
    runs = [Run("calibration", "curve_calibration", []), Run("psrr", "curve_psrr", [], PSRR_SAMPLES)]
    runs += [thd_run(frequency, NOMINAL_VPP, gain) for frequency in sorted(FREQUENCIES, reverse=True) for gain in GAINS]
    runs += [thd_run(AMPLITUDE_FREQUENCY, amplitude) for amplitude in AMPLITUDES_VPP if amplitude != NOMINAL_VPP]
    runs += [Run("loop", "loop", []), Run("cmloop", "cmloop", []), Run("noise", "curve_noise", []),
             Run("psrr_nominal", "curve_psrr", [])]
    return runs


def thd_run(frequency, amplitude_vpp, gain=NOMINAL_GAIN):
    # Each input swings apk about vocm in antiphase, so the differential output is 4 gain apk peak to peak.
    name = f"thd_{frequency / 1e3:g}k_{amplitude_vpp:g}vpp_gain{gain}"
    apk = amplitude_vpp / (4 * gain)
    return Run(name, "curve_thd", ["--at", f"fsig={frequency:g}", "--at", f"gain={gain}", "--at", f"apk={apk:g}"])


def curve_needs():
    """The runs that each curve reads."""
    return {
        "thd-frequency": [thd_run(frequency, NOMINAL_VPP, gain).name for gain in GAINS for frequency in FREQUENCIES],
        "thd-amplitude": [thd_run(AMPLITUDE_FREQUENCY, amplitude).name for amplitude in AMPLITUDES_VPP],
        "loop-gain": ["loop", "cmloop"],
        "noise": ["noise"],
        "psrr": ["psrr", "psrr_nominal"],
        "calibration": ["calibration"],
    }


def selected_runs(curves):
    """The runs of the given curves, in the order of curve_runs."""
    needs = curve_needs()
    wanted = {name for curve in curves for name in needs[curve]}
    return [run for run in curve_runs() if run.name in wanted]


def model_amplitude_runs():
    """The model bench and the transistor transients that it is compared with."""
    return [Run("model", "model", [])] + [thd_run(AMPLITUDE_FREQUENCY, vpp) for vpp in MODEL_AMPLITUDES_VPP]


def command(config, run, out):
    return ["signoff", "sim", config, run.bench, "--corner", CORNER, "--samples", str(run.samples),
            *run.options, "-j", "1", "--out", os.path.join(out, run.name)]


def source_revision():
    """The commit that the runs simulate, marked dirty when a tracked file differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"curves: can't name the revision of {ROOT}: {error}")
    if not commit:
        raise SystemExit(f"curves: git named no commit for {ROOT}")
    return f"{commit}-dirty" if changes else commit


def read_revision(out, run):
    path = os.path.join(ROOT, out, run.name + ".revision")
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError:
        raise DataError(f"{run.name}: no revision beside the run ({path}); run it again") from None
    if len(words) != 1:
        raise DataError(f"{path}: expected one revision, found {len(words)} words")
    return words[0]


def simulate(config, run, out, revision):
    """One signoff sim, its output and revision kept beside its run folder."""
    started = time.monotonic()
    try:
        result = subprocess.run(command(config, run, out), cwd=ROOT, capture_output=True, text=True)
        text, code = result.stdout + result.stderr, result.returncode
    except OSError as error:
        text, code = f"{error}\n", 127
    with open(os.path.join(ROOT, out, run.name + ".log"), "w") as handle:
        handle.write(text)
    with open(os.path.join(ROOT, out, run.name + ".revision"), "w") as handle:
        handle.write(revision + "\n")
    return code, time.monotonic() - started


def simulate_all(config, runs, out, parallel, revision):
    """Run every simulation and return the names of those that failed."""
    os.makedirs(os.path.join(ROOT, out), exist_ok=True)
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        jobs = {pool.submit(simulate, config, run, out, revision): run for run in runs}
        for count, job in enumerate(concurrent.futures.as_completed(jobs), 1):
            run = jobs[job]
            code, seconds = job.result()
            state = "done" if code == 0 else f"FAILED (exit {code}, see {out}/{run.name}.log)"
            print(f"curves: [{count}/{len(runs)}] {run.name}: {state} in {seconds:.0f} s", flush=True)
            if code != 0:
                failed.append(run.name)
    return failed


def run_folders(out, run):
    """The ngspice run folders of one signoff sim, by sample number (0 without samples)."""
    found = sorted(glob.glob(os.path.join(ROOT, out, run.name, "spec", run.bench, f"{CORNER}*")))
    if run.samples:
        folders = {}
        for folder in found:
            tail = os.path.basename(folder).rsplit("_sample_", 1)
            if len(tail) == 2 and tail[1].isdigit():
                folders[int(tail[1])] = folder
        if sorted(folders) != list(range(1, run.samples + 1)):
            raise DataError(f"{run.name}: expected samples 1 to {run.samples}, found {sorted(folders)}")
        return folders
    if len(found) != 1:
        raise DataError(f"{run.name}: expected one run folder, found {len(found)}")
    return {0: found[0]}


# Curves

def read_thd(out, run, frequency):
    folder = run_folders(out, run)[0]
    data = read_table(os.path.join(folder, "thd_wave.txt"), 2, 64)
    amplitudes = thd_fft.harmonics(data[:, 0], data[:, 1], frequency, THD_PERIODS)
    figures = thd_fft.distortion(amplitudes)
    figures["vout_vpp"] = 2 * figures["fund_vpk"]
    return figures


def thd_frequency_points(out):
    """THD against frequency at each gain, and the one revision that every run simulated."""
    points, revisions = {}, set()
    for gain in GAINS:
        points[gain] = []
        for frequency in FREQUENCIES:
            run = thd_run(frequency, NOMINAL_VPP, gain)
            points[gain].append({"frequency": frequency, **read_thd(out, run, frequency)})
            revisions.add(read_revision(out, run))

        # Check the output amplitude at the lowest frequency to catch a gain that never reached the deck.
        lowest = min(points[gain], key=lambda point: point["frequency"])
        if abs(lowest["vout_vpp"] / NOMINAL_VPP - 1) > GAIN_TOLERANCE:
            raise DataError(f"gain {gain}: {lowest['vout_vpp']:.3f} Vpp at {lowest['frequency'] / 1e3:g} kHz, "
                            f"not {NOMINAL_VPP:g} Vpp")
    if len(revisions) != 1:
        raise DataError(f"the THD runs simulated revisions {', '.join(sorted(revisions))}; run them together")
    return points, revisions.pop()


def read_loop(out, run, probe):
    folder = run_folders(out, run)[0]
    frequency, vectors = loop_gain.read_complex(os.path.join(folder, probe), 3)
    gain = loop_gain.tian(*vectors)
    crossing, phase = loop_gain.unity_crossing(frequency, gain)
    return frequency, gain, crossing, 180 + phase


def read_noise(out, run):
    folder = run_folders(out, run)[0]
    data = read_table(os.path.join(folder, "noise_density.txt"), 2, 10)
    if np.any(data[:, 1] <= 0):
        raise DataError("noise_density.txt: a density is not positive")
    return data[:, 0], data[:, 1]


def read_psrr(out, run):
    curves = {}
    for sample, folder in run_folders(out, run).items():
        frequency, (rejection,) = loop_gain.read_complex(os.path.join(folder, "psrr_curve.txt"), 1)
        curves[sample] = (frequency, rejection)
    return curves


def read_calibration(out, run):
    folder = run_folders(out, run)[0]
    data = read_table(os.path.join(folder, "calibration_wave.txt"), len(CALIBRATION_COLUMNS) + 1, 100)
    waves = {name: data[:, k + 1] for k, name in enumerate(CALIBRATION_COLUMNS)}
    waves["time"] = data[:, 0]
    return waves


def read_model_amplitude(out, run):
    """Model HD3 at 200 kHz by nominal output amplitude, from the model bench's model_amplitude.csv."""
    path = os.path.join(run_folders(out, run)[0], "model_amplitude.csv")
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    found = {}
    for row in rows:
        try:
            vpp, hd3 = round(float(row["output_vpp"]), 3), float(row["hd3_dbc"])
        except (KeyError, TypeError, ValueError):
            raise DataError(f"{path}: a row without a number in output_vpp and hd3_dbc") from None
        if not math.isfinite(hd3):
            raise DataError(f"{path}: HD3 at {vpp:g} Vpp is not finite")
        found[vpp] = hd3
    return found


def model_comparison(model, transistors):
    """Model against transistor HD3 at each amplitude of the run, with the model's error in dB."""
    points = []
    for vpp in MODEL_AMPLITUDES_VPP:
        if vpp not in model:
            raise DataError(f"the model gave no HD3 at {vpp:g} Vpp")
        error = model[vpp] - transistors[vpp]["hd3_dbc"]
        points.append({"vpp": vpp, "vout_vpp": transistors[vpp]["vout_vpp"], "model_dbc": model[vpp],
                       "transistor_dbc": transistors[vpp]["hd3_dbc"], "error_db": error})
    return points


def agreement_range(points, limit):
    """Lowest and highest amplitude around the nominal one with every error within limit dB, or None."""
    ordered = sorted(points, key=lambda point: point["vpp"])
    amplitudes = [point["vpp"] for point in ordered]
    if NOMINAL_VPP not in amplitudes:
        raise DataError(f"the comparison has no point at {NOMINAL_VPP:g} Vpp")

    def within(k):
        return abs(ordered[k]["error_db"]) <= limit

    low = high = amplitudes.index(NOMINAL_VPP)
    if not within(low):
        return None
    while low > 0 and within(low - 1):
        low -= 1
    while high + 1 < len(ordered) and within(high + 1):
        high += 1
    return amplitudes[low], amplitudes[high]


# Plots

def new_figure(rows=1, height=HEIGHT_IN, sharex=True):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, height), dpi=DPI, sharex=sharex, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"curves: wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) / 1e3:.0f} kB)", flush=True)


def plot_thd_frequency(points, source, revision, path):
    figure, (axis,) = new_figure()
    for gain, color in zip(GAINS, ("tab:blue", "tab:orange", "tab:green")):
        frequency = [point["frequency"] for point in points[gain]]
        axis.semilogx(frequency, [point["thd_dbc"] for point in points[gain]], "o-", color=color, markersize=5,
                      markerfacecolor="none", label=f"THD, gain {gain}")
        axis.semilogx(frequency, [point["hd2_dbc"] for point in points[gain]], ":", color=color, linewidth=0.8,
                      label=f"HD2, gain {gain}")
    axis.plot([AMPLITUDE_FREQUENCY], [-66], "kv", label="THD limit at 200 kHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"Distortion at {NOMINAL_VPP:g} Vpp differential output at each gain, {CORNER_TEXT},\n"
                   f"{source}, revision {revision}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper left")
    save(figure, path)


def plot_thd_amplitude(points, source, path):
    figure, (axis,) = new_figure()
    amplitude = [point["vout_vpp"] for point in points]
    axis.plot(amplitude, [point["thd_dbc"] for point in points], "o-", markersize=9, markerfacecolor="none", label="THD")
    axis.plot(amplitude, [point["hd3_dbc"] for point in points], "s--", markersize=4, label="HD3")
    axis.plot([NOMINAL_VPP], [-66], "kv", label="THD limit at 1.6 Vpp")
    axis.set_xlabel("Output amplitude (Vpp differential)")
    axis.set_ylabel("dBc")
    axis.set_title(f"Distortion at {AMPLITUDE_FREQUENCY / 1e3:g} kHz, {CORNER_TEXT}, {source}")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left")
    save(figure, path)


def plot_model_amplitude(points, source, path):
    figure, (level, error) = new_figure(2)
    amplitude = [point["vpp"] for point in points]
    level.plot(amplitude, [point["model_dbc"] for point in points], "-", label="HD3, model")
    level.plot(amplitude, [point["transistor_dbc"] for point in points], "s", markerfacecolor="none",
               label="HD3, transistors")
    error.plot(amplitude, [point["error_db"] for point in points], "o-", markersize=4)
    for limit in MODEL_LIMITS_DB:
        error.axhline(limit, color="k", linestyle=":", linewidth=0.8)
        error.axhline(-limit, color="k", linestyle=":", linewidth=0.8)
    level.set_ylabel("dBc")
    error.set_ylabel("Model - transistors (dB)")
    error.set_xlabel("Output amplitude (Vpp differential)")
    level.set_title(f"Model HD3 at {AMPLITUDE_FREQUENCY / 1e3:g} kHz against the transistors, {CORNER_TEXT}, {source}")
    level.grid(True, alpha=0.3)
    error.grid(True, alpha=0.3)
    level.legend(loc="upper left")
    save(figure, path)


def plot_loops(loops, source, path):
    figure, (magnitude, phase) = new_figure(2)
    for (label, (frequency, gain, crossing, margin)), style, offset in zip(loops.items(), ("-", "--"), ((10, 8), (-10, -16))):
        line, = magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, label=label)
        unwrapped = np.degrees(np.unwrap(np.angle(gain)))
        phase.semilogx(frequency, unwrapped, style, color=line.get_color(), label=label)
        at = np.interp(math.log10(crossing), np.log10(frequency), unwrapped)
        phase.plot([crossing], [at], "o", color=line.get_color())
        phase.annotate(f"PM {margin:.1f} deg at {crossing / 1e6:.1f} MHz", (crossing, at), xytext=offset,
                       textcoords="offset points", ha="left" if offset[0] > 0 else "right", color=line.get_color())
        magnitude.axvline(crossing, color=line.get_color(), linestyle=":", linewidth=0.8)
    magnitude.axhline(0, color="k", linewidth=0.6)
    phase.axhline(-180, color="k", linewidth=0.6)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.set_title(f"Loop gain with full load, {CORNER_TEXT}, {source}")
    magnitude.grid(True, which="both", alpha=0.3)
    phase.grid(True, which="both", alpha=0.3)
    magnitude.legend(loc="lower left")
    save(figure, path)


def plot_noise(frequency, density, band_uvrms, total_uvrms, source, path):
    figure, (axis,) = new_figure()
    axis.loglog(frequency, density * 1e9)
    low, high = NOISE_BAND
    axis.axvspan(low, high, alpha=0.1, color="tab:blue")
    axis.text(0.03, 0.08, f"{band_uvrms:.1f} uVrms from 1 kHz to 1 MHz\n{total_uvrms:.1f} uVrms from 1 kHz to 10 MHz",
              transform=axis.transAxes)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/sqrt(Hz))")
    ticks = [20, 30, 50, 100, 150]
    axis.set_yticks(ticks, [str(tick) for tick in ticks])
    axis.set_yticks([], minor=True)
    axis.set_title(f"Input-referred noise density, {CORNER_TEXT}, {source}")
    axis.grid(True, which="both", alpha=0.3)
    save(figure, path)


def plot_psrr(curves, shown, nominal, source, path):
    figure, (axis,) = new_figure()
    axis.semilogx(nominal[0], 20 * np.log10(np.abs(nominal[1])), "k--", linewidth=0.8, label="no mismatch")
    for sample, (frequency, rejection) in sorted(curves.items()):
        if sample != shown:
            axis.semilogx(frequency, 20 * np.log10(np.abs(rejection)), color="0.75", linewidth=0.6)
    frequency, rejection = curves[shown]
    level = 20 * np.log10(np.abs(rejection))
    axis.semilogx(frequency, level, color="tab:blue", linewidth=1.5, label=f"sample {shown}")
    axis.semilogx([], [], color="0.75", linewidth=0.6, label=f"the other {len(curves) - 1} samples")
    for at in (1e6, 1e7):
        value = loop_gain.gain_db_at(frequency, rejection, at)
        axis.plot([at], [value], "o", color="tab:blue")
        axis.annotate(f"{value:.1f} dB", (at, value), xytext=(6, 6), textcoords="offset points")
    axis.plot([1e6, 1e7], [40, 20], "kv", label="limits at 1 and 10 MHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Differential PSRR, input-referred (dB)")
    axis.set_title(f"PSRR from vdd, {len(curves)} mismatch samples, {CORNER_TEXT}, {source}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left")
    save(figure, path)


def plot_calibration(waves, code, release, done, source, path):
    figure, (supplies, logic, trim, output) = new_figure(4, height=4.8)
    microseconds = waves["time"] * 1e6
    for name in ("vdd", "vddl", "vocm", "rst_n"):
        supplies.plot(microseconds, waves[name], label=name)
    supplies.set_ylabel("V")
    supplies.legend(loc="center right", ncol=4)

    # stack the logic signals, each scaled to vddl
    names = ["cal", "eq", "strobe", "comp", "done"]
    scale = np.maximum(waves["vddl"], 0.1)
    for k, name in enumerate(names):
        logic.plot(microseconds, 1.5 * (len(names) - 1 - k) + waves[name] / scale, linewidth=0.8)
    logic.set_yticks([1.5 * (len(names) - 1 - k) + 0.5 for k in range(len(names))], names)
    logic.set_ylim(-0.3, 1.5 * len(names))

    trim.step(microseconds, code, where="post")
    trim.set_ylabel("trim code")
    trim.set_ylim(-2, 65)
    trim.set_yticks([0, 16, 32, 48, 63])

    output.plot(microseconds, waves["outp"] - waves["outn"])
    output.set_ylabel("outp - outn (V)")
    output.set_xlabel("Time (us)")
    for axis in (supplies, logic, trim, output):
        axis.axvline(release * 1e6, color="k", linestyle=":", linewidth=0.8)
        axis.axvline(done * 1e6, color="k", linestyle="--", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    supplies.set_title(f"Power-up, calibration and a 0.4 V input step, {CORNER_TEXT}, {source}")
    output.set_xlim(0, microseconds[-1])
    save(figure, path)


# Outputs

def write_thd_points(points, path, run_text):
    """One row for each frequency, gain 2 under the plain column names that scripts/model_plots.py reads."""
    others = [gain for gain in GAINS if gain != NOMINAL_GAIN]
    names = ["vout_vpp", "thd_dbc", "hd2_dbc", "hd3_dbc"]
    with open(path, "w") as handle:
        handle.write(f"# Generated by scripts/datasheet_curves.py from {run_text}\n")
        handle.write(f"# The columns without a suffix are at gain {NOMINAL_GAIN}.\n")
        handle.write(",".join(["frequency_hz", *names, *(f"{name}_gain{gain}" for gain in others for name in names)]) + "\n")
        for k, frequency in enumerate(FREQUENCIES):
            row = [f"{frequency:.0f}"]
            for gain in [NOMINAL_GAIN, *others]:
                point = points[gain][k]
                if point["frequency"] != frequency:
                    raise DataError(f"gain {gain}: point {k} is at {point['frequency']:g} Hz, not {frequency:g} Hz")
                row += [f"{point['vout_vpp']:.4f}", f"{point['thd_dbc']:.2f}", f"{point['hd2_dbc']:.2f}",
                        f"{point['hd3_dbc']:.2f}"]
            handle.write(",".join(row) + "\n")
    print(f"curves: wrote {os.path.relpath(path, ROOT)}", flush=True)


def check_config(path):
    """The netlists that the configuration simulates and the drawn cells' files, once every bench is there."""
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"curves: can't read {path}: {error}")
    benches = {bench.get("name"): bench for bench in config.get("bench", [])}
    missing = [name for name in [*CURVE_BENCHES, *SIGNOFF_BENCHES] if name not in benches]
    if missing:
        lines = ["# Datasheet curves, run by scripts/datasheet_curves.py"]
        lines += [f'[[bench]]\nname = "{name}"\ndeck = "{CURVE_BENCHES[name]}"\n' for name in missing if name in CURVE_BENCHES]
        raise SystemExit(f"curves: {path} has no bench {', '.join(missing)}; it needs these lines:\n\n" + "\n".join(lines))
    for name, deck in CURVE_BENCHES.items():
        if benches[name].get("deck") != deck:
            raise SystemExit(f"curves: bench {name} of {path} must run {deck}")
    drawn = [cell for cell in config.get("cell", []) if "layout" in cell]
    if not drawn:
        return "schematic", []
    names = [cell.get("name", "?") for cell in drawn]
    listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
    files = [cell[key] for cell in drawn for key in ("layout", "extracted") if key in cell]
    return f"extracted {listed}", files


def check_model_bench(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    if not any(bench.get("name") == "model" for bench in config.get("bench", [])):
        raise SystemExit(f"curves: {path} has no bench model")


def write_model_points(points, path, run_text):
    with open(path, "w") as handle:
        handle.write(f"# Generated by scripts/datasheet_curves.py --model-amplitude from {run_text}\n")
        handle.write("output_vpp,vout_vpp,model_hd3_dbc,transistor_hd3_dbc,error_db\n")
        for point in points:
            handle.write(f"{point['vpp']:g},{point['vout_vpp']:.4f},{point['model_dbc']:.2f},"
                         f"{point['transistor_dbc']:.2f},{point['error_db']:.2f}\n")
    print(f"curves: wrote {os.path.relpath(path, ROOT)}", flush=True)


def model_amplitude(args, source, layouts):
    """Compare the model's HD3 with the transistors' over the amplitudes of MODEL_AMPLITUDES_VPP."""
    check_model_bench(args.config)
    runs = model_amplitude_runs()
    failed = []
    if not args.replot:
        check_build(layouts)
        revision = source_revision()
        print(f"curves: {len(runs)} signoff sim runs of {args.config} at {CORNER} and revision {revision}, "
              f"{args.parallel} at once", flush=True)
        failed = simulate_all(args.config, runs, args.out, args.parallel, revision)
    if failed:
        print(f"curves: FAILED {', '.join(failed)}: signoff sim failed", file=sys.stderr)
        return 1
    try:
        model = read_model_amplitude(args.out, runs[0])
        transistors = {vpp: read_thd(args.out, thd_run(AMPLITUDE_FREQUENCY, vpp), AMPLITUDE_FREQUENCY)
                       for vpp in MODEL_AMPLITUDES_VPP}
        points = model_comparison(model, transistors)
        for point in points:
            print(f"curves: model at {point['vpp']:g} Vpp: {point['model_dbc']:.1f} dBc, transistors "
                  f"{point['transistor_dbc']:.1f} dBc, error {point['error_db']:+.2f} dB", flush=True)
        for limit in MODEL_LIMITS_DB:
            found = agreement_range(points, limit)
            text = f"from {found[0]:g} to {found[1]:g} Vpp" if found else f"nowhere, not even at {NOMINAL_VPP:g} Vpp"
            print(f"curves: model within {limit:g} dB of the transistors {text}", flush=True)
    except DataError as error:
        print(f"curves: FAILED model amplitude: {error}", file=sys.stderr)
        return 1
    plots = os.path.join(ROOT, args.plots)
    os.makedirs(plots, exist_ok=True)
    run_text = (f"signoff sim {args.config} model --corner {CORNER} --samples 0 and curve_thd --corner {CORNER} "
                f"--samples 0 --at fsig=200e3 --at gain=2 --at apk=A, one run for each amplitude, {source}")
    write_model_points(points, os.path.join(plots, "model_amplitude.csv"), run_text)
    plot_model_amplitude(points, source, os.path.join(plots, "model_amplitude.png"))
    return 0


def check_build(layouts):
    for path in layouts:
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise SystemExit(f"curves: {path} is missing; run make layout first")
    if not os.path.isfile(os.path.join(ROOT, "build/cal_sar_cosim.vvp")):
        raise SystemExit("curves: build/cal_sar_cosim.vvp is missing; run make rtl first")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG, help="signoff configuration with the curve benches")
    parser.add_argument("--out", default=OUT, help="folder of the signoff sim runs")
    parser.add_argument("--plots", default=PLOTS, help="folder of the plots and thd_points.csv")
    parser.add_argument("-j", "--parallel", type=int, default=PARALLEL, choices=range(1, PARALLEL + 1),
                        help="simulations at once")
    parser.add_argument("--replot", action="store_true", help="plot the runs already in --out, simulating nothing")
    parser.add_argument("--only", action="append", choices=CURVES, metavar="CURVE",
                        help=f"run and draw this curve alone, one of {', '.join(CURVES)}; may be repeated")
    parser.add_argument("--model-amplitude", action="store_true",
                        help="only compare the model's HD3 with the transistors' from 0.4 to 2.0 Vpp at 200 kHz")
    args = parser.parse_args(argv)

    source, layouts = check_config(args.config)
    if args.model_amplitude:
        return model_amplitude(args, source, layouts)
    drawn = [curve for curve in CURVES if curve in (args.only or CURVES)]
    runs = {run.name: run for run in selected_runs(drawn)}
    started = time.monotonic()
    failed = []
    if not args.replot:
        check_build(layouts)
        revision = source_revision()
        print(f"curves: {len(runs)} signoff sim runs of {args.config} at {CORNER} and revision {revision} "
              f"for {', '.join(drawn)}, {args.parallel} at once", flush=True)
        failed = simulate_all(args.config, list(runs.values()), args.out, args.parallel, revision)
    plots = os.path.join(ROOT, args.plots)
    os.makedirs(plots, exist_ok=True)
    errors = [f"{name}: signoff sim failed" for name in failed]

    def curve(name, needs, make):
        if broken := [run for run in needs if run in failed]:
            errors.append(f"{name}: not drawn, because {', '.join(broken)} failed")
            return
        try:
            make()
        except DataError as error:
            errors.append(f"{name}: {error}")

    def thd_frequency():
        points, revision = thd_frequency_points(args.out)
        for gain in GAINS:
            for point in points[gain]:
                print(f"curves: gain {gain}, {point['frequency'] / 1e3:g} kHz, {point['vout_vpp']:.3f} Vpp: "
                      f"THD {point['thd_dbc']:.1f} dBc, HD2 {point['hd2_dbc']:.1f} dBc, HD3 {point['hd3_dbc']:.1f} dBc",
                      flush=True)
        run_text = (f"signoff sim {args.config} curve_thd --corner {CORNER} --samples 0 --at fsig=F --at gain=G "
                    f"--at apk={NOMINAL_VPP:g}/(4 G), one run for each frequency and gain, {source}, revision {revision}")
        write_thd_points(points, os.path.join(plots, "thd_points.csv"), run_text)
        plot_thd_frequency(points, source, revision, os.path.join(plots, "thd_vs_frequency.png"))

    def thd_amplitude():
        points = []
        for amplitude in AMPLITUDES_VPP:
            run = thd_run(AMPLITUDE_FREQUENCY, amplitude)
            points.append({"frequency": AMPLITUDE_FREQUENCY, **read_thd(args.out, run, AMPLITUDE_FREQUENCY)})
        for point in points:
            print(f"curves: 200 kHz, {point['vout_vpp']:.3f} Vpp: THD {point['thd_dbc']:.1f} dBc, "
                  f"HD3 {point['hd3_dbc']:.1f} dBc", flush=True)
        plot_thd_amplitude(points, source, os.path.join(plots, "thd_vs_amplitude.png"))

    def loops():
        found = {"gain-2 loop": read_loop(args.out, runs["loop"], "loop_probe.txt"),
                 "CMFB loop": read_loop(args.out, runs["cmloop"], "cmloop_probe.txt")}
        for label, (_, _, crossing, margin) in found.items():
            print(f"curves: {label}: unity gain at {crossing / 1e6:.2f} MHz, phase margin {margin:.1f} deg", flush=True)
        plot_loops(found, source, os.path.join(plots, "loop_gain.png"))

    def noise():
        frequency, density = read_noise(args.out, runs["noise"])
        band = integrated_noise(frequency, density, *NOISE_BAND) * 1e6
        total = integrated_noise(frequency, density, NOISE_BAND[0], frequency[-1]) * 1e6
        spots = ", ".join(f"{np.interp(math.log10(at), np.log10(frequency), density) * 1e9:.1f} nV/sqrt(Hz) at {at:g} Hz"
                          for at in (1e3, 1e4, 1e5, 1e6))
        print(f"curves: noise {spots}; {band:.2f} uVrms from 1 kHz to 1 MHz, {total:.2f} uVrms to 10 MHz", flush=True)
        plot_noise(frequency, density, band, total, source, os.path.join(plots, "noise_density.png"))

    def psrr():
        curves = read_psrr(args.out, runs["psrr"])
        nominal = read_psrr(args.out, runs["psrr_nominal"])[0]
        at_1mhz = {sample: loop_gain.gain_db_at(frequency, rejection, 1e6) for sample, (frequency, rejection) in curves.items()}
        at_10mhz = {sample: loop_gain.gain_db_at(frequency, rejection, 1e7) for sample, (frequency, rejection) in curves.items()}
        shown = worst_sample(at_1mhz)
        print(f"curves: PSRR of sample {shown}, the lowest at 1 MHz of {len(curves)}: {at_1mhz[shown]:.1f} dB at 1 MHz, "
              f"{at_10mhz[shown]:.1f} dB at 10 MHz; lowest at 10 MHz {min(at_10mhz.values()):.1f} dB "
              f"(sample {worst_sample(at_10mhz)})", flush=True)
        print(f"curves: PSRR without mismatch: {loop_gain.gain_db_at(*nominal, 1e6):.1f} dB at 1 MHz, "
              f"{loop_gain.gain_db_at(*nominal, 1e7):.1f} dB at 10 MHz", flush=True)
        plot_psrr(curves, shown, nominal, source, os.path.join(plots, "psrr.png"))

    def calibration():
        waves = read_calibration(args.out, runs["calibration"])
        bits = [waves[f"trim{k}"] for k in range(5, -1, -1)]
        code = trim_code(bits, waves["vddl"])
        release = first_rise_after(waves["time"], waves["rst_n"] - waves["vddl"] / 2, 0, 1e-6)
        done = first_rise_after(waves["time"], waves["done"] - waves["vddl"] / 2, 0, release)
        strobes = rising_edges(waves["time"], waves["strobe"] - waves["vddl"] / 2, 0)
        final = code[np.searchsorted(waves["time"], 60e-6)]
        print(f"curves: calibration: rst_n at {release * 1e6:.2f} us, {len(strobes)} strobes, done at {done * 1e6:.2f} us "
              f"({(done - release) * 1e6:.2f} us after rst_n), final code {final}", flush=True)
        plot_calibration(waves, code, release, done, source, os.path.join(plots, "calibration.png"))

    makers = {"thd-frequency": thd_frequency, "thd-amplitude": thd_amplitude, "loop-gain": loops, "noise": noise,
              "psrr": psrr, "calibration": calibration}
    needs = curve_needs()
    for name in drawn:
        curve(name, needs[name], makers[name])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"curves: {time.monotonic() - started:.0f} s wall, {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU minutes "
          "in simulations", flush=True)
    if errors:
        for error in errors:
            print(f"curves: FAILED {error}", file=sys.stderr)
        return 1
    print(f"curves: drew {', '.join(drawn)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
