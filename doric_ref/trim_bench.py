"""Production trim of one sample by both procedures: readings at mid codes, both trims, then the trimmed sweeps."""

import sys
import time

import numpy as np

from doric_ref import trim
from doric_ref.measure import MeasureError, box_tempco_ppm, check_first_analysis_at, line_regulation_mv_per_v, \
    read_wrdata
from doric_ref.ngspice import BenchError, macro_deck, run_folder, simulate

TRIM_SUPPLY = 3.3
TRIM_TEMPERATURE = 27

# The second reading's temperature. It sits 83 C from the first, so a reading
# error reaches the ends of the range amplified at most 1.18 times, and a
# handler a few degrees off still reads the part inside the range that the
# model is fitted over.
HOT_TEMPERATURE = 110

# TRIMMED SWEEPS
# Swept from hot to cold: each step then starts from a solution that is
# already near, where a sweep from -40 C began from scratch at the cold end
# and lost its operating point on some ss_cold samples. The output's bow is
# about 1.5 mV over the range, so 15 C steps miss its top by about 12 uV.
# Steps of 55 C took longer than steps of 5 C, because each point then
# needed gmin stepping.
SWEEPS = ((TRIM_SUPPLY, (125, -40, -15)), (2.7, (125, -40, -15)), (3.6, (125, -40, -15)))
PROCEDURES = ("one", "two")

# STARTING GUESSES
# From scratch, the macro's operating point fails now and then with a time
# step too small at the core's Q1 or Q2 units after gmin and source stepping:
# four tt samples' sweeps at 2.7 V from 125 C, a tt sample at 110 C, an
# ss_cold sample's sweep at 3.6 V from 125 C, another ss_cold sample at 27 C
# with the designed state seeded, and tt sample 15 at 27 C, which converged
# to the zero-current state with ready seeded. Each deck is tried with ready seeded high,
# then with the designed state as buffer_loop seeds it, then bare. A nodeset
# only seeds the Newton iteration, and every reading is checked against the
# part's own mid-code reading.
SEEDS = (
    """
.nodeset v(xdut.xopen.ready)={vsupply}""",
    """
.nodeset v(xdut.xopen.ready)={vsupply} v(xdut.xopen.vpg)={vsupply-1.18} v(xdut.vdrv)=0.84 v(xdut.xopen.ibias)=0.94
.nodeset v(xdut.xopen.tap)=1.042 v(vref)=1.200 v(xdut.fb)=1.042 v(xdut.xopen.ina)=0.77 v(xdut.xopen.inb)=0.77""",
    "",
)

# Another starting guess can land the same part's operating point a few uV
# away, inside reltol, where another mismatch draw moves it by millivolts.
MATCH_V = 50e-6

SETTINGS = """.param vsupply={supply} code=16 gain=16
* gmin below its 1e-12 default: one ss_cold sample's temperature sweep
* otherwise stopped between -40 and -30 C with a time step too small, after
* gmin and source stepping had failed. It only makes the run more exact.
.options method=gear reltol=1e-4 gmin=1e-15
* The header sets .temp to the corner's temperature, and .options temp does
* not override it. This line does, because it comes after the header.
.temp {temperature}"""

READING = """set wr_singlescale
set wr_vecnames
op
let reading = v(vref)
print reading > reading.txt
"""

SWEEP = """alterparam code = {code}
alterparam gain = {gain}
alterparam vsupply = {supply}
reset
dc temp {start} {stop} {step}
wrdata sweep_{procedure}_{index}.txt v(vref)
"""


def read_reading(folder):
    path = folder / "reading.txt"
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    words = path.read_text().split()
    if len(words) != 3 or words[:2] != ["reading", "="]:
        raise BenchError(f"{path}: unreadable reading")
    return float(words[2])


def deck(title, supply, sweeps, temperature=TRIM_TEMPERATURE, seeds=""):
    settings = SETTINGS.format(supply=supply, temperature=temperature) + seeds
    return macro_deck(f"production trim, {title}", READING + sweeps, settings, supply="{vsupply}", code="{code}",
                      gain="{gain}")


def sweeps(procedure, code, gain=trim.MID_CODE):
    return "".join(SWEEP.format(code=code, gain=gain, supply=supply, start=start, stop=stop, step=step,
                                procedure=procedure, index=index)
                   for index, (supply, (start, stop, step)) in enumerate(SWEEPS))


def read_sweeps(folder, procedure):
    """Temperature and output of each trimmed sweep of one procedure, by supply."""
    found = {}
    for index, (supply, (start, stop, step)) in enumerate(SWEEPS):
        columns = list(read_wrdata(folder / f"sweep_{procedure}_{index}.txt").values())
        if len(columns) < 2:
            raise BenchError(f"sweep {procedure} at {supply} V has no output column")
        temperature, output = columns[0], columns[1]
        if temperature.size != int(round((stop - start) / step)) + 1:
            raise BenchError(f"sweep {procedure} at {supply} V has {temperature.size} points")
        found[supply] = (temperature, output)
    return found


def worst_sweep_error_pct(folder, procedure):
    """Largest error over the trimmed sweeps at every supply, in % of the target."""
    worst = 0.0
    for supply, (_, output) in read_sweeps(folder, procedure).items():
        error = np.abs(output - trim.TARGET_V) / trim.TARGET_V * 100
        worst = max(worst, float(np.max(error)))
        print(f"sweep {procedure} {supply} V: {np.min(output):.5f} to {np.max(output):.5f} V")
    return worst


def tempco_and_line(folder, procedure):
    """Box-method tempco at the trim supply and line regulation over the supply range.

    The line regulation compares the sweeps at the ends of the supply range at
    their common temperatures.
    """
    found = read_sweeps(folder, procedure)
    temperature, output = found[TRIM_SUPPLY]
    low, high = min(found), max(found)
    if not np.array_equal(found[low][0], found[high][0]):
        raise BenchError(f"sweeps {procedure} at {low} and {high} V cover different temperatures")
    line = line_regulation_mv_per_v(found[low][1], found[high][1], low, high)
    return box_tempco_ppm(temperature, output), line


def check_same_part(folder, reading, match_v=MATCH_V):
    repeated = read_reading(folder)
    if abs(repeated - reading) > match_v:
        raise BenchError(f"the second run drew another part: {reading:.7f} V, then {repeated:.7f} V")


# A self-biased core has a second DC solution with no current, in which vref
# sits at 0 V. The start-up benches show that the macro leaves it by itself;
# an operating point that lands there is not the part's, so the next starting
# guess is tried.
HELD_V = 0.5


def check_started(folder):
    outputs = [read_reading(folder)]
    for path in sorted(folder.glob("sweep_*.txt")):
        columns = list(read_wrdata(path).values())
        outputs.append(float(np.min(columns[1])))
    if min(outputs) < HELD_V:
        raise BenchError(f"vref at {min(outputs):.3g} V: the operating point is the core's zero-current state")


def simulate_seeded(folder, name, title, sweep_text="", temperature=TRIM_TEMPERATURE):
    failures = []
    for index, seeds in enumerate(SEEDS):
        for stale in [folder / "reading.txt", *folder.glob("sweep_*.txt")]:
            stale.unlink(missing_ok=True)
        try:
            log = simulate(folder, name, deck(title, TRIM_SUPPLY, sweep_text, temperature=temperature, seeds=seeds))
            check_started(folder)
        except (BenchError, MeasureError) as error:
            failures.append(str(error))
            continue
        if index:
            print(f"{name}: operating point found with starting guess {index + 1} of {len(SEEDS)}")
        return log
    raise BenchError(f"{name}: no starting guess gave an operating point; last: {failures[-1]}")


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

    # BOTH TRIMS
    one = trim.trim_code(reading_27)
    two = trim.two_temperature_trim(reading_27, reading_hot, hot_c)
    print(f"one temperature: code {one.code} ({one.code:05b})")
    print(f"two temperatures: fitted PTAT error {two.ptat_error * 1e3:+.3f} mV, constant error "
          f"{two.constant_error * 1e3:+.3f} mV; PTAT code {two.ptat_code}, gain code {two.gain_code}")

    # TRIMMED SWEEPS
    # Both procedures' codes in one deck, which reads the part at mid codes
    # first, so that the same mismatch draw is checked once.
    log = simulate_seeded(folder, "trimmed", f"codes {one.code}; {two.ptat_code} and {two.gain_code}",
                          sweeps("one", one.code) + sweeps("two", two.ptat_code, two.gain_code))
    check_first_analysis_at(log, TRIM_TEMPERATURE, "trimmed.log")
    check_same_part(folder, reading_27)
    error_one = worst_sweep_error_pct(folder, "one")
    error_two = worst_sweep_error_pct(folder, "two")
    tempco_one, line_one = tempco_and_line(folder, "one")
    tempco_two, _ = tempco_and_line(folder, "two")

    print(f"reading_temp_c = {reading_c:g}")
    print(f"hot_temp_c = {hot_c:g}")
    print(f"vref_untrimmed_v = {reading_27:.6f}")
    print(f"reading_hot_v = {reading_hot:.6f}")
    print(f"code = {one.code}")
    print(f"clamped = {int(one.clamped)}")
    print(f"error_pct = {error_one:.4f}")
    print(f"tempco_ppm = {tempco_one:.3f}")
    print(f"line_mv_per_v = {line_one:.4f}")
    print(f"two_temperature_ptat_code = {two.ptat_code}")
    print(f"two_temperature_gain_code = {two.gain_code}")
    print(f"two_temperature_clamped = {int(two.clamped)}")
    print(f"two_temperature_predicted_error_pct = {abs(two.error_pct):.4f}")
    print(f"two_temperature_error_pct = {error_two:.4f}")
    print(f"two_temperature_tempco_ppm = {tempco_two:.3f}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, trim.TrimInputError, ImportError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
