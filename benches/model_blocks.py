# ---------------------------------------------------------------------------
# model_blocks.py : block parameters of the real-number model
# ---------------------------------------------------------------------------
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure.record import RecordError, read_columns

TEMPLATES = Path(__file__).resolve().parent / "model"

PERIOD_S = 1 / 256e3
FULL_SCALE_V = 0.2
TONE_AMPLITUDE_V = 0.1
BAND_HZ = (0.5, 1e3)

# int1 transfer sweep
SWEEP_SPAN_V = 0.2
SWEEP_STEP_V = 0.01
TRANSFER_DEGREE = 11

# AC and noise runs
INDUCTANCE_H = 1e12
AC_POINTS = 101
AC_FIT_MAX_HZ = 1e6
NOISE_START_HZ = 0.1
NOISE_STOP_HZ = 1e6
NOISE_FIT_MAX_HZ = 1e5

# comparator staircases: the coarse one spans +/-64 mV in 2 mV steps, the
# fine one +/-1.5 mV in 0.1 mV steps around the coarse threshold
COARSE_STEP_V = 2e-3
COARSE_RISE = 64
FINE_STEP_V = 1e-4
FINE_HALF_SPAN_V = 1.5e-3
FIRST_EDGE = 4

# DAC pulse run: edge 4 reads +1 mV after -300 mV, and the active half that
# follows is timed at half its level
DAC_EDGE = 4
DAC_FIRST_CLOCK_S = 2e-6
DAC_STOP_S = 22.5e-6
DAC_MAX_STEP_S = 20e-9
DAC_LEVEL_SPAN = (0.85, 0.98)

# ngspice goes on after some failures and still exits with 0.
FAILURE = re.compile(r"\berror\b|\baborted\b|timestep too small|singular matrix", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BlockError(RuntimeError):
    """A block run that failed or printed no usable figure."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def render(template, folder, header, netlist, name=None, **values):
    """Write a deck from its template, with every @key@ filled in."""
    text = (TEMPLATES / template).read_text()
    fields = {"header": str(Path(header).resolve()), "netlist": str(Path(netlist).resolve())}
    fields.update({key: format_value(value) for key, value in values.items()})
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@\w+@", text)
    if left:
        raise BlockError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    path = Path(folder) / (name or template)
    path.write_text(text)
    return path


def format_value(value):
    return value if isinstance(value, str) else f"{value:.12g}"


def run_deck(path, timings):
    """Run one deck in its folder and return what ngspice printed."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True
        )
    except OSError as error:
        raise BlockError(f"{path.name}: ngspice cannot be started ({error.strerror})") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    timings[path.name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr
    log = path.with_suffix(".log")
    log.write_text(output)
    try:
        check_output(path.name, result.returncode, output)
    except BlockError as error:
        raise BlockError(f"{error} (see {log})") from None
    return output


def check_output(deck, returncode, output):
    if returncode != 0:
        raise BlockError(f"{deck}: ngspice exited with {returncode}")
    for line in output.splitlines():
        if FAILURE.search(line):
            raise BlockError(f"{deck}: ngspice reported: {line.strip()}")


def printed_figures(deck, output):
    """Every `name = number` line; a name printed twice keeps its last value."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"{deck}: {match.group(1)} is not a number: {match.group(2)}") from None
    return figures


def figure(figures, deck, name):
    if name not in figures:
        raise BlockError(f"{deck}: {name} was not printed")
    value = figures[name]
    if not math.isfinite(value):
        raise BlockError(f"{deck}: {name} is {value}")
    return value


def table(folder, deck, name, columns, rows=None):
    try:
        data = read_columns(Path(folder) / name, columns)
    except RecordError as error:
        raise BlockError(f"{deck}: {error}") from None
    if rows is not None and data.shape[1] != rows:
        raise BlockError(f"{deck}: {name} holds {data.shape[1]} rows, {rows} expected")
    return data


def require_bias(figures, deck):
    if figure(figures, deck, "bias_ok") != 1:
        raise BlockError(f"{deck}: a bias line is at zero current")


# ---------------------------------------------------------------------------
# int1 transfer
# ---------------------------------------------------------------------------
def sweep_grid():
    count = int(round(2 * SWEEP_SPAN_V / SWEEP_STEP_V)) + 1
    return np.linspace(-SWEEP_SPAN_V, SWEEP_SPAN_V, count)


def harmonic(coefficients, amplitude, order, samples=64):
    """Complex amplitude of one harmonic of a polynomial driven by a sine."""
    angle = 2 * np.pi * np.arange(samples) / samples
    current = np.polynomial.polynomial.polyval(amplitude * np.sin(angle), coefficients)
    return 2 * np.fft.rfft(current)[order] / samples


def distortion_dbc(coefficients, amplitude, order):
    fundamental = abs(harmonic(coefficients, amplitude, 1))
    if fundamental == 0:
        raise BlockError("the fitted transfer has no fundamental")
    return 20 * math.log10(max(abs(harmonic(coefficients, amplitude, order)), 1e-300) / fundamental)


def transfer_fit(voltage, current_low, current_high, amplitude=TONE_AMPLITUDE_V, degree=TRANSFER_DEGREE):
    """int1's short-circuit current against the source voltage at both DAC states.

    gm1 and the offset are the slope and value of the DAC-averaged fit at
    zero. g2 and g3 are the quadratic and cubic terms that give the same
    second and third harmonics as the whole fit for a sine of `amplitude`,
    because the cancelled stage's fifth and higher terms are as large as
    its third there.
    """
    voltage = np.asarray(voltage, dtype=float)
    low = np.asarray(current_low, dtype=float)
    high = np.asarray(current_high, dtype=float)
    if not (voltage.shape == low.shape == high.shape) or voltage.size <= degree + 1:
        raise BlockError("the transfer sweep is too short for its fit")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise BlockError("the transfer sweep holds NaN")
    average = (low + high) / 2
    coefficients = np.polynomial.polynomial.polyfit(voltage, average, degree)
    residual = average - np.polynomial.polynomial.polyval(voltage, coefficients)
    low_zero = np.polynomial.polynomial.polyval(0.0, np.polynomial.polynomial.polyfit(voltage, low, degree))
    high_zero = np.polynomial.polynomial.polyval(0.0, np.polynomial.polynomial.polyfit(voltage, high, degree))

    gm = coefficients[1]
    if gm <= 0:
        raise BlockError(f"int1's transconductance is {gm:.4g} S, not positive")
    # sin^2 = (1 - cos 2x)/2 and sin^3 = (3 sin x - sin 3x)/4
    g2 = -2 * harmonic(coefficients, amplitude, 2).real / amplitude**2
    g3 = 4 * harmonic(coefficients, amplitude, 3).imag / amplitude**3
    idac_high = high_zero - coefficients[0]
    idac_low = low_zero - coefficients[0]
    if not idac_high < 0 < idac_low:
        raise BlockError(
            f"the DAC at bit 1 gives {idac_high:.4g} A against {idac_low:.4g} A at bit 0, "
            "not the opposite way to a positive input"
        )
    model = [coefficients[0], gm, g2, g3]
    return {
        "gm1_s": gm,
        "g2_a_v2": g2,
        "g3_a_v3": g3,
        "int1_offset_v": coefficients[0] / gm,
        "idac1_a": idac_high,
        "idac0_a": idac_low,
        "dac_active_v": idac_low / gm,
        "g2_taylor_a_v2": coefficients[2],
        "g3_taylor_a_v3": coefficients[3],
        "hd3_fit_dbc": distortion_dbc(model, amplitude, 3),
        "hd3_poly_dbc": distortion_dbc(coefficients, amplitude, 3),
        "hd2_poly_dbc": distortion_dbc(coefficients, amplitude, 2),
        "transfer_residual_a": float(np.sqrt(np.mean(residual**2))),
    }


# ---------------------------------------------------------------------------
# Integrator admittances
# ---------------------------------------------------------------------------
def complex_columns(data, first):
    return data[first] + 1j * data[first + 1]


def output_admittance(current, voltage, omega, inductance=INDUCTANCE_H):
    """Short-circuit current over free output voltage, less the holding inductor."""
    return current / voltage - 1 / (1j * omega * inductance)


def relative_residual(model, measured):
    error = (model - measured) / np.abs(measured)
    return np.concatenate([error.real, error.imag])


def integrator_fit(frequency, admittance):
    """g1o and c1 of Y = g1o + jwc1, each point weighted by 1/|Y|."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if omega.size < 3 or not np.all(np.isfinite(admittance)) or np.any(admittance == 0):
        raise BlockError("the int1 response is too short or holds NaN")
    weight = 1 / np.abs(admittance)
    matrix = np.concatenate([np.column_stack([weight, 0 * omega]), np.column_stack([0 * omega, omega * weight])])
    target = np.concatenate([admittance.real * weight, admittance.imag * weight])
    (conductance, capacitance), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if conductance <= 0 or capacitance <= 0:
        raise BlockError(f"int1 fit gives g1o = {conductance:.4g} S and c1 = {capacitance:.4g} F")
    error = np.abs(conductance + 1j * omega * capacitance - admittance) / np.abs(admittance)
    return conductance, capacitance, float(error.max())


def zero_branch(omega, conductance, resistance, capacitance, parasitic):
    return conductance + 1j * omega * capacitance / (1 + 1j * omega * capacitance * resistance) + 1j * omega * parasitic


def zero_fit(frequency, admittance):
    """g2o, rz, c2 and the output's own capacitance from Y = g2o + 1/(rz + 1/jwc2) + jwcp."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if omega.size < 5 or not np.all(np.isfinite(admittance)) or np.any(admittance == 0):
        raise BlockError("the int2 response is too short or holds NaN")

    # start: g2o at the lowest frequency, rz at the highest, c2 from the
    # frequency where the branch's real part reaches half of 1/rz
    conductance = admittance[0].real
    resistance = 1 / max(admittance[-1].real - conductance, 1e-30)
    branch = admittance.real - conductance
    corner = omega[np.argmin(np.abs(branch - 0.5 / resistance))]
    start = [conductance, resistance, 1 / (corner * resistance), 1e-3 / (corner * resistance)]
    if not all(value > 0 and math.isfinite(value) for value in start):
        raise BlockError("the int2 response has no zero in the fitted band")

    def residual(logs):
        return relative_residual(zero_branch(omega, *np.exp(logs)), admittance)

    result = least_squares(residual, np.log(start), x_scale=1.0, xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
    if not result.success:
        raise BlockError(f"the int2 fit did not converge: {result.message}")
    conductance, resistance, capacitance, parasitic = np.exp(result.x)
    error = np.abs(zero_branch(omega, conductance, resistance, capacitance, parasitic) - admittance)
    return conductance, resistance, capacitance, parasitic, float((error / np.abs(admittance)).max())


def single_pole_hz(frequency, response, dc):
    """Pole of a low-pass response with DC value `dc`, median over the points given."""
    frequency = np.asarray(frequency, dtype=float)
    slope = (dc / np.asarray(response, dtype=complex)).imag / frequency
    if frequency.size == 0 or not np.all(slope > 0):
        raise BlockError("the int1 short-circuit current shows no pole lag")
    return float(np.median(1 / slope))


def loop_fit(data):
    """Fits of one DAC state's AC record (frequency and five complex columns)."""
    frequency = data[0]
    omega = 2 * np.pi * frequency
    joined_current1 = complex_columns(data, 1)
    held_voltage1 = complex_columns(data, 3)
    joined_current2 = complex_columns(data, 5)
    voltage1 = complex_columns(data, 7)
    voltage2 = complex_columns(data, 9)
    band = frequency <= AC_FIT_MAX_HZ

    gm1 = joined_current1[0].real
    transconductance2 = joined_current2 / held_voltage1
    gm2 = transconductance2[0].real
    if gm1 <= 0 or gm2 <= 0:
        raise BlockError(f"AC transconductances are {gm1:.4g} S and {gm2:.4g} S, not positive")

    int1 = integrator_fit(frequency[band], output_admittance(joined_current1, voltage1, omega)[band])
    admittance2 = output_admittance(transconductance2 * voltage1, voltage2, omega)
    int2 = zero_fit(frequency[band], admittance2[band])
    pole_band = (frequency >= 1e3) & (frequency <= 3e4)
    return {
        "gm1_ac_s": gm1,
        "g1o_s": int1[0],
        "c1_f": int1[1],
        "y1_fit_error": int1[2],
        "gm2_s": gm2,
        "g2o_s": int2[0],
        "rz_ohm": int2[1],
        "c2_f": int2[2],
        "c2_parasitic_f": int2[3],
        "y2_fit_error": int2[4],
        "gm1_pole_hz": single_pole_hz(frequency[pole_band], joined_current1[pole_band], gm1),
    }


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def noise_model(frequency, white, flicker, alpha):
    return white + flicker / np.asarray(frequency, dtype=float) ** alpha


def noise_fit(frequency, density):
    """White, flicker at 1 Hz and slope of a PSD in V^2/Hz, fitted in decibels."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 5 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BlockError("the noise density is too short, not positive or holds NaN")
    order = np.argsort(frequency)
    frequency, density = frequency[order], density[order]
    alpha = max(-np.polyfit(np.log(frequency[:3]), np.log(density[:3]), 1)[0], 0.1)
    start = [density[-1], density[0] * frequency[0] ** alpha, alpha]

    def residual(parameters):
        white, flicker, slope = np.exp(parameters[0]), np.exp(parameters[1]), parameters[2]
        return np.log(noise_model(frequency, white, flicker, slope) / density)

    result = least_squares(residual, [math.log(start[0]), math.log(start[1]), start[2]], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise BlockError(f"the noise fit did not converge: {result.message}")
    white, flicker, alpha = math.exp(result.x[0]), math.exp(result.x[1]), float(result.x[2])
    error_db = 10 * np.abs(residual(result.x)) / math.log(10)
    return white, flicker, alpha, float(error_db.max())


def band_noise_uvrms(white, flicker, alpha, band=BAND_HZ):
    low, high = band
    if abs(alpha - 1) < 1e-9:
        flicker_power = flicker * math.log(high / low)
    else:
        flicker_power = flicker * (high ** (1 - alpha) - low ** (1 - alpha)) / (1 - alpha)
    return 1e6 * math.sqrt(white * (high - low) + flicker_power)


# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------
def distinct_times(time, *columns):
    """A record with each repeated time point kept once, its last value."""
    time = np.asarray(time, dtype=float)
    step = np.diff(time)
    if time.size < 2 or np.any(step < 0):
        raise BlockError("the record's time is not increasing")
    keep = np.append(step > 0, True)
    return (time[keep],) + tuple(np.asarray(column, dtype=float)[keep] for column in columns)


def staircase_time(rise):
    return (2 * rise + 1) * PERIOD_S


def edge_decisions(time, output, level, rise, first=FIRST_EDGE, period=PERIOD_S):
    """Input level and bit of each rising edge from `first` to the foot of the staircase."""
    time, output, level = distinct_times(time, output, level)
    edges = np.arange(first, 2 * rise + 1)
    if time[-1] < (edges[-1] + 0.5) * period:
        raise BlockError("the staircase record stops early")
    high = np.max(output)
    if high <= 0:
        raise BlockError("the comparator output never rises")
    levels = np.interp((edges - 0.05) * period, time, level)
    bits = np.interp((edges + 0.5) * period, time, output) > high / 2
    return edges, levels, bits


def staircase_threshold(levels, bits):
    """Threshold from the one rising and one falling flip of a staircase.

    Each flip lies between the step that flips the bit and the one before
    it, so its midpoint is taken. The offset is the mean of both sides.
    """
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    flips = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    if flips.size != 2:
        raise BlockError(f"the staircase flips the bit {flips.size} times, twice expected")
    up, down = flips
    if bits[0] or not bits[up] or levels[up] <= levels[up - 1] or levels[down] >= levels[down - 1]:
        raise BlockError("the staircase does not flip up on its rising side and down on its falling side")
    rising = (levels[up] + levels[up - 1]) / 2
    falling = (levels[down] + levels[down - 1]) / 2
    return (rising + falling) / 2, rising - falling


def crossing(time, values, level, start, stop, rising=True):
    """First interpolated crossing of `level` between `start` and `stop`."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    for index in inside[:-1]:
        before, after = values[index], values[index + 1]
        if (before < level <= after) if rising else (before > level >= after):
            return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)
    return None


def clock_edge(time, clock, start, stop, rising=True):
    edge = crossing(time, clock, np.max(clock) / 2, start, stop, rising)
    if edge is None:
        kind = "rising" if rising else "falling"
        raise BlockError(f"dac_delay.sp: no {kind} clock edge from {start * 1e6:.3f} us to {stop * 1e6:.3f} us")
    return edge


def dac_timing(time, clock, strongarm_clock, latch, current_p, current_n, edge=DAC_EDGE):
    """DAC turn-on after the falling clock edge, turn-off after the next rising edge, active level and decision time.

    The differential DAC current is timed where it crosses half its active
    level, each edge within its own half period.
    """
    time, clock, strongarm_clock, latch, current_p, current_n = distinct_times(
        time, clock, strongarm_clock, latch, current_p, current_n
    )
    current = current_p - current_n
    moment = DAC_FIRST_CLOCK_S + edge * PERIOD_S
    rise = clock_edge(time, clock, moment - 20e-9, moment + 50e-9)
    fall = clock_edge(time, clock, rise, rise + PERIOD_S, rising=False)
    next_rise = clock_edge(time, clock, fall, fall + PERIOD_S)

    span = (time >= moment + DAC_LEVEL_SPAN[0] * PERIOD_S) & (time <= moment + DAC_LEVEL_SPAN[1] * PERIOD_S)
    if not np.any(span):
        raise BlockError("dac_delay.sp: no points in the active half")
    active = float(np.mean(current[span]))
    if active <= 0:
        raise BlockError(f"dac_delay.sp: the DAC drives {active:.4g} A for a +1 mV decision, not a positive current")
    idle = np.interp(fall - 10e-9, time, current)
    if abs(idle) >= active / 4:
        raise BlockError(f"dac_delay.sp: {idle:.4g} A flows before the falling edge, so the DAC does not return to zero")

    turn_on = crossing(time, current, active / 2, fall, fall + PERIOD_S / 2)
    turn_off = crossing(time, current, active / 2, next_rise, next_rise + PERIOD_S / 2, rising=False)
    strongarm = crossing(time, strongarm_clock, np.max(clock) / 2, moment - 20e-9, moment + 50e-9)
    decision = crossing(time, latch, np.max(clock) / 2, moment, moment + 0.9 * PERIOD_S)
    found = {"DAC turn-on": turn_on, "DAC turn-off": turn_off, "StrongARM clock edge": strongarm, "latch decision": decision}
    for name, value in found.items():
        if value is None:
            raise BlockError(f"dac_delay.sp: no {name} after edge {edge}")
    return {
        "dac_on_delay_s": turn_on - fall,
        "dac_off_delay_s": turn_off - next_rise,
        "dac_pulse_a": active,
        "clock_high_s": fall - rise,
        "cmp_decision_s": decision - strongarm,
    }


def dac_full_scale(parameters, period=PERIOD_S):
    """Input that balances the DAC's mean current over a period of a 50% clock."""
    active = (period / 2 - parameters["dac_on_delay_s"] + parameters["dac_off_delay_s"]) / period
    return (parameters["idac0_a"] - parameters["idac1_a"]) / 2 * active / parameters["gm1_s"]


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------
def int1_transfer(folder, header, netlist, timings):
    deck = render("int1_dc.sp", folder, header, netlist, span=SWEEP_SPAN_V, step=SWEEP_STEP_V)
    output = run_deck(deck, timings)
    figures = printed_figures(deck.name, output)
    require_bias(figures, deck.name)
    grid = sweep_grid()
    low = table(folder, deck.name, "int1_dc_d0.dat", 2, grid.size)
    high = table(folder, deck.name, "int1_dc_d1.dat", 2, grid.size)
    for data in (low, high):
        if not np.allclose(data[0], grid, atol=1e-9):
            raise BlockError(f"{deck.name}: the sweep does not run from {-SWEEP_SPAN_V} V to {SWEEP_SPAN_V} V")
    result = transfer_fit(grid, low[1], high[1])
    result["v1_cm_v"] = figure(figures, deck.name, "v1_cm_v")
    return result


def loop_response(folder, header, netlist, timings):
    deck = render("loop_ac.sp", folder, header, netlist, inductance=INDUCTANCE_H)
    output = run_deck(deck, timings)
    figures = printed_figures(deck.name, output)
    require_bias(figures, deck.name)
    fits = [loop_fit(table(folder, deck.name, f"loop_ac_d{state}.dat", 11, AC_POINTS)) for state in (0, 1)]
    result = {key: (fits[0][key] + fits[1][key]) / 2 for key in fits[0]}
    for key in ("y1_fit_error", "y2_fit_error"):
        result[key] = max(fits[0][key], fits[1][key])
    result["v2_cm_v"] = figure(figures, deck.name, "v2_cm_v")
    return result


def int1_noise(folder, header, netlist, timings):
    deck = render(
        "int1_noise.sp", folder, header, netlist,
        inductance=INDUCTANCE_H, fstart=NOISE_START_HZ, fstop=NOISE_STOP_HZ,
    )
    output = run_deck(deck, timings)
    figures = printed_figures(deck.name, output)
    require_bias(figures, deck.name)
    points = int(round(10 * math.log10(NOISE_STOP_HZ / NOISE_START_HZ))) + 1
    frequency, density = table(folder, deck.name, "int1_noise.dat", 2, points)
    band = frequency <= NOISE_FIT_MAX_HZ
    white, flicker, alpha, error_db = noise_fit(frequency[band], density[band] ** 2)
    return {
        "noise_white_v2hz": white,
        "noise_flicker_v2": flicker,
        "noise_alpha": alpha,
        "noise_fit_error_db": error_db,
        "noise_corner_hz": (flicker / white) ** (1 / alpha),
        "in_noise_uvrms": figure(figures, deck.name, "in_noise_uvrms"),
        "in_noise_fit_uvrms": band_noise_uvrms(white, flicker, alpha),
    }


def staircase(folder, header, netlist, timings, name, center, step, rise):
    # The steps sit half a step off the center, so that no step holds the
    # comparator at the very threshold that the previous pass found.
    deck = render(
        "cmp_offset.sp", folder, header, netlist, name=name,
        center=center + step / 2, step=step, rise=rise, tstop=staircase_time(rise),
    )
    run_deck(deck, timings)
    time, output, level = table(folder, deck.name, "cmp_offset.dat", 3)
    try:
        return staircase_threshold(*edge_decisions(time, output, level, rise)[1:])
    except BlockError as error:
        raise BlockError(f"{deck.name}: {error}") from None


def comparator_offset(folder, header, netlist, timings):
    coarse, coarse_hysteresis = staircase(
        folder, header, netlist, timings, "cmp_offset_coarse.sp", 0.0, COARSE_STEP_V, COARSE_RISE
    )
    half_span = FINE_HALF_SPAN_V + abs(coarse_hysteresis) / 2
    rise = 2 * int(math.ceil(half_span / FINE_STEP_V))
    offset, hysteresis = staircase(
        folder, header, netlist, timings, "cmp_offset_fine.sp", coarse, FINE_STEP_V, rise
    )
    return {"cmp_offset_v": offset, "cmp_hysteresis_v": hysteresis, "cmp_offset_coarse_v": coarse}


def dac_delay(folder, header, netlist, timings):
    deck = render("dac_delay.sp", folder, header, netlist, tstop=DAC_STOP_S, tmax=DAC_MAX_STEP_S)
    run_deck(deck, timings)
    return dac_timing(*table(folder, deck.name, "dac_delay.dat", 6))


def block_parameters(folder, header, netlist, timings=None):
    """Every block parameter of the real-number model at one corner, in SI units."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timings = {} if timings is None else timings
    parameters = {}
    for step in (int1_transfer, loop_response, int1_noise, comparator_offset, dac_delay):
        parameters.update(step(folder, header, netlist, timings))
    parameters["tau_z_s"] = parameters["rz_ohm"] * parameters["c2_f"]
    parameters["tau_z_periods"] = parameters["tau_z_s"] / PERIOD_S
    parameters["dac_full_scale_v"] = dac_full_scale(parameters)
    parameters["a1_db"] = 20 * math.log10(parameters["gm1_s"] / parameters["g1o_s"])
    parameters["a2_db"] = 20 * math.log10(parameters["gm2_s"] / parameters["g2o_s"])
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise BlockError(f"{name} is {value}")
    return parameters


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"model_blocks: {missing.args[0]} is not set")
    timings = {}
    try:
        parameters = block_parameters(folder, header, netlist, timings)
    except (BlockError, OSError) as error:
        sys.exit(f"model_blocks: {error}")
    finally:
        for deck, seconds in timings.items():
            print(f"model_blocks: {deck} took {seconds:.1f} s of CPU", file=sys.stderr)
    for name, value in parameters.items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    main()
