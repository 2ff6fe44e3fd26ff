# ---------------------------------------------------------------------------
# test_model_blocks.py : model parameter fits against known answers
# ---------------------------------------------------------------------------
import importlib.util
import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
SPEC = importlib.util.spec_from_file_location("model_blocks", ROOT / "benches" / "model_blocks.py")
model_blocks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_blocks)

BlockError = model_blocks.BlockError
P = np.polynomial.polynomial


# ---------------------------------------------------------------------------
# int1 transfer
# ---------------------------------------------------------------------------
def transfer(gm=7e-6, offset=2e-3, g2=0.0, g3=0.0, g4=0.0, g5=0.0, idac=2.8e-6):
    voltage = model_blocks.sweep_grid()
    base = P.polyval(voltage, [gm * offset, gm, g2, g3, g4, g5])
    return voltage, base + idac, base - idac


@pytest.mark.parametrize("g3", [-3e-7, 2e-7])
@pytest.mark.parametrize("offset", [-4e-3, 3e-3])
def test_cubic_transfer(g3, offset):
    result = model_blocks.transfer_fit(*transfer(gm=7e-6, offset=offset, g2=5e-8, g3=g3, idac=2.8e-6))
    assert result["gm1_s"] == pytest.approx(7e-6, rel=1e-9)
    assert result["int1_offset_v"] == pytest.approx(offset, rel=1e-6)
    assert result["g2_a_v2"] == pytest.approx(5e-8, rel=1e-6)
    assert result["g3_a_v3"] == pytest.approx(g3, rel=1e-6)
    assert result["g3_taylor_a_v3"] == pytest.approx(g3, rel=1e-6)
    assert result["idac1_a"] == pytest.approx(-2.8e-6, rel=1e-9)
    assert result["idac0_a"] == pytest.approx(2.8e-6, rel=1e-9)
    assert result["dac_active_v"] == pytest.approx(0.4, rel=1e-9)


def test_hd3_of_a_known_cubic():
    # HD3 = (g3 A^3 / 4) / (gm A + 3 g3 A^3 / 4) for a 0.1 V sine
    gm, g3, amplitude = 7e-6, -2e-7, 0.1
    expected = 20 * math.log10(abs(g3) * amplitude**3 / 4 / (gm * amplitude + 0.75 * g3 * amplitude**3))
    result = model_blocks.transfer_fit(*transfer(gm=gm, g3=g3))
    assert result["hd3_fit_dbc"] == pytest.approx(expected, abs=0.01)
    assert result["hd3_poly_dbc"] == pytest.approx(expected, abs=0.01)


def test_higher_terms_fold_into_the_harmonic_equivalents():
    # sin^5 and sin^4 give 5/4 g5 A^2 more cubic and g4 A^2 more quadratic
    amplitude = 0.1
    result = model_blocks.transfer_fit(*transfer(g2=1e-8, g3=-3e-8, g4=4e-6, g5=8e-6))
    assert result["g3_a_v3"] == pytest.approx(-3e-8 + 1.25 * 8e-6 * amplitude**2, rel=1e-6)
    assert result["g2_a_v2"] == pytest.approx(1e-8 + 4e-6 * amplitude**2, rel=1e-6)
    assert result["g3_taylor_a_v3"] == pytest.approx(-3e-8, rel=1e-4)
    assert result["hd3_fit_dbc"] == pytest.approx(result["hd3_poly_dbc"], abs=0.01)


def test_dac_states_average_out():
    voltage, low, high = transfer(gm=7e-6, offset=0.0, idac=2.8e-6)
    result = model_blocks.transfer_fit(voltage, low + 2e-8, high + 2e-8)
    assert result["int1_offset_v"] == pytest.approx(2e-8 / 7e-6, rel=1e-6)
    assert result["idac0_a"] == pytest.approx(2.8e-6, rel=1e-9)


def test_swapped_dac_states_fail():
    voltage, low, high = transfer()
    with pytest.raises(BlockError, match="opposite way"):
        model_blocks.transfer_fit(voltage, high, low)


def test_inverted_transfer_fails():
    voltage, low, high = transfer()
    with pytest.raises(BlockError, match="not positive"):
        model_blocks.transfer_fit(voltage, -high, -low)


@pytest.mark.parametrize("size", [5, 12])
def test_short_or_broken_sweep_fails(size):
    voltage, low, high = (column[:size] for column in transfer())
    with pytest.raises(BlockError):
        model_blocks.transfer_fit(voltage, low, high)
    voltage, low, high = transfer()
    low[3] = np.nan
    with pytest.raises(BlockError):
        model_blocks.transfer_fit(voltage, low, high)


# ---------------------------------------------------------------------------
# Integrators
# ---------------------------------------------------------------------------
FREQUENCY = np.logspace(-3, 7, 101)
OMEGA = 2 * np.pi * FREQUENCY
L = model_blocks.INDUCTANCE_H


def loop_record(gm1=7e-6, g1o=1.7e-8, c1=43e-12, pole=3e5, gm2=1.6e-6, g2o=1.1e-8, rz=7e5, c2=15e-12, cp=90e-15):
    # per volt across the sources; each free output is also loaded by its
    # holding inductor, as in the deck
    current1 = gm1 / (1 + 1j * FREQUENCY / pole)
    voltage1 = current1 / (g1o + 1j * OMEGA * c1 + 1 / (1j * OMEGA * L))
    current2 = gm2 * voltage1
    admittance2 = model_blocks.zero_branch(OMEGA, g2o, rz, c2, cp) + 1 / (1j * OMEGA * L)
    voltage2 = current2 / admittance2
    columns = [FREQUENCY]
    for value in (current1, voltage1, current2, voltage1, voltage2):
        columns += [value.real, value.imag]
    return np.array(columns)


def test_integrator_fit():
    admittance = 1.7e-8 + 1j * OMEGA * 43e-12
    conductance, capacitance, error = model_blocks.integrator_fit(FREQUENCY, admittance)
    assert conductance == pytest.approx(1.7e-8, rel=1e-9)
    assert capacitance == pytest.approx(43e-12, rel=1e-9)
    assert error < 1e-9


def test_holding_inductor_is_removed():
    current = 7e-6 + 0j * OMEGA
    voltage = current / (1.7e-8 + 1j * OMEGA * 43e-12 + 1 / (1j * OMEGA * L))
    admittance = model_blocks.output_admittance(current, voltage, OMEGA)
    assert np.allclose(admittance, 1.7e-8 + 1j * OMEGA * 43e-12, rtol=1e-9)


def test_zero_fit():
    admittance = model_blocks.zero_branch(OMEGA[:91], 1.1e-8, 7e5, 15e-12, 90e-15)
    conductance, resistance, capacitance, parasitic, error = model_blocks.zero_fit(FREQUENCY[:91], admittance)
    assert conductance == pytest.approx(1.1e-8, rel=1e-6)
    assert resistance == pytest.approx(7e5, rel=1e-6)
    assert capacitance == pytest.approx(15e-12, rel=1e-6)
    assert parasitic == pytest.approx(90e-15, rel=1e-4)
    assert error < 1e-6


def test_loop_fit_reads_every_column():
    result = model_blocks.loop_fit(loop_record())
    assert result["gm1_ac_s"] == pytest.approx(7e-6, rel=1e-9)
    assert result["g1o_s"] == pytest.approx(1.7e-8, rel=1e-6)
    assert result["c1_f"] == pytest.approx(43e-12, rel=1e-6)
    assert result["gm2_s"] == pytest.approx(1.6e-6, rel=1e-9)
    assert result["g2o_s"] == pytest.approx(1.1e-8, rel=1e-6)
    assert result["rz_ohm"] == pytest.approx(7e5, rel=1e-6)
    assert result["c2_f"] == pytest.approx(15e-12, rel=1e-6)
    assert result["gm1_pole_hz"] == pytest.approx(3e5, rel=1e-6)


def test_loop_fit_tells_the_integrators_apart():
    result = model_blocks.loop_fit(loop_record(c1=20e-12, c2=30e-12, rz=3.5e5, g1o=3.4e-8, g2o=0.55e-8))
    assert result["c1_f"] == pytest.approx(20e-12, rel=1e-6)
    assert result["c2_f"] == pytest.approx(30e-12, rel=1e-6)
    assert result["rz_ohm"] == pytest.approx(3.5e5, rel=1e-6)
    assert result["g1o_s"] == pytest.approx(3.4e-8, rel=1e-6)
    assert result["g2o_s"] == pytest.approx(0.55e-8, rel=1e-6)


def test_inverted_integrator_fails():
    record = loop_record()
    record[1:3] *= -1
    with pytest.raises(BlockError):
        model_blocks.loop_fit(record)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("alpha", [0.85, 1.0, 1.1])
def test_noise_fit(alpha):
    frequency = np.logspace(-1, 5, 61)
    density = model_blocks.noise_model(frequency, 2.6e-14, 4.6e-12, alpha)
    white, flicker, slope, error = model_blocks.noise_fit(frequency, density)
    assert white == pytest.approx(2.6e-14, rel=1e-5)
    assert flicker == pytest.approx(4.6e-12, rel=1e-5)
    assert slope == pytest.approx(alpha, abs=1e-6)
    assert error < 1e-4


def test_band_noise_against_a_numerical_integral():
    for alpha in (0.9, 1.0):
        frequency = np.logspace(math.log10(0.5), 3, 200001)
        density = model_blocks.noise_model(frequency, 2.6e-14, 4.6e-12, alpha)
        expected = 1e6 * math.sqrt(np.trapezoid(density, frequency))
        assert model_blocks.band_noise_uvrms(2.6e-14, 4.6e-12, alpha) == pytest.approx(expected, rel=1e-6)


def test_noise_fit_fails_on_a_bad_density():
    frequency = np.logspace(-1, 5, 61)
    density = model_blocks.noise_model(frequency, 2.6e-14, 4.6e-12, 1.0)
    density[10] = 0
    with pytest.raises(BlockError):
        model_blocks.noise_fit(frequency, density)


# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------
PERIOD = model_blocks.PERIOD_S


def staircase_record(rise, center, step, rising_threshold, falling_threshold, steps=40):
    # the level moves 0.75 T after each edge and the bit follows 0.1 T after
    # each edge, from a latch that flips at its own threshold on each side
    time = np.arange(0, model_blocks.staircase_time(rise), PERIOD / steps)
    index = np.floor(time / PERIOD + 0.25)
    level = center + step * (np.minimum(index, 2 * rise - index) - rise / 2)
    edges = np.arange(1, 2 * rise + 2)
    edge_level = center + step * (np.minimum(edges, 2 * rise - edges) - rise / 2)
    state, bits = False, []
    for edge, value in zip(edges, edge_level):
        state = value > (falling_threshold if state else rising_threshold)
        bits.append(state)
    shown = np.clip(np.floor(time / PERIOD - 0.1).astype(int) - 1, 0, len(bits) - 1)
    output = np.where(time >= PERIOD * 1.1, 1.8 * np.array(bits)[shown], 0.0)
    return time, output, level


@pytest.mark.parametrize("threshold", [-7.3e-3, 12.6e-3])
def test_staircase_offset(threshold):
    record = staircase_record(64, 1e-3, 2e-3, threshold, threshold)
    offset, hysteresis = model_blocks.staircase_threshold(*model_blocks.edge_decisions(*record, 64)[1:])
    assert abs(offset - threshold) <= 1e-3 + 1e-12
    assert abs(hysteresis) <= 2e-3 + 1e-12
    fine = staircase_record(30, offset + 0.5e-4, 1e-4, threshold, threshold)
    offset, hysteresis = model_blocks.staircase_threshold(*model_blocks.edge_decisions(*fine, 30)[1:])
    assert offset == pytest.approx(threshold, abs=0.5e-4)


def test_staircase_hysteresis_sign():
    # flips between 0.45 and 0.55 mV going up, -0.35 and -0.45 mV going down
    record = staircase_record(30, 0.05e-3, 1e-4, 0.53e-3, -0.37e-3)
    offset, hysteresis = model_blocks.staircase_threshold(*model_blocks.edge_decisions(*record, 30)[1:])
    assert offset == pytest.approx(0.05e-3, abs=1e-9)
    assert hysteresis == pytest.approx(0.9e-3, abs=1e-9)
    record = staircase_record(30, 0.05e-3, 1e-4, 0.37e-3, -0.53e-3)
    offset, hysteresis = model_blocks.staircase_threshold(*model_blocks.edge_decisions(*record, 30)[1:])
    assert offset == pytest.approx(-0.05e-3, abs=1e-9)
    assert hysteresis == pytest.approx(0.9e-3, abs=1e-9)


def test_staircase_without_a_flip_fails():
    record = staircase_record(30, 0.05e-3, 1e-4, -5e-3, -5e-3)
    with pytest.raises(BlockError, match="0 times"):
        model_blocks.staircase_threshold(*model_blocks.edge_decisions(*record, 30)[1:])
    record = staircase_record(30, 0.05e-3, 1e-4, 5e-3, 5e-3)
    with pytest.raises(BlockError, match="never rises"):
        model_blocks.edge_decisions(*record, 30)


def test_short_staircase_record_fails():
    time, output, level = staircase_record(30, 0.05e-3, 1e-4, 0, 0)
    keep = time < 50 * PERIOD
    with pytest.raises(BlockError, match="stops early"):
        model_blocks.edge_decisions(time[keep], output[keep], level[keep], 30)


def test_repeated_time_points_are_kept_once():
    time, output, level = staircase_record(30, 0.05e-3, 1e-4, 0.53e-3, -0.37e-3)
    repeated = np.insert(time, 500, time[500])
    shown = np.insert(output, 500, 1.8 - output[500])
    levels = np.insert(level, 500, level[500])
    offset, hysteresis = model_blocks.staircase_threshold(*model_blocks.edge_decisions(repeated, shown, levels, 30)[1:])
    assert offset == pytest.approx(0.05e-3, abs=1e-9)
    with pytest.raises(BlockError, match="not increasing"):
        model_blocks.edge_decisions(time[::-1], output, level, 30)


def dac_record(on=3.5e-9, off=3.2e-9, level=5.4e-6, decision=1.7e-9, vdd=1.8, high=PERIOD / 2):
    # bits 0, 1, 0 and 1 from edges 1 to 4, each driven from the falling
    # clock edge plus `on` to the next rising edge plus `off`
    time = np.arange(0, model_blocks.DAC_STOP_S, 1e-10)
    first = model_blocks.DAC_FIRST_CLOCK_S
    edge = first + model_blocks.DAC_EDGE * PERIOD
    phase = (time - first) % PERIOD
    cycle = np.floor((time - first) / PERIOD)
    clock = np.where((time >= first) & (phase < high), vdd, 0.0)
    strongarm = clock.copy()
    latch = np.where(time >= edge + decision, vdd, 0.0)
    owner = np.where(phase < high + on, cycle - 1, cycle)
    active = (phase >= high + on) | (phase < off)
    sign = np.where(owner % 2 == 0, 1.0, -1.0)
    current = np.where((time >= first + high + on) & (owner >= 1) & active, sign * level, 0.0)
    common = 0.3e-6
    return time, clock, strongarm, latch, common + current / 2, common - current / 2


def test_dac_timing():
    timing = model_blocks.dac_timing(*dac_record())
    assert timing["dac_on_delay_s"] == pytest.approx(3.5e-9, abs=0.2e-9)
    assert timing["dac_off_delay_s"] == pytest.approx(3.2e-9, abs=0.2e-9)
    assert timing["dac_pulse_a"] == pytest.approx(5.4e-6, rel=1e-9)
    assert timing["clock_high_s"] == pytest.approx(PERIOD / 2, abs=0.2e-9)
    assert timing["cmp_decision_s"] == pytest.approx(1.7e-9, abs=0.2e-9)


def test_dac_timing_follows_the_clock_duty():
    timing = model_blocks.dac_timing(*dac_record(on=6e-9, off=1e-9, high=0.45 * PERIOD))
    assert timing["dac_on_delay_s"] == pytest.approx(6e-9, abs=0.2e-9)
    assert timing["dac_off_delay_s"] == pytest.approx(1e-9, abs=0.2e-9)
    assert timing["clock_high_s"] == pytest.approx(0.45 * PERIOD, abs=0.2e-9)


def test_dac_held_on_fails():
    time, clock, strongarm, latch, plus, minus = dac_record()
    with pytest.raises(BlockError, match="does not return to zero"):
        model_blocks.dac_timing(time, clock, strongarm, latch, np.full_like(plus, 2.7e-6), np.full_like(minus, -2.7e-6))


def test_dac_of_the_wrong_sign_fails():
    time, clock, strongarm, latch, plus, minus = dac_record()
    with pytest.raises(BlockError, match="not a positive current"):
        model_blocks.dac_timing(time, clock, strongarm, latch, minus, plus)


def test_dac_pulse_missing_its_turn_off_fails():
    time, clock, strongarm, latch, plus, minus = dac_record()
    late = time > model_blocks.DAC_FIRST_CLOCK_S + (model_blocks.DAC_EDGE + 0.9) * PERIOD
    plus, minus = plus.copy(), minus.copy()
    plus[late], minus[late] = 3e-6, -2.4e-6
    with pytest.raises(BlockError, match="no DAC turn-off"):
        model_blocks.dac_timing(time, clock, strongarm, latch, plus, minus)


def test_dac_full_scale_over_a_period():
    parameters = {"idac0_a": 2.8e-6, "idac1_a": -2.8e-6, "gm1_s": 7e-6, "dac_on_delay_s": 4e-9, "dac_off_delay_s": 4e-9}
    assert model_blocks.dac_full_scale(parameters) == pytest.approx(0.2, rel=1e-12)
    parameters["dac_on_delay_s"] = PERIOD / 4
    assert model_blocks.dac_full_scale(parameters) == pytest.approx(0.1 + 0.4 * 4e-9 / PERIOD, rel=1e-12)


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------
def test_printed_figures():
    figures = model_blocks.printed_figures("deck.sp", "x\nbias_ok = 1.0000e+00\nv1_cm_v = 1.143\n")
    assert model_blocks.figure(figures, "deck.sp", "v1_cm_v") == 1.143


@pytest.mark.parametrize(
    "output, message",
    [
        ("bias_ok = 1\n", "in_noise_uvrms was not printed"),
        ("in_noise_uvrms = nan\n", "in_noise_uvrms is nan"),
        ("in_noise_uvrms = 8.1 uV\n", "in_noise_uvrms"),
        ("in_noise_uvrms = eight\n", "not a number"),
    ],
)
def test_garbled_figures_fail(output, message):
    with pytest.raises(BlockError, match=message):
        figures = model_blocks.printed_figures("int1_noise.sp", output)
        model_blocks.figure(figures, "int1_noise.sp", "in_noise_uvrms")


@pytest.mark.parametrize(
    "returncode, output",
    [(1, "fine\n"), (0, "Error: no such vector i1\n"), (0, "doAnalyses: TRAN:  Timestep too small\n"), (0, "run simulation(s) aborted\n")],
)
def test_failed_run_fails(returncode, output):
    with pytest.raises(BlockError, match="loop_ac.sp"):
        model_blocks.check_output("loop_ac.sp", returncode, output)


def test_unfilled_template_fails(tmp_path):
    with pytest.raises(BlockError, match="@inductance@"):
        model_blocks.render("loop_ac.sp", tmp_path, "header.spice", "cells.spice")


def test_template_gets_its_includes(tmp_path):
    path = model_blocks.render("loop_ac.sp", tmp_path, "header.spice", "cells.spice", inductance=1e12)
    lines = path.read_text().splitlines()
    assert lines[1] == f".include {Path('header.spice').resolve()}"
    assert lines[2] == f".include {Path('cells.spice').resolve()}"
    assert "1e+12" in path.read_text()


def fake_ngspice(folder, case):
    # an ngspice that copies a stored case into its run folder
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncp {CASES / case}/* .\ncat {CASES / case}/run.log\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize(
    "case, message",
    [("missing", "int1_dc_d0.dat: cannot be read"), ("garbled", "int1_dc_d0.dat:3"), ("short", "41 expected")],
)
def test_broken_transfer_run_fails(tmp_path, monkeypatch, case, message):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", fake_ngspice(tools, case))
    with pytest.raises(BlockError, match=message):
        model_blocks.int1_transfer(tmp_path, "header.spice", "cells.spice", {})
