"""Tests of the sampler THD fit (benches/thd.py) on made-up records."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "thd.py")
sys.dont_write_bytecode = True  # no __pycache__ in benches/
sys.path.insert(0, os.path.join(ROOT, "benches"))
import thd  # noqa: E402

FS = 2.56e6   # sampling rate of the modulator
N = 261       # samples in one 9.8 kHz period after the 2 us power-up


def record(harm, dc=0.6e-12, phase=0.3):
    """Times and charges like the bench writes: harm maps harmonic order to signed amplitude."""
    t = 2e-6 + 10e-9 + np.arange(N) / FS
    w = 2 * np.pi * thd.FIN * t
    q = dc + sum(a * np.sin(k * (w + phase) + 0.1 * k) for k, a in harm.items())
    return t, q


def db(x):
    return 20 * np.log10(x)


def write(path, t, q):
    with open(path, "w") as f:
        f.write("# ts: time of the p1d fall (s), qs: differential charge on Cs1 (C)\n")
        for a, b in zip(t, q):
            f.write(f"ts = {a:.12e}\nqs = {b:.12e}\n")


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_third_harmonic_at_minus_80():
    t, q = record({1: 0.8e-12, 3: 0.8e-16})
    assert abs(thd.thd_dbc(t, q) - (-80.0)) < 0.5


def test_factor_two_in_a_harmonic_moves_6_db():
    t, q1 = record({1: 0.8e-12, 2: 0.8e-16})
    _, q2 = record({1: 0.8e-12, 2: 1.6e-16})
    assert abs(thd.thd_dbc(t, q2) - thd.thd_dbc(t, q1) - db(2)) < 0.1


def test_orders_kept_apart():
    t, q2 = record({1: 0.8e-12, 2: 0.8e-15})   # 2nd only, -60 dBc
    _, q3 = record({1: 0.8e-12, 3: 0.8e-16})   # 3rd only, -80 dBc
    a2 = thd.harmonics(t, q2)
    a3 = thd.harmonics(t, q3)
    assert abs(db(a2[1] / a2[0]) - (-60)) < 0.1 and db(a2[2] / a2[0]) < -120
    assert abs(db(a3[2] / a3[0]) - (-80)) < 0.1 and db(a3[1] / a3[0]) < -120
    assert abs(thd.thd_dbc(t, q2) - (-60)) < 0.1
    assert abs(thd.thd_dbc(t, q3) - (-80)) < 0.1


def test_sign_of_a_harmonic_does_not_matter():
    t, qa = record({1: 0.8e-12, 3: 0.8e-16, 5: 0.4e-16})
    _, qb = record({1: 0.8e-12, 3: -0.8e-16, 5: 0.4e-16})
    assert abs(thd.thd_dbc(t, qa) - thd.thd_dbc(t, qb)) < 0.01


def test_swap_of_fundamental_and_harmonic_is_seen():
    t, qa = record({1: 0.8e-12, 3: 0.8e-15})
    _, qb = record({1: 0.8e-15, 3: 0.8e-12})
    assert abs(thd.thd_dbc(t, qa) - (-60)) < 0.1
    assert abs(thd.thd_dbc(t, qb) - 60) < 0.1


def test_script_prints_thd(tmp_path):
    t, q = record({1: 0.8e-12, 2: 0.8e-16, 3: 0.8e-16})
    path = tmp_path / "samples.txt"
    write(path, t, q)
    r = run(path)
    assert r.returncode == 0, r.stderr
    line = [s for s in r.stdout.splitlines() if s.startswith("thd_dbc = ")]
    assert len(line) == 1
    assert abs(float(line[0].split("=")[1]) - (-80 + 10 * np.log10(2))) < 0.05


def test_script_reads_signoff_dir(tmp_path):
    t, q = record({1: 0.8e-12, 3: 0.8e-16})
    write(tmp_path / "samples.txt", t, q)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr
    assert "thd_dbc = -80.00" in r.stdout


def test_missing_file_fails(tmp_path):
    r = run(tmp_path / "none.txt")
    assert r.returncode != 0
    assert "cannot read" in r.stderr
    assert "thd_dbc" not in r.stdout


def garbled_texts():
    t, q = record({1: 0.8e-12})
    good = "".join(f"ts = {a:.12e}\nqs = {b:.12e}\n" for a, b in zip(t, q))
    return {
        "empty": "",
        "comments only": "# nothing\n",
        "not a number": good.replace("qs = ", "qs = x", 1),
        "unknown name": good.replace("ts = ", "tf = ", 1),
        "two columns": "".join(f"{a} {b}\n" for a, b in zip(t, q)),
        "cut short": good + f"ts = {t[-1] + 1 / FS:.12e}\n",
        "nan": good.replace(f"qs = {q[0]:.12e}", "qs = nan", 1),
        "times back": good.replace(f"ts = {t[5]:.12e}", f"ts = {t[2]:.12e}", 1),
        "too few": "".join(f"ts = {a:.12e}\nqs = {b:.12e}\n" for a, b in zip(t[:20], q[:20])),
        "too short a span": "".join(f"ts = {i * 1e-9:.12e}\nqs = {b:.12e}\n"
                                    for i, b in enumerate(q)),
    }


@pytest.mark.parametrize("case", sorted(garbled_texts()))
def test_garbled_file_fails(tmp_path, case):
    path = tmp_path / "samples.txt"
    path.write_text(garbled_texts()[case])
    r = run(path)
    assert r.returncode != 0, case
    assert r.stderr.startswith("thd.py: ")
    assert "thd_dbc" not in r.stdout
    with pytest.raises(thd.DataError):
        thd.read_samples(path)
