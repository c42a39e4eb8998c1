import sys

import pytest

import core_minutes


def make_run(folder, text, log="run.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_runs_are_summed_by_bench(tmp_path):
    make_run(tmp_path / "checkerboard" / "tt", "Reference value\ncpu_seconds = 600.00\n")
    make_run(tmp_path / "checkerboard" / "ss", "cpu_seconds = 10.00\ncpu_seconds = 300.00\n")
    make_run(tmp_path / "rsnm" / "tt_sample_1", "rsnm_mv = 120\n\ncpu_seconds = 6.50\n")
    make_run(tmp_path / "access" / "tt_sample_1", "picked_code = 1\ncpu_seconds = 120.00\n", "command.log")
    totals = core_minutes.bench_seconds(tmp_path)
    assert totals["checkerboard"] == (900, 2)
    assert totals["rsnm"] == (6.5, 1)
    assert totals["access"] == (120, 1)


def test_a_run_without_its_seconds_fails(tmp_path):
    make_run(tmp_path / "checkerboard" / "tt", "cpu_seconds = 600.00\n")
    make_run(tmp_path / "checkerboard" / "ss", "cpu_seconds: no ngspice above this process\n")
    with pytest.raises(ValueError):
        core_minutes.bench_seconds(tmp_path)
    sys.argv = ["core_minutes.py", str(tmp_path)]
    assert core_minutes.main() == 1


def test_missing_run_folder_fails(tmp_path):
    sys.argv = ["core_minutes.py", str(tmp_path / "absent")]
    assert core_minutes.main() == 1
