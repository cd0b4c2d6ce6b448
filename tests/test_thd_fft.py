"""Tests of the THD post script."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FREQUENCY = 200e3


def tone(path, hd2_dbc, hd3_dbc, phase=0.3, periods=3, points=1500):
    """Write a wrdata-like file of a 0.8 V sine with known harmonics and uneven steps."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, periods * points)
    time = np.cumsum(steps) * (periods / FREQUENCY) / steps.sum()
    time = np.concatenate(([0.0], time))
    w = 2 * np.pi * FREQUENCY * time
    a2 = 0.8 * 10 ** (hd2_dbc / 20)
    a3 = 0.8 * 10 ** (hd3_dbc / 20)
    value = 0.8 * np.sin(w) + a2 * np.sin(2 * w + phase) + a3 * np.sin(3 * w - phase) + 0.05
    np.savetxt(path, np.column_stack((time, value)))
    return path


def run_script(path):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "thd_fft.py"),
                           "--file", str(path), "--freq", str(FREQUENCY), "--periods", "2"],
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


def test_known_harmonics(tmp_path):
    result = run_script(tone(tmp_path / "wave.txt", hd2_dbc=-80, hd3_dbc=-70))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["hd3_dbc"] == pytest.approx(-70, abs=0.2)
    assert values["hd2_dbc"] == pytest.approx(-80, abs=0.5)
    expected_thd = 10 * np.log10(10 ** -7 + 10 ** -8)
    assert values["thd_dbc"] == pytest.approx(expected_thd, abs=0.2)
    assert values["fund_vpk"] == pytest.approx(0.8, rel=1e-3)


def test_orders_not_swapped(tmp_path):
    values = figures(run_script(tone(tmp_path / "wave.txt", hd2_dbc=-60, hd3_dbc=-90)).stdout)
    assert values["hd2_dbc"] == pytest.approx(-60, abs=0.2)
    assert values["hd3_dbc"] == pytest.approx(-90, abs=1.0)


def test_factor_of_two_is_caught(tmp_path):
    values = figures(run_script(tone(tmp_path / "wave.txt", hd2_dbc=-100, hd3_dbc=-64)).stdout)
    # a factor of 2 in amplitude is 6 dB, far outside the tolerance
    assert abs(values["hd3_dbc"] - (-64)) < 0.3


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time value\n1e-9 0.1\nnot a number\n")
    assert run_script(path).returncode != 0


def test_short_record_fails(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1 / FREQUENCY, 200)
    np.savetxt(path, np.column_stack((time, np.sin(2 * np.pi * FREQUENCY * time))))
    result = run_script(path)
    assert result.returncode != 0
    assert "periods" in result.stderr


def test_falling_time_fails(tmp_path):
    path = tone(tmp_path / "wave.txt", hd2_dbc=-80, hd3_dbc=-70)
    data = np.loadtxt(path)
    data[100, 0] = data[99, 0]
    np.savetxt(path, data)
    assert run_script(path).returncode != 0
