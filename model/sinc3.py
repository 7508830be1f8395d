"""Reference sinc3 decimator: a moving sum of 128 bits, three times, sampled every 128 bits."""
import numpy as np

RATIO = 128
ORDER = 3
FULL_SCALE = RATIO ** ORDER


def moving_sum(samples, length=RATIO):
    """Sum of each sample and the length - 1 before it, counting samples before the start as 0."""
    return np.convolve(samples, np.ones(length, dtype=np.int64))[:len(samples)]


def decimate(bits):
    """Words of the sinc3 over a bitstream of 0 and 1 that starts from reset.

    Word m is the triple moving sum at the last bit of frame m + ORDER - 1, so the first word
    is the first whose window lies wholly inside the stream, as in rtl/sinc3.sv. A word runs
    from 0 to FULL_SCALE = 2^21, and a ones density of 0.5 reads 2^20.
    """
    bits = np.asarray(bits, dtype=np.int64)
    if bits.ndim != 1 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("a bitstream holds only 0 and 1")

    total = bits
    for _ in range(ORDER):
        total = moving_sum(total)

    words = total[RATIO - 1::RATIO]
    return words[ORDER - 1:]
