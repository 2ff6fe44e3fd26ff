# ---------------------------------------------------------------------------
# sine_post.py : in-band SNDR of the transistor bitstream
# ---------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

from measure.record import RecordError, read_columns
from measure.settle import bits_after_release, crossings, wrong_decisions
from measure.spectrum import bits_to_levels, sndr_db

CLOCK_HZ = 256e3
BAND_HZ = 1e3
TONE_HZ = 250.0
START_S = 150e-6
RECORD_BITS = 2048


def record_length(time, clock, vdd, requested):
    """The deck's record length, checked against the clocks that the record holds."""
    clocks = int(float(requested))
    tone_bin = clocks * TONE_HZ / CLOCK_HZ
    if tone_bin < 1 or tone_bin != int(tone_bin):
        raise ValueError(f"{clocks} clocks do not hold whole periods of {TONE_HZ} Hz")
    edges = crossings(time, clock, 0.5 * vdd).size
    # two spare clocks close the record
    if not clocks + 2 <= edges - START_S * CLOCK_HZ <= clocks + 4:
        raise ValueError(f"the record holds {edges} clock edges, not {clocks} clocks after {START_S} s")
    return clocks, int(tone_bin)


def plot(levels, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    window = np.hanning(levels.size + 1)[:-1]
    spectrum = np.abs(np.fft.rfft((levels - levels.mean()) * window)) / (window.sum() / 2)
    frequency = np.arange(spectrum.size) * CLOCK_HZ / levels.size
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:], 20 * np.log10(spectrum[1:] + 1e-12), linewidth=0.6)
    axes.axvline(BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(title, fontsize=9)
    axes.set_ylim(-160, 10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--plot", help="write the spectrum to this PNG")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--clocks", default=os.environ.get("SIGNOFF_CLOCKS", RECORD_BITS))
    arguments = parser.parse_args()
    vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])

    time, clock, power_down, bitstream, int1, int2 = read_columns(os.path.join(arguments.folder, "sine.dat"), 6)
    clocks, tone_bin = record_length(time, clock, vdd, arguments.clocks)
    bits, edges, release = bits_after_release(time, clock, power_down, bitstream, vdd, START_S, clocks)
    levels = bits_to_levels(bits)
    sndr = sndr_db(levels, CLOCK_HZ, BAND_HZ, tone_bin)
    awake = time >= release + START_S
    print(f"sndr_db = {sndr:.3f}")
    print(f"wrong_decisions = {wrong_decisions(time, int2, edges, bits)}")
    print(f"int1_swing_v = {np.abs(int1[awake]).max():.4f}")
    print(f"int2_swing_v = {np.abs(int2[awake]).max():.4f}")
    if arguments.plot:
        plot(levels, arguments.plot, f"Bitstream spectrum, -12 dBFS at 250 Hz, {levels.size} clocks at tt: SNDR {sndr:.1f} dB")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError, ValueError) as error:
        sys.exit(f"sine_post: {error}")
