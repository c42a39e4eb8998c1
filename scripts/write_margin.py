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
        if len(found) < 3:
            raise InputError(f"{path}: only {len(found)} trials for data {data}")
    return vdd, trials


def margin(vdd, trials):
    """Return (margin in V, note) for one data value.

    The margin is VDD less the lowest level that wrote. If even the highest
    level failed, the margin is at most VDD less that level, and that bound
    is returned.
    """
    passed = [level for level, ok in trials if ok]
    failed = [level for level, ok in trials if not ok]
    if passed and failed and max(failed) >= min(passed):
        raise InputError(
            f"a write failed at {max(failed):.4f} V above one that passed at {min(passed):.4f} V")
    if not passed:
        return vdd - max(failed), "no level wrote, so the margin is a bound"
    if not failed:
        return vdd - min(passed), "every level wrote, so the margin is a bound"
    gap = min(passed) - max(failed)
    if gap > RESOLUTION_V:
        raise InputError(f"bisection stopped {1000 * gap:.1f} mV short")
    return vdd - min(passed), ""


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, TRIALS)
    print(f"write_margin: reading {path}", file=sys.stderr)
    try:
        vdd, trials = read_trials(path)
        margins = {}
        for data in (0, 1):
            margins[data], note = margin(vdd, trials[data])
            if note:
                print(f"write_margin: data {data}: {note}", file=sys.stderr)
    except InputError as error:
        print(f"write_margin: error: {error}", file=sys.stderr)
        return 1
    print(f"margin0_mv = {1000 * margins[0]:.2f}")
    print(f"margin1_mv = {1000 * margins[1]:.2f}")
    print(f"margin_mv = {1000 * min(margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
