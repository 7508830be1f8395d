"""Tests of what the model reads from its block runs, on made-up outputs with known answers,
and of its refusal of a missing or garbled output."""
import math

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from model import bench, blocks, density, loop
from model.blocks import PERIOD, PHASES, BlockError


def write_rows(path, rows):
    path.write_text("\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return path


# wrdata files

def test_missing_output_fails(tmp_path):
    with pytest.raises(BlockError, match="cannot read"):
        blocks.read_columns(tmp_path / "output.txt", 2)


def test_empty_output_fails(tmp_path):
    (tmp_path / "output.txt").write_text("\n")
    with pytest.raises(BlockError, match="no data"):
        blocks.read_columns(tmp_path / "output.txt", 2)


@pytest.mark.parametrize("line", ["1.0 2.0 3.0", "1.0", "1.0 abc", "1.0 nan",
                                  "Error: no such vector"])
def test_garbled_output_fails(tmp_path, line):
    (tmp_path / "output.txt").write_text(f"0.0 1.0\n{line}\n")
    with pytest.raises(BlockError):
        blocks.read_columns(tmp_path / "output.txt", 2)


# OTA sweeps

def sweep_rows(vdd=1.2, miss=0.0, cm_miss=0.0, gain=3000.0):
    points = np.linspace(-0.48, 0.48, 9)
    rows = []
    for target in points:
        output = target + miss * (target == points[-1])
        error = output / gain + 0.002 * output ** 3
        rows.append([target, output, target, error, target, vdd / 2 + cm_miss])
    return rows


def test_sweep_is_read(tmp_path):
    output, error = blocks.read_sweep(write_rows(tmp_path / "s.txt", sweep_rows()), 1.2)
    assert output[4] == pytest.approx(0, abs=1e-12)
    assert error[-1] == pytest.approx(0.48 / 3000 + 0.002 * 0.48 ** 3)
    gain = blocks.gain_db(output, error)
    assert gain[4] == pytest.approx(20 * math.log10(3000), abs=0.01)


@pytest.mark.parametrize("rows, message", [
    (sweep_rows(miss=2e-3), "did not hold the outputs"),
    (sweep_rows(cm_miss=2e-3), "common mode"),
    (sweep_rows()[:8], "8 sweep points"),
    (sweep_rows(gain=-3000.0), "does not rise"),
])
def test_sweep_not_held_fails(tmp_path, rows, message):
    with pytest.raises(BlockError, match=message):
        blocks.read_sweep(write_rows(tmp_path / "s.txt", rows), 1.2)


def test_unity_crossing_of_one_pole():
    frequency = np.geomspace(1e3, 1e9, 121)
    gain = np.abs(1e4 / (1 + 1j * frequency / 5e3))
    assert blocks.unity_crossing(frequency, gain) == pytest.approx(5e7, rel=0.005)


def test_two_unity_crossings_fail():
    frequency = np.geomspace(1e3, 1e9, 121)
    gain = np.where((frequency > 1e5) & (frequency < 1e6), 0.5, 1e4 / (1 + frequency / 5e3))
    with pytest.raises(BlockError, match="crosses unity"):
        blocks.unity_crossing(frequency, gain)


def test_noise_fit_of_white_and_flicker():
    frequency = np.geomspace(10, 1e6, 51)
    density_v = np.sqrt(2e-16 + 1.4e-10 / frequency)
    white, flicker = blocks.fit_noise(frequency, density_v)
    assert white == pytest.approx(2e-16, rel=0.01)
    assert flicker == pytest.approx(1.4e-10, rel=0.01)


# integrators: readings made by the charge balance the fit inverts

def error_table(gain=2000.0, cube=0.05):
    output = np.linspace(-0.48, 0.48, 9)
    return output, output / gain + cube * output ** 3


def readings_from(moved, table, joined, parasitic):
    """Outputs at the end of each p1 for given charges per cycle."""
    curve = CubicSpline(*table)
    y = [0.0]
    for charge in moved:
        rhs = y[-1] + (1 + parasitic) * curve(y[-1]) + charge
        nxt = rhs
        for _ in range(50):
            nxt = rhs - (1 + joined + parasitic) * curve(nxt)
        y.append(float(nxt))
    return np.array(y)


def test_integrator1_fit_recovers_its_coefficients():
    sampler = np.array([2e-5, 0.2519, 3e-4, -2e-3, 1e-3, 4e-3])
    dac, feedthrough, parasitic = 0.10074, -3e-4, 0.02
    levels = np.array([u for u, _ in blocks.INTEGRATOR1_CYCLES]
                      + [blocks.INTEGRATOR1_CLOSING]) * blocks.VREF
    decisions = np.array([v for _, v in blocks.INTEGRATOR1_CYCLES])
    moved = (np.polyval(sampler[::-1], levels[:-1]) - dac * decisions
             + feedthrough * np.diff(levels))
    table = error_table()
    readings = readings_from(moved, table, 0.25, parasitic)
    fitted, fitted_dac, fitted_feed, chop, residual = blocks.fit_integrator1(readings, table,
                                                                             parasitic)
    assert fitted == pytest.approx(sampler, abs=1e-8)
    assert fitted_dac == pytest.approx(dac, rel=1e-6)
    assert fitted_feed == pytest.approx(feedthrough, rel=1e-4)
    assert abs(chop) < 1e-9
    assert residual < 1e-9


@pytest.mark.parametrize("step", [6e-6, -6e-6])
def test_integrator1_fit_keeps_the_chop_step_out_of_the_sampler(step):
    # a step of +-6 uV that turns with the chop state, with a linear sampler
    sampler = np.array([1e-4, 0.252, 0, 0, 0, 0])
    dac, feedthrough, parasitic = 0.1008, -3e-4, 0.02
    levels = np.array([u for u, _ in blocks.INTEGRATOR1_CYCLES]
                      + [blocks.INTEGRATOR1_CLOSING]) * blocks.VREF
    decisions = np.array([v for _, v in blocks.INTEGRATOR1_CYCLES])
    turns = np.array([(-1.0) ** n for n in range(len(decisions))])
    moved = (np.polyval(sampler[::-1], levels[:-1]) - dac * decisions
             + feedthrough * np.diff(levels) + step * turns)
    table = error_table()
    readings = readings_from(moved, table, 0.25, parasitic)
    fitted, _, _, chop, _ = blocks.fit_integrator1(readings, table, parasitic)
    assert chop == pytest.approx(step, rel=1e-4)
    assert fitted[2:] == pytest.approx(np.zeros(4), abs=1e-7)


def test_integrator1_levels_meet_both_chop_states_with_either_sign():
    # positive levels in even and in odd cycles, so a step that turns with the chop state is no
    # odd function of the input
    cycles = blocks.INTEGRATOR1_CYCLES
    assert {n % 2 for n, (u, _) in enumerate(cycles) if u > 0} == {0, 1}
    assert {n % 2 for n, (u, _) in enumerate(cycles) if u < 0} == {0, 1}


def test_integrator1_fit_without_the_ota_error_is_off():
    # the same readings read with an ideal OTA miss the DAC step by its error's share
    dac, parasitic = 0.1, 0.02
    levels = np.array([u for u, _ in blocks.INTEGRATOR1_CYCLES]
                      + [blocks.INTEGRATOR1_CLOSING]) * blocks.VREF
    decisions = np.array([v for _, v in blocks.INTEGRATOR1_CYCLES])
    moved = 0.25 * levels[:-1] - dac * decisions
    table = error_table(gain=300.0)
    readings = readings_from(moved, table, 0.25, parasitic)
    flat = (table[0], np.zeros_like(table[0]))
    _, fitted_dac, _, _, residual = blocks.fit_integrator1(readings, flat, parasitic)
    assert abs(fitted_dac / dac - 1) > 1e-3 or residual > 1e-5


def test_integrator2_fit_recovers_its_coefficients():
    a2, dac, offset, parasitic = 0.5007, 0.1004, 3e-5, 0.17
    levels = np.array([x for x, _ in blocks.INTEGRATOR2_CYCLES])
    decisions = np.array([v for _, v in blocks.INTEGRATOR2_CYCLES])
    moved = offset + a2 * levels - dac * decisions
    table = error_table(gain=450.0, cube=0.2)
    readings = readings_from(moved, table, 0.75, parasitic)
    fitted_offset, fitted_a2, fitted_dac, residual = blocks.fit_integrator2(readings, table,
                                                                           parasitic)
    assert (fitted_offset, fitted_a2, fitted_dac) == pytest.approx((offset, a2, dac), abs=1e-9)
    assert residual < 1e-9


def test_readings_past_the_run_fail():
    wave = np.array([[0.0, 0.0], [2 * PERIOD, 0.1]])
    with pytest.raises(BlockError, match="before the last reading"):
        blocks.read_at_ends_of_p1(wave, 3)


def step_wave(step=0.2, kick=1.2, slew=30e6, tau=5e-9, cycle=2):
    """o1 over one p2: a 1 ns kick the wrong way, a slew, then an exponential tail."""
    start = cycle * PERIOD + PHASES["p2"][0]
    end = cycle * PERIOD + PHASES["p2"][1]
    time = np.arange(start - 5e-9, end + 5e-9, 0.05e-9)
    low = -kick * step
    travel = step - low
    slewing = (travel - slew * tau) / slew
    t = time - start - 1e-9
    y = np.where(t < 0, low * np.clip((time - start) / 1e-9, 0, 1), 0.0)
    y = np.where((t >= 0) & (t < slewing), low + slew * t, y)
    tail = t >= slewing
    y = np.where(tail, step - slew * tau * np.exp(-(t - slewing) / tau), y)
    expected_settle = 1e-9 + slewing + tau * math.log(slew * tau / (1e-3 * step))
    return np.column_stack([time, y]), expected_settle


def test_step_response_reads_slew_kick_and_settling():
    wave, settle = step_wave()
    step, slew, kick, settle_read = blocks.step_response(wave, 2)
    assert step == pytest.approx(0.2, rel=1e-3)
    assert slew == pytest.approx(30e6, rel=0.02)
    assert kick == pytest.approx(1.2, rel=0.02)
    assert settle_read == pytest.approx(settle, abs=0.3e-9)


def test_settling_model_matches_its_time_constant():
    tau = loop.tau_from_step(30e6, 1.2, 0.2, 60e-9)
    assert loop.Settling(30e6, tau, 1.2).settle_time(0.2) == pytest.approx(60e-9, rel=1e-6)
    # a small step settles linearly: error = travel exp(-t / tau)
    small = loop.Settling(30e6, 5e-9, 0.0, time=50e-9)
    assert small(0.0, 0.01) == pytest.approx(0.01 - 0.01 * math.exp(-10), rel=1e-9)


# comparator

def test_threshold_from_ramp_decisions():
    levels = blocks.comparator_levels()
    half = len(levels) // 2
    up = levels[:half] > 0.3e-3
    down = levels[half:] > -0.2e-3
    offset, hysteresis = blocks.read_threshold(np.concatenate([up, down]), levels)
    assert offset == pytest.approx(0.05e-3, abs=blocks.COMPARATOR_STEP / 2)
    assert hysteresis == pytest.approx(-0.25e-3, abs=blocks.COMPARATOR_STEP / 2)


def test_inverted_comparator_fails():
    levels = blocks.comparator_levels()
    with pytest.raises(BlockError, match="inverted"):
        blocks.read_threshold(levels < 0, levels)


def test_chattering_comparator_fails():
    levels = blocks.comparator_levels()
    decisions = levels > 0
    decisions[3] = True
    with pytest.raises(BlockError, match="more than one change"):
        blocks.read_threshold(decisions, levels)


# error curve

def test_error_curve_follows_its_table():
    output, error = error_table(gain=3000.0, cube=0.01)
    curve = loop.ErrorCurve(output, error)
    for y in (-0.41, -0.07, 0.0, 0.2, 0.33):
        assert curve(y) == pytest.approx(y / 3000 + 0.01 * y ** 3, abs=2e-8)
    slope = 1 / 3000 + 0.03 * 0.48 ** 2
    assert curve(0.6) - curve(0.48) == pytest.approx(0.12 * slope, rel=0.02)


# decks and runs

def test_unfilled_placeholder_fails():
    with pytest.raises(BlockError, match="unfilled"):
        blocks.fill("* deck\n.include @header@\nv1 a 0 @level@\n", header="h.spice")


def test_deck_with_an_error_fails(tmp_path):
    corner = blocks.Corner("tt", 1.2, 27.0, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(BlockError):
        blocks.run_deck(corner, "broken", "* broken\nv1 a 0 1\nr1 a 0 nothing_here\n"
                                          ".control\nop\nwrdata out.txt v(a)\n.endc\n.end\n")


def test_deck_that_runs_leaves_its_output(tmp_path):
    corner = blocks.Corner("tt", 1.2, 27.0, tmp_path / "h", tmp_path / "n", tmp_path)
    folder = blocks.run_deck(corner, "divider", "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
                                                ".control\nop\nwrdata out.txt v(b)\n.endc\n.end\n")
    assert blocks.read_columns(folder / "out.txt", 2)[0, 1] == pytest.approx(0.5)


def test_bench_gives_no_figure_when_a_block_fails(monkeypatch, capsys):
    def failing(corner):
        raise BlockError("integrator1: ngspice exited with 1")

    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, "/nonexistent")
    monkeypatch.setattr(blocks, "measure", failing)
    assert bench.main() != 0
    out = capsys.readouterr()
    assert "=" not in out.out
    assert "no figure" in out.err


def test_bench_needs_its_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert bench.main() != 0
    assert "peak_sndr_db" not in capsys.readouterr().out


# modulator post script

def modulator_folder(tmp_path, log="ones_density = 0.75\nones_density_fine = 0.7501\n",
                     include=True):
    lines = ["* run at tt", ".temp 27", ".param vdd=1.2", ".param input_fs=0.5"]
    if include:
        lines.append(".include cells.spice")
    lines.append("xdut a b c skodel")
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return tmp_path


def test_header_is_read_from_the_run_deck(tmp_path):
    folder = modulator_folder(tmp_path)
    text, values = density.header_of(folder / "run.sp")
    assert "cells.spice" not in text and "xdut" not in text
    assert values == {"temp": "27", "vdd": "1.2", "input_fs": "0.5"}


def test_deck_without_cells_fails(tmp_path):
    folder = modulator_folder(tmp_path, include=False)
    with pytest.raises(BlockError, match="no include"):
        density.header_of(folder / "run.sp")


@pytest.mark.parametrize("log", [None, "density_error = 0\n", "ones_density = 0.75\n",
                                 "ones_density = 0.75\nones_density_fine = 0.75\n"
                                 "ones_density_fine = 0.7\n",
                                 "ones_density = 0.75\nones_density_fine = nan\n"])
def test_density_gap_without_a_measured_density_fails(tmp_path, monkeypatch, capsys, log):
    folder = modulator_folder(tmp_path, log=log)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert density.main() != 0
    assert "model_density_gap" not in capsys.readouterr().out


def test_block_runs_are_shared_between_inputs_only(tmp_path, monkeypatch):
    calls = []

    def fake_measure(corner):
        calls.append(corner.name)
        return blocks.Parameters.__new__(blocks.Parameters)

    monkeypatch.setattr(blocks, "measure", fake_measure)
    store = tmp_path / "store"
    corner = blocks.Corner(name="tt", vdd=1.2, temp=27, header=None, netlist=None, folder=tmp_path)
    header = "* run at tt\n.temp 27\n.param vdd=1.2\n.param input_fs=0.5\n"
    _, shared = density.shared_measure(corner, header, "* cells\n", store)
    assert not shared and calls == ["tt"]
    _, shared = density.shared_measure(corner, header.replace("0.5", "-0.5"), "* cells\n", store)
    assert shared and calls == ["tt"]
    _, shared = density.shared_measure(corner, header.replace("27", "105"), "* cells\n", store)
    assert not shared and len(calls) == 2
    _, shared = density.shared_measure(corner, header, "* other cells\n", store)
    assert not shared and len(calls) == 3


def test_garbled_shared_block_runs_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "measure", lambda corner: blocks.Parameters.__new__(blocks.Parameters))
    store = tmp_path / "store"
    corner = blocks.Corner(name="tt", vdd=1.2, temp=27, header=None, netlist=None, folder=tmp_path)
    header = ".param vdd=1.2\n.param input_fs=0.5\n"
    density.shared_measure(corner, header, "* cells\n", store)
    for saved in store.glob("*.pickle"):
        saved.write_bytes(b"not a pickle")
    with pytest.raises(BlockError, match="unreadable"):
        density.shared_measure(corner, header, "* cells\n", store)
    for saved in store.glob("*.pickle"):
        saved.write_bytes(__import__("pickle").dumps({"gain": 1}))
    with pytest.raises(BlockError, match="no block results"):
        density.shared_measure(corner, header, "* cells\n", store)
