"""Trim yield predicted by the model, for parts drawn from its spread at each corner."""

import argparse
import dataclasses
import sys
import time

import numpy as np

from doric_ref import model, trim

PARTS = 1000
SEED = 2026
SUPPLIES_V = (2.7, 3.3, 3.6)
# The second trim temperature of the two-temperature procedure, as the trim
# bench reads it
HOT_TEMPERATURE_C = 110.0
ONE_TEMPERATURE_WINDOW_PCT = 1.5
TWO_TEMPERATURE_WINDOW_PCT = 0.5
PERCENTILE = 99.9
SPREAD_FIELDS = ("sigma_tap_ptat_v", "sigma_tap_constant_v", "tap_shape_correlation", "sigma_offset_v")


def worst_error_pct(parameters, part, ptat_code, gain_code):
    """Largest error from -40 to 125 C over the three supplies, in % of 1.200 V."""
    temperature = np.array(parameters.temperature_c)
    worst = 0.0
    for supply in SUPPLIES_V:
        output = model.part_vref(parameters, part, temperature, supply, ptat_code, gain_code)
        worst = max(worst, float(np.max(np.abs(output - trim.TARGET_V))) / trim.TARGET_V * 100)
    return worst


def one_temperature(parameters, part):
    reading = float(model.part_vref(parameters, part, trim.READING_TEMPERATURE_C))
    result = trim.trim_code(reading)
    return worst_error_pct(parameters, part, result.code, model.MID_CODE)


def two_temperatures(parameters, part, hot_c, shape):
    reading_27 = float(model.part_vref(parameters, part, trim.READING_TEMPERATURE_C))
    reading_hot = float(model.part_vref(parameters, part, hot_c))
    result = trim.two_temperature_trim(reading_27, reading_hot, hot_c, shape)
    return worst_error_pct(parameters, part, result.ptat_code, result.gain_code)


def corner_yield(parameters, parts, hot_c, shape):
    one = np.array([one_temperature(parameters, part) for part in parts])
    two = np.array([two_temperatures(parameters, part, hot_c, shape) for part in parts])
    figures = {"sigma_pct": model.sigma_pct(parameters)}
    for name, errors, window in (("one", one, ONE_TEMPERATURE_WINDOW_PCT), ("two", two, TWO_TEMPERATURE_WINDOW_PCT)):
        figures.update({f"{name}_{key}": value for key, value in error_summary(errors, window).items()})
    return figures


def error_summary(errors_pct, window_pct):
    """Share of parts inside the window, the percentile and the worst of their errors, all in %."""
    errors = np.asarray(errors_pct, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise model.ModelError("no finite errors to summarise")
    return {"yield_pct": 100 * float(np.mean(errors <= window_pct)),
            "percentile_pct": float(np.percentile(errors, PERCENTILE)),
            "worst_pct": float(np.max(errors))}


def with_spread(parameters, spread):
    """A corner's nominal tables with the spread of another parameter set."""
    return dataclasses.replace(parameters, **{name: getattr(spread, name) for name in SPREAD_FIELDS})


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m doric_ref.trim_yield",
        description="Share of parts inside 1.200 V +/-1.5 % after the one-temperature trim and inside +/-0.5 % "
                    "after the two-temperature trim, from -40 to 125 C at 2.7, 3.3 and 3.6 V, for parts drawn "
                    "from the model's spread at each corner. The two-temperature procedure predicts with the "
                    "typical model, as on the tester.")
    parser.add_argument("parameters", nargs="+", help="a model parameter file for each corner")
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--hot-temp", type=float, default=HOT_TEMPERATURE_C, help="second trim temperature, C")
    parser.add_argument("--spread", help="a parameter file whose spread replaces each corner's own")
    arguments = parser.parse_args(argv)

    try:
        shape = trim.typical_shape()
        spread = model.load_parameters(arguments.spread) if arguments.spread else None
        rows = []
        for path in arguments.parameters:
            started = time.process_time()
            parameters = model.load_parameters(path)
            if spread is not None:
                parameters = with_spread(parameters, spread)
            parts = model.draw_parts(parameters, arguments.parts, arguments.seed)
            figures = corner_yield(parameters, parts, arguments.hot_temp, shape)
            rows.append((parameters.corner, figures, time.process_time() - started))
    except (model.ModelError, trim.TrimInputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.parts} parts a corner, seed {arguments.seed}, second trim temperature {arguments.hot_temp:g} C")
    if spread is not None:
        print(f"spread of every corner from {arguments.spread} ({spread.generator})")
    print()
    print(f"| Corner | Untrimmed sigma | One temperature, within 1.5 % | {PERCENTILE:g}th percentile | Worst "
          f"| Two temperatures, within 0.5 % | {PERCENTILE:g}th percentile | Worst |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, figures, _ in rows:
        print(f"| {corner} | {figures['sigma_pct']:.3f} % "
              f"| {figures['one_yield_pct']:.1f} % | {figures['one_percentile_pct']:.3f} % "
              f"| {figures['one_worst_pct']:.3f} % "
              f"| {figures['two_yield_pct']:.1f} % | {figures['two_percentile_pct']:.3f} % "
              f"| {figures['two_worst_pct']:.3f} % |")
    print()
    print("cpu " + ", ".join(f"{corner} {seconds:.0f} s" for corner, _, seconds in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
