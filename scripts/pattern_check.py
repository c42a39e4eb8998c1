#!/usr/bin/env python3
# Pattern check of the whole macro

import math
import os
import re
import sys

import march
from inputs import InputError, require_file
from stimulus import BITS, COLUMNS, WORDS

WAVES = "pattern.waves"
SAMPLE_BEFORE_EDGE_S = 0.3e-9
STANDBY_CYCLES = 3


def read_rows(path):
    """Return the rows of a vector file as (time, levels by name), in order of time."""
    require_file(path)
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if len(fields) != len(COLUMNS) + 1:
                raise InputError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS) + 1}")
            try:
                time = float(fields[0])
                levels = dict(zip(COLUMNS, (int(re.fullmatch(r"([01])s", state)[1]) for state in fields[1:])))
            except (TypeError, ValueError):
                raise InputError(f"{path}: line {number} is not a time and {len(COLUMNS)} states") from None
            if rows and time <= rows[-1][0]:
                raise InputError(f"{path}: line {number} is out of order")
            rows.append((time, levels))
    return rows


def read_vectors(path):
    """Return the accesses of a vector file as (time, enable, write, word, data) at each rising clock."""
    accesses, clock = [], 0
    for time, levels in read_rows(path):
        if levels["CLK"] and not clock:
            word = sum(levels[f"A{bit}"] << bit for bit in range(4))
            data = sum(levels[f"D{bit}"] << bit for bit in range(BITS))
            accesses.append((time, levels["EN"], levels["WE"], word, data))
        clock = levels["CLK"]
    if not accesses:
        raise InputError(f"{path}: no rising clock edge")
    return accesses


def input_window(path):
    """Shortest time from a change of EN, WE, A or D to the next rising clock edge, and from an edge to the next change."""
    rows = read_rows(path)
    sampled = [name for name in COLUMNS if name != "CLK" and not name.startswith("TRIM")]
    changes = [time for (_, earlier), (time, later) in zip(rows, rows[1:])
               if any(earlier[name] != later[name] for name in sampled)]
    edges = [time for (_, earlier), (time, later) in zip(rows, rows[1:]) if later["CLK"] and not earlier["CLK"]]
    if not edges:
        raise InputError(f"{path}: no rising clock edge")
    setup = min(edge - max((change for change in changes if change <= edge), default=-math.inf) for edge in edges)
    hold = min(min((change for change in changes if change >= edge), default=math.inf) - edge for edge in edges)
    return setup, hold


def read_stored(path):
    """Words that the bench stores by initial conditions, from the file's 'stored word' lines."""
    require_file(path)
    stored = {}
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            if not line.startswith("* stored"):
                continue
            found = re.fullmatch(r"\* stored word (\d+) ([0-9a-f]{4})", line.strip())
            if not found or int(found[1]) >= WORDS:
                raise InputError(f"{path}: line {number} is not a stored word and its value")
            stored[int(found[1])] = int(found[2], 16)
    return stored


def period_of(accesses):
    gaps = [later[0] - earlier[0] for earlier, later in zip(accesses, accesses[1:])]
    if not gaps:
        raise InputError("one clock edge gives no period")
    return min(gaps)


def check(accesses, waves, bits=BITS, stored=None):
    """Wrong bits, Qs changed by a write, highest unselected word line and VSSA at each selected word line."""
    time = march.signal(waves, "time")
    half = march.signal(waves, "v(vdd)")[-1] / 2
    period = period_of(accesses)
    memory = dict(stored or {})
    result = {"errors": 0, "unselected_wl_max_v": 0.0, "vssa_at_wordline_mv": None, "missing_wordlines": 0}
    for time_edge, enable, write, word, data in accesses:
        if not enable:
            continue
        start, end = time_edge, time_edge + period - SAMPLE_BEFORE_EDGE_S
        if end > time[-1]:
            raise InputError(f"the waveforms end before the access at {time_edge * 1e9:.4g} ns does")
        if write:
            memory[word] = data
            for bit in range(bits):
                wave = march.signal(waves, f"v(q{bit})")
                inside = wave[(time >= start) & (time <= end)]
                if len(inside) and inside.max() > half > inside.min():
                    result["errors"] += 1
        else:
            if word not in memory:
                raise InputError(f"word {word} is read at {time_edge * 1e9:.4g} ns before any write")
            for bit in range(bits):
                level = march.value_at(time, march.signal(waves, f"v(q{bit})"), end) > half
                result["errors"] += level != bool((memory[word] >> bit) & 1)
        for row in range(WORDS):
            wave = march.signal(waves, f"v(xdut.wl{row})")
            if row != word:
                inside = wave[(time >= start) & (time <= end)]
                result["unselected_wl_max_v"] = max(result["unselected_wl_max_v"], float(inside.max()))
        rise = march.crossing(time, march.signal(waves, f"v(xdut.wl{word})"), half, True, start, end)
        if rise is None:
            result["missing_wordlines"] += 1
            continue
        vssa = 1e3 * march.value_at(time, march.signal(waves, "v(xdut.vssa)"), rise)
        if result["vssa_at_wordline_mv"] is None or vssa > result["vssa_at_wordline_mv"]:
            result["vssa_at_wordline_mv"] = vssa
    return result


def standby(accesses, waves):
    """VSSA at the end of the longest stop of the clock, and its change over the last nine tenths of it."""
    period = period_of(accesses)
    gaps = [(later[0] - earlier[0], earlier[0] + period, later[0])
            for earlier, later in zip(accesses, accesses[1:]) if later[0] - earlier[0] > STANDBY_CYCLES * period]
    if not gaps:
        return None
    _, start, end = max(gaps)
    time, vssa = march.signal(waves, "time"), march.signal(waves, "v(xdut.vssa)")
    settled = march.value_at(time, vssa, end)
    earlier = march.value_at(time, vssa, start + (end - start) / 10)
    return 1e3 * settled, 1e3 * (settled - earlier)


def main(argv):
    if len(argv) not in (2, 3) or len(argv) == 3 and argv[2] not in ("--bits=1", f"--bits={BITS}"):
        print(f"usage: pattern_check.py VECTOR_FILE [--bits=1|--bits={BITS}]", file=sys.stderr)
        return 2
    bits = int(argv[2].split("=")[1]) if len(argv) == 3 else BITS
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, WAVES)
    print(f"pattern_check: {argv[1]} against {path}", file=sys.stderr)
    try:
        accesses = read_vectors(argv[1])
        stored = read_stored(argv[1])
        setup, hold = input_window(argv[1])
        require_file(path)
        waves = march.load(path)
        result = check(accesses, waves, bits, stored)
        held = standby(accesses, waves)
    except (InputError, march.MarchError) as error:
        print(f"pattern_check: error: {error}", file=sys.stderr)
        return 1
    print(f"errors = {result['errors']}")
    print(f"input_setup_ns = {setup * 1e9:.3f}")
    print(f"input_hold_ns = {hold * 1e9:.3f}")
    print(f"unselected_wl_max_v = {result['unselected_wl_max_v']:.4f}")
    if held is not None:
        print(f"vssa_standby_mv = {held[0]:.2f}")
        print(f"vssa_standby_drift_mv = {held[1]:.2f}")
    if result["missing_wordlines"]:
        print(f"pattern_check: {result['missing_wordlines']} accesses raised no word line", file=sys.stderr)
        return 1
    print(f"vssa_at_wordline_mv = {result['vssa_at_wordline_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
