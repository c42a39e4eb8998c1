#!/usr/bin/env python3
# Write margin from bisection trials

import csv
import math
import os
import sys

from inputs import InputError, require_file

TRIALS = "write_margin_trials.csv"
HEADER = ["data", "wl_v", "pass", "vdd_v"]
RESOLUTION_V = 0.005


def read_trials(path):
    """Return (vdd, {data: [(level, passed), ...]}) from the trial log."""
    require_file(path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [field.strip() for field in rows[0]] != HEADER:
        raise InputError(f"{path}: header is not {','.join(HEADER)}")
    vdd = None
    trials = {0: [], 1: []}
    for number, row in enumerate(rows[1:], start=2):
        try:
            data, level, passed, supply = (float(field) for field in row)
        except ValueError:
            raise InputError(f"{path}: line {number} is not four numbers") from None
        if not all(math.isfinite(x) for x in (level, supply)):
            raise InputError(f"{path}: line {number} holds a value that is not finite")
        if data not in (0, 1) or passed not in (0, 1):
            raise InputError(f"{path}: line {number} has data or pass other than 0 or 1")
        if vdd is None:
            vdd = supply
        if supply <= 0 or supply != vdd:
            raise InputError(f"{path}: line {number} has another supply ({supply} V)")
        trials[int(data)].append((level, bool(passed)))
    for data, found in trials.items():
        if not found:
            raise InputError(f"{path}: no trials for data {data}")
    return vdd, trials


def margin(vdd, trials):
    """Return (margin in V, settled, note) for one data value.

    The margin is VDD less the lowest level that wrote. If even the highest
    level failed, the margin is at most VDD less that level, and if every
    level wrote, it is at least VDD less the lowest one; that bound is
    returned with a note. A margin is not settled when the levels that
    failed and wrote lie further apart than the resolution, or when no level
    wrote and none of them was above VDD.
    """
    passed = [level for level, ok in trials if ok]
    failed = [level for level, ok in trials if not ok]
    if passed and failed and max(failed) >= min(passed):
        raise InputError(
            f"a write failed at {max(failed):.4f} V above one that passed at {min(passed):.4f} V")
    if not passed:
        # Only a cell that fails with WL above VDD is scored by this bound
        return vdd - max(failed), max(failed) > vdd, "no level wrote, so the margin is a bound"
    if not failed:
        return vdd - min(passed), True, "every level wrote, so the margin is a bound"
    gap = min(passed) - max(failed)
    return vdd - min(passed), gap <= RESOLUTION_V, f"{1000 * gap:.1f} mV between fail and pass"


def worst(margins, settled, trials):
    """Return the lower margin, or fail if the data value that sets it stopped short."""
    low = min(margins, key=lambda data: (margins[data], not settled[data]))
    other = 1 - low
    if not settled[low] and not (settled[other] and margins[other] <= margins[low] + RESOLUTION_V):
        raise InputError(f"bisection of data {low} stopped short and sets the margin")
    # A value that only wrote is a lower bound, and must not set the margin alone
    for data in (0, 1):
        only_wrote = all(ok for _, ok in trials[data])
        if only_wrote and settled[1 - data] and margins[data] < margins[1 - data] - RESOLUTION_V:
            raise InputError(
                f"data {data} stopped at a bound of {1000 * margins[data]:.1f} mV, "
                f"below the {1000 * margins[1 - data]:.1f} mV of data {1 - data}")
    return margins[low]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, TRIALS)
    print(f"write_margin: reading {path}", file=sys.stderr)
    try:
        vdd, trials = read_trials(path)
        margins, settled = {}, {}
        for data in (0, 1):
            margins[data], settled[data], note = margin(vdd, trials[data])
            print(f"write_margin: data {data}: {1000 * margins[data]:.1f} mV, {note}", file=sys.stderr)
        lowest = worst(margins, settled, trials)
    except InputError as error:
        print(f"write_margin: error: {error}", file=sys.stderr)
        return 1
    print(f"margin0_mv = {1000 * margins[0]:.2f}")
    print(f"margin1_mv = {1000 * margins[1]:.2f}")
    print(f"margin_mv = {1000 * lowest:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
