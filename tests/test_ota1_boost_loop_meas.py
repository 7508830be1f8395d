"""Tests of the booster loop bench's measurement (benches/ota1_boost_loop.spice).

The OTA core is replaced by a stand-in whose cascode sources follow the cascode gates one to
one (fn = gcn and so on), with a linear differential gain of 1000 and an output common mode of
0.6 V - 10 (cmc - cmref). Each stand-in booster drives its gate with A(s) (ref - sense),
A(s) = a0 / (1 + s/w1)(1 + s/w2), so every booster loop gain is A(s) and its phase margin has a
closed form. With `tilt`, the NMOS followers gain 1 +- tilt tanh(vod / 0.1), so that the worst
NMOS loop sits at a swing point (gcn at +0.32 V, gcp at -0.32 V).
"""
import re
from pathlib import Path

import numpy as np
import pytest

from benchdeck import figure, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota1_boost_loop.spice"

CORE = """
.subckt ota1_core inp inn outp outn cmc cmref ibias ch chb vdd vss vbp rf rs fa fb ta tb gcn gcp gpn gpp
bod 0 od i=1e-3*(v(inp,inn)-v(od)/1000)
rod od 0 1e12
vref cmref 0 0.5
bcm 0 cmo i=1e-3*(0.6-10*(v(cmc)-v(cmref)))
rcm cmo 0 1k
bp outp 0 v=v(cmo)+v(od)/2
bn outn 0 v=v(cmo)-v(od)/2
bfn fa 0 v=v(gcn)*(1+TILT*tanh(v(outp,outn)/0.1))
bfp fb 0 v=v(gcp)*(1-TILT*tanh(v(outp,outn)/0.1))
esn ta 0 gpn 0 1
esp tb 0 gpp 0 1
cgn gcn 0 10f
cgp gcp 0 10f
cpn gpn 0 10f
cpp gpp 0 10f
vrf rf 0 0.3
vrs rs 0 0.9
rbp vbp 0 1meg
rb ibias vss 1k
.ends ota1_core
.subckt ota1_gatechop a b gate_a gate_b ch chb rail vdd vss
ra a gate_a 1
rb b gate_b 1
.ends ota1_gatechop
"""


def booster_half(tag, sense, ref, out, a0, f1, f2, sign=1):
    """`out` = sign A(s) (ref - sense)."""
    r = a0 / 1e-3
    return f"""g{tag}1 0 {tag}1 {ref} {sense} {sign * 1e-3}
r{tag}1 {tag}1 0 {r}
c{tag}1 {tag}1 0 {1 / (2 * np.pi * r * f1)}
e{tag}2 {tag}b 0 {tag}1 0 1
r{tag}2 {tag}b {out} 1k
c{tag}2 {out} 0 {1 / (2 * np.pi * 1e3 * f2)}
"""


def boosters(n=(30, 1e6, 50e6), p=(30, 1e6, 25e6), n_sign=1, p_sign=1):
    text = []
    for name, (a0, f1, f2), sign, off in (("gainboost_n", n, n_sign, "pd"),
                                          ("gainboost_p", p, p_sign, "pdb")):
        text.append(f".subckt {name} sensep sensen ref gatep gaten nbias pbias {off} vdd vss")
        text.append(booster_half("hp", "sensep", "ref", "gatep", a0, f1, f2, sign))
        text.append(booster_half("hn", "sensen", "ref", "gaten", a0, f1, f2, sign))
        text.append("rb1 nbias vss 1meg\nrb2 pbias vss 1meg")
        text.append(f".ends {name}")
    return "\n".join(text)


def run_bench(tmp_path, booster_text, core_text=CORE.replace("TILT", "0")):
    text = BENCH.read_text()
    includes = [".include ../circuits/ota1.spice", ".include ../circuits/gainboost.spice"]
    for line in includes:
        assert line in text, "the booster loop bench no longer includes OTA1 as expected"
    text = text.replace(includes[0], core_text).replace(includes[1], booster_text)
    first, rest = text.split("\n", 1)
    return run_deck(tmp_path, "ota1_boost_loop.spice", first + "\n.param vdd=1.2\n" + rest,
                    timeout=120)


def margin(t0, f1, f2):
    """Phase margin of T0 / (1 + jf/f1)(1 + jf/f2), in degrees."""
    f = np.logspace(4, 10, 200001)
    t = t0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    k = np.argmax(np.abs(t) < 1)
    return 180 + np.degrees(np.angle(t[k]))


def printed(log, name):
    return re.search(rf"^{name} = ", log, re.M) is not None


@pytest.mark.parametrize("f2_n, f2_p", [(50e6, 25e6), (25e6, 50e6)])
def test_known_margins(tmp_path, f2_n, f2_p):
    log = run_bench(tmp_path, boosters(n=(30, 1e6, f2_n), p=(30, 1e6, f2_p)))
    want_n, want_p = margin(30, 1e6, f2_n), margin(30, 1e6, f2_p)
    for side in ("center", "pos", "neg"):
        for loop in ("gcn", "gcp"):
            assert figure(log, f"pm_{loop}_{side}_deg") == pytest.approx(want_n, abs=1.0)
        for loop in ("gpn", "gpp"):
            assert figure(log, f"pm_{loop}_{side}_deg") == pytest.approx(want_p, abs=1.0)
    assert figure(log, "pm_n_deg") == pytest.approx(want_n, abs=1.0)
    assert figure(log, "pm_p_deg") == pytest.approx(want_p, abs=1.0)
    assert figure(log, "pm_deg") == pytest.approx(min(want_n, want_p), abs=1.0)


def test_worst_swing_point_is_taken(tmp_path):
    log = run_bench(tmp_path, boosters(n=(30, 1e6, 30e6), p=(30, 1e6, 200e6)),
                    CORE.replace("TILT", "0.8"))
    worst = margin(30 * (1 + 0.8 * np.tanh(3.2)), 1e6, 30e6)
    assert figure(log, "pm_gcn_pos_deg") == pytest.approx(worst, abs=1.0)
    assert figure(log, "pm_gcp_neg_deg") == pytest.approx(worst, abs=1.0)
    assert figure(log, "pm_gcn_center_deg") == pytest.approx(margin(30, 1e6, 30e6), abs=1.0)
    assert figure(log, "pm_n_deg") == pytest.approx(worst, abs=1.0)
    assert figure(log, "pm_deg") == pytest.approx(worst, abs=1.0)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_positive_feedback_gives_no_margin(tmp_path, kind):
    signs = {"n_sign": -1} if kind == "n" else {"p_sign": -1}
    log = run_bench(tmp_path, boosters(**signs))
    other = "p" if kind == "n" else "n"
    assert not printed(log, f"pm_{kind}_deg")
    assert not printed(log, "pm_deg")
    assert printed(log, f"pm_{other}_deg")


def test_loop_below_unity_gives_no_margin(tmp_path):
    log = run_bench(tmp_path, boosters(p=(0.5, 1e6, 25e6)))
    assert not printed(log, "pm_p_deg")
    assert not printed(log, "pm_deg")


def test_outputs_not_held_gives_no_margin(tmp_path):
    core = CORE.replace("TILT", "0").replace("i=1e-3*(0.6-10*(v(cmc)-v(cmref)))", "i=0.65e-3")
    assert "i=0.65e-3" in core
    log = run_bench(tmp_path, boosters(), core)
    for name in ("pm_n_deg", "pm_p_deg", "pm_deg"):
        assert not printed(log, name), name
