import numpy as np
import pytest

from doric_ref import trim_bench
from doric_ref.measure import MeasureError
from doric_ref.ngspice import BenchError


def write_sweep(path, outputs):
    rows = "\n".join(f" {125 - 5 * index:.1f} {value:.6f}" for index, value in enumerate(outputs))
    path.write_text(f" temp-sweep v(vref)\n{rows}\n")


def test_started_part_passes(tmp_path):
    (tmp_path / "reading.txt").write_text("reading = 1.2034\n")
    write_sweep(tmp_path / "sweep_0.txt", [1.199, 1.201, 1.198])
    write_sweep(tmp_path / "sweep_1.txt", [1.200, 1.202, 1.199])
    trim_bench.check_started(tmp_path)


def test_zero_current_reading_is_refused(tmp_path):
    # the operating point that CI met at tt sample 15
    (tmp_path / "reading.txt").write_text("reading = 5.5390566181e-07\n")
    with pytest.raises(BenchError, match="zero-current"):
        trim_bench.check_started(tmp_path)


@pytest.mark.parametrize("outputs", [[1.2, 0.0001, 1.2], [0.0001, 1.2, 1.2]])
def test_held_point_inside_a_sweep_is_refused(tmp_path, outputs):
    (tmp_path / "reading.txt").write_text("reading = 1.2034\n")
    write_sweep(tmp_path / "sweep_0.txt", [1.2, 1.2, 1.2])
    write_sweep(tmp_path / "sweep_1.txt", outputs)
    with pytest.raises(BenchError, match="zero-current"):
        trim_bench.check_started(tmp_path)


def test_missing_or_garbled_outputs_fail(tmp_path):
    with pytest.raises(BenchError):
        trim_bench.check_started(tmp_path)
    (tmp_path / "reading.txt").write_text("reading = 1.2034\n")
    (tmp_path / "sweep_0.txt").write_text(" temp-sweep v(vref)\n 125 1.2x\n")
    with pytest.raises(MeasureError):
        trim_bench.check_started(tmp_path)


def write_procedure_sweeps(folder, procedure, offsets, slope=1e-6):
    for index, (supply, (start, stop, step)) in enumerate(trim_bench.SWEEPS):
        temperatures = np.arange(start, stop + step / 2, step)
        rows = "\n".join(f" {t:.1f} {1.2 + slope * t + offsets[supply]:.9f}" for t in temperatures)
        (folder / f"sweep_{procedure}_{index}.txt").write_text(f" temp-sweep v(vref)\n{rows}\n")


def test_sweeps_cover_both_ends_of_the_range_at_every_supply():
    supplies = [supply for supply, _ in trim_bench.SWEEPS]
    assert sorted(supplies) == [2.7, 3.3, 3.6]
    for supply, (start, stop, step) in trim_bench.SWEEPS:
        temperatures = np.arange(start, stop + step / 2, step)
        assert (temperatures[0], temperatures[-1]) == (125, -40)
        assert len(temperatures) == 12


def test_tempco_and_line_of_known_sweeps(tmp_path):
    write_procedure_sweeps(tmp_path, "one", {2.7: -0.9e-3, 3.3: 0.0, 3.6: 0.0})
    tempco_ppm, line_mv_per_v = trim_bench.tempco_and_line(tmp_path, "one")
    # 165 uV over 165 C at 1.2 V, and 0.9 mV over 0.9 V of supply
    assert tempco_ppm == pytest.approx(1e-6 / 1.2 * 1e6, rel=1e-4)
    assert line_mv_per_v == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("one_mv, two_mv", [(6.0, 1.2), (1.2, 6.0)])
def test_each_procedure_reads_its_own_sweeps(tmp_path, capsys, one_mv, two_mv):
    write_procedure_sweeps(tmp_path, "one", {2.7: one_mv * 1e-3, 3.3: 0.0, 3.6: 0.0}, slope=0.0)
    write_procedure_sweeps(tmp_path, "two", {2.7: 0.0, 3.3: 0.0, 3.6: two_mv * 1e-3}, slope=0.0)
    assert trim_bench.worst_sweep_error_pct(tmp_path, "one") == pytest.approx(one_mv / 1200 * 100, rel=1e-6)
    assert trim_bench.worst_sweep_error_pct(tmp_path, "two") == pytest.approx(two_mv / 1200 * 100, rel=1e-6)


def test_sweep_with_missing_points_fails(tmp_path):
    write_procedure_sweeps(tmp_path, "one", {2.7: 0.0, 3.3: 0.0, 3.6: 0.0})
    path = tmp_path / "sweep_one_1.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(BenchError, match="points"):
        trim_bench.worst_sweep_error_pct(tmp_path, "one")


def test_missing_sweep_fails(tmp_path):
    write_procedure_sweeps(tmp_path, "one", {2.7: 0.0, 3.3: 0.0, 3.6: 0.0})
    with pytest.raises(MeasureError):
        trim_bench.worst_sweep_error_pct(tmp_path, "two")
