"""Tests of the model's chopper, its noise counted from 1 Hz, the reference and OTA2 noise, the
seeds of the peak and the density gap, each against a known answer."""
import dataclasses
import math

import numpy as np
import pytest

from model import bench, blocks, density, loop, spectrum
from model.blocks import BOLTZMANN, CHOP_FREQUENCY, VREF, BlockError

N = 2 ** 16
EDGE = (spectrum.DC_BINS - 0.5) * spectrum.FS / N


def noisy(**values):
    return dataclasses.replace(loop.ideal_parameters(), **values)


# chopped flicker density

def test_chopped_pure_flicker_keeps_its_odd_harmonics():
    frequency = np.geomspace(10, 100e6, 71)
    white, flicker = 2.5e-16, 1.4e-10
    density_v = np.sqrt(white + flicker / frequency)
    found = blocks.chopped_flicker(frequency, density_v, white, flicker)
    odd = np.arange(1, 100001, 2)
    expected = flicker / CHOP_FREQUENCY * np.sum(8 / (math.pi ** 2 * odd ** 3))
    assert found == pytest.approx(expected, rel=0.01)
    assert found == pytest.approx(0.8527 * flicker / CHOP_FREQUENCY, rel=0.01)


@pytest.mark.parametrize("order", [1, 3, 5])
def test_chopped_flicker_weighs_each_harmonic(order):
    # an excess of 1e-16 V^2/Hz only about one odd harmonic counts with 8 / (pi k)^2
    frequency = np.geomspace(10, 100e6, 1401)
    excess = np.where(np.abs(frequency / (order * CHOP_FREQUENCY) - 1) < 0.05, 1e-16, 0.0)
    density_v = np.sqrt(2e-16 + excess)
    found = blocks.chopped_flicker(frequency, density_v, 2e-16, 0.0)
    assert found == pytest.approx(8 / (math.pi * order) ** 2 * 1e-16, rel=0.01)


def test_chopped_flicker_needs_the_noise_run_above_the_chopper():
    frequency = np.geomspace(10, 10e6, 61)
    with pytest.raises(BlockError, match="ten times the chop frequency"):
        blocks.chopped_flicker(frequency, np.full(61, 1e-8), 1e-16, 1e-10)


def test_chopped_flicker_samples_are_flat_in_the_band_and_rise_at_half_fs():
    in_band, flicker = 3e-16, 1.4e-10
    x = loop.chopped_flicker_noise(4, in_band, flicker, N)
    power = spectrum.power_spectrum(x)
    step = spectrum.FS / N
    low, high = 100, spectrum.band_bins(N)
    assert np.sum(power[low:high + 1]) == pytest.approx(in_band * (high - low + 1) * step,
                                                        rel=0.15)
    top = N // 2
    near = np.sum(power[top - 200:top - 20])
    expected = flicker * math.log(200 / 20) + in_band * 180 * step
    assert near == pytest.approx(expected, rel=0.2)


# noise counted from 1 Hz

def test_flicker_below_the_first_bin_is_its_log_integral():
    params = noisy(flicker1=1.4e-10)
    found = loop.below_band(params, loop.Effects.none(flicker=True), N)
    assert found == pytest.approx(1.4e-10 * math.log(EDGE))
    assert EDGE == pytest.approx(97.66, abs=0.01)


def test_chopped_flicker_below_the_first_bin_is_flat():
    params = noisy(chopped1=3e-16, flicker1=1.4e-10)
    found = loop.below_band(params, loop.Effects.none(chopped_flicker=True), N)
    assert found == pytest.approx(3e-16 * (EDGE - 1))


def test_ktc_below_the_first_bin_is_its_sampled_density():
    params = noisy()
    found = loop.below_band(params, loop.Effects.none(ktc=True), N)
    variance = 4 * BOLTZMANN * params.kelvin / params.cs1
    assert found == pytest.approx(2 * variance / spectrum.FS * (EDGE - 1))


def test_noise_below_the_band_lowers_the_sndr():
    k = spectrum.tone_bin(1e3, N)
    x = 0.3 * np.sin(2 * np.pi * k * np.arange(N) / N)
    x = x + np.random.default_rng(8).normal(0, 1e-5, N)
    plain = spectrum.read(x, k)
    added = spectrum.read(x, k, below=plain.noise + plain.distortion)
    assert plain.sndr_db - added.sndr_db == pytest.approx(10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("below", [-1e-12, float("nan")])
def test_garbled_noise_below_the_band_fails(below):
    k = spectrum.tone_bin(1e3, N)
    x = 0.3 * np.sin(2 * np.pi * k * np.arange(N) / N)
    with pytest.raises(ValueError):
        spectrum.read(x, k, below=below)


# chopped offset in the loop

def test_chopped_offset_alternates_o1_by_its_charge():
    # loop opened (no DAC, so a1 = 0 as well): y1 steps by -(keep1 + join1) c Vos each cycle,
    # so it swings between 0 and 2 (1 + cp1) Vos, with cp1 = 0.1 pF / 4 pF
    params = noisy(dac1=0.0, dac2=0.0, chop_offset1=5e-3)
    run = loop.simulate(params, np.zeros(1001), loop.Effects.none(chop_offset=True))
    assert run.y1_peak == pytest.approx(2 * 1.025 * 5e-3, rel=1e-9)


def test_chopped_offset_leaves_a_dc_density_alone():
    params = noisy(chop_offset1=5e-3)
    effects = dataclasses.replace(loop.DENSITY_EFFECTS, chop_offset=True)
    assert loop.ones_density(params, 0.5, effects=effects) == pytest.approx(0.75, abs=2e-4)


# reference and OTA2

def test_reference_noise_is_sampled_from_its_bandwidth():
    params = noisy(reference=2 * 4 * BOLTZMANN * 300.0 * 20.0)
    samples = loop.reference_noise(params, N, loop.Effects())
    assert np.var(samples) == pytest.approx(params.reference * loop.noise_bandwidth1(params),
                                            rel=0.02)
    assert not np.any(loop.reference_noise(params, N, loop.Effects.none()))


def test_reference_noise_reaches_the_output_one_to_one():
    # refp - refn noise of 1 mV rms swamps the quantisation noise at -6 dBFS; the bitstream
    # holds it at the input's scale, white over the band
    bandwidth = loop.noise_bandwidth1(noisy())
    params = noisy(reference=1e-6 / bandwidth)
    k, u = bench.tone(-6, N)
    run = loop.simulate(params, u, loop.Effects.none(reference=True))
    reading = spectrum.read(run.bits * VREF, k)
    share = (spectrum.band_bins(N) + 1 - spectrum.DC_BINS) / (N / 2)
    assert reading.noise == pytest.approx(1e-6 * share, rel=0.25)


def test_ota2_noise_enters_as_its_error_does():
    params = noisy(white2=1e-16, flicker2=0.0, gbw2=50e6)
    charge = loop.stage2_noise(params, N, loop.Effects.none(ota2=True))["ota2"]
    cp2 = blocks.INPUT_CAP2 / params.ci2
    join, keep = 1 + params.a2 + params.b2 + cp2, 1 + cp2
    variance = 1e-16 * loop.noise_bandwidth2(params)
    assert np.var(charge) == pytest.approx((join ** 2 + keep ** 2) * variance, rel=0.03)


def test_comparator_drive_resistance():
    # gm = 2 pi 50 MHz 0.45 pF, beta = 0.6 / 0.7
    assert blocks.output_resistance2(50e6, 0.6e-12) == pytest.approx(
        1 / (0.6 / 0.7 * 2 * math.pi * 50e6 * 0.45e-12), rel=1e-9)
    assert blocks.output_resistance2(50e6, 0.6e-12) == pytest.approx(8252, rel=1e-3)


def test_reference_allowed_at_ss_hot():
    # 6 dB under 4kT/Cs1 at 105 C with Cs1 at 1.1 pF
    params = noisy(kelvin=378.15, ci1=4.4e-12)
    assert loop.reference_allowed(params) * 1e6 == pytest.approx(69.06, abs=0.01)


# the peak over seeds

def test_each_seed_draws_its_own_noise():
    params = noisy(white1=2.5e-16)
    first = loop.input_noise(params, 1024, loop.Effects(), seed=0)
    again = loop.input_noise(params, 1024, loop.Effects(), seed=0)
    other = loop.input_noise(params, 1024, loop.Effects(), seed=1)
    assert np.array_equal(first["thermal"], again["thermal"])
    assert not np.allclose(first["thermal"], other["thermal"])


def test_level_is_the_mean_of_its_seeds():
    params = noisy(white1=1e-15)
    effects = loop.Effects.none(thermal=True, ktc=True)
    mean, spread, runs = bench.read_level(params, -3, effects)
    values = [bench.read_run(params, -3, effects, seed)[1].sndr_db
              for seed in range(bench.SEED_COUNT)]
    assert bench.SEED_COUNT >= 3 and len(runs) == bench.SEED_COUNT
    assert mean == pytest.approx(np.mean(values))
    assert spread == pytest.approx(max(values) - min(values))
    assert spread > 0


# density against the transistors

@pytest.mark.parametrize("u", [0.5, -0.5])
def test_density_gap_of_the_measured_loop(u):
    _, found = density.gap(noisy(), u, (1 + u) / 2)
    assert found < 1e-3


@pytest.mark.parametrize("u", [0.5, -0.5])
@pytest.mark.parametrize("change", [
    {"dac1": 1.1 * 0.25 * VREF},
    {"sampler": np.array([0.0, 0.9 * 0.25, 0, 0, 0, 0])},
])
def test_density_gap_sees_a_coefficient_moved_by_a_tenth(u, change):
    _, found = density.gap(noisy(**change), u, (1 + u) / 2)
    assert found > 0.01
