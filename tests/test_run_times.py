"""Run-time table tests."""

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import run_times  # noqa: E402


def make_run(folder, log, seconds):
    """A run folder whose last file is written the given seconds after its log was created."""
    folder.mkdir(parents=True)
    (folder / log).write_text("ngspice\n")
    start = run_times.birth(folder / log)
    os.utime(folder / log, (start, start))
    result = folder / "post.log"
    result.write_text("figure = 1\n")
    os.utime(result, (start + seconds, start + seconds))
    return folder


def test_run_seconds_known(tmp_path):
    folder = make_run(tmp_path / "spec/converter/typical", "run.log", 125)
    assert run_times.run_seconds(folder) == pytest.approx(125, abs=0.01)


def test_command_log_counts(tmp_path):
    folder = make_run(tmp_path / "spec/model_sndr/slow_sample_1", "command.log", 62)
    assert run_times.run_seconds(folder) == pytest.approx(62, abs=0.01)


@pytest.mark.parametrize("order", [(60, 180), (180, 60)])
def test_table_sums_each_bench(tmp_path, order):
    make_run(tmp_path / "spec/wakeup/fast", "run.log", order[0])
    make_run(tmp_path / "spec/wakeup/slow", "run.log", order[1])
    make_run(tmp_path / "spec/sine/typical", "run.log", 30)
    found = run_times.runs(tmp_path)
    assert sorted(found) == sorted([("spec/wakeup", "fast", pytest.approx(order[0], abs=0.01)),
                                    ("spec/wakeup", "slow", pytest.approx(order[1], abs=0.01)),
                                    ("spec/sine", "typical", pytest.approx(30, abs=0.01))])
    lines = run_times.table(found)
    wakeup = next(line for line in lines if line.startswith("spec/wakeup"))
    assert wakeup.split()[1:3] == ["2", "4.0"]
    assert lines[-1].split()[1:] == ["3", "4.5"]


def test_written_before_created_fails(tmp_path):
    folder = make_run(tmp_path / "spec/converter/typical", "run.log", 10)
    start = run_times.birth(folder / "run.log")
    for path in folder.iterdir():
        os.utime(path, (start - 5, start - 5))
    with pytest.raises(run_times.TimesError):
        run_times.run_seconds(folder)


def test_two_logs_fail(tmp_path):
    folder = make_run(tmp_path / "spec/converter/typical", "run.log", 10)
    (folder / "command.log").write_text("again\n")
    with pytest.raises(run_times.TimesError):
        run_times.run_seconds(folder)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(run_times.TimesError):
        run_times.runs(tmp_path / "nothing")


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec/converter/typical").mkdir(parents=True)
    (tmp_path / "spec/converter/typical/run.sp").write_text("deck\n")
    with pytest.raises(run_times.TimesError):
        run_times.runs(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(run_times.TimesError):
        run_times.birth(tmp_path / "absent.log")


def test_main_exits_nonzero_on_missing_folder(tmp_path, capsys):
    assert run_times.main([str(tmp_path / "nothing")]) == 2
    assert "run_times failed" in capsys.readouterr().err


def test_fault_log_over_its_runs_is_skipped(tmp_path):
    make_run(tmp_path / "faults/short/run/spec/model_sndr/slow_sample_1", "command.log", 20)
    make_run(tmp_path / "faults/short/run/spec/model_sndr/slow_sample_2", "command.log", 40)
    (tmp_path / "faults/short/run.log").write_text("fault run\n")
    found = run_times.runs(tmp_path)
    assert [(bench, run) for bench, run, _ in found] == [("faults/short/run/spec/model_sndr", "slow_sample_1"),
                                                         ("faults/short/run/spec/model_sndr", "slow_sample_2")]
    assert run_times.table(found)[-1].split()[1:] == ["2", "1.0"]
