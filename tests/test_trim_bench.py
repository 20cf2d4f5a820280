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


def test_tempco_and_line_of_known_sweeps(tmp_path):
    temperatures = [125 - 5 * index for index in range(34)]
    for index, offset in enumerate((-0.9e-3, 0.0, 0.0)):
        rows = "\n".join(f" {t:.1f} {1.2 + 1e-6 * t + offset:.9f}" for t in temperatures)
        (tmp_path / f"sweep_{index}.txt").write_text(f" temp-sweep v(vref)\n{rows}\n")
    tempco_ppm, line_mv_per_v = trim_bench.tempco_and_line(tmp_path)
    # 165 uV over 165 C at 1.2 V, and 0.9 mV over 0.9 V of supply
    assert tempco_ppm == pytest.approx(1e-6 / 1.2 * 1e6, rel=1e-4)
    assert line_mv_per_v == pytest.approx(1.0, rel=1e-4)
