"""Tests of the track bench's figures."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
VDDL = 1.2
NAMES = ["v(outp)", "v(outn)", "v(busy)", "v(done)", "v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)",
         "v(trim1)", "v(trim0)"]


def run(*args):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "track.py"), *map(str, args)],
                          capture_output=True, text=True, env=environment)


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())
            if value}


def waveforms(codes, start_code=33, windows=6, offsets=None, kicks=None, busy_len=18e-6, gap=3e-6):
    """Six busy pulses from 10 us, the code after window k from codes[k], and the output.

    The differential output holds offsets[k] (volts) after window k. It stands kicks[k] away
    from that value from 0.5 us before busy k falls and returns linearly in 0.2 us after.
    """
    offsets = offsets or [0.0] * windows
    kicks = kicks or [0.0] * windows
    time = np.arange(0, 10e-6 + windows * (busy_len + gap) + 3e-6, 10e-9)
    busy = np.zeros_like(time)
    code = np.full(time.shape, start_code)
    vd = np.zeros_like(time)
    for k in range(windows):
        start = 10e-6 + k * (busy_len + gap)
        end = start + busy_len
        busy[(time >= start) & (time < end)] = VDDL
        code[time >= end - 2e-6] = codes[k]
        after = time >= end - 0.5e-6
        decay = np.clip(1 - (time[after] - end) / 0.2e-6, 0, 1)
        vd[after] = offsets[k] + kicks[k] * decay
    bits = [VDDL * ((code >> bit) & 1) for bit in (5, 4, 3, 2, 1, 0)]
    return time, [0.9 + vd / 2, 0.9 - vd / 2, busy, np.full_like(time, VDDL), *bits]


def write_raw(path, time, vectors, names=NAMES):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{k + 1}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(time):
        lines.append(f" {point}\t{value:.12e}")
        lines += [f"\t{vector[point]:.12e}" for vector in vectors]
    path.write_text("\n".join(lines) + "\n")
    return path


def track(path, own_code=31):
    return run("--raw", path, "--own-code", own_code, "--vddl", VDDL)


def test_moves_down_to_the_own_code(tmp_path):
    # 33 to 32 after window 2 and to 31 after window 4, ending 0.4 mV off at the output
    time, vectors = waveforms([33, 32, 32, 31, 31, 31], offsets=[0, 0, 0, 0, 0, 0.4e-3])
    result = track(write_raw(tmp_path / "track.raw", time, vectors))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["start_code"] == 33
    assert values["final_code"] == 31
    assert values["code_distance"] == 0
    assert values["settled_window"] == 4
    assert values["late_changes"] == 0
    assert values["offset_mv"] == pytest.approx(0.2, rel=1e-3)


def test_frozen_tracker_stays_two_away(tmp_path):
    time, vectors = waveforms([33] * 6)
    values = figures(track(write_raw(tmp_path / "track.raw", time, vectors)).stdout)
    assert values["code_distance"] == 2
    assert values["settled_window"] == 0
    assert values["late_changes"] == 0


def test_late_changes_and_upward_distance(tmp_path):
    # a code that cycles in windows 5 and 6, and one that ends above the own code
    time, vectors = waveforms([33, 32, 32, 31, 32, 31])
    values = figures(track(write_raw(tmp_path / "track.raw", time, vectors)).stdout)
    assert values["settled_window"] == 6
    assert values["late_changes"] == 2
    time, vectors = waveforms([33, 33, 33, 33, 33, 33], start_code=29)
    values = figures(track(write_raw(tmp_path / "track.raw", time, vectors), own_code=31).stdout)
    assert values["code_distance"] == 2
    assert values["settled_window"] == 1


@pytest.mark.parametrize("kicks, worst", [([1.6e-3, 0, 0, 0, 0, -0.4e-3], 0.8),
                                           ([-0.4e-3, 0, 0, 0, 0, 1.6e-3], 0.8)])
def test_settling_takes_the_worst_window_in_either_order(tmp_path, kicks, worst):
    # a kick of 1.6 mV at the output when busy falls is 0.8 mV at the input; the edge is taken
    # within 10 ns of the end of the plateau, where the kick has fallen by at most 5 %
    time, vectors = waveforms([33, 32, 32, 31, 31, 31], kicks=kicks)
    values = figures(track(write_raw(tmp_path / "track.raw", time, vectors)).stdout)
    assert values["settle_mv"] == pytest.approx(worst, abs=0.03)


def test_sign_of_the_offset_is_dropped(tmp_path):
    time, vectors = waveforms([32] * 6, offsets=[0, 0, 0, 0, 0, -1.0e-3])
    values = figures(track(write_raw(tmp_path / "track.raw", time, vectors), own_code=32).stdout)
    assert values["offset_mv"] == pytest.approx(0.5, rel=1e-3)


def test_too_few_windows_fail(tmp_path):
    time, vectors = waveforms([33, 32, 32, 31, 31], windows=5)
    result = track(write_raw(tmp_path / "track.raw", time, vectors))
    assert result.returncode != 0
    assert "5 tracking windows" in result.stderr


def test_window_that_starts_too_soon_fails(tmp_path):
    time, vectors = waveforms([33, 32, 32, 31, 31, 31], gap=1.2e-6)
    result = track(write_raw(tmp_path / "track.raw", time, vectors))
    assert result.returncode != 0
    assert "before window" in result.stderr


def test_missing_garbled_and_incomplete_inputs_fail(tmp_path):
    assert track(tmp_path / "absent.raw").returncode != 0
    time, vectors = waveforms([33, 32, 32, 31, 31, 31])
    path = write_raw(tmp_path / "track.raw", time, vectors)
    path.write_text(path.read_text().replace("\t1.200000000000e+00", "\tnope", 1))
    assert track(path).returncode != 0
    path = write_raw(tmp_path / "short.raw", time, vectors[:-1], names=NAMES[:-1])
    result = track(path)
    assert result.returncode != 0
    assert "v(trim0)" in result.stderr
    assert run("--raw", path).returncode != 0
