# Write margin tests
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "write_margin.py")
TOLERANCE_MV = 3
RESOLUTION_MV = 5


def run(tmp_path, case):
    if case:
        shutil.copy(os.path.join(CASES, case), tmp_path / "write_margin_trials.csv")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    print(result.stderr, figures)
    return result.returncode, figures


# Known thresholds, worst data value in both orders
@pytest.mark.parametrize("case, margin0, margin1, worst", [
    ("write_margin_data0_worse.csv", 1080 - 812, 1080 - 550, "margin0_mv"),
    ("write_margin_data1_worse.csv", 1080 - 700, 1080 - 1000, "margin1_mv"),
])
def test_worse_data_value_is_reported(tmp_path, case, margin0, margin1, worst):
    code, figures = run(tmp_path, case)
    assert code == 0
    assert figures["margin0_mv"] == pytest.approx(margin0, abs=TOLERANCE_MV)
    assert figures["margin1_mv"] == pytest.approx(margin1, abs=TOLERANCE_MV)
    assert figures["margin_mv"] == figures[worst]


# Data 1 stops once it writes at the level that wrote a 0
def test_data1_stopped_at_data0_level(tmp_path):
    code, figures = run(tmp_path, "write_margin_data1_stopped.csv")
    assert code == 0
    assert figures["margin0_mv"] == pytest.approx(1080 - 812, abs=RESOLUTION_MV)
    assert figures["margin1_mv"] == figures["margin0_mv"]
    assert figures["margin_mv"] == figures["margin0_mv"]


# Data 1 bisected after failing at the data 0 level, in separate runs and in paired runs
@pytest.mark.parametrize("case", ["write_margin_data1_bisected.csv", "write_margin_paired_data1_worse.csv"])
def test_data1_worse_is_bisected(tmp_path, case):
    code, figures = run(tmp_path, case)
    assert code == 0
    assert figures["margin0_mv"] == pytest.approx(1080 - 700, abs=RESOLUTION_MV)
    assert figures["margin1_mv"] == pytest.approx(1080 - 950, abs=RESOLUTION_MV)
    assert figures["margin_mv"] == figures["margin1_mv"]


# Both values halved together, as the bench does: the value that sets the margin is settled
# and the other is a bound
@pytest.mark.parametrize("case, margin0, margin1, worst", [
    ("write_margin_joint_data0_sets.csv", 1080 - 720.742, 1080 - 656.25, "margin0_mv"),
    ("write_margin_joint_data1_sets.csv", 1080 - 497.5, 1080 - 512.383, "margin1_mv"),
])
def test_joint_bisection_sets_the_margin(tmp_path, case, margin0, margin1, worst):
    code, figures = run(tmp_path, case)
    assert code == 0
    assert figures["margin0_mv"] == pytest.approx(margin0, abs=0.01)
    assert figures["margin1_mv"] == pytest.approx(margin1, abs=0.01)
    assert figures["margin_mv"] == figures[worst]


@pytest.mark.parametrize("case", ["write_margin_data1_bound_low.csv", "write_margin_paired_stopped_short.csv"])
def test_bisection_stopped_short_fails(tmp_path, case):
    code, figures = run(tmp_path, case)
    assert code != 0 and not figures


# Both values written in each run, as the bench does
def test_paired_data1_above_stops_early(tmp_path):
    code, figures = run(tmp_path, "write_margin_paired_data1_above.csv")
    assert code == 0
    assert figures["margin0_mv"] == pytest.approx(1080 - 815, abs=RESOLUTION_MV)
    assert figures["margin1_mv"] > figures["margin0_mv"] + 100
    assert figures["margin_mv"] == figures["margin0_mv"]


def test_unwritable_cell_is_negative(tmp_path):
    code, figures = run(tmp_path, "write_margin_unwritable.csv")
    assert code == 0
    assert figures["margin0_mv"] < -800
    assert figures["margin_mv"] == figures["margin0_mv"]


# Missing or garbled inputs fail
def test_missing_log_fails(tmp_path):
    code, figures = run(tmp_path, None)
    assert code != 0 and not figures


def test_garbled_log_fails(tmp_path):
    code, figures = run(tmp_path, "write_margin_garbled.csv")
    assert code != 0 and not figures


def test_nonmonotonic_log_fails(tmp_path):
    code, figures = run(tmp_path, "write_margin_nonmonotonic.csv")
    assert code != 0 and not figures


def test_log_with_one_data_value_fails(tmp_path):
    lines = open(os.path.join(CASES, "write_margin_data0_worse.csv")).read().splitlines()
    (tmp_path / "write_margin_trials.csv").write_text("\n".join(lines[:13]) + "\n")
    code, figures = run(tmp_path, None)
    assert code != 0 and not figures


def test_empty_log_fails(tmp_path):
    (tmp_path / "write_margin_trials.csv").write_text("")
    code, figures = run(tmp_path, None)
    assert code != 0 and not figures
