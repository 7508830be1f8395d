"""Tests of the reference sinc3 (model/sinc3.py) and of the stored decimator cases."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.sinc3 import FULL_SCALE, RATIO, decimate  # noqa: E402

CASES = ROOT / "tests" / "cases" / "decimator"


def test_full_scale_is_two_to_the_21():
    assert FULL_SCALE == 2 ** 21


@pytest.mark.parametrize("pattern, word", [([1], 2 ** 21), ([0], 0), ([1, 0], 2 ** 20),
                                           ([1, 0, 0, 0], 2 ** 19)])
def test_periodic_streams(pattern, word):
    bits = pattern * (5 * RATIO // len(pattern))
    assert list(decimate(bits)) == [word] * 3


def test_first_word_needs_three_frames():
    assert len(decimate(np.ones(3 * RATIO - 1, dtype=int))) == 0
    assert len(decimate(np.ones(3 * RATIO, dtype=int))) == 1


def test_single_one_gives_the_filter_shape():
    # bit 2 is the oldest in the first word's window and weighs 1 there, bit 1 lies outside it
    bits = np.zeros(3 * RATIO, dtype=int)
    bits[2] = 1
    assert list(decimate(bits)) == [1]
    bits[:] = 0
    bits[1] = 1
    assert list(decimate(bits)) == [0]


def test_rejects_other_values():
    with pytest.raises(ValueError):
        decimate([1, -1] * 3 * RATIO)


def test_stored_cases_are_those_the_generator_writes(tmp_path):
    spec = importlib.util.spec_from_file_location("decimator_cases", CASES / "generate.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)
    stored = {path.name for path in CASES.iterdir() if path.suffix in (".bits", ".words")}
    assert {path.name for path in tmp_path.iterdir()} == stored
    for path in tmp_path.iterdir():
        assert path.read_text() == (CASES / path.name).read_text(), path.name
