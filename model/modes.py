"""Filter figures and latencies of the decimator's settings, as the datasheet's table of modes."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import sinc3

FS = 2.56e6
BAND = 10e3
ALIAS_POINTS = 4001

# a gain under this is a null; rounding leaves about 1e-48 there
NULL = 1e-30


def gain(frequency, ratio, fs=FS):
    """Magnitude of the sinc3 at unit DC gain."""
    sinc3.check_ratio(ratio)
    x = np.pi * np.asarray(frequency, dtype=float) / fs
    with np.errstate(invalid="ignore", divide="ignore"):
        box = np.where(x == 0, 1.0, np.sin(ratio * x) / (ratio * np.sin(x)))
    return np.abs(box) ** sinc3.ORDER


def loss_db(frequency, ratio, fs=FS):
    """Attenuation in dB, positive below the DC gain, and infinite at a null."""
    magnitude = gain(frequency, ratio, fs)
    with np.errstate(divide="ignore"):
        return np.where(magnitude < NULL, np.inf, -20 * np.log10(magnitude))


def corner(ratio, fs=FS):
    """-3 dB frequency, by bisection below the first null."""
    low, high = 0.0, fs / ratio
    for _ in range(100):
        middle = (low + high) / 2
        if loss_db(middle, ratio, fs) < 10 * math.log10(2):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def alias_band(ratio, fs=FS):
    """The first alias band: what folds onto the pass band up to the -3 dB frequency."""
    rate, edge = fs / ratio, corner(ratio, fs)
    return rate - edge, rate + edge


def alias_rejection_db(ratio, fs=FS):
    """Least attenuation over the first alias band."""
    low, high = alias_band(ratio, fs)
    return float(np.min(loss_db(np.linspace(low, high, ALIAS_POINTS), ratio, fs)))


def latency_cycles(ratio):
    """Falling edges of clk to the first strobe after reset, after pd falls and after a new
    osr code, counted from the edge itself (the first falling edge after it is 1)."""
    tail = sinc3.ORDER * ratio - 1 + sinc3.STROBE_DELAY
    return {"reset": sinc3.RESET_START + tail, "pd": sinc3.PD_START + tail,
            "osr": sinc3.OSR_START + tail}


def rows(fs=FS):
    """One row a setting, in the order of the datasheet's table."""
    found = []
    for code, ratio in sorted(sinc3.RATIOS.items(), key=lambda item: (item[1], item[0])):
        if code == 0b11:
            continue
        latency = latency_cycles(ratio)
        found.append({
            "code": f"{code:02b}" + (", 11" if ratio == sinc3.RATIOS[0b11] else ""),
            "ratio": ratio,
            "rate_ksps": fs / ratio / 1e3,
            "corner_khz": corner(ratio, fs) / 1e3,
            "droop_db": float(loss_db(BAND, ratio, fs)),
            "alias_khz": tuple(edge / 1e3 for edge in alias_band(ratio, fs)),
            "alias_db": alias_rejection_db(ratio, fs),
            **{f"latency_{event}": cycles for event, cycles in latency.items()},
        })
    return found


def model_figures(text):
    """{ratio: (words dB, bitstream dB)} from the printed figures of one model bench run."""
    found = {}
    for ratio in sinc3.SETTINGS:
        pair = []
        for kind in ("words", "bits"):
            values = re.findall(rf"^sndr_{kind}_osr{ratio}_db = (\S+)$", text, re.M)
            if len(values) != 1:
                raise ValueError(f"the run prints sndr_{kind}_osr{ratio}_db {len(values)} times")
            try:
                pair.append(float(values[0]))
            except ValueError:
                raise ValueError(f"sndr_{kind}_osr{ratio}_db reads {values[0]!r}") from None
        found[ratio] = tuple(pair)
    return found


def table(sndr=None, fs=FS):
    """The datasheet's table; sndr is what model_figures read, or None for a run not made."""
    lines = ["| osr[1:0] | Ratio | Output rate | -3 dB | Droop at 10 kHz | First-alias rejection | "
             "Peak SNDR, words (bitstream) | First word after reset / pd / osr |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows(fs):
        low, high = row["alias_khz"]
        droop = "null" if math.isinf(row["droop_db"]) else f"{row['droop_db']:.2f} dB"
        if sndr is None:
            reading = "not run"
        else:
            words, bits = sndr[row["ratio"]]
            reading = f"{words:.2f} dB ({bits:.2f} dB)"
        cycles = [row[f"latency_{event}"] for event in ("reset", "pd", "osr")]
        times = " / ".join(f"{count / fs * 1e6:.1f}" for count in cycles)
        lines.append(f"| {row['code']} | {row['ratio']} | {row['rate_ksps']:g} kS/s | "
                     f"{row['corner_khz']:.2f} kHz | {droop} | "
                     f"{row['alias_db']:.1f} dB, {low:.1f} to {high:.1f} kHz | {reading} | "
                     f"{times} us |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", type=Path,
                        help="printed figures of a model bench run, for the SNDR column")
    args = parser.parse_args(argv)
    try:
        sndr = model_figures(args.log.read_text()) if args.log else None
    except (OSError, ValueError) as error:
        print(f"model.modes: {error}", file=sys.stderr)
        return 1
    print(table(sndr))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
