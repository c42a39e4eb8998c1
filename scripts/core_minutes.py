#!/usr/bin/env python3
"""Core-minutes of every bench of a sign-off run, summed over its corners and samples."""

import pathlib
import re
import sys

CPU_LINE = re.compile(r"(?m)^cpu_seconds = ([0-9.]+)\s*$")


def run_seconds(log):
    """The processor seconds that a run's log reports last; a log without them fails."""
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log} reports no cpu_seconds")
    return float(found[-1])


def run_log(run):
    """A deck's run.log, or the command.log of a command bench."""
    deck = run / "run.log"
    return deck if deck.exists() else run / "command.log"


def bench_seconds(spec_folder):
    """Seconds and runs by bench, from every run folder under the run's spec folder."""
    totals = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise ValueError(f"{bench} holds no run")
        totals[bench.name] = (sum(run_seconds(run_log(run)) for run in runs), len(runs))
    return totals


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sram16x16/spec")
    if not folder.is_dir():
        print(f"core_minutes: no sign-off run in {folder}", file=sys.stderr)
        return 1
    try:
        totals = bench_seconds(folder)
    except (OSError, ValueError) as error:
        print(f"core_minutes: {error}", file=sys.stderr)
        return 1
    print("| bench | runs | core-minutes |")
    print("|---|---|---|")
    for name, (seconds, runs) in totals.items():
        print(f"| {name} | {runs} | {seconds / 60:.1f} |")
    print(f"| total | {sum(runs for _, runs in totals.values())} | {sum(seconds for seconds, _ in totals.values()) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
