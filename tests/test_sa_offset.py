import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sa_offset.py"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import sa_offset  # noqa: E402


def run_script(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=environment)


def offset_from(output):
    lines = [line for line in output.splitlines() if line.startswith("offset_mv = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def test_known_negative_flip_point():
    # Q is 0 at -25.75 mV and 1 at -25.5 mV
    done = run_script(str(CASES / "sa_offset_flip_minus.txt"))
    assert done.returncode == 0, done.stderr
    assert offset_from(done.stdout) == pytest.approx(-25.625, abs=1e-6)


def test_reads_the_log_from_the_run_folder(tmp_path):
    (tmp_path / sa_offset.LOG_NAME).write_text((CASES / "sa_offset_flip_minus.txt").read_text())
    done = run_script(folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert offset_from(done.stdout) == pytest.approx(-25.625, abs=1e-6)


def test_flip_point_found_by_stepping_out():
    # Q is 1 from 0 down to -32 mV, so the search stepped out to -64 mV before halving
    done = run_script(str(CASES / "sa_offset_stepped_out.txt"))
    assert done.returncode == 0, done.stderr
    assert offset_from(done.stdout) == pytest.approx(-42.625, abs=1e-6)


def test_positive_flip_point_keeps_its_sign():
    trials = [(-128, 0), (128, 1), (0, 0), (64, 1), (32, 0), (48, 1), (40, 1), (36, 1), (34, 0), (35, 0)]
    assert sa_offset.flip_point(trials) == pytest.approx(35.5)


def test_trial_order_does_not_matter():
    trials = [(-3.0, 0), (7.0, 1), (2.0, 1), (1.0, 0), (1.5, 1)]
    assert sa_offset.flip_point(trials) == pytest.approx(1.25)
    assert sa_offset.flip_point(list(reversed(trials))) == pytest.approx(1.25)


def test_swapped_decisions_are_rejected():
    # Q high at the negative end means the log or the bench has its sign swapped
    with pytest.raises(ValueError):
        sa_offset.flip_point([(-128, 1), (128, 0), (0, 1), (64, 0)])


def test_unbracketed_flip_point_is_rejected():
    with pytest.raises(ValueError):
        sa_offset.flip_point([(-128, 1), (128, 1), (0, 1)])


def test_missing_log_fails(tmp_path):
    done = run_script(folder=tmp_path)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


def test_garbled_log_fails():
    done = run_script(str(CASES / "sa_offset_garbled.txt"))
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


def test_no_log_named_fails():
    done = run_script()
    assert done.returncode != 0
