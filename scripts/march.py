"""Trim march on simulated waveforms: read results, access times and bitline split for each delay code."""

import dataclasses

import numpy

CODES = 8
# Q is judged this long before the edge that ends its read
JUDGED_BEFORE_EDGE_NS = 0.3


class MarchError(Exception):
    """The waveforms cannot be judged: a missing signal, a garbled file or no clock edge."""


@dataclasses.dataclass
class Read:
    cycle: int
    code: int
    expected: int
    correct: bool
    access_ns: float = None     # clock edge to the slowest Q at half swing; None when some Q made no edge
    split_mv: float = None      # slow-side bitline split at sense enable


def load(path):
    """Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames: a header, then columns."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            values = numpy.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MarchError(f"cannot read {path}: {error}") from None
    if not names or values.shape[0] < 2 or values.shape[1] != len(names):
        raise MarchError(f"{path} has {values.shape[1]} columns under {len(names)} names, or no data")
    if not numpy.all(numpy.diff(values[:, 0]) >= 0):
        raise MarchError(f"{path}: time does not increase")
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def signal(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MarchError(f"the waveforms have no {name}") from None


def crossing(time, wave, level, rising, start, end):
    """First time in [start, end] at which wave crosses level in the given direction, or None."""
    inside = numpy.nonzero((time >= start) & (time <= end))[0]
    if len(inside) < 2:
        return None
    first, last = inside[0], inside[-1]
    segment, moments = wave[first:last + 1], time[first:last + 1]
    above = segment > level
    changes = numpy.nonzero(above[1:] != above[:-1])[0]
    for index in changes:
        if bool(above[index + 1]) == rising:
            before, after = segment[index], segment[index + 1]
            share = (level - before) / (after - before)
            return float(moments[index] + share * (moments[index + 1] - moments[index]))
    return None


def value_at(time, wave, moment):
    return float(numpy.interp(moment, time, wave))


def judge_read(waves, accesses, cycle, edges, bits, half, sense=None, bitlines=None):
    """One read: every Q right at the end of the cycle, every Q toggled, and the slowest Q's time."""
    time = signal(waves, "time")
    operation, word, expected, code = accesses[cycle]
    start, end = edges[cycle], edges[cycle + 1] - JUDGED_BEFORE_EDGE_NS * 1e-9
    clock = crossing(time, signal(waves, "v(clk)"), half, True, start - 1e-9, start + 1e-9)
    if clock is None:
        raise MarchError(f"no rising clock edge near {start * 1e9:.3g} ns")
    correct, latest = True, clock
    for bit in range(bits):
        wave = signal(waves, f"v(q{bit})")
        want = (expected >> bit) & 1
        if (value_at(time, wave, end) > half) != bool(want):
            correct = False
        before = value_at(time, wave, clock) > half
        moment = crossing(time, wave, half, bool(want), clock, end) if before != bool(want) else None
        latest = None if moment is None or latest is None else max(latest, moment)
    access = None if latest is None else (latest - clock) * 1e9
    split = None
    if sense and bitlines:
        fired = crossing(time, signal(waves, sense), half, True, clock, end)
        if fired is not None:
            high, low = bitlines if expected & 1 else bitlines[::-1]
            split = (value_at(time, signal(waves, high), fired) - value_at(time, signal(waves, low), fired)) * 1e3
    return Read(cycle, code, expected, correct, access, split)


def codes(reads):
    """Per code: whether every read passed and was timed, the slowest read, and the smallest split."""
    table = {}
    for code in range(CODES):
        mine = [read for read in reads if read.code == code]
        if not mine:
            continue
        timed = all(read.access_ns is not None for read in mine)
        splits = [read.split_mv for read in mine if read.split_mv is not None]
        table[code] = {
            "pass": all(read.correct for read in mine) and timed,
            "access_ns": max(read.access_ns for read in mine) if timed else None,
            "split_mv": min(splits) if len(splits) == len(mine) else None,
        }
    return table


def pick(table, marched=CODES):
    """First passing code plus one step; None flags a part with no code left, or no pass among the marched codes."""
    for code in range(marched):
        if code not in table:
            raise MarchError(f"code {code} was not marched")
        if table[code]["pass"]:
            return (code, code + 1) if code + 1 < CODES else (code, None)
    return None, None


def found(table):
    """Whether a march has found the code to fuse: its first pass, or no pass up to the last code."""
    first, _ = pick(table, max(table) + 1)
    return first is not None or max(table) == CODES - 1


def enough(table, least=None):
    """Whether a march has read far enough: the code after the first pass, code least, or the last code."""
    top = max(table)
    first, picked = pick(table, top + 1)
    if least is not None and top < least:
        return False
    if first is None or picked is None:
        return first is not None or top == CODES - 1
    return top >= picked
