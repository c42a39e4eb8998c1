# Read static noise margin tests
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "snm.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import snm  # noqa: E402

TOLERANCE = 0.003


def steep(vdd, trip, low=0.0, points=1001):
    """Return (x, y) of an ideal inverter that drops from vdd to low at trip."""
    x = np.linspace(0, vdd, points)
    return x, np.where(x < trip, vdd, low)


def butterfly(vdd, trip_a, trip_b, low_a=0.0):
    q, q2_of_q = steep(vdd, trip_a, low_a)
    q2, q_of_q2 = steep(vdd, trip_b)
    return snm.lobes(q, q2_of_q, q2, q_of_q2)


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


# Known answers: a lobe of two steep inverters is a rectangle
def test_rectangular_lobes_q2_smaller():
    lobe_q, lobe_q2 = butterfly(1.0, trip_a=0.4, trip_b=0.3)
    print(f"lobes {lobe_q:.4f} V and {lobe_q2:.4f} V")
    assert lobe_q == pytest.approx(0.4, abs=TOLERANCE)
    assert lobe_q2 == pytest.approx(0.3, abs=TOLERANCE)


def test_rectangular_lobes_q_smaller():
    lobe_q, lobe_q2 = butterfly(1.0, trip_a=0.3, trip_b=0.4)
    print(f"lobes {lobe_q:.4f} V and {lobe_q2:.4f} V")
    assert lobe_q == pytest.approx(0.3, abs=TOLERANCE)
    assert lobe_q2 == pytest.approx(0.4, abs=TOLERANCE)


def test_symmetric_smooth_lobes_are_equal():
    x = np.linspace(0, 1.2, 1201)
    curve = 1.2 / (1 + np.exp((x - 0.6) / 0.04))
    lobe_q, lobe_q2 = snm.lobes(x, curve, x, curve)
    print(f"lobes {lobe_q:.4f} V and {lobe_q2:.4f} V")
    assert lobe_q == pytest.approx(lobe_q2, abs=1e-3)
    assert 0.3 < lobe_q < 0.6


# Vanished lobes score below 0
def test_vanished_q2_lobe_is_negative():
    lobe_q, lobe_q2 = butterfly(1.0, trip_a=0.4, trip_b=0.3, low_a=0.4)
    print(f"lobes {lobe_q:.4f} V and {lobe_q2:.4f} V")
    assert lobe_q == pytest.approx(0.4, abs=TOLERANCE)
    assert lobe_q2 == pytest.approx(-0.1, abs=TOLERANCE)


def test_clipped_case_picks_q2_lobe():
    code, figures, _ = run(os.path.join(CASES, "snm_clipped"))
    print(figures)
    assert code == 0
    assert figures["rsnm_lobe_q_mv"] == pytest.approx(400, abs=1000 * TOLERANCE)
    assert figures["rsnm_lobe_q2_mv"] == pytest.approx(350, abs=1000 * TOLERANCE)
    assert figures["rsnm_mv"] == pytest.approx(350, abs=1000 * TOLERANCE)


def test_monostable_case_is_negative():
    code, figures, _ = run(os.path.join(CASES, "snm_monostable"))
    print(figures)
    assert code == 0
    assert figures["rsnm_lobe_q_mv"] == pytest.approx(-50, abs=1000 * TOLERANCE)
    assert figures["rsnm_lobe_q2_mv"] == pytest.approx(350, abs=1000 * TOLERANCE)
    assert figures["rsnm_mv"] == pytest.approx(-50, abs=1000 * TOLERANCE)


# Missing or garbled inputs fail
@pytest.fixture
def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "snm_clipped"), folder)
    return folder


def test_missing_curve_fails(copy_case):
    os.remove(copy_case / "rsnm_q2_to_q.txt")
    code, figures, error = run(str(copy_case))
    print(error)
    assert code != 0 and not figures


def test_garbled_curve_fails(copy_case):
    path = copy_case / "rsnm_q_to_q2.txt"
    lines = path.read_text().splitlines()
    lines[40] = " 7.8e-02 nan"
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run(str(copy_case))
    print(error)
    assert code != 0 and not figures


def test_text_in_curve_fails(copy_case):
    path = copy_case / "rsnm_q2_to_q.txt"
    path.write_text(path.read_text() + "Error: simulation interrupted\n")
    code, figures, error = run(str(copy_case))
    print(error)
    assert code != 0 and not figures


def test_missing_q2_level_fails(copy_case):
    (copy_case / "run.log").write_text("Circuit: * rsnm\nq2_high_v failed!\n")
    code, figures, error = run(str(copy_case))
    print(error)
    assert code != 0 and not figures


def test_empty_folder_fails(tmp_path):
    code, figures, error = run(str(tmp_path))
    print(error)
    assert code != 0 and not figures


def test_rotation_keeps_scale():
    u, v = snm._rotate(np.array([0.0, 1.0]), np.array([1.0, 0.0]))
    assert math.hypot(u[1] - u[0], v[1] - v[0]) == pytest.approx(math.sqrt(2))
