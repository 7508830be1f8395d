"""Tests of the messages for a missing tool or kit (tools/need.sh and the Makefile)."""
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "need.sh"
BASH = shutil.which("bash")


def tools(folder, names):
    """A PATH folder holding stand-ins for names."""
    folder.mkdir(exist_ok=True)
    for name in names:
        path = folder / name
        path.write_text("#!/bin/sh\nexit 0\n")
        path.chmod(0o755)
    return folder


def kit_root(folder, kit="ihp-sg13g2"):
    (folder / kit).mkdir(parents=True)
    return folder


def python(folder, imports):
    path = folder / "python"
    path.write_text("#!/bin/sh\nexit 0\n" if imports else "#!/bin/sh\nexit 1\n")
    path.chmod(0o755)
    return path


def need(*checks, path, pdk_root=None, python_exe=None):
    env = {"PATH": str(path), "HOME": os.environ.get("HOME", "/tmp")}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    if python_exe is not None:
        env["PYTHON_EXE"] = str(python_exe)
    return subprocess.run([BASH, str(SCRIPT), *checks], env=env, capture_output=True, text=True)


def sentence(out):
    text = out.stderr.strip()
    assert out.returncode == 1 and "\n" not in text and text.endswith("."), out.stderr
    return text


def test_everything_present(tmp_path):
    path = tools(tmp_path / "bin", ["signoff", "ngspice", "iverilog", "vvp"])
    out = need("signoff", "ngspice", "iverilog", "klayout", "kit=ihp-sg13g2", path=path,
               pdk_root=kit_root(tmp_path / "pdk"), python_exe=python(tmp_path, True))
    assert out.returncode == 0 and out.stderr == "" and out.stdout == ""


def test_signoff_missing(tmp_path):
    path = tools(tmp_path / "bin", ["ngspice"])
    text = sentence(need("ngspice", "signoff", path=path))
    assert text.startswith("signoff was not found on PATH") and "add the folder" in text


def test_ngspice_missing(tmp_path):
    path = tools(tmp_path / "bin", ["signoff"])
    text = sentence(need("signoff", "ngspice", path=path))
    assert text.startswith("ngspice was not found on PATH") and "install ngspice" in text


def test_vvp_missing(tmp_path):
    path = tools(tmp_path / "bin", ["iverilog"])
    text = sentence(need("iverilog", path=path))
    assert text.startswith("vvp was not found on PATH") and "Icarus Verilog" in text


def test_pdk_root_unset(tmp_path):
    text = sentence(need("kit=ihp-sg13g2", path=tools(tmp_path / "bin", [])))
    assert text.startswith("PDK_ROOT is not set") and "ihp-sg13g2 kit" in text


def test_pdk_root_empty(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    text = sentence(need("kit=ihp-sg13g2", path=tools(tmp_path / "bin", []), pdk_root=empty))
    assert text.startswith(f"PDK_ROOT ({empty}) has no ihp-sg13g2 folder")


def test_wrong_kit_name(tmp_path):
    root = kit_root(tmp_path / "pdk")
    text = sentence(need("kit=nokit", path=tools(tmp_path / "bin", []), pdk_root=root))
    assert text.startswith(f"PDK_ROOT ({root}) has no nokit folder")


def test_python_without_klayout(tmp_path):
    exe = python(tmp_path, False)
    text = sentence(need("klayout", path=tools(tmp_path / "bin", []), python_exe=exe))
    assert text.startswith(f"PYTHON_EXE ({exe}) cannot import klayout.db")


def test_unknown_check(tmp_path):
    out = need("nothing", path=tools(tmp_path / "bin", []))
    assert out.returncode == 2 and "no check named nothing" in out.stderr


def make(*args, **env):
    clean = {k: v for k, v in os.environ.items() if not k.startswith("MAKE") and k != "MFLAGS"}
    clean.update(env)
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *args],
                          env=clean, capture_output=True, text=True, timeout=120)


def test_make_bench_without_bench_prints_usage():
    out = make("bench")
    assert out.returncode != 0
    assert "usage: make bench BENCH=NAME" in out.stdout
    assert "make bench BENCH=sampler CORNER=ss_hot" in out.stdout
    assert "modulator sampler integrator1" in out.stdout and "decimator_flow" in out.stdout


def test_make_sim_stops_on_an_empty_pdk_root(tmp_path):
    out = make("sim", PDK_ROOT=str(tmp_path))
    assert out.returncode != 0
    assert f"PDK_ROOT ({tmp_path}) has no ihp-sg13g2 folder" in out.stderr
    assert "signoff sim" not in out.stdout
