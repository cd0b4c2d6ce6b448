"""Tests of the loop-gain post script."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "benches", "loop_gain.py")

FREQUENCY = np.logspace(2, 9, 281)


def amplifier(gain, pole1, pole2):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def reference_margin(loop):
    """UGF and phase margin of a loop gain on a fine grid."""
    fine = np.logspace(2, 9, 200001)
    values = np.interp(np.log10(fine), np.log10(FREQUENCY), np.abs(loop))
    k = np.nonzero(values <= 1)[0][0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return fine[k], 180 + np.interp(np.log10(fine[k]), np.log10(FREQUENCY), phase)


def write_probe(path, forward, input_impedance, output_impedance):
    """Probe data of an amplifier -forward with the given port impedances (see loop_gain.tian)."""
    inject = 1 / (output_impedance / input_impedance + forward + 1)
    return_voltage = inject - 1
    node = 1 / (1 / input_impedance + (1 + forward) / output_impedance)
    return_current = (1 + forward) * node / output_impedance
    columns = [FREQUENCY]
    for vector in (return_voltage, inject, return_current):
        columns += [vector.real, vector.imag, FREQUENCY]
    data = np.column_stack(columns[:-1])
    np.savetxt(path, data)
    return forward * input_impedance / (input_impedance + output_impedance)


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def test_tian_matches_loaded_loop(tmp_path):
    s = 2j * np.pi * FREQUENCY
    forward = amplifier(2000, 10e3, 30e6)
    input_impedance = 1 / (s * 2e-12)
    output_impedance = 5e3 + 0 * s
    loop = write_probe(tmp_path / "probe.txt", forward, input_impedance, output_impedance)
    ugf, margin = reference_margin(loop)
    result = run("tian", "--file", tmp_path / "probe.txt", "--at", "gain_1k_db=1e3")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.02)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert values["gain_1k_db"] == pytest.approx(20 * np.log10(abs(loop[np.argmin(abs(FREQUENCY - 1e3))])), abs=0.1)
    # the loading lowers the loop gain, so the probe must not return the bare amplifier
    assert values["ugf_mhz"] < reference_margin(forward)[0] / 1e6 * 0.9


def test_known_two_pole_margin(tmp_path):
    forward = amplifier(1e4, 1e3, 10e6)
    write_probe(tmp_path / "probe.txt", forward, 1e12 + 0 * FREQUENCY, 1e-3 + 0 * FREQUENCY)
    values = figures(run("tian", "--file", tmp_path / "probe.txt").stdout)
    # unity crossing of 1e4 / ((1 + jf/1k)(1 + jf/10M)), solved by hand: 7.86 MHz, margin 51.8 deg
    assert values["ugf_mhz"] == pytest.approx(7.86, rel=0.01)
    assert values["pm_deg"] == pytest.approx(51.8, abs=0.5)


def test_positive_feedback_is_not_a_margin(tmp_path):
    forward = amplifier(-1e4, 1e3, 10e6)
    write_probe(tmp_path / "probe.txt", forward, 1e12 + 0 * FREQUENCY, 1e-3 + 0 * FREQUENCY)
    values = figures(run("tian", "--file", tmp_path / "probe.txt").stdout)
    assert abs(values["pm_deg"] - 51.8) > 90


def test_direct_gain(tmp_path):
    gain = amplifier(1000, 40e3, 1e9)
    np.savetxt(tmp_path / "gain.txt", np.column_stack([FREQUENCY, gain.real, gain.imag]))
    values = figures(run("direct", "--file", tmp_path / "gain.txt", "--at", "gain_db=100").stdout)
    assert values["ugf_mhz"] == pytest.approx(40.0, rel=0.01)
    assert values["gain_db"] == pytest.approx(60.0, abs=0.01)


def test_missing_file_fails(tmp_path):
    result = run("tian", "--file", tmp_path / "absent.txt")
    assert result.returncode != 0 and "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    (tmp_path / "probe.txt").write_text("1e3 0.5 nan\nfrequency gain\n")
    assert run("direct", "--file", tmp_path / "probe.txt").returncode != 0


def test_wrong_column_count_fails(tmp_path):
    gain = amplifier(1000, 40e3, 1e9)
    np.savetxt(tmp_path / "gain.txt", np.column_stack([FREQUENCY, gain.real, gain.imag]))
    result = run("tian", "--file", tmp_path / "gain.txt")
    assert result.returncode != 0 and "columns" in result.stderr


def test_gain_that_never_crosses_fails(tmp_path):
    gain = amplifier(1e6, 1e4, 1e12)
    np.savetxt(tmp_path / "gain.txt", np.column_stack([FREQUENCY, gain.real, gain.imag]))
    assert run("direct", "--file", tmp_path / "gain.txt").returncode != 0
