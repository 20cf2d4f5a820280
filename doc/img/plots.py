"""Writes the datasheet's plots into doc/img/ from the run folders that `make plots` leaves."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from doric_ref import measure, model  # noqa: E402

RUNS = ROOT / "build" / "signoff"
IMAGES = ROOT / "doc" / "img"
TYPICAL = "tt_temp_27.0_vdd_3.3"
TARGET_V = 1.200


# Run folders of `make plots` (signoff sim) by default, or those of a whole
# signoff run when its spec folder is given (build/signoff/doric_ref/spec).
SPEC = None


def bench_folder(bench):
    if SPEC is not None:
        return SPEC / bench
    return RUNS / f"doric_ref.sim.{bench}" / "spec" / bench


def folders(bench):
    found = sorted(path for path in bench_folder(bench).glob("*") if path.is_dir())
    if not found:
        raise SystemExit(f"no run folders of {bench}: run make plots")
    return found


def folder(bench, condition=TYPICAL):
    for name in (condition, condition.replace(".0_", "_")):
        path = bench_folder(bench) / name
        if path.is_dir():
            return path
    raise SystemExit(f"{bench_folder(bench) / condition}: no such run folder")


def columns(path, count):
    values = list(measure.read_wrdata(path).values())
    if len(values) < count:
        raise SystemExit(f"{path}: {count} vectors needed, {len(values)} found")
    return values[:count]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(IMAGES / name, dpi=110)
    plt.close(figure)
    print(f"wrote doc/img/{name}")


# TRIMMED OUTPUT AGAINST TEMPERATURE

def trimmed_sweeps(bench, sweep_file):
    curves = []
    for sample in folders(bench):
        if not sample.name.startswith("tt_sample_"):
            continue
        path = sample / sweep_file
        if path.is_file():
            temperature, output = columns(path, 2)
            curves.append((temperature, output))
    if not curves:
        raise SystemExit(f"no {sweep_file} in the run folders of {bench}")
    return curves


def trimmed_plot():
    panels = [("trim", "sweep_one_0.txt", "one temperature (27 C)"), ("trim", "sweep_two_0.txt", "two temperatures")]

    figure, axes = plt.subplots(1, len(panels), figsize=(5 * len(panels), 3.6), sharey=True, squeeze=False)
    for axis, (bench, sweep_file, title) in zip(axes[0], panels):
        curves = trimmed_sweeps(bench, sweep_file)
        for temperature, output in curves:
            axis.plot(temperature, 100 * (output - TARGET_V) / TARGET_V, linewidth=0.8)
        axis.set_title(f"Trim at {title}, {len(curves)} samples, tt, 3.3 V", fontsize=9)
        axis.set_xlabel("Temperature (C)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("vref error (%)")
    save(figure, "trimmed_vref.png")


# SUPPLY REJECTION

def psrr_plot():
    """vref's rejection at typical and at the condition where it is least at 100 kHz."""
    runs = {}
    for run in folders("psrr"):
        path = run / "psrr.txt"
        if path.is_file():
            frequency, output, supply = columns(path, 3)
            runs[run.name] = (frequency, output, supply, measure.rejection_db(frequency, output, supply, 1e5))
    typical = next((name for name in (TYPICAL, TYPICAL.replace(".0_", "_")) if name in runs), None)
    if typical is None:
        raise SystemExit(f"no psrr run at {TYPICAL}")
    worst = min(runs, key=lambda name: runs[name][3])
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for name in dict.fromkeys((typical, worst)):
        frequency, output, supply, _ = runs[name]
        label = name.replace("_temp_", ", ").replace("_vdd_", " C, ").replace(".0 C", " C") + " V"
        axis.semilogx(frequency, 20 * np.log10(np.abs(supply) / np.abs(output)), label=label)
    axis.axvline(1e5, color="grey", linestyle=":", linewidth=0.8)
    axis.axvline(3e6, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR of vref (dB)")
    axis.set_title("Supply rejection, extracted core, OTA and buffer", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, "psrr.png")


# NOISE

def noise_plot():
    frequency, spectrum = columns(folder("noise", "tt") / "noise.txt", 2)
    parameters = model.load_parameters(folder("model", "tt") / "parameters.json")
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    axis.loglog(frequency, np.abs(spectrum) * 1e9, label="macro .noise")
    axis.loglog(frequency, model.noise_density(parameters, frequency) * 1e9, linestyle="--", label="model")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/rtHz)")
    axis.set_title("Output noise, tt, 27 C, 3.3 V, .noise estimate", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, "noise.png")


# LOOP GAINS

def loop_gain(run, prefix):
    frequency, forward, returned = columns(run / f"{prefix}_v.txt", 3)
    _, probe = columns(run / f"{prefix}_i.txt", 2)
    return frequency, measure.loop_gain_double_injection(forward, returned, probe)


def loops_plot():
    loops = [(folder("buffer_loop"), "follower", "buffer, follower"),
             (folder("buffer_loop"), "macro", "buffer, in the macro"),
             (folder("core_loop"), "core", "core through the OTA")]
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.5, 5.2), sharex=True)
    for run, prefix, label in loops:
        frequency, gain = loop_gain(run, prefix)
        margin, _, _ = measure.loop_margins(frequency, gain)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{label} ({margin:.1f} deg)")
        phase.semilogx(frequency, measure.unwrapped_phase_deg(gain))
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.set_title("Loop gains, tt, 27 C, 3.3 V, extracted core, OTA and buffer", fontsize=9)
    magnitude.legend(fontsize=8)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    save(figure, "loop_gains.png")


# START-UP

def startup_plot(condition=TYPICAL):
    supply_v = condition.rsplit("_", 1)[1]
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.6))
    windows = {"startup_1us": 60e-6, "startup_1ms": None}
    for axis, bench, label in zip(axes, ("startup_1us", "startup_1ms"), ("1 us", "1 ms")):
        time, output, start, ramp, level = columns(folder(bench, condition) / "settle.txt", 5)
        if windows[bench] is not None:
            shown = time <= windows[bench]
            time, output = time[shown], output[shown]
        supply = np.clip((time - start[0]) / ramp[0], 0, 1) * level[0]
        axis.plot(time * 1e6, supply, color="grey", linewidth=0.8, label="vdd (source)")
        axis.plot(time * 1e6, output, label="vref")
        axis.set_title(f"Start-up, {label} ramp to {supply_v} V, tt, 27 C", fontsize=9)
        axis.set_xlabel("Time (us)")
        axis.set_ylabel("Voltage (V)")
        axis.legend(fontsize=8)
        axis.grid(alpha=0.3)
    save(figure, "startup.png")


def main(argv):
    global SPEC
    if argv:
        SPEC = Path(argv[0]).resolve()
    trimmed_plot()
    psrr_plot()
    noise_plot()
    loops_plot()
    # a whole run has the start-up benches at 2.7 and 3.6 V only
    startup_plot(TYPICAL if SPEC is None else "tt_temp_27_vdd_3.6")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
