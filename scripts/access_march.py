#!/usr/bin/env python3
"""Access bench: one transient a mismatch sample that marches TRIM from code 0 and times every read."""

import os
import pathlib
import re
import subprocess
import sys

import march
from stimulus import BITS, Stimulus, edge, inverse, preamble

ROOT = pathlib.Path(__file__).resolve().parent.parent
UPPER_LEVELS = ["cells/column.sp", "cells/replica.sp", "cells/sram16x16.sp"]
WORD = 15
PATTERN = 0xFFFF
TEST_VDD = 1.2
TEST_TEMP = 25.0
SHORT_CODES = 4
# A march that ngspice stops on its time step runs again at this reltol (doc/notes/benches.md)
RETRY_RELTOL = 1e-4


def stimulus(codes=march.CODES):
    """Prime Q with the complement, then per code: write and read the word, write and read its complement."""
    accesses = Stimulus(trim=march.CODES - 1)
    accesses.write(WORD, inverse(PATTERN))
    accesses.read(WORD, inverse(PATTERN))
    for code in range(codes):
        accesses.trim = code
        for value in (PATTERN, inverse(PATTERN)):
            accesses.write(WORD, value)
            accesses.read(WORD, value)
    return accesses


def upper_levels():
    """The levels above the leaf cells, without their .include lines, since the leaf cells come from signoff."""
    text = []
    for name in UPPER_LEVELS:
        body = (ROOT / name).read_text()
        text.append(re.sub(r"(?im)^\s*\.include.*$", "", body))
    return "\n".join(text)


def deck(header, netlist, accesses, waves):
    lines = preamble("access march", accesses, "scripts/access_march.py", f'.include "{header}"')
    lines[3:3] = [f'.include "{netlist}"', upper_levels()]
    probes = ["v(clk)", "v(xdut.sae)", "v(xdut.xcolumn0.bl)", "v(xdut.xcolumn0.blb)"] + [f"v(q{bit})" for bit in range(BITS)]
    lines += [
        "", ".control",
        "save " + " ".join(probes),
        f"tran 20p {accesses.end_ns:g}n 0 0.5n",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"wrdata {waves} " + " ".join(probes),
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def tightened(header_text, reltol=RETRY_RELTOL):
    """The header with reltol set to the retry value in its .option line, or in a line of its own."""
    option = re.compile(r"(?im)^(\.options?\b.*?\breltol=)\S+")
    if option.search(header_text):
        return option.sub(lambda found: f"{found.group(1)}{reltol:g}", header_text)
    return header_text.rstrip("\n") + f"\n.option reltol={reltol:g}\n"


def run_deck(folder, name, header_text, netlist, accesses):
    """Run one march deck; return its waves file, or None where ngspice stopped on its time step."""
    header = folder / f"{name}.header.spice"
    header.write_text(header_text)
    waves = folder / f"{name}.waves"
    waves.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck(header, netlist, accesses, waves))
    print(f"running {name} march", flush=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder)
    log = (folder / f"{name}.log").read_text(errors="replace")
    if re.search(r"(?i)timestep too small", log):
        return None
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted", log):
        raise march.MarchError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return waves


def simulate(folder, name, header_text, netlist, accesses):
    """Run a march; where ngspice stops on its time step, run it once more with a tighter reltol."""
    waves = run_deck(folder, name, header_text, netlist, accesses)
    if waves is None:
        print(f"{name} march: ngspice stopped on its time step; running it again with reltol {RETRY_RELTOL:g}",
              flush=True)
        waves = run_deck(folder, f"{name}_tight", tightened(header_text), netlist, accesses)
    if waves is None:
        raise march.MarchError(f"ngspice stopped on its time step in {name}, also with reltol {RETRY_RELTOL:g}; "
                               f"see {folder}")
    return march.load(waves)


def judge(waves, accesses, vdd):
    edges = [edge(cycle) * 1e-9 for cycle in range(len(accesses.accesses) + 1)]
    table = [(operation, word, value, trim) for operation, word, value, trim in accesses.accesses]
    reads = [march.judge_read(waves, table, cycle, edges, BITS, vdd / 2, "v(xdut.sae)",
                              ("v(xdut.xcolumn0.bl)", "v(xdut.xcolumn0.blb)"))
             for cycle, access in enumerate(table) if access[0] == "read" and cycle > 1]
    return march.codes(reads)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header_text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    accesses = stimulus()

    # March the lower codes at the corner, and all of them only where the part needs a higher code
    short = stimulus(SHORT_CODES)
    table = judge(simulate(folder, "corner", header_text, netlist, short), short, vdd)
    first, picked = march.pick(table, SHORT_CODES)
    if first is None or picked not in table:
        table = judge(simulate(folder, "corner_full", header_text, netlist, accesses), accesses, vdd)
    for code, result in table.items():
        print(f"pass_code{code} = {int(result['pass'])}")
        if result["access_ns"] is not None:
            print(f"access_code{code}_ns = {result['access_ns']:.4f}")
        if result["split_mv"] is not None:
            print(f"split_code{code}_mv = {result['split_mv']:.2f}")
    first, picked = march.pick(table, len(table))
    print(f"first_pass_code = {-1 if first is None else first}")
    print(f"picked_code = {-1 if picked is None else picked}")
    if picked is not None and table[picked]["pass"]:
        print(f"access_ns = {table[picked]['access_ns']:.4f}")
    else:
        print("the march found no code to fuse, or the fused code reads wrongly", file=sys.stderr)

    # March at the test condition, same process and sample, then hold its code at the corner
    if abs(vdd - TEST_VDD) > 1e-6 or abs(temp - TEST_TEMP) > 1e-6:
        test_header = re.sub(r"(?m)^\.temp .*$", f".temp {TEST_TEMP:g}", header_text)
        test_header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={TEST_VDD:g}", test_header)
        # March the lower codes first, since the test condition only has to name the code to fuse
        short = stimulus(SHORT_CODES)
        test_table = judge(simulate(folder, "test", test_header, netlist, short), short, TEST_VDD)
        first, fused = march.pick(test_table, SHORT_CODES)
        if first is None:
            test_table = judge(simulate(folder, "test_full", test_header, netlist, accesses), accesses, TEST_VDD)
            _, fused = march.pick(test_table)
    else:
        fused = picked
    print(f"fused_code = {-1 if fused is None else fused}")
    if fused is not None and fused not in table:
        table = (judge(simulate(folder, "corner_full", header_text, netlist, accesses), accesses, vdd))
    if fused is not None and table[fused]["pass"]:
        print(f"access_fused_ns = {table[fused]['access_ns']:.4f}")
    else:
        print("the code fused at the test condition reads wrongly at this corner", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except march.MarchError as error:
        print(f"access march failed: {error}", file=sys.stderr)
        sys.exit(1)
