# ---------------------------------------------------------------------------
# loop_model.py : ideal sign-quantiser model of the Figlin loop
# ---------------------------------------------------------------------------
# Time is in clock periods and the integrator states in units of full scale
# per period. The DAC updates `delay` periods after each sampling edge, and
# the comparator reads tau_z * v1 + integral(v1), the voltage of int2's
# series Rz and C2. Both integrators are solved exactly between DAC edges.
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

# Rz (4 x 175 um of res_high_po) and C2 (8 x 30/31 cap_mim_m3_1) of int2
RZ_OHM = 700.4e3
C2_F = 15.139e-12

# Kit corners: res_high_po and cap_mim_m3_1 against tt at 27 C, from an
# operating point and an AC run of int2's own Rz and C2 devices at each
# corner's temperature, and the DAC edge after the rising clock edge from
# the comparator bench (dac_edge_1mv_ns).
CORNERS = {
    #                 resistor  capacitor  DAC edge (ns)
    "tt":            (1.0000,   1.0000,    1955.5),
    "ss_cold":       (1.0873,   1.1234,    1956.4),
    "ff_hot":        (0.9033,   0.8834,    1954.9),
    "ss_cold_lowrc": (0.8141,   0.8837,    1956.3),
}


def integrals(amplitude, omega, phase, start, length):
    """First and second integrals of a sine over [start, start + length]."""
    begin = omega * start + phase
    end = omega * (start + length) + phase
    first = amplitude / omega * (np.cos(begin) - np.cos(end))
    second = amplitude / omega * (length * np.cos(begin) - (np.sin(end) - np.sin(begin)) / omega)
    return first, second


def simulate(tau_z, delay, clocks, source, held=0.0, start=0.0, peak_from=0):
    """Bits of `clocks` decisions, the first at `start`, and the int1 peak from decision `peak_from` on.

    `source(begin, length)` returns the input's first and second integrals
    over each interval. `held` is the DAC level before the first decision.
    """
    if not 0.0 < delay < 1.0:
        raise ValueError(f"delay {delay} T is outside one period")
    state = {"first": 0.0, "integral": 0.0, "time": 0.0, "peak": 0.0}

    def advance(end, level, counting):
        length = end - state["time"]
        area, moment = source(state["time"], length)
        state["integral"] += state["first"] * length + moment - level * length**2 / 2
        state["first"] += area - level * length
        if counting:
            state["peak"] = max(state["peak"], abs(state["first"]))
        state["time"] = end

    # int1 moves linearly between DAC edges while |input| < 1, so its peak
    # lies on an edge
    bits = np.empty(clocks)
    for clock in range(clocks):
        edge = start + clock
        counting = clock >= peak_from
        advance(edge, held, counting)
        bits[clock] = 1.0 if tau_z * state["first"] + state["integral"] >= 0 else -1.0
        advance(edge + delay, held, counting)
        held = bits[clock]
    return bits, state["peak"]


def sine_sqnr(tau_z, delay, dbfs, clocks, tone_bin, phases=PHASES):
    """SQNR of a sine on `tone_bin` at each of `phases` start phases, and the int1 peak."""
    amplitude = 10 ** (dbfs / 20)
    omega = 2 * np.pi * tone_bin / clocks
    results, peak = [], 0.0
    for index in range(phases):
        phase = 2 * np.pi * index / phases

        def source(begin, length):
            return integrals(amplitude, omega, phase, begin - SETTLE, length)

        bits, swing = simulate(tau_z, delay, SETTLE + clocks, source, held=-1.0, peak_from=SETTLE)
        results.append(sndr_db(bits[SETTLE:], CLOCK_HZ, BAND_HZ, tone_bin))
        peak = max(peak, swing)
    return np.array(results), peak


def wake_counts(tau_z, delay, share):
    """Count difference of the two wake-up windows at a DC input of `share` of full scale, and the int1 peak over them.

    The loop starts empty at release with the DAC parked at zero, as the
    DAC is in power-down.
    """
    first_edge = int(np.ceil(FIRST_WINDOW_S / PERIOD_S - FIRST_EDGE))
    clocks = first_edge + 2 * WINDOW_BITS

    def source(begin, length):
        return share * length, share * length**2 / 2

    bits, peak = simulate(tau_z, delay, clocks, source, held=0.0, start=FIRST_EDGE, peak_from=first_edge)
    ones = (bits[first_edge:] > 0).reshape(2, WINDOW_BITS).sum(axis=1)
    return int(abs(ones[1] - ones[0])), peak


def corner_table(rz_ohm, dbfs, clocks, tone_bin):
    print(f"Rz {rz_ohm / 1e3:.0f} kOhm, C2 {C2_F * 1e12:.2f} pF, {clocks} clocks, tone on bin {tone_bin}, {PHASES} start phases")
    print(f"{'corner':>14} {'tau_z (T)':>10} {'delay (T)':>10} {'SQNR mean':>10} {'SQNR min':>10} {'int1 peak':>10} {'DC peak':>10} {'wake (counts)':>14} {'wake (% FS)':>12}")
    for name, (resistor, capacitor, edge_ns) in CORNERS.items():
        tau_z = rz_ohm * resistor * C2_F * capacitor / PERIOD_S
        delay = edge_ns * 1e-9 / PERIOD_S
        sqnr, peak = sine_sqnr(tau_z, delay, dbfs, clocks, tone_bin)
        counts, dc_peak = np.max([wake_counts(tau_z, delay, share) for share in (HALF_SCALE, -HALF_SCALE)], axis=0)
        percent = 100.0 * counts / WINDOW_BITS
        print(f"{name:>14} {tau_z:10.2f} {delay:10.3f} {sqnr.mean():10.1f} {sqnr.min():10.1f} {peak:10.2f} {dc_peak:10.2f} {int(counts):14d} {percent:12.2f}")


def sweep(tau_values, delays, dbfs, clocks, tone_bin):
    print(f"{clocks} clocks, tone on bin {tone_bin}, {PHASES} start phases")
    print(f"{'delay (T)':>10} {'tau_z (T)':>10} {'SQNR mean':>10} {'SQNR min':>10} {'int1 peak':>10} {'DC peak':>10} {'wake (counts)':>14}")
    for delay in delays:
        for tau_z in tau_values:
            sqnr, peak = sine_sqnr(tau_z, delay, dbfs, clocks, tone_bin)
            counts, dc_peak = np.max([wake_counts(tau_z, delay, share) for share in (HALF_SCALE, -HALF_SCALE)], axis=0)
            print(f"{delay:10.3f} {tau_z:10.2f} {sqnr.mean():10.1f} {sqnr.min():10.1f} {peak:10.2f} {dc_peak:10.2f} {int(counts):14d}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rz", type=float, default=RZ_OHM, help="Rz at tt in ohms")
    parser.add_argument("--sweep-tau-z", type=float, nargs="+", help="tau_z values in T, instead of the corners")
    parser.add_argument("--delay", type=float, nargs="+", default=[0.08, 0.5], help="delays in T for --sweep-tau-z")
    parser.add_argument("--dbfs", type=float, default=-12.0)
    parser.add_argument("--clocks", type=int, default=8192)
    parser.add_argument("--tone-bin", type=int, default=8)
    arguments = parser.parse_args()
    if arguments.sweep_tau_z:
        sweep(arguments.sweep_tau_z, arguments.delay, arguments.dbfs, arguments.clocks, arguments.tone_bin)
    else:
        corner_table(arguments.rz, arguments.dbfs, arguments.clocks, arguments.tone_bin)


if __name__ == "__main__":
    main()
