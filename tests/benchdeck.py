"""Helpers of the bench measurement tests: run a deck in ngspice, read a printed figure."""
import re
import shutil
import subprocess


def run_deck(folder, name, text, timeout=300):
    """Write `text` as folder/name and run it with `ngspice -b`; return stdout and stderr."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = folder / name
    deck.write_text(text)
    out = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                         text=True, timeout=timeout)
    return out.stdout + out.stderr


def figure(log, name):
    """The value of the line 'name = value' in a run's output; fails if there is none."""
    m = re.search(rf"^{name} = (\S+)$", log, re.M)
    assert m, f"no '{name} = ' line in:\n{log[-3000:]}"
    return float(m.group(1))
