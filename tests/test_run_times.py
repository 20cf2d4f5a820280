import os

import pytest

from doric_ref import run_times


def make_run(root, bench, condition, seconds, marker="run.log.cmd", start=1_000_000.0):
    folder = root / "doric_ref" / "spec" / bench / condition
    folder.mkdir(parents=True)
    for name, offset in ((marker, 0.0), ("run.sp", -0.5), ("run.log", seconds)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (start + offset, start + offset))
    return folder


def test_run_time_is_the_newest_file_less_the_marker(tmp_path):
    folder = make_run(tmp_path, "dc", "tt", 7.5)
    assert run_times.run_time_s(folder) == pytest.approx(7.5, abs=1e-3)


@pytest.mark.parametrize("first_s, second_s", [(90.0, 12.0), (12.0, 90.0)])
def test_groups_sum_by_bench_and_name_the_longest(tmp_path, first_s, second_s):
    make_run(tmp_path, "psrr", "tt_a", first_s)
    make_run(tmp_path, "psrr", "tt_b", second_s)
    make_run(tmp_path, "trim", "tt_sample_1", 40.0, marker="command.log.cmd")
    groups = run_times.group_times(tmp_path)
    psrr = groups["doric_ref/spec/psrr"]
    assert (psrr.runs, psrr.total_s) == (2, pytest.approx(102.0, abs=1e-3))
    assert psrr.longest == ("tt_a" if first_s > second_s else "tt_b")
    assert psrr.longest_s == pytest.approx(90.0, abs=1e-3)
    assert groups["doric_ref/spec/trim"].total_s == pytest.approx(40.0, abs=1e-3)


def test_folder_without_runs_fails(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    assert run_times.main([str(tmp_path / "empty")]) == 1
    assert run_times.main([str(tmp_path / "missing")]) == 1


def test_table_of_a_run(tmp_path, capsys):
    make_run(tmp_path, "dc", "tt", 7.0)
    assert run_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| doric_ref/spec/dc | 1 | 7 | 7 | tt |" in out
    assert "| all | 1 | 7 | | |" in out
