"""Tests of the power-down bench's measurements (benches/powerdown.spice, its .control block).

The bench's top is replaced by a stand-in `skodel` with known answers: a resistor sets the
supply current, p1 and p2 start as pulses at set times after pd falls, and each integrator's
outputs sit `dev0` off vcmo (or near a rail) until a set time and then at vcmo +- a swing.
"""
from pathlib import Path

import pytest

from benchdeck import figure, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "powerdown.spice"
VDD = 1.2
TPD = 3.1125e-6
HALF = 390.625e-9 / 2


def run_bench(tmp_path, r_supply=2.4e6, r_vcmo=1e9, r_refp=None, p1_start=0.15e-6,
              p2_start=0.15e-6 + HALF + 3e-9, settle1=2e-6, settle2=3e-6, dev0=0.1, rail1=None, p2_alive=True):
    text = BENCH.read_text()
    inc = ".include ../circuits/skodel.spice"
    assert inc in text, "the power-down bench no longer includes the top as expected"
    t1, t2 = TPD + settle1, TPD + settle2
    # o1p sits at `rail1` until t1 when given, else both outputs sit dev0 off vcmo until then
    o1_early = rail1 if rail1 is not None else VDD / 2 + dev0
    p2 = (f"vp2 p2 vss pulse(0 {VDD} {TPD + p2_start} 0.1n 0.1n {HALF - 3e-9} {2 * HALF})"
          if p2_alive else "vp2 p2 vss 0")
    standin = "\n".join([
        f".param vdd={VDD}",
        ".subckt skodel inp inn refp refn vcmi vcmo ibias1 ibias2 clk chop pd dout vdd vss",
        f"vp1 p1 vss pulse(0 {VDD} {TPD + p1_start} 0.1n 0.1n {HALF - 3e-9} {2 * HALF})",
        p2, "vp1d p1d p1 0", "vp2d p2d p2 0",
        f"vo1p o1p vss pwl(0 {o1_early} {t1} {o1_early} {t1 + 1e-9} {VDD / 2 + 0.1})",
        f"vo1n o1n vss pwl(0 {VDD / 2 + dev0} {t1} {VDD / 2 + dev0} {t1 + 1e-9} {VDD / 2 - 0.1})"
        if rail1 is None else f"vo1n o1n vss {VDD / 2 - 0.1}",
        f"vo2p o2p vss pwl(0 {VDD / 2 + dev0} {t2} {VDD / 2 + dev0} {t2 + 1e-9} {VDD / 2 + 0.05})",
        f"vo2n o2n vss pwl(0 {VDD / 2 + dev0} {t2} {VDD / 2 + dev0} {t2 + 1e-9} {VDD / 2 - 0.05})",
        f"rsup vdd vss {r_supply}",
        "rdout dout vss 1meg",
        "rl1 inp inn 1k", "rl2 refn vss 1g", "rl3 vcmi vss 1g", "rl4 ibias1 vss 1k",
        "rl5 ibias2 vss 1k", "rl6 clk vss 1k", f"rl7 vcmo vss {r_vcmo}", "rl8 pd vss 1meg",
        f"rl10 vdd refp {r_refp}" if r_refp else "rl10 refp vss 1g",
        "rl9 chop vss 1meg",
        ".ends skodel",
    ])
    return run_deck(tmp_path, "powerdown.spice", text.replace(inc, standin), timeout=300)


def test_known_figures(tmp_path):
    log = run_bench(tmp_path)
    # 1.2 V across 2.4 Mohm; the bias sources are off in power-down
    assert figure(log, "pd_current_ua") == pytest.approx(0.5, rel=0.01)
    # p2 starts to rise 5.9 ns after p1 starts to fall, and both edges are 0.1 ns long
    assert figure(log, "wake_p1_first_ns") == pytest.approx(5.9, abs=0.05)
    # the outputs are read at the end of every half period, so wake-up lands within one of 3 us
    assert 3.0 <= figure(log, "wake_us") <= 3.0 + HALF * 1e6 + 0.01


def test_current_factor_of_two(tmp_path):
    log = run_bench(tmp_path, r_supply=1.2e6)
    assert figure(log, "pd_current_ua") == pytest.approx(1.0, rel=0.01)


def test_reference_currents_count_either_way(tmp_path):
    # 0.6 V of vcmo into 1.2 Mohm is drawn from the reference; 0.4 V from vdd into refp through
    # 0.8 Mohm is pushed into it
    log = run_bench(tmp_path, r_vcmo=1.2e6, r_refp=0.8e6)
    assert figure(log, "pd_reference_ua") == pytest.approx(1.0, rel=0.02)
    assert figure(log, "pd_current_ua") == pytest.approx(0.5 + 1.0 + 0.5, rel=0.02)


@pytest.mark.parametrize("settle1, settle2", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_later_integrator_sets_wake_up(tmp_path, settle1, settle2):
    log = run_bench(tmp_path, settle1=settle1, settle2=settle2)
    assert 4.0 <= figure(log, "wake_us") <= 4.0 + HALF * 1e6 + 0.01


def test_output_near_a_rail_is_not_awake(tmp_path):
    # o1p 0.2 V from vss until 5 us, with both common modes inside 20 mV from 2 us on
    log = run_bench(tmp_path, settle1=5e-6, settle2=2e-6, dev0=0.0, rail1=0.2)
    assert 5.0 <= figure(log, "wake_us") <= 5.0 + HALF * 1e6 + 0.01


def test_p2_first_is_negative(tmp_path):
    log = run_bench(tmp_path, p1_start=0.15e-6 + HALF, p2_start=0.15e-6)
    assert figure(log, "wake_p1_first_ns") < -100


def test_never_awake_gives_no_figure(tmp_path):
    log = run_bench(tmp_path, settle1=20e-6)
    assert "wake_us = " not in log


def test_missing_p2_gives_no_order_figure(tmp_path):
    log = run_bench(tmp_path, p2_alive=False)
    assert "wake_p1_first_ns = " not in log
