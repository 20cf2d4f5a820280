import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# WRDATA FILES

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name, so the result maps each
    name to a real or complex array and the first name to the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name, path="wrdata"):
    if name not in columns:
        raise MeasureError(f"{path}: no column {name}")
    return columns[name]


def interpolate_log(frequency, values, at):
    """Value at one frequency, linear in log f."""
    frequency = np.asarray(frequency, dtype=float)
    if at < frequency[0] or at > frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return np.interp(math.log10(at), np.log10(frequency), np.asarray(values))


# SUPPLY REJECTION

def rejection_db(frequency, output, supply, at):
    """Supply rejection in dB (positive when the output is quieter than the supply)."""
    gain = np.abs(np.asarray(output)) / np.abs(np.asarray(supply))
    if np.any(gain <= 0):
        raise MeasureError("zero response, so no rejection can be read")
    gain_db = 20 * np.log10(gain)
    return -float(interpolate_log(frequency, gain_db, at))


# NOISE

def density_at(frequency, spectrum, at):
    """Noise density at one frequency, interpolated in log-log."""
    spectrum = np.asarray(spectrum, dtype=float)
    if np.any(spectrum <= 0):
        raise MeasureError("noise spectrum not positive")
    return float(10 ** interpolate_log(frequency, np.log10(spectrum), at))


# LOOP GAIN

def loop_gain_double_injection(v_forward, v_return, i_probe):
    """Loop gain from Middlebrook's double injection at one break.

    Run 1 drives the series probe source (v_forward - v_return = 1) and gives
    the voltages on each side. Run 2 injects 1 A into the return side with the
    probe at zero and gives i_probe, the current through the probe towards the
    forward side.
    """
    v_forward = np.asarray(v_forward, dtype=complex)
    v_return = np.asarray(v_return, dtype=complex)
    i_forward = np.asarray(i_probe, dtype=complex)
    # (Tv Ti - 1) / (Tv + Ti + 2) with Ti = (1 - i) / i, cleared of i so
    # that a probe into a bare gate (i near zero) gives T = Tv
    voltage_ratio = -v_return / v_forward
    return (voltage_ratio * (1 - i_forward) - i_forward) / (1 + i_forward + voltage_ratio * i_forward)


def unwrapped_phase_deg(gain):
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # a negative-feedback loop gain starts near 0 deg, so remove whole turns
    return phase - 360 * round(phase[0] / 360)


def loop_margins(frequency, gain):
    """Worst phase margin over every unity crossing, and the gain margin.

    Returns (phase_margin_deg, gain_margin_db, crossings_hz). The gain margin
    is the smallest over every -180 deg crossing below unity gain, or None
    where the phase never gets there inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size:
        raise MeasureError("loop gain needs matching frequency and gain of three points or more")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain is zero, NaN or infinite")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = unwrapped_phase_deg(gain)
    log_frequency = np.log10(frequency)

    crossings = []
    margins = []
    for index in range(frequency.size - 1):
        low, high = magnitude_db[index], magnitude_db[index + 1]
        if (low >= 0) != (high >= 0):
            share = low / (low - high)
            crossings.append(10 ** (log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index])))
            margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    if not crossings:
        raise MeasureError("the loop gain never crosses unity inside the sweep")

    gain_margins = []
    for index in range(frequency.size - 1):
        for target in (-180, -540):
            low, high = phase[index] - target, phase[index + 1] - target
            if (low > 0) != (high > 0):
                share = low / (low - high)
                level = magnitude_db[index] + share * (magnitude_db[index + 1] - magnitude_db[index])
                gain_margins.append(-level)
    gain_margin = min(gain_margins) if gain_margins else None
    return min(margins), gain_margin, crossings


# LADDER

def ladder_figures(outputs):
    """Largest step between adjacent codes and the span, both in % of mid code."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size != 32 or not np.all(np.isfinite(outputs)):
        raise MeasureError(f"the ladder needs 32 finite outputs, got {outputs.size}")
    middle = outputs[16]
    steps = np.diff(outputs)
    step_max_pct = float(np.max(np.abs(steps)) / middle * 100)
    span_pct = float((outputs[31] - outputs[0]) / middle * 100)
    return step_max_pct, span_pct


# TEMPERATURE COEFFICIENT AND LINE REGULATION

def box_tempco_ppm(temperature, output, nominal=1.200):
    """Box-method temperature coefficient: output range over temperature range, in ppm/C of nominal."""
    temperature = np.asarray(temperature, dtype=float)
    output = np.asarray(output, dtype=float)
    if temperature.size < 2 or temperature.size != output.size or not np.all(np.isfinite(output)):
        raise MeasureError("a box tempco needs matching finite temperature and output of two points or more")
    span_c = float(np.max(temperature) - np.min(temperature))
    if span_c <= 0:
        raise MeasureError("a box tempco needs more than one temperature")
    return float((np.max(output) - np.min(output)) / (nominal * span_c) * 1e6)


def line_regulation_mv_per_v(low, high, supply_low, supply_high):
    """Largest output change between two supplies over a sweep, in mV per V of supply."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.size == 0 or low.shape != high.shape or not np.all(np.isfinite(low)) or not np.all(np.isfinite(high)):
        raise MeasureError("line regulation needs two finite sweeps of one length")
    if supply_high <= supply_low:
        raise MeasureError(f"supplies {supply_low} and {supply_high} V are not in rising order")
    return float(np.max(np.abs(high - low)) / (supply_high - supply_low) * 1e3)


# SETTLING

def supply_crossing_time(start, ramp, vdd, threshold=2.7):
    """When a linear ramp from 0 V at start to vdd over ramp passes the threshold."""
    return start + ramp * min(1.0, threshold / vdd)


def final_value(time, output):
    """Mean of the output over the last 10 % of the run."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.size < 10 or time.size != output.size:
        raise MeasureError("a final value needs matching time and output of ten points or more")
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    final = float(np.mean(output[tail]))
    if not np.isfinite(final):
        raise MeasureError("the final value is not finite")
    return final


def peak_value(time, output):
    """Highest output over the whole run."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.size < 10 or time.size != output.size:
        raise MeasureError("a peak needs matching time and output of ten points or more")
    return float(np.max(output))


def settle_time(time, output, crossing, band=0.01):
    """Last time outside the band around the final value, after the crossing (s).

    The final value is the mean of the last 10 % of the run. A waveform already
    settled at the crossing gives zero.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.size < 10 or time.size != output.size:
        raise MeasureError("settling needs matching time and output of ten points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    if not time[0] <= crossing <= time[-1]:
        raise MeasureError("the supply crossing lies outside the run")
    final = final_value(time, output)
    outside = np.abs(output - final) > band * abs(final)
    if not np.any(outside):
        return 0.0
    last_outside = float(time[np.nonzero(outside)[0][-1]])
    return max(0.0, last_outside - crossing)


# WINDOWS OF A TRANSIENT

def window(time, output, start, stop):
    """The samples of a run inside start to stop (s), with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.size != output.size:
        raise MeasureError("time and output differ in length")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds fewer than eight points")
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, output)


def window_mean(time, output, start, stop):
    """Time average of the output from start to stop (s), with interpolated ends."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.size != output.size or time.size < 2:
        raise MeasureError("a mean needs matching time and output")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, output)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def wake_figures(time, output, enable_rise, stop, band=0.01):
    """Final value, peak and settling time (s) after enable rises, over enable_rise to stop."""
    time, output = window(time, output, enable_rise, stop)
    final = final_value(time, output)
    return final, float(np.max(output)), settle_time(time, output, enable_rise, band)


# SIMULATION LOGS

ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def analysis_temperatures(log_text):
    """Temperatures in C of each analysis that an ngspice log reports, in order."""
    found = []
    for match in ANALYSIS_TEMPERATURE.finditer(log_text):
        try:
            found.append(float(match.group(1)))
        except ValueError:
            raise MeasureError(f"unreadable analysis temperature {match.group(0)!r}") from None
    return found


def check_first_analysis_at(log_text, temperature, name="run"):
    """The first analysis of a log ran at this temperature, to 0.01 C."""
    found = analysis_temperatures(log_text)
    if not found:
        raise MeasureError(f"{name}: the log names no analysis temperature")
    if abs(found[0] - temperature) > 0.01:
        raise MeasureError(f"{name}: the first analysis ran at {found[0]:g} C, not {temperature:g} C")
    return found[0]


# SUPPLY THRESHOLDS

def crossings_of_half_supply(time, supply, output):
    """Times, supply levels and directions (+1 up, -1 down) where the output crosses half the supply."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    output = np.asarray(output, dtype=float)
    if not time.size == supply.size == output.size or time.size < 2:
        raise MeasureError("crossings need matching time, supply and output")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    difference = output - 0.5 * supply
    found = []
    for index in np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]:
        share = difference[index] / (difference[index] - difference[index + 1])
        found.append((time[index] + share * (time[index + 1] - time[index]),
                      supply[index] + share * (supply[index + 1] - supply[index]),
                      1 if difference[index + 1] > difference[index] else -1))
    return found


def supply_thresholds(time, supply, output, rise_start, top):
    """Supply levels (V) at which the output rises on the way up and falls on the way down.

    The supply rises from rise_start to top and falls after it. Exactly one
    crossing each way is allowed, since a second one means the output chatters
    and no threshold can be given.
    """
    found = [crossing for crossing in crossings_of_half_supply(time, supply, output) if crossing[0] >= rise_start]
    rising = [level for when, level, direction in found if when <= top and direction > 0]
    falling = [level for when, level, direction in found if when > top and direction < 0]
    others = len(found) - len(rising) - len(falling)
    if len(rising) != 1 or len(falling) != 1 or others:
        raise MeasureError(f"{len(rising)} rising and {len(falling)} falling crossings, and {others} against "
                           "the ramp: one each way expected")
    return rising[0], falling[0]


def largest_gap(time, upper, lower, start, stop):
    """Largest upper - lower (V) from start to stop (s)."""
    _, upper_inside = window(time, upper, start, stop)
    _, lower_inside = window(time, lower, start, stop)
    return float(np.max(upper_inside - lower_inside))


def step_response(time, output, step, stop, band=0.01):
    """Final value, least and highest value, and settling time (s) of the output after a step at step."""
    points, inside = window(time, output, step, stop)
    final = final_value(points, inside)
    return final, float(np.min(inside)), float(np.max(inside)), settle_time(points, inside, step, band)
