"""Tests of CI's cost in calibration runs (.ci/cost.py)."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / ".ci" / "cost.py"


def run(tmp_path, calibration, times):
    (tmp_path / "calibration.txt").write_text(calibration)
    (tmp_path / "times.txt").write_text(times)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "calibration.txt"),
                           str(tmp_path / "times.txt")], capture_output=True, text=True)


def test_known_multiple(tmp_path):
    # 12 + 0.5 s a calibration run; 100 min + 25 s of children: 6025 s, 482 runs
    out = run(tmp_path, "12.0 0.5\n", "0m1.000s 0m0.500s\n100m20.000s 0m5.000s\n")
    assert out.returncode == 0, out.stderr
    assert "CI cost: 482 calibration runs" in out.stdout
    assert "CI CPU time: 6025 s, 100.4 CPU-min" in out.stdout


def test_shell_line_is_not_counted(tmp_path):
    out = run(tmp_path, "10 0\n", "50m0.000s 0m0.000s\n10m0.000s 0m0.000s\n")
    assert "CI cost: 60 calibration runs" in out.stdout


def test_over_the_bound_fails(tmp_path):
    out = run(tmp_path, "10 0\n", "0m0.000s 0m0.000s\n134m0.000s 0m0.000s\n")
    assert out.returncode == 1
    assert "over the bound of 800" in out.stdout


def test_slower_machine_same_multiple(tmp_path):
    fast = run(tmp_path, "12.7 0\n", "0m0.000s 0m0.000s\n127m0.000s 0m0.000s\n")
    slow = run(tmp_path, "30.9 0\n", "0m0.000s 0m0.000s\n309m0.000s 0m0.000s\n")
    assert "CI cost: 600 calibration runs" in fast.stdout
    assert "CI cost: 600 calibration runs" in slow.stdout


def test_calibration_that_did_not_simulate_fails(tmp_path):
    out = run(tmp_path, "0.2 0.1\n", "0m0.000s 0m0.000s\n10m0.000s 0m0.000s\n")
    assert out.returncode == 1
    assert "too little to have simulated" in out.stderr


def test_garbled_inputs_fail(tmp_path):
    assert run(tmp_path, "twelve 0\n", "0m0s 0m0s\n1m0.0s 0m0.0s\n").returncode == 1
    assert run(tmp_path, "12 0\n", "0m0.000s 0m0.000s\n").returncode == 1
    assert run(tmp_path, "12 0\n", "0m0.000s 0m0.000s\n10 min 0m0.000s\n").returncode == 1


def test_missing_file_fails(tmp_path):
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt"),
                          str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert out.returncode == 1
