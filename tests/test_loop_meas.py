"""Tests of the loop benches' measurements: the Tian probe, the unity crossing, the phase margin
and the choice of the worse phase state, run on stand-in cells with a closed-form loop."""
import re
from pathlib import Path

import numpy as np
import pytest

from benchdeck import figure, run_deck

ROOT = Path(__file__).resolve().parents[1]

# The kit's MOS become gate-controlled conductances, 1 S on and 1e-12 S off.
KIT = """
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
b1 d s i=v(d,s)*(1e-12+(1+tanh(50*(v(g)-0.6)))/2)
.ends sg13_lv_nmos
"""

ROUT = 1e3             # output resistance of the stand-in OTAs
SENSE = 150e-15        # each CMFB sense capacitor
CS2 = 0.6e-12          # sampling capacitor of the integrator2 stand-in

# The sense capacitors feed cmc, whose DC level comes from the bench's tie, so the bench's servo
# sets the output common mode as it does on the real cells.
CMFB = f"""
.subckt cmfb outp outn cmc cmref vcmo ph1 ph1b ph2 ph2b pd pdb vdd vss
csp cmc outp {SENSE}
csn cmc outn {SENSE}
vr cmref vss 0.5
.ends cmfb
"""

COMPARATOR = """
.subckt comparator o2p o2n p1 p1b pd d db dout vdd vss
rsn sn vss 1meg
rl1 dout vss 1k
rl2 d vss 1k
rl3 db vss 1k
.ends comparator
"""

# Both cells sample in one phase and dump into the summing nodes in the other. The tests run
# them as drawn (sample on p1) and with the phases swapped, so either state can be the worse.
INPUT_CORE = """
.subckt input_core inp inn refp refn vcmi vcmo ibias1 pd d db ch chb p1 p1b p1d p1db p2 p2b p2d p2db
+ o1p o1n oa1p oa1n vdd vss
XMip inp {sample}d lp vss sg13_lv_nmos
XMin inn {sample}d ln vss sg13_lv_nmos
XMdp lp {dump}d refp vss sg13_lv_nmos
XMdn ln {dump}d refn vss sg13_lv_nmos
ccsp rp lp 2p
ccsn rn ln 2p
XMr1p rp {sample} vcmi vss sg13_lv_nmos
XMr1n rn {sample} vcmi vss sg13_lv_nmos
XMr2p rp {dump} sn vss sg13_lv_nmos
XMr2n rn {dump} sp vss sg13_lv_nmos
ccip sn o1p 2p
ccin sp o1n 2p
cwrp rp vss 15f
cwrn rn vss 15f
cwsp sp vss 20f
cwsn sn vss 20f
cwop o1p vss 30f
cwon o1n vss 30f
xota sp sn oa1p oa1n cmc1 cmref1 ibias1 ch chb pd pdb vdd vss ota1
xcm o1p o1n cmc1 cmref1 vcmo p1 p1b p2 p2b pd pdb vdd vss cmfb
.ends input_core
"""

INTEGRATOR2 = f"""
.subckt integrator2 o1p o1n refp refn vcmi vcmo ibias2 pd d db p1 p1b p1d p1db p2 p2b p2d p2db
+ o2p o2n oa2p oa2n vdd vss
XMap o1p {{sample}}d lp vss sg13_lv_nmos
XMan o1n {{sample}}d ln vss sg13_lv_nmos
XMbp vcmo {{dump}}d lp vss sg13_lv_nmos
XMbn vcmo {{dump}}d ln vss sg13_lv_nmos
ccsp rp lp {CS2}
ccsn rn ln {CS2}
XMvp rp {{sample}} vcmi vss sg13_lv_nmos
XMvn rn {{sample}} vcmi vss sg13_lv_nmos
XMgp rp {{dump}} sn vss sg13_lv_nmos
XMgn rn {{dump}} sp vss sg13_lv_nmos
ccip sn o2p 0.6p
ccin sp o2n 0.6p
cwsp sp vss 20f
cwsn sn vss 20f
cwop o2p vss 10f
cwon o2n vss 10f
xota sp sn oa2p oa2n cmc cmref ibias2 pdb vdd vss ota2
xcm o2p o2n cmc cmref vcmo p1 p1b p2 p2b pd pdb vdd vss cmfb
.ends integrator2
"""

# capacitors of the device under test, as in the stand-ins above
NETWORK = {
    "integrator1_loop": dict(ci=2e-12, cs=2e-12, wire_sum=20e-15, wire_right=15e-15,
                             wire_out=30e-15, load=CS2),
    "integrator2_loop": dict(ci=0.6e-12, cs=CS2, wire_sum=20e-15, wire_right=0,
                             wire_out=10e-15, load=0),
}
ORDERS = {"as drawn": ("p1", "p2"), "swapped": ("p2", "p1")}

NORMAL = dict(a0=1000, f1=50e3, f2=100e6, acm0=100, fc1=300e3, fc2=60e6)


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


def ota(name, a0, f1, f2, acm0, fc1, fc2, inputs="inp inn", floor=0.0):
    """Stand-in OTA: a differential and a common-mode path of two poles each, behind ROUT.
    The output common mode cannot fall below `floor`."""
    chop = " ch chb pd pdb" if name == "ota1" else " pdb"
    return f"""
.subckt {name} inp inn outp outn cmc cmref ibias{chop} vdd vss
{two_pole("d", *inputs.split(), "a2", a0, f1, f2)}ep xp cmo a2 0 0.5
en cmo xn a2 0 0.5
rop xp outp {ROUT}
ron xn outn {ROUT}
{two_pole("c", "cmc", "cmref", "k2", acm0, fc1, fc2)}bcm cmo 0 v=max(0.6-v(k2),{floor})
rb ibias vss 1k
.ends {name}
"""


def run_bench(tmp_path, bench, order="as drawn", inputs="inp inn", floor=0.0, **loop):
    """Run the bench on the stand-in cells, its own OTA set by `loop`."""
    sample, dump = ORDERS[order]
    text = (ROOT / "benches" / f"{bench}.spice").read_text()
    assert ".include" not in text, "the loop bench should take its cells from the netlist"
    dut = ota("ota1" if bench == "integrator1_loop" else "ota2", inputs=inputs, floor=floor,
              **{**NORMAL, **loop})
    cells = [KIT, CMFB, COMPARATOR, dut,
             INTEGRATOR2.format(sample=sample, dump=dump)]
    if bench == "integrator1_loop":
        cells += [ota("ota2", **NORMAL), INPUT_CORE.format(sample=sample, dump=dump)]
    head = "\n".join([".param vdd=1.2"] + cells)
    first, rest = text.split("\n", 1)
    return run_deck(tmp_path, f"{bench}.spice", first + "\n" + head + "\n" + rest, timeout=300)


def crossing(t0, *poles):
    """Phase margin (deg) and unity-gain frequency (MHz) of t0 / prod(1 + jf/fp)."""
    f = np.logspace(3, 9, 600001)
    t = t0 * np.ones_like(f, dtype=complex)
    for pole in poles:
        t /= 1 + 1j * f / pole
    k = np.argmax(np.abs(t) < 1)
    assert 0 < k, "no unity crossing in the closed form"
    return 180 + np.degrees(np.angle(t[k])), f[k] / 1e6


def expected(bench, order, a0, f1, f2, acm0, fc1, fc2):
    """Closed-form figures of each state: (pm, ugf, cm_pm, cm_ugf).

    The summing node sees Ci against its wire, and in the dump state also Cs and its right-plate
    wire, which gives the feedback factor. The OTA output sees ROUT into the series of Ci with
    that sum, the output wire and, in the sample state of integrator1_loop, the load's Cs2; the
    sense capacitors load the differential loop only, since cmc follows the common mode."""
    net = NETWORK[bench]
    sample, dump = ORDERS[order]
    figures = {}
    for state in ("p1", "p2"):
        total = net["wire_sum"] + (net["cs"] + net["wire_right"] if state == dump else 0)
        beta = net["ci"] / (net["ci"] + total)
        shared = net["ci"] * total / (net["ci"] + total) + net["wire_out"]
        shared += net["load"] if state == sample else 0
        pole_dm = 1 / (2 * np.pi * ROUT * (shared + SENSE))
        pole_cm = 1 / (2 * np.pi * ROUT * shared)
        figures[state] = (*crossing(a0 * beta, f1, f2, pole_dm),
                          *crossing(acm0, fc1, fc2, pole_cm))
    return figures


def check_state(log, want, state):
    pm, ugf, cm_pm, cm_ugf = want
    assert figure(log, f"pm_{state}_deg") == pytest.approx(pm, abs=1.0), state
    assert figure(log, f"ugf_{state}_mhz") == pytest.approx(ugf, rel=0.02), state
    assert figure(log, f"cm_pm_{state}_deg") == pytest.approx(cm_pm, abs=1.0), state
    assert figure(log, f"cm_ugf_{state}_mhz") == pytest.approx(cm_ugf, rel=0.02), state
    assert abs(figure(log, f"out_cm_{state}_error_mv")) < 1, state


def no_line(log, name):
    return not re.search(rf"^{name} = ", log, re.M)


@pytest.mark.parametrize("bench", sorted(NETWORK))
@pytest.mark.parametrize("order", sorted(ORDERS))
@pytest.mark.parametrize("f2", [100e6, 50e6])
def test_known_margins(tmp_path, bench, order, f2):
    want = expected(bench, order, **{**NORMAL, "f2": f2})
    # the stand-ins must make the states differ in both loops, each way round in the two orders
    assert abs(want["p1"][0] - want["p2"][0]) > 2
    assert abs(want["p1"][2] - want["p2"][2]) > 2
    log = run_bench(tmp_path, bench, order, f2=f2)
    for state in ("p1", "p2"):
        check_state(log, want[state], state)
        if bench == "integrator1_loop":
            assert abs(figure(log, f"load_cm_{state}_error_mv")) < 1, state
    assert figure(log, "pm_deg") == pytest.approx(
        min(want[s][0] for s in want), abs=1.0)
    assert figure(log, "cm_pm_deg") == pytest.approx(
        min(want[s][2] for s in want), abs=1.0)


def test_orders_pick_other_states():
    # the differential and the common-mode worst move to the other state when the phases swap
    for bench in NETWORK:
        drawn = expected(bench, "as drawn", **NORMAL)
        swapped = expected(bench, "swapped", **NORMAL)
        for index in (0, 2):
            worse_drawn = min(drawn, key=lambda s: drawn[s][index])
            worse_swapped = min(swapped, key=lambda s: swapped[s][index])
            assert worse_drawn != worse_swapped, (bench, index)


@pytest.mark.parametrize("bench", sorted(NETWORK))
def test_cm_and_differential_not_swapped(tmp_path, bench):
    # a slow common-mode loop and a fast differential one
    loop = {**NORMAL, "f2": 300e6, "fc2": 5e6}
    want = expected(bench, "as drawn", **loop)
    log = run_bench(tmp_path, bench, **loop)
    for state in ("p1", "p2"):
        check_state(log, want[state], state)


@pytest.mark.parametrize("bench", sorted(NETWORK))
def test_positive_feedback_gives_no_margin(tmp_path, bench):
    # the OTA's inputs swapped: the differential loop is positive feedback
    log = run_bench(tmp_path, bench, inputs="inn inp")
    for name in ("pm_p1_deg", "pm_p2_deg", "pm_deg"):
        assert no_line(log, name), name
    assert re.search(r"^cm_pm_deg = ", log, re.M)


@pytest.mark.parametrize("bench", sorted(NETWORK))
def test_missing_crossing_gives_no_margin(tmp_path, bench):
    # a differential gain of 0.5 never reaches unity
    log = run_bench(tmp_path, bench, a0=0.5)
    for name in ("pm_p1_deg", "pm_p2_deg", "pm_deg", "ugf_p1_mhz", "ugf_p2_mhz"):
        assert no_line(log, name), name
    assert re.search(r"^no margin in p1: 0 unity crossings", log, re.M)
    assert re.search(r"^cm_pm_deg = ", log, re.M)


@pytest.mark.parametrize("bench", sorted(NETWORK))
def test_common_mode_off_gives_no_figures(tmp_path, bench):
    # the output common mode cannot come below vcmo + 30 mV
    log = run_bench(tmp_path, bench, floor=0.63)
    assert figure(log, "out_cm_p1_error_mv") == pytest.approx(30, abs=0.5)
    assert figure(log, "out_cm_p2_error_mv") == pytest.approx(30, abs=0.5)
    for name in ("pm_p1_deg", "pm_p2_deg", "pm_deg", "cm_pm_p1_deg", "cm_pm_p2_deg", "cm_pm_deg"):
        assert no_line(log, name), name
