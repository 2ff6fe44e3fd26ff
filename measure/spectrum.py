# ---------------------------------------------------------------------------
# spectrum.py : in-band SNDR of a modulator bitstream
# ---------------------------------------------------------------------------
import numpy as np

from measure.record import RecordError, as_samples

# fewest in-band bins, DC left out
LEAST_BAND_BINS = 4


def bits_to_levels(bits):
    """Map a 0/1 bitstream to -1/+1, refusing anything else."""
    samples = as_samples(bits, name="bitstream", minimum=16)
    if not np.all((samples == 0.0) | (samples == 1.0)):
        raise RecordError("bitstream: values other than 0 and 1")
    return 2.0 * samples - 1.0


def fit_tone(levels, tone_bin, window):
    """Fit of a tone on `tone_bin` and a constant, weighted by `window`: the tone, and what is left.

    The weights null the constant and the tone in the windowed spectrum of
    what is left. A plain least-squares fit would take out the record's
    plain mean, which can differ by one count from its windowed mean
    because of the loop's state at the record's ends, and would leave that
    count as a false tone on the first bins.
    """
    phase = 2.0 * np.pi * tone_bin * np.arange(levels.size) / levels.size
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(levels.size)])
    coefficients = np.linalg.solve(basis.T @ (window[:, None] * basis), basis.T @ (window * levels))
    tone = basis[:, :2] @ coefficients[:2]
    return tone, levels - basis @ coefficients


def band_power(residual, window, clock_hz, band_hz):
    """Power of a record from the first bin to the band edge, from its windowed spectrum."""
    spectrum = np.abs(np.fft.rfft(residual * window)) ** 2
    last = int(np.floor(band_hz / (clock_hz / residual.size)))
    if last < LEAST_BAND_BINS:
        raise RecordError(f"the record is too short to resolve a {band_hz} Hz band")
    # one-sided bins stand for both signs of frequency
    return 2.0 * spectrum[1 : last + 1].sum() / (residual.size * np.sum(window**2)), last


def sndr_db(levels, clock_hz, band_hz, tone_bin):
    """In-band SNDR of a record whose tone sits exactly on `tone_bin`.

    The tone and the mean are fitted and taken out before the Hann spectrum
    is taken, so a tone on bin 2 stays apart from DC. The fit also takes
    out the noise at the tone's own frequency, two of the band's degrees of
    freedom.
    """
    levels = as_samples(levels, minimum=16)
    if int(tone_bin) != tone_bin or tone_bin < 1:
        raise RecordError(f"tone bin {tone_bin} is outside the band")
    window = np.hanning(levels.size + 1)[:-1]
    tone, residual = fit_tone(levels, int(tone_bin), window)
    noise, last = band_power(residual, window, clock_hz, band_hz)
    if tone_bin > last:
        raise RecordError(f"tone bin {tone_bin} is outside the band")
    signal = np.mean(tone**2)
    if signal <= 1e-20:
        raise RecordError("no tone at the given bin")
    if noise <= 1e-20 * signal:
        raise RecordError("no noise in band: the record is not a modulator output")
    return 10.0 * np.log10(signal / noise)
