"""Tests of the crossings record (crossings/report.py)."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "crossings" / "report.py"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "make crossings"],
                          capture_output=True, text=True)


def write(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_values_land_in_their_columns(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\n"
                    "clock_order,ff_cold_wcs,0.41,ns,schematic\n"
                    "clock_order,ff_hot_low,0.74,ns,schematic\n")
    out = run(tmp_path)
    assert out.returncode == 0, out.stderr
    line = next(s for s in out.stdout.splitlines() if s.startswith("| Delayed phase"))
    assert line.endswith("| min 0 | ns | 0.74 | not run | 0.41 | not run |")


def test_missing_file_fails(tmp_path):
    out = run(tmp_path)
    assert out.returncode != 0 and "cannot read" in out.stderr


def test_garbled_value_fails(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\nclock_order,ff_hot_low,abc,ns,schematic\n")
    out = run(tmp_path)
    assert out.returncode != 0 and "garbled" in out.stderr


def test_corner_that_is_no_crossing_fails(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\nclock_order,tt,0.6,ns,schematic\n")
    out = run(tmp_path)
    assert out.returncode != 0 and "not a crossing" in out.stderr


def test_names_the_extracted_cells(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\nclock_order,ff_hot_low,0.74,ns,schematic\n")
    out = run(tmp_path)
    assert out.returncode == 0, out.stderr
    assert "holds input_core simulates its extracted layout" in out.stdout
    assert "Every figure is from the schematic" not in out.stdout


def test_second_run_adds_its_corner(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    write(first, "row,where,value,unit,netlist\npd_current,ff_hot_low,0.2,uA,schematic\n")
    write(second, "row,where,value,unit,netlist\npd_current,ff_hot_high,0.9,uA,schematic\n")
    out = subprocess.run([sys.executable, str(SCRIPT), str(first), "make a", str(second), "make b"],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    line = next(s for s in out.stdout.splitlines() if s.startswith("| Current of vdd"))
    assert line.endswith("| 0.2 | not run | not run | 0.9 |")
    assert "Run: `make a`" in out.stdout and "Run: `make b`" in out.stdout


def test_second_run_missing_fails(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\npd_current,ff_hot_low,0.2,uA,schematic\n")
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "make a",
                          str(tmp_path / "none"), "make b"], capture_output=True, text=True)
    assert out.returncode != 0 and "cannot read" in out.stderr


def test_odd_arguments_fail(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\npd_current,ff_hot_low,0.2,uA,schematic\n")
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "make a", str(tmp_path)],
                         capture_output=True, text=True)
    assert out.returncode == 2
