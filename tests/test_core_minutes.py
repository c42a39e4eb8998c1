import os

import core_minutes


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    command.write_text("ngspice\n")
    log = folder / "run.log"
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_runs_are_summed_by_bench(tmp_path):
    make_run(tmp_path / "checkerboard" / "tt", 1000, 1600)
    make_run(tmp_path / "checkerboard" / "ss", 1000, 1300)
    make_run(tmp_path / "rsnm" / "tt_sample_1", 2000, 2006)
    totals = core_minutes.bench_seconds(tmp_path)
    assert totals["checkerboard"] == (900, 2)
    assert totals["rsnm"] == (6, 1)


def test_missing_run_folder_fails(tmp_path):
    import sys
    sys.argv = ["core_minutes.py", str(tmp_path / "absent")]
    assert core_minutes.main() == 1
