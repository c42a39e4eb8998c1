#!/usr/bin/env python3
"""Trim engine reset test in Icarus: outputs that hold an unknown bit at any sample after reset."""

import os
import pathlib
import re
import sys

import cpu_seconds
import icarus

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["benches/trim_reset.sv", "benches/sram16x16_read_model.sv", "rtl/trim_engine.sv"]
RESULT = re.compile(r"^samples=(\d+) unknown outputs=(\d+)$", re.M)


def progress(text):
    print(f"trim_reset: {text}", file=sys.stderr, flush=True)


def unknown_outputs(output):
    """Outputs that were ever unknown, from the test's one result line."""
    found = RESULT.findall(output)
    if len(found) != 1:
        raise icarus.IcarusError("the reset test printed no single result line")
    samples, unknown = (int(value) for value in found[0])
    if samples == 0:
        raise icarus.IcarusError("the reset test sampled no output")
    progress(f"{samples} samples of every output")
    return unknown


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/int/trim/reset")

    # Run the test and read its result
    progress("compiling and running benches/trim_reset.sv")
    output = icarus.run(SOURCES, "trim_reset", folder)
    for line in output.splitlines():
        if line.startswith("unknown "):
            progress(line)
    print(f"unknown_outputs = {unknown_outputs(output)}")
    print(f"cpu_seconds = {cpu_seconds.own_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except icarus.IcarusError as error:
        print(f"trim_reset failed: {error}", file=sys.stderr)
        sys.exit(1)
