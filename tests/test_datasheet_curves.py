"""Tests of the datasheet curve measurements."""

import csv
import importlib.util
import math
import os
import re
import shutil

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "curves")

spec = importlib.util.spec_from_file_location("datasheet_curves", os.path.join(ROOT, "scripts", "datasheet_curves.py"))
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)
DataError = curves.DataError


def runs():
    return {run.name: run for run in curves.curve_runs()}


def place(out, run, file_name, case, folder="typical"):
    """Put a case file where signoff sim leaves a run's output."""
    target = os.path.join(out, run.name, "spec", run.bench, folder)
    os.makedirs(target, exist_ok=True)
    shutil.copy(os.path.join(CASES, case), os.path.join(target, file_name))


# Noise

def test_noise_of_white_and_flicker_parts(tmp_path):
    place(str(tmp_path), runs()["noise"], "noise_density.txt", "noise_two_slopes.txt")
    frequency, density = curves.read_noise(str(tmp_path), runs()["noise"])
    # (10 nV)^2 over 999 kHz plus (100 nV)^2 x 1 kHz x ln(1000)
    expected = math.sqrt(1e-16 * 999e3 + 1e-14 * 1e3 * math.log(1000))
    assert curves.integrated_noise(frequency, density, 1e3, 1e6) == pytest.approx(expected, rel=0.002)
    assert expected == pytest.approx(13.00e-6, rel=1e-3)


def test_noise_band_edges_between_points(tmp_path):
    frequency = np.logspace(3, 7, 161)
    density = np.full_like(frequency, 20e-9)
    assert curves.integrated_noise(frequency, density, 1.5e3, 2.5e5) == pytest.approx(20e-9 * math.sqrt(2.485e5), rel=1e-6)


def test_noise_band_outside_sweep_fails():
    frequency = np.logspace(3, 6, 121)
    with pytest.raises(DataError):
        curves.integrated_noise(frequency, np.full_like(frequency, 1e-8), 1e3, 1e7)


def test_garbled_noise_file_fails(tmp_path):
    place(str(tmp_path), runs()["noise"], "noise_density.txt", "noise_garbled.txt")
    with pytest.raises(DataError):
        curves.read_noise(str(tmp_path), runs()["noise"])


def test_missing_noise_file_fails(tmp_path):
    os.makedirs(os.path.join(tmp_path, "noise", "spec", "curve_noise", "typical"))
    with pytest.raises(DataError, match="no such file"):
        curves.read_noise(str(tmp_path), runs()["noise"])


# Calibration

def calibration(tmp_path, case="calibration_wave.txt"):
    place(str(tmp_path), runs()["calibration"], "calibration_wave.txt", case)
    return curves.read_calibration(str(tmp_path), runs()["calibration"])


def test_trim_code_msb_first(tmp_path):
    waves = calibration(tmp_path)
    code = curves.trim_code([waves[f"trim{k}"] for k in range(5, -1, -1)], waves["vddl"])
    at = lambda seconds: code[np.argmin(abs(waves["time"] - seconds))]
    # 48 read LSB first would be 3, and 41 would be 37
    assert [at(5e-6), at(15e-6), at(25e-6), at(35e-6)] == [32, 48, 40, 41]


def test_trim_code_needs_six_bits():
    with pytest.raises(DataError):
        curves.trim_code([np.zeros(3)] * 5, np.full(3, 1.2))


def test_done_is_the_rise_after_reset(tmp_path):
    waves = calibration(tmp_path)
    half = waves["vddl"] / 2
    release = curves.first_rise_after(waves["time"], waves["rst_n"] - half, 0, 1e-6)
    done = curves.first_rise_after(waves["time"], waves["done"] - half, 0, release)
    assert release == pytest.approx(5.125e-6, abs=1e-12)
    # neither the power-up pulse (0.375 to 1.875 us) nor its fall may count
    assert done == pytest.approx(30.125e-6, abs=1e-12)


def test_strobes_are_counted_once(tmp_path):
    waves = calibration(tmp_path)
    edges = curves.rising_edges(waves["time"], waves["strobe"] - waves["vddl"] / 2, 0)
    assert edges * 1e6 == pytest.approx([8.875, 18.875])


def test_no_rise_fails():
    time = np.linspace(0, 1e-5, 11)
    with pytest.raises(DataError):
        curves.first_rise_after(time, 1.2 - time / 1e-5, 0.6, 0)


def test_short_calibration_row_fails(tmp_path):
    with pytest.raises(DataError):
        calibration(tmp_path, "calibration_short_row.txt")


# PSRR samples

@pytest.mark.parametrize("values, worst", [({1: 83.6, 2: 91.2}, 1), ({1: 91.2, 2: 83.6}, 2)])
def test_worst_sample_is_the_lowest(values, worst):
    assert curves.worst_sample(values) == worst


def test_no_samples_fail():
    with pytest.raises(DataError):
        curves.worst_sample({})


def test_missing_sample_folder_fails(tmp_path):
    run = runs()["psrr"]
    for sample in (1, 2, 4):
        os.makedirs(os.path.join(tmp_path, run.name, "spec", run.bench, f"typical_sample_{sample}"))
    with pytest.raises(DataError, match="samples 1 to"):
        curves.run_folders(str(tmp_path), run)


# Distortion

def test_thd_amplitude_is_peak_to_peak(tmp_path):
    run = curves.thd_run(200e3, 1.6)
    folder = os.path.join(tmp_path, run.name, "spec", run.bench, "typical_fsig_200000.0_apk_0.2")
    os.makedirs(folder)
    time = np.linspace(0, 15e-6, 7501)
    phase = 2 * np.pi * 200e3 * time
    np.savetxt(os.path.join(folder, "thd_wave.txt"),
               np.column_stack((time, 0.8 * np.sin(phase) + 0.8e-4 * np.sin(3 * phase))))
    figures = curves.read_thd(str(tmp_path), run, 200e3)
    assert figures["vout_vpp"] == pytest.approx(1.6, rel=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-80, abs=0.1)


def test_two_thd_folders_fail(tmp_path):
    run = curves.thd_run(200e3, 1.6)
    for name in ("typical_fsig_200000.0", "typical_fsig_100000.0"):
        os.makedirs(os.path.join(tmp_path, run.name, "spec", run.bench, name))
    with pytest.raises(DataError, match="one run folder"):
        curves.read_thd(str(tmp_path), run, 200e3)


# Configuration

def test_config_without_curve_benches_fails(tmp_path):
    config = tmp_path / "plain.toml"
    config.write_text('[[bench]]\nname = "loop"\ndeck = "benches/loop.sp"\n')
    with pytest.raises(SystemExit, match="curve_thd"):
        curves.check_config(str(config))


def test_missing_config_fails(tmp_path):
    with pytest.raises(SystemExit, match="can't read"):
        curves.check_config(str(tmp_path / "absent.toml"))


def test_replot_without_runs_fails(tmp_path):
    plots = tmp_path / "plots"
    code = curves.main(["--config", str(curve_config(tmp_path)), "--out", str(tmp_path / "runs"), "--plots", str(plots),
                        "--replot"])
    assert code == 1
    assert not any(name.endswith(".png") for name in os.listdir(plots))


# Model against the transistors over amplitude

def model_points(errors):
    """Comparison points at MODEL_AMPLITUDES_VPP with the given model errors in dB."""
    return [{"vpp": vpp, "vout_vpp": vpp, "model_dbc": -100.0 + error, "transistor_dbc": -100.0, "error_db": error}
            for vpp, error in zip(curves.MODEL_AMPLITUDES_VPP, errors)]


def test_model_amplitude_runs():
    found = curves.model_amplitude_runs()
    assert (found[0].name, found[0].bench) == ("model", "model")
    assert [run.name for run in found[1:]] == [curves.thd_run(200e3, vpp).name for vpp in curves.MODEL_AMPLITUDES_VPP]
    assert curves.MODEL_AMPLITUDES_VPP[0] == 0.4 and curves.MODEL_AMPLITUDES_VPP[-1] == 2.0
    assert curves.NOMINAL_VPP in curves.MODEL_AMPLITUDES_VPP


@pytest.mark.parametrize("errors, limit, expected", [
    ([0.1, 0.1, 0.0, 0.1, 0.2, 0.3, 0.5, 0.8, 1.1], 1, (0.4, 1.8)),
    ([0.1, 0.1, 0.0, 0.1, 0.2, 0.3, 0.5, 0.8, 1.1], 3, (0.4, 2.0)),
    ([1.5, 0.9, 0.0, 0.1, 0.2, 0.3, 0.5, 0.8, 0.9], 1, (0.6, 2.0)),
    ([0.1, 4.0, 0.0, 0.1, 0.2, 0.3, 0.5, -3.5, 0.9], 3, (0.8, 1.6)),
    ([0.1, 0.1, 0.0, 0.1, 0.2, 0.3, -1.2, 0.8, 0.9], 1, None),
], ids=["1 dB lost at the top", "3 dB everywhere", "1 dB lost at the bottom", "gaps on both sides", "nominal misses"])
def test_agreement_range_around_the_nominal(errors, limit, expected):
    assert curves.agreement_range(model_points(errors), limit) == expected


def test_agreement_range_with_nan_error():
    errors = [0.1, 0.1, 0.0, 0.1, 0.2, 0.3, 0.5, float("nan"), 0.9]
    assert curves.agreement_range(model_points(errors), 3) == (0.4, 1.6)


def place_model_amplitude(out, text):
    run = curves.model_amplitude_runs()[0]
    folder = os.path.join(out, run.name, "spec", run.bench, "typical")
    os.makedirs(folder)
    with open(os.path.join(folder, "model_amplitude.csv"), "w") as handle:
        handle.write(text)
    return run


def test_model_amplitude_file_read(tmp_path):
    rows = "".join(f"{vpp:g},{vpp / 8:g},{vpp:g},-140.0,{-106.7 + 40 * math.log10(vpp / 1.6):.3f}\n"
                   for vpp in curves.MODEL_AMPLITUDES_VPP)
    run = place_model_amplitude(str(tmp_path), "output_vpp,apk_v,fundamental_vpp,hd2_dbc,hd3_dbc\n" + rows)
    model = curves.read_model_amplitude(str(tmp_path), run)
    assert sorted(model) == curves.MODEL_AMPLITUDES_VPP
    assert model[1.6] == pytest.approx(-106.7)
    assert model[0.8] == pytest.approx(-106.7 - 12.04, abs=0.01)


@pytest.mark.parametrize("text", [
    "output_vpp,apk_v,fundamental_vpp,hd2_dbc,hd3_dbc\n1.6,0.2,1.6,-140.0,-10x6.7\n",
    "output_vpp,apk_v,fundamental_vpp,hd2_dbc,hd3_dbc\n1.6,0.2,1.6,-140.0,nan\n",
    "output_vpp,apk_v,fundamental_vpp,hd2_dbc\n1.6,0.2,1.6,-140.0\n",
], ids=["letter", "nan", "column missing"])
def test_garbled_model_amplitude_file_fails(tmp_path, text):
    run = place_model_amplitude(str(tmp_path), text)
    with pytest.raises(DataError):
        curves.read_model_amplitude(str(tmp_path), run)


def test_missing_model_amplitude_file_fails(tmp_path):
    run = curves.model_amplitude_runs()[0]
    os.makedirs(os.path.join(tmp_path, run.name, "spec", run.bench, "typical"))
    with pytest.raises(DataError, match="no such file"):
        curves.read_model_amplitude(str(tmp_path), run)


def test_model_missing_an_amplitude_fails():
    model = {vpp: -100.0 for vpp in curves.MODEL_AMPLITUDES_VPP if vpp != 1.2}
    transistors = {vpp: {"hd3_dbc": -100.0, "vout_vpp": vpp} for vpp in curves.MODEL_AMPLITUDES_VPP}
    with pytest.raises(DataError, match="1.2 Vpp"):
        curves.model_comparison(model, transistors)


def test_model_error_is_model_less_transistors():
    model = {vpp: -100.0 for vpp in curves.MODEL_AMPLITUDES_VPP}
    transistors = {vpp: {"hd3_dbc": -99.0, "vout_vpp": vpp} for vpp in curves.MODEL_AMPLITUDES_VPP}
    points = curves.model_comparison(model, transistors)
    assert all(point["error_db"] == pytest.approx(-1.0) for point in points)


# Distortion against frequency at each gain

HD3_BY_GAIN = {1: -100.0, 2: -90.0, 4: -80.0}


def place_thd_frequency(out, revisions=None, gains=curves.GAINS, output_vpp=None):
    """A 1.6 Vpp sine at every frequency and gain, with an HD3 and an HD2 of its own at each gain."""
    for gain in gains:
        for frequency in curves.FREQUENCIES:
            run = curves.thd_run(frequency, 1.6, gain)
            folder = os.path.join(out, run.name, "spec", run.bench, f"typical_gain_{gain}")
            os.makedirs(folder)
            time = np.linspace(0, 2 / frequency, 1025)
            phase = 2 * np.pi * frequency * time
            peak = (output_vpp or {}).get(gain, 1.6) / 2
            hd3 = peak * 10 ** (HD3_BY_GAIN[gain] / 20)
            wave = peak * np.sin(phase) + 0.1 * hd3 * np.sin(2 * phase) + hd3 * np.sin(3 * phase)
            np.savetxt(os.path.join(folder, "thd_wave.txt"), np.column_stack((time, wave)))
            with open(os.path.join(out, run.name + ".revision"), "w") as handle:
                handle.write((revisions or {}).get((gain, frequency), "0123abc") + "\n")


def test_thd_runs_hold_each_frequency_at_each_gain():
    found = curves.selected_runs(["thd-frequency"])
    assert {run.bench for run in found} == {"curve_thd"}
    options = {tuple(run.options) for run in found}
    expected_apk = {1: "0.4", 2: "0.2", 4: "0.1"}
    assert options == {("--at", f"fsig={frequency:g}", "--at", f"gain={gain}", "--at", f"apk={expected_apk[gain]}")
                       for frequency in curves.FREQUENCIES for gain in (1, 2, 4)}
    assert len(found) == 24 == len({run.name for run in found})


def test_amplitude_runs_stay_at_gain_two():
    for run in curves.selected_runs(["thd-amplitude"]):
        assert "gain=2" in run.options
    assert "apk=0.3" in curves.thd_run(200e3, 2.4).options


def test_thd_frequency_points_by_gain(tmp_path):
    place_thd_frequency(str(tmp_path))
    points, revision = curves.thd_frequency_points(str(tmp_path))
    assert revision == "0123abc"
    for gain in (1, 2, 4):
        assert [point["frequency"] for point in points[gain]] == curves.FREQUENCIES
        assert all(point["hd3_dbc"] == pytest.approx(HD3_BY_GAIN[gain], abs=0.1) for point in points[gain])
        assert all(point["hd2_dbc"] == pytest.approx(HD3_BY_GAIN[gain] - 20, abs=0.1) for point in points[gain])
        assert all(point["vout_vpp"] == pytest.approx(1.6, rel=1e-3) for point in points[gain])


def test_missing_gain_fails(tmp_path):
    place_thd_frequency(str(tmp_path), gains=[1, 2])
    with pytest.raises(DataError, match="gain4"):
        curves.thd_frequency_points(str(tmp_path))


@pytest.mark.parametrize("gain, vpp", [(1, 0.8), (4, 3.2)])
def test_gain_that_missed_the_deck_fails(tmp_path, gain, vpp):
    place_thd_frequency(str(tmp_path), output_vpp={gain: vpp})
    with pytest.raises(DataError, match=f"gain {gain}: {vpp:.3f} Vpp"):
        curves.thd_frequency_points(str(tmp_path))


def test_two_revisions_fail(tmp_path):
    place_thd_frequency(str(tmp_path), revisions={(4, 1e6): "4567def"})
    with pytest.raises(DataError, match="0123abc, 4567def"):
        curves.thd_frequency_points(str(tmp_path))


def test_missing_revision_fails(tmp_path):
    place_thd_frequency(str(tmp_path))
    os.remove(os.path.join(tmp_path, curves.thd_run(50e3, 1.6, 1).name + ".revision"))
    with pytest.raises(DataError, match="no revision"):
        curves.thd_frequency_points(str(tmp_path))


def test_thd_points_keep_gain_two_in_the_plain_columns(tmp_path):
    place_thd_frequency(str(tmp_path))
    points, _ = curves.thd_frequency_points(str(tmp_path))
    path = tmp_path / "thd_points.csv"
    curves.write_thd_points(points, str(path), "a test")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    assert [float(row["frequency_hz"]) for row in rows] == curves.FREQUENCIES
    for row in rows:
        assert float(row["hd3_dbc"]) == pytest.approx(-90.0, abs=0.1)
        assert float(row["thd_dbc_gain1"]) == pytest.approx(-100.0, abs=0.1)
        assert float(row["hd3_dbc_gain4"]) == pytest.approx(-80.0, abs=0.1)
        assert float(row["vout_vpp_gain4"]) == pytest.approx(1.6, rel=1e-3)


def curve_config(tmp_path, cells=""):
    config = tmp_path / "curves.toml"
    lines = [f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\n' for name, deck in curves.CURVE_BENCHES.items()]
    lines += [f'[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n' for name in curves.SIGNOFF_BENCHES]
    config.write_text("\n".join(lines) + cells)
    return config


def test_only_thd_frequency_draws_that_plot_alone(tmp_path):
    out = tmp_path / "runs"
    place_thd_frequency(str(out))
    plots = tmp_path / "plots"
    code = curves.main(["--config", str(curve_config(tmp_path)), "--out", str(out), "--plots", str(plots),
                        "--replot", "--only", "thd-frequency"])
    assert code == 0
    assert sorted(os.listdir(plots)) == ["thd_points.csv", "thd_vs_frequency.png"]
    assert "revision 0123abc" in (plots / "thd_points.csv").read_text().splitlines()[0]


def test_config_names_every_drawn_cell(tmp_path):
    cells = "".join(f'\n[[cell]]\nname = "{name}"\nlayout = "build/gds/{name}.gds"\n'
                    for name in ("ota_core", "trim_dac", "gain_network"))
    source, layouts = curves.check_config(str(curve_config(tmp_path, cells)))
    assert source == "extracted ota_core, trim_dac and gain_network"
    assert layouts == [f"build/gds/{name}.gds" for name in ("ota_core", "trim_dac", "gain_network")]
    assert curves.check_config(str(curve_config(tmp_path)))[0] == "schematic"


def test_revision_names_the_commit():
    assert re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", curves.source_revision())


def test_revision_outside_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(curves, "ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="can't name the revision"):
        curves.source_revision()
