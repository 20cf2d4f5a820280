"""Block simulations that set the model's parameters, and the model against the trimmed macro."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from doric_ref import model, trim
from doric_ref.measure import MeasureError, check_first_analysis_at, read_wrdata
from doric_ref.ngspice import ROOT, BenchError, macro_deck, run_folder, simulate

SUPPLY_V = 3.3
READING_TEMPERATURE_C = 27
# Swept from hot to cold, as every temperature sweep of the macro is, so that
# each step starts from a solution close by.
SWEEP = (125, -40, -5)
TEMPERATURES_C = np.arange(SWEEP[1], SWEEP[0] + 1, -SWEEP[2], dtype=float)
# The trimmed macro is swept at twice the model's density, so that half its
# points fall between those of the model's tables.
AGREEMENT_STEP = SWEEP[2] / 2
AGREEMENT_TEMPERATURES_C = np.arange(SWEEP[1], SWEEP[0] + 1, -AGREEMENT_STEP, dtype=float)
SAMPLES = 20
SPREAD_SWEEP = (125, -40, -16.5)
SPREAD_TEMPERATURES_C = np.arange(SPREAD_SWEEP[1], SPREAD_SWEEP[0] + 1, -SPREAD_SWEEP[2], dtype=float)
FIRST_SEED = 1
LADDER_CURRENT_A = 8.1e-6
LADDER_BOTTOM_V = 1.0
# Two buffer inputs about the tap voltage of every corner
BUFFER_INPUTS_V = (1.034, 1.054)
NOISE_AT_HZ = 1e4

OPTIONS = """.options method=gear reltol=1e-4 gmin=1e-15
* The header sets .temp to the corner's temperature, and .options temp does
* not override it. This line does, because it comes after the header.
.temp {temperature}"""

HEAD = """doric-ref model, {title}
.include {header}
.include {netlist}
{options}
"""

# Trim and gain pins follow vdd through 1 kOhm, as in benches/fixture.spice
PIN_DRIVE = """.subckt model_pins vdd {pins} code=16
{sources}.ends model_pins
"""

CORE = """xstartup{s} vdd 0 vpg{s} ready{s} enable{s} vdrv{s} doric_startup
renable{s} vdd enable{s} 1k
xcore{s} vdd 0 vpg{s} vdrv{s} ina{s} inb{s} top{s} bot{s} ibias{s} doric_core
xota{s} vdd 0 ina{s} inb{s} vdrv{s} vpg{s} doric_ota
xtrim{s} vdd 0 top{s} bot{s} tap{s} trim0{s} trim1{s} trim2{s} trim3{s} trim4{s} doric_trim
xtrim_pins{s} vdd trim0{s} trim1{s} trim2{s} trim3{s} trim4{s} model_pins code={{ptat}}
"""

# The buffer's bias diode (XMB0 of doric_buffer) stands in for the buffer on ibias.
IBIAS_LOAD = "xibias_load{s} ibias{s} ibias{s} 0 0 sg13_hv_nmos w=16u l=12u ng=8\n"

BUFFER = """xbuffer vdd 0 inp fb vref ibias ready doric_buffer
{gain}cload vref 0 20p
rload vref 0 40k
vin inp 0 dc {{vin}} ac 1
"""


class ModelBench:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = Path(netlist)
        if not self.netlist.is_file():
            raise BenchError(f"{self.netlist}: no netlist")
        if not gain_pins_in(self.netlist.read_text()):
            raise BenchError(f"{self.netlist}: doric_gain has no gain0 to gain4")
        self.runs = 0

    def head(self, title, temperature=READING_TEMPERATURE_C, header=None):
        options = OPTIONS.format(temperature=temperature)
        return HEAD.format(title=title, header=header or self.header, netlist=self.netlist, options=options) \
            + pin_drive()

    def gain_instance(self, out="vref"):
        return (f"xgain vdd 0 {out} fb gain0 gain1 gain2 gain3 gain4 doric_gain\n"
                "xgain_pins vdd gain0 gain1 gain2 gain3 gain4 model_pins code={gain}\n")

    def run(self, name, text, outputs=(), temperature=READING_TEMPERATURE_C):
        """One deck; the files that it writes are removed first, so that none is left from an earlier run."""
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        log = simulate(self.folder, name, text)
        self.runs += 1
        check_first_analysis_at(log, temperature, f"{name}.log")
        return log


def gain_pins_in(netlist_text):
    """doric_gain has its gain0 to gain4 pins in this netlist."""
    match = re.search(r"(?im)^\.subckt\s+doric_gain\s+(.*)$", netlist_text)
    if not match:
        raise BenchError("the netlist has no doric_gain")
    return "gain4" in match.group(1).split()


def pin_drive():
    pins = " ".join(f"pin{bit}" for bit in range(5))
    sources = ""
    for bit in range(5):
        level = f"floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)})"
        sources += f"edrive{bit} drive{bit} 0 vdd 0 {{{level}}}\nrdrive{bit} drive{bit} pin{bit} 1k\n"
    return PIN_DRIVE.format(pins=pins, sources=sources)


def mismatch_header(text, seed):
    """The header with the kit's mismatch sections and another seed, as signoff writes a sample's header."""
    lines = []
    switched = 0
    for line in text.splitlines():
        match = re.match(r"(\.lib\s+\S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)\s*$", line, re.IGNORECASE)
        if match:
            section = match.group(3)
            if not section.endswith("_mismatch"):
                section += "_mismatch"
            line = match.group(1) + section
            switched += 1
        elif re.match(r"\.option\s+seed=\d+", line, re.IGNORECASE):
            line = re.sub(r"seed=\d+", f"seed={seed}", line, flags=re.IGNORECASE)
        lines.append(line)
    if switched != 5 or not any(re.match(rf"\.option\s+seed={seed}\b", line) for line in lines):
        raise BenchError("the header does not load the five model sections and a seed as expected")
    return "\n".join(lines) + "\n"


def sweep_columns(path, names, grid=TEMPERATURES_C):
    """A temperature sweep written by wrdata, checked against its grid and put in rising order."""
    columns = read_wrdata(path)
    values = list(columns.values())
    if len(values) != len(names) + 1:
        raise BenchError(f"{path.name}: {len(values) - 1} vectors, {len(names)} expected")
    temperature = values[0]
    if temperature.size != len(grid) or not np.allclose(np.sort(temperature), grid):
        raise BenchError(f"{path.name}: the sweep has {temperature.size} points, not those of its grid")
    order = np.argsort(temperature)
    return {name: value[order] for name, value in zip(names, values[1:])}


def read_printed(path, names):
    """name = value lines that ngspice's print wrote, in order, for each name."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    found = {name: [] for name in names}
    for line in path.read_text().splitlines():
        key, sign, value = line.partition("=")
        if not sign:
            continue
        key = key.strip().split(".")[-1]
        if key not in found:
            raise BenchError(f"{path.name}: unexpected line {line!r}")
        try:
            found[key].append(float(value))
        except ValueError:
            raise BenchError(f"{path.name}: unreadable line {line!r}") from None
    return {name: np.array(values) for name, values in found.items()}


# CORE

def core_deck(bench):
    return bench.head("core alone at trim code 16") + f"""
.param ptat=16
vsupply vdd 0 dc {SUPPLY_V} ac 1
{CORE.format(s="")}{IBIAS_LOAD.format(s="")}
.control
set wr_singlescale
set wr_vecnames
op
noise v(tap) vsupply dec 5 100 1meg 1
setplot noise1
wrdata core_noise.txt onoise_spectrum
dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
wrdata core_sweep.txt v(xcore.q3) v(bot) v(top) v(tap)
.endc
.end
"""


def ladder_deck(bench):
    return bench.head("trim ladder alone") + f"""
.param ptat=16
vsupply vdd 0 {SUPPLY_V}
vbottom bot 0 {LADDER_BOTTOM_V}
itop 0 top {LADDER_CURRENT_A}
xtrim vdd 0 top bot tap trim0 trim1 trim2 trim3 trim4 doric_trim
xtrim_pins vdd trim0 trim1 trim2 trim3 trim4 model_pins code={{ptat}}

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 32
  alterparam ptat = $&code
  reset
  op
  let tap_v = v(tap)
  print code tap_v >> ladder_taps.txt
  let code = code + 1
end
dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
let string_v = v(top) - v(bot)
wrdata ladder_sweep.txt string_v
.endc
.end
"""


def gain_deck(bench):
    return bench.head("gain divider alone") + f"""
.param gain=16
vsupply vdd 0 {SUPPLY_V}
vout vref 0 1.2
{bench.gain_instance()}
.control
let code = 0
while code < 32
  alterparam gain = $&code
  reset
  op
  let fraction = v(fb) / v(vref)
  print code fraction >> gain_taps.txt
  let code = code + 1
end
.endc
.end
"""


def buffer_deck(bench):
    buffer = BUFFER.format(gain=bench.gain_instance())
    return bench.head("buffer and divider, biased by the core") + f"""
.param ptat=16 gain=16 vin={BUFFER_INPUTS_V[0]}
vsupply vdd 0 dc {SUPPLY_V}
{CORE.format(s="")}{buffer}
.control
set wr_singlescale
set wr_vecnames
op
ac dec 5 100 1meg
let transfer = mag(v(vref))
wrdata buffer_ac.txt transfer
noise v(vref) vin dec 5 100 1meg 1
setplot noise1
wrdata buffer_noise.txt onoise_spectrum
dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
wrdata buffer_sweep_0.txt v(vref)
alterparam vin = {BUFFER_INPUTS_V[1]}
reset
dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
wrdata buffer_sweep_1.txt v(vref)
.endc
.end
"""


# MISMATCH
# One draw a run, so each seed has its own runs. The core's tap is swept over
# temperature to split its error into a PTAT and a constant part. The buffer
# and its divider take their bias from the fixture's copy of the core's ibias
# branch, so that the spread is the buffer's own.

def mismatch_core_deck(bench, header):
    return bench.head("core alone, one mismatch sample", header=header) + f"""
.param ptat=16
vsupply vdd 0 {SUPPLY_V}
{CORE.format(s="")}{IBIAS_LOAD.format(s="")}
.control
set wr_singlescale
set wr_vecnames
dc temp {SPREAD_SWEEP[0]} {SPREAD_SWEEP[1]} {SPREAD_SWEEP[2]}
wrdata mismatch_core.txt v(tap)
.endc
.end
"""


def mismatch_buffer_deck(bench, header, tap_v):
    buffer = BUFFER.format(gain=bench.gain_instance()).replace("ibias ready", "ibias vdd")
    return bench.head("buffer and divider, one mismatch sample", header=header) + f"""
.include {ROOT}/benches/fixture.spice
.param gain=16 vin={tap_v:.6f}
vsupply vdd 0 {SUPPLY_V}
xbias vdd ibias core_ibias_copy
{buffer}
.control
op
let vref_sample = v(vref)
print vref_sample > mismatch_buffer.txt
.endc
.end
"""


def shape_fit(temperature_c, deviation_v):
    """Least-squares split of a deviation into a part in proportion to absolute temperature and a constant."""
    absolute = (np.asarray(temperature_c, dtype=float) + model.KELVIN) / (model.REFERENCE_TEMPERATURE_C + model.KELVIN)
    matrix = np.column_stack([absolute, np.ones_like(absolute)])
    (ptat, constant), *_ = np.linalg.lstsq(matrix, np.asarray(deviation_v, dtype=float), rcond=None)
    return float(ptat), float(constant)


# AGREEMENT

def agreement_mv(model_v, macro_v):
    """Largest difference between model and transistors, in mV."""
    model_v = np.asarray(model_v, dtype=float)
    macro_v = np.asarray(macro_v, dtype=float)
    if model_v.shape != macro_v.shape or model_v.size == 0:
        raise MeasureError("model and transistor sweeps differ in length")
    if not (np.all(np.isfinite(model_v)) and np.all(np.isfinite(macro_v))):
        raise MeasureError("model or transistor sweep not finite")
    return float(np.max(np.abs(model_v - macro_v)) * 1e3)


MACRO_SETTINGS = """.param vsupply={supply} code=16
""" + OPTIONS

LINE_SWEEPS = """set wr_singlescale
set wr_vecnames
op
let reading = v(vref)
print reading > reading.txt
"""

SUPPLY_SWEEP = """alterparam vsupply = {supply}
reset
dc temp {start} {stop} {step}
wrdata {name}.txt v(vref)
"""


def macro(title, control):
    settings = MACRO_SETTINGS.format(supply=SUPPLY_V, temperature=READING_TEMPERATURE_C)
    return macro_deck(title, control, settings, supply="{vsupply}", code="{code}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doric_ref.model_bench")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples for the spread")
    parser.add_argument("--first-seed", type=int, default=FIRST_SEED, help="seed of the first mismatch sample")
    arguments = parser.parse_args(argv)
    if arguments.samples < 3 or arguments.first_seed < 1:
        raise BenchError("the spread needs three samples or more, seeded from 1 up")
    started = time.process_time()
    folder = run_folder()
    bench = ModelBench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER not set: run under signoff")

    # CORE
    bench.run("core", core_deck(bench), ("core_sweep.txt", "core_noise.txt"))
    core = sweep_columns(folder / "core_sweep.txt", ("vbe3", "bot", "top", "tap"))
    core_noise = list(read_wrdata(folder / "core_noise.txt").values())

    # TRIM LADDER
    bench.run("ladder", ladder_deck(bench), ("ladder_taps.txt", "ladder_sweep.txt"))
    ladder = read_printed(folder / "ladder_taps.txt", ("code", "tap_v"))
    if not np.array_equal(ladder["code"], np.arange(32)):
        raise BenchError("ladder_taps.txt: codes are not 0 to 31 in order")
    below_ohm = (ladder["tap_v"] - LADDER_BOTTOM_V) / LADDER_CURRENT_A
    string = sweep_columns(folder / "ladder_sweep.txt", ("string",))["string"]
    string_ohm = string / LADDER_CURRENT_A
    at_27 = float(np.interp(27, TEMPERATURES_C, string_ohm))
    delta = TEMPERATURES_C - 27
    tc2, tc1, constant = np.polyfit(delta, string_ohm / at_27, 2)
    fit_residue = float(np.max(np.abs(np.polyval([tc2, tc1, constant], delta) - string_ohm / at_27)))

    # PTAT CURRENT AND R2
    factor = 1 + tc1 * delta + tc2 * delta ** 2
    current = (core["top"] - core["bot"]) / (at_27 * factor)
    r2_ohm = (core["bot"] - core["vbe3"]) / current
    r2_tc_residue = float(np.max(np.abs(r2_ohm / np.interp(27, TEMPERATURES_C, r2_ohm) - factor)))

    # GAIN DIVIDER
    bench.run("gain", gain_deck(bench), ("gain_taps.txt",))
    gain = read_printed(folder / "gain_taps.txt", ("code", "fraction"))
    if not np.array_equal(gain["code"], np.arange(32)):
        raise BenchError("gain_taps.txt: codes are not 0 to 31 in order")
    gain_tap = gain["fraction"]

    # BUFFER
    bench.run("buffer", buffer_deck(bench),
              ("buffer_ac.txt", "buffer_noise.txt", "buffer_sweep_0.txt", "buffer_sweep_1.txt"))
    low = sweep_columns(folder / "buffer_sweep_0.txt", ("vref",))["vref"]
    high = sweep_columns(folder / "buffer_sweep_1.txt", ("vref",))["vref"]
    buffer_gain = (high - low) / (BUFFER_INPUTS_V[1] - BUFFER_INPUTS_V[0])
    buffer_offset = BUFFER_INPUTS_V[0] - low / buffer_gain
    frequency, transfer = list(read_wrdata(folder / "buffer_ac.txt").values())[:2]
    noise_frequency, buffer_noise = list(read_wrdata(folder / "buffer_noise.txt").values())[:2]
    if not (np.array_equal(frequency, noise_frequency) and np.array_equal(frequency, core_noise[0])):
        raise BenchError("the noise and ac sweeps have different frequencies")

    # LINE AND THE READING AT MID CODE
    control = LINE_SWEEPS + "".join(
        SUPPLY_SWEEP.format(supply=supply, start=SWEEP[0], stop=SWEEP[1], step=SWEEP[2], name=name)
        for supply, name in ((SUPPLY_V, "line_mid"), (model.LOW_SUPPLY_V, "line_low"), (model.HIGH_SUPPLY_V, "line_high")))
    bench.run("line", macro("line sensitivity at mid code", control),
              ("reading.txt", "line_mid.txt", "line_low.txt", "line_high.txt"))
    reading = read_reading(folder / "reading.txt")
    line_mid = sweep_columns(folder / "line_mid.txt", ("vref",))["vref"]
    line_low = (line_mid - sweep_columns(folder / "line_low.txt", ("vref",))["vref"]) / (SUPPLY_V - model.LOW_SUPPLY_V)
    line_high = (sweep_columns(folder / "line_high.txt", ("vref",))["vref"] - line_mid) / (model.HIGH_SUPPLY_V - SUPPLY_V)

    # MISMATCH
    header_text = Path(bench.header).read_text()
    tap_27 = float(np.interp(27, TEMPERATURES_C, core["tap"]))
    shapes, outputs = [], []
    seeds = range(arguments.first_seed, arguments.first_seed + arguments.samples)
    for seed in seeds:
        header = folder / f"header_seed_{seed}.sp"
        header.write_text(mismatch_header(header_text, seed))
        bench.run(f"mismatch_core_{seed}", mismatch_core_deck(bench, header), ("mismatch_core.txt",))
        tap = sweep_columns(folder / "mismatch_core.txt", ("tap",), SPREAD_TEMPERATURES_C)["tap"]
        shapes.append(shape_fit(SPREAD_TEMPERATURES_C, tap))
        bench.run(f"mismatch_buffer_{seed}", mismatch_buffer_deck(bench, header, tap_27), ("mismatch_buffer.txt",))
        outputs.append(read_printed(folder / "mismatch_buffer.txt", ("vref_sample",))["vref_sample"][0])
    shapes = np.array(shapes)
    correlation = float(np.corrcoef(shapes[:, 0], shapes[:, 1])[0, 1])
    buffer_gain_27 = float(np.interp(27, TEMPERATURES_C, buffer_gain))

    parameters = model.Parameters(
        generator=f"python3 -m doric_ref.model_bench --samples {len(seeds)} --first-seed {seeds[0]} under "
                  f"signoff sim --corner {corner}",
        corner=corner,
        temperature_c=tuple(TEMPERATURES_C),
        vbe3_v=tuple(core["vbe3"]),
        ptat_current_a=tuple(current),
        r2_ohm=tuple(r2_ohm),
        rppd_tc1=float(tc1),
        rppd_tc2=float(tc2),
        trim_tap_ohm=tuple(below_ohm),
        gain_tap=tuple(gain_tap),
        buffer_gain=tuple(buffer_gain),
        buffer_offset_v=tuple(buffer_offset),
        line_low=tuple(line_low),
        line_high=tuple(line_high),
        sigma_tap_ptat_v=float(np.std(shapes[:, 0], ddof=1)),
        sigma_tap_constant_v=float(np.std(shapes[:, 1], ddof=1)),
        tap_shape_correlation=correlation,
        sigma_offset_v=float(np.std(outputs, ddof=1)) / buffer_gain_27,
        noise_frequency_hz=tuple(frequency),
        noise_tap_v=tuple(np.abs(core_noise[1])),
        noise_buffer_v=tuple(np.abs(buffer_noise)),
        noise_gain=tuple(transfer),
    )
    model.save_parameters(parameters, folder / "parameters.json")
    parameters = model.load_parameters(folder / "parameters.json")

    # TRIMMED MACRO AGAINST THE MODEL
    result = trim.trim_code(reading)
    control = LINE_SWEEPS.replace("reading.txt", "reading_trimmed.txt") + \
        f"alterparam code = {result.code}\nreset\n" + \
        SUPPLY_SWEEP.format(supply=SUPPLY_V, start=SWEEP[0], stop=SWEEP[1], step=AGREEMENT_STEP, name="trimmed")
    bench.run("trimmed", macro(f"trimmed to code {result.code}", control), ("reading_trimmed.txt", "trimmed.txt"))
    trimmed = sweep_columns(folder / "trimmed.txt", ("vref",), AGREEMENT_TEMPERATURES_C)["vref"]
    predicted = model.vref(parameters, AGREEMENT_TEMPERATURES_C, SUPPLY_V, result.code, model.MID_CODE)
    agree_mv = agreement_mv(predicted, trimmed)
    untrimmed_mv = agreement_mv(model.vref(parameters, TEMPERATURES_C), line_mid)

    print(f"r2_tc_residue = {r2_tc_residue:.3g}")
    print(f"rppd_fit_residue = {fit_residue:.3g}")
    print(f"simulations = {bench.runs}")
    print(f"reading_v = {reading:.6f}")
    print(f"code = {result.code}")
    print(f"untrimmed_agree_mv = {untrimmed_mv:.4f}")
    print(f"spread_samples = {len(seeds)}")
    print(f"spread_first_seed = {seeds[0]}")
    print(f"model_sigma_pct = {model.sigma_pct(parameters):.4f}")
    print(f"model_vn_10k_nv = {float(model.noise_density(parameters, NOISE_AT_HZ)) * 1e9:.2f}")
    print(f"cpu_s = {time.process_time() - started + children_cpu_s():.1f}")
    print(f"agree_mv = {agree_mv:.4f}")
    return 0


def children_cpu_s():
    times = os.times()
    return times.children_user + times.children_system


def read_reading(path):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    words = path.read_text().split()
    if len(words) != 3 or words[:2] != ["reading", "="]:
        raise BenchError(f"{path.name}: unreadable reading")
    return float(words[2])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, model.ModelError, trim.TrimInputError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
