"""Tests of the OTA1 gain bench's measurement (benches/ota1_gain.spice).

OTA1 is replaced by a stand-in whose differential output vod obeys vid = G(vod) with
G(v) = (v + k1 v^2/2 + k2 v^3/3) / a0, so the small-signal gain at vod is
a0 / (1 + k1 vod + k2 vod^2). The output common mode is 0.6 V - 10 (cmc - cmref), cmref is
held at 0.5 V, and the booster file is left out. Both outputs are built from currents into
resistors, so that .op converges from its usual start. k1 and k2 are chosen so that the gain is
a0 / 5 at +0.32 V differential (0.16 V a side) and a0 / 2.5 at -0.32 V.
"""
import math
import re
from pathlib import Path

import pytest

from benchdeck import figure, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota1_gain.spice"
SWING = 0.32
HIGH_LOSS, LOW_LOSS = 5.0, 2.5
K1 = (HIGH_LOSS - LOW_LOSS) / (2 * SWING)
K2 = (HIGH_LOSS + LOW_LOSS - 2) / (2 * SWING ** 2)


def standin(a0, k1, sign=1, clip=None, balance=0.0):
    """Stand-in ota1; `sign` -1 inverts it, `clip` limits each output's swing (V a side), and
    the outputs sit at 0.6 V with cmc `balance` volts above cmref. It draws 25 uA."""
    g = f"(v(od) + {k1 / 2}*v(od)*v(od) + {K2 / 3}*v(od)*v(od)*v(od))/{a0}"
    out = "v(od)/2" if clip is None else f"{clip}*tanh(v(od)/2/{clip})"
    return "\n".join([
        ".subckt ota1 inp inn outp outn cmc cmref ibias ch chb pd pdb vdd vss",
        f"bod 0 od i=1e-3*({sign}*v(inp,inn) - {g})",
        "rod od 0 1e12",
        "vref cmref 0 0.5",
        f"bcm 0 cmo i=1e-3*(0.6-10*(v(cmc)-v(cmref)-{balance}))",
        "rcm cmo 0 1k",
        f"bp outp 0 v=v(cmo)+{out}",
        f"bn outn 0 v=v(cmo)-{out}",
        "rb ibias vss 1k",
        "isup vdd vss 25u",
        ".ends ota1",
    ])


def run_bench(tmp_path, ota_text):
    text = BENCH.read_text()
    includes = [".include ../circuits/ota1.spice", ".include ../circuits/gainboost.spice"]
    for line in includes:
        assert line in text, "the gain bench no longer includes OTA1 as expected"
    text = text.replace(includes[0], ota_text).replace(includes[1], "")
    first, rest = text.split("\n", 1)
    return run_deck(tmp_path, "ota1_gain.spice", first + "\n.param vdd=1.2\n" + rest, timeout=120)


def db(x):
    return 20 * math.log10(x)


def printed(log, name):
    return re.search(rf"^{name} = ", log, re.M) is not None


@pytest.mark.parametrize("a0", [1000, 2000])
def test_known_gains(tmp_path, a0):
    log = run_bench(tmp_path, standin(a0, K1))
    assert figure(log, "gain_center_db") == pytest.approx(db(a0), abs=0.1)
    assert figure(log, "gain_pos_db") == pytest.approx(db(a0 / HIGH_LOSS), abs=0.1)
    assert figure(log, "gain_neg_db") == pytest.approx(db(a0 / LOW_LOSS), abs=0.1)
    assert figure(log, "gain_swing_db") == pytest.approx(db(a0 / HIGH_LOSS), abs=0.1)


def test_worse_side_on_the_negative_side(tmp_path):
    # the same stand-in mirrored: the low gain now sits at -0.32 V
    log = run_bench(tmp_path, standin(1000, -K1))
    assert figure(log, "gain_pos_db") == pytest.approx(db(1000 / LOW_LOSS), abs=0.1)
    assert figure(log, "gain_neg_db") == pytest.approx(db(1000 / HIGH_LOSS), abs=0.1)
    assert figure(log, "gain_swing_db") == pytest.approx(db(1000 / HIGH_LOSS), abs=0.1)


def test_inverted_ota_gives_no_gain(tmp_path):
    log = run_bench(tmp_path, standin(1000, K1, sign=-1))
    for name in ("gain_center_db", "gain_pos_db", "gain_neg_db", "gain_swing_db"):
        assert not printed(log, name), name


def test_swing_out_of_reach_gives_no_swing_figure(tmp_path):
    # outputs clipped at 0.1 V a side: the centre is measured, the swing points are not
    log = run_bench(tmp_path, standin(1000, K1, clip=0.1))
    assert figure(log, "gain_center_db") == pytest.approx(db(1000), abs=0.1)
    for name in ("gain_pos_db", "gain_neg_db", "gain_swing_db"):
        assert not printed(log, name), name


def test_common_mode_off_gives_no_gain(tmp_path):
    # cmc no longer moves the outputs, which sit 50 mV above vcmo
    text = standin(1000, K1).replace("i=1e-3*(0.6-10*(v(cmc)-v(cmref)-0.0))", "i=0.65e-3")
    assert text != standin(1000, K1)
    log = run_bench(tmp_path, text)
    for name in ("gain_center_db", "gain_pos_db", "gain_neg_db", "gain_swing_db"):
        assert not printed(log, name), name


@pytest.mark.parametrize("balance", [2e-3, -2e-3])
def test_replica_error_and_supply(tmp_path, balance):
    # the bias input's 10 uA comes from the same supply
    log = run_bench(tmp_path, standin(1000, K1, balance=balance))
    assert figure(log, "cmref_error_mv") == pytest.approx(1e3 * balance, rel=0.01)
    assert figure(log, "supply_ua") == pytest.approx(35, rel=0.01)
