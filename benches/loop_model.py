# ---------------------------------------------------------------------------
# loop_model.py : ideal sign-quantiser model of the Figlin loop
# ---------------------------------------------------------------------------
# Time is in clock periods and the integrator states in units of full scale
# per period. The comparator reads tau_z * v1 + integral(v1), the voltage of
# int2's series Rz and C2. The DAC turns on `delay` periods after each
# sampling edge. The NRZ DAC holds its level until the next turn-on, and the
# return-to-zero DAC drives twice that level until the next sampling edge.
# Both integrators are solved exactly between DAC edges.
import argparse

import numpy as np

from measure.spectrum import sndr_db

CLOCK_HZ = 256e3
BAND_HZ = 1e3
PERIOD_S = 1 / CLOCK_HZ
SETTLE = 256
PHASES = 8

# Wake-up windows of the specification's wake row, counted from release
FIRST_WINDOW_S = 100e-6
WINDOW_BITS = 128
HALF_SCALE = 0.5
# The benches release power-down a quarter period before the first edge.
FIRST_EDGE = 0.25

# Rz (4 x 130 um of res_high_po, operating point at tt) and C2 (8 x 30/31
# cap_mim_m3_1) of int2
RZ_OHM = 521.2e3
C2_F = 15.139e-12

# The flip-flop and the DAC turn on at the falling clock edge.
DAC_DELAY = 0.5

PULSES = ("rz", "nrz")

# Kit corners: res_high_po and cap_mim_m3_1 against tt at 27 C, from an
# operating point and an AC run of int2's own Rz and C2 devices at each
# corner's temperature
CORNERS = {
    #                 resistor  capacitor
    "tt":            (1.0000,   1.0000),
    "ss_cold":       (1.0873,   1.1234),
    "ff_hot":        (0.9033,   0.8834),
    "ss_cold_lowrc": (0.8141,   0.8837),
}


def integrals(amplitude, omega, phase, start, length):
    """First and second integrals of a sine over [start, start + length]."""
    begin = omega * start + phase
    end = omega * (start + length) + phase
    first = amplitude / omega * (np.cos(begin) - np.cos(end))
    second = amplitude / omega * (length * np.cos(begin) - (np.sin(end) - np.sin(begin)) / omega)
    return first, second


def silence(begin, length):
    return 0.0, 0.0


class Loop:
    """Both integrators, advanced exactly over intervals of constant DAC level."""

    def __init__(self, tau_z, source, start=0.0):
        self.tau_z = tau_z
        self.source = source
        self.first = 0.0
        self.integral = 0.0
        self.time = start
        self.peak = 0.0

    def advance(self, end, level, counting=False):
        length = end - self.time
        area, moment = self.source(self.time, length)
        self.integral += self.first * length + moment - level * length**2 / 2
        self.first += area - level * length
        if counting:
            self.peak = max(self.peak, abs(self.first))
        self.time = end

    def comparator(self):
        return self.tau_z * self.first + self.integral


def check_pulse(delay, pulse):
    if pulse not in PULSES:
        raise ValueError(f"unknown DAC pulse {pulse!r}")
    if not 0.0 < delay < 1.0:
        raise ValueError(f"delay {delay} T is outside one period")


def simulate(tau_z, delay, clocks, source, held=0.0, start=0.0, peak_from=0, pulse="rz"):
    """Bits of `clocks` decisions, the first at `start`, and the int1 peak from decision `peak_from` on.

    `source(begin, length)` returns the input's first and second integrals
    over each interval. `held` is the last bit before the first decision,
    0 for a parked DAC.
    """
    check_pulse(delay, pulse)
    loop = Loop(tau_z, source)
    active = 2.0 if pulse == "rz" else 1.0

    # int1 moves linearly between DAC edges while |input| < 1, so its peak
    # lies on an edge
    bits = np.empty(clocks)
    for clock in range(clocks):
        edge = start + clock
        counting = clock >= peak_from
        loop.advance(edge, active * held, counting)
        bits[clock] = 1.0 if loop.comparator() >= 0 else -1.0
        loop.advance(edge + delay, held if pulse == "nrz" else 0.0, counting)
        held = bits[clock]
    return bits, loop.peak


def impulse_response(tau_z, delay, length, pulse="rz"):
    """Comparator reading at sampling edges 1 to `length` after one positive bit at edge 0, sign turned."""
    check_pulse(delay, pulse)
    loop = Loop(tau_z, silence)
    active = 2.0 if pulse == "rz" else 1.0
    end = 1.0 if pulse == "rz" else 1.0 + delay
    moments = sorted({delay, end, *range(1, length + 1)})
    response = []
    for moment in moments:
        loop.advance(moment, active if loop.time >= delay and moment <= end else 0.0)
        if moment == int(moment):
            response.append(-loop.comparator())
    return np.array(response)


def sine_sqnr(tau_z, delay, dbfs, clocks, tone_bin, phases=PHASES, pulse="rz"):
    """SQNR of a sine on `tone_bin` at each of `phases` start phases, and the int1 peak."""
    amplitude = 10 ** (dbfs / 20)
    omega = 2 * np.pi * tone_bin / clocks
    results, peak = [], 0.0
    for index in range(phases):
        phase = 2 * np.pi * index / phases

        def source(begin, length):
            return integrals(amplitude, omega, phase, begin - SETTLE, length)

        bits, swing = simulate(tau_z, delay, SETTLE + clocks, source, held=-1.0, peak_from=SETTLE, pulse=pulse)
        results.append(sndr_db(bits[SETTLE:], CLOCK_HZ, BAND_HZ, tone_bin))
        peak = max(peak, swing)
    return np.array(results), peak


def wake_counts(tau_z, delay, share, pulse="rz"):
    """Count difference of the two wake-up windows at a DC input of `share` of full scale, and the int1 peak over them.

    The loop starts empty at release with the DAC parked at zero, as the
    DAC is in power-down.
    """
    first_edge = int(np.ceil(FIRST_WINDOW_S / PERIOD_S - FIRST_EDGE))
    clocks = first_edge + 2 * WINDOW_BITS

    def source(begin, length):
        return share * length, share * length**2 / 2

    bits, peak = simulate(tau_z, delay, clocks, source, held=0.0, start=FIRST_EDGE, peak_from=first_edge, pulse=pulse)
    ones = (bits[first_edge:] > 0).reshape(2, WINDOW_BITS).sum(axis=1)
    return int(abs(ones[1] - ones[0])), peak


def corner_table(rz_ohm, delay, dbfs, clocks, tone_bin, pulse):
    print(f"{pulse.upper()} DAC {delay:.3f}T after the decision, Rz {rz_ohm / 1e3:.1f} kOhm, C2 {C2_F * 1e12:.2f} pF, "
          f"{clocks} clocks, tone on bin {tone_bin}, {PHASES} start phases")
    print(f"{'corner':>14} {'R*C':>6} {'tau_z (T)':>10} {'SQNR mean':>10} {'SQNR min':>10} {'int1 peak':>10} {'DC peak':>10} {'wake (counts)':>14} {'wake (% FS)':>12}")
    for name, (resistor, capacitor) in CORNERS.items():
        tau_z = rz_ohm * resistor * C2_F * capacitor / PERIOD_S
        sqnr, peak = sine_sqnr(tau_z, delay, dbfs, clocks, tone_bin, pulse=pulse)
        counts, dc_peak = np.max([wake_counts(tau_z, delay, share, pulse) for share in (HALF_SCALE, -HALF_SCALE)], axis=0)
        percent = 100.0 * counts / WINDOW_BITS
        print(f"{name:>14} {resistor * capacitor:6.2f} {tau_z:10.2f} {sqnr.mean():10.1f} {sqnr.min():10.1f} {peak:10.2f} {dc_peak:10.2f} {int(counts):14d} {percent:12.2f}")


def sweep(tau_values, delays, dbfs, clocks, tone_bin, pulse):
    print(f"{pulse.upper()} DAC, {clocks} clocks, tone on bin {tone_bin}, {PHASES} start phases")
    print(f"{'delay (T)':>10} {'tau_z (T)':>10} {'SQNR mean':>10} {'SQNR min':>10} {'int1 peak':>10} {'DC peak':>10} {'wake (counts)':>14}")
    for delay in delays:
        for tau_z in tau_values:
            sqnr, peak = sine_sqnr(tau_z, delay, dbfs, clocks, tone_bin, pulse=pulse)
            counts, dc_peak = np.max([wake_counts(tau_z, delay, share, pulse) for share in (HALF_SCALE, -HALF_SCALE)], axis=0)
            print(f"{delay:10.3f} {tau_z:10.2f} {sqnr.mean():10.1f} {sqnr.min():10.1f} {peak:10.2f} {dc_peak:10.2f} {int(counts):14d}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pulse", choices=PULSES, default="rz", help="return-to-zero or NRZ DAC")
    parser.add_argument("--rz", type=float, default=RZ_OHM, help="Rz at tt in ohms")
    parser.add_argument("--sweep-tau-z", type=float, nargs="+", help="tau_z values in T, instead of the corners")
    parser.add_argument("--delay", type=float, nargs="+", default=[DAC_DELAY], help="DAC turn-on after the decision, in T")
    parser.add_argument("--dbfs", type=float, default=-12.0)
    parser.add_argument("--clocks", type=int, default=8192)
    parser.add_argument("--tone-bin", type=int, default=8)
    arguments = parser.parse_args()
    if arguments.sweep_tau_z:
        sweep(arguments.sweep_tau_z, arguments.delay, arguments.dbfs, arguments.clocks, arguments.tone_bin, arguments.pulse)
    else:
        for delay in arguments.delay:
            corner_table(arguments.rz, delay, arguments.dbfs, arguments.clocks, arguments.tone_bin, arguments.pulse)


if __name__ == "__main__":
    main()
