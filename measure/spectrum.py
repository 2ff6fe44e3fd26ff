# ---------------------------------------------------------------------------
# spectrum.py : in-band SNDR of a modulator bitstream
# ---------------------------------------------------------------------------
import numpy as np

from measure.record import RecordError, as_samples

# Hann window: the tone spreads over its bin and one each side, and the
# same holds for DC
SIGNAL_SPREAD = 1
DC_BINS = 2


def bits_to_levels(bits):
    """Map a 0/1 bitstream to -1/+1, refusing anything else."""
    samples = as_samples(bits, name="bitstream", minimum=16)
    if not np.all((samples == 0.0) | (samples == 1.0)):
        raise RecordError("bitstream: values other than 0 and 1")
    return 2.0 * samples - 1.0


def band_spectrum(levels, clock_hz, band_hz):
    """Hann-windowed power spectrum up to the band edge, and its bin width."""
    levels = as_samples(levels, minimum=16)
    window = np.hanning(levels.size + 1)[:-1]
    spectrum = np.fft.rfft((levels - levels.mean()) * window)
    power = np.abs(spectrum) ** 2
    bin_hz = clock_hz / levels.size
    last = int(np.floor(band_hz / bin_hz))
    if last < DC_BINS + 2 * SIGNAL_SPREAD + 2:
        raise RecordError(f"the record is too short to resolve a {band_hz} Hz band")
    return power[: last + 1], bin_hz


def sndr_db(levels, clock_hz, band_hz, tone_bin):
    """In-band SNDR of a record whose tone sits exactly on `tone_bin`."""
    power, _ = band_spectrum(levels, clock_hz, band_hz)
    if int(tone_bin) != tone_bin or not DC_BINS + SIGNAL_SPREAD <= tone_bin < power.size - SIGNAL_SPREAD:
        raise RecordError(f"tone bin {tone_bin} is outside the band")
    tone_bin = int(tone_bin)
    signal_bins = slice(tone_bin - SIGNAL_SPREAD, tone_bin + SIGNAL_SPREAD + 1)
    signal = power[signal_bins].sum()
    rest = power.copy()
    rest[:DC_BINS] = 0.0
    rest[signal_bins] = 0.0
    noise = rest.sum()
    if signal == 0.0:
        raise RecordError("no tone at the given bin")
    if noise <= 1e-20 * signal:
        raise RecordError("no noise in band: the record is not a modulator output")
    return 10.0 * np.log10(signal / noise)
