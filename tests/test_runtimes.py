"""Tests of the run-time table that CI prints (.ci/runtimes.py)."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / ".ci" / "runtimes.py"


def make_run(folder, bench, run, seconds, start=1_000_000.0):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "run.sp").write_text("* deck\n")
    (path / "run.log").write_text("log\n")
    os.utime(path / "run.sp", (start, start))
    os.utime(path / "run.log", (start + seconds, start + seconds))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True,
                          text=True)


def test_sums_by_bench(tmp_path):
    make_run(tmp_path, "sampler", "tt", 600)
    make_run(tmp_path, "sampler", "ff_cold", 900)
    make_run(tmp_path, "clockgen", "tt", 80)
    out = run(tmp_path)
    assert out.returncode == 0, out.stderr
    assert "| sampler | 2 | 1500 | 900 |" in out.stdout
    assert "| clockgen | 1 | 80 | 80 |" in out.stdout
    assert "| all benches | 3 | 1580 | |" in out.stdout


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "sampler", "tt", -5)
    out = run(tmp_path)
    assert out.returncode != 0 and "older" in out.stderr


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path, "sampler", "tt", 10)
    (tmp_path / "spec" / "sampler" / "tt" / "run.log").unlink()
    out = run(tmp_path)
    assert out.returncode != 0 and "no run.sp or run.log" in out.stderr


def test_missing_folder_fails(tmp_path):
    out = run(tmp_path / "none")
    assert out.returncode != 0 and "not a folder" in out.stderr
