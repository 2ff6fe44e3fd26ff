# ---------------------------------------------------------------------------
# test_model.py : real-number model and its bench driver
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_bench

CASES = os.path.join(ROOT, "tests", "cases", "model")
IDEAL = os.path.join(CASES, "ideal.params")


def parameters(path):
    values = {}
    for line in open(path):
        if line.strip() and not line.startswith("#"):
            key, value = line.split("=")
            values[key.strip()] = float(value)
    return values


def variant(tmp_path, name, **changes):
    values = parameters(IDEAL)
    values.update(changes)
    path = tmp_path / f"{name}.params"
    model_bench.write_parameters(path, values, "test case")
    return str(path)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model_bench.compile_model(str(folder), ROOT)
    return str(folder)


# ---------------------------------------------------------------------------
# DC density
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("share", [0.5, -0.5, 0.75])
def test_density_follows_input(compiled, share):
    density = model_bench.model_window(compiled, IDEAL, share)
    assert density == pytest.approx(0.5 * (1 + share), abs=0.01)


def test_halved_dac_doubles_the_density_swing(compiled, tmp_path):
    params = variant(tmp_path, "half_dac", idac1_a=-3e-6, idac0_a=3e-6)
    assert model_bench.model_window(compiled, params, 0.25) == pytest.approx(0.75, abs=0.01)


def test_late_turn_on_shortens_the_dac_pulse(compiled, tmp_path):
    # the pulse lasts T/2 - 400 ns + 3 ns, so the mean DAC level falls to 0.797
    params = variant(tmp_path, "late_dac", dac_on_delay_s=400e-9)
    scale = (1953.125 - 400 + 3) / 1953.125
    assert model_bench.model_window(compiled, params, 0.25) == pytest.approx(0.5 * (1 + 0.25 / scale), abs=0.01)


@pytest.mark.parametrize("key", ["dac_on_delay_s", "dac_off_delay_s"])
def test_dac_delay_beyond_a_quarter_period_fails(compiled, tmp_path, key):
    params = variant(tmp_path, "slow_dac", **{key: 1e-6})
    with pytest.raises(model_bench.BenchError, match="quarter period"):
        model_bench.model_window(compiled, params, 0.25)


def test_offset_shifts_the_density(compiled, tmp_path):
    params = variant(tmp_path, "offset", int1_offset_v=0.02)
    assert model_bench.model_window(compiled, params, 0.0) == pytest.approx(0.55, abs=0.01)


def test_missing_parameter_fails(compiled, tmp_path):
    path = tmp_path / "short.params"
    path.write_text("".join(line for line in open(IDEAL) if not line.startswith("c1_f")))
    with pytest.raises(model_bench.BenchError, match="c1_f"):
        model_bench.model_window(compiled, str(path), 0.5)


def test_parameter_file_refuses_missing_keys(tmp_path):
    values = parameters(IDEAL)
    del values["rz_ohm"]
    with pytest.raises(model_bench.BenchError, match="rz_ohm"):
        model_bench.write_parameters(tmp_path / "x.params", values, "test case")


# ---------------------------------------------------------------------------
# Noise generator
# ---------------------------------------------------------------------------
def noise_samples(tmp_path, params, samples=16384):
    folder = str(tmp_path)
    model_bench.run(["iverilog", "-g2012", "-o", "noise.vvp", os.path.join(ROOT, "model", "figlin_model.sv"),
                     os.path.join(CASES, "noise_tb.sv")], folder, "iverilog.log")
    model_bench.run(["vvp", "-n", "noise.vvp", f"+params={params}", f"+samples={samples}", "+out=noise.txt"], folder, "vvp.log")
    return np.loadtxt(os.path.join(folder, "noise.txt"))


def averaged_psd(samples, segments=16):
    """One-sided PSD of a clock-rate record, averaged over Hann segments."""
    length = samples.size // segments
    window = np.hanning(length)
    spectra = [np.abs(np.fft.rfft(window * part)) ** 2 for part in samples[: length * segments].reshape(segments, length)]
    frequency = np.fft.rfftfreq(length, 1 / model_bench.CLOCK_HZ)
    return frequency, 2 * np.mean(spectra, axis=0) / (model_bench.CLOCK_HZ * np.sum(window**2))


def test_white_noise_density(tmp_path):
    params = variant(tmp_path, "white", noise_white_v2hz=4e-14)
    frequency, psd = averaged_psd(noise_samples(tmp_path, params))
    band = (frequency > 1e3) & (frequency < 1e5)
    assert np.mean(psd[band]) == pytest.approx(4e-14, rel=0.15)


def test_flicker_noise_density(tmp_path):
    params = variant(tmp_path, "flicker", noise_flicker_v2=1e-11, noise_alpha=1.0)
    frequency, psd = averaged_psd(noise_samples(tmp_path, params, samples=65536))
    band = (frequency >= 100) & (frequency <= 2e3)
    slope, intercept = np.polyfit(np.log10(frequency[band]), np.log10(psd[band]), 1)
    assert slope == pytest.approx(-1.0, abs=0.2)
    assert 10**intercept == pytest.approx(1e-11, rel=0.5)


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------
def test_printed_figure_is_read():
    assert model_bench.printed_figure("x\nsettle_us = 1.25e+01\n", "settle_us", "log") == 12.5


@pytest.mark.parametrize("text", ["settle_us = nan\n", "settle_us = abc\n", "no figure here\n"])
def test_printed_figure_refuses_garbled_or_missing(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.printed_figure(text, "settle_us", "log")
