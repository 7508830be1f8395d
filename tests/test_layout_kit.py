"""Tests of the layout scripts' stops on a missing kit or a missing klayout module."""
import os
import subprocess
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
PYTHON = os.environ.get("PYTHON_EXE", "python3")
SCRIPTS = ["input_core.py", "bootstrap.py", "caparray.py", "cmfb.py", "dacsw.py", "ota1.py", "plateswitch.py",
           "powerdown.py", "render.py"]


def arguments(script, folder):
    if script == "render.py":
        return [str(folder / "input_core.gds"), str(folder / "out.png")]
    return [str(folder / "out.gds")]


def run(command, folder, pdk_root):
    environment = dict(os.environ)
    environment.pop("PDK_ROOT", None)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=120)


def run_script(script, folder, pdk_root):
    return run([PYTHON, str(LAYOUT / script), *arguments(script, folder)], folder, pdk_root)


def stop(result, folder):
    """The one sentence a script stopped with, after checking that it stopped and wrote nothing."""
    message = result.stderr.strip()
    assert result.returncode != 0, result.stdout
    assert "Traceback" not in message
    assert len(message.splitlines()) == 1, message
    assert message.endswith("."), message
    assert not list(folder.glob("out.*"))
    return message


@pytest.mark.parametrize("script", SCRIPTS)
def test_unset_pdk_root_stops(script, tmp_path):
    message = stop(run_script(script, tmp_path, None), tmp_path)
    assert message.startswith("PDK_ROOT is not set:")
    assert "ihp-sg13g2" in message


@pytest.mark.parametrize("script", SCRIPTS)
def test_empty_pdk_root_stops(script, tmp_path):
    root = tmp_path / "pdk"
    root.mkdir()
    message = stop(run_script(script, tmp_path, root), tmp_path)
    assert message.startswith(f"PDK_ROOT ({root}) holds no ihp-sg13g2 folder:")


@pytest.mark.parametrize("script", ["input_core.py", "render.py"])
def test_wrong_kit_name_stops(script, tmp_path):
    root = tmp_path / "pdk"
    (root / "nokit" / "libs.tech" / "klayout" / "python").mkdir(parents=True)
    (root / "nokit" / "libs.tech" / "klayout" / "tech").mkdir()
    message = stop(run_script(script, tmp_path, root), tmp_path)
    assert message.startswith(f"PDK_ROOT ({root}) holds no ihp-sg13g2 folder:")


@pytest.mark.parametrize("script, missing", [("input_core.py", "ihp-sg13g2/libs.tech/klayout/python"),
                                             ("render.py", "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")])
def test_incomplete_kit_stops(script, missing, tmp_path):
    root = tmp_path / "pdk"
    (root / "ihp-sg13g2").mkdir(parents=True)
    message = stop(run_script(script, tmp_path, root), tmp_path)
    assert message.startswith(f"The ihp-sg13g2 kit under PDK_ROOT ({root}) has no {missing}:")


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_klayout_stops(script, tmp_path):
    # klayout is hidden from the import system, as in a Python that lacks it
    path = LAYOUT / script
    runner = (f"import runpy, sys; sys.modules['klayout'] = None; sys.path.insert(0, {str(LAYOUT)!r}); "
              f"sys.argv = {[str(path), *arguments(script, tmp_path)]!r}; "
              f"runpy.run_path({str(path)!r}, run_name='__main__')")
    message = stop(run([PYTHON, "-c", runner], tmp_path, os.environ.get("PDK_ROOT")), tmp_path)
    assert message.startswith("KLayout's Python module is missing:")


def test_kit_found_draws(tmp_path):
    result = run_script("dacsw.py", tmp_path, os.environ["PDK_ROOT"])
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.gds").stat().st_size > 1000
