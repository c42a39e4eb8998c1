#!/usr/bin/env python3
"""Prints the core-minutes of every bench of a sign-off run, summed over its corners and samples.

Each run is single-threaded, so its wall time, from its command file to its newest output, is its core time.
"""

import pathlib
import sys


def bench_seconds(spec_folder):
    """Seconds by bench, read from every ngspice log under the run's spec folder."""
    totals = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        seconds, runs = 0.0, 0
        for run in (path for path in bench.iterdir() if path.is_dir()):
            starts = [path.stat().st_mtime for path in run.glob("*.cmd")]
            if not starts:
                continue
            newest = max(path.stat().st_mtime for path in run.iterdir())
            seconds += newest - min(starts)
            runs += 1
        totals[bench.name] = (seconds, runs)
    return totals


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sram16x16/spec")
    if not folder.is_dir():
        print(f"no sign-off run in {folder}", file=sys.stderr)
        return 1
    totals = bench_seconds(folder)
    print("| bench | ngspice runs | core-minutes |")
    print("|---|---|---|")
    for name, (seconds, runs) in totals.items():
        print(f"| {name} | {runs} | {seconds / 60:.1f} |")
    print(f"| total | {sum(runs for _, runs in totals.values())} | {sum(seconds for seconds, _ in totals.values()) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
