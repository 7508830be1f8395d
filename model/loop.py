"""The modulator's difference equations, with the errors and noise measured at one corner.

Voltages are differential. Each integrator is delaying and its equation is a charge balance on
its summing node. With the OTA's error e(y) (the differential input that holds the output at y),
y + (1 + cp) e(y) is kept through p1, and in p2

    y1' + (1 + a1 + cp1) e1(y1') = y1 + (1 + cp1) e1(y1) + S(u) - dac1 v
    y2' + (1 + a2 + b2 + cp2) e2(y2') = y2 + (1 + cp2) e2(y2) + a2 y1 + offset2 - dac2 v

where S is the sampler's charge per cycle, dac = b Vref, cp is the summing node's own
capacitance over Ci, and v = +1 when y2 is above the comparator's threshold. The first
integrator's output then settles toward y1' within p2, slewing first if the step is large.
"""
import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.interpolate import CubicSpline

from .blocks import BOLTZMANN, INPUT_CAP2, PHASES, VREF, Parameters
from .spectrum import FS

# time from the DAC's edge to the end of p2
INTEGRATION_TIME = PHASES["p2"][1] - PHASES["p2d"][0]

# outputs stay this far from either rail, a side; the loop clips there
RAIL_MARGIN = 0.25

SEEDS = {"ktc1": 11, "ktc2": 12, "thermal": 13, "flicker": 14}


@dataclass(frozen=True)
class Effects:
    gain1: bool = True
    gain2: bool = True
    settling: bool = True
    sampler: bool = True
    comparator: bool = True
    ktc: bool = True
    thermal: bool = True
    flicker: bool = True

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


def flicker_noise(seed, coefficient, length, fs=FS):
    """Samples whose one-sided density is coefficient / f, from the first bin up."""
    rng = np.random.default_rng(seed)
    bins = length // 2 + 1
    frequency = np.arange(bins) * fs / length
    density = np.zeros(bins)
    density[1:] = coefficient / frequency[1:]
    scale = np.sqrt(density * length * fs / 4)
    spectrum = (rng.normal(size=bins) + 1j * rng.normal(size=bins)) * scale
    return np.fft.irfft(spectrum, length)


def noise_bandwidth1(params):
    """Noise bandwidth of OTA1 in its p2 loop: pi/2 of the loop's unity-gain frequency."""
    return math.pi / 2 * params.beta1 * params.gbw1


def input_noise(params, length, effects):
    """Noise of the first stage referred to the input, by source, in volts."""
    kt = BOLTZMANN * params.kelvin
    terms = {}
    if effects.ktc:
        # Cs1 samples in p1 and in p2 on both sides, 4 kT / Cs1 differential a cycle.
        terms["ktc1"] = white_noise(SEEDS["ktc1"], 4 * kt / params.cs1, length)
    if effects.thermal:
        # OTA1's white noise is sampled at the end of p2 from its whole loop bandwidth.
        terms["thermal"] = white_noise(SEEDS["thermal"],
                                       params.white1 * noise_bandwidth1(params), length)
    if effects.flicker:
        terms["flicker"] = flicker_noise(SEEDS["flicker"], params.flicker1, length)
    return terms


def stage2_noise(params, length, effects):
    """kT/C of Cs2 and Cd2, as the charge they add to the second integrator, in volts."""
    if not effects.ktc:
        return np.zeros(length)
    kt = BOLTZMANN * params.kelvin
    rng = np.random.default_rng(SEEDS["ktc2"])
    sampled = rng.normal(0.0, math.sqrt(4 * kt / params.cs2), length)
    dac = rng.normal(0.0, math.sqrt(4 * kt / params.cd2), length)
    return params.a2 * sampled + params.b2 * dac


def stage2_referred(params, noise):
    """Stage-2 charge noise referred to the input: the loop shapes it by (1 - 1/z) / (a1 a2)."""
    return np.diff(noise, prepend=0.0) / (params.a1 * params.a2)


# the loop

@dataclass
class Run:
    bits: np.ndarray
    y1_peak: float
    y2_peak: float
    clipped: int
    noise1: dict
    noise2: np.ndarray


def simulate(params, u, effects=Effects()):
    """Decisions (+1, -1) for the input samples u (V); u holds one sample more than the run,
    for the feedthrough of the last move."""
    length = len(u) - 1
    u = np.asarray(u, dtype=float)

    noise1 = input_noise(params, length, effects)
    noise2 = stage2_noise(params, length, effects)
    total1 = sum(noise1.values()) if noise1 else np.zeros(length)

    # charge of each cycle's sample, in volts at o1
    linear = params.sampler[1]
    if effects.sampler:
        charge1 = np.polyval(params.sampler[::-1], u[:-1]) + params.feedthrough1 * np.diff(u)
    else:
        charge1 = params.sampler[0] + linear * u[:-1]
    charge1 = (charge1 + linear * total1).tolist()
    charge2_noise = noise2.tolist()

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
    limit = swing_limit(params.vdd)
    a2, offset2, dac1, dac2 = params.a2, params.offset2, params.dac1, params.dac2

    bits = np.empty(length)
    y1 = y2 = 0.0
    v = 1.0
    y1_peak = y2_peak = 0.0
    clipped = 0
    for n in range(length):
        v = 1.0 if y2 > threshold + hysteresis * v else -1.0
        bits[n] = v

        # second integrator, from the y1 that Cs2 sampled in p1
        rhs = y2 + keep2 * error2(y2) + a2 * y1 + offset2 - dac2 * v + charge2_noise[n]
        y2_next = rhs - join2 * error2(rhs)
        y2_next = rhs - join2 * error2(y2_next)

        # first integrator
        rhs = y1 + keep1 * error1(y1) + charge1[n] - dac1 * v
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
               noise2=noise2)


def ones_density(params, u_fs, cycles=16384, effects=Effects.none(gain1=True, gain2=True,
                                                                    sampler=True,
                                                                    comparator=True)):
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
                      ci2=0.6e-12, threshold=0.0, hysteresis=0.0)
