"""Tests of the reference sinc3 (model/sinc3.py) and of the stored decimator cases."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import modes  # noqa: E402
from model.sinc3 import (FULL_SCALE, RATIO, RATIOS, WIDTH, decimate, full_scale,  # noqa: E402
                         held_edges, record_words, stream_words)

CASES = ROOT / "tests" / "cases" / "decimator"


def load_generator():
    spec = importlib.util.spec_from_file_location("decimator_cases", CASES / "generate.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


# words of one setting

def test_full_scale_of_each_setting_fits_the_word():
    assert FULL_SCALE == 2 ** 21 and RATIO == 128
    assert [full_scale(r) for r in (64, 128, 256)] == [2 ** 18, 2 ** 21, 2 ** 24]
    assert 2 ** 24 < 2 ** WIDTH <= 2 ** 25


def test_codes():
    assert RATIOS == {0b00: 128, 0b01: 64, 0b10: 256, 0b11: 128}


@pytest.mark.parametrize("ratio", [64, 128, 256])
@pytest.mark.parametrize("pattern, share", [([1], 1), ([0], 0), ([1, 0], 1 / 2),
                                            ([1, 0, 0, 0], 1 / 4)])
def test_periodic_streams(ratio, pattern, share):
    bits = pattern * (5 * ratio // len(pattern))
    assert list(decimate(bits, ratio)) == [int(share * ratio ** 3)] * 3


@pytest.mark.parametrize("ratio", [64, 128, 256])
def test_first_word_needs_three_frames(ratio):
    assert len(decimate(np.ones(3 * ratio - 1, dtype=int), ratio)) == 0
    assert len(decimate(np.ones(3 * ratio, dtype=int), ratio)) == 1


@pytest.mark.parametrize("ratio", [64, 128, 256])
def test_single_one_gives_the_filter_shape(ratio):
    # bit 2 is the oldest in the first word's window and weighs 1 there, bit 1 lies outside it
    bits = np.zeros(3 * ratio, dtype=int)
    bits[2] = 1
    assert list(decimate(bits, ratio)) == [1]
    bits[:] = 0
    bits[1] = 1
    assert list(decimate(bits, ratio)) == [0]


def test_rejects_other_values():
    with pytest.raises(ValueError):
        decimate([1, -1] * 3 * RATIO)


def test_rejects_other_ratios():
    with pytest.raises(ValueError, match="decimates"):
        decimate([1] * 600, 100)


# restarts

QUARTER = 2 ** 19


def quarter_bits(count):
    return np.tile([1, 0, 0, 0], count // 4 + 1)[:count]


def test_a_stream_without_pins_is_decimated_from_its_start():
    bits = quarter_bits(6 * 128)
    assert stream_words(bits) == [(3 * 128 + 1, QUARTER), (4 * 128 + 1, QUARTER),
                                  (5 * 128 + 1, QUARTER), (6 * 128 + 1, QUARTER)]


def test_pd_holds_for_its_synchroniser_and_the_wake_up():
    pd = np.zeros(1200, dtype=bool)
    pd[100:110] = True
    held = held_edges(pd, np.zeros(1200, dtype=int))
    # seen from edge 102, last seen high at edge 111, then 64 cycles of wake-up
    assert list(np.flatnonzero(held)) == list(range(102, 112 + 64))


def test_first_word_after_pd_comes_three_frames_after_the_hold():
    bits = quarter_bits(176 + 640)
    pd = np.zeros(len(bits), dtype=bool)
    pd[100:110] = True
    words = stream_words(bits, pd)
    # bit 176 is the first counted again, its third frame ends at bit 176 + 384 - 1
    assert words == [(176 + 384 + 1, QUARTER), (176 + 512 + 1, QUARTER),
                     (176 + 640 + 1, QUARTER)]


@pytest.mark.parametrize("rise, kept", [(381, False), (382, False), (383, False), (384, True)])
def test_word_is_dropped_when_pd_rises_before_its_strobe(rise, kept):
    # the first word's last bit is 383 and its strobe comes at edge 385
    bits = quarter_bits(4 * 128)
    pd = np.zeros(len(bits), dtype=bool)
    pd[rise:] = True
    assert stream_words(bits, pd) == ([(385, QUARTER)] if kept else [])


def test_osr_change_restarts_at_the_new_ratio():
    bits = quarter_bits(2000)
    codes = np.zeros(2000, dtype=int)
    codes[500:] = 0b01
    words = stream_words(bits, codes=codes)
    # edge 502 is held, bit 503 is the first counted at 64
    assert words == [(385, QUARTER)] + [(503 + 64 * m - 1 + 2, 2 ** 16) for m in range(3, 24)]


def test_code_11_decimates_by_128_and_its_change_restarts():
    bits = quarter_bits(900)
    codes = np.full(900, 0b11)
    assert stream_words(bits, codes=codes, initial_code=0b11) == stream_words(bits)
    codes[:100] = 0b00
    assert stream_words(bits, codes=codes)[0] == (103 + 384 - 1 + 2, QUARTER)


def test_pd_through_reset_holds_from_the_first_edge():
    bits = quarter_bits(600)
    pd = np.zeros(600, dtype=bool)
    assert stream_words(bits, pd, initial_pd=1) == [(66 + 384 + 1, QUARTER),
                                                    (66 + 512 + 1, QUARTER)]


@pytest.mark.parametrize("pd, codes", [(np.zeros(10), np.zeros(9)), (np.zeros(10), np.full(10, 4))])
def test_garbled_pins_fail(pd, codes):
    with pytest.raises(ValueError):
        stream_words(np.zeros(10, dtype=int), pd, codes)


# the whole record's words

@pytest.mark.parametrize("ratio", [64, 128, 256])
def test_record_words_of_a_coherent_tone(ratio):
    length, k = 2 ** 16, 27
    n = np.arange(length)
    x = 0.5 * np.sin(2 * np.pi * k * n / length + 0.3)
    words = record_words(x, ratio)
    assert len(words) == length // ratio
    # each word is the filtered tone at the last bit of its frame
    frequency = k * modes.FS / length
    last = np.arange(length // ratio) * ratio + ratio - 1
    delay = (3 * (ratio - 1)) / 2
    phase = 2 * np.pi * k * (last - delay) / length + 0.3
    expected = 0.5 * modes.gain(frequency, ratio) * np.sin(phase)
    assert np.max(np.abs(words - expected)) < 1e-9


def test_record_words_have_unit_dc_gain():
    assert np.allclose(record_words(np.full(1024, 0.7), 64), 0.7)


@pytest.mark.parametrize("x", [np.zeros(1000), np.zeros(128), np.array([0.0, np.nan] * 512)])
def test_record_words_reject_a_garbled_record(x):
    with pytest.raises(ValueError):
        record_words(x, 64)


# the stored cases

def test_stored_cases_are_those_the_generator_writes(tmp_path):
    load_generator().main(tmp_path)
    stored = {path.name for path in CASES.iterdir() if path.suffix in (".bits", ".words")}
    assert {path.name for path in tmp_path.iterdir()} == stored
    for path in tmp_path.iterdir():
        assert path.read_text() == (CASES / path.name).read_text(), path.name


def tone_amplitude(words, ratio, frequency):
    """Amplitude of a tone in words of 0 to ratio^3, in units of full scale, by least squares;
    a tone above half the output rate is read where it folds."""
    x = 2 * np.asarray(words, dtype=float) / ratio ** 3 - 1
    rate = modes.FS / ratio
    folded = abs(frequency - rate * round(frequency / rate))
    t = np.arange(len(x)) / rate
    basis = np.column_stack([np.sin(2 * np.pi * folded * t), np.cos(2 * np.pi * folded * t),
                             np.ones(len(x))])
    fit = np.linalg.lstsq(basis, x, rcond=None)[0]
    return float(np.hypot(fit[0], fit[1]))


@pytest.mark.parametrize("ratio", [64, 128, 256])
@pytest.mark.parametrize("kind", ["3db", "alias"])
def test_stored_tones_show_the_settings_response(ratio, kind):
    generator = load_generator()
    frequency = generator.TONES[ratio][kind == "alias"]
    lines = (CASES / f"tone_osr{ratio}_{kind}.words").read_text().splitlines()
    words = [int(line) for line in lines if not line.startswith("#")]
    amplitude = tone_amplitude(words, ratio, frequency)
    loss = 20 * np.log10(0.5 / amplitude)
    assert loss == pytest.approx(float(modes.loss_db(frequency, ratio)), abs=0.05)
    if kind == "3db":
        assert loss == pytest.approx(3.0, abs=0.05)
    else:
        assert loss >= modes.alias_rejection_db(ratio) - 0.2
