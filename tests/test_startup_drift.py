"""Tests of the start-up and drift post scripts."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def run(script, *args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *map(str, args)],
                          capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def write_error(path, time, error):
    np.savetxt(path, np.column_stack((time, error)))
    return path


def test_settling_exponential(tmp_path):
    # error 0.5 V decaying with 0.4 us from the ramp end enters 10 mV at 1 us + 0.4 us * ln(50)
    time = np.linspace(0, 8e-6, 8001)
    error = np.where(time < 1e-6, 0.5, 0.5 * np.exp(-(time - 1e-6) / 0.4e-6))
    values = figures(run("startup.py", "--file", write_error(tmp_path / "cm.txt", time, -error)).stdout)
    assert values["startup_us"] == pytest.approx(0.4 * np.log(50), abs=0.005)


def test_time_step_at_the_entry(tmp_path):
    # 1 ns points except a 41 ns gap (2.549 to 2.590 us) around the entry at 1 us + 0.4 us * ln(50)
    time = np.concatenate((np.arange(0, 2.55e-6, 1e-9), np.arange(2.59e-6, 8e-6, 1e-9)))
    error = np.where(time < 1e-6, 0.5, 0.5 * np.exp(-(time - 1e-6) / 0.4e-6))
    values = figures(run("startup.py", "--file", write_error(tmp_path / "cm.txt", time, error)).stdout)
    assert values["startup_step_us"] == pytest.approx(0.041, abs=1e-4)
    assert values["startup_us"] == pytest.approx(0.4 * np.log(50), abs=0.04)


def test_time_step_is_zero_without_an_entry(tmp_path):
    time = np.linspace(0, 8e-6, 8001)
    values = figures(run("startup.py", "--file", write_error(tmp_path / "cm.txt", time, np.full_like(time, 0.002))).stdout)
    assert values["startup_us"] == 0 and values["startup_step_us"] == 0


def test_last_entry_counts(tmp_path):
    # inside at 2 us, out again from 3 to 3.5 us, so the entry is 3.5 us after the start
    time = np.linspace(0, 8e-6, 8001)
    error = np.full_like(time, 0.002)
    error[time < 2e-6] = 0.05
    error[(time > 3e-6) & (time < 3.5e-6)] = -0.05
    values = figures(run("startup.py", "--file", write_error(tmp_path / "cm.txt", time, error)).stdout)
    assert values["startup_us"] == pytest.approx(2.5, abs=0.01)


def test_inside_from_the_start(tmp_path):
    time = np.linspace(0, 8e-6, 801)
    values = figures(run("startup.py", "--file", write_error(tmp_path / "cm.txt", time, 0.001 + 0 * time)).stdout)
    assert values["startup_us"] == 0


def test_static_error_beyond_the_band(tmp_path):
    # settles at +15 mV from 2 us, so the band is taken around 15 mV and the entry is 1 us
    time = np.linspace(0, 8e-6, 8001)
    error = np.where(time < 2e-6, -0.3, 0.015)
    values = figures(run("startup.py", "--file", write_error(tmp_path / "cm.txt", time, error)).stdout)
    assert values["startup_us"] == pytest.approx(1.0, abs=0.005)
    assert values["cm_error_mv"] == pytest.approx(15.0, rel=1e-6)
    values = figures(run("startup.py", "--file", write_error(tmp_path / "cm.txt", time, -error)).stdout)
    assert values["cm_error_mv"] == pytest.approx(15.0, rel=1e-6)


def test_late_entry(tmp_path):
    # -11 mV of static error, reached only at 5.2 us: the entry is 4.2 us after the ramp end
    time = np.linspace(0, 8e-6, 8001)
    error = np.where(time < 5.2e-6, 0.2, -0.011)
    values = figures(run("startup.py", "--file", write_error(tmp_path / "cm.txt", time, error)).stdout)
    assert values["startup_us"] == pytest.approx(4.2, abs=0.005)
    assert values["cm_error_mv"] == pytest.approx(11.0, rel=1e-6)


def test_never_settles_fails(tmp_path):
    # a ramp of 20 mV/us still moves by 20 mV in the last microsecond before release
    time = np.linspace(0, 8e-6, 8001)
    result = run("startup.py", "--file", write_error(tmp_path / "cm.txt", time, 0.02e6 * time))
    assert result.returncode != 0
    assert "startup_us" not in result.stdout
    assert "still moves" in result.stderr


def test_startup_missing_and_garbled_fail(tmp_path):
    assert run("startup.py", "--file", tmp_path / "absent.txt").returncode != 0
    (tmp_path / "cm.txt").write_text("0 0.1\n1e-6 x\n")
    assert run("startup.py", "--file", tmp_path / "cm.txt").returncode != 0
    time = np.linspace(0, 4e-6, 401)
    short = write_error(tmp_path / "short.txt", time, 0 * time)
    assert run("startup.py", "--file", short).returncode != 0


@pytest.mark.parametrize("cold, hot, worst", [(-0.47e-3, 0.0, 10.0), (0.0, 0.58e-3, 10.0)])
def test_drift_picks_the_worse_end_in_either_order(tmp_path, cold, hot, worst):
    # 0.47 mV over 47 C and 0.58 mV over 58 C are both 10 uV/C; the other end is flat
    (tmp_path / "offsets.txt").write_text(f"0.0 {cold} {hot}\n")
    values = figures(run("drift.py", "--file", tmp_path / "offsets.txt").stdout)
    assert values["drift_uv_per_c"] == pytest.approx(worst, rel=1e-3)


def test_drift_unequal_ends(tmp_path):
    (tmp_path / "offsets.txt").write_text("1e-4 3.35e-4 -0.48e-4\n")
    values = figures(run("drift.py", "--file", tmp_path / "offsets.txt").stdout)
    assert values["drift_cold_uv_per_c"] == pytest.approx(5.0, rel=1e-3)
    assert values["drift_hot_uv_per_c"] == pytest.approx(2.5517, rel=1e-3)
    assert values["drift_uv_per_c"] == pytest.approx(5.0, rel=1e-3)
    (tmp_path / "offsets.txt").write_text("1e-4 -0.48e-4 3.35e-4\n")
    values = figures(run("drift.py", "--file", tmp_path / "offsets.txt").stdout)
    assert values["drift_uv_per_c"] == pytest.approx(235e-6 / 58 * 1e6, rel=1e-3)


def test_drift_missing_and_garbled_fail(tmp_path):
    assert run("drift.py", "--file", tmp_path / "absent.txt").returncode != 0
    (tmp_path / "offsets.txt").write_text("1e-4 nope 2e-4\n")
    assert run("drift.py", "--file", tmp_path / "offsets.txt").returncode != 0
    (tmp_path / "offsets.txt").write_text("1e-4 2e-4\n")
    assert run("drift.py", "--file", tmp_path / "offsets.txt").returncode != 0
