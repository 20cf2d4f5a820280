import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from doric_ref import post

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    return tmp_path


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            printed[name] = float(value)
    return printed


# NOISE

def test_noise_summary_names_only_resistors_that_make_noise():
    names = post.resistor_terms(CASES / "noise_summary.txt")
    assert names == {"n.xdut.xopen.xcore.xr1.nr1", "n.xdut.xopen.xtrim.xr7.nr1"}


def test_noise_without_resistors_fails(folder):
    (folder / "noise.txt").write_text(" frequency onoise_spectrum\n 1e3 2e-7\n 1e5 1e-7\n")
    (folder / "noise_summary.txt").write_text("onoise_total_r2 = 1e-6\n")
    assert post.main(["noise"]) == 1


def test_noise_figure_in_nanovolts(folder, capsys):
    (folder / "noise.txt").write_text(" frequency onoise_spectrum\n 1e3 4e-7\n 1e5 4e-8\n")
    shutil.copy(CASES / "noise_summary.txt", folder / "noise_summary.txt")
    assert post.main(["noise"]) == 0
    assert figures(capsys)["vn_10k_nv"] == pytest.approx(126.49, rel=1e-3)


# LADDER

def test_ladder_file(folder, capsys):
    lines = []
    for code in range(32):
        lines += [f"code = {code:.10e}", f"vref_code = {1.2 + 0.0023 * (code - 16):.10e}"]
    (folder / "ladder.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["ladder"]) == 0
    printed = figures(capsys)
    assert printed["step_max_pct"] == pytest.approx(0.0023 / 1.2 * 100, rel=1e-3)
    assert printed["span_pct"] == pytest.approx(31 * 0.0023 / 1.2 * 100, rel=1e-3)


def write_ladder(folder):
    lines = []
    for code in range(32):
        lines += [f"code = {code:.10e}", f"vref_code = {1.2 + 0.0023 * (code - 16):.10e}"]
    (folder / "ladder.txt").write_text("\n".join(lines) + "\n")


def test_ladder_after_a_transient_operating_point_fails(folder):
    write_ladder(folder)
    (folder / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n"
                                    "Note: Transient op finished successfully\n")
    assert post.main(["ladder"]) == 1


def test_ladder_without_its_log_fails(folder):
    write_ladder(folder)
    (folder / "run.log").unlink()
    assert post.main(["ladder"]) == 1


def test_ladder_file_with_a_garbled_value_fails(folder):
    (folder / "ladder.txt").write_text("code = 0\nvref_code = 1.2x\n")
    assert post.main(["ladder"]) == 1


def test_ladder_file_with_a_missing_code_fails(folder):
    lines = []
    for code in range(32):
        if code != 7:
            lines += [f"code = {code}", "vref_code = 1.2"]
    (folder / "ladder.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["ladder"]) == 1


def gain_ladder_lines(step_v, skip=None):
    lines = []
    for gain in range(32):
        if gain != skip:
            lines += [f"gain = {gain:.10e}", f"vref_gain = {1.2 + step_v * (gain - 16):.10e}"]
    return "\n".join(lines) + "\n"


def test_gain_ladder_file(folder, capsys):
    (folder / "gain_ladder.txt").write_text(gain_ladder_lines(0.0012))
    assert post.main(["gain_ladder"]) == 0
    printed = figures(capsys)
    assert printed["step_max_pct"] == pytest.approx(0.1, rel=1e-3)
    assert printed["span_pct"] == pytest.approx(3.1, rel=1e-3)
    assert printed["step_mv"] == pytest.approx(1.2, rel=1e-3)


def test_gain_ladder_with_the_step_sign_inverted_gives_a_negative_span(folder, capsys):
    (folder / "gain_ladder.txt").write_text(gain_ladder_lines(-0.0012))
    assert post.main(["gain_ladder"]) == 0
    assert figures(capsys)["span_pct"] == pytest.approx(-3.1, rel=1e-3)


def test_gain_ladder_does_not_read_the_trim_ladder(folder):
    lines = []
    for code in range(32):
        lines += [f"code = {code}", "vref_code = 1.2"]
    (folder / "gain_ladder.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["gain_ladder"]) == 1


def test_gain_ladder_with_a_missing_code_fails(folder):
    (folder / "gain_ladder.txt").write_text(gain_ladder_lines(0.0012, skip=9))
    assert post.main(["gain_ladder"]) == 1


def test_gain_ladder_without_its_file_fails(folder):
    assert post.main(["gain_ladder"]) == 1


# SETTLING

def write_settle_file(folder, output, time, start=10e-6, ramp=1e-3, vdd=2.7):
    rows = [" time v(vref) v(par_start) v(par_ramp) v(par_vdd)"]
    rows += [f" {t:.9e} {v:.9e} {start} {ramp} {vdd}" for t, v in zip(time, output)]
    (folder / "settle.txt").write_text("\n".join(rows) + "\n")


def write_flat_settle_file(folder, level_v):
    # flat soon after the ramp, so settled at once against its own mean
    time = np.linspace(0, 1.2e-3, 2401)
    write_settle_file(folder, np.where(time < 20e-6, 0.0, level_v), time)


def test_settle_file_uses_the_ramp_written_by_the_run(folder, capsys):
    time = np.linspace(0, 311e-6, 3111)
    start, ramp, vdd = 10e-6, 1e-6, 3.6
    output = np.where(time < 20e-6, 0.0, 1.2 * (1 - np.exp(-(time - 20e-6) / 4e-6)))
    write_settle_file(folder, output, time, start, ramp, vdd)
    assert post.main(["settle"]) == 0
    expected = (20e-6 + 4e-6 * math.log(100) - (start + ramp * 2.7 / vdd)) * 1e6
    assert figures(capsys)["settle_us"] == pytest.approx(expected, abs=0.15)


@pytest.mark.parametrize("stuck_v", [0.6, 3.5, 1.150, 1.250])
def test_settle_of_a_reference_that_never_starts_fails(folder, capsys, stuck_v):
    write_flat_settle_file(folder, stuck_v)
    assert post.main(["settle"]) == 1
    printed = figures(capsys)
    assert "settle_us" not in printed
    assert printed["vref_final_v"] == pytest.approx(stuck_v, rel=1e-3)


@pytest.mark.parametrize("final_v", [1.170, 1.230])
def test_settle_inside_the_untrimmed_window_passes(folder, capsys, final_v):
    write_flat_settle_file(folder, final_v)
    assert post.main(["settle"]) == 0
    printed = figures(capsys)
    assert printed["settle_us"] == 0.0
    assert printed["vref_final_v"] == pytest.approx(final_v, rel=1e-4)


@pytest.mark.parametrize("first_v, second_v", [(2.49, 1.40), (1.40, 2.49)])
def test_settle_prints_the_higher_of_two_excursions(folder, capsys, first_v, second_v):
    time = np.linspace(0, 1.2e-3, 2401)
    output = np.where(time < 20e-6, 0.0, 1.2)
    output[(time > 5e-6) & (time < 6e-6)] = first_v
    output[(time > 30e-6) & (time < 31e-6)] = second_v
    write_settle_file(folder, output, time)
    assert post.main(["settle"]) == 0
    assert figures(capsys)["vref_peak_v"] == pytest.approx(2.49, abs=1e-9)


def test_settle_peak_of_a_clean_start_is_its_final_value(folder, capsys):
    write_flat_settle_file(folder, 1.2)
    assert post.main(["settle"]) == 0
    printed = figures(capsys)
    assert printed["vref_peak_v"] == pytest.approx(1.2, abs=1e-9)
    assert printed["vref_overshoot_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first_mv, second_mv", [(15.0, 6.0), (6.0, 15.0)])
def test_settle_overshoot_is_the_higher_peak_above_final_in_millivolts(folder, capsys, first_mv, second_mv):
    time = np.linspace(0, 1.2e-3, 2401)
    output = np.where(time < 20e-6, 0.0, 1.2)
    output[(time > 25e-6) & (time < 26e-6)] = 1.2 + first_mv * 1e-3
    output[(time > 40e-6) & (time < 41e-6)] = 1.2 + second_mv * 1e-3
    write_settle_file(folder, output, time)
    assert post.main(["settle"]) == 0
    assert figures(capsys)["vref_overshoot_mv"] == pytest.approx(15.0, abs=1e-6)


def test_settle_undershoot_is_no_overshoot(folder, capsys):
    time = np.linspace(0, 1.2e-3, 2401)
    output = np.where(time < 20e-6, 0.0, 1.2)
    output[(time > 25e-6) & (time < 26e-6)] = 1.1
    write_settle_file(folder, output, time)
    assert post.main(["settle"]) == 0
    assert figures(capsys)["vref_overshoot_mv"] == pytest.approx(0.0, abs=1e-6)


def test_untrimmed_window_is_the_specification_row():
    assert post.untrimmed_window() == (1.164, 1.236)


def test_untrimmed_window_from_a_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "vref_untrimmed"\nmin = 1.164\n')
    with pytest.raises(post.MeasureError):
        post.untrimmed_window(path)
    with pytest.raises(post.MeasureError):
        post.untrimmed_window(tmp_path / "missing.toml")


def test_settle_without_file_fails(folder):
    assert post.main(["settle"]) == 1


# SUPPLY REJECTION AND LOOP

def test_psrr_file(folder, capsys):
    rows = [" frequency v(vref) v(vref) v(vdd) v(vdd) v(tap) v(tap) v(vref_alone) v(vref_alone)"]
    for frequency in np.logspace(3, 8, 51):
        rows.append(f" {frequency:.6e} 0.01 0 1 0 0.001 0 0 0.0001")
    (folder / "psrr.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["psrr"]) == 0
    printed = figures(capsys)
    assert printed["psrr_100k_db"] == pytest.approx(40, abs=1e-6)
    assert printed["tap_psrr_3meg_db"] == pytest.approx(60, abs=1e-6)
    assert printed["buffer_psrr_100k_db"] == pytest.approx(80, abs=1e-6)


def test_psrr_file_without_the_buffer_alone_fails(folder):
    rows = [" frequency v(vref) v(vref) v(vdd) v(vdd) v(tap) v(tap)"]
    for frequency in np.logspace(3, 8, 51):
        rows.append(f" {frequency:.6e} 0.01 0 1 0 0.001 0")
    (folder / "psrr.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["psrr"]) == 1


def test_loop_files(folder, capsys):
    frequency = np.logspace(2, 9, 141)
    loop = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 5e6))
    forward = 1 / (1 + loop)
    returned = forward - 1
    rows_v = [" frequency v(a) v(a) v(b) v(b)"]
    rows_i = [" frequency probe probe"]
    for f, a, b in zip(frequency, forward, returned):
        rows_v.append(f" {f:.9e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}")
        rows_i.append(f" {f:.9e} 0 0")
    (folder / "core_v.txt").write_text("\n".join(rows_v) + "\n")
    (folder / "core_i.txt").write_text("\n".join(rows_i) + "\n")
    assert post.main(["loop", "pm_deg=core"]) == 0
    printed = figures(capsys)
    # unity near 6.2 MHz, 90 deg from the first pole and 51 deg from the second
    assert printed["pm_deg"] == pytest.approx(38.8, abs=0.5)
    assert printed["core_unity_crossings"] == 1


def test_loop_with_a_bad_pair_fails(folder):
    assert post.main(["loop", "pm_deg"]) == 1


def test_loop_after_a_transient_operating_point_fails(folder, capsys):
    test_loop_files(folder, capsys)
    with (folder / "run.log").open("a") as log:
        log.write("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    assert post.main(["loop", "pm_deg=core"]) == 1
    assert "pm_deg" not in figures(capsys)


def test_loop_without_its_log_fails(folder, capsys):
    test_loop_files(folder, capsys)
    (folder / "run.log").unlink()
    assert post.main(["loop", "pm_deg=core"]) == 1


# POWER-DOWN

def write_power_down(folder, idd_low=20e-9, vref_low=0.0, wake_tau=4e-6, final=1.2,
                     toff=100e-6, ton=1.1e-3, tpulse=1.2e-3, twidth=1e-6):
    time = np.unique(np.concatenate((np.linspace(0, 1.3e-3, 2601), np.linspace(ton, ton + 60e-6, 601),
                                     np.linspace(tpulse, tpulse + 60e-6, 601))))
    # each edge takes effect just after its time, as a 5 ns edge does
    running = (time <= toff) | ((time > ton) & (time <= tpulse)) | (time > tpulse + twidth)
    idd = np.where(running, 158e-6, idd_low)
    output = np.where(running, final, vref_low)
    for rise in (ton, tpulse + twidth):
        after = (time > rise) & (time < rise + 95e-6)
        output[after] = final * (1 - np.exp(-(time[after] - rise) / wake_tau))
    ready = np.where(running, 3.3, 0.01)
    rows = [f"{t:.9e} {v:.9e} {i:.9e} {toff:.9e} {ton:.9e} {tpulse:.9e} {twidth:.9e} {r:.9e}"
            for t, v, i, r in zip(time, output, idd, ready)]
    header = "time v(vref) idd v(par_toff) v(par_ton) v(par_tpulse) v(par_twidth) v(xdut.xopen.ready)"
    (folder / "power_down.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_power_down_figures(folder, capsys):
    write_power_down(folder, idd_low=35e-9, vref_low=-2e-3, wake_tau=4e-6)
    assert post.main(["power_down"]) == 0
    printed = figures(capsys)
    assert printed["idd_on_ua"] == pytest.approx(158, rel=1e-3)
    assert printed["idd_off_20us_na"] == pytest.approx(35, rel=1e-3)
    assert printed["idd_off_long_na"] == pytest.approx(35, rel=1e-3)
    assert printed["vref_off_mv"] == pytest.approx(2, rel=1e-3)
    assert printed["ready_off_v"] == pytest.approx(0.01, rel=1e-3)
    # 1 % of an exponential takes ln 100 time constants
    for name in ("wake_us", "wake_pulse_us"):
        assert printed[name] == pytest.approx(4 * math.log(100), rel=0.03)
    assert printed["wake_peak_v"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("long_mv, pulse_mv", [(14.0, 3.0), (3.0, 14.0)])
def test_power_down_overshoot_of_each_wake_up(folder, capsys, long_mv, pulse_mv):
    write_power_down(folder)
    lines = (folder / "power_down.txt").read_text().splitlines()
    for bump_mv, start in ((long_mv, 1.11e-3), (pulse_mv, 1.211e-3)):
        for index in range(1, len(lines)):
            words = lines[index].split()
            if start < float(words[0]) < start + 1e-6:
                words[1] = f"{1.2 + bump_mv * 1e-3:.9e}"
                lines[index] = " ".join(words)
    (folder / "power_down.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["power_down"]) == 0
    printed = figures(capsys)
    assert printed["wake_overshoot_mv"] == pytest.approx(long_mv, abs=1e-6)
    assert printed["wake_pulse_overshoot_mv"] == pytest.approx(pulse_mv, abs=1e-6)


def test_power_down_of_a_reference_that_never_wakes_gives_the_window_as_a_lower_bound(folder, capsys):
    write_power_down(folder, final=0.6)
    assert post.main(["power_down"]) == 0
    printed = figures(capsys)
    # windows: ton to tpulse, and tpulse + twidth to the run's end
    assert printed["wake_us"] == pytest.approx(100, rel=1e-3)
    assert printed["wake_pulse_us"] == pytest.approx(99, rel=1e-3)


def test_power_down_of_a_reference_that_never_wakes_in_a_short_window_fails(folder):
    write_power_down(folder, final=0.6, tpulse=1.15e-3)
    assert post.main(["power_down"]) == 1


def test_power_down_with_edges_out_of_order_fails(folder):
    write_power_down(folder, ton=50e-6, tpulse=1.2e-3)
    assert post.main(["power_down"]) == 1


def test_power_down_without_file_fails(folder):
    assert post.main(["power_down"]) == 1


def test_power_down_with_a_missing_column_fails(folder):
    write_power_down(folder)
    path = folder / "power_down.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert post.main(["power_down"]) == 1
