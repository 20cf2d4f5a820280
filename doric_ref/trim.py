import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TARGET_V = 1.200
MID_CODE = 16
FIRST_CODE = 0
LAST_CODE = 31
BITS = 5

# Output step per code at tt, 27 C and 3.3 V: step_mv of the ladder bench on
# the macro's schematic (code 31 less code 0, over 31)
STEP_V = 2.327e-3

# Two codes whose distances from the target differ by less than this are a
# tie, so that a reading exactly half a step between them does not depend on
# floating-point rounding. A tie goes to the lower code.
TIE_V = 1e-9

# Plausible mid-code readings, in volts. A working part reads inside the
# vref_untrimmed limits (1.164 to 1.236 V); a reading a little beyond them
# still gets its end code and predicted error. Below 1.10 V or above 1.30 V the
# reading is not of a working part at code 16: an open probe or a dead part
# (0.000), a reading in millivolts (1203), the supply, a wrong code applied.
PLAUSIBLE_LOW_V = 1.10
PLAUSIBLE_HIGH_V = 1.30

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class TrimInputError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    vref_v: float  # predicted output after trim
    error_pct: float  # predicted output minus target, in % of target
    clamped: bool  # target lies beyond the span, end code returned

    @property
    def bits(self):
        return code_bits(self.code)


def parse_reading(reading):
    if reading is None:
        raise TrimInputError("vref reading is missing (None)")

    if isinstance(reading, bool):
        raise TrimInputError(f"vref reading {reading!r} is not a number")

    if isinstance(reading, numbers.Real):
        volts = float(reading)
    elif isinstance(reading, str):
        text = reading.strip()
        if not text:
            raise TrimInputError(f"vref reading {reading!r} is empty")
        if not NUMBER.fullmatch(text):
            raise TrimInputError(f"vref reading {reading!r} is not a number")
        volts = float(text)
    else:
        raise TrimInputError(f"vref reading {reading!r} of type {type(reading).__name__} is not a number")

    if not math.isfinite(volts):
        raise TrimInputError(f"vref reading {reading!r} is not finite")
    if not PLAUSIBLE_LOW_V <= volts <= PLAUSIBLE_HIGH_V:
        raise TrimInputError(
            f"vref reading {reading!r} lies outside {PLAUSIBLE_LOW_V} to {PLAUSIBLE_HIGH_V} V, "
            "so it is not a mid-code reading of a working part (open probe, dead part or millivolts?)")
    return volts


def predicted_vref(reading_v, code):
    return reading_v + (code - MID_CODE) * STEP_V


def error_pct(vref_v):
    return 100.0 * (vref_v - TARGET_V) / TARGET_V


def code_bits(code):
    if not FIRST_CODE <= code <= LAST_CODE:
        raise ValueError(f"trim code {code} outside {FIRST_CODE} to {LAST_CODE}")
    return {f"trim{bit}": (code >> bit) & 1 for bit in range(BITS)}


def nearest_code(reading, codes):
    reading_v = parse_reading(reading)

    best = None
    for code in codes:
        miss_v = abs(predicted_vref(reading_v, code) - TARGET_V)
        if best is None:
            best = (code, miss_v)
            continue
        best_code, best_miss_v = best
        if miss_v < best_miss_v - TIE_V:
            best = (code, miss_v)
        elif miss_v <= best_miss_v + TIE_V and code < best_code:
            best = (code, miss_v)

    if best is None:
        raise ValueError("no candidate codes")
    return best[0]


def trim_code(reading):
    reading_v = parse_reading(reading)
    code = nearest_code(reading_v, range(FIRST_CODE, LAST_CODE + 1))

    vref_v = predicted_vref(reading_v, code)
    clamped = abs(vref_v - TARGET_V) > STEP_V / 2 + TIE_V
    return TrimResult(code=code, vref_v=vref_v, error_pct=error_pct(vref_v), clamped=clamped)


# TWO TEMPERATURES
# The part is read at mid codes (PTAT 16, gain 16) and 3.3 V, at 27 C and at a
# second temperature near the top of the range. Its difference from the
# nominal shape at the two temperatures gives an error in proportion to
# absolute temperature and a constant one; the nominal shape carries the
# curvature between them. Both codes are then chosen together against the
# predicted output from -40 to 125 C.

READING_TEMPERATURE_C = 27.0
LOWEST_C = -40.0
HIGHEST_C = 125.0
SWEEP_STEP_C = 1.0
KELVIN = 273.15
NOMINAL_SUPPLY_V = 3.3

# Below this separation the PTAT error is a small difference of two readings
# and a reading error of 0.1 mV moves the -40 C end by more than a gain step.
MIN_SEPARATION_C = 40.0

# Predicted errors closer than this are a tie, which goes to the pair nearer
# mid codes, then to the lower PTAT code and the lower gain code.
TIE_PCT = 1e-6

PARAMETERS = Path(__file__).resolve().parent / "parameters" / "tt.json"


@dataclass(frozen=True)
class TwoTemperatureResult:
    ptat_code: int
    gain_code: int
    error_pct: float  # predicted error at the worst temperature, signed, in % of 1.200 V
    clamped: bool  # the continuous best pair lies beyond a code's span, so an end code was forced
    ptat_error: float  # part less nominal at 27 C that scales with absolute temperature, volts
    constant_error: float  # part less nominal that is constant over temperature, volts

    @property
    def bits(self):
        pins = {f"trim{bit}": (self.ptat_code >> bit) & 1 for bit in range(BITS)}
        pins.update({f"gain{bit}": (self.gain_code >> bit) & 1 for bit in range(BITS)})
        return pins


class ModelShape:
    """The model's nominal part at 3.3 V, as the trim procedures see it."""

    def __init__(self, parameters):
        from doric_ref import model
        self.model = model
        self.parameters = parameters

    def vref(self, temperature_c, ptat_code=MID_CODE, gain_code=MID_CODE):
        return self.model.vref(self.parameters, temperature_c, NOMINAL_SUPPLY_V, ptat_code, gain_code)


def typical_shape(path=PARAMETERS):
    from doric_ref import model
    return ModelShape(model.load_parameters(path))


def parse_temperature(value, name):
    if value is None:
        raise TrimInputError(f"{name} is missing (None)")
    if isinstance(value, bool):
        raise TrimInputError(f"{name} {value!r} is not a number")
    if isinstance(value, numbers.Real):
        celsius = float(value)
    elif isinstance(value, str):
        text = value.strip()
        if not text or not NUMBER.fullmatch(text):
            raise TrimInputError(f"{name} {value!r} is not a number")
        celsius = float(text)
    else:
        raise TrimInputError(f"{name} {value!r} of type {type(value).__name__} is not a number")
    if not math.isfinite(celsius):
        raise TrimInputError(f"{name} {value!r} is not finite")
    if not LOWEST_C <= celsius <= HIGHEST_C:
        raise TrimInputError(f"{name} {value!r} lies outside {LOWEST_C:g} to {HIGHEST_C:g} C")
    if abs(celsius - READING_TEMPERATURE_C) < MIN_SEPARATION_C:
        raise TrimInputError(f"{name} {value!r} lies within {MIN_SEPARATION_C:g} C of the first reading's "
                             f"{READING_TEMPERATURE_C:g} C, too close to separate the PTAT error from the constant one")
    return celsius


def named_reading(reading, name):
    try:
        return parse_reading(reading)
    except TrimInputError as error:
        raise TrimInputError(f"{name}: {error}") from None


def sweep_temperatures():
    count = int(round((HIGHEST_C - LOWEST_C) / SWEEP_STEP_C)) + 1
    return np.linspace(LOWEST_C, HIGHEST_C, count)


def absolute_ratio(temperature_c):
    return (np.asarray(temperature_c, dtype=float) + KELVIN) / (READING_TEMPERATURE_C + KELVIN)


def shape_table(shape, temperatures):
    """Nominal output for every PTAT code (axis 0) and gain code (axis 1) over the temperatures."""
    table = np.empty((LAST_CODE + 1, LAST_CODE + 1, temperatures.size))
    for ptat_code in range(LAST_CODE + 1):
        for gain_code in range(LAST_CODE + 1):
            output = np.asarray(shape.vref(temperatures, ptat_code, gain_code), dtype=float)
            if output.shape != temperatures.shape or not np.all(np.isfinite(output)):
                raise ValueError(f"the shape gave no finite output for codes {ptat_code}, {gain_code}")
            table[ptat_code, gain_code] = output
    return table


def fit_errors(reading_27_v, reading_hot_v, hot_c, shape):
    """(ptat_error, constant_error) in volts from the two mid-code readings."""
    nominal = np.asarray(shape.vref(np.array([READING_TEMPERATURE_C, hot_c]), MID_CODE, MID_CODE), dtype=float)
    miss = np.array([reading_27_v, reading_hot_v]) - nominal
    ratio = absolute_ratio(hot_c)
    ptat_error = (miss[1] - miss[0]) / (ratio - 1)
    constant_error = miss[0] - ptat_error
    return float(ptat_error), float(constant_error)


def predicted_outputs(table, temperatures, ptat_error, constant_error):
    """The part's output for every code pair: nominal plus its own errors, which the gain code scales."""
    reference = int(np.argmin(np.abs(temperatures - READING_TEMPERATURE_C)))
    gain_scale = table[MID_CODE, :, reference] / table[MID_CODE, MID_CODE, reference]
    error = ptat_error * absolute_ratio(temperatures) + constant_error
    return table + gain_scale[None, :, None] * error[None, None, :]


def worst_error_pct(outputs):
    """Signed error of largest size over the last axis, in % of the target."""
    errors = 100.0 * (np.asarray(outputs) - TARGET_V) / TARGET_V
    index = np.argmax(np.abs(errors), axis=-1)
    return np.take_along_axis(errors, index[..., None], axis=-1)[..., 0]


def best_code_pair(worst_pct, candidates):
    """The pair of (ptat_code, gain_code) with the smallest predicted worst error."""
    best = None
    for ptat_code, gain_code in candidates:
        size = abs(float(worst_pct[ptat_code, gain_code]))
        key = (abs(ptat_code - MID_CODE) + abs(gain_code - MID_CODE), ptat_code, gain_code)
        if best is None or size < best[0] - TIE_PCT or (size <= best[0] + TIE_PCT and key < best[1]):
            best = (size, key, (ptat_code, gain_code))
    if best is None:
        raise ValueError("no candidate code pairs")
    return best[2]


def continuous_codes(table, temperatures, ptat_error, constant_error):
    """Least-squares PTAT and gain codes on a linear fit of each code's effect, unbounded."""
    ptat_step = (table[LAST_CODE, MID_CODE] - table[FIRST_CODE, MID_CODE]) / (LAST_CODE - FIRST_CODE)
    gain_step = (table[MID_CODE, LAST_CODE] - table[MID_CODE, FIRST_CODE]) / (LAST_CODE - FIRST_CODE)
    miss = table[MID_CODE, MID_CODE] + ptat_error * absolute_ratio(temperatures) + constant_error - TARGET_V
    steps, *_ = np.linalg.lstsq(np.column_stack([ptat_step, gain_step]), -miss, rcond=None)
    return MID_CODE + steps[0], MID_CODE + steps[1]


def two_temperature_trim(reading_27, reading_hot, hot_temperature_c, shape=None):
    reading_27_v = named_reading(reading_27, "27 C reading")
    reading_hot_v = named_reading(reading_hot, "hot reading")
    hot_c = parse_temperature(hot_temperature_c, "hot temperature")
    if shape is None:
        shape = typical_shape()

    temperatures = sweep_temperatures()
    table = shape_table(shape, temperatures)
    ptat_error, constant_error = fit_errors(reading_27_v, reading_hot_v, hot_c, shape)
    worst = worst_error_pct(predicted_outputs(table, temperatures, ptat_error, constant_error))
    pairs = [(ptat_code, gain_code) for ptat_code in range(LAST_CODE + 1) for gain_code in range(LAST_CODE + 1)]
    ptat_code, gain_code = best_code_pair(worst, pairs)

    ideal_ptat, ideal_gain = continuous_codes(table, temperatures, ptat_error, constant_error)
    beyond = [FIRST_CODE - 0.5 > ideal or ideal > LAST_CODE + 0.5 for ideal in (ideal_ptat, ideal_gain)]
    return TwoTemperatureResult(ptat_code=ptat_code, gain_code=gain_code, error_pct=float(worst[ptat_code, gain_code]),
                                clamped=any(beyond), ptat_error=ptat_error, constant_error=constant_error)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m doric_ref.trim",
        description="Trim codes from vref readings at 3.3 V and mid codes. One reading at 27 C gives the PTAT "
                    "code alone, with the gain code at 16. With --hot and --hot-temp, the readings at 27 C and "
                    "at the second temperature give both codes and the predicted worst error from -40 to 125 C "
                    "on the typical model.",
        epilog="example: python3 -m doric_ref.trim --hot 1.2034 --hot-temp 110 1.2011")
    parser.add_argument("reading", help="vref at 27 C, codes 16, in volts")
    parser.add_argument("--hot", metavar="VOLTS", help="vref at the second temperature, codes 16, in volts")
    parser.add_argument("--hot-temp", metavar="CELSIUS",
                        help=f"the second temperature, at least {MIN_SEPARATION_C:g} C from 27 C, within "
                             f"{LOWEST_C:g} to {HIGHEST_C:g} C")
    arguments = parser.parse_args(argv)

    try:
        if arguments.hot is None and arguments.hot_temp is None:
            result = trim_code(arguments.reading)
        elif arguments.hot is None:
            raise TrimInputError("hot reading is missing: --hot-temp needs --hot")
        elif arguments.hot_temp is None:
            raise TrimInputError("hot temperature is missing: --hot needs --hot-temp")
        else:
            pair = two_temperature_trim(arguments.reading, arguments.hot, arguments.hot_temp)
    except TrimInputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except (ImportError, OSError, ValueError) as error:
        print(f"error: no typical model to trim against ({error})", file=sys.stderr)
        return 1

    if arguments.hot is None:
        line = f"code {result.code} ({result.code:05b})  predicted error {result.error_pct:+.3f} %"
        if result.clamped:
            line += "  clamped, reading beyond the trim span"
    else:
        line = (f"ptat code {pair.ptat_code} ({pair.ptat_code:05b})  gain code {pair.gain_code} "
                f"({pair.gain_code:05b})  predicted worst error {pair.error_pct:+.3f} %")
        if pair.clamped:
            line += "  clamped, readings beyond a trim span"
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
