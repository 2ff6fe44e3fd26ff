# ---------------------------------------------------------------------------
# model_bench.py : block runs and the real-number model's sine
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_blocks
from measure.record import RecordError
from measure.spectrum import bits_to_levels, sndr_db

CLOCK_HZ = 256e3
BAND_HZ = 1e3
FULL_SCALE_V = 0.2

# Conversion row: -12 dBFS at 250 Hz on 65536 clocks, the tone on bin 64
SINE_DBFS = -12.0
SINE_HZ = 250.0
SINE_CLOCKS = 65536
SINE_START_S = 150e-6

# DC windows of the wake-up bench: 256 bits from 100 us after release
WINDOW_START_S = 100e-6
WINDOW_BITS = 256

MODEL_SOURCES = ("model/figlin_model.sv", "tb/figlin_model_run.sv")

# Keys of the parameter file, in the order the model reads them
PARAMETERS = (
    "gm1_s", "g2_a_v2", "g3_a_v3", "int1_offset_v", "idac1_a", "idac0_a", "c1_f", "g1o_s",
    "gm2_s", "g2o_s", "rz_ohm", "c2_f",
    "noise_white_v2hz", "noise_flicker_v2", "noise_alpha",
    "cmp_offset_v", "dac_on_delay_s", "dac_off_delay_s", "wake_settle_s",
)


class BenchError(RuntimeError):
    """A simulation that failed or left no usable record."""


# ---------------------------------------------------------------------------
# Running tools
# ---------------------------------------------------------------------------
def run(command, folder, log_name):
    """Run a command in `folder`, keeping its output in `log_name`."""
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        returncode = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path) as log:
        text = log.read()
    if returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {returncode}; see {log_path}:\n{text[-2000:]}")
    return text


def printed_figure(text, name, source):
    """The value that ngspice printed as `name = value`."""
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                value = float(fields[1].split()[0])
            except (ValueError, IndexError):
                raise BenchError(f"{source}: {name} is not a number: {line.strip()}") from None
            if not np.isfinite(value):
                raise BenchError(f"{source}: {name} is not finite")
            return value
    raise BenchError(f"{source}: no {name} printed")


def deck_head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


# ---------------------------------------------------------------------------
# Bias start-up, for the model's wake-up
# ---------------------------------------------------------------------------
def wake_settle(folder, header, netlist, root):
    with open(os.path.join(root, "benches/startup.sp")) as source:
        body = source.read().split("\n", 1)[1]
    path = os.path.join(folder, "startup.sp")
    with open(path, "w") as deck:
        deck.write(deck_head("Figlin bias start-up for the model", header, netlist) + body)
    text = run(["ngspice", "-b", "startup.sp"], folder, "startup.log")
    return 1e-6 * printed_figure(text, "settle_us", path)


# ---------------------------------------------------------------------------
# Real-number model
# ---------------------------------------------------------------------------
def write_parameters(path, parameters, note):
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise BenchError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for key in PARAMETERS:
            handle.write(f"{key} = {parameters[key]:.9e}\n")


def compile_model(folder, root):
    sources = [os.path.join(root, source) for source in MODEL_SOURCES]
    run(["iverilog", "-g2012", "-o", "model.vvp", *sources], folder, "iverilog.log")


def model_bits(folder, params, mode, level, edges, name, frequency=0.0, seed=1):
    """Edge times and bits of one model record."""
    record = f"{name}.bits"
    run(["vvp", "-n", "model.vvp", f"+params={os.path.abspath(params)}", f"+mode={mode}", f"+level={level!r}",
         f"+frequency={frequency!r}", f"+edges={edges}", f"+bits={record}", f"+seed={seed}"], folder, f"{name}.log")
    table = np.atleast_2d(np.loadtxt(os.path.join(folder, record)))
    if table.shape != (edges, 2):
        raise BenchError(f"{name}: {table.shape[0]} model bits, {edges} expected")
    release = table[0, 0] - 0.25 / CLOCK_HZ
    return table[:, 0] - release, table[:, 1]


def model_window(folder, params, share, name=None):
    """Density of the model's 256 bits from 100 us after release at `share` of full scale."""
    edges = int(np.ceil((WINDOW_START_S + 0.5 / CLOCK_HZ) * CLOCK_HZ)) + WINDOW_BITS + 1
    since, bits = model_bits(folder, params, "dc", share * FULL_SCALE_V, edges, f"model_{name or f'dc_{share:+.3f}'}")
    first = int(np.flatnonzero(since >= WINDOW_START_S)[0])
    return float(bits[first : first + WINDOW_BITS].mean())


def model_sine(folder, params):
    """SNDR of the model's -12 dBFS sine record and its levels."""
    edges = int(np.ceil(SINE_START_S * CLOCK_HZ)) + SINE_CLOCKS + 2
    amplitude = FULL_SCALE_V * 10 ** (SINE_DBFS / 20)
    since, bits = model_bits(folder, params, "sine", amplitude, edges, "model_sine", frequency=SINE_HZ)
    first = int(np.flatnonzero(since >= SINE_START_S)[0])
    levels = bits_to_levels(bits[first : first + SINE_CLOCKS])
    tone_bin = SINE_CLOCKS * SINE_HZ / CLOCK_HZ
    return sndr_db(levels, CLOCK_HZ, BAND_HZ, int(tone_bin)), levels


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def bench(folder, header, netlist, root):
    started = time.time()
    parameters = dict(model_blocks.block_parameters(os.path.join(folder, "blocks"), header, netlist))
    parameters["wake_settle_s"] = wake_settle(folder, header, netlist, root)
    for key, value in parameters.items():
        print(f"{key} = {value:.6g}")

    params = os.path.join(folder, "model.params")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    write_parameters(params, parameters, f"block parameters at corner {corner}, written by benches/model_bench.py")
    compile_model(folder, root)
    sndr, _ = model_sine(folder, params)
    print(f"sndr_db = {sndr:.3f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="run only the model's sine on this parameter file")
    parser.add_argument("--plot", help="with --params: draw the model's spectrum into this PNG")
    parser.add_argument("--title", default="model", help="with --plot: what the plot's title names")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    arguments = parser.parse_args()
    root = os.getcwd()
    os.makedirs(arguments.folder, exist_ok=True)

    if arguments.params:
        compile_model(arguments.folder, root)
        sndr, levels = model_sine(arguments.folder, arguments.params)
        print(f"sndr_db = {sndr:.3f}")
        if arguments.plot:
            from sine_post import plot

            plot(levels, arguments.plot, f"Model bitstream, -12 dBFS at 250 Hz, {levels.size} clocks, {arguments.title}: SNDR {sndr:.1f} dB")
        return

    bench(arguments.folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_blocks.BlockError, RecordError, KeyError, ValueError, OSError) as error:
        sys.exit(f"model_bench: {error}")
