"""Tests of the results table that `make sim` prints (tools/sim_table.py)."""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "sim_table.py"
CASE = ROOT / "tests" / "cases" / "sim_table"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          capture_output=True, text=True)


def copy(tmp_path):
    folder = tmp_path / "sim"
    shutil.copytree(CASE, folder)
    return folder


def row(out, figure):
    line = next(s for s in out.splitlines() if s.startswith(f"| {figure} "))
    return [cell.strip() for cell in line.strip("|").split("|")]


def set_value(folder, name, where, value):
    path = folder / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    for i, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] == name and fields[1] == where:
            fields[2] = value
            lines[i] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_known_run_gives_known_table():
    out = run(CASE)
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    assert row(out.stdout, "Figure") == ["Figure", "tt input_fs=0.5", "tt input_fs=-0.5", "Unit",
                                         "Limit", "Status", "Netlist"]
    circuit = "input_core extracted, rest schematic"
    assert row(out.stdout, "density_error") == [
        "density_error", "0", "0.015625", "", "max 0.03", "met", circuit]
    assert row(out.stdout, "int1_headroom_v") == [
        "int1_headroom_v", "0.463036", "0.465146", "V", "min 0.25", "met", circuit]
    assert row(out.stdout, "power_mw") == [
        "power_mw", "0.248182", "0.248182", "mW", "max 0.7", "met", circuit]
    assert row(out.stdout, "cm_glitch_mv") == [
        "cm_glitch_mv", "36.4611", "36.0338", "mV", "", "", circuit]
    assert row(out.stdout, "model_density_gap") == [
        "model_density_gap", "0.00002", "0.00001", "", "max 0.01", "met",
        "model, with block runs of the same cells"]
    figures = [s.split("|")[1].strip() for s in lines if s.startswith("| ") and "|--" not in s]
    assert figures[:10] == ["Figure", "ones_density", "density_error", "int1_headroom_v",
                            "int2_headroom_v", "startup_us", "cm_glitch_mv", "power_mw",
                            "model_ones_density", "model_density_gap"]


def test_intermediate_measures_left_out():
    out = run(CASE)
    assert out.returncode == 0, out.stderr
    for name in ("vdd_v", "dk", "o1p_max"):
        assert f"| {name} " not in out.stdout


def test_names_the_netlists_and_the_full_table():
    out = run(CASE)
    assert "| input_core | build/extracted/input_core.folded.spice (extracted from its layout) |" \
        in out.stdout
    assert "| clockgen | circuits/clockgen.spice (schematic) |" in out.stdout
    assert "| comparator | circuits/comparator.spice (schematic) |" in out.stdout
    assert f"Full table: {CASE / 'spec' / 'table.md'} and {CASE / 'spec' / 'values.csv'}" \
        in out.stdout


def test_max_missed(tmp_path):
    folder = copy(tmp_path)
    set_value(folder, "power", "tt input_fs=-0.5", "0.9")
    out = run(folder)
    assert out.returncode == 0, out.stderr
    assert row(out.stdout, "power_mw")[5] == "missed"
    assert row(out.stdout, "int1_headroom_v")[5] == "met"


def test_min_missed(tmp_path):
    folder = copy(tmp_path)
    set_value(folder, "int1_swing", "tt input_fs=0.5", "0.2")
    out = run(folder)
    assert out.returncode == 0, out.stderr
    assert row(out.stdout, "int1_headroom_v")[5] == "missed"
    assert row(out.stdout, "power_mw")[5] == "met"


def test_figure_a_run_did_not_print(tmp_path):
    folder = copy(tmp_path)
    log = folder / "spec" / "modulator" / "tt_input_fs_-0.5" / "run.log"
    log.write_text(log.read_text().replace("startup_us = 3.0575\n", ""))
    out = run(folder)
    assert out.returncode == 0, out.stderr
    assert row(out.stdout, "startup_us")[1:3] == ["3.0575", "none"]


def test_missing_values_fail(tmp_path):
    out = run(tmp_path)
    assert out.returncode != 0
    assert "cannot read" in out.stderr and "values.csv" in out.stderr


def test_garbled_value_fails(tmp_path):
    folder = copy(tmp_path)
    set_value(folder, "power", "tt input_fs=0.5", "0.25 mW")
    out = run(folder)
    assert out.returncode != 0 and "garbled" in out.stderr


def test_garbled_header_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value", "row,where,number", 1))
    out = run(folder)
    assert out.returncode != 0 and "garbled" in out.stderr


def test_empty_values_fail(tmp_path):
    folder = copy(tmp_path)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    out = run(folder)
    assert out.returncode != 0 and "no values" in out.stderr


def test_missing_run_log_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "spec" / "modulator" / "tt_input_fs_0.5" / "run.log").unlink()
    out = run(folder)
    assert out.returncode != 0 and "cannot read" in out.stderr and "run.log" in out.stderr
