"""Tests of the offset model and its bench."""

import importlib.util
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


def wide_carry(position=31.5):
    """A binary DAC whose step from code 31 to 32 is 1.1 steps wide."""
    weights = -STEP * np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.1])
    return offset.Transfer(position * STEP, weights)


def moves(requests):
    """Moves that the tracking filter makes for a run of window requests."""
    made = []
    kept = 0
    for asked in requests:
        move, kept = offset.filtered(asked, kept)
        made.append(move)
    return made


def load_bench():
    spec = importlib.util.spec_from_file_location("model_offset_bench", os.path.join(ROOT, "benches", "model_offset.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = load_bench()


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


# Tracking window against hand-worked residuals
@pytest.mark.parametrize("residual, asked", [(0.74, 0), (-0.74, 0), (0.0, 0), (0.76, 1), (-0.76, -1), (5.0, 1)])
def test_window_deadband(residual, asked):
    # 1.5 units put the thresholds at 0.75 steps either side of zero
    assert offset.request(binary(31 + residual), 31) == asked


@pytest.mark.parametrize("residual, asked", [(0.49, 0), (0.51, 1), (-0.51, -1)])
def test_window_with_one_unit(residual, asked):
    assert offset.request(binary(31 + residual), 31, units=1.0) == asked


@pytest.mark.parametrize("residual", [0.7, -0.7, 0.0])
def test_inside_the_deadband_never_moves(residual):
    assert offset.track(binary(31 + residual), 31, 20) == [31] * 20
    assert offset.settle(binary(31 + residual), 31) == offset.Tracking(code=31, windows=1, settled=True)


@pytest.mark.parametrize("residual, codes", [(0.8, [31, 32, 32, 32]), (-0.8, [31, 30, 30, 30])])
def test_beyond_the_deadband_moves_after_two_windows(residual, codes):
    # the first window only keeps its request, the second one moves the code
    assert offset.track(binary(31 + residual), 31, 4) == codes


# Filter against hand-worked requests
def test_two_agreeing_windows_move_once():
    assert moves([1, 1, 1, 1]) == [0, 1, 0, 1]
    assert moves([-1, -1, -1]) == [0, -1, 0]


def test_contrary_window_between_agreeing_ones():
    assert moves([1, -1, 1]) == [0, 0, 0]
    assert moves([-1, 1, -1]) == [0, 0, 0]


def test_contrary_window_replaces_the_kept_request():
    assert moves([1, -1, -1]) == [0, 0, -1]
    assert moves([-1, 1, 1]) == [0, 0, 1]


def test_window_asking_nothing_clears_the_kept_request():
    assert moves([1, 0, 1]) == [0, 0, 0]
    assert moves([1, 0, 1, 1]) == [0, 0, 0, 1]


# Rails
def test_bottom_rail_does_not_wrap():
    # 3 steps below zero at code 0: down is asked in every window
    assert offset.track(binary(-3), 1, 8) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert offset.settle(binary(-3), 1) == offset.Tracking(code=0, windows=3, settled=True)


def test_top_rail_does_not_wrap():
    assert offset.track(binary(80), 62, 8) == [62, 63, 63, 63, 63, 63, 63, 63]
    assert offset.settle(binary(80), 62) == offset.Tracking(code=63, windows=3, settled=True)


# Settling from a displaced code
def test_settles_down_to_the_deadband_edge():
    # From 26 at 20.3 steps the code moves every second window and stops at 21, whose
    # residual of -0.7 steps is inside the deadband, although 20 would leave 0.3.
    assert offset.track(binary(20.3), 26, 11) == [26, 25, 25, 24, 24, 23, 23, 22, 22, 21, 21]
    result = offset.settle(binary(20.3), 26)
    assert result == offset.Tracking(code=21, windows=11, settled=True)
    assert offset.input_mv(binary(20.3).output(result.code)) == pytest.approx(0.7 * 0.4, rel=1e-9)


def test_settles_up_into_the_deadband():
    # from 36 at 40.5 steps: 37, 38, 39 and 40 after windows 2, 4, 6 and 8, and window 9 asks nothing
    assert offset.settle(binary(40.5), 36) == offset.Tracking(code=40, windows=9, settled=True)


def test_settle_reports_a_code_that_keeps_moving():
    # one unit against the 1.1-step carry cycles between 31 and 32
    result = offset.settle(wide_carry(31.55), 31, limit=40, units=1.0)
    assert not result.settled
    assert result.windows == 40


# Carry sweep
def test_carry_cycles_with_a_half_step_deadband():
    # 0.55 steps at 31 ask up, and 32 then leaves -0.55 and asks down
    assert offset.track(wide_carry(31.55), 31, 8, units=1.0) == [31, 32, 32, 31, 31, 32, 32, 31]
    assert offset.carry_count(wide_carry(), 31, 0.55, units=1.0) == 3


def test_carry_holds_with_the_tracking_deadband():
    assert offset.track(wide_carry(31.8), 31, 8) == [31, 32, 32, 32, 32, 32, 32, 32]
    assert offset.carry_count(wide_carry(), 31, 0.8) == 0


def test_carry_sweep():
    assert offset.carry_changes(wide_carry()) == 0
    assert offset.carry_changes(wide_carry(), units=1.0) > 0


def test_carry_sweep_on_an_exact_binary_dac():
    # With one unit, 0.5 steps at 31 sit exactly on both thresholds, so the sweep's point there
    # is a tie that rounding decides, and only the points beside it are checked.
    assert offset.carry_changes(binary(31.5)) == 0
    assert offset.carry_changes(binary(31.5), units=1.0, residuals=[-0.55, -0.45, 0.45, 0.55]) == 0


@pytest.mark.parametrize("residuals", [[0.55, 0.0], [0.0, 0.55], [-0.55, 0.0], [0.0, -0.55]])
def test_carry_sweep_takes_the_worst_residual(residuals):
    assert offset.carry_changes(wide_carry(), units=1.0, residuals=residuals) == 3


def test_carry_sweep_takes_the_worst_start():
    # From 31, 0.55 steps cycle and -0.55 steps settle at 30 (0.45). From 32 it is the reverse:
    # -0.55 steps cycle through 31 (0.55), and 0.55 steps settle at 33 (-0.45).
    assert offset.carry_count(wide_carry(), 31, 0.55, units=1.0) == 3
    assert offset.carry_count(wide_carry(), 32, 0.55, units=1.0) == 0
    assert offset.carry_count(wide_carry(), 31, -0.55, units=1.0) == 0
    assert offset.carry_count(wide_carry(), 32, -0.55, units=1.0) == 3
    assert offset.carry_changes(wide_carry(), units=1.0, residuals=[0.55]) == 3
    assert offset.carry_changes(wide_carry(), units=1.0, residuals=[-0.55]) == 3


def test_two_moves_from_32_count_once():
    # -2.6 steps at 32 is -1.5 at 31: 31 after window 2 and 30 (-0.5) after window 4
    assert offset.carry_count(wide_carry(), 32, -2.6) == 1


# Simulation output
def test_read_points():
    points = offset.read_points(os.path.join(CASES, "typical_sample_1.txt"))
    assert list(points) == [offset.AT_CORNER]
    assert sorted(points[offset.AT_CORNER]) == list(offset.POINT_CODES)
    assert points[offset.AT_CORNER][32] == pytest.approx(-5.32429096770448e-03, rel=1e-12)


def test_read_points_at_two_temperatures():
    points = offset.read_points(os.path.join(CASES, "slow_sample_1.txt"), (offset.AT_CORNER, offset.AT_27C))
    assert points[offset.AT_CORNER][16] == pytest.approx(6.064272316619990e-03, rel=1e-12)
    assert points[offset.AT_27C][16] == pytest.approx(4.986519706643655e-03, rel=1e-12)


def test_read_points_of_a_cold_sample():
    # the sweep prints each code's corner and 27 C lines in turn
    points = offset.read_points(os.path.join(CASES, "slow_cold_sample_20.txt"), (offset.AT_CORNER, offset.AT_27C))
    assert points[offset.AT_CORNER][16] == pytest.approx(-3.60824310234875e-04, rel=1e-12)
    assert points[offset.AT_27C][16] == pytest.approx(3.496411086842954e-04, rel=1e-12)
    assert points[offset.AT_27C][32] == pytest.approx(-8.46958531988662e-03, rel=1e-12)


@pytest.mark.parametrize("case", ["missing_code.txt", "nan.txt", "truncated.txt", "garbled.txt", "absent.txt",
                                  "slow_sample_1.txt", "slow_cold_sample_20.txt"])
def test_bad_points_fail(case):
    # the 27 C lines of a sample away from 27 C are unreadable where only the corner's points are expected
    with pytest.raises(SimulationError):
        offset.read_points(os.path.join(CASES, case))


@pytest.mark.parametrize("case", ["typical_sample_1.txt", "slow_missing_27c_code.txt", "slow_garbled_27c.txt",
                                  "slow_cold_missing_27c_code.txt", "slow_cold_garbled_27c.txt", "absent.txt"])
def test_bad_points_at_two_temperatures_fail(case):
    with pytest.raises(SimulationError):
        offset.read_points(os.path.join(CASES, case), (offset.AT_CORNER, offset.AT_27C))


# Points that a corner's run takes
@pytest.mark.parametrize("temperature, names", [(27.0, (offset.AT_CORNER,)),
                                                (85.0, (offset.AT_CORNER, offset.AT_27C)),
                                                (-20.0, (offset.AT_CORNER, offset.AT_27C))])
def test_point_names(temperature, names):
    assert BENCH.point_names(temperature) == names


@pytest.mark.parametrize("temperature, sweep", [(-20.0, "dc temp -20 27 47"), (85.0, "dc temp 85 27 -58")])
def test_sweep_from_the_corner_to_27c(temperature, sweep):
    lines = BENCH.paired_steps((0, 16), 1.08, "points.txt", temperature).splitlines()
    assert lines.count(sweep) == 2
    # the sweep's first point is at the corner and its second at 27 C
    assert lines.index("let offset_code_16 = swept[0]") < lines.index("let offset_27c_code_16 = swept[1]")
    code_16 = lines[lines.index("let offset_code_0 = swept[0]"):lines.index("let offset_code_16 = swept[0]")]
    assert "alter vlogic4 dc = 1.08" in code_16
    assert "alter vlogic0 dc = 0" in code_16
    assert "print offset_27c_code_16 >> points.txt" in lines


def test_corner_steps_at_27c_take_no_sweep():
    lines = BENCH.code_steps((0, 1), 1.2, "points.txt").splitlines()
    assert lines.count("op") == 2
    assert not any(line.startswith("dc ") or "27c" in line for line in lines)
    assert "alter vlogic0 dc = 1.2" in lines


# Bench on stored points
def test_bench_on_a_sample():
    # code 24 is bits 4 and 3, so its offset is the sum of their weights above code 0
    result = run_bench("--points", os.path.join(CASES, "typical_sample_1.txt"), "--temp", "27")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["code"] == 24
    assert values["saturated"] == 0
    at_24 = 5.737250105926739e-03 + 1.122288094231960e-02 - 1.674968994582748e-02
    assert values["offset_mv"] == pytest.approx(abs(at_24) / 2 * 1e3, abs=2e-6)
    assert values["untrimmed_mv"] == pytest.approx(5.32429096770448 / 2, abs=2e-6)
    assert values["carry_changes"] == 0
    assert "tracked_offset_mv" not in values
    assert "untracked_offset_mv" not in values


def test_bench_on_a_hot_sample():
    # At 27 C the search ends at 25 (16, 8 and 1), which leaves 1.06 steps at 85 C, beyond the
    # deadband. Tracking moves to 26 (16, 8 and 2) by window 2, and window 3 asks nothing.
    result = run_bench("--points", os.path.join(CASES, "slow_sample_1.txt"), "--temp", "85")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["code"] == 26
    assert values["code_27c"] == 25
    assert values["tracked_code"] == 26
    assert values["carry_changes"] == 0
    zero, one, two, eight, sixteen = (1.568672845952523e-02, 1.508323933767164e-02, 1.448050579827642e-02,
                                      1.086410446099362e-02, 6.064272316619990e-03)
    at_25 = sixteen + eight + one - 2 * zero
    at_26 = sixteen + eight + two - 2 * zero
    assert values["untracked_offset_mv"] == pytest.approx(abs(at_25) / 2 * 1e3, abs=2e-6)
    assert values["tracked_offset_mv"] == pytest.approx(abs(at_26) / 2 * 1e3, abs=2e-6)
    assert values["offset_mv"] == pytest.approx(abs(at_26) / 2 * 1e3, abs=2e-6)


def test_bench_on_a_cold_sample():
    # At 27 C the search ends at 17 (16 and 1), which leaves -1.72 steps at -20 C, beyond the
    # deadband. Tracking moves down to 16 by window 2, whose -0.72 steps lie inside it, and
    # window 3 asks nothing. The search at -20 C itself ends at 15 (8, 4, 2 and 1), 0.25 steps up.
    result = run_bench("--points", os.path.join(CASES, "slow_cold_sample_20.txt"), "--temp", "-20")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["code"] == 15
    assert values["code_27c"] == 17
    assert values["tracked_code"] == 16
    assert values["carry_changes"] == 0
    zero, one, two, four, eight, sixteen = (7.629534540484428e-03, 7.127353025992988e-03, 6.628801028227826e-03,
                                            5.636972673315199e-03, 3.622662606389326e-03, -3.60824310234875e-04)
    at_15 = one + two + four + eight - 3 * zero
    at_16 = sixteen
    at_17 = sixteen + one - zero
    assert values["untracked_offset_mv"] == pytest.approx(abs(at_17) / 2 * 1e3, abs=2e-6)
    assert values["tracked_offset_mv"] == pytest.approx(abs(at_16) / 2 * 1e3, abs=2e-6)
    assert values["offset_mv"] == pytest.approx(abs(at_15) / 2 * 1e3, abs=2e-6)
    assert values["untracked_offset_mv"] == pytest.approx(0.431503, abs=2e-6)
    assert values["tracked_offset_mv"] == pytest.approx(0.180412, abs=2e-6)


def test_bench_leaves_tracking_unmeasured_when_it_never_settles():
    # Bit 4 weighs 88 steps, so code 47 leaves +20.3 steps and code 48 -52.7: the tracker
    # moves between them for ever and no tracked offset exists, while the power-up search
    # still ends at 47 with 20.3 steps of 0.4 mV at the input.
    result = run_bench("--points", os.path.join(CASES, "hot_non_monotonic.txt"), "--temp", "85")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["code"] == 47
    assert values["offset_mv"] == pytest.approx(20.3 * 0.4, rel=1e-6)
    assert "tracked_offset_mv" not in values
    assert "still moves" in result.stderr


@pytest.mark.parametrize("case", ["missing_code.txt", "nan.txt", "truncated.txt", "garbled.txt", "absent.txt"])
def test_bench_fails_on_bad_points(case):
    result = run_bench("--points", os.path.join(CASES, case), "--temp", "27")
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


@pytest.mark.parametrize("case", ["typical_sample_1.txt", "slow_missing_27c_code.txt", "slow_garbled_27c.txt"])
def test_bench_fails_without_the_27c_points_when_hot(case):
    result = run_bench("--points", os.path.join(CASES, case), "--temp", "85")
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


@pytest.mark.parametrize("case", ["typical_sample_1.txt", "slow_cold_missing_27c_code.txt",
                                  "slow_cold_garbled_27c.txt"])
def test_bench_fails_without_the_27c_points_when_cold(case):
    result = run_bench("--points", os.path.join(CASES, case), "--temp", "-20")
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


@pytest.mark.parametrize("case", ["slow_sample_1.txt", "slow_cold_sample_20.txt"])
def test_bench_fails_on_27c_points_at_27c(case):
    result = run_bench("--points", os.path.join(CASES, case), "--temp", "27")
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_bench_needs_a_temperature_with_points():
    result = run_bench("--points", os.path.join(CASES, "typical_sample_1.txt"))
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout
    assert "SIGNOFF_TEMP" in result.stderr


def test_bench_fails_outside_signoff():
    result = run_bench()
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout
    assert "SIGNOFF_HEADER" in result.stderr
