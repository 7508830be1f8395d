"""Reference sinc3 decimator: a moving sum of R bits, three times, sampled every R bits."""
import numpy as np

ORDER = 3
WIDTH = 25

# osr[1:0] codes; 11 reads as 128
RATIOS = {0b00: 128, 0b01: 64, 0b10: 256, 0b11: 128}
SETTINGS = (64, 128, 256)
RATIO = RATIOS[0b00]
FULL_SCALE = RATIO ** ORDER

# Falling edges of clk from an event to the first bit that the filter counts: the reset release
# passes two flops, osr two flops and the code register, and pd two flops and the wake-up hold.
RESET_START = 3
OSR_START = 4
WAKE_CYCLES = 64
PD_START = 2 + WAKE_CYCLES + 1

# edges from a word's last bit to its strobe
STROBE_DELAY = 2


def full_scale(ratio):
    return ratio ** ORDER


def check_ratio(ratio):
    if ratio not in SETTINGS:
        raise ValueError(f"no setting decimates by {ratio!r}")


def moving_sum(samples, length=RATIO):
    """Sum of each sample and the length - 1 before it, counting samples before the start as 0."""
    total = np.cumsum(np.concatenate([np.zeros(length, dtype=samples.dtype), samples]))
    return total[length:] - total[:-length]


def decimate(bits, ratio=RATIO):
    """Words of the sinc3 over a bitstream of 0 and 1 that starts from a restart.

    Word m is the triple moving sum at the last bit of frame m + ORDER - 1, so the first word
    is the first whose window lies wholly inside the stream, as in rtl/sinc3.sv. A word runs
    from 0 to ratio^3, and a ones density of 0.5 reads half of that.
    """
    check_ratio(ratio)
    bits = np.asarray(bits, dtype=np.int64)
    if bits.ndim != 1 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("a bitstream holds only 0 and 1")

    total = bits
    for _ in range(ORDER):
        total = moving_sum(total, ratio)

    words = total[ratio - 1::ratio]
    return words[ORDER - 1:]


def held_edges(pd, codes, initial_pd=0, initial_code=0):
    """Per falling edge k, whether the filter is held in restart there; bit k and the mode pins
    of cycle k are driven before edge k, and before the first bit the pins hold their initial
    values. pd is seen two edges late and holds the filter for WAKE_CYCLES more after it is
    seen low; a new code is seen two edges late and restarts the filter once."""
    pd = np.asarray(pd, dtype=bool)
    codes = np.asarray(codes)
    if pd.shape != codes.shape or pd.ndim != 1:
        raise ValueError("pd and osr need one value a bit")
    if not np.all(np.isin(codes, list(RATIOS))) or initial_code not in RATIOS:
        raise ValueError("an osr code is 0 to 3")

    def late(values, initial, delay):
        return np.concatenate([np.full(delay, initial), values[:len(values) - delay]])

    seen = late(pd, bool(initial_pd), PD_START - 1 - WAKE_CYCLES)
    waking = np.zeros(len(pd), dtype=bool)
    for shift in range(1, WAKE_CYCLES + 1):
        waking |= late(seen, bool(initial_pd), shift)
    changed = late(codes, initial_code, OSR_START - 2) != late(codes, initial_code, OSR_START - 1)
    return seen | waking | changed


def stream_words(bits, pd=None, codes=None, initial_pd=0, initial_code=0):
    """Flagged words of a stream with its mode pins, in order, as (edge of the strobe, word).

    Each run of edges between restarts is decimated at its own ratio. A word is dropped when
    the filter is held at either edge between its last bit and its strobe. The pins keep
    their last values past the end of the stream, and so does a word that is due there."""
    bits = np.asarray(bits, dtype=np.int64)
    count = len(bits)
    pd = np.zeros(count, dtype=bool) if pd is None else np.asarray(pd, dtype=bool)
    codes = np.full(count, initial_code) if codes is None else np.asarray(codes)
    if pd.shape != bits.shape or codes.shape != bits.shape:
        raise ValueError("pd and osr need one value a bit")
    tail = STROBE_DELAY
    held = held_edges(np.concatenate([pd, np.full(tail, pd[-1] if count else initial_pd)]),
                      np.concatenate([codes, np.full(tail, codes[-1] if count else initial_code)]),
                      initial_pd, initial_code)

    found = []
    start = 0
    while start < count:
        if held[start]:
            start += 1
            continue
        end = start
        while end < count and not held[end]:
            end += 1
        in_use = codes[start - OSR_START + 1] if start >= OSR_START - 1 else initial_code
        ratio = RATIOS[int(in_use)]
        for index, word in enumerate(decimate(bits[start:end], ratio)):
            last = start + (index + ORDER) * ratio - 1
            strobe = last + STROBE_DELAY
            if not held[last + 1:strobe + 1].any():
                found.append((strobe, int(word)))
        start = end
    return found


def record_words(x, ratio):
    """Sinc3 of a whole record at unit DC gain, taken as one period of a periodic signal, so
    that a tone coherent in the record stays coherent in its len(x) / ratio words."""
    check_ratio(ratio)
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) % ratio or len(x) < ORDER * ratio:
        raise ValueError(f"a record of {x.shape} samples is not three or more frames of {ratio}")
    if not np.all(np.isfinite(x)):
        raise ValueError("a record holds a value that is not finite")

    total = x
    for _ in range(ORDER):
        wrapped = np.concatenate([[0.0], total[len(total) - ratio + 1:], total])
        summed = np.cumsum(wrapped)
        total = summed[ratio:] - summed[:-ratio]
    return total[ratio - 1::ratio] / ratio ** ORDER
