"""Tests of the track bench's figures."""

import importlib.util
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = pathlib.Path(HERE, "cases", "track")
VDDL = 1.2
NAMES = ["v(outp)", "v(outn)", "v(busy)", "v(done)", "v(cal)", "v(trim5)", "v(trim4)", "v(trim3)",
         "v(trim2)", "v(trim1)", "v(trim0)"]
CLOSE_BEFORE_END = 2e-6

sys.path.insert(0, ROOT)
from model import ngspice  # noqa: E402

SPEC = importlib.util.spec_from_file_location("track", os.path.join(ROOT, "benches", "track.py"))
track_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(track_bench)


def run(*args):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "track.py"), *map(str, args)],
                          capture_output=True, text=True, env=environment)


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())
            if value}


def waveforms(codes, start_code=33, windows=6, offsets=None, kicks=None, tails=None, busy_len=18e-6, gap=3e-6):
    """Six busy pulses from 10 us, the code after window k from codes[k], and the output.

    cal falls 2 us before busy k falls, and from then the differential output holds offsets[k]
    (volts) plus tails[k](t) of the time since cal fell. It also stands kicks[k] away from that
    value from 0.5 us before busy k falls and returns linearly in 0.2 us after.
    """
    offsets = offsets or [0.0] * windows
    kicks = kicks or [0.0] * windows
    tails = tails or [None] * windows
    time = np.arange(0, 10e-6 + windows * (busy_len + gap) + 3e-6, 10e-9)
    busy = np.zeros_like(time)
    cal = np.zeros_like(time)
    code = np.full(time.shape, start_code)
    vd = np.zeros_like(time)
    for k in range(windows):
        start = 10e-6 + k * (busy_len + gap)
        end = start + busy_len
        close = end - CLOSE_BEFORE_END
        busy[(time >= start) & (time < end)] = VDDL
        cal[(time >= start) & (time < close)] = VDDL
        code[time >= close] = codes[k]
        closed = time >= close
        vd[closed] = offsets[k] + (tails[k](time[closed] - close) if tails[k] else 0)
        after = time >= end - 0.5e-6
        decay = np.clip(1 - (time[after] - end) / 0.2e-6, 0, 1)
        vd[after] += kicks[k] * decay
    bits = [VDDL * ((code >> bit) & 1) for bit in (5, 4, 3, 2, 1, 0)]
    return time, [0.9 + vd / 2, 0.9 - vd / 2, busy, np.full_like(time, VDDL), cal, *bits]


def exponential(amplitude, tau):
    return lambda since: amplitude * np.exp(-since / tau)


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


@pytest.mark.parametrize("amplitude", [20e-3, -20e-3])
def test_settle_time_of_a_known_exponential(tmp_path, amplitude):
    # 20 mV at the output decaying with 0.1 us enters the 1 mV band after 0.1 us * ln(20)
    time, vectors = waveforms([33, 32, 32, 31, 31, 31], tails=[exponential(amplitude, 0.1e-6)] * 6)
    result = track(write_raw(tmp_path / "track.raw", time, vectors))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_time_us"] == pytest.approx(0.1 * np.log(20), rel=0.02)
    assert values["settle_mv"] < 1e-3


@pytest.mark.parametrize("first, last", [(0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)])
def test_settle_time_takes_the_worst_window_in_either_order(tmp_path, first, last):
    tails = [exponential(20e-3, first), None, None, None, None, exponential(-20e-3, last)]
    time, vectors = waveforms([33, 32, 32, 31, 31, 31], offsets=[0, 0, 0, 0, 0, 0.3e-3], tails=tails)
    result = track(write_raw(tmp_path / "track.raw", time, vectors))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_time_us"] == pytest.approx(0.3 * np.log(20), rel=0.02)


@pytest.mark.parametrize("tail", [
    lambda since: 10e-3 * np.sin(2 * np.pi * since / 0.4e-6) * np.exp(-since / 5e-6),
    lambda since: 20e3 * since,
], ids=["ringing", "ramp"])
def test_output_that_never_settles_fails(tmp_path, tail):
    # the ringing passes through the band early and often, and the ramp never stops
    time, vectors = waveforms([33, 32, 32, 31, 31, 31], tails=[None, None, tail, None, None, None])
    result = track(write_raw(tmp_path / "track.raw", time, vectors))
    assert result.returncode != 0
    assert "window 3 never settles" in result.stderr
    assert "settle_time_us" not in result.stdout


def test_missing_cal_and_silent_logic_fail(tmp_path):
    time, vectors = waveforms([33, 32, 32, 31, 31, 31])
    names = [name for name in NAMES if name != "v(cal)"]
    result = track(write_raw(tmp_path / "no_cal.raw", time, vectors[:4] + vectors[5:], names=names))
    assert result.returncode != 0
    assert "v(cal)" in result.stderr

    held_low = vectors[:4] + [np.zeros_like(time)] + vectors[5:]
    result = track(write_raw(tmp_path / "cal_low.raw", time, held_low))
    assert result.returncode != 0
    assert "cal never falls in window 1" in result.stderr

    silent = vectors[:2] + [np.zeros_like(time)] * 3 + vectors[5:]
    result = track(write_raw(tmp_path / "silent.raw", time, silent))
    assert result.returncode != 0
    assert "done and busy never rose" in result.stderr
    assert "d_cosim" in result.stderr
    assert "tracking windows" not in result.stderr


def test_garbled_held_input_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_VIN_HOLD"] = "0.4V"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "track.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_VIN_HOLD is '0.4V'" in result.stderr


@pytest.mark.parametrize("text, message", [("4x", "SIGNOFF_GAIN is '4x'"), ("3", "SIGNOFF_GAIN is 3, not one of 1, 2, 4")])
def test_garbled_or_unknown_gain_fails(text, message):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_GAIN"] = text
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "track.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert message in result.stderr


def test_deck_names_a_lowercase_copy_of_the_logic(tmp_path):
    folder = tmp_path / "RunFolder"
    text = track_bench.logic_block(folder)
    programs = re.findall(r'sim_args=\["([^"]*)"\]', text)
    assert programs == ["./cal_sar_cosim.vvp"]
    for program in programs:
        assert program == program.lower()
        assert (folder / program).read_bytes() == pathlib.Path(ROOT, "build", "cal_sar_cosim.vvp").read_bytes()
    assert not [line for line in text.splitlines() if "$ROOT" in line and not line.startswith("*")]


def test_deck_writer_fails_without_the_logic(tmp_path, monkeypatch):
    root = tmp_path / "Clone"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "cal_logic.inc").write_text(pathlib.Path(ROOT, "benches", "cal_logic.inc").read_text())
    monkeypatch.setattr(track_bench, "ROOT", root)
    with pytest.raises(track_bench.TrackError, match="make rtl"):
        track_bench.logic_block(tmp_path / "RunFolder")


def test_logic_answers_in_a_folder_with_a_capital_letter(tmp_path):
    # ngspice would lowercase an absolute path here and load nothing
    folder = tmp_path / "RunFolder"
    pdk = ngspice.pdk_root()
    deck = "\n".join(["track logic from a folder with a capital letter",
                      f".lib {pdk / 'ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib'} mos_tt",
                      f".include {pdk / ngspice.STANDARD_CELLS}",
                      track_bench.logic_block(folder),
                      (CASES / "logic_answer.sp").read_text()])
    print("test: running the logic deck in", folder, flush=True)
    track_bench.check_loaded(ngspice.run(deck, folder, "logic_answer"))
    table = ngspice.read_raw(folder / "logic_answer.raw")
    done, busy = table["v(done)"], table["v(busy)"]
    assert done[-1] > 0.9 * VDDL
    assert np.any(busy > 0.9 * VDDL)
    code = sum(2 ** bit for bit in range(6) if table[f"v(trim{bit})"][-1] > VDDL / 2)
    assert code == 37

    # gain 2 and gain 1 while idle, then every branch open in the window that opens at 11 us
    time = table["time"]
    for at, expected in ((7e-6, (1, 0)), (8e-6, (1, 1)), (10.5e-6, (1, 1)), (13e-6, (0, 0))):
        lines = tuple(int(np.interp(at, time, table[f"v({name})"]) > VDDL / 2) for name in ("rf_half", "rf_quarter"))
        assert lines == expected, f"rf_half, rf_quarter at {at * 1e6:g} us"


def test_unopened_logic_in_the_log_fails():
    log = (CASES / "unopened_logic.log").read_text()
    with pytest.raises(track_bench.TrackError, match="runs/runfolder/cal_sar_cosim.vvp: Unable to open input file"):
        track_bench.check_loaded(log)


@pytest.mark.parametrize("tau, settled", [(50e-9, True), (100e-9, False)])
def test_output_after_the_held_input_returns(tau, settled):
    # 0.8 V at the output reaches 20 uV after tau * ln(4e4), 0.53 us or 1.06 us, against the 0.9 us
    # from the return to the final offset
    end = 132e-6
    back = end + 0.1e-6
    time = np.arange(end - 1e-6, end + 1.6e-6, 5e-9)
    vd = np.where(time < back, 0.8, 0.27e-3 + 0.8 * np.exp(-(time - back) / tau))
    if settled:
        taken = track_bench.check_return(time, vd, back, end, 0.27e-3, 2)
        assert taken == pytest.approx(tau * np.log(0.8 / 20e-6), rel=0.02)
    else:
        with pytest.raises(track_bench.TrackError, match="when the final offset is read"):
            track_bench.check_return(time, vd, back, end, 0.27e-3, 2)


def test_held_input_that_returns_outside_its_slot_fails():
    time = np.arange(130e-6, 134e-6, 5e-9)
    vd = np.zeros_like(time)
    for back in (131.9e-6, 133.1e-6):
        with pytest.raises(track_bench.TrackError, match="returns at"):
            track_bench.check_return(time, vd, back, 132e-6, 0.0, 2)


def test_tight_forms_of_the_track_deck():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import track

    loose, tight = track.tolerance_lines(False), track.tolerance_lines(True)
    assert loose == {"trtol_line": "set xtrtol=7", "max_step": "100n", "clock_edge": "20n", "clock_high": "480n"}
    assert tight == {"trtol_line": "", "max_step": "50n", "clock_edge": "2n", "clock_high": "498n"}
    for forms in (loose, tight):
        deck = track.TRACK_DECK.format(vdd=3.3, vddl=1.2, vocm_drop=1, vin_hold=0, gain=2, vin_return=1e-4,
                                       vin_return_end=1.0002e-4, vin_return_us=100, release=3.25e-6,
                                       release_end=3.252e-6, code_sources="", load_level=1.2,
                                       track_source=track.NO_TRACK_REQUEST, stop=1e-4, raw="track.raw", **forms)
        assert f"pulse(0 1.2 0 {forms['clock_edge']} {forms['clock_edge']} {forms['clock_high']} 1u)" in deck
        assert f" 0 {forms['max_step']}\n" in deck
