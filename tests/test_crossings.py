"""Tests of the crossings script's figure reading and tables."""

import importlib.util
import os
import subprocess
import tomllib

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "crossings")
CORNERS = ["fast_hot", "slow_bcs"]

spec = importlib.util.spec_from_file_location("crossings", os.path.join(ROOT, "scripts", "crossings.py"))
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def project_limits():
    project = crossings.load_toml(crossings.PROJECT)
    limits_files = [crossings.load_toml(path) for path in crossings.includes(project)]
    return project, limits_files


def case_results():
    return crossings.collect(os.path.join(CASES, "runs"), ["driver", "loop", "unit_level_up"], CORNERS)


def case_limits():
    limits = crossings.flag_limits()
    project, limits_files = project_limits()
    for bench, bounds in crossings.crossing_limits(project, limits_files).items():
        limits.setdefault(bench, {}).update(bounds)
    return limits


def table_rows(lines):
    """Rows of a simple table, by their first cell."""
    borders = [index for index, line in enumerate(lines) if line and set(line) <= {"=", " "}]
    border = lines[borders[0]]
    starts = [index for index, char in enumerate(border) if char == "=" and (index == 0 or border[index - 1] == " ")]
    rows = {}
    for line in lines[borders[0] + 1:borders[2]]:
        if line in (border, ""):
            continue
        cells = [line[start:end].strip() for start, end in zip(starts, starts[1:] + [None])]
        rows[cells[0]] = cells[1:]
    return rows


# Figure lines

def test_figure_line_read_as_printed():
    figures = crossings.read_run(os.path.join(CASES, "runs", "driver", "fast_hot"), "driver", "fast_hot")
    assert list(figures) == ["vd_step", "power_w", "gain", "offset_untrimmed_mv", "offset_mv",
                             "power_mw", "code", "startup_us"]
    assert figures["gain"] == "1.9971"
    assert figures["power_w"] == "0.0021726"


@pytest.mark.parametrize("name", ["garbled.out", "twice.out", "repeated.out", "cut.out", "other_corner.out"])
def test_bad_figure_line_raises(name):
    with pytest.raises(crossings.FigureError):
        crossings.parse_figures(case_text(name), "thd", "fast_hot")


def test_empty_output_raises():
    with pytest.raises(crossings.FigureError):
        crossings.parse_figures("", "thd", "fast_hot")


def test_no_figures_printed_raises():
    with pytest.raises(crossings.FigureError, match="no line 'name = number'"):
        crossings.read_run(os.path.join(CASES, "runs", "unit_level_up", "slow_bcs"), "unit_level_up", "slow_bcs")


def test_failed_run_raises_with_reason():
    with pytest.raises(crossings.FigureError, match="exited 1: ngspice: Error: no convergence"):
        crossings.read_run(os.path.join(CASES, "runs", "loop", "slow_bcs"), "loop", "slow_bcs")


def test_missing_output_file_raises(tmp_path):
    (tmp_path / "exit_code").write_text("0\n")
    with pytest.raises(crossings.FigureError, match="no such file"):
        crossings.read_run(str(tmp_path), "thd", "fast_hot")


def test_missing_exit_code_raises(tmp_path):
    (tmp_path / "sim.out").write_text("thd fast_hot: thd_dbc=-106.11\n")
    with pytest.raises(crossings.FigureError, match="no such file"):
        crossings.read_run(str(tmp_path), "thd", "fast_hot")


# Limits

def test_limits_of_the_rows_at_every_corner():
    limits = case_limits()
    assert limits["driver"]["gain"]["min"] == 1.96 and limits["driver"]["gain"]["max"] == 2.04
    assert limits["driver"]["startup_us"]["max"] == 5
    assert limits["driver"]["offset_mv"]["max"] == 1.0
    assert limits["thd"]["thd_dbc"]["max"] == -66
    assert limits["openloop"]["ugf_mhz"]["min"] == 20
    assert limits["loop"]["pm_deg"]["min"] == 55
    assert limits["cmloop"]["pm_deg"]["min"] == 55
    assert limits["noise"]["noise_uvrms"]["max"] == 50
    assert limits["psrr"]["psrr_1mhz_db"]["min"] == 40


def test_typical_and_stretch_rows_left_out():
    limits = case_limits()
    assert "power_mw" not in limits["driver"]
    assert "offset_untrimmed_mv" not in limits["driver"]
    assert "psrr_10mhz_db" not in limits["psrr"]


# Tables

def test_known_figures_give_known_cells():
    results = case_results()
    rows = table_rows(crossings.bench_table("driver", CORNERS, results, case_limits()["driver"]))
    assert rows["Figure"] == ["Limit", "fast_hot", "slow_bcs"]
    assert rows["gain"] == ["1.96 to 2.04 V/V", "1.9971", "2.0512 **miss**"]
    assert rows["offset_mv"] == ["at most 1 mV", "0.18026", "1.25 **miss**"]
    assert rows["startup_us"] == ["at most 5 us", "0.2579", "not printed **miss**"]
    assert rows["power_mw"] == ["", "2.1726", "2.2"]


def test_min_row_miss_marked():
    results = case_results()
    rows = table_rows(crossings.bench_table("loop", CORNERS, results, case_limits()["loop"]))
    assert rows["pm_deg"] == ["at least 55 deg", "54.2 **miss**", "failed"]
    assert rows["ugf_mhz"] == ["", "13.364", "failed"]


def test_failed_run_gives_reason_not_blank():
    results = case_results()
    lines = crossings.bench_table("loop", CORNERS, results, case_limits()["loop"])
    assert "- slow_bcs: signoff sim exited 1: ngspice: Error: no convergence in the operating point; " \
           "see build/crossings/runs/loop/slow_bcs/spec/loop/slow_bcs/run.log" in lines
    for cells in table_rows(lines).values():
        assert all(cell.strip() for cell in cells[1:])


def test_flag_rows_of_block_benches():
    results = case_results()
    rows = table_rows(crossings.bench_table("unit_level_up", CORNERS, results, case_limits()["unit_level_up"]))
    assert rows["works"] == ["must be 1", "1", "failed"]
    assert rows["tpd_fall_ns"] == ["", "2.2071", "failed"]


def test_miss_list_names_every_miss_and_failure():
    limits = case_limits()
    found = crossings.miss_list(["driver", "loop", "unit_level_up"], CORNERS, case_results(), limits)
    assert found == [
        "driver.gain at slow_bcs is 2.0512 (1.96 to 2.04 V/V)",
        "driver.startup_us at slow_bcs was not printed",
        "driver.offset_mv at slow_bcs is 1.25 (at most 1 mV)",
        "loop.pm_deg at fast_hot is 54.2 (at least 55 deg)",
        "loop at slow_bcs failed to run",
        "unit_level_up at slow_bcs failed to run",
    ]


# Scratch configuration

def test_scratch_configuration_follows_the_project():
    project, limits_files = project_limits()
    config = crossings.scratch_config(project, limits_files)
    assert "include" not in config and "spec" not in config and "fault" not in config
    assert config["kind"] == "models" and config["kit"] == "ihp-sg13g2"
    assert config["models"]["no_liberty"]
    assert [corner["name"] for corner in config["corner"]] == ["fast_hot", "slow_cold_high", "fast_wcs", "slow_bcs"]
    assert config["bench"] == project["bench"]
    assert config["library"] == project["library"]
    assert tomllib.loads(crossings.to_toml(config)) == config


def test_scratch_configuration_validates(tmp_path):
    project, limits_files = project_limits()
    path = tmp_path / "crossings.toml"
    path.write_text(crossings.to_toml(crossings.scratch_config(project, limits_files)))
    result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_layout_key_read_from_the_configuration():
    library = {"cells": ["ota_core", "bias"], "schematic": "spice/{cell}.spice"}
    assert not crossings.uses_layout({"library": library})
    assert crossings.uses_layout({"library": dict(library, layout="build/gds/{cell}.gds")})
    assert crossings.uses_layout({"library": library, "cell": [{"name": "ota_core", "layout": "build/gds/ota_core.gds"}]})
    assert not crossings.uses_layout({"library": library, "cell": [{"name": "bias", "layout": "build/gds/bias.gds"}]})


# Benches

def test_model_bench_runs_at_the_crossings():
    project, _ = project_limits()
    benches = crossings.bench_list(project)
    assert benches[-1] == "model"
    assert {"driver", "thd", "psrr", "unit_ota", "unit_cosim"} <= set(benches)


def test_left_out_benches_bear_on_a_corner():
    project, _ = project_limits()
    left_out = crossings.left_out_benches(project, crossings.bench_list(project))
    assert left_out == ["driver_g1", "loop_g1", "loop_g4", "cmloop_g1", "cmloop_g4", "noise_g1", "noise_g4",
                        "psrr_g1", "psrr_g4", "step", "step_g1", "gain_change", "drift", "model_g1", "model_g4",
                        "model_offset", "track", "driver_held_g1", "driver_held_g2", "track_held_g1", "track_held_g2"]


def test_selected_benches_by_commas_and_repeats():
    benches = ["unit_ota", "driver", "thd", "model"]
    known = set(benches)
    assert crossings.selected_benches(None, benches, known) == benches
    assert crossings.selected_benches(["model"], benches, known) == ["model"]
    assert crossings.selected_benches(["model,driver", "thd"], benches, known) == ["driver", "thd", "model"]


@pytest.mark.parametrize("requested", [["modle"], ["model,step"], ["thd", "curve_thd"]])
def test_unknown_bench_is_refused(requested):
    benches = ["driver", "thd", "model"]
    with pytest.raises(crossings.FigureError, match="not a crossings bench"):
        crossings.selected_benches(requested, benches, set(benches) | {"step", "curve_thd"})


# Merging into the page

BENCHES = ["unit_level_up", "driver", "loop"]
SOURCES = {"driver": "revision 1234567 on the extracted ota_core", "loop": None,
           "unit_level_up": "revision 89abcde on the schematic of ota_core"}


def case_page():
    project, _ = project_limits()
    corners = [corner for corner in crossings.CROSSINGS if corner["name"] in CORNERS]
    results = crossings.collect(os.path.join(CASES, "runs"), BENCHES, CORNERS)
    return project, corners, crossings.document(project, corners, BENCHES, results, case_limits(), SOURCES)


def test_page_read_back_gives_the_same_page(tmp_path):
    project, corners, page = case_page()
    saved = crossings.saved_tables(page, CORNERS)
    assert saved["driver"]["results"]["fast_hot"]["gain"] == "1.9971"
    assert saved["driver"]["results"]["slow_bcs"]["gain"] == "2.0512"
    assert "startup_us" not in saved["driver"]["results"]["slow_bcs"]
    assert saved["loop"]["results"]["slow_bcs"].startswith("signoff sim exited 1: ngspice: Error: no convergence")
    assert saved["driver"]["source"] == SOURCES["driver"]
    assert saved["loop"]["source"] is None

    results, sources = {}, {}
    carried = crossings.carry_over(results, sources, saved, str(tmp_path), BENCHES, CORNERS)
    assert carried == BENCHES
    assert sources == SOURCES
    assert crossings.document(project, corners, BENCHES, results, case_limits(), sources) == page


def test_benches_with_saved_runs_are_not_carried_over(tmp_path):
    _, _, page = case_page()
    saved = crossings.saved_tables(page, CORNERS)
    (tmp_path / "driver").mkdir()
    results = {("driver", corner): "no such file" for corner in CORNERS}
    sources = {"driver": None}
    assert crossings.carry_over(results, sources, saved, str(tmp_path), BENCHES, CORNERS) == ["unit_level_up", "loop"]
    assert results["driver", "fast_hot"] == "no such file"
    assert sources["driver"] is None
    assert results["loop", "fast_hot"]["pm_deg"] == "54.2"


def test_missing_corner_column_is_a_failure():
    _, _, page = case_page()
    saved = crossings.saved_tables(page, CORNERS + ["fast_wcs"])
    assert "has no fast_wcs column" in saved["driver"]["results"]["fast_wcs"]


def test_source_of_saved_runs(tmp_path):
    for corner, revision in (("fast_hot", "1234567"), ("slow_bcs", "1234567")):
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        (folder / "source.json").write_text(f'{{"revision": "{revision}", "ota_core": "extracted ota_core"}}')
    assert crossings.bench_source(str(tmp_path), "model", CORNERS) == "revision 1234567 on the extracted ota_core"
    (tmp_path / "model" / "slow_bcs" / "source.json").write_text("{garbled")
    assert crossings.bench_source(str(tmp_path), "model", CORNERS) == "revision 1234567 on the extracted ota_core"
    assert crossings.bench_source(str(tmp_path), "thd", CORNERS) is None
