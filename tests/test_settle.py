# ---------------------------------------------------------------------------
# test_settle.py : window means and sampling of a bitstream
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure.record import RecordError, worst
from measure.settle import (
    bits_after_release,
    crossings,
    density_error_pct,
    sample_bits,
    settle_error_pct,
    window_mean,
    wrong_decisions,
)


def test_window_means():
    bits = np.array([1, 0] * 64 + [1, 1, 1, 0] * 32, dtype=float)
    assert window_mean(bits, 0, 128) == 0.5
    assert window_mean(bits, 128, 128) == 0.75
    assert settle_error_pct(bits, 0, 128) == pytest.approx(25.0)


def test_settle_error_in_both_orders():
    rising = np.array([0, 0, 0, 1] * 32 + [0, 1] * 64, dtype=float)
    falling = rising[::-1].copy()
    assert settle_error_pct(rising, 0, 128) == pytest.approx(25.0)
    assert settle_error_pct(falling, 0, 128) == pytest.approx(25.0)


def test_two_counts():
    bits = np.array([1, 0] * 64 + [1, 0] * 63 + [1, 1], dtype=float)
    assert settle_error_pct(bits, 0, 128) == pytest.approx(100 / 128)


@pytest.mark.parametrize("share, density, expected", [(0.5, 0.75, 0.0), (-0.5, 0.25, 0.0), (0.5, 0.25, 50.0), (-0.5, 0.75, 50.0)])
def test_density_error_sign(share, density, expected):
    bits = np.array(([1] * int(density * 4) + [0] * (4 - int(density * 4))) * 64, dtype=float)
    assert density_error_pct(bits, 0, 256, share) == pytest.approx(expected)


def test_worst_in_both_orders():
    assert worst([1.0, -3.0]) == -3.0
    assert worst([-3.0, 1.0]) == -3.0
    assert worst([2.0, 0.5]) == 2.0
    assert worst([0.5, 2.0]) == 2.0
    with pytest.raises(RecordError):
        worst([])


def test_sample_bits_after_edges():
    time = np.array([0.0, 1.0, 1.001, 2.0, 2.001, 3.0, 3.001, 4.0])
    voltage = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    bits = sample_bits(time, voltage, edges=[0.0, 1.0, 2.0, 3.0], delay=0.5, threshold=0.9)
    assert list(bits) == [0.0, 1.0, 0.0, 1.0]
    # a swapped delay sampling before the edges reads the bits one clock late
    early = sample_bits(time, voltage, edges=[1.0, 2.0, 3.0], delay=-0.5, threshold=0.9)
    assert list(early) == [0.0, 1.0, 0.0]


@pytest.mark.parametrize(
    "call",
    [
        lambda: window_mean(np.ones(100), 0, 128),
        lambda: window_mean(np.ones(300), -1, 128),
        lambda: settle_error_pct(np.ones(200), 0, 128),
        lambda: density_error_pct(np.ones(256), 0, 256, 1.5),
        lambda: sample_bits([0, 1], [0, 1, 2], [0.5], 0, 0.5),
        lambda: sample_bits([0, 2, 1], [0, 1, 2], [0.5], 0, 0.5),
        lambda: sample_bits([0, 1], [0, 1], [2.0], 0, 0.5),
        lambda: window_mean([np.nan] * 300, 0, 128),
    ],
)
def test_bad_windows_and_records_fail(call):
    with pytest.raises(RecordError):
        call()


def test_crossings_find_each_edge_once():
    time = np.linspace(0.0, 4.0, 401)
    clock = np.where((time % 1.0) < 0.5, 0.0, 1.8)
    rising = crossings(time, clock, 0.9, rising=True)
    falling = crossings(time, clock, 0.9, rising=False)
    assert rising == pytest.approx([0.495, 1.495, 2.495, 3.495], abs=1e-9)
    assert falling == pytest.approx([0.995, 1.995, 2.995, 3.995], abs=1e-9)


def test_crossings_interpolate():
    assert crossings([0.0, 1.0], [0.0, 2.0], 0.5) == pytest.approx([0.25])
    assert crossings([0.0, 1.0], [2.0, 0.0], 0.5, rising=False) == pytest.approx([0.75])
    assert crossings([0.0, 1.0], [2.0, 0.0], 0.5, rising=True).size == 0


def synthetic_run(pattern, release=10e-6, period=4e-6, vdd=1.8, steps=40, delay=0.5):
    # clock rising at release + period/4 + k*period; the bit of edge k
    # appears `delay` periods later and holds for one period
    edges = release + period / 4 + period * np.arange(len(pattern) + 2)
    time = np.arange(0.0, edges[-1], period / steps)
    clock = np.where(((time - edges[0]) % period) < period / 2, vdd, 0.0)
    clock[time < edges[0]] = 0.0
    power_down = np.where(time < release, vdd, 0.0)
    index = np.floor((time - edges[0] - delay * period) / period).astype(int)
    valid = (index >= 0) & (index < len(pattern))
    bitstream = np.zeros_like(time)
    bitstream[valid] = vdd * np.asarray(pattern, dtype=float)[index[valid]]
    return time, clock, power_down, bitstream


def test_bits_after_release_keep_order_and_start():
    pattern = [1, 1, 0, 1, 0, 0, 0, 1] * 8
    time, clock, power_down, bitstream = synthetic_run(pattern)
    bits, _, release = bits_after_release(time, clock, power_down, bitstream, 1.8, 0.0, 32)
    assert release == pytest.approx(10e-6, abs=1e-7)
    assert list(bits) == pattern[:32]
    later, _, _ = bits_after_release(time, clock, power_down, bitstream, 1.8, 8.5e-6, 16)
    assert list(later) == pattern[2:18]


def test_bits_read_after_the_dac_edge():
    # a retiming edge just after the sampling edge, or near the falling edge
    pattern = [0, 1, 1, 0, 1, 0, 0, 0] * 8
    for delay in (0.055, 0.073, 0.088, 0.1, 0.45, 0.5, 0.55, 0.7):
        time, clock, power_down, bitstream = synthetic_run(pattern, delay=delay)
        bits, _, _ = bits_after_release(time, clock, power_down, bitstream, 1.8, 0.0, 32)
        assert list(bits) == pattern[:32]
    # a bit that changes after the read instant is read one clock late
    time, clock, power_down, bitstream = synthetic_run(pattern, delay=0.8)
    bits, _, _ = bits_after_release(time, clock, power_down, bitstream, 1.8, 0.0, 32)
    assert list(bits[1:]) == pattern[:31]


def test_bits_after_release_need_one_release_and_enough_edges():
    time, clock, power_down, bitstream = synthetic_run([1, 0] * 16)
    with pytest.raises(RecordError):
        bits_after_release(time, clock, power_down, bitstream, 1.8, 0.0, 64)
    with pytest.raises(RecordError):
        bits_after_release(time, clock, np.zeros_like(time), bitstream, 1.8, 0.0, 8)


def test_bits_after_release_return_their_edges():
    time, clock, power_down, bitstream = synthetic_run([1, 0] * 16)
    _, edges, _ = bits_after_release(time, clock, power_down, bitstream, 1.8, 0.0, 8)
    assert edges == pytest.approx(11e-6 + 4e-6 * np.arange(8), abs=0.1e-6)


def comparator_run(levels, period=4e-6):
    # input held at each level for one period around its edge
    edges = period * (1 + np.arange(len(levels)))
    time = np.linspace(0.0, edges[-1] + period, 40 * (len(levels) + 2))
    index = np.clip(np.round(time / period).astype(int) - 1, 0, len(levels) - 1)
    return time, np.asarray(levels)[index], edges


def test_wrong_decisions_count_only_clear_inputs():
    levels = [0.02, -0.02, 0.007, -0.007, 0.003, -0.003, 0.1, -0.1]
    time, comparator_input, edges = comparator_run(levels)
    right = np.array([1, 0, 1, 0, 1, 0, 1, 0], dtype=float)
    assert wrong_decisions(time, comparator_input, edges, right) == 0
    # flipped at 20 mV, 7 mV and 3 mV: the last is inside the margin
    flipped = np.array([0, 0, 0, 0, 0, 0, 1, 0], dtype=float)
    assert wrong_decisions(time, comparator_input, edges, flipped) == 2
    # a swapped sign makes every clear decision wrong
    assert wrong_decisions(time, comparator_input, edges, 1.0 - right) == 6
    # twice the margin leaves the 7 mV inputs out
    assert wrong_decisions(time, comparator_input, edges, 1.0 - right, margin=10e-3) == 4


@pytest.mark.parametrize("offset, expected", [(0.0, 1), (10e-3, 0), (-10e-3, 1), (20e-3, 0)])
def test_wrong_decisions_subtract_the_offset(offset, expected):
    # an 8 mV input decided low is wrong unless the comparator's offset explains it
    time, comparator_input, edges = comparator_run([0.008])
    assert wrong_decisions(time, comparator_input, edges, np.array([0.0]), offset=offset) == expected


@pytest.mark.parametrize(
    "call",
    [
        lambda: wrong_decisions([0, 1, 2], [0, 0.1], [0.5], [1.0]),
        lambda: wrong_decisions([0, 1, 2], [0, 0.1, 0.2], [0.5, 1.5], [1.0]),
        lambda: wrong_decisions([0, 1, 2], [0, 0.1, 0.2], [0.5], [0.5]),
        lambda: wrong_decisions([0, 1, 2], [0, 0.1, 0.2], [2.5], [1.0]),
        lambda: wrong_decisions([0, 1, 2], [0, np.nan, 0.2], [0.5], [1.0]),
    ],
)
def test_wrong_decisions_refuse_bad_records(call):
    with pytest.raises(RecordError):
        call()
