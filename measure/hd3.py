# ---------------------------------------------------------------------------
# hd3.py : third harmonic of a coherent record
# ---------------------------------------------------------------------------
import numpy as np

from measure.record import RecordError, as_samples


def harmonic_amplitudes(record, periods, orders=(1, 3)):
    """Amplitudes of the given harmonics of a record of whole periods.

    The record must hold exactly `periods` periods of the fundamental,
    uniformly sampled, so every harmonic falls on one bin and no window
    is needed.
    """
    if int(periods) != periods or periods < 1:
        raise RecordError(f"periods must be a whole number of at least 1, got {periods}")
    periods = int(periods)
    samples = as_samples(record, minimum=2 * max(orders) * periods + 2)
    spectrum = np.fft.rfft(samples - samples.mean())
    scale = 2.0 / samples.size
    return [abs(spectrum[order * periods]) * scale for order in orders]


def hd3_dbc(record, periods):
    """HD3 in dB relative to the fundamental.

    The fundamental must carry most of the record's AC power, so a wrong
    period count or a record of noise is refused rather than measured.
    """
    fundamental, third = harmonic_amplitudes(record, periods)
    samples = as_samples(record)
    alternating = np.sqrt(2.0 * np.mean((samples - samples.mean()) ** 2))
    if alternating == 0.0 or fundamental < 0.7 * alternating:
        raise RecordError(f"no fundamental at {periods} periods in the record")
    return 20.0 * np.log10(max(third, 1e-30) / fundamental)


def boxcar_means(time, values, start, step, points, groups):
    """Means of `groups` consecutive groups of `points` samples from `start`.

    The record must be uniform with spacing `step` from `start`. A boxcar
    over one whole period of a chopping wave nulls it and every harmonic,
    and leaves tones far below its frequency almost untouched.
    """
    time = as_samples(time, name="time")
    values = as_samples(values, name="values")
    count = points * groups
    if time.size != values.size:
        raise RecordError("time and values differ in length")
    if time.size < count:
        raise RecordError(f"{time.size} samples, {count} needed")
    spacing = np.diff(time[:count])
    if abs(time[0] - start) > 0.01 * step or np.any(np.abs(spacing - step) > 0.01 * step):
        raise RecordError("the record is not uniform from the start of the window")
    return values[:count].reshape(groups, points).mean(axis=1)
