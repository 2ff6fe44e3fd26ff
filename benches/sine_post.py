# ---------------------------------------------------------------------------
# sine_post.py : in-band SNDR of the transistor bitstream
# ---------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

from measure.record import RecordError, read_columns
from measure.settle import bits_after_release
from measure.spectrum import bits_to_levels, sndr_db

CLOCK_HZ = 256e3
BAND_HZ = 1e3
START_S = 150e-6
RECORD_BITS = 8192
TONE_BIN = 8


def plot(levels, path, sndr):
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
    axes.set_title(f"Bitstream spectrum, -12 dBFS at 250 Hz, tt: SNDR {sndr:.1f} dB", fontsize=9)
    axes.set_ylim(-160, 10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--plot", help="write the spectrum to this PNG")
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args()
    vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])

    time, clock, power_down, bitstream, int1, int2 = read_columns(os.path.join(arguments.folder, "sine.dat"), 6)
    bits, release = bits_after_release(time, clock, power_down, bitstream, vdd, START_S, RECORD_BITS)
    levels = bits_to_levels(bits)
    sndr = sndr_db(levels, CLOCK_HZ, BAND_HZ, TONE_BIN)
    awake = time >= release + START_S
    print(f"sndr_db = {sndr:.3f}")
    print(f"int1_swing_v = {np.abs(int1[awake]).max():.4f}")
    print(f"int2_swing_v = {np.abs(int2[awake]).max():.4f}")
    if arguments.plot:
        plot(levels, arguments.plot, sndr)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError, ValueError) as error:
        sys.exit(f"sine_post: {error}")
