#!/usr/bin/env python3
"""Access bench: one transient a mismatch sample that marches TRIM from code 0 and times every read."""

import os
import pathlib
import re
import resource
import subprocess
import sys

import march
from stimulus import BITS, Stimulus, edge, inverse, preamble

ROOT = pathlib.Path(__file__).resolve().parent.parent
# The column comes from signoff with the other cells, extracted where the configuration draws it
UPPER_LEVELS = ["cells/replica.sp", "cells/sram16x16.sp"]
WORD = 15
PATTERN = 0xFFFF
TEST_VDD = 1.2
TEST_TEMP = 25.0
PROBES = ["v(clk)", "v(xdut.sae)", "v(xdut.xcolumn0.bl)", "v(xdut.xcolumn0.blb)"] + [f"v(q{bit})" for bit in range(BITS)]
# A step of 0.5 ns stopped ngspice on 'timestep too small' at ss_1p08V_m40C (doc/notes/benches.md)
MAX_STEP_NS = 0.1
# With plain sources the default trtol of 7 reads an access 3% late against reltol 1e-4; 2 keeps it within 1%
TRTOL = 2
# A march that ngspice stops on its time step runs again at this reltol
RETRY_RELTOL = 1e-4


def progress(text):
    print(f"access: {text}", file=sys.stderr, flush=True)


def stimulus():
    """Prime Q with the complement, then per code: write and read the word, write and read its complement."""
    # Write the complement ahead of the priming read, because a cell can power up either way
    accesses = Stimulus(trim=march.CODES - 1)
    accesses.write(WORD, inverse(PATTERN))
    accesses.read(WORD, inverse(PATTERN))
    for code in range(march.CODES):
        accesses.trim = code
        for value in (PATTERN, inverse(PATTERN)):
            accesses.write(WORD, value)
            accesses.read(WORD, value)
    return accesses


def first_marched(accesses):
    """The first cycle of code 0; the cycles before it only prime Q."""
    return next(cycle for cycle, access in enumerate(accesses.accesses) if access[3] == 0)


def last_read(accesses, code):
    return max(cycle for cycle, access in enumerate(accesses.accesses)
               if access[0] == "read" and access[3] == code and cycle >= first_marched(accesses))


def upper_levels():
    """The levels above the leaf cells, without their .include lines, since the leaf cells come from signoff."""
    text = []
    for name in UPPER_LEVELS:
        body = (ROOT / name).read_text()
        text.append(re.sub(r"(?im)^\s*\.include.*$", "", body))
    return "\n".join(text)


def deck(header, netlist, accesses):
    lines = preamble("access march", accesses, "scripts/access_march.py", f'.include "{header}"')
    lines[3:3] = [f'.include "{netlist}"', upper_levels(), f".option trtol={TRTOL:g}"]
    return "\n".join(lines + [".end", ""])


def tightened(header_text, reltol=RETRY_RELTOL):
    """The header with reltol set to the retry value in its .option line, or in a line of its own."""
    option = re.compile(r"(?im)^(\.options?\b.*?\breltol=)\S+")
    if option.search(header_text):
        return option.sub(lambda found: f"{found.group(1)}{reltol:g}", header_text)
    return header_text.rstrip("\n") + f"\n.option reltol={reltol:g}\n"


class TimeStepStop(Exception):
    """ngspice stopped the transient on its time step."""


class Simulator:
    """One ngspice in pipe mode, so that the march can read each code before it simulates the next."""

    def __init__(self, folder, name, deck_path, end_ns):
        self.folder, self.name, self.end_ns, self.marks = folder, name, end_ns, 0
        self.log = open(folder / f"{name}.log", "w", buffering=1)
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, text=True, bufsize=1, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(f"source {deck_path.name}")
        self.command("save " + " ".join(PROBES))
        self.started = False

    def command(self, text):
        self.marks += 1
        mark = f"march_mark_{self.marks}"
        self.process.stdin.write(f"{text}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise march.MarchError(f"ngspice ended during '{text}' in {self.name}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        output = "".join(lines)
        if re.search(r"(?i)timestep too small", output):
            raise TimeStepStop(text)
        if re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector", output):
            raise march.MarchError(f"ngspice failed on '{text}' in {self.name}; see {self.log.name}")
        return output

    def run_to(self, time_ns):
        """Simulate up to time_ns and write the waveforms so far."""
        self.command("delete all")
        if time_ns < self.end_ns:
            self.command(f"stop when time > {time_ns:g}n")
        self.command("resume" if self.started else f"tran 20p {self.end_ns:g}n 0 {MAX_STEP_NS:g}n")
        self.started = True
        waves = self.folder / f"{self.name}.waves"
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        self.command("option numdgt=7")
        self.command(f"wrdata {waves.name} " + " ".join(PROBES))
        return march.load(waves)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        self.log.close()


def edges(accesses):
    return [edge(cycle) * 1e-9 for cycle in range(len(accesses.accesses) + 1)]


def judge(waves, accesses, vdd, top):
    """The result of every code up to top."""
    table = accesses.accesses
    first = first_marched(accesses)
    reads = [march.judge_read(waves, table, cycle, edges(accesses), BITS, vdd / 2, "v(xdut.sae)",
                              ("v(xdut.xcolumn0.bl)", "v(xdut.xcolumn0.blb)"))
             for cycle, access in enumerate(table) if access[0] == "read" and cycle >= first and access[3] <= top]
    return march.codes(reads)


def march_once(folder, name, header_text, netlist, vdd, done):
    """March codes from 0 until done(table) holds or the last code has been read."""
    accesses = stimulus()
    header = folder / f"{name}.header.spice"
    header.write_text(header_text)
    vectors = folder / f"{name}.vec"
    vectors.write_text(accesses.vectors("access march", "scripts/access_march.py"))
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck(header, netlist, accesses))
    simulator = Simulator(folder, name, deck_path, accesses.end_ns)
    try:
        for code in range(march.CODES):
            # Stop once Q of the code's last read has been judged
            waves = simulator.run_to(edge(last_read(accesses, code) + 1) - march.JUDGED_BEFORE_EDGE_NS)
            table = judge(waves, accesses, vdd, code)
            split = table[code]["split_mv"]
            progress(f"{name} march, code {code}: " + ("pass" if table[code]["pass"] else "fail")
                     + ("" if split is None else f", split {split:.1f} mV at SAE"))
            if done(table):
                return table
        return table
    finally:
        simulator.close()


def simulate(folder, name, header_text, netlist, vdd, done):
    """A march; where ngspice stops on its time step, the march runs once more with a tighter reltol."""
    try:
        return march_once(folder, name, header_text, netlist, vdd, done)
    except TimeStepStop:
        progress(f"{name} march: ngspice stopped on its time step; running it again with reltol {RETRY_RELTOL:g}")
    try:
        return march_once(folder, f"{name}_tight", tightened(header_text), netlist, vdd, done)
    except TimeStepStop:
        raise march.MarchError(f"ngspice stopped on its time step in {name}, also with reltol {RETRY_RELTOL:g}; "
                               f"see {folder}") from None


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header_text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    at_test = abs(vdd - TEST_VDD) < 1e-6 and abs(temp - TEST_TEMP) < 1e-6

    # March at the test condition first, same process and sample, to its first pass, which names the fused code
    fused = None
    if not at_test:
        test_header = re.sub(r"(?m)^\.temp .*$", f".temp {TEST_TEMP:g}", header_text)
        test_header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={TEST_VDD:g}", test_header)
        test_table = simulate(folder, "test", test_header, netlist, TEST_VDD, march.found)
        _, fused = march.pick(test_table, max(test_table) + 1)

    # March at the corner until it has read the code after its own first pass and the fused code
    table = simulate(folder, "corner", header_text, netlist, vdd, lambda marched: march.enough(marched, fused))
    for code, result in table.items():
        print(f"pass_code{code} = {int(result['pass'])}")
        if result["access_ns"] is not None:
            print(f"access_code{code}_ns = {result['access_ns']:.4f}")
        if result["split_mv"] is not None:
            print(f"split_code{code}_mv = {result['split_mv']:.2f}")
    first, picked = march.pick(table, max(table) + 1)
    if at_test:
        fused = picked
    print(f"first_pass_code = {-1 if first is None else first}")
    print(f"picked_code = {-1 if picked is None else picked}")
    print(f"fused_code = {-1 if fused is None else fused}")
    if picked is not None and table[picked]["pass"]:
        print(f"access_ns = {table[picked]['access_ns']:.4f}")
    else:
        progress("the march found no code to fuse, or the fused code reads wrongly")
    if fused is not None and table[fused]["pass"]:
        print(f"access_fused_ns = {table[fused]['access_ns']:.4f}")
    else:
        progress("the code fused at the test condition reads wrongly at this corner")

    # Report the processor time of the ngspice runs, each of which has ended
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except march.MarchError as error:
        print(f"access march failed: {error}", file=sys.stderr)
        sys.exit(1)
