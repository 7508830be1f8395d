"""The modulator's difference equations, with the errors and noise measured at one corner."""
import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.interpolate import CubicSpline

from .blocks import BOLTZMANN, CHOP_FREQUENCY, INPUT_CAP2, PHASES, VREF, Parameters
from .spectrum import DC_BINS, FS

# time from the DAC's edge to the end of p2
INTEGRATION_TIME = PHASES["p2"][1] - PHASES["p2d"][0]

# outputs stay this far from either rail, a side; the loop clips there
RAIL_MARGIN = 0.25

SEEDS = {"ktc1": 11, "ktc2": 12, "thermal": 13, "flicker": 14, "reference": 15, "ota2": 16}

# each further seed of a record moves every noise source's seed by this much
SEED_STRIDE = 100


@dataclass(frozen=True)
class Effects:
    """Errors and noise the loop runs with. OTA1's flicker noise is either unchopped (flicker)
    or what its chopper leaves (chopped_flicker); the benches run chopped."""
    gain1: bool = True
    gain2: bool = True
    settling: bool = True
    sampler: bool = True
    comparator: bool = True
    chop_offset: bool = True
    ktc: bool = True
    thermal: bool = True
    flicker: bool = False
    chopped_flicker: bool = True
    reference: bool = True
    ota2: bool = True

    @classmethod
    def none(cls, **only):
        values = {f.name: False for f in fields(cls)}
        values.update(only)
        return cls(**values)


class ErrorCurve:
    """Summing-node error e(y) of an OTA: a cubic spline through its DC sweep, kept as a dense
    table, and straight beyond the sweep's ends with their slope."""

    def __init__(self, output, error, points=4001):
        spline = CubicSpline(output, error)
        self.low, self.high = float(output[0]), float(output[-1])
        self.step = (self.high - self.low) / (points - 1)
        self.values = spline(np.linspace(self.low, self.high, points)).tolist()
        self.last = points - 1
        self.slope_low = float(spline(self.low, 1))
        self.slope_high = float(spline(self.high, 1))

    def __call__(self, y):
        if y <= self.low:
            return self.values[0] + (y - self.low) * self.slope_low
        if y >= self.high:
            return self.values[-1] + (y - self.high) * self.slope_high
        x = (y - self.low) / self.step
        i = min(int(x), self.last - 1)
        return self.values[i] + (x - i) * (self.values[i + 1] - self.values[i])


def zero_error(y):
    return 0.0


class Settling:
    """Output of the first integrator at the end of p2. The p2d edge first kicks it the wrong
    way by `kick` times the step; it slews at `slew` while the remaining travel exceeds
    slew tau, then settles with tau."""

    def __init__(self, slew, tau, kick, time=INTEGRATION_TIME):
        self.slew, self.tau, self.kick, self.time = slew, tau, kick, time

    def left(self, step):
        travel = abs(step) * (1 + self.kick)
        if travel <= self.slew * self.tau:
            return travel * math.exp(-self.time / self.tau)
        slewing = travel / self.slew - self.tau
        if slewing >= self.time:
            return travel - self.slew * self.time
        return self.slew * self.tau * math.exp(-(self.time - slewing) / self.tau)

    def __call__(self, start, target):
        step = target - start
        return target - math.copysign(self.left(step), step) if step else target

    def settle_time(self, step, share=1e-3):
        """Time for a step to come within share of its size."""
        travel = abs(step) * (1 + self.kick)
        band = share * abs(step)
        if travel <= self.slew * self.tau:
            return self.tau * math.log(travel / band)
        return travel / self.slew - self.tau + self.tau * math.log(self.slew * self.tau / band)


def tau_from_step(slew, kick, step, settle):
    """Time constant that makes a step of this size settle to 0.1 % in `settle`."""
    low, high = 1e-12, 1e-6
    for _ in range(100):
        middle = math.sqrt(low * high)
        if Settling(slew, middle, kick).settle_time(step) > settle:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def tau_from_gbw(params):
    return 1 / (2 * math.pi * params.beta1 * params.gbw1)


def swing_limit(vdd):
    return 2 * (vdd / 2 - RAIL_MARGIN)


# noise

def white_noise(seed, variance, length):
    return np.random.default_rng(seed).normal(0.0, math.sqrt(variance), length)


def shaped_noise(seed, density, length, fs=FS):
    """Samples whose one-sided density is density(f) at the record's bins from the first up."""
    rng = np.random.default_rng(seed)
    bins = length // 2 + 1
    frequency = np.arange(bins) * fs / length
    values = np.zeros(bins)
    values[1:] = density(frequency[1:])
    scale = np.sqrt(values * length * fs / 4)
    spectrum = (rng.normal(size=bins) + 1j * rng.normal(size=bins)) * scale
    return np.fft.irfft(spectrum, length)


def flicker_noise(seed, coefficient, length, fs=FS):
    """Samples whose one-sided density is coefficient / f, from the first bin up."""
    return shaped_noise(seed, lambda f: coefficient / f, length, fs)


def chopped_flicker_noise(seed, in_band, coefficient, length, fs=FS, chop=CHOP_FREQUENCY):
    """OTA1's flicker noise as its chopper at fs/2 leaves it, sampled once a cycle: the
    residual density in_band near DC, and the flicker moved up to fs/2, where it rises as
    coefficient / (fs/2 - f). The Nyquist bin takes the density of the bin below it."""
    step = fs / length

    def density(f):
        distance = np.maximum(chop - f, step)
        return in_band + coefficient * (1 / distance - 1 / chop)
    return shaped_noise(seed, density, length, fs)


def noise_bandwidth1(params):
    """Noise bandwidth of OTA1 in its p2 loop: pi/2 of the loop's unity-gain frequency."""
    return math.pi / 2 * params.beta1 * params.gbw1


def noise_bandwidth2(params):
    return math.pi / 2 * params.beta2 * params.gbw2


def seeded(name, seed):
    return SEEDS[name] + SEED_STRIDE * seed


def input_noise(params, length, effects, seed=0):
    """Noise of the first stage referred to the input, by source, in volts."""
    kt = BOLTZMANN * params.kelvin
    terms = {}
    if effects.ktc:
        # Cs1 samples in p1 and in p2 on both sides, 4 kT / Cs1 differential a cycle.
        terms["ktc1"] = white_noise(seeded("ktc1", seed), 4 * kt / params.cs1, length)
    if effects.thermal:
        # OTA1's white noise is sampled at the end of p2 from its whole loop bandwidth.
        terms["thermal"] = white_noise(seeded("thermal", seed),
                                       params.white1 * noise_bandwidth1(params), length)
    if effects.flicker:
        terms["flicker"] = flicker_noise(seeded("flicker", seed), params.flicker1, length)
    if effects.chopped_flicker:
        terms["chopped_flicker"] = chopped_flicker_noise(seeded("flicker", seed),
                                                         params.chopped1, params.flicker1,
                                                         length)
    return terms


def reference_noise(params, length, effects, seed=0):
    """refp - refn as Cs1 samples it at the end of each p2, in volts; the DAC's charge carries
    it with the sign of the decision."""
    if not effects.reference:
        return np.zeros(length)
    return white_noise(seeded("reference", seed),
                       params.reference * noise_bandwidth1(params), length)


def stage2_noise(params, length, effects, seed=0):
    """Noise of the second stage as the charge it adds to the second integrator each cycle,
    in volts at o2, by source.

    kT/C of Cs2 and Cd2 enters once. OTA2's input noise, sampled at the end of each p2, stands
    on the summing node like its error e2, so a cycle adds (1 + a2 + b2 + cp2) of this
    sample and takes back (1 + cp2) of the last."""
    terms = {}
    if effects.ktc:
        kt = BOLTZMANN * params.kelvin
        rng = np.random.default_rng(seeded("ktc2", seed))
        sampled = rng.normal(0.0, math.sqrt(4 * kt / params.cs2), length)
        dac = rng.normal(0.0, math.sqrt(4 * kt / params.cd2), length)
        terms["ktc2"] = params.a2 * sampled + params.b2 * dac
    if effects.ota2:
        cp2 = INPUT_CAP2 / params.ci2
        sample = (white_noise(seeded("ota2", seed), params.white2 * noise_bandwidth2(params),
                              length)
                  + flicker_noise(seeded("ota2", seed) + 1, params.flicker2, length))
        terms["ota2"] = ((1 + params.a2 + params.b2 + cp2) * sample
                         - (1 + cp2) * np.concatenate([[0.0], sample[:-1]]))
    return terms


def stage2_referred(params, noise):
    """Stage-2 charge noise referred to the input: the loop shapes it by (1 - 1/z) / (a1 a2)."""
    return np.diff(noise, prepend=0.0) / (params.a1 * params.a2)


def reference_allowed(params, under_db=6.0):
    """Differential rms of refp - refn, sampled on Cs1, that stays under_db under Cs1's kT/C."""
    return math.sqrt(4 * BOLTZMANN * params.kelvin / params.cs1) * 10 ** (-under_db / 20)


def below_band(params, effects, length, fs=FS):
    """Input-referred noise power from 1 Hz to the lower edge of the first counted bin, from
    the densities of the first stage's noise: the sampled white terms at 2 var / fs, OTA1's
    flicker as its fitted 1/f, or as the flat residual that chopping leaves. The second
    stage's noise is shaped by a first difference and holds nothing there."""
    edge = (DC_BINS - 0.5) * fs / length
    kt = BOLTZMANN * params.kelvin
    white = 0.0
    if effects.ktc:
        white += 2 * (4 * kt / params.cs1) / fs
    if effects.thermal:
        white += 2 * params.white1 * noise_bandwidth1(params) / fs
    if effects.reference:
        white += 2 * params.reference * noise_bandwidth1(params) / fs
    if effects.chopped_flicker:
        white += params.chopped1
    power = white * (edge - 1.0)
    if effects.flicker:
        power += params.flicker1 * math.log(edge)
    return power


# the loop

@dataclass
class Run:
    bits: np.ndarray
    y1_peak: float
    y2_peak: float
    clipped: int
    noise1: dict
    noise2: dict
    reference: np.ndarray


def simulate(params, u, effects=Effects(), seed=0):
    """Decisions (+1, -1) for the input samples u (V); u holds one sample more than the run,
    for the feedthrough of the last move. The seed picks one set of noise records."""
    length = len(u) - 1
    u = np.asarray(u, dtype=float)

    noise1 = input_noise(params, length, effects, seed)
    noise2 = stage2_noise(params, length, effects, seed)
    reference = reference_noise(params, length, effects, seed)
    total1 = sum(noise1.values()) if noise1 else np.zeros(length)
    total2 = sum(noise2.values()) if noise2 else np.zeros(length)

    # charge of each cycle's sample, in volts at o1
    linear = params.sampler[1]
    if effects.sampler:
        charge1 = np.polyval(params.sampler[::-1], u[:-1]) + params.feedthrough1 * np.diff(u)
    else:
        charge1 = params.sampler[0] + linear * u[:-1]
    charge1 = (charge1 + linear * total1).tolist()
    charge2_noise = total2.tolist()
    dac1_noise = (params.a1 * reference).tolist()

    error1 = ErrorCurve(*params.error1) if effects.gain1 else zero_error
    error2 = ErrorCurve(*params.error2) if effects.gain2 else zero_error
    cp1 = params.input_cap1 / params.ci1
    cp2 = INPUT_CAP2 / params.ci2
    keep1, join1 = 1 + cp1, 1 + params.a1 + cp1
    keep2, join2 = 1 + cp2, 1 + params.a2 + params.b2 + cp2
    settle = (Settling(params.slew1, tau_from_step(params.slew1, params.kick1, params.step1,
                                                   params.settle1), params.kick1)
              if effects.settling else None)
    threshold = params.threshold if effects.comparator else 0.0
    hysteresis = params.hysteresis if effects.comparator else 0.0
    offset = params.chop_offset1 if effects.chop_offset else 0.0
    limit = swing_limit(params.vdd)
    a2, offset2, dac1, dac2 = params.a2, params.offset2, params.dac1, params.dac2

    bits = np.empty(length)
    y1 = y2 = 0.0
    v = 1.0
    chop = -1.0
    y1_peak = y2_peak = 0.0
    clipped = 0
    for n in range(length):
        v = 1.0 if y2 > threshold + hysteresis * v else -1.0
        bits[n] = v

        # chopper flips before p1; the summing node's charge is kept, so o1 steps
        kept = y1 + keep1 * (error1(y1) + chop * offset)
        chop = -chop
        if offset:
            held = kept - keep1 * (error1(kept) + chop * offset)
            y1 = kept - keep1 * (error1(held) + chop * offset)

        # second integrator, from the y1 that Cs2 sampled in p1
        rhs = y2 + keep2 * error2(y2) + a2 * y1 + offset2 - dac2 * v + charge2_noise[n]
        y2_next = rhs - join2 * error2(rhs)
        y2_next = rhs - join2 * error2(y2_next)

        # first integrator
        rhs = kept + charge1[n] - (dac1 + dac1_noise[n]) * v - join1 * chop * offset
        y1_next = rhs - join1 * error1(rhs)
        y1_next = rhs - join1 * error1(y1_next)
        if settle:
            y1_next = settle(y1, y1_next)

        if abs(y1_next) > limit or abs(y2_next) > limit:
            clipped += 1
            y1_next = max(-limit, min(limit, y1_next))
            y2_next = max(-limit, min(limit, y2_next))
        y1, y2 = y1_next, y2_next
        y1_peak = max(y1_peak, abs(y1))
        y2_peak = max(y2_peak, abs(y2))

    return Run(bits=bits, y1_peak=y1_peak, y2_peak=y2_peak, clipped=clipped, noise1=noise1,
               noise2=noise2, reference=reference)


# the loop of model_density_gap: every measured error, no noise, and no chopped offset, since
# the bench's circuit has no mismatch
DENSITY_EFFECTS = Effects.none(gain1=True, gain2=True, settling=True, sampler=True,
                               comparator=True)


def ones_density(params, u_fs, cycles=16384, effects=DENSITY_EFFECTS):
    """Long-run ones density for a DC input in units of full scale."""
    u = np.full(cycles + 1, u_fs * VREF)
    bits = simulate(params, u, effects).bits
    return float(np.mean(bits > 0))


def ideal_parameters(vdd=1.2, temp=27.0):
    """The loop of the architecture with no error: a1 = 1/4, a2 = 1/2, b2 = 1/4."""
    flat = (np.array([-1.0, 1.0]), np.zeros(2))
    return Parameters(corner="ideal", vdd=vdd, kelvin=temp + 273.15,
                      sampler=np.array([0.0, 0.25, 0, 0, 0, 0]), dac1=0.25 * VREF,
                      feedthrough1=0.0, a2=0.5, offset2=0.0, dac2=0.25 * VREF, error1=flat,
                      error2=flat, gbw1=50e6, input_cap1=0.1e-12, slew1=30e6, kick1=1.0,
                      step1=0.2, settle1=70e-9, white1=0.0, flicker1=0.0, ci1=4e-12,
                      ci2=0.6e-12, threshold=0.0, hysteresis=0.0, gbw2=50e6)
