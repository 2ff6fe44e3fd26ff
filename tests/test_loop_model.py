# ---------------------------------------------------------------------------
# test_loop_model.py : exact loop model against known answers
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_model", ROOT / "benches" / "loop_model.py")
loop_model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_model)


def euler_bits(tau_z, delay, clocks, amplitude, omega, phase, pulse, steps=1000):
    # plain small-step reference, the DAC turning on `delay` after each edge
    first = integral = 0.0
    held, pending, bits = -1.0, -1.0, []
    active = 2.0 if pulse == "rz" else 1.0
    step = 1.0 / steps
    update = int(round(delay * steps))
    for index in range(clocks * steps):
        if index % steps == 0:
            pending = 1.0 if tau_z * first + integral >= 0 else -1.0
            bits.append(pending)
        if index % steps == update:
            held = pending
        on = pulse == "nrz" or index % steps >= update
        drive = amplitude * np.sin(omega * (index + 0.5) * step + phase) - (active * held if on else 0.0)
        integral += first * step + drive * step**2 / 2
        first += drive * step
    return np.array(bits)


def test_integrals_of_a_sine():
    amplitude, omega, phase, start, length = 0.3, 0.2, 0.7, 5.0, 0.9
    grid = np.linspace(start, start + length, 20001)
    values = amplitude * np.sin(omega * grid + phase)
    running = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(grid))])
    double = np.sum((running[1:] + running[:-1]) / 2 * np.diff(grid))
    first, second = loop_model.integrals(amplitude, omega, phase, start, length)
    assert first == pytest.approx(running[-1], rel=1e-6)
    assert second == pytest.approx(double, rel=1e-6)


@pytest.mark.parametrize("pulse", ["rz", "nrz"])
def test_exact_steps_match_small_euler_steps(pulse):
    amplitude, omega, phase = 0.25, 2 * np.pi * 8 / 8192, 0.3

    def source(begin, length):
        return loop_model.integrals(amplitude, omega, phase, begin, length)

    for tau_z, delay in ((2.0, 0.5), (1.44, 0.055), (2.45, 0.088)):
        bits, _ = loop_model.simulate(tau_z, delay, 200, source, held=-1.0, pulse=pulse)
        reference = euler_bits(tau_z, delay, 200, amplitude, omega, phase, pulse)
        assert np.array_equal(bits, reference)


def test_return_to_zero_loop_is_the_ideal_loop_at_its_tau_z():
    # L[k] = tau_z + k - 3/4, which is k + 1 at tau_z = 1.75
    clocks = np.arange(1, 9)
    response = loop_model.impulse_response(1.75, 0.5, clocks.size)
    assert np.allclose(response, clocks + 1, rtol=0, atol=1e-12)
    shifted = loop_model.impulse_response(2.0, 0.5, clocks.size)
    assert np.allclose(shifted, clocks + 1.25, rtol=0, atol=1e-12)


def test_nrz_loop_at_half_a_period_is_not_the_ideal_loop():
    clocks = np.arange(1, 9)
    response = loop_model.impulse_response(1.75, 0.5, clocks.size, pulse="nrz")
    assert response[0] == pytest.approx(1.0, abs=1e-12)
    assert not np.allclose(response, clocks + 1, rtol=0, atol=0.1)


@pytest.mark.parametrize("share", [0.5, -0.5, 0.25])
def test_dc_density_follows_the_input_sign(share):
    def source(begin, length):
        return share * length, share * length**2 / 2

    bits, _ = loop_model.simulate(2.0, 0.5, 1024, source)
    assert bits[256:].mean() == pytest.approx(share, abs=2 / 768)


def test_delay_outside_a_period_fails():
    with pytest.raises(ValueError):
        loop_model.simulate(2.0, 0.0, 10, loop_model.silence)
    with pytest.raises(ValueError):
        loop_model.simulate(2.0, 1.0, 10, loop_model.silence)
    with pytest.raises(ValueError):
        loop_model.simulate(2.0, 0.5, 10, loop_model.silence, pulse="half")


def test_half_period_delay_costs_sqnr_and_swing():
    short, short_peak = loop_model.sine_sqnr(2.0, 0.073, -12.0, 2048, 2, phases=4, pulse="nrz")
    long, long_peak = loop_model.sine_sqnr(2.0, 0.5, -12.0, 2048, 2, phases=4, pulse="nrz")
    assert short.size == 4
    assert short.mean() > long.mean() + 3.0
    assert long_peak > 1.3 * short_peak


def test_return_to_zero_wins_back_the_half_period():
    nrz, nrz_peak = loop_model.sine_sqnr(2.7, 0.5, -12.0, 2048, 2, phases=4, pulse="nrz")
    rz, rz_peak = loop_model.sine_sqnr(2.0, 0.5, -12.0, 2048, 2, phases=4)
    assert rz.mean() > nrz.mean() + 3.0
    assert rz.min() > nrz.min() + 3.0
    assert rz_peak < 0.8 * nrz_peak


def test_sqnr_falls_with_the_tone():
    loud, _ = loop_model.sine_sqnr(2.0, 0.5, -6.0, 8192, 8, phases=4)
    quiet, _ = loop_model.sine_sqnr(2.0, 0.5, -18.0, 8192, 8, phases=4)
    assert loud.mean() - quiet.mean() == pytest.approx(12.0, abs=4.0)


@pytest.mark.parametrize("pulse", ["rz", "nrz"])
@pytest.mark.parametrize("share", [0.5, -0.5])
def test_wake_windows_of_a_settled_loop(share, pulse):
    counts, peak = loop_model.wake_counts(2.0, 0.5, share, pulse)
    assert counts <= 2
    assert 0.5 < peak < 3.0
