# ---------------------------------------------------------------------------
# test_posts.py : bench post scripts on missing and garbled records
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from test_spectrum import second_order_modulator

from measure.record import RecordError
from measure.spectrum import bits_to_levels, sndr_db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import wakeup_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    command = [sys.executable, str(ROOT / "benches" / script), *arguments]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("script", ["sine_post.py", "hd3_post.py"])
@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_post_fails_with_a_clear_error(script, case):
    result = run_post(script, CASES / case)
    assert result.returncode != 0
    assert script.replace(".py", "") in result.stderr
    assert "=" not in result.stdout


def write_sine_record(folder, bits, comparator_sign=1.0, period=1 / 256e3, release=5e-6, vdd=1.8, steps=8):
    # one bit a clock from the first edge, a quarter period after release;
    # the bit follows half a period after its edge and int2 holds 20 mV of
    # the bit's sign around the edge
    edges = release + period / 4 + period * np.arange(bits.size)
    time = np.arange(0.0, edges[-1] + period, period / steps)
    clock = np.where((time >= edges[0]) & (((time - edges[0]) % period) < period / 2), vdd, 0.0)
    power_down = np.where(time < release, vdd, 0.0)
    own = np.clip(np.floor((time - edges[0] + period / 2) / period).astype(int), 0, bits.size - 1)
    shown = np.clip(np.floor((time - edges[0] - period / 2) / period).astype(int), 0, bits.size - 1)
    bitstream = np.where(time >= edges[0] + period / 2, vdd * bits[shown], 0.0)
    int2 = comparator_sign * 0.02 * (2 * bits[own] - 1)
    int1 = 0.5 * int2
    np.savetxt(folder / "sine.dat", np.column_stack([time, clock, power_down, bitstream, int1, int2]))


def sine_bits(clocks):
    bits = second_order_modulator(10 ** (-12 / 20), clocks * 250 // 256000, samples=clocks)
    # the record starts on the first edge 150 us after release, edge 39
    return np.concatenate([np.zeros(39), bits, np.zeros(2)])


def test_sine_post_reads_the_record_it_is_given(tmp_path):
    bits = sine_bits(2048)
    write_sine_record(tmp_path, bits)
    result = run_post("sine_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = sndr_db(bits_to_levels(bits[39 : 39 + 2048]), 256e3, 1e3, 2)
    assert float(figures["sndr_db"]) == pytest.approx(expected, abs=0.001)
    assert int(figures["wrong_decisions"]) == 0


def test_sine_post_counts_decisions_against_the_comparator(tmp_path):
    write_sine_record(tmp_path, sine_bits(2048), comparator_sign=-1.0)
    result = run_post("sine_post.py", tmp_path)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["wrong_decisions"]) == 2048


def test_sine_post_refuses_a_record_of_another_length(tmp_path):
    write_sine_record(tmp_path, sine_bits(1024))
    result = run_post("sine_post.py", tmp_path)
    assert result.returncode != 0
    assert "clock edges" in result.stderr


def write_wakeup_record(path, share, peaks, period=1 / 256e3, release=10e-6, vdd=1.8, steps=8):
    # a fixed bit pattern of the half-scale density, int2 holding 20 mV of
    # each bit's sign, int1 outputs at 1.2 V with a 2.5 V spike in
    # power-down and one peak per output 30 us after release
    clocks = 300
    pattern = np.array([1.0, 1.0, 1.0, 0.0]) if share > 0 else np.array([0.0, 0.0, 0.0, 1.0])
    bits = np.resize(pattern, clocks)
    edges = release + period / 4 + period * np.arange(clocks)
    time = np.arange(0.0, edges[-1] + period, period / steps)
    clock = np.where((time >= edges[0]) & (((time - edges[0]) % period) < period / 2), vdd, 0.0)
    power_down = np.where(time < release, vdd, 0.0)
    own = np.clip(np.floor((time - edges[0] + period / 2) / period).astype(int), 0, clocks - 1)
    shown = np.clip(np.floor((time - edges[0] - period / 2) / period).astype(int), 0, clocks - 1)
    bitstream = np.where(time >= edges[0] + period / 2, vdd * bits[shown], 0.0)
    int2 = 0.02 * (2 * bits[own] - 1)
    outputs = {}
    for side in ("p", "n"):
        level = np.full(time.size, 1.2)
        level[time.size // 200] = 2.5
        level[np.searchsorted(time, release + 30e-6)] = peaks[side]
        outputs[side] = level
    load = np.full(time.size, 0.3)
    table = [time, clock, power_down, bitstream, outputs["p"] - outputs["n"], int2, load, load, outputs["p"], outputs["n"]]
    np.savetxt(path, np.column_stack(table))


@pytest.mark.parametrize(
    "pos_peaks, neg_peaks, peak",
    [
        ({"p": 1.9, "n": 1.3}, {"p": 1.3, "n": 1.6}, 1.9),
        ({"p": 1.3, "n": 1.6}, {"p": 1.3, "n": 1.9}, 1.9),
        ({"p": 1.45, "n": 1.3}, {"p": 1.3, "n": 1.25}, 1.45),
    ],
)
def test_wakeup_takes_the_highest_int1_output_after_release(tmp_path, pos_peaks, neg_peaks, peak):
    records = {}
    for share, peaks in ((0.5, pos_peaks), (-0.5, neg_peaks)):
        write_wakeup_record(tmp_path / f"{share}.dat", share, peaks)
        records[share] = wakeup_bench.record_figures(tmp_path / f"{share}.dat", share, 1.8)
    values = wakeup_bench.wake_figures(records, 1.8)
    assert values["int1_peak_v"] == pytest.approx(peak, abs=1e-4)
    assert values["int1_peak_margin_v"] == pytest.approx(1.8 - peak, abs=1e-4)
    assert values["density_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert values["settle_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert values["wake_wrong_decisions"] == 0


def test_wakeup_counts_wrong_decisions_of_every_record(tmp_path):
    records = {}
    for share in wakeup_bench.DC_SHARES:
        write_wakeup_record(tmp_path / f"{share}.dat", share, {"p": 1.3, "n": 1.3})
        records[share] = wakeup_bench.record_figures(tmp_path / f"{share}.dat", share, 1.8)
    # a comparator offset of 30 mV turns every -20 mV input into a clear
    # positive one, against which each 0 bit is decided
    write_wakeup_record(tmp_path / "offset.dat", 0.75, {"p": 1.3, "n": 1.3})
    records[0.75] = wakeup_bench.record_figures(tmp_path / "offset.dat", 0.75, 1.8, comparator_offset=-0.03)
    values = wakeup_bench.wake_figures(records, 1.8)
    assert values["wake_wrong_decisions"] == 0
    assert values["wrong_decisions"] == np.count_nonzero(records[0.75]["bits"] == 0)
    assert values["wrong_decisions"] > 0


@pytest.mark.parametrize("model, transistors", [(0.75, 0.7), (0.7, 0.75)])
def test_wakeup_agreement_is_the_density_difference_in_percent(model, transistors):
    record = {"bits": np.resize([1.0] * int(transistors * 20) + [0.0] * (20 - int(transistors * 20)), 20)}
    rows = wakeup_bench.agreement({0.5: record}, {0.5: model})
    assert rows[0.5][1] == pytest.approx(transistors)
    assert rows[0.5][2] == pytest.approx(5.0)


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_wakeup_refuses_a_garbled_or_missing_record(case):
    with pytest.raises(RecordError):
        wakeup_bench.record_figures(CASES / case / "wakeup_pos.dat", 0.5, 1.8)


def write_hd3_record(path, columns, periods=2.0, start=0.5e-3):
    # eight points a DAC period; the DAC's chopping rides on every current
    step = 1.0 / (128e3 * 8)
    time = start + step * np.arange(int(round(periods * 1024)) + 1)
    chop = 1e-7 * np.sign(np.sin(2 * np.pi * 128e3 * (time - start) + 0.1))
    table = [time] + [column(time) + chop for column in columns]
    np.savetxt(path, np.column_stack(table))


def distorted(third_dbc):
    third = 10 ** (third_dbc / 20)
    return lambda time: 1e-6 * (np.sin(2 * np.pi * 1e3 * time) + third * np.sin(6 * np.pi * 1e3 * time + 0.4))


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def test_hd3_post_reads_the_record_it_is_given(tmp_path):
    write_hd3_record(tmp_path / "hd3.dat", [distorted(-85.0), distorted(-60.0), distorted(-300.0)])
    result = run_post("hd3_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["hd3_dbc"] == pytest.approx(-85.0, abs=0.1)
    assert values["benefit_db"] == pytest.approx(25.0, abs=0.1)


def test_hd3_post_reads_the_floor_record(tmp_path):
    write_hd3_record(tmp_path / "hd3_floor.dat", [distorted(-90.0), distorted(-150.0)])
    result = run_post("hd3_post.py", tmp_path, "--floors")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["floor_fold_dbc"] == pytest.approx(-90.0, abs=0.1)
    assert values["floor_linear_dbc"] == pytest.approx(-150.0, abs=1.0)


def test_hd3_post_refuses_a_record_of_part_periods(tmp_path):
    write_hd3_record(tmp_path / "hd3.dat", [distorted(-85.0)] * 3, periods=2.5)
    result = run_post("hd3_post.py", tmp_path)
    assert result.returncode != 0
    assert "whole number" in result.stderr
