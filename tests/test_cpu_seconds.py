import subprocess
import sys

import pytest

import cpu_seconds

# pid (comm) state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt utime stime cutime cstime
NGSPICE = "4167 (ngspice) S 4100 4167 4100 0 -1 4194304 900 0 0 0 1234 56 7 8 20 0"
SHELL = "4169 (sh) S 4167 4167 4100 0 -1 4194304 90 0 0 0 1 2 0 0 20 0"
SPACED = "4170 (my tool) x) R 4169 4167 4100 0 -1 4194304 90 0 0 0 300 100 0 0 20 0"


def fake_proc(root, lines):
    for line in lines:
        pid, name = line.split(" ", 1)[0], line.split("(", 1)[1].rsplit(")", 1)[0]
        folder = root / pid
        folder.mkdir()
        (folder / "stat").write_text(line + "\n")
        (folder / "comm").write_text(name + "\n")


def test_user_and_system_ticks_are_summed():
    assert cpu_seconds.processor_seconds(NGSPICE, 100) == pytest.approx(12.90)
    assert cpu_seconds.processor_seconds(NGSPICE, 1000) == pytest.approx(1.290)


def test_a_name_with_spaces_and_brackets_is_skipped():
    assert cpu_seconds.processor_seconds(SPACED, 100) == pytest.approx(4.0)
    assert cpu_seconds.parent(SPACED) == 4169


def test_the_nearest_ngspice_above_is_found(tmp_path):
    fake_proc(tmp_path, [NGSPICE, SHELL, SPACED])
    assert cpu_seconds.simulator(4170, tmp_path) == NGSPICE + "\n"
    assert cpu_seconds.simulator(4169, tmp_path) == NGSPICE + "\n"


def test_no_ngspice_above_fails(tmp_path):
    fake_proc(tmp_path, [SHELL.replace("S 4167", "S 1")])
    with pytest.raises(LookupError):
        cpu_seconds.simulator(4169, tmp_path)


def test_a_garbled_line_fails():
    with pytest.raises(ValueError):
        cpu_seconds.processor_seconds("4167 ngspice S 4100", 100)
    with pytest.raises(ValueError):
        cpu_seconds.processor_seconds("4167 (ngspice) S 4100 4167", 100)


def test_own_seconds_count_an_ended_child():
    before = cpu_seconds.own_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = cpu_seconds.own_seconds() - before
    print(f"a child that burned 0.4 s of processor time adds {spent:.2f} s")
    assert 0.35 < spent < 0.8
