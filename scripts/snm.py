#!/usr/bin/env python3
# Read static noise margin

import math
import os
import re
import sys

import numpy as np

from inputs import InputError, require_file

Q_TO_Q2 = "rsnm_q_to_q2.txt"
Q2_TO_Q = "rsnm_q2_to_q.txt"
LOG = "run.log"
GRID = 4001
MIN_POINTS = 20


def read_curve(path):
    """Return (sweep, response) from a two-column wrdata file with a header."""
    require_file(path)
    rows = []
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    if not _is_number(lines[0][0]):
        lines = lines[1:]
    for number, fields in enumerate(lines, start=2):
        if len(fields) != 2 or not all(_is_number(f) for f in fields):
            raise InputError(f"{path}: line {number} is not two numbers")
        rows.append([float(f) for f in fields])
    data = np.array(rows)
    if len(data) < MIN_POINTS:
        raise InputError(f"{path}: only {len(data)} points")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(f"{path}: the sweep does not rise")
    return data[:, 0], data[:, 1]


def read_level(path, name):
    """Return the value printed as `name = number` in an ngspice log."""
    require_file(path)
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
    value = None
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                value = match.group(1)
    if value is None:
        raise InputError(f"{path}: no {name}")
    if not _is_number(value) or not math.isfinite(float(value)):
        raise InputError(f"{path}: {name} = {value} is not a number")
    return float(value)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _rotate(x, y):
    """Return (u, v) sorted by v, with u along and v across the diagonal."""
    u = (x + y) / math.sqrt(2)
    v = (y - x) / math.sqrt(2)
    order = np.argsort(v)
    u, v = u[order], v[order]
    if np.any(np.diff(v) <= 0):
        raise InputError("a curve is not single-valued on the rotated axes")
    return u, v


def lobes(q, q2_of_q, q2, q_of_q2):
    """Return (lobe_q, lobe_q2), the signed side of the largest square in each lobe.

    Curve A is Q2 = f(Q), curve B is Q = g(Q2), both plotted with Q on x and
    Q2 on y. The Q lobe holds the state with Q low, the Q2 lobe the state
    with Q2 low. The squares are found on axes turned by 45 degrees, as in
    Seevinck, List and Lohstroh, "Static-Noise Margin Analysis of MOS SRAM
    Cells", IEEE JSSC, vol. SC-22, no. 5, 1987. A lobe that has vanished
    scores the nearest approach of the curves where it would be, below 0.
    """
    ua, va = _rotate(np.asarray(q, float), np.asarray(q2_of_q, float))
    ub, vb = _rotate(np.asarray(q_of_q2, float), np.asarray(q2, float))
    low, high = max(va[0], vb[0]), min(va[-1], vb[-1])
    if high <= low:
        raise InputError("the two curves share no diagonal")
    v = np.linspace(low, high, GRID)

    # Diagonal distance: above 0 where A lies up and right of B (Q lobe)
    distance = np.interp(v, va, ua) - np.interp(v, vb, ub)

    # Find crossings between samples of opposite sign
    nonzero = np.nonzero(distance)[0]
    changes = [(i, j) for i, j in zip(nonzero[:-1], nonzero[1:])
               if np.sign(distance[i]) != np.sign(distance[j])]
    x = (np.interp(v, va, ua) - v) / math.sqrt(2)
    y = (np.interp(v, va, ua) + v) / math.sqrt(2)

    # Trim the corners beyond each stable point (falling crossings)
    start, stop = 0, len(v)
    for i, j in changes:
        if distance[i] > 0 and x[j] > y[j]:
            start = max(start, j)
        elif distance[i] > 0:
            stop = min(stop, j)
    middle = [j for i, j in changes if distance[i] < 0 and start < j < stop]
    if len(middle) > 1:
        raise InputError("the butterfly has more than one metastable point")
    if stop <= start:
        raise InputError("the butterfly has no lobe between its stable points")
    span = distance[start:stop]

    # Split at the metastable point, or score a vanished lobe by its nearest approach
    if middle:
        split = middle[0] - start
        lobe_q2 = np.max(-span[:split])
        lobe_q = np.max(span[split:])
    elif np.max(span) < np.max(-span):
        peak = int(np.argmax(-span))
        lobe_q2 = -span[peak]
        lobe_q = np.max(span[peak:])
    else:
        peak = int(np.argmax(span))
        lobe_q = span[peak]
        lobe_q2 = np.max(-span[:peak + 1])
    return float(lobe_q / math.sqrt(2)), float(lobe_q2 / math.sqrt(2))


def analyse(folder):
    """Return (rsnm, lobe_q, lobe_q2, q2_high) in volts for a run folder."""
    q, q2_of_q = read_curve(os.path.join(folder, Q_TO_Q2))
    q2, q_of_q2 = read_curve(os.path.join(folder, Q2_TO_Q))
    q2_high = read_level(os.path.join(folder, LOG), "q2_high_v")
    if not 0 < q2_high < 2 * max(q[-1], q2[-1]):
        raise InputError(f"q2_high_v = {q2_high} is out of range")
    # Clip Q2 at the level a write of 0 left, since a read cannot lift it further
    lobe_q, lobe_q2 = lobes(q, np.minimum(q2_of_q, q2_high), q2, q_of_q2)
    return min(lobe_q, lobe_q2), lobe_q, lobe_q2, q2_high


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"snm: reading the butterfly in {folder}", file=sys.stderr)
    try:
        rsnm, lobe_q, lobe_q2, q2_high = analyse(folder)
    except InputError as error:
        print(f"snm: error: {error}", file=sys.stderr)
        return 1
    print(f"snm: Q2 clipped at {q2_high:.4f} V", file=sys.stderr)
    print(f"rsnm_lobe_q_mv = {1000 * lobe_q:.2f}")
    print(f"rsnm_lobe_q2_mv = {1000 * lobe_q2:.2f}")
    print(f"rsnm_mv = {1000 * rsnm:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
