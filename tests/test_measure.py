import math

import numpy as np
import pytest

from doric_ref import measure
from doric_ref.measure import MeasureError

FREQUENCY = np.logspace(3, 9, 601)


def two_pole_loop(gain, pole1, pole2):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def analytic_two_pole_margin(gain, pole1, pole2):
    crossing = None
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        level = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if level > 1 else (low, middle)
        crossing = middle
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


# LOOP MARGINS

def test_two_pole_phase_margin_matches_analysis():
    loop = two_pole_loop(1000, 1e4, 5e6)
    margin, gain_margin, crossings = measure.loop_margins(FREQUENCY, loop)
    assert margin == pytest.approx(analytic_two_pole_margin(1000, 1e4, 5e6), abs=0.5)
    assert gain_margin is None
    assert len(crossings) == 1


def test_worst_of_two_crossings_is_taken():
    # a resonance near 30 MHz pokes back above unity after a healthy first crossing
    s = 2j * np.pi * FREQUENCY
    resonance = 2 * np.pi * 30e6
    peak = resonance ** 2 / (s ** 2 + s * resonance / 50 + resonance ** 2)
    loop = two_pole_loop(100, 1e4, 1e9) * peak
    margin, gain_margin, crossings = measure.loop_margins(FREQUENCY, loop)
    first_only = measure.loop_margins(FREQUENCY[:400], loop[:400])[0]
    assert len(crossings) == 3
    assert first_only > 80
    assert margin < 10


def test_gain_margin_of_three_poles():
    loop = two_pole_loop(100, 1e5, 1e7) / (1 + 1j * FREQUENCY / 1e7)
    margin, gain_margin, _ = measure.loop_margins(FREQUENCY, loop)
    # -180 deg just above 10 MHz, where |T| is near 0.5
    assert gain_margin == pytest.approx(6.2, abs=0.2)
    assert gain_margin is not None and 0 < gain_margin < 30
    assert margin < 60


def test_inverted_loop_reads_no_margin():
    loop = -two_pole_loop(1000, 1e4, 5e6)
    margin, _, _ = measure.loop_margins(FREQUENCY, loop)
    healthy = measure.loop_margins(FREQUENCY, -loop)[0]
    assert abs(margin - (healthy - 180)) < 1 or abs(margin - (healthy + 180)) < 1


@pytest.mark.parametrize("phase_low, phase_high, expected", [
    (-150, -100, 180 - 60 - 90 * 20 / (20 + 20 * math.log10(2))),
    (-100, -170, 180 - 90 - 40),
])
def test_worse_crossing_is_found_in_either_order(phase_low, phase_high, expected):
    # three unity crossings, the worst first in one case and last in the other
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    magnitude = np.array([100, 10, 0.5, 2, 0.5, 0.1])
    phase = np.radians([-10, -60, phase_low, -90, phase_high, -170])
    margin, _, crossings = measure.loop_margins(frequency, magnitude * np.exp(1j * phase))
    assert len(crossings) == 3
    assert margin == pytest.approx(expected, abs=0.01)


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError):
        measure.loop_margins(FREQUENCY, two_pole_loop(0.5, 1e4, 5e6))


def test_double_injection_recovers_loaded_loop():
    gain, input_impedance, output_impedance = 500.0, 2e6, 3e4
    forward = 1 / (1 + gain + output_impedance / input_impedance)
    returned = forward - 1
    node = 1 / (1 / input_impedance + (1 + gain) / output_impedance)
    probe = node / input_impedance
    loop = measure.loop_gain_double_injection([forward], [returned], [probe])
    expected = gain * input_impedance / (input_impedance + output_impedance)
    assert loop[0].real == pytest.approx(expected, rel=1e-9)
    swapped = measure.loop_gain_double_injection([returned], [forward], [probe])
    assert abs(swapped[0] - expected) > 0.5 * expected


def test_double_injection_into_a_bare_gate():
    forward, returned = 1 / (1 + 200.0), 1 / (1 + 200.0) - 1
    loop = measure.loop_gain_double_injection([forward], [returned], [0.0])
    assert loop[0].real == pytest.approx(200.0, rel=1e-9)


def test_unreadable_loop_gain_fails():
    loop = two_pole_loop(1000, 1e4, 5e6)
    loop[10] = np.nan
    with pytest.raises(MeasureError):
        measure.loop_margins(FREQUENCY, loop)


# SUPPLY REJECTION AND NOISE

def test_rejection_of_a_known_ratio():
    output = np.full(FREQUENCY.size, 0.01 + 0j)
    supply = np.ones(FREQUENCY.size, dtype=complex)
    assert measure.rejection_db(FREQUENCY, output, supply, 1e5) == pytest.approx(40.0, abs=1e-6)
    assert measure.rejection_db(FREQUENCY, supply, output, 1e5) == pytest.approx(-40.0, abs=1e-6)


def test_rejection_outside_sweep_fails():
    with pytest.raises(MeasureError):
        measure.rejection_db(FREQUENCY, np.ones(FREQUENCY.size), np.ones(FREQUENCY.size), 10.0)


def test_noise_density_interpolates_a_flicker_slope():
    spectrum = 1e-6 / np.sqrt(FREQUENCY)
    assert measure.density_at(FREQUENCY, spectrum, 1e4) == pytest.approx(1e-8, rel=1e-6)


# LADDER

def test_ladder_step_and_span():
    outputs = 1.2 + 0.0023 * (np.arange(32) - 16)
    outputs[20] += 0.0005
    step, span = measure.ladder_figures(outputs)
    assert step == pytest.approx((0.0023 + 0.0005) / 1.2 * 100, rel=1e-9)
    assert span == pytest.approx(31 * 0.0023 / 1.2 * 100, rel=1e-9)
    reversed_step, reversed_span = measure.ladder_figures(outputs[::-1])
    assert reversed_span < 0


def test_ladder_needs_every_code():
    with pytest.raises(MeasureError):
        measure.ladder_figures(np.ones(31))


# SETTLING

def settling_wave(start, ramp, tau, settle_from):
    time = np.linspace(0, start + ramp + 400e-6, 20001)
    output = np.where(time < settle_from, 0.0, 1.2 * (1 - np.exp(-(time - settle_from) / tau)))
    return time, output


def test_crossing_of_a_ramp():
    assert measure.supply_crossing_time(10e-6, 1e-3, 3.6) == pytest.approx(10e-6 + 0.75e-3)
    assert measure.supply_crossing_time(10e-6, 1e-3, 2.7) == pytest.approx(10e-6 + 1e-3)


def test_settling_after_the_crossing():
    time, output = settling_wave(10e-6, 1e-6, 5e-6, 11e-6)
    crossing = measure.supply_crossing_time(10e-6, 1e-6, 3.3)
    expected = 11e-6 + 5e-6 * math.log(100) - crossing
    assert measure.settle_time(time, output, crossing) == pytest.approx(expected, abs=0.2e-6)


def test_settled_before_the_crossing_reads_zero():
    time, output = settling_wave(10e-6, 1e-3, 5e-6, 11e-6)
    crossing = measure.supply_crossing_time(10e-6, 1e-3, 3.6)
    assert measure.settle_time(time, output, crossing) == 0.0


def test_late_glitch_sets_the_settling():
    time, output = settling_wave(10e-6, 1e-6, 5e-6, 11e-6)
    glitch = (time > 200e-6) & (time < 201e-6)
    output = np.where(glitch, output * 0.9, output)
    crossing = measure.supply_crossing_time(10e-6, 1e-6, 3.3)
    assert measure.settle_time(time, output, crossing) == pytest.approx(201e-6 - crossing, abs=0.1e-6)


def test_settling_of_a_falling_output():
    time, output = settling_wave(10e-6, 1e-6, 5e-6, 11e-6)
    falling = 2.4 - output
    crossing = measure.supply_crossing_time(10e-6, 1e-6, 3.3)
    rising_time = measure.settle_time(time, output, crossing)
    assert rising_time > 10e-6
    assert measure.settle_time(time, falling, crossing) == pytest.approx(rising_time, abs=0.1e-6)


def test_settling_needs_a_waveform():
    with pytest.raises(MeasureError):
        measure.settle_time([0, 1], [0, 1], 0.5)


def test_peak_needs_a_waveform():
    with pytest.raises(MeasureError):
        measure.peak_value([0, 1], [0, 2.5])
    with pytest.raises(MeasureError):
        measure.peak_value(np.arange(20), np.arange(19))


# WRDATA

def test_wrdata_reads_real_and_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency v(out) v(out) i(vp) i(vp)\n"
        " 1.0e3 0.5 -0.5 1e-6 0\n"
        " 1.0e4 0.25 -0.25 2e-6 0\n")
    columns = measure.read_wrdata(path)
    assert columns["v(out)"][1] == 0.25 - 0.25j
    assert columns["frequency"][0] == 1e3


@pytest.mark.parametrize("text", ["", " time v(out)\n", " time v(out)\n 0 1.2x\n", " time v(out)\n 0 nan\n",
                                  " time v(out)\n 0 1 2\n"])
def test_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


# SIMULATION LOGS

LOG_AT_27 = """Circuit: doric-ref production trim, reading at mid code

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
"""


def test_analysis_temperatures_in_order():
    assert measure.analysis_temperatures(LOG_AT_27) == [27.0, 125.0]


def test_first_analysis_at_the_trim_temperature():
    assert measure.check_first_analysis_at(LOG_AT_27, 27) == 27.0


def test_first_analysis_at_the_corner_temperature_fails():
    hot_first = LOG_AT_27.replace("TEMP = 27.000000", "TEMP = -40.000000")
    with pytest.raises(measure.MeasureError, match="-40 C, not 27 C"):
        measure.check_first_analysis_at(hot_first, 27)


@pytest.mark.parametrize("text", ["", "Doing analysis at TNOM = 27\n", "no convergence\n"])
def test_log_without_an_analysis_temperature_fails(text):
    with pytest.raises(measure.MeasureError, match="no analysis temperature"):
        measure.check_first_analysis_at(text, 27)


# TEMPERATURE COEFFICIENT AND LINE REGULATION

def test_box_tempco_of_a_bow():
    temperature = np.linspace(-40, 125, 67)
    # 1.65 mV peak to peak over 165 C around 1.2 V is 8.33 ppm/C
    output = 1.2 + 1.65e-3 * ((temperature - 42.5) / 82.5) ** 2 - 0.8e-3
    assert measure.box_tempco_ppm(temperature, output) == pytest.approx(1.65e-3 / (1.2 * 165) * 1e6, rel=1e-6)


def test_box_tempco_ignores_sweep_direction():
    temperature = np.linspace(125, -40, 34)
    output = 1.2 + 2e-6 * temperature
    assert measure.box_tempco_ppm(temperature, output) == pytest.approx(2e-6 / 1.2 * 1e6, rel=1e-6)


@pytest.mark.parametrize("temperature, output", [([27], [1.2]), ([27, 27], [1.2, 1.21]), ([0, 1], [1.2]),
                                                 ([0, 1], [1.2, float("nan")])])
def test_box_tempco_refuses_bad_sweeps(temperature, output):
    with pytest.raises(MeasureError):
        measure.box_tempco_ppm(temperature, output)


@pytest.mark.parametrize("low, high", [([1.2000, 1.2010], [1.2009, 1.2010]), ([1.2000, 1.2010], [1.2000, 1.2001])])
def test_line_regulation_takes_the_worst_point_either_way(low, high):
    # 0.9 mV over 0.9 V at one point and less at the other, in either order and sign
    assert measure.line_regulation_mv_per_v(low, high, 2.7, 3.6) == pytest.approx(1.0, rel=1e-6)
    assert measure.line_regulation_mv_per_v(high, low, 2.7, 3.6) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("low, high, supplies", [([1.2], [1.2, 1.2], (2.7, 3.6)), ([], [], (2.7, 3.6)),
                                                 ([1.2], [1.2], (3.6, 2.7)), ([1.2], [float("inf")], (2.7, 3.6))])
def test_line_regulation_refuses_bad_input(low, high, supplies):
    with pytest.raises(MeasureError):
        measure.line_regulation_mv_per_v(low, high, *supplies)


# WINDOWS OF A TRANSIENT

def test_window_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 10e-6, 11)
    assert measure.window_mean(time, 2 * time, 2.5e-6, 7.5e-6) == pytest.approx(10e-6, rel=1e-9)


def test_window_mean_reads_a_step_inside_the_window_only():
    time = np.linspace(0, 10e-6, 101)
    current = np.where(time < 5e-6, 150e-6, 20e-9)
    assert measure.window_mean(time, current, 8e-6, 10e-6) == pytest.approx(20e-9, rel=1e-9)
    assert measure.window_mean(time, current, 1e-6, 3e-6) == pytest.approx(150e-6, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-6, 2e-6), (5e-6, 11e-6), (6e-6, 4e-6)])
def test_window_mean_outside_or_reversed_fails(start, stop):
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, start, stop)


def test_window_interpolates_both_ends():
    time = np.linspace(0, 10e-6, 21)
    inside_time, inside = measure.window(time, 3 * time, 1.2e-6, 8.8e-6)
    assert inside_time[0] == 1.2e-6 and inside_time[-1] == 8.8e-6
    assert inside[0] == pytest.approx(3.6e-6) and inside[-1] == pytest.approx(26.4e-6)


def test_window_of_too_few_points_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasureError):
        measure.window(time, time, 1e-6, 4e-6)


def wake(rise, settle, overshoot=0.0, final=1.2):
    """Zero until rise, then an exponential rise to final with a bump of overshoot."""
    time = np.linspace(0, 200e-6, 4001)
    after = np.clip(time - rise, 0, None)
    output = np.where(time < rise, 0.0, final * (1 - np.exp(-after / (settle / math.log(100)))))
    output = output + overshoot * np.exp(-((time - rise - settle / 2) / 2e-6) ** 2)
    return time, output


def test_wake_figures_of_an_exponential_are_its_one_percent_time():
    time, output = wake(50e-6, 20e-6)
    final, peak, settle = measure.wake_figures(time, output, 50e-6, 200e-6)
    assert final == pytest.approx(1.2, rel=1e-4)
    assert peak == pytest.approx(1.2, rel=1e-4)
    assert settle == pytest.approx(20e-6, rel=0.03)


def test_wake_figures_count_from_the_enable_edge_not_from_the_run():
    _, _, early = measure.wake_figures(*wake(30e-6, 20e-6), 30e-6, 200e-6)
    _, _, late = measure.wake_figures(*wake(60e-6, 20e-6), 60e-6, 200e-6)
    assert early == pytest.approx(late, rel=0.03)


def test_wake_peak_finds_the_overshoot():
    time, output = wake(50e-6, 20e-6, overshoot=0.2)
    _, peak, _ = measure.wake_figures(time, output, 50e-6, 200e-6)
    assert peak > 1.25
