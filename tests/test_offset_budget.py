"""Tests of the mismatch budget bench and of the budget tables."""

import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import tomllib

import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases" / "offset_budget"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("mismatch_budget", ROOT / "benches" / "mismatch_budget.py")
ngspice = bench.ngspice
budget = load("offset_budget_script", ROOT / "scripts" / "offset_budget.py")


def kit_copy(tmp_path):
    kit = tmp_path / "kit"
    shutil.copytree(CASES / "kit", kit)
    return kit


def header_for(kit, name="header.spice"):
    return (CASES / name).read_text().replace("KIT", str(kit))


# Masked kit draws

def test_draw_is_scaled_by_the_mask():
    text = "delvto='agauss(0, dvt/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
    masked, count = bench.masked_draws(text)
    assert count == 1
    assert masked == "delvto='((0)+mmx*(agauss(0, dvt/sqrt(m*l*w*1e12), 1)-(0)))'"


def test_relative_draw_and_other_sigma():
    text = "a='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' b='agauss(1, 0.1, 3)'"
    masked, count = bench.masked_draws(text)
    assert count == 1
    assert masked == "a='((1)+mmx*(gauss(1, 1, 1)-(1)))' b='agauss(1, 0.1, 3)'"


def test_unbalanced_expression_fails():
    with pytest.raises(bench.BudgetError):
        bench.masked_draws("w='agauss(w, dw, (mm_ok != 1 ? 0 : 1)'")


def test_header_gets_masked_copies(tmp_path):
    kit = kit_copy(tmp_path)
    out = tmp_path / "run"
    out.mkdir()
    header = bench.masked_header(header_for(kit), out)
    lines = header.splitlines()
    assert lines[1] == f".lib {kit}/cornerMOSlv.lib mos_tt_mismatch"
    assert lines[2] == f".lib {out / 'masked_cornerMOShv.lib'} mos_tt_mismatch"
    assert lines[3] == f".lib {out / 'masked_cornerRES.lib'} res_typ_mismatch"
    mos = (out / "masked_moshv_mod_mismatch.lib").read_text()
    assert "mm_ok != 1" not in mos
    assert mos.count("mmx*(agauss(") == 3
    assert "+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 mmx=1" in mos
    assert "+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1 as=0 mmx=1" in mos
    assert f".include {kit}/sg13g2_moshv_parm.lib" in mos
    corner = (out / "masked_cornerMOShv.lib").read_text()
    assert f".include {out / 'masked_moshv_mod_mismatch.lib'}" in corner
    assert f".include {kit}/sg13g2_moshv_mismatch.lib" in corner
    resistors = (out / "masked_resistors_mod_mismatch.lib").read_text()
    assert ".param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 mmx=1" in resistors
    assert "nsmm_rsh='((1)+mmx*(gauss(1, 1, 1)-(1)))'" in resistors


def test_header_without_mismatch_fails(tmp_path):
    kit = kit_copy(tmp_path)
    with pytest.raises(bench.BudgetError, match="draws no mismatch"):
        bench.masked_header(header_for(kit, "header_nominal.spice"), tmp_path)


def test_header_without_resistors_fails(tmp_path):
    kit = kit_copy(tmp_path)
    text = "\n".join(line for line in header_for(kit).splitlines() if "cornerRES" not in line)
    with pytest.raises(bench.BudgetError, match="cornerRES"):
        bench.masked_header(text, tmp_path)


def test_kit_libraries_lose_every_unmasked_draw(tmp_path):
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert folder.is_dir(), "PDK_ROOT does not hold ihp-sg13g2"
    bench.masked_mos_library(folder, tmp_path)
    bench.masked_resistor_library(folder, tmp_path)
    mos = (tmp_path / "masked_moshv_mod_mismatch.lib").read_text()
    resistors = (tmp_path / "masked_resistors_mod_mismatch.lib").read_text()
    assert "mm_ok != 1" not in mos and "mm_ok != 1" not in resistors
    assert mos.count("mmx*(agauss(") == 48
    assert resistors.count("mmx*(gauss(") == 9


def test_masked_kit_keeps_the_draws(tmp_path):
    """Three NMOS at one seed: all masks on give the kit's currents, and a masked device moves no other draw."""
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert models.is_dir(), "PDK_ROOT does not hold ihp-sg13g2"
    corner = bench.masked_mos_library(models, tmp_path)
    ngspice.write_spiceinit(tmp_path)

    def currents(library, masks):
        lines = ["three nmos", f".lib {library} mos_tt_mismatch", ".option seed=7", "vd d 0 1.0", "vg g 0 1.0"]
        for name, mask in zip("abc", masks):
            extra = "" if mask is None else f" mmx={mask}"
            lines += [f"x{name} d{name} g 0 0 sg13_hv_nmos w=2u l=1u{extra}", f"v{name} d d{name} 0"]
        lines += [".control", "op", "print i(va) i(vb) i(vc)", ".endc", ".end"]
        (tmp_path / "three.sp").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "three.sp"], cwd=tmp_path, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        found = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("i(v"))
        assert len(found) == 3, result.stdout[-500:] + result.stderr[-500:]
        return [float(found[f"i(v{name})"]) for name in "abc"]

    kit = currents(models / "cornerMOShv.lib", (None, None, None))
    print(f"kit draws {kit}")
    assert currents(corner, (1, 1, 1)) == pytest.approx(kit, rel=1e-9)
    masked = currents(corner, (0, 1, 1))
    assert masked[1:] == pytest.approx(kit[1:], rel=1e-9)
    assert abs(masked[0] - kit[0]) > 1e-3 * kit[0]


# Device groups

def device_lines(text):
    """Device lines by cell and name."""
    lines = {}
    cell = "top"
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = words[1]
        elif words[0][0] in "xXM":
            lines[f"{cell}.{words[0]}"] = line
    return lines


def test_netlist_groups():
    text, counts = bench.masked_netlist((CASES / "cells.spice").read_text())
    lines = device_lines(text)
    expected = {"X3": "pair", "X4": "loads", "X6": "dummies", "X13": "cmfb_diode", "X7": "cmfb_idle",
                "X9": "cmfb_pair", "X10": "ota_tail", "X0": "cmfb_tail", "X1": "second_stage",
                "X2": "second_loads", "X44": "equaliser", "X21": "nulling", "X56": "cmfb_sense"}
    for name, group in expected.items():
        assert lines[f"ota_core.{name}"].endswith(f" mmx={{mm_{group}}}"), name
    assert "mmx" not in lines["ota_core.X45"] and "mmx" not in lines["sg13g2_buf_2.MN0"]
    assert lines["bias.xr_shift_n"].endswith("mmx={mm_bias} ; narrow to save area")
    assert lines["bias.xmn_ref"].endswith("mmx={mm_bias} ; replica")
    assert counts["pair"] == 1 and counts["bias"] == 2


def test_dac_groups_from_nets():
    text, counts = bench.masked_netlist((CASES / "cells.spice").read_text())
    lines = device_lines(text)
    assert lines["trim_dac.X0"].endswith("mmx={mm_dac_lsb}")
    assert lines["trim_dac.X2"].endswith("mmx={mm_dac_msb}")
    assert lines["trim_dac.X3"].endswith("mmx={mm_dac_switches}")
    assert counts["dac_msb"] == 1
    assert counts["dac_lsb"] == 1
    assert counts["dac_switches"] == 1
    assert counts["dummies"] == 2


def test_dac_msb_of_magic_names_from_the_unit_count():
    text = "\n".join([".subckt trim_dac d5 d5b trimp trimn vbdac vdd vss",
                      "X0 m1_10_h vbdac vdd vdd sg13_hv_pmos w=2u l=27u pre_layout=0",
                      "X1 vdd vbdac m1_20_h vdd sg13_hv_pmos w=2u l=27u pre_layout=0",
                      "X2 m1_20_h vbdac vdd vdd sg13_hv_pmos w=2u l=27u pre_layout=0",
                      "X3 trimp d5b m1_20_h vdd sg13_hv_pmos w=1u l=0.4u pre_layout=0",
                      ".ends"])
    masked, counts = bench.masked_netlist(text)
    lines = device_lines(masked)
    assert lines["trim_dac.X1"].endswith("mmx={mm_dac_msb}") and lines["trim_dac.X2"].endswith("mmx={mm_dac_msb}")
    assert lines["trim_dac.X0"].endswith("mmx={mm_dac_lsb}")
    assert (counts["dac_msb"], counts["dac_lsb"], counts["dac_switches"]) == (2, 1, 1)

    tie = "\n".join(line for line in text.splitlines() if not line.startswith("X2 "))
    with pytest.raises(bench.BudgetError, match="no single tail net"):
        bench.masked_netlist(tie)


def test_schematic_devices_by_name():
    text = ".subckt cmfb outp outn vocm cmc_fb vbp vbpc vdd vss\nxm3 cmc_fb cmc_fb vss vss sg13_hv_nmos w=4u l=1u m=2\n.ends"
    masked, counts = bench.masked_netlist(text)
    assert "mmx={mm_cmfb_diode}" in masked
    assert counts["cmfb_diode"] == 1


def test_unplaced_device_fails():
    with pytest.raises(bench.BudgetError, match="X99"):
        bench.masked_netlist((CASES / "cells_unplaced.spice").read_text())


# Operating points and figures

def test_points_and_figures():
    points = bench.read_points(CASES / "points.txt")
    result = bench.figures(points)
    assert result["offset_total_mv"] == pytest.approx(2.0)
    assert result["offset_nominal_mv"] == pytest.approx(-0.1)
    assert result["offset_loads_mv"] == pytest.approx(2.0)
    assert result["offset_pair_mv"] == pytest.approx(-1.0)
    assert result["offset_bias_mv"] == pytest.approx(0.0)
    assert result["cm_total_mv"] == pytest.approx(8.5)
    assert result["cm_nominal_mv"] == pytest.approx(3.5)
    assert result["cm_cmfb_diode_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("name", ["points_missing.txt", "points_garbled.txt", "points_nan.txt",
                                  "points_twice.txt", "points_unknown.txt", "no_such_points.txt"])
def test_bad_points_fail(name):
    with pytest.raises(bench.BudgetError):
        bench.read_points(CASES / name)


def test_bench_fails_on_bad_points():
    result = subprocess.run(["python3", "benches/mismatch_budget.py", "--points", str(CASES / "points_garbled.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unreadable" in result.stderr or "not a number" in result.stderr


def test_bench_prints_figures_from_points():
    result = subprocess.run(["python3", "benches/mismatch_budget.py", "--points", str(CASES / "points.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "offset_total_mv = 2.000000" in result.stdout
    assert "cm_cmfb_diode_mv = 4.000000" in result.stdout


def test_bench_without_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "benches/mismatch_budget.py"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


# Budget tables

def test_budget_known_answer():
    values, corner = budget.read_values(CASES / "values.csv")
    assert corner == "typical"
    result = budget.budget(values, "offset")
    rows = {row["group"]: row for row in result["rows"]}
    assert result["mismatch_rms"] == pytest.approx(math.sqrt(5))
    assert rows["pair"]["rms"] == pytest.approx(1.0)
    assert rows["loads"]["rms"] == pytest.approx(2.0)
    assert rows["pair"]["share"] == pytest.approx(0.2)
    assert rows["loads"]["share"] == pytest.approx(0.8)
    assert result["sum_share"] == pytest.approx(1.0)
    assert result["nominal"] == pytest.approx(-0.1)
    assert result["largest_residual"] == pytest.approx(0.0, abs=1e-12)


def test_worst_sample_last_and_negative():
    values, _ = budget.read_values(CASES / "values.csv")
    result = budget.budget(values, "offset")
    assert result["worst_sample"] == 4
    assert result["worst_total"] == pytest.approx(-3.1)


def test_worst_sample_first_and_positive():
    values, _ = budget.read_values(CASES / "values_reversed.csv")
    result = budget.budget(values, "offset")
    assert result["worst_sample"] == 1
    assert result["worst_total"] == pytest.approx(3.1)
    assert result["largest_residual"] == pytest.approx(0.01)


def test_common_mode_known_answer():
    values, _ = budget.read_values(CASES / "values.csv")
    result = budget.budget(values, "cm")
    rows = {row["group"]: row for row in result["rows"]}
    assert result["mismatch_rms"] == pytest.approx(math.sqrt(17))
    assert rows["cmfb_diode"]["share"] == pytest.approx(16 / 17)
    assert rows["cmfb_pair"]["share"] == pytest.approx(1 / 17)
    assert result["worst_sample"] == 1
    assert result["worst_total"] == pytest.approx(8.5)


def test_table_text():
    values, corner = budget.read_values(CASES / "values.csv")
    text = budget.rst_table(budget.budget(values, "offset"), "offset", corner, least_share=0.1)
    assert "First-stage loads" in text
    assert "80.0 %" in text and "20.0 %" in text
    assert "Sum of the groups" in text and "Total, mismatch part" in text
    assert "worst sample 4 at -3.100 mV" in text


@pytest.mark.parametrize("name", ["values_missing.csv", "values_garbled.csv", "values_twice.csv",
                                  "values_uneven.csv", "values_corners.csv", "no_such_values.csv"])
def test_bad_values_fail(name):
    with pytest.raises(budget.BudgetError):
        budget.read_values(CASES / name)


def test_table_command_fails_on_bad_values():
    result = subprocess.run(["python3", "scripts/offset_budget.py", "table", str(CASES / "values_garbled.csv")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr


# Scratch configuration

def test_scratch_config_swaps_a_layout():
    project = (ROOT / "signoff" / "mace_driver.toml").read_text()
    text = budget.scratch_config(project, 20, {"ota_core": "build/offset_budget/ota_core_old.gds"})
    config = tomllib.loads(text)
    layouts = {cell["name"]: cell["layout"] for cell in config["cell"]}
    assert layouts == {"ota_core": "build/offset_budget/ota_core_old.gds", "trim_dac": "build/gds/trim_dac.gds",
                       "gain_network": "build/gds/gain_network.gds"}
    rows = {row["name"]: row for row in config["spec"] if row["name"].startswith("budget_")}
    assert len(rows) == len(budget.figure_names())
    assert rows["budget_offset_loads_mv"]["figure"] == "mismatch_budget.offset_loads_mv"
    assert rows["budget_offset_loads_mv"]["samples"] == 20
    assert all(row["stretch"] for row in rows.values())


def test_scratch_config_without_the_cell_fails():
    project = (ROOT / "signoff" / "mace_driver.toml").read_text()
    with pytest.raises(budget.BudgetError):
        budget.scratch_config(project, 20, {"comparator": "build/comparator.gds"})


def test_scratch_config_simulates_a_schematic():
    project = (ROOT / "signoff" / "mace_driver.toml").read_text()
    text = budget.scratch_config(project, 20, schematics={"ota_core": "build/offset_budget/x/ota_core.spice"},
                                 totals=True)
    config = tomllib.loads(text)
    cells = {cell["name"]: cell for cell in config["cell"]}
    assert cells["ota_core"] == {"name": "ota_core", "schematic": "build/offset_budget/x/ota_core.spice"}
    assert cells["trim_dac"]["layout"] == "build/gds/trim_dac.gds"
    bench_entry = next(entry for entry in config["bench"] if entry["name"] == "mismatch_budget")
    assert bench_entry["command"] == "python3 benches/mismatch_budget.py --totals"
    rows = [row["name"] for row in config["spec"] if row["name"].startswith("budget_")]
    assert sorted(rows) == ["budget_cm_nominal_mv", "budget_cm_total_mv", "budget_offset_nominal_mv",
                            "budget_offset_total_mv"]


def test_scaled_cmfb():
    text = (ROOT / "spice" / "cmfb.spice").read_text()
    scaled = budget.scaled_cmfb(text, 4)
    devices = {line.split()[0]: line for line in scaled.splitlines() if line.startswith("x")}
    assert devices["xm1"].split()[8] == "m=16" and devices["xmt"].split()[8] == "m=16"
    assert devices["xm3"].split()[8] == "m=8" and devices["xm4"].split()[8] == "m=8"
    assert devices["xrs1"] == next(line for line in text.splitlines() if line.startswith("xrs1"))
    assert "; diode, 20 uA" in devices["xm3"]


def test_scaled_cmfb_diode_width():
    scaled = budget.scaled_cmfb((ROOT / "spice" / "cmfb.spice").read_text(), 2, 4.07)
    devices = {line.split()[0]: line.split() for line in scaled.splitlines() if line.startswith("x")}
    assert devices["xm3"][6:9] == ["w=4.07u", "l=1u", "m=4"]
    assert devices["xm4"][6:9] == ["w=4.07u", "l=1u", "m=4"]
    assert devices["xm1"][6:9] == ["w=10u", "l=1u", "m=8"]


def test_scaled_cmfb_without_a_device_fails():
    text = "\n".join(line for line in (ROOT / "spice" / "cmfb.spice").read_text().splitlines()
                     if not line.startswith("xm4"))
    with pytest.raises(budget.BudgetError, match="xm4"):
        budget.scaled_cmfb(text, 2)


def test_totals_values_known_answer():
    values, _ = budget.read_values(CASES / "values.csv")
    result = budget.totals(values, "cm")
    assert result["nominal"] == pytest.approx(3.5)
    assert result["mismatch_rms"] == pytest.approx(math.sqrt(17))
    assert result["worst_sample"] == 1


def test_a_swapped_trim_dac_loses_its_own_netlist():
    project = (ROOT / "signoff" / "mace_driver.toml").read_text()
    assert 'extracted = "build/sim/trim_dac.spice"' in project
    for swap in ({"layouts": {"trim_dac": "build/offset_budget/trim_dac_old.gds"}},
                 {"schematics": {"trim_dac": "spice/trim_dac.spice"}}):
        text = budget.scratch_config(project, 20, **swap)
        assert "build/sim/trim_dac.spice" not in text
        assert text.count('layout = "build/gds/trim_dac.gds"') == 0
    kept = budget.scratch_config(project, 20, {"ota_core": "build/offset_budget/ota_core_old.gds"})
    assert 'extracted = "build/sim/trim_dac.spice"' in kept
