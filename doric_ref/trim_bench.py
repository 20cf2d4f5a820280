"""Production trim of one sample: read at mid code, trim, then sweep supply and temperature."""

import sys

import numpy as np

from doric_ref import trim
from doric_ref.measure import MeasureError, box_tempco_ppm, check_first_analysis_at, line_regulation_mv_per_v, \
    read_wrdata
from doric_ref.ngspice import BenchError, macro_deck, run_folder, simulate

TRIM_SUPPLY = 3.3
TRIM_TEMPERATURE = 27
SUPPLIES = (2.7, 3.3, 3.6)
# Swept from hot to cold: each step then starts from a solution that is
# already near, where a sweep from -40 C began from scratch at the cold end
# and lost its operating point on some ss_cold samples.
TEMPERATURES = (125, -40, -5)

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
wrdata sweep_{index}.txt v(vref)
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


def sweeps(code, gain=trim.MID_CODE):
    start, stop, step = TEMPERATURES
    return "".join(SWEEP.format(code=code, gain=gain, supply=supply, start=start, stop=stop, step=step, index=index)
                   for index, supply in enumerate(SUPPLIES))


def worst_sweep_error_pct(folder):
    """Largest error over the trimmed sweeps at every supply, in % of the target."""
    start, stop, step = TEMPERATURES
    worst = 0.0
    for index, supply in enumerate(SUPPLIES):
        columns = list(read_wrdata(folder / f"sweep_{index}.txt").values())
        temperature, output = columns[0], columns[1]
        if temperature.size != int(round((stop - start) / step)) + 1:
            raise BenchError(f"sweep at {supply} V has {temperature.size} points")
        error = np.abs(output - trim.TARGET_V) / trim.TARGET_V * 100
        worst = max(worst, float(np.max(error)))
        print(f"sweep {supply} V: {np.min(output):.5f} to {np.max(output):.5f} V")
    return worst


def tempco_and_line(folder):
    """Box-method tempco at 3.3 V and line regulation from 2.7 to 3.6 V of the trimmed sweeps."""
    sweeps = {supply: list(read_wrdata(folder / f"sweep_{index}.txt").values()) for index, supply in enumerate(SUPPLIES)}
    temperature, output = sweeps[TRIM_SUPPLY][:2]
    low, high = min(SUPPLIES), max(SUPPLIES)
    line = line_regulation_mv_per_v(sweeps[low][1], sweeps[high][1], low, high)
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

    # TRIM READING
    log = simulate_seeded(folder, "untrimmed", "reading at mid code")
    reading_c = check_first_analysis_at(log, TRIM_TEMPERATURE, "untrimmed.log")
    untrimmed = read_reading(folder)
    result = trim.trim_code(untrimmed)

    # TRIMMED SWEEP
    log = simulate_seeded(folder, "trimmed", f"code {result.code}", sweeps(result.code))
    check_first_analysis_at(log, TRIM_TEMPERATURE, "trimmed.log")
    check_same_part(folder, untrimmed)
    worst = worst_sweep_error_pct(folder)
    tempco_ppm, line_mv_per_v = tempco_and_line(folder)

    print(f"reading_temp_c = {reading_c:g}")
    print(f"vref_untrimmed_v = {untrimmed:.6f}")
    print(f"code = {result.code}")
    print(f"clamped = {int(result.clamped)}")
    print(f"error_pct = {worst:.4f}")
    print(f"tempco_ppm = {tempco_ppm:.3f}")
    print(f"line_mv_per_v = {line_mv_per_v:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, trim.TrimInputError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
