# ---------------------------------------------------------------------------
# loop_model.py : ideal sign-quantiser model of the Figlin loop
# ---------------------------------------------------------------------------
# Time is in clock periods and the integrator states in units of full scale
# per period. The DAC updates `delay` periods after each sampling edge, and
# the comparator reads tau_z * v1 + integral(v1), the voltage of int2's
# series Rz and C2.
import argparse

import numpy as np

from measure.spectrum import sndr_db

CLOCK_HZ = 256e3
BAND_HZ = 1e3
RECORD = 8192
TONE_BIN = 8
SETTLE = 256


def simulate(tau_z, delay, amplitude, steps=64):
    step = 1.0 / steps
    update = int(round(delay * steps))
    first = integral = 0.0
    held = pending = -1.0
    bits = np.empty(RECORD + SETTLE)
    peak = 0.0
    for clock in range(RECORD + SETTLE):
        for index in range(steps):
            if index == update:
                held = pending
            time = clock + index * step
            first += (amplitude * np.sin(2 * np.pi * TONE_BIN * time / RECORD) - held) * step
            integral += first * step
            if clock >= SETTLE:
                peak = max(peak, abs(first))
        pending = 1.0 if tau_z * first + integral >= 0 else -1.0
        bits[clock] = pending
    return bits[SETTLE:], peak


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tau-z", type=float, nargs="+", default=[2.0, 2.7])
    parser.add_argument("--delay", type=float, nargs="+", default=[0.08, 0.5])
    parser.add_argument("--dbfs", type=float, default=-12.0)
    arguments = parser.parse_args()
    amplitude = 10 ** (arguments.dbfs / 20)
    print(f"{'delay (T)':>10} {'tau_z (T)':>10} {'SQNR (dB)':>10} {'int1 peak':>10}")
    for delay in arguments.delay:
        for tau_z in arguments.tau_z:
            bits, peak = simulate(tau_z, delay, amplitude)
            print(f"{delay:10.2f} {tau_z:10.2f} {sndr_db(bits, CLOCK_HZ, BAND_HZ, TONE_BIN):10.1f} {peak:10.2f}")


if __name__ == "__main__":
    main()
