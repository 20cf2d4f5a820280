import json
import math
from pathlib import Path

import numpy as np
import pytest

from doric_ref import model, model_bench
from doric_ref.measure import MeasureError
from doric_ref.model import ModelError
from doric_ref.ngspice import BenchError

CASES = Path(__file__).resolve().parent / "cases"
HAND = CASES / "model_hand.json"


@pytest.fixture
def hand():
    return model.load_parameters(HAND)


# HAND-COMPUTED OUTPUT
# tests/cases/model_hand.json: at 27 C the tap is 0.7 V + 8 uA (40 k + 1 k code),
# at 77 C 0.6 V + 9 uA (42 k + 1.1 k code); the offset is 2 mV and 3 mV.
# Gain code 16 feeds back 0.8 with a loop gain of 1000, so the gain is
# 1/0.8008; gain code 26 feeds back 0.7, loop gain 875, gain 1/0.7008.
@pytest.mark.parametrize("temperature, ptat_code, gain_code, expected", [
    (27, 16, 16, 1.146 / 0.8008),  # 1.43106893
    (27, 4, 16, 1.050 / 0.8008),  # 1.31118881
    (77, 16, 16, 1.1334 / 0.8008),  # 1.41533467
    (77, 4, 16, 1.0146 / 0.8008),  # 1.26698302
    (27, 16, 26, 1.146 / 0.7008),  # 1.63527397
    (77, 4, 26, 1.0146 / 0.7008),  # 1.44777397
])
def test_hand_computed_output(hand, temperature, ptat_code, gain_code, expected):
    assert model.vref(hand, temperature, 3.3, ptat_code, gain_code) == pytest.approx(expected, abs=1e-9)


def test_hand_computed_literals(hand):
    assert float(model.vref(hand, 27)) == pytest.approx(1.43106893, abs=1e-8)
    assert float(model.vref(hand, 77, ptat_code=4)) == pytest.approx(1.26698302, abs=1e-8)
    assert float(model.vref(hand, 27, gain_code=26)) == pytest.approx(1.63527397, abs=1e-8)


def test_higher_codes_give_higher_output(hand):
    assert model.vref(hand, 27, ptat_code=17) > model.vref(hand, 27, ptat_code=16)
    assert model.vref(hand, 27, gain_code=17) > model.vref(hand, 27, gain_code=16)


def test_supply_terms(hand):
    base = float(model.vref(hand, 27))
    assert model.vref(hand, 27, vdd=2.7) == pytest.approx(base - 0.006, abs=1e-12)
    assert model.vref(hand, 27, vdd=3.6) == pytest.approx(base + 0.006, abs=1e-12)


def test_broadcasts_over_temperature(hand):
    output = model.vref(hand, np.array([27.0, 77.0]), ptat_code=4)
    assert output.shape == (2,)
    assert output == pytest.approx([1.050 / 0.8008, 1.0146 / 0.8008], abs=1e-9)


def test_part_deviation(hand):
    # 127 C: tap 0.5 + 10 uA (44 k + 19.2 k) = 1.132 V, plus 1 mV x 400.15/300.15 less 2 mV;
    # offset 4 mV + 0.5 mV
    part = model.Part(tap_ptat_v=0.001, tap_constant_v=-0.002, offset_v=0.0005)
    expected = (1.132 + 0.001 * 400.15 / 300.15 - 0.002 - 0.0045) / 0.8008
    assert model.part_vref(hand, part, 127) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(1.40713432, abs=1e-8)


def test_outside_the_tables_fails(hand):
    with pytest.raises(ModelError, match="temperature"):
        model.vref(hand, 130)
    with pytest.raises(ModelError, match="supply"):
        model.vref(hand, 27, vdd=3.8)
    with pytest.raises(ModelError, match="PTAT code"):
        model.vref(hand, 27, ptat_code=32)
    with pytest.raises(ModelError, match="gain code"):
        model.vref(hand, 27, gain_code=-1)


# SPREAD AND NOISE

def test_sigma(hand):
    # tap sigma sqrt(9 + 16 + 2 x 0.5 x 12) mV, offset 1 mV, both through the gain
    assert model.sigma_v(hand) == pytest.approx(math.sqrt(38e-6) / 0.8008, rel=1e-9)
    assert model.sigma_pct(hand) == pytest.approx(0.5379070, abs=1e-6)


def test_parts_follow_the_spread(hand):
    parts = model.draw_parts(hand, 4000, seed=3)
    ptat = np.array([part.tap_ptat_v for part in parts])
    constant = np.array([part.tap_constant_v for part in parts])
    assert np.std(ptat) == pytest.approx(0.003, rel=0.05)
    assert np.std(constant) == pytest.approx(0.004, rel=0.05)
    assert np.corrcoef(ptat, constant)[0, 1] == pytest.approx(0.5, abs=0.05)
    assert model.draw_parts(hand, 3, seed=3) == parts[:3]


def test_noise(hand):
    assert model.noise_density(hand, 1e4) == pytest.approx(5e-7, rel=1e-9)
    assert model.noise_density(hand, 1e3) == pytest.approx(5e-6 / math.sqrt(10), rel=1e-9)
    with pytest.raises(ModelError):
        model.noise_density(hand, 10)


# PARAMETER FILES

def test_save_and_load(hand, tmp_path):
    path = tmp_path / "saved.json"
    model.save_parameters(hand, path)
    assert model.load_parameters(path) == hand


def test_missing_file():
    path = CASES / "model_absent.json"
    with pytest.raises(ModelError, match="model_absent.json"):
        model.load_parameters(path)


def test_garbled_file():
    with pytest.raises(ModelError, match="model_garbled.json"):
        model.load_parameters(CASES / "model_garbled.json")


def test_incomplete_file():
    with pytest.raises(ModelError, match=r"model_incomplete.json: missing key r2_ohm"):
        model.load_parameters(CASES / "model_incomplete.json")


@pytest.mark.parametrize("key, value, message", [
    ("rppd_tc1", "0.002", "rppd_tc1"),
    ("rppd_tc2", None, "rppd_tc2"),
    ("vbe3_v", [0.9, float("nan"), 0.5], r"vbe3_v\[1\]"),
    ("gain_tap", [0.8] * 31, "gain_tap has 31"),
    ("buffer_gain", [1.2, 1.2], "buffer_gain has 2"),
    ("generator", 7, "generator"),
])
def test_bad_values_name_file_and_key(tmp_path, key, value, message):
    data = json.loads(HAND.read_text())
    data[key] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match=rf"bad.json: .*{message}|bad.json: {message}"):
        model.load_parameters(path)


def test_extra_key(tmp_path):
    data = json.loads(HAND.read_text())
    data["vbe_slope"] = 1.0
    path = tmp_path / "extra.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="extra.json: unknown key vbe_slope"):
        model.load_parameters(path)


def test_typical_parameters_load():
    parameters = model.load_parameters(model.DEFAULT_PARAMETERS)
    assert parameters.corner == "tt"
    assert "--corner tt" in parameters.generator
    assert 1.188 <= float(model.vref(parameters, 27)) <= 1.212


# BENCH MEASUREMENTS

def test_agreement_picks_the_largest_difference_in_mv():
    transistors = [1.2000, 1.2000, 1.2000]
    assert model_bench.agreement_mv([1.2000, 1.2005, 1.1990], transistors) == pytest.approx(1.0, abs=1e-9)
    assert model_bench.agreement_mv([1.1990, 1.2005, 1.2000], transistors) == pytest.approx(1.0, abs=1e-9)
    assert model_bench.agreement_mv([1.2003, 1.2000, 1.2000], transistors) == pytest.approx(0.3, abs=1e-9)


def test_agreement_refuses_bad_sweeps():
    with pytest.raises(MeasureError):
        model_bench.agreement_mv([1.2, 1.2], [1.2, 1.2, 1.2])
    with pytest.raises(MeasureError):
        model_bench.agreement_mv([1.2, float("nan")], [1.2, 1.2])
    with pytest.raises(MeasureError):
        model_bench.agreement_mv([], [])


def test_shape_fit_known_answer():
    temperature = np.array([-40.0, 27.0, 125.0])
    deviation = 0.002 * (temperature + 273.15) / 300.15 - 0.001
    ptat, constant = model_bench.shape_fit(temperature, deviation)
    assert ptat == pytest.approx(0.002, abs=1e-12)
    assert constant == pytest.approx(-0.001, abs=1e-12)


def test_mismatch_header():
    text = model_bench.mismatch_header((CASES / "model_header.sp").read_text(), 7)
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in text
    assert text.count("mos_tt_mismatch") == 2
    assert "dio_tt_mismatch" not in text
    assert ".option seed=7 " in text
    assert ".temp 27.0" in text


def test_mismatch_header_refuses_an_unknown_header():
    text = (CASES / "model_header.sp").read_text().replace("cornerHBT.lib", "otherHBT.lib")
    with pytest.raises(BenchError):
        model_bench.mismatch_header(text, 2)


def test_gain_pins():
    assert not model_bench.gain_pins_in(".subckt doric_gain vdd vss out fb\n.ends\n")
    assert model_bench.gain_pins_in(".SUBCKT doric_gain vdd vss out fb gain0 gain1 gain2 gain3 gain4\n")
    with pytest.raises(BenchError):
        model_bench.gain_pins_in(".subckt doric_trim vdd vss top bot tap\n")


def test_read_printed(tmp_path):
    path = tmp_path / "printed.txt"
    path.write_text("code = 0.000000e+00\ntap_v = 1.0000000000e+00\ncode = 1\ntap_v = 1.0023\n")
    printed = model_bench.read_printed(path, ("code", "tap_v"))
    assert list(printed["code"]) == [0, 1]
    assert list(printed["tap_v"]) == [1.0, 1.0023]
    path.write_text("code = 0\ntap_v = one volt\n")
    with pytest.raises(BenchError, match="unreadable"):
        model_bench.read_printed(path, ("code", "tap_v"))
    with pytest.raises(BenchError):
        model_bench.read_printed(tmp_path / "absent.txt", ("code",))


def test_sweep_columns_rising_and_checked(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" temp-sweep v(vref)\n 125 1.201\n 42.5 1.202\n -40 1.199\n")
    grid = (-40.0, 42.5, 125.0)
    assert list(model_bench.sweep_columns(path, ("vref",), grid)["vref"]) == [1.199, 1.202, 1.201]
    with pytest.raises(BenchError, match="grid"):
        model_bench.sweep_columns(path, ("vref",), (-40.0, 27.0, 125.0))
    with pytest.raises(BenchError, match="expected"):
        model_bench.sweep_columns(path, ("vref", "tap"), grid)
    path.write_text(" temp-sweep v(vref)\n 125 1.201\n 42.5 nan\n -40 1.199\n")
    with pytest.raises(MeasureError):
        model_bench.sweep_columns(path, ("vref",), grid)
