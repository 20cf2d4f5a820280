"""Behavioural model of doric-ref, with its parameters from block simulations at one corner."""

import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TRIM_CODES = 32
GAIN_CODES = 32
MID_CODE = 16
NOMINAL_SUPPLY_V = 3.3
LOW_SUPPLY_V = 2.7
HIGH_SUPPLY_V = 3.6
REFERENCE_TEMPERATURE_C = 27.0
KELVIN = 273.15

DEFAULT_PARAMETERS = Path(__file__).resolve().parent / "parameters" / "tt.json"


class ModelError(ValueError):
    pass


# PARAMETERS
# Tables against temperature share temperature_c and are interpolated
# linearly; the 5 C grid leaves about 3 uV of Vbe curvature between points.
# The ladder's rppd follows a quadratic about 27 C. R2 is narrower, and its
# temperature coefficient differs by about 1 % of its value over the range,
# so it keeps a table of its own.

@dataclass(frozen=True)
class Parameters:
    generator: str  # command that wrote the set
    corner: str

    # core, at trim code 16 and 3.3 V
    temperature_c: tuple
    vbe3_v: tuple  # Q3's base-emitter voltage
    ptat_current_a: tuple  # branch C current
    r2_ohm: tuple  # R2, between the ladder and Q3
    rppd_tc1: float  # 1/K, the ladder's rppd about 27 C
    rppd_tc2: float  # 1/K^2
    trim_tap_ohm: tuple  # ladder resistance below each trim tap at 27 C

    # buffer and gain divider
    gain_tap: tuple  # fb over vref at each gain code, 27 C
    buffer_gain: tuple  # closed-loop gain from the tap to vref at gain code 16
    buffer_offset_v: tuple  # input-referred, vref = gain (tap - offset)

    # supply
    line_low: tuple  # dvref/dvdd from 2.7 to 3.3 V, V/V
    line_high: tuple  # dvref/dvdd from 3.3 to 3.6 V, V/V

    # mismatch, one sigma, at mid codes
    sigma_tap_ptat_v: float  # tap error in proportion to absolute temperature, at 27 C
    sigma_tap_constant_v: float  # tap error constant over temperature
    tap_shape_correlation: float
    sigma_offset_v: float  # buffer and divider, input-referred

    # noise at 27 C, 3.3 V and mid codes
    noise_frequency_hz: tuple
    noise_tap_v: tuple  # V/rtHz at the tap, core and trim ladder
    noise_buffer_v: tuple  # V/rtHz at vref, buffer, divider and bias with a quiet input
    noise_gain: tuple  # magnitude of the tap-to-vref gain


TABLE_LENGTHS = {"trim_tap_ohm": TRIM_CODES, "gain_tap": GAIN_CODES}
TEMPERATURE_TABLES = ("vbe3_v", "ptat_current_a", "r2_ohm", "buffer_gain", "buffer_offset_v", "line_low", "line_high")
FREQUENCY_TABLES = ("noise_tap_v", "noise_buffer_v", "noise_gain")


@dataclass(frozen=True)
class Part:
    """One part's deviation from the nominal model, drawn from the spread."""
    tap_ptat_v: float = 0.0
    tap_constant_v: float = 0.0
    offset_v: float = 0.0


NOMINAL_PART = Part()


# FILES

def _number(value, path, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{path}: {key} = {value!r} is not a finite number")
    return float(value)


def _check(parameters, path):
    temperature = np.array(parameters.temperature_c)
    if temperature.size < 2 or np.any(np.diff(temperature) <= 0):
        raise ModelError(f"{path}: temperature_c must rise, two points or more")
    for key in TEMPERATURE_TABLES:
        if len(getattr(parameters, key)) != temperature.size:
            raise ModelError(f"{path}: {key} has {len(getattr(parameters, key))} values, temperature_c {temperature.size}")
    for key, length in TABLE_LENGTHS.items():
        if len(getattr(parameters, key)) != length:
            raise ModelError(f"{path}: {key} has {len(getattr(parameters, key))} values, not {length}")
    frequency = np.array(parameters.noise_frequency_hz)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError(f"{path}: noise_frequency_hz must rise from above 0 Hz, two points or more")
    for key in FREQUENCY_TABLES:
        values = np.array(getattr(parameters, key))
        if values.size != frequency.size:
            raise ModelError(f"{path}: {key} has {values.size} values, noise_frequency_hz {frequency.size}")
        if np.any(values <= 0):
            raise ModelError(f"{path}: {key} must be above zero")
    for key in ("vbe3_v", "ptat_current_a", "r2_ohm", "buffer_gain", "gain_tap"):
        if np.any(np.array(getattr(parameters, key)) <= 0):
            raise ModelError(f"{path}: {key} must be above zero")
    if not -1 <= parameters.tap_shape_correlation <= 1:
        raise ModelError(f"{path}: tap_shape_correlation lies outside -1 to 1")
    return parameters


def parameters_from_dict(data, path="parameters"):
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a JSON object")
    names = [field.name for field in dataclasses.fields(Parameters)]
    missing = [name for name in names if name not in data]
    if missing:
        raise ModelError(f"{path}: missing key {missing[0]}")
    extra = [key for key in data if key not in names]
    if extra:
        raise ModelError(f"{path}: unknown key {extra[0]}")

    values = {}
    for field in dataclasses.fields(Parameters):
        name, value = field.name, data[field.name]
        if field.type is str:
            if not isinstance(value, str) or not value.strip():
                raise ModelError(f"{path}: {name} = {value!r} is not a text")
            values[name] = value
        elif field.type is tuple:
            if not isinstance(value, list) or not value:
                raise ModelError(f"{path}: {name} is not a list of numbers")
            values[name] = tuple(_number(item, path, f"{name}[{index}]") for index, item in enumerate(value))
        else:
            values[name] = _number(value, path, name)
    parameters = Parameters(**values)
    return _check(parameters, path)


def load_parameters(path=DEFAULT_PARAMETERS):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the parameter file ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    return parameters_from_dict(data, path)


def save_parameters(parameters, path):
    _check(parameters, path)
    lines = []
    for field in dataclasses.fields(Parameters):
        value = getattr(parameters, field.name)
        lines.append(f" {json.dumps(field.name)}: {json.dumps(list(value) if isinstance(value, tuple) else value)}")
    Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")


# OUTPUT

def _temperature_table(parameters, key, temperature):
    grid = parameters.temperature_c
    if np.any(temperature < grid[0] - 1e-9) or np.any(temperature > grid[-1] + 1e-9):
        raise ModelError(f"temperature outside the model's {grid[0]:g} to {grid[-1]:g} C")
    return np.interp(temperature, grid, getattr(parameters, key))


def _code(code, count, name):
    if isinstance(code, bool) or int(code) != code or not 0 <= code < count:
        raise ModelError(f"{name} {code!r} is not a code from 0 to {count - 1}")
    return int(code)


def rppd_factor(parameters, temperature_c):
    """rppd resistance over its value at 27 C."""
    delta = np.asarray(temperature_c, dtype=float) - REFERENCE_TEMPERATURE_C
    return 1 + parameters.rppd_tc1 * delta + parameters.rppd_tc2 * delta ** 2


def tap_voltage(parameters, temperature_c, ptat_code=MID_CODE, part=NOMINAL_PART):
    """Vbe3 plus the PTAT current through R2 and the ladder below the selected tap."""
    temperature = np.asarray(temperature_c, dtype=float)
    code = _code(ptat_code, TRIM_CODES, "PTAT code")
    vbe3 = _temperature_table(parameters, "vbe3_v", temperature)
    current = _temperature_table(parameters, "ptat_current_a", temperature)
    r2 = _temperature_table(parameters, "r2_ohm", temperature)
    resistance = r2 + parameters.trim_tap_ohm[code] * rppd_factor(parameters, temperature)
    absolute = (temperature + KELVIN) / (REFERENCE_TEMPERATURE_C + KELVIN)
    return vbe3 + current * resistance + part.tap_ptat_v * absolute + part.tap_constant_v


def closed_loop_gain(parameters, temperature_c, gain_code=MID_CODE):
    """Buffer gain with the divider tap of the gain code and the buffer's finite loop gain.

    The loop gain at code 16 follows from the measured closed-loop gain,
    1/L = 1/(G beta) - 1, and scales with the feedback fraction at other codes.
    """
    code = _code(gain_code, GAIN_CODES, "gain code")
    temperature = np.asarray(temperature_c, dtype=float)
    measured = _temperature_table(parameters, "buffer_gain", temperature)
    feedback_mid = parameters.gain_tap[MID_CODE]
    feedback = parameters.gain_tap[code]
    inverse_loop_gain = (1 / (measured * feedback_mid) - 1) * feedback_mid / feedback
    return 1 / (feedback * (1 + inverse_loop_gain))


def line_term(parameters, temperature_c, vdd):
    vdd = np.asarray(vdd, dtype=float)
    if np.any(vdd < LOW_SUPPLY_V - 1e-9) or np.any(vdd > HIGH_SUPPLY_V + 1e-9):
        raise ModelError(f"supply outside the model's {LOW_SUPPLY_V} to {HIGH_SUPPLY_V} V")
    low = _temperature_table(parameters, "line_low", temperature_c)
    high = _temperature_table(parameters, "line_high", temperature_c)
    delta = vdd - NOMINAL_SUPPLY_V
    return np.where(delta < 0, low, high) * delta


def part_vref(parameters, part, temperature_c, vdd=NOMINAL_SUPPLY_V, ptat_code=MID_CODE, gain_code=MID_CODE):
    temperature = np.asarray(temperature_c, dtype=float)
    tap = tap_voltage(parameters, temperature, ptat_code, part)
    offset = _temperature_table(parameters, "buffer_offset_v", temperature) + part.offset_v
    gain = closed_loop_gain(parameters, temperature, gain_code)
    return gain * (tap - offset) + line_term(parameters, temperature, vdd)


def vref(parameters, temperature_c, vdd=NOMINAL_SUPPLY_V, ptat_code=MID_CODE, gain_code=MID_CODE):
    """Output in volts; broadcasts over an array of temperatures (C)."""
    return part_vref(parameters, NOMINAL_PART, temperature_c, vdd, ptat_code, gain_code)


class Shape:
    """A part's output against temperature and codes at 3.3 V, for the trim procedures."""

    def __init__(self, parameters, part=NOMINAL_PART):
        self.parameters = parameters
        self.part = part

    def vref(self, temperature_c, ptat_code=MID_CODE, gain_code=MID_CODE, vdd=NOMINAL_SUPPLY_V):
        return part_vref(self.parameters, self.part, temperature_c, vdd, ptat_code, gain_code)


# SPREAD

def sigma_v(parameters):
    """Untrimmed output sigma at 27 C, 3.3 V and mid codes, from each block's spread and its gain to vref."""
    gain = float(closed_loop_gain(parameters, REFERENCE_TEMPERATURE_C))
    ptat, constant = parameters.sigma_tap_ptat_v, parameters.sigma_tap_constant_v
    tap = math.sqrt(max(0.0, ptat ** 2 + constant ** 2 + 2 * parameters.tap_shape_correlation * ptat * constant))
    return gain * math.sqrt(tap ** 2 + parameters.sigma_offset_v ** 2)


def sigma_pct(parameters):
    return 100 * sigma_v(parameters) / float(vref(parameters, REFERENCE_TEMPERATURE_C))


def draw_parts(parameters, count, seed):
    """Parts drawn from the model's spread, reproducible from the seed; the first parts do not depend on count."""
    normal = np.random.default_rng(seed).standard_normal((count, 3))
    ptat, constant = parameters.sigma_tap_ptat_v, parameters.sigma_tap_constant_v
    correlation = parameters.tap_shape_correlation
    parts = []
    for first, second, third in normal:
        tap_ptat = ptat * first
        tap_constant = constant * (correlation * first + math.sqrt(1 - correlation ** 2) * second)
        parts.append(Part(float(tap_ptat), float(tap_constant), float(parameters.sigma_offset_v * third)))
    return parts


# NOISE

def noise_density(parameters, frequency_hz):
    """Output noise in V/rtHz at mid codes: the tap's noise through the buffer plus the buffer's own."""
    frequency = np.asarray(frequency_hz, dtype=float)
    grid = np.log10(parameters.noise_frequency_hz)
    if np.any(frequency <= 0) or np.any(np.log10(frequency) < grid[0] - 1e-9) or np.any(np.log10(frequency) > grid[-1] + 1e-9):
        raise ModelError("frequency outside the model's noise table")
    where = np.log10(frequency)

    def table(key):
        return 10 ** np.interp(where, grid, np.log10(getattr(parameters, key)))

    return np.sqrt((table("noise_gain") * table("noise_tap_v")) ** 2 + table("noise_buffer_v") ** 2)


def default_shape():
    return Shape(load_parameters(DEFAULT_PARAMETERS))
