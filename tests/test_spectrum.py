# ---------------------------------------------------------------------------
# test_spectrum.py : in-band SNDR on records with known answers
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure.record import RecordError
from measure.spectrum import bits_to_levels, sndr_db

CLOCK_HZ = 256e3
BAND_HZ = 1e3
SAMPLES = 8192
TONE_BIN = 8


def tones(*pairs):
    n = np.arange(SAMPLES)
    return sum(amplitude * np.sin(2 * np.pi * k * n / SAMPLES + 0.4 * k) for amplitude, k in pairs)


def second_order_modulator(amplitude, bin_number, samples=SAMPLES):
    # Boser-Wooley loop with gains 1/2, 1/2 and a sign quantiser
    n = np.arange(samples + 256)
    signal = amplitude * np.sin(2 * np.pi * bin_number * n / samples)
    first = second = 0.0
    bits = np.empty(n.size)
    for index, value in enumerate(signal):
        out = 1.0 if second >= 0 else -1.0
        bits[index] = out
        first += 0.5 * (value - out)
        second += 0.5 * (first - out)
    return (bits[256:] + 1) / 2


@pytest.mark.parametrize("ratio_db", [40.0, 68.0, 90.0])
def test_one_spur_in_band(ratio_db):
    # both tones spread over three Hann bins, so the ratio is exact
    record = tones((0.5, TONE_BIN), (0.5 * 10 ** (-ratio_db / 20), 20))
    assert sndr_db(record, CLOCK_HZ, BAND_HZ, TONE_BIN) == pytest.approx(ratio_db, abs=0.01)


def test_spur_out_of_band_is_not_counted():
    record = tones((0.5, TONE_BIN), (0.05, 20), (0.5, 60))
    assert sndr_db(record, CLOCK_HZ, BAND_HZ, TONE_BIN) == pytest.approx(20.0, abs=0.01)


def test_white_noise_level():
    # Hann: tone power A^2 N^2 3/32, noise sigma^2 N 3/8 in each of the noise bins
    generator = np.random.default_rng(7)
    amplitude, sigma, band = 0.25, 0.1, 16e3
    record = tones((amplitude, TONE_BIN)) + generator.normal(0.0, sigma, SAMPLES)
    noise_bins = int(band / (CLOCK_HZ / SAMPLES))
    expected = 10 * np.log10((amplitude**2 * SAMPLES / 4) / (noise_bins * sigma**2))
    assert sndr_db(record, CLOCK_HZ, band, TONE_BIN) == pytest.approx(expected, abs=0.7)


def test_wrong_tone_bin_reads_low():
    record = tones((0.5, TONE_BIN), (0.005, 20))
    assert sndr_db(record, CLOCK_HZ, BAND_HZ, 20) == pytest.approx(-40.0, abs=0.01)


def test_second_order_bitstream():
    bits = second_order_modulator(10 ** (-12 / 20), TONE_BIN)
    assert 72.0 < sndr_db(bits_to_levels(bits), CLOCK_HZ, BAND_HZ, TONE_BIN) < 100.0


@pytest.mark.parametrize("tone_bin", [1, 2])
def test_tone_next_to_dc(tone_bin):
    # a 2048-clock record puts 250 Hz on bin 2, inside the Hann spread of DC
    samples = 2048
    n = np.arange(samples)
    record = 0.3 + 0.5 * np.sin(2 * np.pi * tone_bin * n / samples + 0.7)
    record += 0.5e-3 * np.sin(2 * np.pi * 3 * tone_bin * n / samples)
    assert sndr_db(record, CLOCK_HZ, BAND_HZ, tone_bin) == pytest.approx(60.0, abs=0.01)


def test_short_second_order_bitstream():
    bits = second_order_modulator(10 ** (-12 / 20), 2, samples=2048)
    assert 65.0 < sndr_db(bits_to_levels(bits), CLOCK_HZ, BAND_HZ, 2) < 100.0


@pytest.mark.parametrize("start", [0, 3, 7, 100, 3001])
def test_short_records_cut_anywhere(start):
    # 2048 bits from any clock of a longer run; some hold one count more of
    # one level than the other, which must not read as in-band noise
    levels = bits_to_levels(second_order_modulator(10 ** (-12 / 20), TONE_BIN))[start : start + 2048]
    assert 65.0 < sndr_db(levels, CLOCK_HZ, BAND_HZ, 2) < 100.0


def test_bits_map_to_plus_and_minus_one():
    assert list(bits_to_levels([1, 0] * 8)[:2]) == [1.0, -1.0]


@pytest.mark.parametrize("bits", [[0, 1, 2] * 8, [0.5] * 32, [1] * 4, [[0, 1]] * 16, ["x"] * 32])
def test_garbled_bitstream_fails(bits):
    with pytest.raises(RecordError):
        bits_to_levels(bits)


@pytest.mark.parametrize("tone_bin", [0, -2, 33, 40, 8.5])
def test_tone_outside_band_fails(tone_bin):
    with pytest.raises(RecordError):
        sndr_db(tones((0.5, TONE_BIN), (0.01, 20)), CLOCK_HZ, BAND_HZ, tone_bin)


def test_record_without_noise_or_tone_fails():
    with pytest.raises(RecordError):
        sndr_db(tones((0.5, TONE_BIN)), CLOCK_HZ, BAND_HZ, TONE_BIN)
    with pytest.raises(RecordError):
        sndr_db(np.zeros(SAMPLES), CLOCK_HZ, BAND_HZ, TONE_BIN)
    with pytest.raises(RecordError):
        sndr_db(np.ones(64), CLOCK_HZ, BAND_HZ, TONE_BIN)
