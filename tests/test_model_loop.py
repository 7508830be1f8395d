"""Tests of the model's loop and spectrum readings, each against a known answer."""
import math

import numpy as np
import pytest

from model import loop, spectrum
from model.blocks import VREF

N = 2 ** 16


def tone(level_dbfs, frequency=1e3, length=N):
    k = spectrum.tone_bin(frequency, length)
    amplitude = VREF * 10 ** (level_dbfs / 20)
    return k, amplitude * np.sin(2 * np.pi * k * np.arange(length + 1) / length)


# ones density of DC inputs

@pytest.mark.parametrize("u", [-0.75, -0.5, -0.25, 0.0, 0.125, 0.5, 0.75])
def test_density_of_dc_inputs(u):
    assert loop.ones_density(loop.ideal_parameters(), u) == pytest.approx((1 + u) / 2, abs=2e-4)


def test_density_follows_the_sampler_gain():
    # an input charge 1 % above the DAC's reads 1 % more of the input
    params = loop.ideal_parameters()
    params.sampler = params.sampler * np.array([1, 1.01, 1, 1, 1, 1])
    assert loop.ones_density(params, 0.5) == pytest.approx((1 + 0.505) / 2, abs=2e-4)


def test_density_moves_with_the_ota1_offset():
    # 4 mV of OTA1 offset is 0.01 of full scale at the input
    params = loop.ideal_parameters()
    params.error1 = (np.array([-1.0, 1.0]), np.array([0.004, 0.004]))
    assert loop.ones_density(params, 0.0) == pytest.approx(0.5 - 0.005, abs=3e-4)


# noise transfer

def test_noise_transfer_rises_40_db_per_decade():
    k, u = tone(-6)
    bits = loop.simulate(loop.ideal_parameters(), u, loop.Effects.none()).bits
    slope = spectrum.slope_db_per_decade(bits, 20e3, 160e3)
    assert slope == pytest.approx(40, abs=2)


def test_ideal_loop_peaks_match_the_architecture():
    k, u = tone(-3)
    run = loop.simulate(loop.ideal_parameters(), u, loop.Effects.none())
    assert run.y1_peak / VREF == pytest.approx(0.79, abs=0.02)
    assert run.y2_peak / VREF == pytest.approx(0.76, abs=0.02)


# SNDR of a synthetic record

def synthetic(noise_rms, harmonics, frequency=1e3, amplitude=0.3, seed=5):
    k = spectrum.tone_bin(frequency, N)
    phase = 2 * np.pi * k * np.arange(N) / N
    x = amplitude * np.sin(phase + 0.4)
    for order, dbc in harmonics.items():
        x += amplitude * 10 ** (dbc / 20) * np.sin(order * phase + 0.3 * order)
    x += np.random.default_rng(seed).normal(0, noise_rms, N)
    return k, x


def expected_sndr(noise_rms, harmonics, k, amplitude=0.3):
    top = spectrum.band_bins(N)
    lobes = 2 * spectrum.LOBE + 1
    counted = [o for o in range(2, spectrum.HARMONICS + 1) if o * k + spectrum.LOBE <= top]
    bins = top + 1 - spectrum.DC_BINS - lobes * (1 + len(counted))
    noise = noise_rms ** 2 * bins / (N / 2)
    distortion = sum((amplitude * 10 ** (harmonics.get(o, -400) / 20)) ** 2 / 2 for o in counted)
    return 10 * math.log10(amplitude ** 2 / 2 / (noise + distortion))


HARMONICS = {2: -80.0, 3: -90.0, 5: -95.0}
NOISE_RMS = 3e-4


def test_sndr_of_known_noise_and_harmonics():
    # one record's noise in the band scatters by about 0.5 dB, so 32 records are averaged
    k = spectrum.tone_bin(1e3, N)
    readings = [spectrum.read(synthetic(NOISE_RMS, HARMONICS, seed=s)[1], k) for s in range(32)]
    error = np.mean([r.noise + r.distortion for r in readings])
    signal = readings[0].signal
    assert 10 * math.log10(signal / error) == pytest.approx(
        expected_sndr(NOISE_RMS, HARMONICS, k), abs=0.25)
    assert 10 * math.log10(signal / (0.3 ** 2 / 2)) == pytest.approx(0, abs=0.01)


def test_twice_the_noise_power_is_caught():
    k, x = synthetic(NOISE_RMS, {})
    k, y = synthetic(NOISE_RMS * math.sqrt(2), {})
    drop = spectrum.read(x, k).sndr_db - spectrum.read(y, k).sndr_db
    assert drop == pytest.approx(10 * math.log10(2), abs=0.05)
    assert abs(spectrum.read(y, k).sndr_db - expected_sndr(NOISE_RMS, {}, k)) > 2


def test_each_harmonic_read_at_its_order():
    k, x = synthetic(1e-6, HARMONICS)
    reading = spectrum.read(x, k)
    for order, dbc in HARMONICS.items():
        assert reading.harmonic_dbc(order) == pytest.approx(dbc, abs=0.2)
    assert reading.harmonic_dbc(4) < -120


def test_swapped_harmonics_are_told_apart():
    k, x = synthetic(1e-6, {2: -90.0, 3: -80.0})
    reading = spectrum.read(x, k)
    assert reading.harmonic_dbc(2) == pytest.approx(-90, abs=0.2)
    assert reading.harmonic_dbc(3) == pytest.approx(-80, abs=0.2)


def test_harmonics_beyond_the_band_are_not_distortion():
    # at 3.1 kHz the 4th and 5th harmonics lie above 10 kHz
    k, x = synthetic(1e-6, {4: -60.0}, frequency=3.1e3)
    reading = spectrum.read(x, k)
    assert sorted(reading.harmonics) == [2, 3]
    assert reading.sndr_db > 110


def test_tone_outside_the_band_is_refused():
    k, x = synthetic(1e-6, {}, frequency=20e3)
    with pytest.raises(ValueError):
        spectrum.read(x, k)


def test_band_power_of_white_noise():
    x = np.random.default_rng(3).normal(0, 1e-3, N)
    share = (spectrum.band_bins(N) + 1 - spectrum.DC_BINS) / (N / 2)
    assert spectrum.band_power(x) == pytest.approx(1e-6 * share, rel=0.15)


# noise the model adds

def test_flicker_samples_have_their_density():
    coefficient = 1e-10
    x = loop.flicker_noise(1, coefficient, N)
    k_low, k_high = 100, spectrum.band_bins(N)
    low, high = k_low * spectrum.FS / N, k_high * spectrum.FS / N
    power = spectrum.power_spectrum(x)
    assert np.sum(power[k_low:k_high + 1]) == pytest.approx(
        coefficient * math.log(high / low), rel=0.2)


def test_stage2_noise_referred_to_the_input_is_shaped():
    params = loop.ideal_parameters()
    white = np.random.default_rng(2).normal(0, 1e-4, N)
    referred = loop.stage2_referred(params, white)
    # (1 - 1/z) / (a1 a2) = 8 (1 - 1/z): 40 dB per decade on a power scale is 20 here
    assert spectrum.slope_db_per_decade(referred, 5e3, 100e3) == pytest.approx(20, abs=1.5)
