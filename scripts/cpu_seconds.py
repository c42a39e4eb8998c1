#!/usr/bin/env python3
"""Processor time of the ngspice that runs this script with its shell command."""

import os
import pathlib
import sys

PROC = pathlib.Path("/proc")


def stat_fields(text):
    """The fields of a /proc stat line after the command name, which may hold spaces."""
    if ")" not in text:
        raise ValueError("no command name in the stat line")
    fields = text.rsplit(")", 1)[1].split()
    if len(fields) < 13:
        raise ValueError("the stat line is cut short")
    return fields


def processor_seconds(text, ticks_per_second):
    """User and system time of a process, from its stat line."""
    fields = stat_fields(text)
    return (int(fields[11]) + int(fields[12])) / ticks_per_second


def parent(text):
    return int(stat_fields(text)[1])


def simulator(start, proc=PROC):
    """The stat line of the nearest ngspice among the ancestors of process start."""
    pid = start
    while pid > 1:
        folder = proc / str(pid)
        stat = (folder / "stat").read_text()
        if (folder / "comm").read_text().strip() == "ngspice":
            return stat
        pid = parent(stat)
    raise LookupError("no ngspice above this process")


def own_seconds():
    """User and system time of this process and of its children that have ended, for a command bench."""
    import resource
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    # Read /proc, because ngspice's rusage prints elapsed time in a build with OpenMP, and the elapsed
    # time of a run that shares its cores counts its waiting too
    try:
        seconds = processor_seconds(simulator(os.getppid()), os.sysconf("SC_CLK_TCK"))
    except (OSError, ValueError, LookupError) as error:
        print(f"\ncpu_seconds: {error}", file=sys.stderr)
        return 1
    print(f"\ncpu_seconds = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
