"""Figures from the files that the benches write, printed as name = value."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from doric_ref import measure
from doric_ref.measure import MeasureError


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def figure(name, value):
    print(f"{name} = {value:.6g}")


def columns_in_order(path, count):
    columns = measure.read_wrdata(path)
    values = list(columns.values())
    if len(values) < count:
        raise MeasureError(f"{path}: {count} vectors needed, {len(values)} found")
    return values


# LOGS

def check_no_transient_op(path):
    """A failed operating point that ngspice replaced by a transient one leaves the loops unsettled."""
    if not path.is_file():
        raise MeasureError(f"{path}: no simulation log")
    if "Transient op started" in path.read_text():
        raise MeasureError(f"{path}: an operating point fell back to a transient one, so its output is not the part's")


# LOOP

def loop(pairs):
    """pairs: NAME=PREFIX, reading PREFIX_v.txt and PREFIX_i.txt."""
    check_no_transient_op(run_folder() / "run.log")
    for pair in pairs:
        name, _, prefix = pair.partition("=")
        if not name or not prefix:
            raise MeasureError(f"loop wants NAME=PREFIX, got {pair!r}")
        frequency, forward, returned = columns_in_order(run_folder() / f"{prefix}_v.txt", 3)[:3]
        frequency_i, probe = columns_in_order(run_folder() / f"{prefix}_i.txt", 2)[:2]
        if not np.array_equal(frequency, frequency_i):
            raise MeasureError(f"{prefix}: the two injections were swept differently")
        gain = measure.loop_gain_double_injection(forward, returned, probe)
        phase_margin, gain_margin, crossings = measure.loop_margins(frequency, gain)
        figure(name, phase_margin)
        figure(f"{prefix}_unity_crossings", len(crossings))
        figure(f"{prefix}_first_crossing_mhz", crossings[0] / 1e6)
        if gain_margin is None:
            print(f"{prefix}_gain_margin: phase stays above -180 deg inside the sweep")
        else:
            figure(f"{prefix}_gm_db", gain_margin)


# SUPPLY REJECTION

def psrr():
    frequency, output, supply, tap, alone = columns_in_order(run_folder() / "psrr.txt", 5)[:5]
    for label, at in (("100k", 1e5), ("3meg", 3e6)):
        figure(f"psrr_{label}_db", measure.rejection_db(frequency, output, supply, at))
        figure(f"tap_psrr_{label}_db", measure.rejection_db(frequency, tap, supply, at))
        figure(f"buffer_psrr_{label}_db", measure.rejection_db(frequency, alone, supply, at))


# NOISE

SUMMARY_LINE = re.compile(r"^onoise_total_(\S+)\s*=\s*(\S+)")


def resistor_terms(summary_path):
    """rppd bodies (r3_cmc instances) that carry noise in the .noise summary."""
    if not summary_path.is_file():
        raise MeasureError(f"{summary_path}: no noise summary")
    names = set()
    for line in summary_path.read_text().splitlines():
        match = SUMMARY_LINE.match(line.strip())
        if match and re.search(r"\.xr[^.]*\.nr1$", match.group(1)):
            if float(match.group(2)) > 0:
                names.add(match.group(1))
    return names


def noise():
    frequency, spectrum = columns_in_order(run_folder() / "noise.txt", 2)[:2]
    resistors = resistor_terms(run_folder() / "noise_summary.txt")
    if not resistors:
        raise MeasureError("no rppd resistor makes noise in the summary, so the figure would read low")
    figure("rppd_noise_terms", len(resistors))
    figure("vn_10k_nv", measure.density_at(frequency, np.abs(spectrum), 1e4) * 1e9)


# LADDER

def read_printed(path, code_name="code", output_name="vref_code"):
    """Pairs of code and output from ngspice print lines (name = value)."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    codes, outputs = [], []
    for line in path.read_text().splitlines():
        name, sign, value = line.partition("=")
        if not sign:
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
        # a vector made before the first analysis prints as const.NAME
        name = name.strip().split(".")[-1]
        if name == code_name:
            codes.append(number)
        elif name == output_name:
            outputs.append(number)
        else:
            raise MeasureError(f"{path}: unexpected name in {line!r}")
    if len(codes) != len(outputs):
        raise MeasureError(f"{path}: {len(codes)} codes but {len(outputs)} outputs")
    return np.array(codes), np.array(outputs)


def ladder(name="ladder", code_name="code", output_name="vref_code"):
    check_no_transient_op(run_folder() / "run.log")
    path = run_folder() / f"{name}.txt"
    codes, outputs = read_printed(path, code_name, output_name)
    if not np.array_equal(codes, np.arange(32)):
        raise MeasureError(f"{path}: codes are not 0 to 31 in order")
    step_max_pct, span_pct = measure.ladder_figures(outputs)
    figure("step_max_pct", step_max_pct)
    figure("span_pct", span_pct)
    figure("step_mv", (outputs[31] - outputs[0]) / 31 * 1e3)


# SETTLING

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "doric_ref.limits.toml"


def untrimmed_window(path=LIMITS):
    """min and max of the specification's vref_untrimmed row, in volts."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
        row = next(row for row in rows if row.get("name") == "vref_untrimmed")
        return float(row["min"]), float(row["max"])
    except (OSError, KeyError, StopIteration, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: no vref_untrimmed min and max ({error!r})") from None


def overshoot_mv(peak_v, final_v):
    """Peak above the final value in mV, zero for a waveform that never passes it."""
    return max(0.0, peak_v - final_v) * 1e3


def settle():
    """Settling after the supply crosses 2.7 V, against the final value, and the peak from zero supply on.

    A final value outside the vref_untrimmed limits means the reference
    never started, or hangs at a fraction of its current, or sits near the
    supply; the settling time would then say nothing, so no figure is given.
    """
    time, output, start, ramp, vdd = columns_in_order(run_folder() / "settle.txt", 5)[:5]
    final_v = measure.final_value(time, output)
    peak_v = measure.peak_value(time, output)
    figure("vref_final_v", final_v)
    figure("vref_peak_v", peak_v)
    figure("vref_overshoot_mv", overshoot_mv(peak_v, final_v))
    low_v, high_v = untrimmed_window()
    if not low_v <= final_v <= high_v:
        raise MeasureError(f"final vref {final_v:.4f} V lies outside {low_v} to {high_v} V: "
                           "the reference has not started")
    crossing = measure.supply_crossing_time(float(start[0]), float(ramp[0]), float(vdd[0]))
    figure("settle_us", measure.settle_time(time, output, crossing) * 1e6)


# POWER-DOWN

# A wake-up that has not ended by the end of its window took at least the
# window, which bounds it against the specification's 50 us only where the
# window is this long (s) or longer
WAKE_BOUND_S = 90e-6


def power_down():
    """Supply current and vref with enable low, then the wake-up after a long low period and after a pulse.

    The currents are time averages over the 2 us before each reading, so that
    the integration steps of one time point cannot decide them.
    """
    columns = measure.read_wrdata(run_folder() / "power_down.txt")
    names = ["v(vref)", "idd", "v(par_toff)", "v(par_ton)", "v(par_tpulse)", "v(par_twidth)", "v(xdut.xopen.ready)"]
    time = next(iter(columns.values()))
    output, idd, toff, ton, tpulse, twidth, ready = (measure.column(columns, name, "power_down.txt")
                                                     for name in names)
    toff, ton, tpulse, twidth = (float(vector[0]) for vector in (toff, ton, tpulse, twidth))
    if not toff + 20e-6 < ton < tpulse:
        raise MeasureError(f"enable edges out of order: off {toff:g}, on {ton:g}, pulse {tpulse:g} s")

    figure("idd_on_ua", measure.window_mean(time, idd, toff - 2e-6, toff) * 1e6)
    figure("idd_off_20us_na", measure.window_mean(time, idd, toff + 18e-6, toff + 20e-6) * 1e9)
    figure("idd_off_long_na", measure.window_mean(time, idd, ton - 2e-6, ton) * 1e9)
    _, low = measure.window(time, output, toff + 20e-6, ton)
    figure("vref_off_mv", float(np.max(np.abs(low))) * 1e3)
    _, ready_low = measure.window(time, ready, toff + 20e-6, ton)
    figure("ready_off_v", float(np.max(ready_low)))

    low_v, high_v = untrimmed_window()
    wakes = (("wake", ton, tpulse), ("wake_pulse", tpulse + twidth, time[-1]))
    for name, rise, stop in wakes:
        final_v, peak_v, settle_s = measure.wake_figures(time, output, rise, stop)
        figure(f"{name}_final_v", final_v)
        figure(f"{name}_peak_v", peak_v)
        figure(f"{name}_overshoot_mv", overshoot_mv(peak_v, final_v))
        if low_v <= final_v <= high_v:
            figure(f"{name}_us", settle_s * 1e6)
            continue
        # Not started by the window's end: the wake-up takes at least the
        # window, which is a figure only where the window outlasts the limit.
        if stop - rise < WAKE_BOUND_S:
            raise MeasureError(f"{name}: final vref {final_v:.4f} V lies outside {low_v} to {high_v} V "
                               f"and the window of {(stop - rise) * 1e6:.1f} us is too short to bound the wake-up")
        print(f"note: {name}: final vref {final_v:.4f} V lies outside {low_v} to {high_v} V: the reference "
              f"has not started, and the figure is the window's length, a lower bound", file=sys.stderr)
        figure(f"{name}_us", (stop - rise) * 1e6)


def gain_ladder():
    ladder("gain_ladder", "gain", "vref_gain")


# RIDE-THROUGH AND READY THRESHOLD

def ready_threshold():
    columns = measure.read_wrdata(run_folder() / "threshold.txt")
    time = next(iter(columns.values()))
    supply, ready, rise_start, top = (measure.column(columns, name, "threshold.txt")
                                      for name in ("v(vdd)", "v(xdut.xopen.ready)", "v(par_up)", "v(par_top)"))
    rising_v, falling_v = measure.supply_thresholds(time, supply, ready, float(rise_start[0]), float(top[0]))
    figure("ready_rise_v", rising_v)
    figure("ready_fall_v", falling_v)
    figure("hysteresis_mv", (rising_v - falling_v) * 1e3)


# Supply steps are judged from this long before the first step (s)
STEP_LEAD_S = 10e-6

# Resistance from vdd to the enable pin in the bench fixture (Ohm)
ENABLE_DRIVER_OHM = 1e3


def supply_step():
    """Ready and the output while the supply steps up and back down, and the enable pin's pull-down current."""
    columns = measure.read_wrdata(run_folder() / "supply_step.txt")
    time = next(iter(columns.values()))
    names = ["v(vref)", "v(vdd)", "v(xdut.xopen.ready)", "v(enable)", "v(par_up)", "v(par_down)"]
    output, supply, ready, enable, up, down = (measure.column(columns, name, "supply_step.txt") for name in names)
    up, down = float(up[0]), float(down[0])
    if not time[0] + STEP_LEAD_S < up < down < time[-1]:
        raise MeasureError(f"supply steps out of order: up {up:g}, down {down:g} s")

    low_v, high_v = untrimmed_window()
    before_v = measure.window_mean(time, output, up - STEP_LEAD_S, up)
    if not low_v <= before_v <= high_v:
        raise MeasureError(f"vref {before_v:.4f} V before the first step lies outside {low_v} to {high_v} V: "
                           "the macro is not running")

    figure("ready_drop_v", measure.largest_gap(time, supply, ready, up - STEP_LEAD_S, time[-1]))
    excursion_v = 0.0
    lowest_v, highest_v = np.inf, -np.inf
    for name, step, stop in (("up", up, down), ("down", down, time[-1])):
        final_v, least_v, most_v, settle_s = measure.step_response(time, output, step, stop)
        figure(f"recover_{name}_us", settle_s * 1e6)
        excursion_v = max(excursion_v, final_v - least_v, most_v - final_v)
        lowest_v, highest_v = min(lowest_v, least_v), max(highest_v, most_v)
    figure("vref_min_v", lowest_v)
    figure("vref_max_v", highest_v)
    figure("excursion_mv", excursion_v * 1e3)

    pulldown_a = measure.window_mean(time, (supply - enable) / ENABLE_DRIVER_OHM, down - STEP_LEAD_S, down)
    figure("enable_pulldown_na", pulldown_a * 1e9)


# Currents with enable open are averaged over the run's last stretch (s)
OPEN_TAIL_S = 20e-6


def enable_open():
    """Supply current at the end and the highest output of two macros with enable open, one on each supply ramp."""
    columns = measure.read_wrdata(run_folder() / "enable_open.txt")
    time = next(iter(columns.values()))
    for ramp in ("fast", "slow"):
        output, idd, pin = (measure.column(columns, name, "enable_open.txt")
                            for name in (f"v(vref_{ramp})", f"idd_{ramp}", f"v(open_{ramp})"))
        figure(f"idd_{ramp}_na", measure.window_mean(time, idd, time[-1] - OPEN_TAIL_S, time[-1]) * 1e9)
        figure(f"vref_{ramp}_mv", float(np.max(np.abs(output))) * 1e3)
        figure(f"enable_{ramp}_mv", float(pin[-1]) * 1e3)


def op_codes():
    check_no_transient_op(run_folder() / "run.log")


COMMANDS = {"loop": loop, "psrr": psrr, "noise": noise, "ladder": ladder, "gain_ladder": gain_ladder,
            "settle": settle, "power_down": power_down, "ready_threshold": ready_threshold,
            "supply_step": supply_step, "enable_open": enable_open, "op_codes": op_codes}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doric_ref.post")
    parser.add_argument("bench", choices=sorted(COMMANDS))
    parser.add_argument("pairs", nargs="*")
    args = parser.parse_args(argv)
    try:
        if args.bench == "loop":
            loop(args.pairs)
        else:
            COMMANDS[args.bench]()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
