"""Block runs of the model: short ngspice decks at one corner, and what is read from them."""
import math
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"

PERIOD = 390.625e-9
EDGE = 0.2e-9
VREF = 0.4
VCM_IN = 0.6

# on and off times of each phase in a cycle, from the rise of p1
PHASES = {
    "p1": (0.0, 193.0e-9),
    "p1d": (0.5e-9, 193.5e-9),
    "p2": (195.3e-9, 388.6e-9),
    "p2d": (195.8e-9, 389.1e-9),
}

# release of the rest state: p2 and p2d open, then p1d closes
RELEASE = {"p2": 1.0e-9, "p2d": 1.5e-9, "p1d": 3.0e-9}

# the integrator decks hand their phases to the clock generator here, once the released
# phases have reached the levels that it drives in its first p1
HANDOVER = 5.0e-9

# levels and decisions change early in p1, while the input switches track
CHANGE_AT = 20e-9
READ_AT = 190e-9

# first integrator: input in units of full scale and decision (+1 subtracts +Vref) each cycle
# Pairs of opposite levels keep o1 within -0.1 to 0.2 V; the third cycle is a full-scale step.
# The input's last level is held through the closing p1, where o1 is read once more.
# The chop state turns every cycle, so the pairs alternate which sign comes first: with +x
# always in the even cycles, a step that alternates with the chop state looked to the fit like
# an odd function of the input, and read as a sampler's third and fifth order.
INTEGRATOR1_CYCLES = [(0.0, 1), (0.0, -1), (1.0, -1), (-1.0, 1), (-0.75, -1), (0.75, 1),
                      (0.5, -1), (-0.5, 1), (-0.25, -1), (0.25, 1)]
INTEGRATOR1_CLOSING = 0.0

# second integrator: o1 in volts differential and decision
INTEGRATOR2_CYCLES = [(0.0, 1), (0.0, -1), (0.2, -1), (-0.2, 1), (0.1, 1), (-0.1, -1)]

# comparator ramp: steps of 0.25 mV from -3 mV up to 3 mV and back
COMPARATOR_STEP = 0.25e-3
COMPARATOR_SPAN = 3e-3
COMPARATOR_P1_DELAY = 10e-9

# OTA sweeps: differential output from -0.48 V to 0.48 V in nine points
SWEEP = (-0.48, 0.48, 0.12)

# OTA2's input capacitance, an estimate: half of OTA1's input pair
INPUT_CAP2 = 0.1e-12

# OTA2's p2 load in its .ac and .noise: Ci2 in series with Cs2, Cd2 and its input, the CMFB's
# sense capacitor and the comparator's input, an estimate
LOAD2 = 0.45e-12

# integrating capacitors, in unit cells of the kit's cap_cmim at the corner
CI1_UNITS = 16
CI2_UNITS = 1

# OTA1's offset, chopped to a square wave at fs/2
# No block run has mismatch, so the amplitude is the 3 sigma of the unchopped offset that the
# integrator1 bench read over 8 mismatch samples at tt (-5.51 to 4.48 mV about its mean).
CHOP_OFFSET = 5e-3
CHOP_FREQUENCY = 0.5 / PERIOD

# source resistance of refp and of refn in the benches
REFERENCE_RESISTANCE = 20.0

BOLTZMANN = 1.380649e-23


class BlockError(Exception):
    """A block run failed, or left an output that is missing or cannot be read."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                       temp=float(os.environ["SIGNOFF_TEMP"]),
                       header=Path(os.environ["SIGNOFF_HEADER"]),
                       netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                       folder=Path(os.environ["SIGNOFF_DIR"]))
        except (KeyError, ValueError) as e:
            raise BlockError(f"the corner's environment is incomplete: {e}")


@dataclass
class Parameters:
    """All that the loop's equations take from the block runs at one corner."""
    corner: str
    vdd: float
    kelvin: float
    sampler: np.ndarray          # polynomial of the charge per cycle (V at o1) in the input (V)
    dac1: float                  # o1 step of one DAC decision, V
    feedthrough1: float          # o1 step per volt of input change between samples
    a2: float
    offset2: float               # o2 step at zero o1 and a balanced DAC, V
    dac2: float                  # o2 step of one DAC decision, V
    error1: tuple                # OTA1 table: outputs (V) and summing-node errors (V)
    error2: tuple
    gbw1: float                  # Hz, with its p2 load
    input_cap1: float            # F, each input of OTA1
    slew1: float                 # V/s, differential
    kick1: float                 # wrong-way travel of o1 at p2d, as a share of the step
    step1: float                 # V, the full-scale step of the drawn core's run
    settle1: float               # s, to 0.1 % of that step
    white1: float                # V^2/Hz, OTA1 input-referred
    flicker1: float              # V^2, OTA1 input-referred flicker density times frequency
    ci1: float                   # F
    ci2: float                   # F
    threshold: float             # comparator offset, V
    hysteresis: float            # V, added to the threshold after a one, taken off after a zero
    chopped1: float = 0.0        # V^2/Hz, in-band density that chopping leaves of the flicker
    chop_offset1: float = CHOP_OFFSET
    white2: float = 0.0          # V^2/Hz, OTA2 input-referred
    flicker2: float = 0.0        # V^2, OTA2 flicker density times frequency
    gbw2: float = 0.0            # Hz, with its p2 load
    reference: float = 0.0       # V^2/Hz, differential white density of refp - refn
    notes: dict = field(default_factory=dict)

    @property
    def a1(self):
        return self.dac1 / VREF

    @property
    def b2(self):
        return self.dac2 / VREF

    @property
    def cs1(self):
        return self.a1 * self.ci1

    @property
    def cs2(self):
        return self.a2 * self.ci2

    @property
    def cd2(self):
        return self.b2 * self.ci2

    @property
    def beta1(self):
        return self.ci1 / (self.ci1 + self.cs1 + self.input_cap1)

    @property
    def beta2(self):
        return self.ci2 / (self.ci2 + self.cs2 + self.cd2 + INPUT_CAP2)


# deck text

def fill(template, **values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.replace("$&", ""):
        left = sorted({part.split("@")[0] for part in text.split("@")[1::2]})
        raise BlockError(f"deck placeholders left unfilled: {left}")
    return text


def pwl(points):
    """PWL text from (time, level) corners; levels may be SPICE expressions."""
    return " ".join(f"{t:.7e} {v}" for t, v in points)


def steps(levels, start):
    """Corners of a waveform that takes levels[n] from start + (n - 1) T on, with 1 ns ramps."""
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        t = start + (n - 1) * PERIOD
        points += [(t, levels[n - 1]), (t + 1e-9, levels[n])]
    return points


def phase(name, cycles, rest_state=True, delay=0.0):
    """Corners of one phase over a number of cycles, high as {vdd} and low as 0. From the rest
    state, p1, p2 and p2d start closed, p2 and p2d open at once and p1d closes after them."""
    on, off = PHASES[name]
    high, low = "{vdd}", "0"
    level = high if rest_state and name in ("p1", "p2", "p2d") else low
    events = []
    if rest_state and name in RELEASE:
        events.append((RELEASE[name], high if name == "p1d" else low))
    for n in range(cycles):
        rise = n * PERIOD + on + delay
        if rest_state and n == 0 and name == "p1d":
            rise = RELEASE[name]
        events += [(rise, high), (n * PERIOD + off + delay, low)]

    points = [(0.0, level)]
    for t, new in sorted(events, key=lambda event: event[0]):
        if new != level:
            points += [(t, level), (t + EDGE, new)]
            level = new
    return points


def complement(points):
    flip = {"{vdd}": "0", "0": "{vdd}"}
    return [(t, flip[v]) for t, v in points]


def phase_sources(cycles, rest_state=True, names=("p1", "p1d", "p2", "p2d"), delay=0.0):
    sources = {}
    for name in names:
        wave = phase(name, cycles, rest_state, delay)
        sources[name] = pwl(wave)
        sources[name + "b"] = pwl(complement(wave))
    return sources


def rest_sources():
    """Waveforms that hold p2, p2d and p1d in the rest state and release them, with their
    complements; each ends at the level that the clock generator drives in its first p1."""
    sources = {}
    for name in ("p2", "p2d", "p1d"):
        start, end = ("0", "{vdd}") if name == "p1d" else ("{vdd}", "0")
        wave = [(0.0, start), (RELEASE[name], start), (RELEASE[name] + EDGE, end)]
        sources["rest_" + name] = pwl(wave)
        sources["rest_" + name + "b"] = pwl(complement(wave))
    return sources


def clock_sources(rest=True):
    """Clock generator's clk, high from t = 0 so that it starts in p1, and the handover of the
    rest state."""
    sources = {"clk": (f"pulse({{vdd}} 0 {PERIOD / 2 - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
                       f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})"),
               "handover": pwl([(0.0, "0"), (HANDOVER, "0"), (HANDOVER + EDGE, "{vdd}")])}
    if rest:
        sources.update(rest_sources())
    return sources


def decision_sources(decisions):
    """d and db: decision n holds from early in cycle n, as the latch would give it."""
    d = ["{vdd}" if v > 0 else "0" for v in decisions]
    db = ["0" if v > 0 else "{vdd}" for v in decisions]
    return {"d": pwl(steps(d, PERIOD + CHANGE_AT)), "db": pwl(steps(db, PERIOD + CHANGE_AT))}


# running ngspice

def run_deck(corner, name, text, timeout=600):
    """Write and run one deck in its own folder under the corner's folder; return the folder."""
    folder = corner.folder / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BlockError("ngspice is not on PATH")
    try:
        out = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran past {timeout} s")
    log = out.stdout + out.stderr
    (folder / "deck.log").write_text(log)
    if out.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {out.returncode}; see {folder}/deck.log")
    for sign in ("Error", "error:", "Timestep too small", "simulation(s) aborted",
                 "doAnalyses: ", "no simulations run"):
        for line in log.splitlines():
            if sign in line and "Warning" not in line:
                raise BlockError(f"{name}: {line.strip()} (see {folder}/deck.log)")
    return folder


def read_columns(path, columns):
    """Rows of a wrdata file as an array of `columns` numbers each; BlockError on any flaw."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise BlockError(f"cannot read {path}: {e.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != columns:
            raise BlockError(f"{path}:{number}: {len(parts)} columns, {columns} expected")
        try:
            row = [float(p) for p in parts]
        except ValueError:
            raise BlockError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(x) for x in row):
            raise BlockError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise BlockError(f"{path}: no data")
    return np.array(rows)


# OTAs

def sweep_points():
    low, high, step = SWEEP
    return f"{low} {high} {step}"


def read_sweep(path, vdd):
    """Output and summing-node error of each sweep point; the common mode must be held."""
    table = read_columns(path, 6)
    output, error, common = table[:, 1], table[:, 3], table[:, 5]
    points = round((SWEEP[1] - SWEEP[0]) / SWEEP[2]) + 1
    if len(output) != points:
        raise BlockError(f"{path}: {len(output)} sweep points, {points} expected")
    targets = np.linspace(SWEEP[0], SWEEP[1], points)
    if np.max(np.abs(output - targets)) > 1e-3:
        raise BlockError(f"{path}: the servo did not hold the outputs within 1 mV")
    if np.max(np.abs(common - vdd / 2)) > 1e-3:
        raise BlockError(f"{path}: the output common mode left vcmo by more than 1 mV")
    if np.any(np.diff(error) <= 0):
        raise BlockError(f"{path}: the error does not rise with the output")
    return output, error


def gain_db(output, error):
    """Small-signal gain at each point, from the slope of a cubic spline through the error."""
    slope = CubicSpline(output, error)(output, 1)
    return 20 * np.log10(1 / slope)


def unity_crossing(frequency, magnitude):
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) != 1 or not above[0]:
        raise BlockError(f"the gain crosses unity {len(falls)} times going down, once expected")
    k = falls[0]
    share = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    return math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))


def fit_noise(frequency, density):
    """White density and flicker coefficient of S(f) = white + flicker / f, weighted to fit
    each point in proportion."""
    power = density ** 2
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white <= 0 or flicker < 0:
        raise BlockError(f"the noise does not fit white plus 1/f (white {white:.3g}, "
                         f"flicker {flicker:.3g})")
    return white, flicker


# OTA1's small-signal runs: gain-bandwidth with its p2 load, input capacitance, unit
# capacitors, and noise referred to its input
OTA1_SMALL_SIGNAL = """op
ac dec 20 1k 1g
wrdata ac.txt v(outp,outn) i(vsig) i(vunit1) i(vunit2)
noise v(outp,outn) vsig dec 10 10 100meg
setplot noise1
wrdata noise.txt inoise_spectrum"""


def run_ota1_sweep(corner):
    template = (DECKS / "ota1.sp").read_text()
    text = fill(template, header=corner.header, root=ROOT, sweep=sweep_points(), small_signal="")
    folder = run_deck(corner, "ota1_sweep", text)
    return dict(error1=read_sweep(folder / "sweep.txt", corner.vdd))


def run_ota1(corner):
    template = (DECKS / "ota1.sp").read_text()
    text = fill(template, header=corner.header, root=ROOT, sweep=sweep_points(),
                small_signal=OTA1_SMALL_SIGNAL)
    folder = run_deck(corner, "ota1", text)
    output, error = read_sweep(folder / "sweep.txt", corner.vdd)

    # frequency, real and imaginary part of each vector
    ac = read_columns(folder / "ac.txt", 12)
    frequency = ac[:, 0]
    gain = np.hypot(ac[:, 1], ac[:, 2])
    gbw = unity_crossing(frequency, gain)
    at = int(np.argmin(np.abs(frequency - 1e6)))
    omega = 2 * math.pi * frequency[at]
    input_cap = abs(complex(ac[at, 4], ac[at, 5])) / omega
    unit1 = abs(complex(ac[at, 7], ac[at, 8])) / omega
    unit2 = abs(complex(ac[at, 10], ac[at, 11])) / omega

    table = read_columns(folder / "noise.txt", 2)
    band = (table[:, 0] >= 10) & (table[:, 0] <= 1e6)
    white, flicker = fit_noise(table[band, 0], table[band, 1])
    return dict(error1=(output, error), gbw1=gbw, input_cap1=input_cap, white1=white,
                flicker1=flicker,
                chopped1=chopped_flicker(table[:, 0], table[:, 1], white, flicker),
                ci1=CI1_UNITS * unit1, ci2=CI2_UNITS * unit2)


def chopped_flicker(frequency, density, white, flicker, chop=CHOP_FREQUENCY, highest=999):
    """In-band density of the flicker that a square-wave chopper at `chop` leaves: the flicker
    part of the density at each odd harmonic k of the chop frequency, weighted 8 / (pi k)^2.
    The measured density is read up to its last point, the fitted 1/f beyond it."""
    if frequency[-1] < 10 * chop:
        raise BlockError(f"the noise run ends at {frequency[-1]:.3g} Hz, under ten times the "
                         f"chop frequency")
    order = np.arange(1, highest + 1, 2)
    at = order * chop
    inside = at <= frequency[-1]
    measured = np.exp(np.interp(np.log(at[inside]), np.log(frequency), np.log(density ** 2)))
    part = np.concatenate([np.maximum(measured - white, 0.0), flicker / at[~inside]])
    return float(np.sum(8 / (math.pi * order) ** 2 * part))


# OTA2's small-signal runs: gain-bandwidth with its p2 load, and noise referred to its input
OTA2_SMALL_SIGNAL = """op
ac dec 20 1k 1g
wrdata ac.txt v(outp,outn)
noise v(outp,outn) vsig dec 10 10 10meg
setplot noise1
wrdata noise.txt inoise_spectrum"""


def run_ota2(corner):
    template = (DECKS / "ota2.sp").read_text()
    text = fill(template, header=corner.header, netlist=corner.netlist, sweep=sweep_points(),
                small_signal=OTA2_SMALL_SIGNAL, load=f"{LOAD2:.4g}")
    folder = run_deck(corner, "ota2", text)
    output, error = read_sweep(folder / "sweep.txt", corner.vdd)
    ac = read_columns(folder / "ac.txt", 3)
    table = read_columns(folder / "noise.txt", 2)
    band = (table[:, 0] >= 10) & (table[:, 0] <= 1e6)
    white, flicker = fit_noise(table[band, 0], table[band, 1])
    return dict(error2=(output, error), gbw2=unity_crossing(ac[:, 0], np.hypot(ac[:, 1],
                                                                             ac[:, 2])),
                white2=white, flicker2=flicker)


def output_resistance2(gbw2, ci2):
    """Closed-loop output resistance of the second integrator in p1, 1 / (beta gm), with gm
    from the gain-bandwidth into its load and Ci2 with OTA2's input as the only feedback."""
    gm = 2 * math.pi * gbw2 * LOAD2
    beta = ci2 / (ci2 + INPUT_CAP2)
    return 1 / (beta * gm)


# integrators

def read_at_ends_of_p1(wave, cycles):
    """Differential output at the end of p1 of cycles 0 to `cycles`."""
    time, value = wave[:, 0], wave[:, 1]
    at = np.arange(cycles + 1) * PERIOD + READ_AT
    if time[-1] < at[-1]:
        raise BlockError(f"the run ends at {time[-1]:.4g} s, before the last reading")
    return np.interp(at, time, value)


def corrected_steps(outputs, error_table, joined, parasitic):
    """Charge moved in each cycle, in volts at the output. The summing node holds the OTA's
    error e(y), so y + (1 + cp) e(y) is kept through p1, and the capacitors that join the node
    in p2 (their sum over Ci is `joined`) hold back joined e(y') of the charge."""
    output, error = error_table
    if np.max(np.abs(outputs)) > np.max(np.abs(output)):
        raise BlockError("an integrator output left the range of its OTA's sweep")
    e = CubicSpline(output, error)(outputs)
    return np.diff(outputs) + (1 + joined + parasitic) * e[1:] - (1 + parasitic) * e[:-1]


def fit_integrator1(readings, error_table, parasitic):
    """Sampler polynomial (o1 step against input, V), DAC step, input feedthrough and the step
    that alternates with the chop state.

    The left plates of Cs1 reach the summing nodes through about 1.5 fF of wiring in the
    drawn core. Each reading at the end of p1 holds the plates' move to the next input, so a
    cycle moves f (u[n+1] - u[n]) besides its charge; the fit takes f as a column of its own.
    The chopped OTA1 moves o1 by +c in one chop state and -c in the other, (-1)^n c in cycle
    n; that column keeps the chopped offset, which the model adds as a term of its own, out of
    the sampler's polynomial."""
    levels = np.array([u for u, _ in INTEGRATOR1_CYCLES] + [INTEGRATOR1_CLOSING]) * VREF
    decisions = np.array([v for _, v in INTEGRATOR1_CYCLES], dtype=float)
    moved = corrected_steps(readings, error_table, 0.25, parasitic)
    u = levels[:-1]
    chop = np.array([(-1.0) ** n for n in range(len(u))])
    basis = np.column_stack([u ** k for k in range(6)] + [-decisions, np.diff(levels), chop])
    solution, *_ = np.linalg.lstsq(basis, moved, rcond=None)
    residual = moved - basis @ solution
    return (solution[:6], solution[6], solution[7], solution[8],
            float(np.max(np.abs(residual))))


def fit_integrator2(readings, error_table, parasitic):
    levels = np.array([x for x, _ in INTEGRATOR2_CYCLES])
    decisions = np.array([v for _, v in INTEGRATOR2_CYCLES], dtype=float)
    moved = corrected_steps(readings, error_table, 0.75, parasitic)
    basis = np.column_stack([np.ones_like(levels), levels, -decisions])
    (offset, a2, dac), *_ = np.linalg.lstsq(basis, moved, rcond=None)
    residual = moved - basis @ np.array([offset, a2, dac])
    return offset, a2, dac, float(np.max(np.abs(residual)))


def step_response(wave, cycle):
    """Slew rate, wrong-way kick and 0.1 % settling time of o1 in the p2 of one cycle."""
    time, value = wave[:, 0], wave[:, 1]
    start = cycle * PERIOD + PHASES["p2"][0]
    end = cycle * PERIOD + PHASES["p2"][1]
    before = np.interp(start - 2e-9, time, value)
    final = np.interp(end - 1e-9, time, value)
    step = final - before
    inside = (time >= start) & (time <= end - 1e-9)
    t, y = time[inside], value[inside]
    if len(t) < 20:
        raise BlockError("too few time points in the step")
    grid = np.arange(start, end - 1e-9, 0.1e-9)
    y_grid = np.interp(grid, t, y)
    travel = (y_grid - before) * np.sign(step)
    turn = int(np.argmin(travel))
    kick = max(0.0, -float(travel[turn])) / abs(step)
    # slew: the steepest 1 ns toward the final value once the p2d kick has turned
    rate = (travel[turn + 10:] - travel[turn:-10]) / 1e-9
    slew = float(np.max(rate))
    outside = np.nonzero(np.abs(y_grid - final) > 1e-3 * abs(step))[0]
    settle = (grid[outside[-1]] - start) if len(outside) else 0.0
    return step, slew, kick, settle


def run_cycles(corner, name, sources, cycles):
    """Run an integrator's deck for its cycles; its wave and the readings at the ends of p1."""
    stop = cycles * PERIOD + READ_AT + 2e-9
    template = (DECKS / f"{name}.sp").read_text()
    text = fill(template, header=corner.header, netlist=corner.netlist, stop=f"{stop:.4e}",
                **sources)
    folder = run_deck(corner, name, text)
    wave = read_columns(folder / "output.txt", 2)
    return wave, read_at_ends_of_p1(wave, cycles)


def run_integrator1(corner, error1, parasitic):
    cycles = len(INTEGRATOR1_CYCLES)
    levels = [u for u, _ in INTEGRATOR1_CYCLES] + [INTEGRATOR1_CLOSING]
    sources = clock_sources()
    sources.update(decision_sources([v for _, v in INTEGRATOR1_CYCLES] + [1]))
    inp = [f"{VCM_IN + u * VREF / 2:.6f}" for u in levels]
    inn = [f"{VCM_IN - u * VREF / 2:.6f}" for u in levels]
    sources["inp"] = pwl(steps(inp, PERIOD + CHANGE_AT))
    sources["inn"] = pwl(steps(inn, PERIOD + CHANGE_AT))
    wave, readings = run_cycles(corner, "integrator1", sources, cycles)

    sampler, dac1, feedthrough, chop_step, residual = fit_integrator1(readings, error1, parasitic)
    if not 0.05 < dac1 < 0.5:
        raise BlockError(f"integrator1: DAC step of {dac1:.4g} V, far from 0.1 V")
    full_step = int(np.argmax(np.abs(np.diff(readings))))
    step, slew, kick, settle = step_response(wave, full_step)
    return dict(sampler=sampler, dac1=dac1, feedthrough1=feedthrough, slew1=slew, kick1=kick,
                step1=step, settle1=settle,
                notes={"integrator1_fit_residual_uv": residual * 1e6,
                       "integrator1_chop_step_uv": chop_step * 1e6})


def run_integrator2(corner, error2, ci2):
    cycles = len(INTEGRATOR2_CYCLES)
    levels = [x for x, _ in INTEGRATOR2_CYCLES]
    sources = clock_sources()
    sources.update(decision_sources([v for _, v in INTEGRATOR2_CYCLES] + [1]))
    half = corner.vdd / 2
    sources["o1p"] = pwl(steps([f"{half + x / 2:.6f}" for x in levels], PERIOD + CHANGE_AT))
    sources["o1n"] = pwl(steps([f"{half - x / 2:.6f}" for x in levels], PERIOD + CHANGE_AT))
    _, readings = run_cycles(corner, "integrator2", sources, cycles)
    offset, a2, dac2, residual = fit_integrator2(readings, error2, INPUT_CAP2 / ci2)
    return dict(offset2=offset, a2=a2, dac2=dac2,
                notes={"integrator2_fit_residual_uv": residual * 1e6})


# comparator

def comparator_levels():
    up = np.arange(-COMPARATOR_SPAN, COMPARATOR_SPAN + COMPARATOR_STEP / 2, COMPARATOR_STEP)
    return np.concatenate([up, up[::-1]])


def read_threshold(decisions, levels):
    """Threshold on the way up and on the way down, each midway between the levels about the
    one change of decision; the decision must follow the sign of the input."""
    half = len(levels) // 2
    up, down = decisions[:half], decisions[half:]
    if up[0] or not up[-1] or not down[0] or down[-1]:
        raise BlockError("comparator: the decisions do not span the ramp, or are inverted")
    if np.count_nonzero(np.diff(up.astype(int))) != 1 or np.count_nonzero(
            np.diff(down.astype(int))) != 1:
        raise BlockError("comparator: more than one change of decision on a ramp")
    k = int(np.argmax(up))
    rising = (levels[k - 1] + levels[k]) / 2
    j = half + int(np.argmin(down))
    falling = (levels[j - 1] + levels[j]) / 2
    return round((rising + falling) / 2, 9), round((falling - rising) / 2, 9)


def run_comparator(corner, resistance):
    levels = comparator_levels()
    cycles = len(levels)
    half = corner.vdd / 2
    sources = phase_sources(cycles, rest_state=False, names=("p1",), delay=COMPARATOR_P1_DELAY)
    # each level is set while p1 is low, 300 ns into the cycle before
    sources["o2p"] = pwl(steps([f"{half + x / 2:.7f}" for x in levels], 300e-9))
    sources["o2n"] = pwl(steps([f"{half - x / 2:.7f}" for x in levels], 300e-9))
    stop = cycles * PERIOD
    template = (DECKS / "comparator.sp").read_text()
    text = fill(template, header=corner.header, netlist=corner.netlist, stop=f"{stop:.4e}",
                resistance=f"{resistance:.4g}", **sources)
    folder = run_deck(corner, "comparator", text)
    wave = read_columns(folder / "output.txt", 2)
    at = np.arange(cycles) * PERIOD + COMPARATOR_P1_DELAY + 150e-9
    if wave[-1, 0] < at[-1]:
        raise BlockError("comparator: the run ends before the last decision")
    decisions = np.interp(at, wave[:, 0], wave[:, 1]) > half
    threshold, hysteresis = read_threshold(decisions, levels)
    return dict(threshold=threshold, hysteresis=hysteresis)


def measure(corner):
    """Every block run of one corner, in order; the first failure raises BlockError."""
    ota1 = run_ota1(corner)
    ota2 = run_ota2(corner)
    integrator1 = run_integrator1(corner, ota1["error1"], ota1["input_cap1"] / ota1["ci1"])
    integrator2 = run_integrator2(corner, ota2["error2"], ota1["ci2"])
    comparator = run_comparator(corner, output_resistance2(ota2["gbw2"], ota1["ci2"]))
    notes = {**integrator1.pop("notes"), **integrator2.pop("notes")}
    values = {**ota1, **ota2, **integrator1, **integrator2, **comparator}
    kelvin = corner.temp + 273.15
    return Parameters(corner=corner.name, vdd=corner.vdd, kelvin=kelvin,
                      reference=2 * 4 * BOLTZMANN * kelvin * REFERENCE_RESISTANCE, notes=notes,
                      **values)
