# ---------------------------------------------------------------------------
# settle.py : bitstream windows after wake-up
# ---------------------------------------------------------------------------
import numpy as np

from measure.record import RecordError, as_samples


def sample_bits(time, voltage, edges, delay, threshold):
    """Logic level of a waveform `delay` after each clock edge."""
    time = as_samples(time, name="time")
    voltage = as_samples(voltage, name="voltage")
    if time.size != voltage.size:
        raise RecordError("time and voltage differ in length")
    if np.any(np.diff(time) < 0):
        raise RecordError("time is not monotonic")
    instants = np.asarray(edges, dtype=float) + delay
    if instants.size == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise RecordError("the clock edges fall outside the record")
    return (np.interp(instants, time, voltage) > threshold).astype(float)


def window_mean(bits, first, count):
    """Mean of `count` bits from index `first`."""
    bits = as_samples(bits, name="bits", minimum=1)
    if first < 0 or count < 1 or first + count > bits.size:
        raise RecordError(f"window [{first}, {first + count}) is outside {bits.size} bits")
    return float(bits[first : first + count].mean())


def settle_error_pct(bits, first, count):
    """Two consecutive windows' means apart, in % of full scale.

    A density step of 1 spans the whole 400 mVpp full scale, so the
    difference of two 0/1 means is already a share of full scale.
    """
    early = window_mean(bits, first, count)
    late = window_mean(bits, first + count, count)
    return 100.0 * abs(late - early)


def density_error_pct(bits, first, count, input_share):
    """Mean density against the ideal one for an input of `input_share` of full scale."""
    if not -1.0 <= input_share <= 1.0:
        raise RecordError(f"input share {input_share} is beyond full scale")
    ideal = 0.5 * (1.0 + input_share)
    return 100.0 * abs(window_mean(bits, first, count) - ideal)


def crossings(time, voltage, threshold, rising=True):
    """Times at which a waveform crosses `threshold`, by linear interpolation."""
    time = as_samples(time, name="time")
    voltage = as_samples(voltage, name="voltage")
    if time.size != voltage.size:
        raise RecordError("time and voltage differ in length")
    above = voltage > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + share * (time[index + 1] - time[index])


def bits_after_release(time, clock, power_down, bitstream, vdd, start, count):
    """The `count` bits decided on the clock edges from `start` after power-down release.

    Returns the bits, their clock edges and the release time. The retimed
    bit changes on the falling clock edge, half a period after its decision,
    so each bit is read three quarters of a period after its edge, well away
    from both clock edges.
    """
    threshold = 0.5 * vdd
    releases = crossings(time, power_down, threshold, rising=False)
    if releases.size != 1:
        raise RecordError(f"{releases.size} power-down releases in the record, one expected")
    edges = crossings(time, clock, threshold, rising=True)
    edges = edges[edges >= releases[0] + start]
    if edges.size < count + 1:
        raise RecordError(f"{edges.size} clock edges after {start} s, {count + 1} needed")
    period = float(np.median(np.diff(edges)))
    edges = edges[:count]
    return sample_bits(time, bitstream, edges, 0.75 * period, threshold), edges, releases[0]


def wrong_decisions(time, comparator_input, edges, bits, margin=5e-3, offset=0.0):
    """Bits against the sign of the comparator's input at their clock edge.

    Only edges where the input, less the comparator's own offset, exceeds
    `margin` count, because a smaller input may be decided either way.
    """
    time = as_samples(time, name="time")
    comparator_input = as_samples(comparator_input, name="comparator input")
    bits = as_samples(bits, name="bits", minimum=1)
    edges = np.asarray(edges, dtype=float)
    if time.size != comparator_input.size:
        raise RecordError("time and comparator input differ in length")
    if edges.shape != bits.shape:
        raise RecordError(f"{edges.size} edges for {bits.size} bits")
    if not np.all((bits == 0.0) | (bits == 1.0)):
        raise RecordError("bits: values other than 0 and 1")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise RecordError("the clock edges fall outside the record")
    level = np.interp(edges, time, comparator_input) - offset
    clear = np.abs(level) > margin
    return int(np.count_nonzero((bits[clear] == 1.0) != (level[clear] > 0.0)))
