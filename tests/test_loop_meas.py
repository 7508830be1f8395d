"""Tests of the loop benches' measurements (benches/integrator1_loop.spice and
benches/integrator2_loop.spice: the Tian probe, the unity crossing and the phase margin).

Every active part is replaced by a stand-in with a known loop:
- the kit's MOS are gate-controlled conductances (1 S on, 1e-12 S off, threshold 0.6 V;
  the PMOS conducts with its gate low) and cap_cmim is an ideal 1.5 fF/um2 capacitor;
- the OTA is ideal-output: outp - outn = A(s) (inp - inn) with A(s) = A0 / (1 + s/w1)(1 + s/w2),
  and its output common mode is 0.6 V - Acm(s) (cmc - cmref), with two poles as well;
- the CMFB gives cmc - cmref = (outp + outn)/2 - vcmo, and the bootstrap switch, comparator and
  second integrator (as a load) are switches and resistors.
The differential loop gain is A(s) times the capacitive feedback factor of each phase state,
Ci / (sum of the capacitors on the summing node), so the phase margin has a closed form.
"""
import re
from pathlib import Path

import numpy as np
import pytest

from benchdeck import figure, run_deck

ROOT = Path(__file__).resolve().parents[1]
CMIM = 1.5e-3          # F/m2 of the stand-in cap_cmim

KIT = """
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
b1 d s i=v(d,s)*(1e-12+(1+tanh(50*(v(g)-0.6)))/2)
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1
b1 d s i=v(d,s)*(1e-12+(1-tanh(50*(v(g)-0.6)))/2)
.ends sg13_lv_pmos
.subckt cap_cmim plus minus w=7u l=7u
c1 plus minus {w*l*1.5e-3}
.ends cap_cmim
"""


def two_pole(tag, inp, inn, out, gain, f1, f2):
    """`out` = gain (inp - inn) / (1 + s/w1)(1 + s/w2): 1 mS into R || C, then a unity buffer
    into 1 kohm || C."""
    r = gain / 1e-3
    return f"""g{tag}1 0 {tag}1 {inp} {inn} 1m
r{tag}1 {tag}1 0 {r}
c{tag}1 {tag}1 0 {1 / (2 * np.pi * r * f1)}
e{tag}2 {tag}b 0 {tag}1 0 1
r{tag}2 {tag}b {out} 1k
c{tag}2 {out} 0 {1 / (2 * np.pi * 1e3 * f2)}
"""


def ota(name, a0, f1, f2, acm0, fc1, fc2, inputs="inp inn"):
    """Stand-in OTA: a differential and a common-mode path, each of two poles."""
    return f"""
.subckt {name} inp inn outp outn cmc cmref ibias vdd vss
{two_pole("d", *inputs.split(), "a2", a0, f1, f2)}ep outp cmo a2 0 0.5
en cmo outn a2 0 0.5
{two_pole("c", "cmc", "cmref", "k2", acm0, fc1, fc2)}vx x 0 0.6
ecm cmo x k2 0 -1
rb ibias vss 1k
.ends {name}
"""


STANDINS = """
.subckt cmfb outp outn cmc cmref vcmo ph1 ph1b ph2 ph2b vdd vss
vr cmref vss 0.5
bc cmc cmref v=(v(outp)+v(outn))/2-v(vcmo)
.ends cmfb
.subckt bootstrap in out on onb vdd vss
rg gate vss 1g
b1 in out i=v(in,out)*(1e-12+(1+tanh(50*(v(gate)-0.6)))/2)
.ends bootstrap
.subckt comparator o2p o2n p1 p1b d db dout vdd vss
rsn sn vss 1meg
rl1 dout vss 1k
rl2 d vss 1k
rl3 db vss 1k
.ends comparator
.subckt integrator2 o1p o1n refp refn vcmi vcmo ibias2 d db p1 p1b p1d p1db p2 p2b p2d p2db
+ o2p o2n vdd vss
rsp sp vcmi 1k
rsn sn vcmi 1k
rcmc cmc vss 1meg
rl1 o2p vss 1k
rl2 o2n vss 1k
rl3 ibias2 vss 1k
cl1 o1p vss 50f
cl2 o1n vss 50f
.ends integrator2
"""


def run_bench(tmp_path, bench, ota_text):
    text = (ROOT / "benches" / f"{bench}.spice").read_text()
    swaps = {
        ".include ../circuits/ota1.spice": ota_text,
        ".include ../circuits/ota2.spice": ota_text,
        ".include ../circuits/cmfb.spice": "",
        ".include ../circuits/bootstrap.spice": "",
        ".include ../circuits/dacsw.spice": (ROOT / "circuits" / "dacsw.spice").read_text(),
    }
    found = 0
    for old, new in swaps.items():
        if old in text:
            text = text.replace(old, new)
            found += 1
    assert found >= 3, "the loop bench no longer includes its sub-blocks as expected"
    head = "\n".join([".param vdd=1.2", KIT, STANDINS])
    first, rest = text.split("\n", 1)
    return run_deck(tmp_path, f"{bench}.spice", first + "\n" + head + "\n" + rest, timeout=300)


def margin(t0, f1, f2):
    """Phase margin of T0 / (1 + jf/f1)(1 + jf/f2), in degrees."""
    f = np.logspace(3, 10, 200001)
    t = t0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    k = np.argmax(np.abs(t) < 1)
    return 180 + np.degrees(np.angle(t[k]))


def cap(side):
    return CMIM * (side * 1e-6) ** 2


# Feedback factors: Ci over all capacitors on the summing node in each state.
# integrator1_loop: Ci1 4 pF, wire 20 fF; in p2, Cs1 (1 pF, its far plate held by the DAC)
# and the 15 fF wire of its right plate join.
CI1, CS1 = cap(51.64), cap(25.82)
BETA1 = {"p1": CI1 / (CI1 + 20e-15), "p2": CI1 / (CI1 + 20e-15 + CS1 + 15e-15)}
# integrator2_loop: Ci2 0.6 pF, wire 20 fF; in p2, Cs2 (0.3 pF) and Cd2 (0.15 pF) join.
CI2, CS2, CD2 = cap(20), cap(14.14), cap(10)
BETA2 = {"p1": CI2 / (CI2 + 20e-15), "p2": CI2 / (CI2 + 20e-15 + CS2 + CD2)}

CASES = {
    "integrator1_loop": ("ota1", BETA1),
    "integrator2_loop": ("ota2", BETA2),
}


@pytest.mark.parametrize("bench", sorted(CASES))
@pytest.mark.parametrize("f2", [100e6, 50e6])
def test_known_margins(tmp_path, bench, f2):
    name, beta = CASES[bench]
    a0, f1, acm0, fc1, fc2 = 1000, 159e3, 100, 159e3, 20e6
    log = run_bench(tmp_path, bench, ota(name, a0, f1, f2, acm0, fc1, fc2))
    for state in ("p1", "p2"):
        want = margin(a0 * beta[state], f1, f2)
        assert figure(log, f"pm_{state}_deg") == pytest.approx(want, abs=1.0), state
        assert figure(log, f"cm_pm_{state}_deg") == pytest.approx(margin(acm0, fc1, fc2), abs=1.0)
    # the worse state is reported
    worse = min(margin(a0 * beta[s], f1, f2) for s in ("p1", "p2"))
    assert figure(log, "pm_deg") == pytest.approx(worse, abs=1.0)
    assert figure(log, "cm_pm_deg") == pytest.approx(margin(acm0, fc1, fc2), abs=1.0)


@pytest.mark.parametrize("bench", sorted(CASES))
def test_cm_and_differential_not_swapped(tmp_path, bench):
    # a slow common-mode loop and a fast differential one
    name, beta = CASES[bench]
    log = run_bench(tmp_path, bench, ota(name, 1000, 159e3, 300e6, 100, 159e3, 5e6))
    assert figure(log, "cm_pm_deg") == pytest.approx(margin(100, 159e3, 5e6), abs=1.0)
    assert figure(log, "pm_deg") == pytest.approx(
        min(margin(1000 * beta[s], 159e3, 300e6) for s in ("p1", "p2")), abs=1.0)


@pytest.mark.parametrize("bench", sorted(CASES))
def test_positive_feedback_gives_no_margin(tmp_path, bench):
    # the OTA's inputs swapped: the differential loop is positive feedback
    name, _ = CASES[bench]
    text = ota(name, 1000, 159e3, 100e6, 100, 159e3, 20e6, inputs="inn inp")
    log = run_bench(tmp_path, bench, text)
    assert not re.search(r"^pm_deg = ", log, re.M)
    assert re.search(r"^cm_pm_deg = ", log, re.M)
