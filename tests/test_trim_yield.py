import dataclasses
from pathlib import Path

import pytest

from doric_ref import model, trim_yield

HAND = Path(__file__).resolve().parent / "cases" / "model_hand.json"


def flat_part_parameters():
    # A tap of 1 V flat over temperature, gain exactly 1.2 (no loop-gain
    # error at gain code 16), line 10 mV/V below 3.3 V and 40 mV/V above,
    # and 1 mV more offset at 125 C than at -40 C.
    hand = model.load_parameters(HAND)
    gain_tap = list(hand.gain_tap)
    gain_tap[16] = 1 / 1.2
    return dataclasses.replace(
        hand, temperature_c=(-40.0, 125.0), vbe3_v=(1.0, 1.0), ptat_current_a=(1e-12, 1e-12), r2_ohm=(1.0, 1.0),
        gain_tap=tuple(gain_tap), buffer_gain=(1.2, 1.2), buffer_offset_v=(0.0, 0.001),
        line_low=(0.01, 0.01), line_high=(0.04, 0.04))


def test_worst_error_over_supply_and_temperature():
    # 3.6 V, -40 C: +12 mV; 3.6 V, 125 C: +10.8 mV; 2.7 V, 125 C: -7.2 mV
    parameters = flat_part_parameters()
    assert trim_yield.worst_error_pct(parameters, model.NOMINAL_PART, 0, 16) == pytest.approx(1.0, abs=1e-6)


def test_part_offset_moves_the_worst():
    # 2 mV more offset gives -2.4 mV everywhere: 3.6 V, -40 C reads +9.6 mV and 2.7 V, 125 C -9.6 mV
    parameters = flat_part_parameters()
    part = model.Part(offset_v=0.002)
    assert trim_yield.worst_error_pct(parameters, part, 0, 16) == pytest.approx(0.8, abs=1e-6)
    part = model.Part(offset_v=-0.002)
    assert trim_yield.worst_error_pct(parameters, part, 0, 16) == pytest.approx(1.2, abs=1e-6)


def test_spread_of_another_set_replaces_only_the_spread():
    hand = model.load_parameters(HAND)
    spread = dataclasses.replace(hand, vbe3_v=tuple(v + 0.5 for v in hand.vbe3_v), sigma_tap_ptat_v=3e-3,
                                 sigma_tap_constant_v=2e-3, tap_shape_correlation=-0.5, sigma_offset_v=1e-3)
    merged = trim_yield.with_spread(hand, spread)
    assert merged.vbe3_v == hand.vbe3_v
    assert (merged.sigma_tap_ptat_v, merged.sigma_tap_constant_v) == (3e-3, 2e-3)
    assert (merged.tap_shape_correlation, merged.sigma_offset_v) == (-0.5, 1e-3)


@pytest.mark.parametrize("outlier_first", [True, False])
def test_error_summary_of_a_known_set(outlier_first):
    errors = [0.1] * 999 + [2.0]
    if outlier_first:
        errors.reverse()
    summary = trim_yield.error_summary(errors, 1.5)
    assert summary["yield_pct"] == pytest.approx(99.9, abs=1e-9)
    assert summary["worst_pct"] == 2.0
    # the 99.9th percentile of 1,000 values lies a thousandth of the way from the 999th to the 1,000th
    assert summary["percentile_pct"] == pytest.approx(0.1 + 0.001 * 1.9, abs=1e-9)


@pytest.mark.parametrize("errors", [[], [0.1, float("nan")]])
def test_error_summary_of_no_or_garbled_errors_fails(errors):
    with pytest.raises(model.ModelError):
        trim_yield.error_summary(errors, 1.5)


def test_missing_spread_file_fails(tmp_path, capsys):
    assert trim_yield.main([str(HAND), "--parts", "2", "--spread", str(tmp_path / "missing.json")]) == 1
