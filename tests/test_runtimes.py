"""Tests of the run-time table that CI prints (.ci/runtimes.py)."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / ".ci" / "runtimes.py"


def make_run(folder, bench, run, seconds, start=1_000_000.0, command=False, post=None):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    deck, log = ("command.log.cmd", "command.log") if command else ("run.sp", "run.log")
    (path / deck).write_text("* deck\n")
    (path / log).write_text("log\n")
    os.utime(path / deck, (start, start))
    os.utime(path / log, (start + seconds, start + seconds))
    if post is not None:
        (path / "post.log").write_text("post\n")
        os.utime(path / "post.log", (start + post, start + post))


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


def test_command_bench_and_post_step(tmp_path):
    make_run(tmp_path, "model", "tt", 33, command=True)
    make_run(tmp_path, "modulator", "tt", 390, post=394)
    out = run(tmp_path)
    assert out.returncode == 0, out.stderr
    assert "| model | 1 | 33 | 33 |" in out.stdout
    assert "| modulator | 1 | 394 | 394 |" in out.stdout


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
