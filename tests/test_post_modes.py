from pathlib import Path

import numpy as np
import pytest

from doric_ref import measure, post
from doric_ref.measure import MeasureError
from test_post import figures

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# READY THRESHOLD
# Supply 1.8 V to 2.9 V and back at 1 V/ms; ready is high between the
# thresholds given, as an ideal comparator would make it.

def threshold_run(rise_v, fall_v, chatter=False):
    time = np.linspace(0, 2.2e-3, 4401)
    supply = np.where(time <= 1.1e-3, 1.8 + time * 1e3, 2.9 - (time - 1.1e-3) * 1e3)
    high = np.where(time <= 1.1e-3, supply >= rise_v, supply >= fall_v)
    if chatter:
        high &= ~((time > 1.5e-3) & (time < 1.52e-3))
    ready = np.where(high, supply, 0.0)
    return {"time": time, "v(vdd)": supply, "v(xdut.xopen.ready)": ready,
            "v(par_up)": np.zeros_like(time), "v(par_top)": np.full_like(time, 1.1e-3)}


def test_thresholds_and_hysteresis(folder, capsys):
    write_columns(folder / "threshold.txt", threshold_run(2.30, 2.18))
    assert post.main(["ready_threshold"]) == 0
    printed = figures(capsys)
    assert printed["ready_rise_v"] == pytest.approx(2.30, abs=1e-3)
    assert printed["ready_fall_v"] == pytest.approx(2.18, abs=1e-3)
    assert printed["hysteresis_mv"] == pytest.approx(120, abs=2)


def test_hysteresis_keeps_its_sign(folder, capsys):
    write_columns(folder / "threshold.txt", threshold_run(2.18, 2.30))
    assert post.main(["ready_threshold"]) == 0
    printed = figures(capsys)
    assert printed["ready_rise_v"] == pytest.approx(2.18, abs=1e-3)
    assert printed["hysteresis_mv"] == pytest.approx(-120, abs=2)


def test_chattering_ready_fails(folder):
    write_columns(folder / "threshold.txt", threshold_run(2.30, 2.18, chatter=True))
    assert post.main(["ready_threshold"]) == 1


def test_ready_that_never_rises_fails(folder):
    write_columns(folder / "threshold.txt", threshold_run(3.0, 2.18))
    assert post.main(["ready_threshold"]) == 1


def test_threshold_without_its_file_fails(folder):
    assert post.main(["ready_threshold"]) == 1


def test_threshold_garbled_file_fails(folder):
    (folder / "threshold.txt").write_text(" time v(vdd) v(xdut.xopen.ready)\n 0 1.8 nan\n 1e-3 2.8 2.8\n")
    assert post.main(["ready_threshold"]) == 1


# SUPPLY STEP
# vdd at 2.7 V steps to 3.6 V at 80 us and back at 140 us. vref settles
# exponentially (time constant 2 us) from a dip 0.1 us after the first step
# and from a peak 0.1 us after the second; ready and enable follow vdd less
# an offset.

def step_run(dip_v=-0.05, peak_v=0.03, ready_offset=None, running=True, enable_offset=50e-6):
    time = np.linspace(0, 200e-6, 8001)
    supply = np.where(time <= 80e-6, 2.7, np.where(time <= 140e-6, 3.6, 2.7))
    output = np.full_like(time, 1.2 if running else 0.0)
    after_up = (time > 80.1e-6) & (time < 140e-6)
    after_down = time > 140.1e-6
    output[after_up] += dip_v * np.exp(-(time[after_up] - 80.1e-6) / 2e-6)
    output[after_down] += peak_v * np.exp(-(time[after_down] - 140.1e-6) / 2e-6)
    ready = supply - (0.01 if ready_offset is None else ready_offset)
    return {"time": time, "v(vref)": output, "v(vdd)": supply, "v(xdut.xopen.ready)": ready,
            "v(enable)": supply - enable_offset, "v(par_up)": np.full_like(time, 80e-6),
            "v(par_down)": np.full_like(time, 140e-6)}


def test_supply_step_figures(folder, capsys):
    write_columns(folder / "supply_step.txt", step_run(ready_offset=0.2))
    assert post.main(["supply_step"]) == 0
    printed = figures(capsys)
    assert printed["ready_drop_v"] == pytest.approx(0.2, abs=1e-6)
    assert printed["vref_min_v"] == pytest.approx(1.15, abs=1e-3)
    assert printed["vref_max_v"] == pytest.approx(1.23, abs=1e-3)
    assert printed["excursion_mv"] == pytest.approx(50, abs=1)
    # 1 % of 1.2 V is reached 2 us times ln(50 / 12) and ln(30 / 12) after each start
    assert printed["recover_up_us"] == pytest.approx(0.1 + 2 * np.log(50 / 12), abs=0.05)
    assert printed["recover_down_us"] == pytest.approx(0.1 + 2 * np.log(30 / 12), abs=0.05)
    assert printed["enable_pulldown_na"] == pytest.approx(50, rel=1e-3)


def test_supply_step_worst_of_either_step(folder, capsys):
    write_columns(folder / "supply_step.txt", step_run(dip_v=0.03, peak_v=-0.05))
    assert post.main(["supply_step"]) == 0
    printed = figures(capsys)
    assert printed["vref_min_v"] == pytest.approx(1.15, abs=1e-3)
    assert printed["vref_max_v"] == pytest.approx(1.23, abs=1e-3)
    assert printed["recover_up_us"] == pytest.approx(0.1 + 2 * np.log(30 / 12), abs=0.05)
    assert printed["recover_down_us"] == pytest.approx(0.1 + 2 * np.log(50 / 12), abs=0.05)


def test_supply_step_on_a_macro_that_does_not_run_fails(folder):
    write_columns(folder / "supply_step.txt", step_run(running=False))
    assert post.main(["supply_step"]) == 1


def test_supply_step_without_enable_fails(folder):
    columns = step_run()
    del columns["v(enable)"]
    write_columns(folder / "supply_step.txt", columns)
    assert post.main(["supply_step"]) == 1


# ENABLE OPEN

def open_run(idd_fast=5e-9, idd_slow=300e-9, vref_slow=0.004):
    time = np.linspace(0, 1.2e-3, 2401)
    output = np.where((time > 0.5e-3) & (time < 0.6e-3), vref_slow, 0.0)
    return {"time": time, "v(vref_fast)": np.full_like(time, 1e-6), "idd_fast": np.full_like(time, idd_fast),
            "v(open_fast)": np.full_like(time, 2e-6), "v(vref_slow)": output,
            "idd_slow": np.where(time > 1.1e-3, idd_slow, 1e-6), "v(open_slow)": np.full_like(time, 3e-6)}


def test_enable_open_figures(folder, capsys):
    write_columns(folder / "enable_open.txt", open_run())
    assert post.main(["enable_open"]) == 0
    printed = figures(capsys)
    assert printed["idd_fast_na"] == pytest.approx(5, rel=1e-3)
    assert printed["idd_slow_na"] == pytest.approx(300, rel=1e-3)
    assert printed["vref_fast_mv"] == pytest.approx(0.001, rel=1e-3)
    assert printed["vref_slow_mv"] == pytest.approx(4, rel=1e-3)


def test_enable_open_negative_output_counts(folder, capsys):
    write_columns(folder / "enable_open.txt", open_run(vref_slow=-0.02))
    assert post.main(["enable_open"]) == 0
    assert figures(capsys)["vref_slow_mv"] == pytest.approx(20, rel=1e-3)


def test_enable_open_missing_ramp_fails(folder):
    columns = open_run()
    del columns["idd_slow"]
    write_columns(folder / "enable_open.txt", columns)
    assert post.main(["enable_open"]) == 1


# OPERATING POINTS

def test_op_codes_refuses_a_transient_operating_point(folder):
    (folder / "run.log").write_text((CASES / "op_codes_fallback.log").read_text())
    assert post.main(["op_codes"]) == 1


def test_op_codes_plain_log_passes(folder):
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                    "vref_op_code4_v = 1.2012\n")
    assert post.main(["op_codes"]) == 0


def test_op_codes_without_log_fails(folder):
    assert post.main(["op_codes"]) == 1


# HELPERS

def test_crossings_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    supply = np.full(4, 2.0)
    output = np.array([0.0, 2.0, 2.0, 0.0])
    found = measure.crossings_of_half_supply(time, supply, output)
    assert [(round(when, 3), direction) for when, _, direction in found] == [(0.5, 1), (2.5, -1)]


def test_largest_gap_picks_the_larger_of_two():
    time = np.linspace(0, 10, 101)
    upper = np.full_like(time, 3.0)
    lower = upper - np.where(time < 5, 0.1, 0.25)
    assert measure.largest_gap(time, upper, lower, 0, 10) == pytest.approx(0.25)
    assert measure.largest_gap(time, upper, lower[::-1], 0, 10) == pytest.approx(0.25)


def test_gap_outside_the_run_fails():
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError):
        measure.largest_gap(time, time, time, 5, 20)
