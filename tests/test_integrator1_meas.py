"""Tests of the first-integrator bench's measurements (benches/integrator1.spice).

The bench's four cells are replaced by stand-ins with known answers:
- clockgen gives p2 as the complement of clk (1.2 V - v(clk)), so p2's last rise is the middle
  of the last clk fall;
- input_core holds o1n at 0.6 V and drives o1p from a source through an RC of time constant
  `tau`: the source ramps by `drift` volts each clock cycle over the offset window, then holds,
  then steps by `step` volts at p2's last rise. The 0.1 % settling time is tau*ln(1000), and
  the offset, read with the bench's factor Ci1/Cs1 = 4, is 4*drift;
- integrator2 and comparator are resistors on their ports.
"""
import math
from pathlib import Path

import pytest

from benchdeck import figure, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "integrator1.spice"
VDD = 1.2
TCLK = 390.625e-9
TCLK0 = 1.1e-6
NPULSE = 10
# middle of the last clk fall: rise 0.2 ns, high for tclk/2 - 0.2 ns, fall 0.2 ns
T_LAST_P2 = TCLK0 + (NPULSE - 1) * TCLK + TCLK / 2 + 0.1e-9


def run_bench(tmp_path, tau=10e-9, drift=0.5e-3, step=0.2, p2_alive=True):
    t_r0, t_r1 = 1.3e-6, 4.75e-6          # the ramp covers the bench's offset window
    v1 = 0.6 + drift * (t_r1 - t_r0) / TCLK
    src = (f"pwl(0 0.6 {t_r0} 0.6 {t_r1} {v1} {T_LAST_P2} {v1} "
           f"{T_LAST_P2 + 1e-12} {v1 + step})")
    p2 = f"bp2 p2 vss v={VDD}-v(clk)" if p2_alive else "rp2 p2 vss 1k"
    cells = "\n".join([
        f".param vdd={VDD}",
        ".subckt clockgen clk chop pd p1 p1b p1d p1db p2 p2b p2d p2db ch chb vdd vss",
        p2, "rc1 clk vss 1meg",
        *[f"rq{i} {n} vss 1meg"
          for i, n in enumerate(["p1", "p1b", "p1d", "p1db", "p2b", "p2d", "p2db"])],
        ".ends clockgen",
        ".subckt input_core inp inn refp refn vcmi vcmo ibias1 pd d db ch chb p1 p1b p1d p1db p2 p2b p2d "
        "p2db o1p o1n oa1p oa1n vdd vss",
        f"vsrc s vss {src}", f"rs s o1p {tau / 1e-12}", "cs o1p vss 1p",
        "vo1n o1n vss 0.6",
        "rl1 inp inn 1k", "rl2 refp refn 1k", "rl3 ibias1 vss 1k", "rl4 d db 1k",
        ".ends input_core",
        ".subckt integrator2 o1p o1n refp refn vcmi vcmo ibias2 pd d db p1 p1b p1d p1db p2 p2b p2d "
        "p2db o2p o2n oa2p oa2n vdd vss",
        "rl1 ibias2 vss 1k", "rl2 o2p vss 1k", "rl3 o2n vss 1k",
        ".ends integrator2",
        ".subckt comparator o2p o2n p1 p1b pd d db dout vdd vss",
        "rl1 dout vss 1k", "rl2 d vss 1k", "rl3 db vss 1k",
        ".ends comparator",
    ])
    text = BENCH.read_text()
    marker = "xclk clk chop pd p1"
    assert marker in text, "the integrator bench no longer instances clockgen as expected"
    deck = text.replace(marker, cells + "\n" + marker, 1)
    return run_deck(tmp_path, "integrator1.spice", deck, timeout=300)


def test_known_settling_and_offset(tmp_path):
    log = run_bench(tmp_path)
    assert figure(log, "step_v") == pytest.approx(0.2, rel=0.01)
    assert figure(log, "settle_ns") == pytest.approx(10 * math.log(1000), abs=1.0)
    assert figure(log, "offset_mv") == pytest.approx(2.0, rel=0.01)


def test_settling_factor_of_two(tmp_path):
    log = run_bench(tmp_path, tau=20e-9)
    assert figure(log, "settle_ns") == pytest.approx(20 * math.log(1000), abs=1.5)


def test_offset_sign(tmp_path):
    log = run_bench(tmp_path, drift=-0.5e-3)
    assert figure(log, "offset_mv") == pytest.approx(-2.0, rel=0.01)


def test_negative_step_settles_alike(tmp_path):
    log = run_bench(tmp_path, step=-0.2)
    assert figure(log, "step_v") == pytest.approx(0.2, rel=0.01)
    assert figure(log, "settle_ns") == pytest.approx(10 * math.log(1000), abs=1.0)


def test_no_p2_gives_no_settling_figure(tmp_path):
    log = run_bench(tmp_path, p2_alive=False)
    assert "settle_ns" not in log
    assert "no rise of p2 found" in log
