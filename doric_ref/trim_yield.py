"""Trim yield predicted by the model, for parts drawn from its spread at each corner."""

import argparse
import sys
import time

import numpy as np

from doric_ref import model, trim

PARTS = 1000
SEED = 2026
SUPPLIES_V = (2.7, 3.3, 3.6)
# The second trim temperature of the two-temperature procedure, as the trim2
# bench reads it
HOT_TEMPERATURE_C = 110.0
ONE_TEMPERATURE_WINDOW_PCT = 1.5
TWO_TEMPERATURE_WINDOW_PCT = 0.5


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
    return {
        "one_yield_pct": 100 * float(np.mean(one <= ONE_TEMPERATURE_WINDOW_PCT)),
        "one_worst_pct": float(np.max(one)),
        "two_yield_pct": 100 * float(np.mean(two <= TWO_TEMPERATURE_WINDOW_PCT)),
        "two_worst_pct": float(np.max(two)),
    }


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
    arguments = parser.parse_args(argv)

    try:
        shape = trim.typical_shape()
        rows = []
        for path in arguments.parameters:
            started = time.process_time()
            parameters = model.load_parameters(path)
            parts = model.draw_parts(parameters, arguments.parts, arguments.seed)
            figures = corner_yield(parameters, parts, arguments.hot_temp, shape)
            rows.append((parameters.corner, figures, time.process_time() - started))
    except (model.ModelError, trim.TrimInputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.parts} parts a corner, seed {arguments.seed}, second trim temperature {arguments.hot_temp:g} C")
    print()
    print("| Corner | One temperature, within 1.5 % | Worst | Two temperatures, within 0.5 % | Worst |")
    print("|---|---|---|---|---|")
    for corner, figures, _ in rows:
        print(f"| {corner} | {figures['one_yield_pct']:.1f} % | {figures['one_worst_pct']:.3f} % "
              f"| {figures['two_yield_pct']:.1f} % | {figures['two_worst_pct']:.3f} % |")
    print()
    print("cpu " + ", ".join(f"{corner} {seconds:.0f} s" for corner, _, seconds in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
