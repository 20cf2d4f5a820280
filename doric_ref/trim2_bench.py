"""Two-temperature trim of one sample: read at mid codes at 27 C and hot, trim both codes, then sweep."""

import sys
import time

from doric_ref import trim
from doric_ref.measure import MeasureError, check_first_analysis_at
from doric_ref.ngspice import BenchError, run_folder
from doric_ref.trim_bench import MATCH_V, TRIM_TEMPERATURE, check_same_part, read_reading, simulate_seeded, sweeps, \
    tempco_and_line, worst_sweep_error_pct

# The second reading's temperature. It sits 83 C from the first, so a reading
# error reaches the ends of the range amplified at most 1.18 times, and a
# handler a few degrees off still reads the part inside the range that the
# model is fitted over.
HOT_TEMPERATURE = 110


def main():
    folder = run_folder()
    started = time.monotonic()

    # READINGS AT MID CODES
    log = simulate_seeded(folder, "reading_27", "reading at mid codes, 27 C")
    reading_c = check_first_analysis_at(log, TRIM_TEMPERATURE, "reading_27.log")
    reading_27 = read_reading(folder)
    log = simulate_seeded(folder, "reading_hot", f"reading at mid codes, {HOT_TEMPERATURE} C",
                          temperature=HOT_TEMPERATURE)
    hot_c = check_first_analysis_at(log, HOT_TEMPERATURE, "reading_hot.log")
    reading_hot = read_reading(folder)

    # TRIM
    result = trim.two_temperature_trim(reading_27, reading_hot, hot_c)
    print(f"readings: {reading_27:.6f} V at {reading_c:g} C, {reading_hot:.6f} V at {hot_c:g} C; "
          f"fitted PTAT error {result.ptat_error * 1e3:+.3f} mV, constant error {result.constant_error * 1e3:+.3f} mV")
    print(f"codes: PTAT {result.ptat_code} ({result.ptat_code:05b}), gain {result.gain_code} ({result.gain_code:05b})")

    # TRIMMED SWEEP
    log = simulate_seeded(folder, "trimmed", f"codes {result.ptat_code} and {result.gain_code}",
                          sweeps(result.ptat_code, result.gain_code))
    check_first_analysis_at(log, TRIM_TEMPERATURE, "trimmed.log")
    check_same_part(folder, reading_27, MATCH_V)
    worst = worst_sweep_error_pct(folder)
    tempco_ppm, line_mv_per_v = tempco_and_line(folder)

    print(f"reading_temp_c = {reading_c:g}")
    print(f"hot_temp_c = {hot_c:g}")
    print(f"reading_27_v = {reading_27:.6f}")
    print(f"reading_hot_v = {reading_hot:.6f}")
    print(f"ptat_code = {result.ptat_code}")
    print(f"gain_code = {result.gain_code}")
    print(f"clamped = {int(result.clamped)}")
    print(f"predicted_error_pct = {abs(result.error_pct):.4f}")
    print(f"error_pct = {worst:.4f}")
    print(f"tempco_ppm = {tempco_ppm:.3f}")
    print(f"line_mv_per_v = {line_mv_per_v:.4f}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, trim.TrimInputError, ImportError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
