"""Tests of the tolerance comparison of the driver and track benches."""

import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "compare")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import tolerance_compare as compare  # noqa: E402


def driver_figures():
    return compare.figures_of(os.path.join(CASES, "driver_run"), "driver")


def test_driver_figures_are_read():
    figures = driver_figures()
    assert figures["code"] == 32 and figures["done_flag"] == 1
    assert figures["strobe_2_mv"] == pytest.approx(-2305.0)
    assert figures["offset_mv"] == pytest.approx(0.13573695)
    assert figures["startup_us"] == pytest.approx(0.0456) and figures["startup_step_us"] == pytest.approx(0.012)
    assert figures["strobe_at_1"] == pytest.approx(1.6003e-5) and "vd_reset" not in figures


def test_track_codes_are_read():
    figures = compare.figures_of(os.path.join(CASES, "track_run"), "track")
    assert figures["codes"] == (33, 32, 32, 32, 32, 32)
    assert figures["own_code"] == 31 and figures["settle_time_us"] == pytest.approx(0.412)


def test_identical_runs_are_within_every_bound():
    figures = driver_figures()
    rows = compare.compare(figures, dict(figures), compare.BOUNDS["driver"])
    assert len(rows) == len(compare.BOUNDS["driver"]) and all(row[5] for row in rows)


@pytest.mark.parametrize("name, change, within", [
    ("strobe_4_mv", 0.9, True), ("strobe_4_mv", -1.1, False),
    ("offset_mv", 0.0019, True), ("offset_mv", 0.0021, False),
    ("gain", 0.9e-4, True), ("gain", -1.1e-4, False),
    ("power_mw", 0.0021, True), ("power_mw", -0.0022, False),
    ("startup_us", 0.011, True), ("startup_us", -0.013, False),
    ("code", 1, False), ("done_flag", -1, False),
])
def test_bounds(name, change, within):
    tight = driver_figures()
    loose = dict(tight, **{name: tight[name] + change})
    rows = {row[0]: row for row in compare.compare(tight, loose, compare.BOUNDS["driver"])}
    assert rows[name][5] is within
    assert sum(not row[5] for row in rows.values()) == (0 if within else 1)


def test_start_up_bound_takes_the_larger_step():
    tight = driver_figures()
    loose = dict(tight, startup_us=tight["startup_us"] + 0.02, startup_step_us=0.025)
    rows = {row[0]: row for row in compare.compare(tight, loose, compare.BOUNDS["driver"])}
    assert rows["startup_us"][4] == pytest.approx(0.025) and rows["startup_us"][5]


@pytest.mark.parametrize("order", [(0.4, 0.9), (0.9, 0.4)])
def test_report_gives_the_worst_run_in_either_order(order):
    tight = driver_figures()
    results = {}
    for k, change in enumerate(order):
        loose = dict(tight, strobe_2_mv=tight["strobe_2_mv"] + change)
        results[f"typical_sample_{k + 1}"] = compare.compare(tight, loose, compare.BOUNDS["driver"])
    lines, passed = compare.report_lines("driver", results, {"tight": 60, "loose": 30})
    line = next(line for line in lines if line.startswith("strobe_2_mv"))
    assert passed and "0.9" in line and f"typical_sample_{order.index(0.9) + 1}" in line


def test_report_lists_a_run_out_of_bound():
    tight = driver_figures()
    results = {"slow": compare.compare(tight, dict(tight, code=31), compare.BOUNDS["driver"])}
    lines, passed = compare.report_lines("driver", results, {"tight": 60, "loose": 30})
    assert not passed and any(line.startswith("out of bound: slow code") for line in lines)


def test_a_missing_figure_fails():
    tight = driver_figures()
    loose = {name: value for name, value in tight.items() if name != "strobe_6_mv"}
    with pytest.raises(compare.CompareError, match="loose run printed no strobe_6_mv"):
        compare.compare(tight, loose, compare.BOUNDS["driver"])


def test_missing_and_garbled_logs_fail(tmp_path):
    shutil.copytree(os.path.join(CASES, "driver_run"), tmp_path / "run")
    os.remove(tmp_path / "run" / "post.log")
    with pytest.raises(compare.CompareError, match="post.log is missing"):
        compare.figures_of(tmp_path / "run", "driver")

    shutil.copy(os.path.join(CASES, "driver_run", "post.log"), tmp_path / "run")
    with open(tmp_path / "run" / "run.log", "a") as handle:
        handle.write("gain = 1.99.7e+00\n")
    with pytest.raises(compare.CompareError, match="not a number"):
        compare.figures_of(tmp_path / "run", "driver")


def test_a_figure_printed_twice_with_two_values_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "driver_run"), tmp_path / "run")
    with open(tmp_path / "run" / "run.log", "a") as handle:
        handle.write("code = 3.1000000000e+01\n")
    with pytest.raises(compare.CompareError, match="code was printed with 2 different values"):
        compare.figures_of(tmp_path / "run", "driver")


def test_the_tight_deck_takes_the_tight_forms(tmp_path):
    config = compare.tight_config(tmp_path)
    deck = (tmp_path / "driver_tight.sp").read_text()
    assert "set xtrtol=" not in deck
    assert "\ntran 1n 62.05u 0 50n\n" in deck
    assert "\nvclk clk_src 0 pulse(0 {vddl} 0 2n 2n 498n 1u)\n" in deck
    assert deck.count("\n") == open(compare.DRIVER_DECK).read().count("\n") + 2
    assert deck.startswith("mace-driver ") and "\n.param gain=2\n" in deck and deck.endswith("\n.end\n")
    text = config.read_text()
    assert "driver_tight.sp" in text and compare.TRACK_TIGHT in text


def test_a_deck_without_its_looser_lines_fails(tmp_path, monkeypatch):
    deck = tmp_path / "driver.sp"
    deck.write_text("".join(line for line in open(compare.DRIVER_DECK) if not line.startswith("set xtrtol")))
    monkeypatch.setattr(compare, "DRIVER_DECK", deck)
    with pytest.raises(compare.CompareError, match="exactly one line like"):
        compare.tight_config(tmp_path)


def test_a_failed_run_is_listed_and_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "driver_run"), tmp_path / "tight")
    shutil.copytree(os.path.join(CASES, "driver_run"), tmp_path / "loose")
    os.remove(tmp_path / "loose" / "post.log")
    rows = compare.compare_run(tmp_path / "tight", tmp_path / "loose", "driver")
    assert len(rows) == 1 and rows[0][0] == "run" and not rows[0][5] and "loose run failed" in rows[0][2]
    lines, passed = compare.report_lines("driver", {"typical_sample_17": rows}, {"tight": 60, "loose": 30})
    assert not passed and any("typical_sample_17" in line and "loose run failed" in line for line in lines)
