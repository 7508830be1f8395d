"""Sampler THD: least-squares fit of DC and harmonics 1 to 5 at the known input frequency.

Post script of the sampler bench. Reads $SIGNOFF_DIR/samples.txt (or the file named as the
first argument), which the deck writes with `print ts qs >> samples.txt` once a clock cycle:
pairs of lines `ts = TIME` (s, the p1d fall) and `qs = CHARGE` (C, differential on Cs1);
lines starting with # are comments. The record is not coherent (2.56 MHz / 9.8 kHz is not
an integer), so the harmonics are fitted at the known frequency, not read from an FFT.
Prints `thd_dbc = VALUE`. Exits non-zero with a message on a missing, empty, garbled or
too short file.
"""
import os
import sys

import numpy as np

FIN = 9.8e3        # input frequency of the sampler bench, Hz
HARMONICS = 5      # fundamental and harmonics 2 to 5
MIN_SAMPLES = 64   # a 9.8 kHz period holds 261 samples at 2.56 MHz
MIN_PERIODS = 0.95  # the bench records one input period after its power-up


class DataError(Exception):
    """The samples file is missing, empty, garbled or too short."""


def read_samples(path):
    """Return arrays (t, q) from a samples file; raise DataError on any fault."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise DataError(f"cannot read samples file {path}: {e.strerror}")
    t, q = [], []
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split("=")
        name = parts[0].strip()
        if len(parts) != 2 or name not in ("ts", "qs"):
            raise DataError(f"{path}:{n}: expected 'ts = TIME' or 'qs = CHARGE', got {s!r}")
        try:
            value = float(parts[1])
        except ValueError:
            raise DataError(f"{path}:{n}: not a number: {parts[1].strip()!r}")
        if not np.isfinite(value):
            raise DataError(f"{path}:{n}: not a finite number: {parts[1].strip()!r}")
        want = "ts" if len(t) == len(q) else "qs"
        if name != want:
            raise DataError(f"{path}:{n}: expected {want}, got {name} (ts and qs must alternate)")
        (t if name == "ts" else q).append(value)
    if not t:
        raise DataError(f"{path}: no samples")
    if len(t) != len(q):
        raise DataError(f"{path}: last time has no charge (file cut short)")
    t, q = np.array(t), np.array(q)
    if np.any(np.diff(t) <= 0):
        raise DataError(f"{path}: sample times do not increase")
    if len(t) < MIN_SAMPLES:
        raise DataError(f"{path}: {len(t)} samples, at least {MIN_SAMPLES} needed")
    if (t[-1] - t[0]) * FIN < MIN_PERIODS:
        raise DataError(f"{path}: record spans {(t[-1] - t[0]) * FIN:.3f} input periods, "
                        f"at least {MIN_PERIODS} needed")
    return t, q


def harmonics(t, q, fin=FIN, nharm=HARMONICS):
    """Amplitudes of harmonics 1..nharm (index 0 is harmonic 1) by least squares with DC."""
    w = 2 * np.pi * fin * (t - t[0])
    cols = [np.ones_like(w)]
    for k in range(1, nharm + 1):
        cols += [np.cos(k * w), np.sin(k * w)]
    coef = np.linalg.lstsq(np.column_stack(cols), q, rcond=None)[0]
    return np.hypot(coef[1::2], coef[2::2])


def thd_dbc(t, q, fin=FIN, nharm=HARMONICS):
    """THD in dBc: harmonics 2..nharm against the fundamental."""
    a = harmonics(t, q, fin, nharm)
    if not a[0] > 0:
        raise DataError("no fundamental in the record")
    return 20 * np.log10(np.sqrt(np.sum(a[1:] ** 2)) / a[0])


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "samples.txt")
    else:
        print("thd.py: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        t, q = read_samples(path)
        a = harmonics(t, q)
        thd = thd_dbc(t, q)
    except DataError as e:
        print(f"thd.py: {e}", file=sys.stderr)
        return 1
    levels = "  ".join(f"h{k + 1} {20 * np.log10(a[k] / a[0]):.1f}" for k in range(1, len(a)))
    print(f"# {len(t)} samples, harmonics in dBc: {levels}")
    print(f"thd_dbc = {thd:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
