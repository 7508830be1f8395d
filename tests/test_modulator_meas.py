"""Tests of the modulator bench's measurements (benches/modulator.spice, its .control block).

The bench's top is replaced by a stand-in `skodel` whose outputs have known answers:
- dout is a pulse train aligned to the clock cycles, high for `ones` cycles out of `period`;
- each integrator output pair is a common mode c(t) with a differential square wave of
  amplitude A on top (o_p = c + s, o_n = c - s), so its headroom is min(c - A, vdd - c - A);
  o1p may carry a ramp r(t) as well, which the charge balance of the density reads;
- c(t) sits `dev0` away from vcmo until `t_settle`, then at vcmo + `cm_off`;
- a resistor from vdd to vss sets the supply current, on top of the two bias currents.
"""
from pathlib import Path

import pytest

from benchdeck import figure, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "modulator.spice"
VDD = 1.2
TCLK = 390.625e-9
TDELAY = 1.5e-6   # the bench's clock start


def pair(name, amp, cm_off, dev0, t_settle, ramp=0.0):
    """Sources for one integrator's output pair o{name}p, o{name}n; o{name}p rises by `ramp`
    volts a second on top."""
    c = f"c{name}"
    return [
        f"vc{name} {c} 0 pwl(0 {VDD / 2 + dev0} {t_settle} {VDD / 2 + dev0} "
        f"{t_settle + 1e-9} {VDD / 2 + cm_off})",
        f"vr{name} r{name} {c} pwl(0 0 100u {ramp * 100e-6})",
        # square wave of +-amp, four clock cycles a period, from the clock start
        f"vs{name}p o{name}p r{name} pulse({-amp} {amp} {TDELAY} 1n 1n {2 * TCLK - 1e-9} "
        f"{4 * TCLK})",
        f"vs{name}n {c} o{name}n pulse({-amp} {amp} {TDELAY} 1n 1n {2 * TCLK - 1e-9} {4 * TCLK})",
    ]


def run_bench(tmp_path, input_fs=0.5, ones=3, period=4, a1=0.3, a2=0.2, cm_off=0.0,
              dev0=0.1, t_settle=5e-6, r_supply=2400.0, ramp=0.0):
    text = BENCH.read_text()
    inc = ".include ../circuits/skodel.spice"
    assert inc in text, "the modulator bench no longer includes the top as expected"
    # dout high for `ones` whole cycles of every `period`, edges at the cycle starts
    dout = (f"vdout dout 0 pulse(0 {VDD} {TDELAY} 0.1n 0.1n {ones * TCLK - 0.1e-9} "
            f"{period * TCLK})")
    standin = "\n".join([
        f".param vdd={VDD}",
        f".param input_fs={input_fs}",
        ".subckt skodel inp inn refp refn vcmi vcmo ibias1 ibias2 clk chop pd dout vdd vss",
        dout,
        *pair("1", a1, cm_off, dev0, t_settle, ramp),
        *pair("2", a2, cm_off, dev0, t_settle),
        f"rsup vdd vss {r_supply}",
        "rl1 inp inn 1k", "rl2 refp refn 1k", "rl3 vcmi vss 1meg", "rl4 ibias1 vss 1k",
        "rl5 ibias2 vss 1k", "rl6 clk vss 1k", "rl7 vcmo vss 1g",
        ".ends skodel",
    ])
    return run_deck(tmp_path, "modulator.spice", text.replace(inc, standin), timeout=300)


def test_known_figures(tmp_path):
    log = run_bench(tmp_path)
    assert figure(log, "ones_density") == pytest.approx(0.75, abs=1e-9)
    assert figure(log, "ones_density_fine") == pytest.approx(0.75, abs=1e-6)
    assert figure(log, "density_error") == pytest.approx(0.0, abs=1e-6)
    assert figure(log, "int1_headroom_v") == pytest.approx(0.3, abs=2e-3)
    assert figure(log, "int2_headroom_v") == pytest.approx(0.4, abs=2e-3)
    # the common mode is read every half period, so start-up lands within one of t_settle
    assert 5.0 <= figure(log, "startup_us") <= 5.0 + 0.2
    # 1.2 V across 2.4 kohm, and the 10 uA and 5 uA bias currents from the same supply
    assert figure(log, "power_mw") == pytest.approx(0.6 + 1.2 * 15e-3, rel=0.01)


def test_density_held_by_the_charge_balance(tmp_path):
    # o1 rises by ramp T a cycle, which the balance reads as ramp T / (2 a1 Vref) more ones
    ramp = 2048.0
    log = run_bench(tmp_path, ramp=ramp)
    assert figure(log, "ones_density") == pytest.approx(0.75, abs=1e-9)
    assert figure(log, "ones_density_fine") == pytest.approx(
        0.75 + ramp * TCLK / (2 * 0.25 * 0.4), abs=2e-5)


def test_density_error_sign(tmp_path):
    # 0.75 ones density against -0.5 FS, whose ideal density is 0.25
    log = run_bench(tmp_path, input_fs=-0.5)
    assert figure(log, "density_error") == pytest.approx(0.5, abs=1e-6)


def test_density_off_by_one_in_eight(tmp_path):
    log = run_bench(tmp_path, ones=5, period=8)
    assert figure(log, "ones_density") == pytest.approx(0.625, abs=1e-9)
    assert figure(log, "density_error") == pytest.approx(0.125, abs=1e-6)


@pytest.mark.parametrize("cm_off", [0.015, -0.015])
def test_headroom_worst_rail(tmp_path, cm_off):
    # a common mode 15 mV above or below vcmo takes 15 mV off the headroom at one rail
    log = run_bench(tmp_path, cm_off=cm_off)
    assert figure(log, "int1_headroom_v") == pytest.approx(0.285, abs=2e-3)
    assert figure(log, "int2_headroom_v") == pytest.approx(0.385, abs=2e-3)


@pytest.mark.parametrize("a1,a2", [(0.2, 0.35), (0.35, 0.2)])
def test_headroom_per_integrator(tmp_path, a1, a2):
    log = run_bench(tmp_path, a1=a1, a2=a2)
    assert figure(log, "int1_headroom_v") == pytest.approx(0.6 - a1, abs=2e-3)
    assert figure(log, "int2_headroom_v") == pytest.approx(0.6 - a2, abs=2e-3)


def test_startup_factor_of_two(tmp_path):
    log = run_bench(tmp_path, t_settle=10e-6)
    assert 10.0 <= figure(log, "startup_us") <= 10.0 + 0.2


def test_power_factor_of_two(tmp_path):
    log = run_bench(tmp_path, r_supply=1200.0)
    assert figure(log, "power_mw") == pytest.approx(1.2 + 1.2 * 15e-3, rel=0.01)


def test_no_startup_when_never_settled(tmp_path):
    # the common mode stays 100 mV off to the end of the run: no start-up figure
    log = run_bench(tmp_path, t_settle=1.0)
    assert "startup_us" not in log
