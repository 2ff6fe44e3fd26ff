# ---------------------------------------------------------------------------
# test_hd3.py : HD3 of coherent records with known distortion
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure.hd3 import boxcar_means, harmonic_amplitudes, hd3_dbc
from measure.record import RecordError, read_columns

PERIODS = 4
SAMPLES = 4096


def tone(third_dbc, offset=0.0, phase=0.3):
    n = np.arange(SAMPLES)
    angle = 2 * np.pi * PERIODS * n / SAMPLES
    third = 10 ** (third_dbc / 20)
    return offset + 1e-6 * (np.sin(angle + phase) + third * np.sin(3 * angle - 1.1))


@pytest.mark.parametrize("expected", [-40.0, -64.0, -88.0])
def test_known_third_harmonic(expected):
    assert hd3_dbc(tone(expected), PERIODS) == pytest.approx(expected, abs=0.01)


def test_offset_and_amplitude_do_not_matter():
    assert hd3_dbc(tone(-70.0, offset=3e-6), PERIODS) == pytest.approx(-70.0, abs=0.01)
    assert hd3_dbc(1e3 * tone(-70.0), PERIODS) == pytest.approx(-70.0, abs=0.01)


def test_fundamental_amplitude():
    fundamental, third = harmonic_amplitudes(tone(-20.0), PERIODS)
    assert fundamental == pytest.approx(1e-6, rel=1e-6)
    assert third == pytest.approx(1e-7, rel=1e-6)


@pytest.mark.parametrize("periods", [2, 8])
def test_wrong_period_count_fails(periods):
    with pytest.raises(RecordError):
        hd3_dbc(tone(-70.0), periods)


def test_order_of_distortion():
    assert hd3_dbc(tone(-50.0), PERIODS) > hd3_dbc(tone(-60.0), PERIODS)


@pytest.mark.parametrize(
    "record, periods",
    [
        (np.zeros((2, SAMPLES)), PERIODS),
        (np.full(SAMPLES, np.nan), PERIODS),
        (np.ones(20), PERIODS),
        (["a", "b"], PERIODS),
        (np.zeros(SAMPLES), PERIODS),
        (tone(-70.0), 2.5),
        (tone(-70.0), 0),
    ],
)
def test_garbled_input_fails(record, periods):
    with pytest.raises(RecordError):
        hd3_dbc(record, periods)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(RecordError):
        read_columns(tmp_path / "absent.dat", 2)
    short = tmp_path / "short.dat"
    short.write_text("0 1\n1e-6\n")
    with pytest.raises(RecordError):
        read_columns(short, 2)
    text = tmp_path / "text.dat"
    text.write_text("0 1\n1e-6 nonsense\n")
    with pytest.raises(RecordError):
        read_columns(text, 2)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(RecordError):
        read_columns(empty, 2)


def chopped_record(third_dbc, start=0.5e-3, points=8, dac_hz=128e3, tone_hz=1e3):
    # a 1 kHz tone with a known third harmonic under a large fs/2 square wave
    step = 1.0 / (dac_hz * points)
    groups = int(round(PERIODS * dac_hz / tone_hz))
    time = start + step * np.arange(points * groups + 5)
    angle = 2 * np.pi * tone_hz * (time - start)
    tone_part = np.sin(angle) + 10 ** (third_dbc / 20) * np.sin(3 * angle)
    square = 5.0 * np.where(((time - start + step / 2) * dac_hz) % 1.0 < 0.5, 1.0, -1.0)
    return time, tone_part + square, step, groups


def test_boxcar_removes_the_chopping_wave():
    time, values, step, groups = chopped_record(-80.0)
    means = boxcar_means(time, values, 0.5e-3, step, 8, groups)
    assert means.size == groups
    assert hd3_dbc(means, PERIODS) == pytest.approx(-80.0, abs=0.1)
    with pytest.raises(RecordError):
        hd3_dbc(values[: 8 * groups], PERIODS)


def test_boxcar_refuses_short_or_uneven_records():
    time, values, step, groups = chopped_record(-80.0)
    with pytest.raises(RecordError):
        boxcar_means(time[:100], values[:100], 0.5e-3, step, 8, groups)
    uneven = time.copy()
    uneven[10] += 0.3 * step
    with pytest.raises(RecordError):
        boxcar_means(uneven, values, 0.5e-3, step, 8, groups)
    with pytest.raises(RecordError):
        boxcar_means(time, values, 0.4e-3, step, 8, groups)
    with pytest.raises(RecordError):
        boxcar_means(time, values[:-1], 0.5e-3, step, 8, groups)
