"""Input vectors of the whole-macro benches: one access a cycle at 100 MHz."""

WORDS = 16
BITS = 16
PERIOD_NS = 10.0
FIRST_EDGE_NS = 20.0
RAMP_NS = 10.0
RAMP_STEPS = 40
EDGE_NS = 0.1
SOURCE_OHMS = 1000
SETUP_NS = 1.0
HOLD_NS = 0.2
TRIM_CODE = 1
QLOAD_FF = 10
# The pacing source holds the time step near 0.1 ns while the clock runs (doc/notes/benches.md)
PACE_GHZ = 1.0
PACE_LEAD_NS = 100.0
PACE_TRAIL_NS = 20.0
PACE_RAMP_NS = 10.0

# Vector columns, most significant bit first so that a row reads like the hex values
COLUMNS = (["CLK", "EN", "WE"] + [f"A{n}" for n in reversed(range(4))] + [f"D{n}" for n in reversed(range(BITS))]
           + [f"TRIM{n}" for n in reversed(range(3))])
INPUTS = ["CLK", "EN", "WE"] + [f"A{n}" for n in range(4)] + [f"D{n}" for n in range(BITS)] + ["TRIM0", "TRIM1", "TRIM2"]
SAMPLED = ["EN", "WE"] + [f"A{n}" for n in range(4)] + [f"D{n}" for n in range(BITS)]


def checkerboard(word):
    return sum(((word + bit) % 2) << bit for bit in range(BITS))


def inverse(value):
    return value ^ ((1 << BITS) - 1)


def bits_of(value):
    return [(value >> bit) & 1 for bit in range(BITS)]


def edge(cycle):
    """Time of the rising clock edge that starts a cycle, in ns."""
    return FIRST_EDGE_NS + cycle * PERIOD_NS


class Stimulus:
    """A list of accesses, one a cycle, and the input vectors that make them."""

    def __init__(self, trim=TRIM_CODE, stored=None, setup_hold=False):
        self.accesses = []
        self.trim = trim
        self.stored = dict(stored or {})
        self.setup_hold = setup_hold

    def write(self, word, value):
        self.accesses.append(("write", word, value, self.trim))

    def read(self, word, value):
        self.accesses.append(("read", word, value, self.trim))

    def idle(self):
        """A clock edge with EN low."""
        self.accesses.append(("idle", 0, 0, self.trim))

    def stop(self, duration_ns):
        """Stop the clock for a whole number of cycles."""
        self.accesses += [("stop", 0, 0, self.trim)] * round(duration_ns / PERIOD_NS)

    def park(self, word, data):
        """Move A and D to new levels with the clock stopped low and EN and WE low, as an idle bus does."""
        self.accesses.append(("park", word, data, self.trim))

    def active_spans(self):
        """Start and end of each run of clocked cycles, in ns, from the first input change to the last edge."""
        active = [cycle for cycle, access in enumerate(self.accesses) if access[0] != "stop"]
        lead = SETUP_NS if self.setup_hold else PERIOD_NS / 2
        spans = []
        for cycle in active:
            if spans and cycle == spans[-1][1] + 1:
                spans[-1][1] = cycle
            else:
                spans.append([cycle, cycle])
        return [(max(edge(first) - lead, 0.0), edge(last) + PERIOD_NS) for first, last in spans]

    def pace(self):
        """Points of the pacing source's gate: on while the clock runs, off through each stopped stretch."""
        points = [(0.0, 1)]
        spans = self.active_spans()
        # Each stretch between two spans, and the stretch after the last one if the deck ends stopped
        gaps = [(end, start - PACE_LEAD_NS) for (_, end), (start, _) in zip(spans, spans[1:])]
        gaps += [(spans[-1][1], None)] if spans else []
        for end, on in gaps:
            off = end + PACE_TRAIL_NS
            if on is None:
                if self.end_ns - off > 2 * PACE_RAMP_NS:
                    points += [(off, 1), (off + PACE_RAMP_NS, 0)]
            elif on - off > 2 * PACE_RAMP_NS:
                points += [(off, 1), (off + PACE_RAMP_NS, 0), (on - PACE_RAMP_NS, 0), (on, 1)]
        return points

    def waveforms(self):
        """Piecewise-linear points of every input by name, each change an edge of EDGE_NS."""
        rows = self.rows()
        found = {}
        for name in INPUTS:
            level = rows[0][1] if name == "CLK" else rows[0][2][name]
            points = [(0.0, level)]
            for time, clock, levels, _ in rows[1:]:
                value = clock if name == "CLK" else levels[name]
                if value != level:
                    points += [(time, level), (time + EDGE_NS, value)]
                    level = value
            found[name] = points
        return found

    @property
    def end_ns(self):
        return edge(len(self.accesses)) + 1.0

    def levels(self, cycle, data):
        """Input levels of one cycle by name; data is held after a write, as a bus would."""
        operation, word, value, trim = self.accesses[cycle]
        levels = {"EN": int(operation in ("read", "write")), "WE": int(operation == "write")}
        levels.update({f"A{bit}": (word >> bit) & 1 for bit in range(4)})
        levels.update({f"D{bit}": (data >> bit) & 1 for bit in range(BITS)})
        levels.update({f"TRIM{bit}": (trim >> bit) & 1 for bit in range(3)})
        return levels

    def rows(self):
        """Every change of the inputs as (time in ns, clock, levels by name, note), the first at 0."""
        def toggled(levels):
            return {name: level ^ (name in SAMPLED) for name, level in levels.items()}

        active = [cycle for cycle, access in enumerate(self.accesses) if access[0] != "stop"]
        clocked = [cycle for cycle in active if self.accesses[cycle][0] != "park"]
        first = {name: 0 for name in COLUMNS[1:]}
        if self.setup_hold and active:
            first.update({name: level for name, level in self.levels(active[0], 0).items() if name.startswith("TRIM")})
        found = [(0.0, 0, first, None)]
        data = 0
        for cycle in active:
            operation, word, value, _ = self.accesses[cycle]
            if operation == "park":
                note = f"cycle {cycle}: clock stopped, A and D parked at word {word} {value:04x}"
                found.append((edge(cycle) - PERIOD_NS / 2, 0, self.levels(cycle, value), note))
                continue
            if operation == "write":
                data = value
            levels = self.levels(cycle, data)
            note = f"cycle {cycle}: {operation} word {word}" + f" {value:04x}" * (operation != "idle")
            last = cycle + 1 not in clocked
            if self.setup_hold:
                # The clock stops with EN and WE low, the other inputs toggled as after any edge
                after = toggled(levels)
                if last:
                    after.update(EN=0, WE=0)
                found += [(edge(cycle) - SETUP_NS, 0, levels, note), (edge(cycle), 1, levels, None),
                          (edge(cycle) + HOLD_NS, 1, after, None),
                          (edge(cycle) + PERIOD_NS / 2, 0, after, "clock stopped" if last else None)]
            else:
                found += [(edge(cycle) - PERIOD_NS / 2, 0, levels, note), (edge(cycle), 1, levels, None)]
                if last:
                    found.append((edge(cycle) + PERIOD_NS / 2, 0, {**levels, "EN": 0, "WE": 0}, "clock stopped"))
        return found

    def vectors(self, title, generator):
        """The vector file: a row at each change, with each access stated above its own rows."""
        def row(time_ns, clock, levels):
            states = [f"{clock}s"] + [f"{levels[name]}s" for name in COLUMNS[1:]]
            return f"{time_ns:g}e-9 " + " ".join(states)

        lines = [f"* {title}", f"* Generated by {generator}; edit the script, not this file."]
        if self.setup_hold:
            lines.append(f"* inputs valid from {SETUP_NS:g} ns before to {HOLD_NS:g} ns after each rising edge, inverted between")
        lines.append("* time CLK EN WE A3-A0 D15-D0 TRIM2-TRIM0")
        lines += [f"* stored word {word} {value:04x}" for word, value in sorted(self.stored.items())]
        for time, clock, levels, note in self.rows():
            if note:
                lines.append(f"* {note}")
            lines.append(row(time, clock, levels))
        return "\n".join(lines) + "\n"


def pwl(points, high="{vdd}"):
    """A piecewise-linear source's values, a few points a line."""
    values = [f"{time:.9g}n {high if level else 0}" for time, level in points]
    lines = [" ".join(values[start:start + 8]) for start in range(0, len(values), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def preamble(title, stimulus, generator="scripts/gen_benches.py", include=".include ../cells/sram16x16.sp", ramp=True,
             pace=False):
    """Supply ramp, inputs from the stimulus through a source resistance, the macro and its output loads."""
    pins = " ".join(INPUTS) + " " + " ".join(f"Q{n}" for n in range(BITS))
    lines = [f"* {title}", f"* Generated by {generator}; edit the script, not this file.", include, "", "* macro supply"]
    if ramp:
        lines += [
            "* The ramp is cut into short segments because their breakpoints keep the time step small while",
            "* the macro powers up; a plain ramp under a long maximum step stopped on 'timestep too small' at ff.",
            "Vmacro VDD 0 pwl(" + " ".join(f"{RAMP_NS * step / RAMP_STEPS:g}n {{{step / RAMP_STEPS:g}*vdd}}"
                                           for step in range(RAMP_STEPS + 1)) + ")"]
    else:
        lines += [
            "* Up from the start, because a ramp from 0 V would lose the words that the initial conditions store.",
            "Vmacro VDD 0 {vdd}"]
    lines += ["", f"* inputs, {EDGE_NS:g} ns edges through {SOURCE_OHMS / 1000:g} kOhm"]
    for name, points in stimulus.waveforms().items():
        lines += [f"V{name.lower()} {name}_SRC 0 {pwl(points)}", f"R{name.lower()} {name}_SRC {name} {SOURCE_OHMS / 1000:g}k"]
    if pace:
        lines += ["", "* pacing source, apart from the macro",
                  "* ngspice keeps one maximum step for a whole transient, and the standby needs a long one. A step",
                  "* of 0.5 ns while the clock runs stopped ngspice on 'timestep too small' at ss_1p08V_m40C, so the",
                  "* truncation error of Cpace holds the step near 0.1 ns until the gate turns the sine off.",
                  "* At 0.5 GHz the leakage deck stopped at ff_1p32V_85C; 1 GHz ran through (doc/notes/benches.md).",
                  f".param pace_ghz={PACE_GHZ:g}",
                  f"Vpace_on PACE_ON 0 {pwl(stimulus.pace(), high='1')}",
                  "Bpace PACE 0 V = v(PACE_ON) * sin(6.283185307e9 * {pace_ghz} * time)",
                  "Cpace PACE 0 1p"]
    lines += ["", "* macro and its loads", f"Xdut {pins} VDD 0 sram16x16"]
    lines += [f"Cq{n} Q{n} 0 {QLOAD_FF}f" for n in range(BITS)]
    return lines
