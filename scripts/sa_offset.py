#!/usr/bin/env python3
"""Sense amplifier offset from the trial log of the sa_offset bench."""

import os
import sys
from pathlib import Path

LOG_NAME = "sa_offset_trials.txt"


def read_trials(path):
    """Return (difference in mV, decision) pairs, one for each trial of the log."""
    trials = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected a difference and a decision, got {text!r}")
        difference, decision = float(fields[0]), float(fields[1])
        if decision not in (0.0, 1.0):
            raise ValueError(f"{path}:{number}: decision {fields[1]} is neither 0 nor 1")
        trials.append((difference, int(decision)))
    return trials


def flip_point(trials):
    """Return the difference (BL minus BLB, mV) at which Q turns from 0 to 1."""
    zeros = [difference for difference, decision in trials if decision == 0]
    ones = [difference for difference, decision in trials if decision == 1]
    if not zeros or not ones:
        raise ValueError("the trials do not bracket the flip point")
    highest_zero, lowest_one = max(zeros), min(ones)
    if highest_zero >= lowest_one:
        raise ValueError(f"Q is 0 at {highest_zero} mV but 1 at {lowest_one} mV, so the decisions are not monotonic")
    return (highest_zero + lowest_one) / 2


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / LOG_NAME
    else:
        print("usage: sa_offset.py [TRIAL_LOG] (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    print(f"reading {path}", file=sys.stderr)
    try:
        trials = read_trials(path)
        offset = flip_point(trials)
    except (OSError, ValueError) as error:
        print(f"sa_offset: {error}", file=sys.stderr)
        return 1
    print(f"{len(trials)} trials", file=sys.stderr)
    print(f"offset_mv = {offset:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
