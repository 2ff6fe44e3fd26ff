# ---------------------------------------------------------------------------
# plots.py : datasheet plots from simulation records
# ---------------------------------------------------------------------------
import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_bench
import wakeup_bench
from measure.record import RecordError, read_columns
from measure.settle import bits_after_release

WINDOW_BITS = 128
WINDOW_STEP = 8


def figure(width=6.0, height=3.4):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(width, height), dpi=100)


def printed(path, name):
    """The value of `name = value` in a log, which must be there exactly once."""
    values = []
    with open(path) as log:
        for line in log:
            match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line)
            if match:
                values.append(float(match.group(1)))
    if len(values) != 1:
        raise RecordError(f"{path}: {len(values)} values of {name}, one expected")
    return values[0]


# ---------------------------------------------------------------------------
# Model spectrum at the worst corner
# ---------------------------------------------------------------------------
def model_spectrum(runs, path):
    """Spectrum of the model's sine at the corner with the lowest SNDR among the model bench's run folders."""
    results = {}
    for folder in sorted(glob.glob(os.path.join(runs, "*"))):
        log = os.path.join(folder, "command.log")
        if os.path.isfile(log):
            results[os.path.basename(folder)] = printed(log, "sndr_db")
    if not results:
        raise RecordError(f"{runs}: no model bench run folders")
    corner = min(results, key=results.get)
    folder = os.path.join("build", "plots", "model_worst")
    os.makedirs(folder, exist_ok=True)
    model_bench.compile_model(folder, os.getcwd())
    sndr, levels = model_bench.model_sine(folder, os.path.join(runs, corner, "model.params"))
    from sine_post import plot

    plot(levels, path, f"Model bitstream, -12 dBFS at 250 Hz, {levels.size} clocks, {corner}: SNDR {sndr:.1f} dB")
    print(f"model spectrum at {corner}: {sndr:.2f} dB (bench printed {results[corner]:.2f} dB)")


# ---------------------------------------------------------------------------
# HD3 against input level
# ---------------------------------------------------------------------------
def hd3_level(runs, path):
    levels, cancelled, plain = [], [], []
    for folder in glob.glob(os.path.join(runs, "*_amp_*")):
        amplitude = float(folder.rsplit("_amp_", 1)[1])
        levels.append(4e3 * amplitude)
        cancelled.append(printed(os.path.join(folder, "post.log"), "hd3_dbc"))
        plain.append(printed(os.path.join(folder, "post.log"), "plain_hd3_dbc"))
    if len(levels) < 2:
        raise RecordError(f"{runs}: fewer than two input levels")
    order = np.argsort(levels)
    levels, cancelled, plain = (np.array(values)[order] for values in (levels, cancelled, plain))
    fig, axes = figure()
    axes.semilogx(levels, cancelled, "o-", label="harmonic-cancelled transconductor")
    axes.semilogx(levels, plain, "s--", label="plain pair, equal current and gm")
    axes.axhline(-64, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xticks(levels)
    axes.set_xticklabels([f"{level:.0f}" for level in levels])
    axes.minorticks_off()
    axes.set_xlabel("Differential input (mVpp)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("HD3 of the first transconductor at 1 kHz, tt", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    for level, value, reference in zip(levels, cancelled, plain):
        print(f"{level:7.1f} mVpp: {value:7.2f} dBc, plain pair {reference:7.2f} dBc")


# ---------------------------------------------------------------------------
# Wake-up window means, model against transistors
# ---------------------------------------------------------------------------
def sliding_means(since, bits):
    starts = np.arange(0, bits.size - WINDOW_BITS + 1, WINDOW_STEP)
    return since[starts], np.array([bits[start : start + WINDOW_BITS].mean() for start in starts])


def wake_windows(folder, vdd, path):
    fig, axes = figure(height=3.8)
    for index, share in enumerate(wakeup_bench.DC_SHARES):
        name = wakeup_bench.label(share)
        columns = read_columns(os.path.join(folder, f"wakeup_{name}.dat"), wakeup_bench.RECORD_COLUMNS)
        time_s, clock, power_down, bitstream = columns[:4]
        bits, edges, release = bits_after_release(time_s, clock, power_down, bitstream, vdd, 0.0, 280)
        colour = f"C{index}"
        start, means = sliding_means(edges - release, bits)
        axes.plot(1e6 * start, means, color=colour, label=f"{share:+.2f} FS")
        table = np.loadtxt(os.path.join(folder, f"model_{name}.bits"))
        since = table[:, 0] - (table[0, 0] - 0.25 / model_bench.CLOCK_HZ)
        start, means = sliding_means(since, table[:, 1])
        axes.plot(1e6 * start, means, color=colour, linestyle="--")
    axes.axvline(1e6 * model_bench.WINDOW_START_S, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Window start after release (us)")
    axes.set_ylabel("Mean of 128 bits")
    axes.set_title(f"Wake-up window means at {os.path.basename(folder)}: transistors (solid), model (dashed)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=5, loc="upper center")
    axes.set_ylim(-0.05, 1.15)
    fig.tight_layout()
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-runs", required=True, help="the model bench's run folders, one a corner")
    parser.add_argument("--wakeup-runs", required=True, help="the wakeup bench's run folders, one a corner")
    parser.add_argument("--hd3-runs", required=True, help="hd3 run folders at several amplitudes")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    model_spectrum(arguments.model_runs, os.path.join(arguments.out, "model_spectrum.png"))
    hd3_level(arguments.hd3_runs, os.path.join(arguments.out, "hd3_level.png"))
    wake_windows(os.path.join(arguments.wakeup_runs, "tt"), 1.8, os.path.join(arguments.out, "wake_windows.png"))


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError, ValueError) as error:
        sys.exit(f"plots: {error}")
