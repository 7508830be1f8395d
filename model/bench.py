"""The model bench: the peak SNDR at one corner, and where its dB go."""
import json
import math
import os
import resource
import sys
import time
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

from . import blocks, loop, sinc3, spectrum
from .blocks import VREF

LENGTH = 2 ** 16
TONE = 1e3
LEVELS_DBFS = (-5, -4, -3, -2, -1)

# each level is read as the mean over this many records, each with its own noise seeds
SEED_COUNT = 3


def tone(level_dbfs, length=LENGTH):
    """Coherent tone near 1 kHz, in volts, with one sample more for the feedthrough."""
    k = spectrum.tone_bin(TONE, length)
    amplitude = VREF * 10 ** (level_dbfs / 20)
    return k, amplitude * np.sin(2 * np.pi * k * np.arange(length + 1) / length)


def scale(params):
    """Power gain from the input to the bitstream in volts: the loop holds dac1 v against the
    sampler's charge, so bits Vref follow the input times sampler gain over a1."""
    return (params.sampler[1] / params.a1) ** 2


def read_run(params, level_dbfs, effects, seed=0):
    """One record at one level; its noise is counted from 1 Hz."""
    k, u = tone(level_dbfs)
    run = loop.simulate(params, u, effects, seed)
    below = scale(params) * loop.below_band(params, effects, LENGTH)
    return run, spectrum.read(run.bits * VREF, k, below=below)


def read_level(params, level_dbfs, effects=loop.Effects()):
    """Records of one level over the fixed seeds; the mean SNDR and its spread."""
    runs = [read_run(params, level_dbfs, effects, seed) for seed in range(SEED_COUNT)]
    sndr = [reading.sndr_db for _, reading in runs]
    return float(np.mean(sndr)), max(sndr) - min(sndr), runs


def dbc(power, signal):
    return 10 * math.log10(max(power / signal, 1e-30))


def counted(params, x, only):
    """In-band power of injected input-referred noise in the bitstream's volts, from 1 Hz."""
    return scale(params) * (spectrum.band_power(x)
                            + loop.below_band(params, loop.Effects.none(**{only: True}),
                                              LENGTH))


def terms(params, level_dbfs, runs):
    """In-band power of each error, in dB under the tone at this level.

    Quantisation is the ideal loop's noise with the measured coefficients. Noise terms are the
    power of the injected samples in the band from 1 Hz, referred to the input. Distortion
    terms are the power in harmonics 2 to 5 of a run with that error alone; the ideal loop's
    own power there is returned with them as their floor. The chopped offset is read as the
    change of the in-band noise and distortion over the seeds' records at this level, against
    the same records without it."""
    ideal_run, ideal = read_run(params, level_dbfs, loop.Effects.none())
    signal = ideal.signal
    found = {"quantisation": dbc(ideal.noise + ideal.distortion, signal)}

    everything = loop.Effects.none(ktc=True, thermal=True, flicker=True, chopped_flicker=True,
                                   reference=True, ota2=True)
    noise1 = loop.input_noise(params, LENGTH, everything)
    noise2 = loop.stage2_noise(params, LENGTH, everything)
    reference = loop.reference_noise(params, LENGTH, everything)
    found["ktc"] = dbc(counted(params, noise1["ktc1"], "ktc") + scale(params) * (
        spectrum.band_power(loop.stage2_referred(params, noise2["ktc2"]))), signal)
    found["ota1_thermal"] = dbc(counted(params, noise1["thermal"], "thermal"), signal)
    found["ota1_flicker_unchopped"] = dbc(counted(params, noise1["flicker"], "flicker"), signal)
    found["ota1_flicker"] = dbc(counted(params, noise1["chopped_flicker"], "chopped_flicker"),
                                signal)
    found["reference"] = dbc(counted(params, reference * ideal_run.bits, "reference"), signal)
    found["ota2"] = dbc(scale(params) * spectrum.band_power(
        loop.stage2_referred(params, noise2["ota2"])), signal)

    def in_band(reading):
        return reading.noise + reading.distortion

    without_offset = replace(loop.Effects(), chop_offset=False)
    with_offset = np.mean([in_band(reading) for _, reading in runs])
    without = np.mean([in_band(read_run(params, level_dbfs, without_offset, seed)[1])
                       for seed in range(SEED_COUNT)])
    change = 10 * math.log10(with_offset / without)
    found["chop_offset"] = dbc(with_offset - without, signal) if with_offset > without else None

    for name, only in (("ota1_droop", "gain1"), ("ota2_droop", "gain2"),
                       ("settling", "settling"), ("sampler", "sampler")):
        _, reading = read_run(params, level_dbfs, loop.Effects.none(**{only: True}))
        found[name] = dbc(reading.distortion, signal)
    return found, dbc(ideal.distortion, signal), change


def mode_figures(records, below):
    """Peak SNDR of each decimator setting over the records of each level, {level: [(run,
    reading)]}, as the mean over a level's seeds: on the bitstream over half the output rate,
    and on the sinc3 words over their whole band. below is the noise power under the first
    counted bin, added to both as in the peak."""
    if not records or not all(records.values()):
        raise ValueError("no record to read the settings on")
    for runs in records.values():
        for run, _ in runs:
            if len(run.bits) != LENGTH or not np.all(np.isfinite(run.bits)):
                raise ValueError(f"a record needs {LENGTH} finite samples, not {len(run.bits)}")
    k = spectrum.tone_bin(TONE, LENGTH)
    found = {}
    for ratio in sinc3.SETTINGS:
        band = spectrum.FS / ratio / 2
        on_bits = on_words = -math.inf
        for runs in records.values():
            bits = [spectrum.read(run.bits * VREF, k, band=band, below=below).sndr_db
                    for run, _ in runs]
            words = [spectrum.read_words(run.bits * VREF, k, ratio, below=below).sndr_db
                     for run, _ in runs]
            on_bits = max(on_bits, float(np.mean(bits)))
            on_words = max(on_words, float(np.mean(words)))
        found[ratio] = (on_bits, on_words)
    return found


def report(params):
    lines = []

    def put(name, value, digits=4):
        lines.append(f"{name} = {value:.{digits}g}")

    put("a1", params.a1)
    put("sampler_gain", params.sampler[1])
    put("a2", params.a2)
    put("b2", params.b2)
    put("feedthrough1", params.feedthrough1)
    for stage, table in (("ota1", params.error1), ("ota2", params.error2)):
        output, error = table
        gain = blocks.gain_db(output, error)
        middle = len(output) // 2
        put(f"{stage}_gain_center_db", gain[middle])
        swing = np.abs(output) <= 0.32 + 1e-9
        put(f"{stage}_gain_swing_db", float(np.min(gain[swing])))
        put(f"{stage}_gain_edge_db", float(min(gain[0], gain[-1])))
    put("ota1_gbw_mhz", params.gbw1 / 1e6)
    put("ota1_input_cap_ff", params.input_cap1 * 1e15)
    put("ota1_slew_v_us", params.slew1 / 1e6)
    put("int1_step_v", params.step1)
    put("int1_kick", params.kick1)
    put("int1_settle_ns", params.settle1 * 1e9)
    tau_step = loop.tau_from_step(params.slew1, params.kick1, params.step1, params.settle1)
    put("int1_tau_gbw_ns", loop.tau_from_gbw(params) * 1e9)
    put("int1_tau_step_ns", tau_step * 1e9)
    put("ota1_white_nv", math.sqrt(params.white1) * 1e9)
    put("ota1_flicker_nv_at_1khz", math.sqrt(params.flicker1 / 1e3) * 1e9)
    put("ota1_chopped_flicker_nv", math.sqrt(params.chopped1) * 1e9)
    put("ota1_chop_offset_mv", params.chop_offset1 * 1e3)
    put("ota2_gbw_mhz", params.gbw2 / 1e6)
    put("ota2_white_nv", math.sqrt(params.white2) * 1e9)
    put("ota2_flicker_nv_at_1khz", math.sqrt(params.flicker2 / 1e3) * 1e9)
    put("reference_nv", math.sqrt(params.reference) * 1e9)
    put("reference_sampled_uv", math.sqrt(params.reference * loop.noise_bandwidth1(params))
        * 1e6)
    put("reference_allowed_sampled_uv", loop.reference_allowed(params) * 1e6)
    put("comparator_offset_mv", params.threshold * 1e3)
    put("comparator_hysteresis_mv", params.hysteresis * 1e3)
    put("cs1_pf", params.cs1 * 1e12)
    put("cs2_pf", params.cs2 * 1e12)
    put("cd2_pf", params.cd2 * 1e12)
    for name, value in params.notes.items():
        put(name, value)
    return lines


def save(params, path):
    """The measured parameters as JSON, for the datasheet's plots (doc/plots.py)."""
    values = {}
    for item in fields(params):
        value = getattr(params, item.name)
        if isinstance(value, np.ndarray):
            value = value.tolist()
        elif isinstance(value, tuple):
            value = [np.asarray(part).tolist() for part in value]
        values[item.name] = value
    path.write_text(json.dumps(values, indent=1) + "\n")


def load(path):
    values = json.loads(Path(path).read_text())
    values["sampler"] = np.array(values["sampler"])
    for key in ("error1", "error2"):
        values[key] = tuple(np.array(part) for part in values[key])
    return blocks.Parameters(**values)


def main():
    try:
        corner = blocks.Corner.from_environment()
        params = blocks.measure(corner)
    except blocks.BlockError as e:
        print(f"model: {e}", file=sys.stderr)
        print("model: a block run failed, no figure", file=sys.stderr)
        return 1

    for line in report(params):
        print(line)
    save(params, Path(os.environ["SIGNOFF_DIR"]) / "parameters.json")

    best = None
    records = {}
    for level in LEVELS_DBFS:
        mean, spread, runs = read_level(params, level)
        records[level] = runs
        print(f"sndr_m{-level}_db = {mean:.2f}")
        clipped = sum(run.clipped for run, _ in runs)
        if clipped:
            print(f"# {clipped} cycles clipped at {level} dBFS over {SEED_COUNT} records")
        if best is None or mean > best[1]:
            best = (level, mean, spread, runs)
    level, mean, spread, runs = best

    def average(name):
        return 10 * math.log10(np.mean([getattr(r, name) / r.signal for _, r in runs]))

    print(f"peak_level_dbfs = {level}")
    print(f"peak_y1_of_vref = {max(run.y1_peak for run, _ in runs) / VREF:.3f}")
    print(f"peak_y2_of_vref = {max(run.y2_peak for run, _ in runs) / VREF:.3f}")
    print(f"peak_noise_dbc = {average('noise'):.2f}")
    print(f"peak_distortion_dbc = {average('distortion'):.2f}")
    found, floor, change = terms(params, level, runs)
    for name, value in found.items():
        if value is None:
            print(f"# term_{name}_dbc: no rise of the in-band power")
        else:
            print(f"term_{name}_dbc = {value:.2f}")
    print(f"chop_offset_change_db = {change:.3f}")
    print(f"harmonics_floor_dbc = {floor:.2f}")

    # decimator settings, on the records already made
    start = time.process_time()
    below = scale(params) * loop.below_band(params, loop.Effects(), LENGTH)
    for ratio, (on_bits, on_words) in mode_figures(records, below).items():
        print(f"sndr_bits_osr{ratio}_db = {on_bits:.2f}")
        print(f"sndr_words_osr{ratio}_db = {on_words:.2f}")
    print(f"modes_cpu_s = {time.process_time() - start:.2f}")

    cpu = sum(u.ru_utime + u.ru_stime for u in (resource.getrusage(resource.RUSAGE_SELF),
                                               resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"model_cpu_s = {cpu:.1f}")
    print(f"peak_sndr_spread_db = {spread:.2f}")
    print(f"peak_sndr_db = {mean:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
