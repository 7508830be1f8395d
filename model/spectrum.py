"""SNDR and harmonics of a coherent tone in the modulator's band, and the slope of a spectrum."""
import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import get_window

from . import sinc3

FS = 2.56e6
BAND = 10e3
HARMONICS = 5

# Hann window: a coherent tone spreads over its bin and one on either side
LOBE = 1
DC_BINS = 3


@dataclass
class Reading:
    sndr_db: float
    signal: float                # power of the tone, in the record's unit squared
    noise: float                 # power in the band outside the tone and its harmonics
    harmonics: dict              # order: power, for the orders 2 to 5 inside the band

    def harmonic_dbc(self, order):
        return 10 * math.log10(self.harmonics[order] / self.signal)

    @property
    def distortion(self):
        return sum(self.harmonics.values())

    @property
    def distortion_dbc(self):
        return 10 * math.log10(self.distortion / self.signal)

    @property
    def noise_dbc(self):
        return 10 * math.log10(self.noise / self.signal)


def tone_bin(frequency, length, fs=FS):
    """Odd bin nearest to a frequency, so that the tone is coherent in a record of 2^k samples."""
    k = int(round(frequency * length / fs))
    return k if k % 2 else k + 1


def power_spectrum(x):
    """Power in each bin of the one-sided spectrum; the sum over a tone's bins, or over a band,
    is the power it holds there, in the record's unit squared."""
    x = np.asarray(x, dtype=float)
    window = get_window("hann", len(x))
    spectrum = np.abs(np.fft.rfft((x - np.mean(x)) * window)) ** 2
    return 2 * spectrum / (len(x) * np.sum(window ** 2))


def band_bins(length, fs=FS, band=BAND):
    return int(math.floor(band * length / fs))


def read(x, tone, fs=FS, band=BAND, harmonics=HARMONICS, below=0.0):
    """SNDR of a record holding a coherent tone in bin `tone`; harmonics 2 to `harmonics` that
    fall in the band count as distortion. The first DC_BINS bins are left out, and `below`,
    the noise power under the first counted bin from another estimate, is added instead."""
    if not below >= 0:
        raise ValueError(f"noise power below the band of {below!r}")
    power = power_spectrum(x)
    top = band_bins(len(x), fs, band)
    if not DC_BINS + LOBE < tone < top - LOBE:
        raise ValueError(f"tone bin {tone} is not inside the band (bins {DC_BINS} to {top})")
    in_band = np.zeros(len(power), dtype=bool)
    in_band[DC_BINS:top + 1] = True

    def lobe(k):
        return slice(k - LOBE, k + LOBE + 1)

    signal = float(np.sum(power[lobe(tone)]))
    taken = np.zeros(len(power), dtype=bool)
    taken[lobe(tone)] = True
    found = {}
    for order in range(2, harmonics + 1):
        k = order * tone
        if k + LOBE <= top:
            found[order] = float(np.sum(power[lobe(k)]))
            taken[lobe(k)] = True
    noise = float(np.sum(power[in_band & ~taken])) + below
    distortion = sum(found.values())
    return Reading(sndr_db=10 * math.log10(signal / (noise + distortion)), signal=signal,
                   noise=noise, harmonics=found)


def read_words(x, tone, ratio, fs=FS, below=0.0):
    """SNDR of a record after the decimator's sinc3 at one ratio, over the whole band of its
    words; the tone's bin is the same in both records, since the words keep the record's time."""
    words = sinc3.record_words(x, ratio)
    rate = fs / ratio
    return read(words, tone, fs=rate, band=rate / 2, below=below)


def band_power(x, fs=FS, band=BAND):
    """Power of a record inside the band, DC bins left out, as `read` counts noise."""
    power = power_spectrum(x)
    return float(np.sum(power[DC_BINS:band_bins(len(x), fs, band) + 1]))


def slope_db_per_decade(x, low, high, fs=FS):
    """Slope of the smoothed power spectrum between two frequencies, by a straight line in
    log-log, in dB per decade."""
    power = power_spectrum(x)
    frequency = np.arange(len(power)) * fs / len(x)
    edges = np.geomspace(low, high, 13)
    centres, levels = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = (frequency >= a) & (frequency < b)
        if np.count_nonzero(inside) < 4:
            raise ValueError(f"too few bins between {a:.4g} and {b:.4g} Hz")
        centres.append(math.log10(math.sqrt(a * b)))
        levels.append(10 * math.log10(np.mean(power[inside])))
    return float(np.polyfit(centres, levels, 1)[0])
