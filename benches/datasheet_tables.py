# ---------------------------------------------------------------------------
# datasheet_tables.py : datasheet results tables from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import csv
import sys
import tomllib
from collections import defaultdict

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_lowrc"]
UNITS = {"uA": "µA", "uVrms": "µVrms", "us": "µs", "deg": "°"}

# What each bench simulates
SOURCES = {
    "sine": "extracted int1",
    "model": "model and extracted int1",
    "wakeup": "model and extracted int1",
    "cascode": "extracted int1",
    "hd3": "extracted int1",
    "hd3_floor": "extracted int1",
    "noise": "extracted int1, .noise estimate",
    "current": "extracted int1",
    "startup": "extracted int1",
    "stability": "extracted int1, servo",
    "offset": "extracted int1, servo",
    "comparator": "extracted int1 as DAC load",
    "comparator_offset": "schematic",
    "decimator": "RTL in Icarus",
    "decimator_flow": "routed netlist",
}


def rows(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def limit_text(row):
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None and low == -high:
        return f"±{high:g} {unit}".strip()
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if low is not None:
        return f"≥ {low:g} {unit}".strip()
    return f"≤ {high:g} {unit}".strip()


def worst(row, values):
    """The value nearest to failing the row."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda value: abs(value - middle))
    if low is not None:
        return min(values)
    return max(values)


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 10:
        return f"{value:.2f}"
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.2f}"


def header(widths, titles):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    lines.append(f"   * - {titles[0]}")
    return lines + [f"     - {title}" for title in titles[1:]]


def table(spec_rows, figures):
    lines = header("34 10 9 9 9 9 20", ["Figure (row)", "Limit"] + CORNERS + ["Source"])
    for row in spec_rows:
        name = row["name"]
        if name not in figures:
            raise KeyError(f"row {name} has no value in the run")
        about = row["about"].replace("|", "\\|")
        lines.append(f"   * - {about[0].upper()}{about[1:]} (``{name}``)")
        lines.append(f"     - {limit_text(row)}")
        for corner in CORNERS:
            values = figures[name].get(corner)
            lines.append(f"     - {number(worst(row, values))}" if values else "     -")
        lines.append(f"     - {SOURCES[row['figure'].split('.')[0]]}")
    return "\n".join(lines)


# Model parameters: (label, key in the model bench's printout, scale, format)
MODEL_ROWS = [
    ("Gm1, short-circuit current per source volt (µS)", "gm1_s", 1e6, "{:.3f}"),
    ("C1 (pF)", "c1_f", 1e12, "{:.2f}"),
    ("int1 DC gain Gm1/G1 (dB)", "a1_db", 1, "{:.1f}"),
    ("HD3 of the fitted transfer at 200 mVpp (dBc)", "hd3_fit_dbc", 1, "{:.1f}"),
    ("DAC active level Idac/Gm1 (mV)", "dac_active_v", 1e3, "{:.1f}"),
    ("DAC full scale over a period (mV)", "dac_full_scale_v", 1e3, "{:.1f}"),
    ("Gm2 (µS)", "gm2_s", 1e6, "{:.3f}"),
    ("int2 DC gain (dB)", "a2_db", 1, "{:.1f}"),
    ("Rz (kΩ)", "rz_ohm", 1e-3, "{:.1f}"),
    ("C2 (pF)", "c2_f", 1e12, "{:.2f}"),
    ("tau_z (clock periods)", "tau_z_periods", 1, "{:.2f}"),
    ("Input noise, 0.5 Hz to 1 kHz (µVrms)", "in_noise_uvrms", 1, "{:.2f}"),
    ("DAC turn-on after the falling clock edge (ns)", "dac_on_delay_s", 1e9, "{:.2f}"),
    ("DAC turn-off after the rising clock edge (ns)", "dac_off_delay_s", 1e9, "{:.2f}"),
    ("Bias start-up, t_wake (µs)", "wake_settle_s", 1e6, "{:.1f}"),
]
INPUTS = [("-0.75", "m075"), ("-0.50", "m050"), ("0", "p000"), ("+0.50", "p050"), ("+0.75", "p075")]


def printout(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            key, equals, value = line.partition(" = ")
            if equals:
                try:
                    figures[key.strip()] = float(value)
                except ValueError:
                    pass
    return figures


def model_tables(folder, wakeup_folder):
    runs = {corner: printout(f"{folder}/{corner}/command.log") for corner in CORNERS}
    wakeups = {corner: printout(f"{wakeup_folder}/{corner}/command.log") for corner in CORNERS}
    lines = header("34 16 16 16 18", ["Parameter"] + CORNERS)
    for label, key, scale, form in MODEL_ROWS:
        lines.append(f"   * - {label}")
        lines += [f"     - {form.format(runs[corner][key] * scale)}" for corner in CORNERS]
    lines += ["", ".. Generated by benches/datasheet_tables.py from the run's wakeup bench printouts. Do not edit.", ""]
    lines += header("16 21 21 21 21", ["Input (FS)", "tt, model / transistors"] + CORNERS[1:])
    for label, name in INPUTS:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            run = wakeups[corner]
            lines.append(f"     - {run[f'density_model_{name}']:.5f} / {run[f'density_transistors_{name}']:.5f}")
    lines.append("   * - Worst difference (% of FS)")
    lines += [f"     - {wakeups[corner]['agreement_pct']:.2f}" for corner in CORNERS]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", default="signoff/figlin.limits.toml")
    parser.add_argument("--config", default="signoff/figlin.toml")
    parser.add_argument("--model", help="the run's spec/model folder, for the model's tables")
    parser.add_argument("--wakeup", help="with --model: the run's spec/wakeup folder, for the densities")
    options = parser.parse_args()
    if options.model and not options.wakeup:
        parser.error("--model needs --wakeup, whose printouts hold the densities")

    figures = defaultdict(lambda: defaultdict(list))
    with open(options.values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            if corner in CORNERS:
                figures[record["row"]][corner].append(float(record["value"]))

    print(".. Generated by benches/datasheet_tables.py from the run's values.csv. Do not edit.")
    print()
    print(table(rows(options.limits), figures))
    print()
    print(".. Generated by benches/datasheet_tables.py from the run's values.csv. Do not edit.")
    print()
    print(table(rows(options.config), figures))
    if options.model:
        print()
        print(".. Generated by benches/datasheet_tables.py from the run's model bench printouts. Do not edit.")
        print()
        print(model_tables(options.model, options.wakeup))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"datasheet_tables: {error}")
