#!/usr/bin/env python3
"""Types out the whole-macro pattern, leakage and energy benches under benches/."""

import pathlib

from stimulus import BITS, PERIOD_NS, WORDS, Stimulus, bits_of, checkerboard, edge, inverse, preamble

GRID_NS = 0.05
LEAKAGE_IDLE_NS = 20000.0
SAMPLE_BEFORE_EDGE_NS = 0.3


def index(time_ns):
    return round(time_ns / GRID_NS)


def pattern_checks(stimulus):
    """The .control lines that count wrong bits, Qs changed by a write, and the highest unselected wordline."""
    lines = [f"linearize v(vdd) {' '.join(f'v(q{n})' for n in range(BITS))} "
             + " ".join(f"v(xdut.wl{row})" for row in range(WORDS)),
             f"let half = v(vdd)[{index(stimulus.end_ns - 1.0)}] / 2",
             "let errors = 0", "let unselected = 0"]
    for cycle, (operation, word, value, _) in enumerate(stimulus.accesses):
        start, end = index(edge(cycle)), index(edge(cycle + 1) - SAMPLE_BEFORE_EDGE_NS)
        lines.append(f"* cycle {cycle}: {operation} word {word}" + f" {value:04x}" * (operation != "idle"))
        if operation == "read":
            for bit, expected in enumerate(bits_of(value)):
                lines.append(f"let errors = errors + ((v(q{bit})[{end}] gt half) ne {expected})")
        elif operation == "write":
            for bit in range(BITS):
                lines.append(f"let errors = errors + ((vecmax(v(q{bit})[{start},{end}]) gt half) and "
                             f"(vecmin(v(q{bit})[{start},{end}]) lt half))")
        if operation != "idle":
            for row in range(WORDS):
                if row != word:
                    lines.append(f"let peak = vecmax(v(xdut.wl{row})[{start},{end}])")
                    lines.append("let unselected = 0.5 * (unselected + peak + abs(unselected - peak))")
    lines += ['echo "errors = $&errors"', 'echo "unselected_wl_max_v = $&unselected"']
    return lines


def pattern_deck(title, stimulus):
    saves = ["v(vdd)"] + [f"v(q{n})" for n in range(BITS)] + [f"v(xdut.wl{row})" for row in range(WORDS)]
    lines = preamble(title, stimulus)
    lines += ["", ".control", "save " + " ".join(saves), f"tran {GRID_NS:g}n {stimulus.end_ns:g}n 0 0.5n"]
    lines += pattern_checks(stimulus)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck():
    """All words 0, settle, all words 1, settle; the supply current is read twice a state, a decade apart."""
    stimulus = Stimulus()
    write_all(stimulus, [0] * WORDS)
    first_end = edge(len(stimulus.accesses))
    second = Stimulus()
    write_all(second, [inverse(0)] * WORDS)
    lines = preamble("standby leakage", _joined(stimulus, second, LEAKAGE_IDLE_NS))
    second_start = first_end + LEAKAGE_IDLE_NS
    second_end = second_start + WORDS * PERIOD_NS
    stop = second_end + LEAKAGE_IDLE_NS
    lines += ["", ".control", "save i(vmacro)",
              f"tran 1n {stop:g}n 0 {LEAKAGE_IDLE_NS / 100:g}n"]
    for state, end in (("0", first_end), ("1", second_end)):
        for name, after in (("early", LEAKAGE_IDLE_NS / 10), ("late", LEAKAGE_IDLE_NS - 1)):
            lines.append(f"meas tran current{state}_{name} find i(vmacro) at={end + after:g}n")
        lines += [f"let leak{state} = -current{state}_late * 1e9 / {WORDS * BITS}",
                  f"let drift{state} = abs(current{state}_late - current{state}_early) / abs(current{state}_late)"]
    lines += ["let settled = (drift0 lt 0.02) and (drift1 lt 0.02)",
              "let leakage = 0.5 * (leak0 + leak1 + abs(leak0 - leak1))",
              'echo "leak0_na = $&leak0"', 'echo "leak1_na = $&leak1"',
              'echo "drift0 = $&drift0"', 'echo "drift1 = $&drift1"',
              'echo "settled = $&settled"', 'echo "leakage_na = $&leakage"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def _joined(first, second, gap_ns):
    """The accesses of both, with idle cycles between them that stand for a stopped clock."""
    joined = Stimulus()
    joined.accesses = first.accesses + [("stop", 0, 0, first.trim)] * round(gap_ns / PERIOD_NS) + second.accesses
    return joined


def energy_deck():
    """Supply energy of one read and one write, each changing every Q or every stored bit."""
    stimulus = Stimulus()
    stimulus.write(5, checkerboard(5))
    stimulus.write(6, checkerboard(6))
    stimulus.read(5, checkerboard(5))
    read_cycle = len(stimulus.accesses)
    stimulus.read(6, checkerboard(6))
    write_cycle = len(stimulus.accesses)
    stimulus.write(5, checkerboard(6))
    stimulus.idle()
    lines = preamble("read and write energy", stimulus)
    lines += ["", ".control", "save i(vmacro) v(vdd)", f"tran 20p {stimulus.end_ns:g}n 0 0.2n"]
    for name, cycle in (("read", read_cycle), ("write", write_cycle)):
        lines.append(f"meas tran charge_{name} integ i(vmacro) from={edge(cycle):g}n to={edge(cycle + 1):g}n")
        lines.append(f"meas tran supply_{name} avg v(vdd) from={edge(cycle):g}n to={edge(cycle + 1):g}n")
        lines.append(f"let {name}_energy = -charge_{name} * supply_{name} * 1e12")
    lines += ['echo "read_pj = $&read_energy"', 'echo "write_pj = $&write_energy"', ".endc", ".end", ""]
    return "\n".join(lines)


def write_all(stimulus, values):
    for word, value in enumerate(values):
        stimulus.write(word, value)


def read_all(stimulus, values):
    for word, value in enumerate(values):
        stimulus.read(word, value)


def render():
    """Every bench this script writes, by name."""
    decks = {}

    board = [checkerboard(word) for word in range(WORDS)]
    stimulus = Stimulus()
    write_all(stimulus, board)
    read_all(stimulus, board)
    decks["checkerboard"] = pattern_deck("checkerboard", stimulus)

    # Write the checkerboard first so that each word is overwritten with its inverse, and read it at once
    stimulus = Stimulus()
    write_all(stimulus, board)
    for word, value in enumerate(board):
        stimulus.write(word, inverse(value))
        stimulus.read(word, inverse(value))
    decks["inverse"] = pattern_deck("inverse checkerboard", stimulus)

    diagonal = [1 << word for word in range(WORDS)]
    stimulus = Stimulus()
    write_all(stimulus, diagonal)
    read_all(stimulus, diagonal)
    decks["walking"] = pattern_deck("diagonal walking one", stimulus)

    decks["leakage"] = leakage_deck()
    decks["energy"] = energy_deck()
    return decks


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    for name, text in render().items():
        target = root / "benches" / f"{name}.sp"
        target.write_text(text)
        print(f"wrote {target.relative_to(root)}")


if __name__ == "__main__":
    main()
