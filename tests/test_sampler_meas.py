"""Tests of the sampler bench's stress figure (benches/sampler.spice, its .control block).

The cells are replaced by stand-ins, the input core flat as extracted. The bootstrap stand-in
holds every inner node at 0.6 V, so that with in from the bench's 0.4 to 0.8 V sine the worst
device sees the supply
(1.2 V, the gate of XMhp against vdd while p1d is low). A pulse on one node, inside every
p1d high from 3.1 us, then sets a known worst figure. The switch stand-in is 1 kohm from in to
out, and inp, inn and the Cs1 plates are loaded by 1 Mohm only, so in and out follow the
bench's source within 0.1 %.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

from benchdeck import figure, run_deck

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from thd import FIN, read_samples, thd_dbc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sampler.spice"
VDD = 1.2
NODES = ["gate", "ct", "cb", "g8", "np", "hold", "nd"]


def bootstrap(prefix, inp, out, pulses, missing=()):
    """Stand-in bootstrap, flat as in the extracted core: inner nodes at 0.6 V, or pulses to a
    given level while p1d is high."""
    lines = [f"r{prefix} {inp} {out} 1k"]
    for node in NODES:
        if node in missing:
            continue
        level = pulses.get(node)
        name = f"{prefix}_{node}"
        if level is None:
            lines.append(f"v{name} {name} vss 0.6")
        else:
            lines.append(f"v{name} {name} vss pulse(0.6 {level} 3.103u 1n 1n 20n 390.625n)")
    return lines


def run_bench(tmp_path, pulses_p=None, pulses_n=None, missing=()):
    cells = [
        f".param vdd={VDD}",
        ".subckt clockgen clk chop pd p1 p1b p1d p1db p2 p2b p2d p2db ch chb vdd vss",
        "bp1d p1d vss v=v(clk)", "bp1db p1db vss v=v(vdd)-v(clk)",
        *[f"rq{i} {n} vss 1meg" for i, n in enumerate(["p1", "p1b", "p2", "p2b", "p2d", "p2db"])],
        ".ends clockgen",
        ".subckt input_core inp inn refp refn vcmi vcmo ibias1 pd d db ch chb p1 p1b p1d p1db p2 p2b p2d "
        "p2db o1p o1n oa1p oa1n vdd vss",
        *bootstrap("xswp", "inp", "lp", pulses_p or {}, missing),
        *bootstrap("xswn", "inn", "ln", pulses_n or {}),
        "rlp lp vss 1meg", "rln ln vss 1meg", "rrp rp vss 1meg", "rrn rn vss 1meg",
        "rinp inp vss 1meg", "rinn inn vss 1meg",
        "rl1 refp refn 1k", "rl2 ibias1 vss 1k", "rl3 o1p o1n 1k", "rl4 o1p vss 1meg",
        ".ends input_core",
        ".subckt comparator o2p o2n p1 p1b pd d db dout vdd vss",
        "rl1 dout vss 1k", "rl2 d vss 1k", "rl3 db vss 1k",
        ".ends comparator",
    ]
    text = BENCH.read_text()
    marker = "xclk clk chop pd p1"
    assert marker in text, "the sampler bench no longer instances clockgen as expected"
    deck = text.replace(marker, "\n".join(cells) + "\n" + marker, 1)
    return run_deck(tmp_path, "sampler.spice", deck, timeout=600)


def test_supply_is_the_floor(tmp_path):
    log = run_bench(tmp_path)
    assert figure(log, "stress_v") == pytest.approx(VDD, abs=2e-3)


def test_drain_over_the_supply(tmp_path):
    # np at 1.35 V puts 1.35 V across XMdis (np to vss)
    log = run_bench(tmp_path, pulses_p={"np": 1.35})
    assert figure(log, "stress_v") == pytest.approx(1.35, abs=2e-3)


@pytest.mark.parametrize("p_level,n_level", [(1.35, 1.30), (1.30, 1.35)])
def test_worse_switch_in_both_orders(tmp_path, p_level, n_level):
    log = run_bench(tmp_path, pulses_p={"np": p_level}, pulses_n={"np": n_level})
    assert figure(log, "stress_v") == pytest.approx(1.35, abs=2e-3)


def test_gate_to_bulk_only_while_off(tmp_path):
    # A boosted gate of 1.7 V turns XMs on (1.1 V over its source), so its 1.7 V to the bulk is
    # not counted. The worst is then 1.7 V less the 0.4 V low of the input, across XMs and XM9.
    log = run_bench(tmp_path, pulses_n={"gate": 1.7})
    assert figure(log, "stress_v") == pytest.approx(1.3, abs=2e-3)


def test_gate_low_counts_against_the_drain(tmp_path):
    # cb pulled to -0.4 V while p1d is high: XMg sees its gate (p1d) 1.6 V over its source (cb)
    log = run_bench(tmp_path, pulses_p={"cb": -0.4})
    assert figure(log, "stress_v") == pytest.approx(1.6, abs=2e-3)


def test_missing_node_gives_no_figure(tmp_path):
    log = run_bench(tmp_path, missing=("np",))
    assert "stress_v" not in log
    assert "bootstrap node np_p is missing" in log


def test_samples_follow_the_input(tmp_path):
    # The stand-in switch passes the input to Cs1's left plates and the right plates sit at 0 V,
    # so every sample is 1 pF times the differential input at its p1d fall, less 0.1 % lost in
    # the 50 ohm source. A sample taken one clock cycle off would be 2.4 % off.
    run_bench(tmp_path)
    t, q = read_samples(tmp_path / "samples.txt")
    assert len(t) == 262
    expected = 1e-12 * 0.4 * np.sin(2 * np.pi * FIN * t)
    assert np.max(np.abs(q - expected)) < 1e-12 * 0.4 * 5e-3
    assert thd_dbc(t, q) < -100
