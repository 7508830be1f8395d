"""Tests of the clock bench's measurement (benches/clockgen.spice, its .control block).

The bench's top is replaced by a stand-in `skodel` whose internal nodes p1, p1d, p2, p2d, ch
and chb are pulse sources with known edges, so order_ns, nonoverlap_ns, chop_after_p2_ns and
chop_before_p1d_ns have exact answers.
Each phase is a pulse of 1.2 V with 0.1 ns edges in a 390.6 ns period, as in the bench.
Thresholds: the advanced phase at 10 % of the supply, the delayed phase at 90 % (order), and
the delayed phase off at 10 % against the next advanced phase on at 10 % (nonoverlap). ch and chb
toggle once a period and are read at half the supply.
"""
from pathlib import Path

import pytest

from benchdeck import figure, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "clockgen.spice"
VDD = 1.2
TR = 0.1      # edge time of every stand-in phase, ns
PER = 390.6   # clock period, ns


def phase(rise, fall):
    """Pulse source for a phase rising at `rise` and falling at `fall` (ns, edge starts)."""
    return f"pulse(0 {VDD} {rise}n {TR}n {TR}n {fall - rise - TR}n {PER}n)"


def run_bench(tmp_path, p1, p1d, p2, p2d, ch, chb, **edges):
    """Run the bench's measurement with the stand-in phases; return its printed lines."""
    text = BENCH.read_text()
    inc = ".include ../circuits/skodel.spice"
    assert inc in text, "the clock bench no longer includes the top as expected"
    standin = "\n".join([
        ".param vdd=1.2",
        ".subckt skodel inp inn refp refn vcmi vcmo ibias1 ibias2 clk chop pd dout vdd vss",
        f"vp1 p1 0 {p1}",
        f"vp1d p1d 0 {p1d}",
        f"vp2 p2 0 {p2}",
        f"vp2d p2d 0 {p2d}",
        f"vch ch 0 {ch}",
        f"vchb chb 0 {chb}",
        "rl1 inp inn 1k", "rl2 refp refn 1k", "rl3 vcmi vcmo 1k", "rl4 ibias1 vss 1k",
        "rl5 ibias2 vss 1k", "rl6 clk vss 1k", "rl7 dout vss 1k", "rl8 vdd vss 1meg",
        ".ends skodel",
    ])
    return run_deck(tmp_path, "clockgen.spice", text.replace(inc, standin), timeout=120)


# Edge crossings of a 0.1 ns edge from 0 to 1.2 V: 10 % is 0.01 ns into it, 90 % is 0.09 ns.
# Falling edges: 90 % is crossed 0.01 ns after the edge starts, 10 % 0.09 ns after.

def nominal(order1=0.5, order2=0.5, gap12=2.0, gap21=2.0, ch_after=0.5, chb_after=0.5):
    """Phases with given order (p1d 90 % fall after p1 10 % fall) and gaps (ns), and ch and chb
    crossing half the supply the given times after p2's 10 % fall. Also returns those two
    reference crossings (p2_off, p1d_start) within the first period."""
    p1_rise = 221.5   # as on the real top: p1 rises 1783.9 ns into the run
    p1_fall = 411.5
    # p1d falls so that its 90 % crossing is order1 after p1's 10 % crossing
    p1d_fall = p1_fall + 0.09 + order1 - 0.01
    p1d_rise = p1_rise + 0.5
    # p2 rises so that its 10 % crossing is gap12 after p1d's 10 % fall crossing
    p2_rise = p1d_fall + 0.09 + gap12 - 0.01
    p2_fall = p2_rise + 190.0
    p2d_rise = p2_rise + 0.5
    p2d_fall = p2_fall + 0.09 + order2 - 0.01
    # the next p1 rises gap21 after p2d is off; that sets p1's rise in the period
    p1_next = p2d_fall + 0.09 + gap21 - 0.01
    shift = p1_next - PER - p1_rise
    # ch rises and chb falls 0.05 ns into their edges, then both turn back one period later
    p2_off = p2_fall + 0.09
    ch = chop(VDD, 0, p2_off + ch_after - 0.05)
    chb = chop(0, VDD, p2_off + chb_after - 0.05)
    return dict(p1=phase(p1_rise + shift, p1_fall), p1d=phase(p1d_rise + shift, p1d_fall),
                p2=phase(p2_rise, p2_fall), p2d=phase(p2d_rise, p2d_fall), ch=ch, chb=chb,
                p2_off=p2_off, p1d_start=p1d_fall + 0.01)


def chop(high, low, start):
    """Pulse source at half the clock rate, leaving `low` for `high` at `start` (ns)."""
    return f"pulse({low} {high} {start}n {TR}n {TR}n {PER - TR}n {2 * PER}n)"


def chop_before(phases, last):
    """Expected chop_before_p1d_ns: the fall of p1d one period after the chop edges."""
    return phases["p1d_start"] + PER - (phases["p2_off"] + last)


def test_known_order_and_gap(tmp_path):
    log = run_bench(tmp_path, **nominal())
    assert figure(log, "order_ns") == pytest.approx(0.5, abs=0.02)
    assert figure(log, "nonoverlap_ns") == pytest.approx(2.0, abs=0.02)


def test_factor_of_two(tmp_path):
    log = run_bench(tmp_path, **nominal(order1=1.0, order2=1.0, gap12=4.0, gap21=4.0))
    assert figure(log, "order_ns") == pytest.approx(1.0, abs=0.02)
    assert figure(log, "nonoverlap_ns") == pytest.approx(4.0, abs=0.02)


def test_swapped_order_is_negative(tmp_path):
    log = run_bench(tmp_path, **nominal(order1=-0.4, order2=0.6))
    assert figure(log, "order_ns") == pytest.approx(-0.4, abs=0.02)


@pytest.mark.parametrize("o1,o2", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_order_either_phase(tmp_path, o1, o2):
    log = run_bench(tmp_path, **nominal(order1=o1, order2=o2))
    assert figure(log, "order_ns") == pytest.approx(0.3, abs=0.02)


@pytest.mark.parametrize("g12,g21", [(1.5, 3.0), (3.0, 1.5)])
def test_worst_gap_either_phase(tmp_path, g12, g21):
    log = run_bench(tmp_path, **nominal(gap12=g12, gap21=g21))
    assert figure(log, "nonoverlap_ns") == pytest.approx(1.5, abs=0.02)


def test_missing_edge_gives_no_figure(tmp_path):
    phases = nominal()
    phases["p2d"] = "0"   # p2d stuck low: its edges are never found
    log = run_bench(tmp_path, **phases)
    assert "order_ns" not in log
    assert "nonoverlap_ns" not in log
    assert "an edge was not found" in log


def test_known_chop_timing(tmp_path):
    phases = nominal(ch_after=0.5, chb_after=0.5)
    log = run_bench(tmp_path, **phases)
    assert figure(log, "chop_after_p2_ns") == pytest.approx(0.5, abs=0.02)
    assert figure(log, "chop_before_p1d_ns") == pytest.approx(chop_before(phases, 0.5), abs=0.02)
    assert figure(log, "chop_before_p1d_ns") == pytest.approx(197.94, abs=0.02)


def test_chop_factor_of_two(tmp_path):
    phases = nominal(ch_after=1.0, chb_after=1.0)
    log = run_bench(tmp_path, **phases)
    assert figure(log, "chop_after_p2_ns") == pytest.approx(1.0, abs=0.02)


def test_chop_late_in_p1(tmp_path):
    """Edges 60 ns after p2: the margin to p1d falls by the same 60 ns, under the 150 ns row."""
    phases = nominal(ch_after=60.0, chb_after=60.0)
    log = run_bench(tmp_path, **phases)
    assert figure(log, "chop_after_p2_ns") == pytest.approx(60.0, abs=0.02)
    assert figure(log, "chop_before_p1d_ns") == pytest.approx(138.44, abs=0.02)


@pytest.mark.parametrize("ch_after,chb_after", [(0.3, 0.7), (0.7, 0.3)])
def test_chop_earlier_and_later_edge(tmp_path, ch_after, chb_after):
    phases = nominal(ch_after=ch_after, chb_after=chb_after)
    log = run_bench(tmp_path, **phases)
    assert figure(log, "chop_after_p2_ns") == pytest.approx(0.3, abs=0.02)
    assert figure(log, "chop_before_p1d_ns") == pytest.approx(chop_before(phases, 0.7), abs=0.02)


def test_chop_before_p2_is_negative(tmp_path):
    log = run_bench(tmp_path, **nominal(ch_after=-0.4, chb_after=0.5))
    assert figure(log, "chop_after_p2_ns") == pytest.approx(-0.4, abs=0.02)


def test_missing_chop_edge_gives_no_figure(tmp_path):
    phases = nominal()
    phases["ch"] = "0"   # ch stuck low: no crossing of half the supply
    log = run_bench(tmp_path, **phases)
    assert "chop_after_p2_ns" not in log
    assert "chop_before_p1d_ns" not in log
    assert "a chop edge was not found" in log
    assert figure(log, "order_ns") == pytest.approx(0.5, abs=0.02)
