"""Tests of the decimator settings' figures: the filter's response (model/modes.py) and the
model bench's SNDR of each setting on the bitstream and on the words."""
import math
from types import SimpleNamespace

import numpy as np
import pytest

from model import bench, modes, spectrum
from model.blocks import VREF

FS = modes.FS
N = bench.LENGTH
TONE = spectrum.tone_bin(bench.TONE, N)


def kernel_gain(frequency, ratio):
    """Gain of the three boxes convolved, summed from the taps."""
    taps = np.convolve(np.convolve(np.ones(ratio), np.ones(ratio)), np.ones(ratio)) / ratio ** 3
    return abs(np.sum(taps * np.exp(-2j * np.pi * frequency / FS * np.arange(len(taps)))))


# filter figures

@pytest.mark.parametrize("ratio", [64, 128, 256])
@pytest.mark.parametrize("share", [0.05, 0.25, 0.5, 0.9])
def test_gain_is_that_of_the_taps(ratio, share):
    frequency = share * FS / ratio
    assert modes.gain(frequency, ratio) == pytest.approx(kernel_gain(frequency, ratio), rel=1e-9)


@pytest.mark.parametrize("ratio", [64, 128, 256])
def test_corner_is_a_quarter_of_the_rate(ratio):
    corner = modes.corner(ratio)
    assert modes.gain(corner, ratio) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert corner / (FS / ratio) == pytest.approx(0.2617, abs=0.0005)


def test_loss_is_positive_and_grows_to_half_the_rate():
    assert modes.loss_db(0.0, 64) == pytest.approx(0.0, abs=1e-12)
    assert modes.loss_db(10e3, 64) == pytest.approx(-20 * math.log10(kernel_gain(10e3, 64)))
    assert 2.5 < modes.loss_db(10e3, 64) < 3.0
    assert modes.loss_db(10e3, 128) == pytest.approx(11.77, abs=0.01)
    assert math.isinf(modes.loss_db(10e3, 256))


@pytest.mark.parametrize("ratio", [64, 128, 256])
def test_alias_rejection_is_taken_at_the_band_edge_nearer_the_pass_band(ratio):
    low, high = modes.alias_band(ratio)
    rate = FS / ratio
    assert (low + high) / 2 == pytest.approx(rate)
    assert high - low == pytest.approx(2 * modes.corner(ratio))
    nearer = -20 * math.log10(kernel_gain(low, ratio))
    assert modes.alias_rejection_db(ratio) == pytest.approx(nearer, abs=1e-6)
    assert 29 < nearer < 31


def test_latency_in_falling_edges():
    assert modes.latency_cycles(64) == {"reset": 196, "pd": 260, "osr": 197}
    assert modes.latency_cycles(256) == {"reset": 772, "pd": 836, "osr": 773}


def test_rows_cover_the_settings_once():
    rows = modes.rows()
    assert [row["ratio"] for row in rows] == [64, 128, 256]
    assert [row["code"] for row in rows] == ["01", "00, 11", "10"]
    assert [row["rate_ksps"] for row in rows] == [40, 20, 10]


def test_other_ratio_fails():
    with pytest.raises(ValueError):
        modes.gain(1e3, 100)


# SNDR of each setting

# bins of three tones that the settings see differently: in every band, in the 20 kHz band
# only, and above every band, where the words fold it to bins 150 (64), 150 (128) and 106 (256)
LOW, MIDDLE, HIGH = 100, 300, 874


def record(signal=0.5, low=1e-3, middle=3e-3, high=0.1):
    n = np.arange(N)
    x = sum(amplitude * np.sin(2 * np.pi * k * n / N + k)
            for k, amplitude in ((TONE, signal), (LOW, low), (MIDDLE, middle), (HIGH, high)))
    return SimpleNamespace(bits=x / VREF)


def frequency(k):
    return k * FS / N


def expected(ratio, signal=0.5, low=1e-3, middle=3e-3, high=0.1, words=False):
    """SNDR from the tones' amplitudes, each through the sinc3 on the words."""
    def through(k, amplitude):
        return amplitude * (modes.gain(frequency(k), ratio) if words else 1.0)

    spurs = [through(LOW, low)]
    if ratio == 64 or words:
        spurs.append(through(MIDDLE, middle))
    if words:
        spurs.append(through(HIGH, high))
    return 20 * math.log10(through(TONE, signal) / math.sqrt(sum(s ** 2 for s in spurs)))


def test_settings_read_their_own_band_and_their_words():
    found = bench.mode_figures({-3: [(record(), None)]}, below=0.0)
    assert list(found) == [64, 128, 256]
    for ratio, (on_bits, on_words) in found.items():
        assert on_bits == pytest.approx(expected(ratio), abs=1e-6), ratio
        assert on_words == pytest.approx(expected(ratio, words=True), abs=1e-6), ratio
    # the 20 kHz band holds the middle tone, the narrower ones do not
    assert found[128][0] - found[64][0] > 9


def test_noise_below_the_band_is_added():
    below = 2.5e-7
    found = bench.mode_figures({-3: [(record(), None)]}, below=below)
    noise = (1e-3) ** 2 / 2
    assert found[256][0] == pytest.approx(10 * math.log10(0.125 / (noise + below)), abs=1e-6)


def test_peak_is_the_best_level_in_either_order():
    good, poor = [(record(low=1e-3), None)], [(record(low=4e-3), None)]
    first = bench.mode_figures({-5: poor, -3: good}, below=0.0)
    second = bench.mode_figures({-3: good, -5: poor}, below=0.0)
    assert first == second
    assert first[256][0] == pytest.approx(expected(256, low=1e-3), abs=1e-6)


def test_level_is_the_mean_over_its_seeds():
    runs = [(record(low=1e-3), None), (record(low=2e-3), None)]
    found = bench.mode_figures({-3: runs}, below=0.0)
    mean = (expected(256, low=1e-3) + expected(256, low=2e-3)) / 2
    assert found[256][0] == pytest.approx(mean, abs=1e-6)


@pytest.mark.parametrize("bits", [np.zeros(N - 64), np.full(N, np.nan), None])
def test_garbled_records_fail(bits):
    records = {} if bits is None else {-3: [(SimpleNamespace(bits=bits), None)]}
    with pytest.raises(ValueError):
        bench.mode_figures(records, below=0.0)


# the datasheet's table from a run's figures

LOG = """\
peak_level_dbfs = -2
sndr_bits_osr64_db = 70.54
sndr_words_osr64_db = 74.56
sndr_bits_osr128_db = 80.43
sndr_words_osr128_db = 83.40
sndr_bits_osr256_db = 85.13
sndr_words_osr256_db = 87.23
peak_sndr_db = 80.43
"""


def test_run_figures_are_read_words_first():
    assert modes.model_figures(LOG) == {64: (74.56, 70.54), 128: (83.40, 80.43),
                                        256: (87.23, 85.13)}


@pytest.mark.parametrize("text", [LOG.replace("sndr_words_osr256_db = 87.23\n", ""),
                                  LOG.replace("83.40", "83.4.0"),
                                  LOG + "sndr_bits_osr64_db = 71.00\n", ""])
def test_garbled_run_figures_fail(text):
    with pytest.raises(ValueError):
        modes.model_figures(text)


def test_table_names_a_missing_run_and_fills_a_given_one():
    assert modes.table().count("not run") == 3
    filled = modes.table(modes.model_figures(LOG))
    assert "| 83.40 dB (80.43 dB) |" in filled
    assert "| 10.48 kHz | 2.74 dB |" in filled


def test_script_fails_on_a_missing_log(tmp_path, capsys):
    assert modes.main([str(tmp_path / "missing.log")]) == 1
    assert capsys.readouterr().out == ""
