import csv
import itertools
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from doric_ref import trim
from doric_ref.trim import TrimInputError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TARGET_V = 1.200
TEMPERATURES = np.linspace(-40, 125, 166)


# SYNTHETIC PART
# Vbe with curvature plus a PTAT term that the PTAT code scales, through a
# divider that the gain code sets as doric_gain does (4 units and 14 + code
# segments above fb, 32 units and 46 - code segments below, a segment a
# thirtieth of a unit). The part's own errors sit at the tap.

def code_of(pins, name):
    return sum(pins[f"{name}{bit}"] << bit for bit in range(5))


class SyntheticPart:
    def __init__(self, ptat_error_v=0.0, constant_error_v=0.0):
        self.ptat_error_v = ptat_error_v
        self.constant_error_v = constant_error_v

    @staticmethod
    def gain(gain_code):
        above = 4 + (14 + gain_code) / 30
        below = 32 + (46 - gain_code) / 30
        return 1 + above / below

    def tap(self, temperature_c, ptat_code):
        temperature = np.asarray(temperature_c, dtype=float)
        ratio = (temperature + 273.15) / 300.15
        vbe = 0.6896 - 0.00118 * (temperature - 27) - 2e-7 * (temperature - 27) ** 2
        ptat = 0.3542 * ratio * (1 + 0.0058 * (ptat_code - 16))
        return vbe + ptat + self.ptat_error_v * ratio + self.constant_error_v

    def vref(self, temperature_c, ptat_code=16, gain_code=16):
        return self.gain(gain_code) * self.tap(temperature_c, ptat_code)

    def vref_at_pins(self, temperature_c, pins):
        return self.vref(temperature_c, code_of(pins, "trim"), code_of(pins, "gain"))

    def worst_pct(self, ptat_code, gain_code):
        errors = 100 * (self.vref(TEMPERATURES, ptat_code, gain_code) - TARGET_V) / TARGET_V
        return float(errors[np.argmax(np.abs(errors))])

    def best_pins(self):
        settings = []
        for levels in itertools.product((0, 1), repeat=10):
            pins = {f"trim{bit}": levels[bit] for bit in range(5)}
            pins.update({f"gain{bit}": levels[5 + bit] for bit in range(5)})
            errors = self.vref_at_pins(TEMPERATURES, pins) - TARGET_V
            settings.append((float(np.max(np.abs(errors))), pins))
        return min(settings, key=lambda setting: setting[0])[1]


NOMINAL = SyntheticPart()


def readings(part, hot_c):
    return float(part.vref(27.0)), float(part.vref(hot_c))


def reversed_bits(code):
    return int(f"{code:05b}"[::-1], 2)


# KNOWN BEST CODES

@pytest.mark.parametrize("ptat_error_v, constant_error_v, ptat_code, gain_code", [
    (-0.012, 0.006, 23, 7),
    (-0.006, -0.012, 20, 24),
    (0.012, -0.006, 11, 19),
])
def test_synthetic_part_gives_its_known_best_codes(ptat_error_v, constant_error_v, ptat_code, gain_code):
    part = SyntheticPart(ptat_error_v, constant_error_v)
    known = part.best_pins()
    assert (code_of(known, "trim"), code_of(known, "gain")) == (ptat_code, gain_code)
    for code in (ptat_code, gain_code):
        assert code not in (reversed_bits(code), 32 - code)

    result = trim.two_temperature_trim(*readings(part, 110.0), 110.0, shape=NOMINAL)

    assert (result.ptat_code, result.gain_code) == (ptat_code, gain_code)
    assert result.bits == known
    assert result.error_pct == pytest.approx(part.worst_pct(ptat_code, gain_code), abs=1e-4)
    assert not result.clamped


def test_fit_recovers_the_part_errors():
    part = SyntheticPart(-0.0071, 0.0043)
    result = trim.two_temperature_trim(*readings(part, 110.0), 110.0, shape=NOMINAL)
    assert result.ptat_error == pytest.approx(-0.0071 * NOMINAL.gain(16), abs=2e-6)
    assert result.constant_error == pytest.approx(0.0043 * NOMINAL.gain(16), abs=2e-6)


def test_curvature_between_the_readings_is_not_taken_for_a_ptat_error():
    result = trim.two_temperature_trim(*readings(NOMINAL, 110.0), 110.0, shape=NOMINAL)
    assert abs(result.ptat_error) < 1e-6 and abs(result.constant_error) < 1e-6


def test_higher_codes_give_higher_output_in_the_synthetic_part():
    assert NOMINAL.vref(27.0, 17, 16) > NOMINAL.vref(27.0, 16, 16)
    assert NOMINAL.vref(27.0, 16, 17) > NOMINAL.vref(27.0, 16, 16)
    step_pct = 100 * (NOMINAL.vref(27.0, 16, 17) / NOMINAL.vref(27.0, 16, 16) - 1)
    assert 0.08 < step_pct < 0.12


# CANDIDATE ORDER

def test_smaller_predicted_error_wins_in_either_order():
    worst = np.full((32, 32), 5.0)
    worst[12, 20] = 0.21
    worst[19, 9] = -0.13
    assert trim.best_code_pair(worst, [(12, 20), (19, 9)]) == (19, 9)
    assert trim.best_code_pair(worst, [(19, 9), (12, 20)]) == (19, 9)


def test_negative_error_is_judged_by_its_size():
    worst = np.full((32, 32), 5.0)
    worst[3, 4] = -0.30
    worst[28, 27] = 0.20
    assert trim.best_code_pair(worst, [(3, 4), (28, 27)]) == (28, 27)
    assert trim.best_code_pair(worst, [(28, 27), (3, 4)]) == (28, 27)


def test_tie_goes_to_the_pair_nearer_mid_codes():
    worst = np.full((32, 32), 5.0)
    worst[16, 18] = 0.1
    worst[20, 16] = -0.1
    assert trim.best_code_pair(worst, [(20, 16), (16, 18)]) == (16, 18)
    assert trim.best_code_pair(worst, [(16, 18), (20, 16)]) == (16, 18)


# BAD INPUTS

@pytest.mark.parametrize("reading, shown", [
    (None, "None"), ("", "''"), ("1.2x", "'1.2x'"), (float("nan"), "nan"), ("inf", "'inf'"),
    (True, "True"), ([1.2], "[1.2]"), (0.0, "0.0"), (1203, "1203"),
])
def test_bad_hot_reading_raises_and_names_it(reading, shown):
    with pytest.raises(TrimInputError) as raised:
        trim.two_temperature_trim(1.2, reading, 110.0, shape=NOMINAL)
    assert "hot reading" in str(raised.value)
    assert shown in str(raised.value)


@pytest.mark.parametrize("reading, shown", [(None, "None"), ("abc", "'abc'"), (float("inf"), "inf")])
def test_bad_27_c_reading_raises_and_names_it(reading, shown):
    with pytest.raises(TrimInputError) as raised:
        trim.two_temperature_trim(reading, 1.2, 110.0, shape=NOMINAL)
    assert "27 C reading" in str(raised.value)
    assert shown in str(raised.value)


@pytest.mark.parametrize("temperature, shown", [
    (27.0, "27.0"), ("27", "'27'"),  # the first reading's own temperature
    (126.0, "126.0"), (-41, "-41"), ("150", "'150'"),  # outside -40 to 125 C
    (50.0, "50.0"),  # too near 27 C to separate the two errors
    (None, "None"), ("hot", "'hot'"), (float("nan"), "nan"), (False, "False"),
])
def test_bad_hot_temperature_raises_and_names_it(temperature, shown):
    with pytest.raises(TrimInputError) as raised:
        trim.two_temperature_trim(1.2, 1.2, temperature, shape=NOMINAL)
    assert "hot temperature" in str(raised.value)
    assert shown in str(raised.value)


@pytest.mark.parametrize("temperature", [-40.0, -13.0, 67.0, 125.0])
def test_temperatures_at_the_limits_are_accepted(temperature):
    result = trim.two_temperature_trim(*readings(NOMINAL, temperature), temperature, shape=NOMINAL)
    assert abs(result.ptat_error) < 1e-6


# BEYOND THE SPANS

@pytest.mark.parametrize("ptat_error_v, constant_error_v, end", [
    (0.0, 0.025, ("gain", 0)),
    (0.0, -0.025, ("gain", 31)),
    (0.04, 0.0, ("ptat", 0)),
    (-0.04, 0.0, ("ptat", 31)),
])
def test_reading_beyond_a_span_gives_the_end_code_and_its_error(ptat_error_v, constant_error_v, end):
    part = SyntheticPart(ptat_error_v, constant_error_v)
    result = trim.two_temperature_trim(*readings(part, 110.0), 110.0, shape=NOMINAL)

    name, code = end
    assert getattr(result, f"{name}_code") == code
    assert result.clamped
    assert result.error_pct == pytest.approx(part.worst_pct(result.ptat_code, result.gain_code), abs=1e-4)
    assert abs(result.error_pct) > 0.15


# COMMAND LINE

def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "doric_ref.trim", *arguments],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("arguments, named", [
    (["--hot", "1.2"], "hot temperature"),
    (["--hot-temp", "110"], "hot reading"),
    (["--hot", "1.2x", "--hot-temp", "110"], "hot reading"),
    (["--hot", "1.2", "--hot-temp", "27"], "hot temperature"),
])
def test_command_refuses_an_incomplete_or_garbled_second_reading(arguments, named):
    finished = run_command(*arguments, "1.2")
    assert finished.returncode != 0
    assert named in finished.stderr
    assert finished.stdout == ""


def test_command_help_names_the_second_reading():
    finished = run_command("--help")
    assert finished.returncode == 0
    assert "--hot" in finished.stdout and "--hot-temp" in finished.stdout


# CASES AND LISTED MISSES

def load_cases():
    with open(CASES / "two_temperature_cases.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def load_misses():
    misses = {}
    for line in (CASES / "two_temperature_misses.txt").read_text().splitlines():
        if line.strip():
            name, reason = line.split(":", 1)
            misses[name.strip()] = reason.strip()
    return misses


MISSES = load_misses()


def test_every_listed_miss_is_a_case():
    assert set(MISSES) <= {case["name"] for case in load_cases()}


@pytest.mark.parametrize("case", load_cases(), ids=lambda case: case["name"])
def test_case_readings_come_from_its_part(case):
    part = SyntheticPart(float(case["ptat_error_v"]), float(case["constant_error_v"]))
    reading_27, reading_hot = readings(part, float(case["hot_c"]))
    assert float(case["reading_27_v"]) == pytest.approx(reading_27, abs=1e-7)
    assert float(case["reading_hot_v"]) == pytest.approx(reading_hot, abs=1e-7)


@pytest.mark.parametrize("case", load_cases(), ids=lambda case: case["name"])
def test_case(case, capsys):
    result = trim.two_temperature_trim(case["reading_27_v"], case["reading_hot_v"], case["hot_c"], shape=NOMINAL)
    expected = (int(case["expected_ptat"]), int(case["expected_gain"]))
    hit = (result.ptat_code, result.gain_code) == expected and abs(result.error_pct) <= float(case["max_error_pct"])
    name = case["name"]

    if name in MISSES:
        assert not hit, f"{name} is listed as a miss but now hits, so remove it from the list"
        with capsys.disabled():
            print(f"\nlisted miss {name}: codes {result.ptat_code}, {result.gain_code}, "
                  f"error {result.error_pct:+.3f} %, {MISSES[name]}")
        return

    assert hit, (f"{name}: codes {result.ptat_code}, {result.gain_code} with {result.error_pct:+.3f} %, "
                 f"expected {expected} within {case['max_error_pct']} %")
