# ---------------------------------------------------------------------------
# wakeup_bench.py : wake-up records and the model's densities beside them
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_blocks
import model_bench
from measure.record import RecordError, read_columns, worst
from measure.settle import bits_after_release, density_error_pct, settle_error_pct, wrong_decisions

CLOCK_PERIOD_S = 1 / 256e3
FULL_SCALE_V = model_bench.FULL_SCALE_V

# Five DC inputs in shares of full scale. The wake-up rows read the two
# half-scale records, the agreement row all five.
DC_SHARES = (-0.75, -0.5, 0.0, 0.5, 0.75)
HALF_SCALE = (-0.5, 0.5)

# Two 128-bit windows from 100 us after release; the agreement and the
# density error take both as one 256-bit window.
FIRST_WINDOW_S = 100e-6
WINDOW_BITS = 128
RECORD_COLUMNS = 10


def label(share):
    return f"{'m' if share < 0 else 'p'}{abs(share) * 100:03.0f}"


# ---------------------------------------------------------------------------
# Transistor records
# ---------------------------------------------------------------------------
def transistor_record(folder, header, netlist, root, share):
    """Run the whole modulator released at `share` of full scale; the record's path."""
    name = f"wakeup_{label(share)}"
    deck = model_blocks.render(
        Path(root) / "benches" / "wakeup.sp", folder, header, netlist, name=f"{name}.sp",
        root=str(root), input=share * FULL_SCALE_V, record=f"{name}.dat",
    )
    model_bench.run(["ngspice", "-b", deck.name], folder, f"{name}.log")
    return os.path.join(folder, f"{name}.dat")


def common_mode_ripple(time_s, common_mode):
    """Largest peak-to-peak of the common mode within one clock period."""
    period = np.floor((time_s - time_s[0]) / CLOCK_PERIOD_S).astype(int)
    whole = period < period[-1]
    if not whole.any():
        raise RecordError("no whole clock period after the first window")
    return max(np.ptp(common_mode[period == index]) for index in np.unique(period[whole]))


def record_figures(path, share, vdd, comparator_offset=0.0):
    """Bits and integrator figures of one record from its release on."""
    columns = read_columns(path, RECORD_COLUMNS)
    time_s, clock, power_down, bitstream, int1, int2, load_p, load_n, int1_p, int1_n = columns
    bits, edges, release = bits_after_release(time_s, clock, power_down, bitstream, vdd, FIRST_WINDOW_S, 2 * WINDOW_BITS)
    awake = time_s >= release + FIRST_WINDOW_S
    released = time_s >= release
    return {
        "bits": bits,
        "settle_pct": settle_error_pct(bits, 0, WINDOW_BITS),
        "density_pct": density_error_pct(bits, 0, 2 * WINDOW_BITS, share),
        "int1_swing_v": float(np.abs(int1[awake]).max()),
        "int2_swing_v": float(np.abs(int2[awake]).max()),
        "int1_load_vds_v": float(min(load_p[awake].min(), load_n[awake].min())),
        "int1_peak_v": float(max(int1_p[released].max(), int1_n[released].max())),
        "int1_cm_ripple_mv": 1e3 * common_mode_ripple(time_s[awake], (int1_p[awake] + int1_n[awake]) / 2),
        "wrong_decisions": wrong_decisions(time_s, int2, edges, bits, offset=comparator_offset),
    }


def wake_figures(records, vdd):
    """The wake-up rows' figures, from the half-scale records."""
    half = [records[share] for share in HALF_SCALE]
    peak = max(record["int1_peak_v"] for record in half)
    return {
        "settle_error_pct": worst(record["settle_pct"] for record in half),
        "density_error_pct": worst(record["density_pct"] for record in half),
        "int1_swing_v": max(record["int1_swing_v"] for record in half),
        "int2_swing_v": max(record["int2_swing_v"] for record in half),
        "int1_load_vds_v": min(record["int1_load_vds_v"] for record in half),
        "int1_peak_v": peak,
        "int1_peak_margin_v": vdd - peak,
        "int1_cm_ripple_mv": max(record["int1_cm_ripple_mv"] for record in half),
        "wake_wrong_decisions": sum(record["wrong_decisions"] for record in half),
        "wrong_decisions": sum(record["wrong_decisions"] for record in records.values()),
    }


# ---------------------------------------------------------------------------
# Model beside the transistors
# ---------------------------------------------------------------------------
def agreement(records, models):
    """Density of each input, model and transistors, and their difference in % of full scale."""
    rows = {}
    for share, record in records.items():
        transistors = float(record["bits"].mean())
        rows[share] = (models[share], transistors, 100.0 * abs(models[share] - transistors))
    return rows


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def bench(folder, header, netlist, root, vdd):
    started = time.time()

    # One simulation at a time, so the bench holds exactly the one core that
    # the sign-off gives each run.
    parameters = dict(model_blocks.block_parameters(os.path.join(folder, "blocks"), header, netlist))
    parameters["wake_settle_s"] = model_bench.wake_settle(folder, header, netlist, root)
    paths = {share: transistor_record(folder, header, netlist, root, share) for share in DC_SHARES}

    params = os.path.join(folder, "model.params")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    model_bench.write_parameters(params, parameters, f"block parameters at corner {corner}, written by benches/wakeup_bench.py")
    model_bench.compile_model(folder, root)
    models = {share: model_bench.model_window(folder, params, share, label(share)) for share in DC_SHARES}

    offset = parameters["cmp_offset_v"]
    records = {share: record_figures(paths[share], share, vdd, offset) for share in DC_SHARES}

    for share in HALF_SCALE:
        name = "pos" if share > 0 else "neg"
        print(f"settle_{name}_pct = {records[share]['settle_pct']:.4f}")
        print(f"density_{name}_pct = {records[share]['density_pct']:.4f}")
        print(f"mean_{name} = {records[share]['bits'].mean():.5f}")
    for name, value in wake_figures(records, vdd).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    differences = []
    for share, (model, transistors, difference) in agreement(records, models).items():
        name = label(share)
        print(f"density_model_{name} = {model:.5f}")
        print(f"density_transistors_{name} = {transistors:.5f}")
        print(f"agreement_{name}_pct = {difference:.4f}")
        print(f"int1_swing_{name}_v = {records[share]['int1_swing_v']:.4f}")
        print(f"int1_load_vds_{name}_v = {records[share]['int1_load_vds_v']:.4f}")
        print(f"wrong_decisions_{name} = {records[share]['wrong_decisions']}")
        differences.append(difference)
    print(f"agreement_pct = {max(differences):.4f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/wakeup"))
    arguments = parser.parse_args()
    os.makedirs(arguments.folder, exist_ok=True)
    bench(arguments.folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd(), float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    try:
        main()
    except (model_bench.BenchError, model_blocks.BlockError, RecordError, KeyError, ValueError, OSError) as error:
        sys.exit(f"wakeup_bench: {error}")
