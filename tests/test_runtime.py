import os

import pytest

from doc import runtime


def make_run(spec, bench, run, start, end, finished="post.log", started="run.log.cmd"):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    for name, when in ((started, start), (finished, end)):
        path = folder / name
        path.write_text("")
        os.utime(path, (when, when))
    return folder


def test_sums_each_bench_over_its_runs_in_either_order(tmp_path):
    make_run(tmp_path, "op", "tt", 1000, 1030)
    make_run(tmp_path, "op", "tt_sample_1", 1000, 1090)
    make_run(tmp_path, "quiet", "tt", 1000, 1240, finished="run.log")
    assert runtime.bench_seconds(tmp_path) == {"op": (2, 120.0), "quiet": (1, 240.0)}
    lines = runtime.table(runtime.bench_seconds(tmp_path)).splitlines()
    assert lines[2:] == ["| quiet | 1 | 4.0 |", "| op | 2 | 2.0 |", "| all | 3 | 6.0 |"]


def test_puts_the_longer_bench_first_whatever_its_name(tmp_path):
    make_run(tmp_path, "a", "tt", 0, 60)
    make_run(tmp_path, "b", "tt", 0, 600)
    assert runtime.table(runtime.bench_seconds(tmp_path)).splitlines()[2] == "| b | 1 | 10.0 |"


def test_takes_the_post_script_as_the_end_of_a_run(tmp_path):
    folder = make_run(tmp_path, "p1db", "tt", 100, 160, finished="run.log")
    (folder / "post.log").write_text("")
    os.utime(folder / "post.log", (190, 190))
    assert runtime.bench_seconds(tmp_path) == {"p1db": (1, 90.0)}


def test_refuses_a_run_that_never_ended_or_never_started(tmp_path):
    folder = make_run(tmp_path, "op", "tt", 0, 10)
    (folder / "post.log").unlink()
    with pytest.raises(runtime.UnreadRun, match="never ended"):
        runtime.bench_seconds(tmp_path)
    (folder / "run.log.cmd").unlink()
    with pytest.raises(runtime.UnreadRun, match="start is unknown"):
        runtime.bench_seconds(tmp_path)


def test_refuses_a_missing_or_empty_folder(tmp_path, capsys):
    assert runtime.main([str(tmp_path / "none")]) == 1
    assert "no such folder" in capsys.readouterr().err
    assert runtime.main([str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().err


def test_times_a_command_bench_by_its_command_log(tmp_path):
    make_run(tmp_path, "model", "tt", 50, 80, finished="command.log", started="command.log.cmd")
    assert runtime.bench_seconds(tmp_path) == {"model": (1, 30.0)}
