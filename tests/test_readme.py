"""Tests of the README's use section against the Makefile."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()
MAKEFILE = (ROOT / "Makefile").read_text()


def sections():
    return re.findall(r"^## (.+)$", README, re.M)


def running():
    return README.split("## Running\n", 1)[1].split("\n## ", 1)[0]


def test_running_comes_first():
    assert sections()[0] == "Running"
    assert sections().index("Design") > 0


def test_two_commands_open_it():
    block = re.search(r"```\n(.*?)```", running(), re.S)[1]
    commands = [line.split("#")[0].strip() for line in block.splitlines()]
    assert commands == ["bash .ci/run", "make sim"]


def test_names_what_they_need():
    text = running()
    for word in ("$PDK_ROOT", "ihp-sg13g2", "$PYTHON_EXE", "klayout.db", "`signoff`", "ngspice",
                 "iverilog", "calibration run"):
        assert word in text, word
    assert "signoff sim signoff/skodel.toml clockgen --corner tt --samples 0" in text


def test_every_make_target_exists():
    targets = set(re.findall(r"^([\w./-]+):", MAKEFILE, re.M))
    named = set(re.findall(r"`make ([\w./-]+)", README))
    assert named and named <= targets, named - targets


def test_sim_out_folder_matches_the_makefile():
    assert "--out build/sim" in MAKEFILE
    assert "build/sim/spec/table.md" in running()
