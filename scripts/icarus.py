"""Icarus Verilog runs for the trim engine's benches."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


class IcarusError(Exception):
    """Icarus could not compile or finish a bench."""


def run(sources, top, folder, plusargs=()):
    """Compile the sources with top as the root and run them; the simulator's output, logged beside it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    steps = [
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary)] + [str(ROOT / source) for source in sources],
        ["vvp", "-n", str(binary)] + [f"+{argument}" for argument in plusargs],
    ]
    output = []
    with open(log, "w") as stream:
        for step in steps:
            try:
                done = subprocess.run(step, cwd=folder, capture_output=True, text=True)
            except OSError as error:
                raise IcarusError(f"cannot start {step[0]}: {error}") from None
            stream.write(f"$ {' '.join(step)}\n{done.stdout}{done.stderr}")
            if done.returncode != 0:
                raise IcarusError(f"{step[0]} exited {done.returncode}; see {log}")
            output.append(done.stdout)
    text = output[-1]
    if "ERROR" in text or "FATAL" in text.upper():
        raise IcarusError(f"the bench stopped on an error; see {log}")
    return text
