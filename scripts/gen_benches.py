#!/usr/bin/env python3
"""Types out the whole-macro pattern, leakage and energy benches and their vector files under benches/."""

import pathlib
import tomllib

from stimulus import BITS, PACE_GHZ, PERIOD_NS, WORDS, Stimulus, checkerboard, edge, inverse, preamble

GENERATOR = "scripts/gen_benches.py"
CONFIG = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "sram16x16.toml"
# A step of 0.5 ns stopped ngspice on 'timestep too small' at ss_1p08V_m40C (doc/notes/benches.md)
MAX_STEP_NS = 0.1
STANDBY_MAX_STEP_NS = 500.0
LEAKAGE_MAX_STEP_NS = 200.0
RETENTION_STANDBY_NS = 50000.0
LEAKAGE_STANDBY_NS = 50000.0
LEAKAGE_PARKED_NS = 20000.0
CPU_SECONDS = "shell python3 $ROOT/scripts/cpu_seconds.py"


def column_is_drawn(config=CONFIG):
    """Whether the configuration simulates the extracted column in place of its schematic."""
    with open(config, "rb") as stream:
        cells = tomllib.load(stream).get("cell", [])
    return any(cell.get("name") == "column" and "layout" in cell for cell in cells)


def initial_words(stored, drawn):
    """Initial conditions that store a value in every word, in place of writes that a bench does not test."""
    # Name each node as the netlist that runs has it. signoff maps a schematic name onto the extracted
    # net only one level below the deck (xcolumn0.xcell0.q), and ngspice stops on an .ic of an unknown node.
    lines = ["", "* start with the words stored, in place of writes that this bench does not test"]
    for word, value in sorted(stored.items()):
        nodes = []
        for bit in range(BITS):
            cell = f"xdut.xcolumn{bit}.xcell{word}" + ("_" if drawn else ".")
            high, low = ("{vdd}", "0") if (value >> bit) & 1 else ("0", "{vdd}")
            nodes += [f"v({cell}q)={high}", f"v({cell}qb)={low}", f"v({cell}q2)={low}"]
        lines += [".ic " + " ".join(nodes[start:start + 6]) for start in range(0, len(nodes), 6)]
    return lines


def transient(step, end_ns, max_step_ns, paced):
    """A transient that runs once more with half the step if ngspice stops on its time step."""
    # ngspice stops on 'timestep too small' now and then in a whole-macro deck at reltol 1e-3, after a
    # Newton step that leaves the matrix singular; a shorter step takes another path past that point.
    retry = "alterparam pace_ghz = {:g}".format(2 * PACE_GHZ) if paced else None
    lines = [f"tran {step} {end_ns:g}n 0 {max_step_ns:g}n",
             "let reached = time[length(time) - 1]",
             f"if reached lt {(end_ns - 0.01) * 1e-9:.10g}",
             '  echo "ngspice stopped at $&reached s; running the transient again with half the step"']
    lines += [f"  {retry}"] if retry else []
    lines += ["  reset", f"  tran {step} {end_ns:g}n 0 {max_step_ns / 2:g}n", "end"]
    return lines


def pattern_deck(name, title, stimulus, drawn=False):
    """The macro under the vectors; scripts/pattern_check.py judges the waveforms."""
    # A deck with a standby takes a long maximum step and the pacing source
    standby = len(stimulus.active_spans()) > 1
    step = STANDBY_MAX_STEP_NS if standby else MAX_STEP_NS
    probes = (["v(vdd)", "v(xdut.vssa)"] + [f"v(q{bit})" for bit in range(BITS)]
              + [f"v(xdut.wl{row})" for row in range(WORDS)])
    lines = preamble(title, stimulus, GENERATOR, ramp=not stimulus.stored, pace=standby)
    if stimulus.stored:
        lines += initial_words(stimulus.stored, drawn)
    lines += ["", ".control", "save " + " ".join(probes)]
    lines += transient("50p", stimulus.end_ns, step, standby)
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "wrdata pattern.waves " + " ".join(probes),
              CPU_SECONDS, ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(name):
    """Every word 0, then every word 1, each read back once and held with the clock stopped until VSSA settles; the worst state counts."""
    # A read of word 15 leaves Q at the stored value. Each standby first keeps A and D at the last
    # access's levels, then parks them at word 0 and the complement of the stored data, so every
    # address and data register's master holds the other value from its slave.
    stimulus = Stimulus()
    standbys = []
    for stored in (0, inverse(0)):
        write_all(stimulus, [stored] * WORDS)
        stimulus.read(WORDS - 1, stored)
        held = edge(len(stimulus.accesses))
        stimulus.stop(LEAKAGE_STANDBY_NS)
        parked = edge(len(stimulus.accesses)) - PERIOD_NS / 2
        stimulus.park(0, inverse(stored))
        stimulus.stop(LEAKAGE_PARKED_NS - PERIOD_NS)
        standbys.append((f"{stored & 1}", held, parked))
    lines = preamble("standby leakage", stimulus, GENERATOR, pace=True)
    lines += ["", ".control", "save i(vmacro) v(xdut.vssa)"]
    lines += transient("1n", edge(len(stimulus.accesses)), LEAKAGE_MAX_STEP_NS, True)
    states = []
    for value, held, parked in standbys:
        # Read each state 1 ns before the inputs move, and half way through a held standby for its drift
        for state, early, late in ((value, held + LEAKAGE_STANDBY_NS / 2, parked - 1),
                                   (f"{value}_parked", parked + LEAKAGE_PARKED_NS / 2, parked + LEAKAGE_PARKED_NS - 1)):
            for moment, at in (("early", early), ("late", late)):
                lines.append(f"meas tran current{state}_{moment} find i(vmacro) at={at:g}n")
            lines.append(f"meas tran vssa{state} find v(xdut.vssa) at={late:g}n")
            lines += [f"let leak{state} = -current{state}_late * 1e9 / {WORDS * BITS}",
                      f"let drift{state} = abs(current{state}_late - current{state}_early) / abs(current{state}_late)",
                      f"let vssa{state}_mv = vssa{state} * 1e3"]
            states.append(state)
    lines.append(f"let leakage = leak{states[0]}")
    lines += [f"let leakage = 0.5 * (leakage + leak{state} + abs(leakage - leak{state}))" for state in states[1:]]
    lines.append("let settled = " + " and ".join(f"(drift{state} lt 0.02)" for state in states))
    lines += [f'echo "leak{state}_na = $&leak{state}"' for state in states]
    lines += [f'echo "vssa{state}_mv = $&vssa{state}_mv"' for state in states]
    lines += [f'echo "drift{state} = $&drift{state}"' for state in states]
    lines += ['echo "settled = $&settled"', 'echo "leakage_na = $&leakage"', CPU_SECONDS, ".endc", ".end", ""]
    return stimulus, "\n".join(lines)


def energy_deck(name):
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
    lines = preamble("read and write energy", stimulus, GENERATOR)
    lines += ["", ".control", "save i(vmacro) v(vdd)"]
    lines += transient("20p", stimulus.end_ns, MAX_STEP_NS, False)
    for operation, cycle in (("read", read_cycle), ("write", write_cycle)):
        lines.append(f"meas tran charge_{operation} integ i(vmacro) from={edge(cycle):g}n to={edge(cycle + 1):g}n")
        lines.append(f"meas tran supply_{operation} avg v(vdd) from={edge(cycle):g}n to={edge(cycle + 1):g}n")
        lines.append(f"let {operation}_energy = -charge_{operation} * supply_{operation} * 1e12")
    lines += ['echo "read_pj = $&read_energy"', 'echo "write_pj = $&write_energy"', CPU_SECONDS, ".endc", ".end", ""]
    return stimulus, "\n".join(lines)


def write_all(stimulus, values):
    for word, value in enumerate(values):
        stimulus.write(word, value)


def read_all(stimulus, values):
    for word, value in enumerate(values):
        stimulus.read(word, value)


def patterns():
    """The stimulus of each pattern bench by name, with its title."""
    board = [checkerboard(word) for word in range(WORDS)]
    found = {}

    # Write the checkerboard, stop the clock until VSSA settles, and read it back
    # Its inputs change at the setup and hold limits and are inverted between, so it carries the
    # setup and hold rows. The inverse and walking decks change theirs at the falling clock edge,
    # because the inverted inputs cost about a quarter more processor time a cycle.
    # The walking one already reads every word right after a run of writes, so one read-back,
    # after the standby, covers the write, the retention and the read at 100 MHz.
    stimulus = Stimulus(setup_hold=True)
    write_all(stimulus, board)
    stimulus.stop(RETENTION_STANDBY_NS)
    read_all(stimulus, board)
    found["checkerboard"] = ("checkerboard with retention", stimulus)

    # Overwrite each word of a stored checkerboard with its inverse, and read it at once
    stimulus = Stimulus(stored=dict(enumerate(board)))
    stimulus.read(0, board[0])
    for word, value in enumerate(board):
        stimulus.write(word, inverse(value))
        stimulus.read(word, inverse(value))
    found["inverse"] = ("inverse checkerboard", stimulus)

    diagonal = [1 << word for word in range(WORDS)]
    stimulus = Stimulus()
    write_all(stimulus, diagonal)
    read_all(stimulus, diagonal)
    found["walking"] = ("diagonal walking one", stimulus)
    return found


def render():
    """Every file this script writes, by its name under benches/."""
    files = {}
    drawn = column_is_drawn()
    for name, (title, stimulus) in patterns().items():
        files[f"{name}.sp"] = pattern_deck(name, title, stimulus, drawn)
        files[f"{name}.vec"] = stimulus.vectors(title, GENERATOR)
    for name, title, make in (("leakage", "standby leakage", leakage_deck), ("energy", "read and write energy", energy_deck)):
        stimulus, files[f"{name}.sp"] = make(name)
        files[f"{name}.vec"] = stimulus.vectors(title, GENERATOR)
    return files


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    for name, text in render().items():
        target = root / "benches" / name
        target.write_text(text)
        print(f"wrote {target.relative_to(root)}")


if __name__ == "__main__":
    main()
