"""Tests of the offset model and its bench."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "offset")
sys.path.insert(0, ROOT)

from model import offset  # noqa: E402
from model.ngspice import SimulationError  # noqa: E402

# 0.8 mV at the output is 0.4 mV at the driver input
STEP = 0.8e-3


def binary(position, step=STEP):
    """A binary DAC whose output offset crosses zero position steps above code 0."""
    return offset.Transfer(position * step, -step * 2.0 ** np.arange(offset.BITS))


def run_bench(*args):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model_offset.py"), *args],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())
            if value}


# Search against hand-worked codes
@pytest.mark.parametrize("code", range(63))
def test_half_step_either_side(code):
    # the rounding unit moves the end of the search to the nearer code, as in the logic's bench
    below = offset.calibrate(binary(code + 0.49))
    above = offset.calibrate(binary(code + 0.51))
    assert below.code == code
    assert above.code == code + 1
    assert below.saturated == (code == 0)
    assert above.saturated == (code == 62)


def test_twelve_and_a_half():
    assert offset.search(binary(12.49)) == 12
    assert offset.search(binary(12.51)) == 13


@pytest.mark.parametrize("position, code, residual_steps", [(-3.0, 0, 3.0), (80.0, 63, 17.0)])
def test_rails(position, code, residual_steps):
    result = offset.calibrate(binary(position))
    assert result.code == code
    assert result.saturated
    assert result.offset_mv == pytest.approx(residual_steps * 0.4, rel=1e-9)


def test_unequal_weights():
    # Bits 0 to 5 weigh 1.1, 1.9, 4.2, 7.7, 16.5 and 30.6 steps, from 40 steps at code 0, with
    # 0.55 of rounding: 32 kept (9.95), 48 cleared (-6.55), 40 kept (2.25), 44 cleared (-1.95),
    # 42 kept (0.35) and 43 cleared (-0.75). Code 42 leaves -0.2 steps.
    weights = -STEP * np.array([1.1, 1.9, 4.2, 7.7, 16.5, 30.6])
    result = offset.calibrate(offset.Transfer(40 * STEP, weights))
    assert result.code == 42
    assert not result.saturated
    assert result.offset_mv == pytest.approx(0.2 * 0.4, rel=1e-9)
    assert result.untrimmed_mv == pytest.approx(9.4 * 0.4, rel=1e-9)


def test_unequal_weights_swapped():
    # Bits 4 and 5 exchanged, from 48 steps: 32 kept (32.05), 48 kept (1.45), 56 cleared (-6.25),
    # 52 cleared (-2.75), 50 cleared (-0.45) and 49 kept (0.35). Code 49 leaves -0.2 steps.
    weights = -STEP * np.array([1.1, 1.9, 4.2, 7.7, 30.6, 16.5])
    result = offset.calibrate(offset.Transfer(48 * STEP, weights))
    assert result.code == 49
    assert result.offset_mv == pytest.approx(0.2 * 0.4, rel=1e-9)


# Calibrated offset of a known transfer
def test_known_offset():
    # 12.3 steps ends at code 12 with 0.3 steps left, and code 32 leaves -19.7 steps
    result = offset.calibrate(binary(12.3))
    assert result.code == 12
    assert result.offset_mv == pytest.approx(0.12, rel=1e-9)
    assert result.untrimmed_mv == pytest.approx(7.88, rel=1e-9)


def test_reversed_dac_runs_to_the_rail():
    # comp keeps a bit while the output is positive, whichever way the DAC is wired
    mirrored = offset.Transfer(-12.3 * STEP, STEP * 2.0 ** np.arange(offset.BITS))
    result = offset.calibrate(mirrored)
    assert result.code == 63
    assert result.saturated


def test_transfer_from_points():
    points = {0: 0.02, 1: 0.019, 2: 0.018, 4: 0.016, 8: 0.012, 16: 0.004, 32: -0.012}
    transfer = offset.Transfer.from_points(points)
    assert transfer.output(0) == pytest.approx(0.02)
    assert transfer.output(37) == pytest.approx(0.02 - 0.001 - 0.004 - 0.032)


def test_transfer_needs_every_point():
    with pytest.raises(ValueError):
        offset.Transfer.from_points({0: 0.02, 1: 0.019, 2: 0.018, 4: 0.016, 8: 0.012, 16: 0.004})


# Simulation output
def test_read_points():
    points = offset.read_points(os.path.join(CASES, "typical_sample_1.txt"))
    assert sorted(points) == list(offset.POINT_CODES)
    assert points[32] == pytest.approx(-5.32429096770448e-03, rel=1e-12)


@pytest.mark.parametrize("case", ["missing_code.txt", "nan.txt", "truncated.txt", "garbled.txt", "absent.txt"])
def test_bad_points_fail(case):
    with pytest.raises(SimulationError):
        offset.read_points(os.path.join(CASES, case))


# Bench on stored points
def test_bench_on_a_sample():
    # code 24 is bits 4 and 3, so its offset is the sum of their weights above code 0
    result = run_bench("--points", os.path.join(CASES, "typical_sample_1.txt"))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["code"] == 24
    assert values["saturated"] == 0
    at_24 = 5.737250105926739e-03 + 1.122288094231960e-02 - 1.674968994582748e-02
    assert values["offset_mv"] == pytest.approx(abs(at_24) / 2 * 1e3, abs=2e-6)
    assert values["untrimmed_mv"] == pytest.approx(5.32429096770448 / 2, abs=2e-6)


@pytest.mark.parametrize("case", ["missing_code.txt", "nan.txt", "truncated.txt", "garbled.txt", "absent.txt"])
def test_bench_fails_on_bad_points(case):
    result = run_bench("--points", os.path.join(CASES, case))
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_bench_fails_outside_signoff():
    result = run_bench()
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout
    assert "SIGNOFF_HEADER" in result.stderr
