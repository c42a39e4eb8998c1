"""Input vectors of the whole-macro benches: one access a cycle at 100 MHz, inputs through kit buffers."""

WORDS = 16
BITS = 16
PERIOD_NS = 10.0
FIRST_EDGE_NS = 20.0
RAMP_NS = 10.0
RAMP_STEPS = 40
EDGE_NS = 0.1
SETUP_NS = 1.0
HOLD_NS = 0.2
TRIM_CODE = 1
QLOAD_FF = 10
PACE_RESTART_NS = (1000, 300, 100, 30, 10, 3, 1)
PACE_EDGE_NS = (2, 0.5)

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

    def restarts(self):
        """Times at which the inputs move again after a stopped clock, in ns."""
        active = [cycle for cycle, access in enumerate(self.accesses) if access[0] != "stop"]
        lead = SETUP_NS if self.setup_hold else PERIOD_NS / 2
        return [edge(later) - lead for earlier, later in zip(active, active[1:]) if later > earlier + 1]

    def paces(self, every_change=True):
        """Breakpoints ahead of each restart, and optionally ahead of every input change, in ns."""
        changes = [round(time, 6) for time, _, _, _ in self.rows()]
        points = {change - lead for change in changes for lead in PACE_EDGE_NS} if every_change else set()
        points |= {restart - lead for restart in self.restarts() for lead in PACE_RESTART_NS}
        return sorted(point for point in points if point > 0)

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
        first = {name: 0 for name in COLUMNS[1:]}
        if self.setup_hold and active:
            first.update({name: level for name, level in self.levels(active[0], 0).items() if name.startswith("TRIM")})
        found = [(0.0, 0, first, None)]
        data = 0
        for cycle in active:
            operation, word, value, _ = self.accesses[cycle]
            if operation == "write":
                data = value
            levels = self.levels(cycle, data)
            note = f"cycle {cycle}: {operation} word {word}" + f" {value:04x}" * (operation != "idle")
            last = cycle + 1 not in active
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


def preamble(title, vectors, generator="scripts/gen_benches.py", include=".include ../cells/sram16x16.sp", paces=(),
             ramp=True):
    """Supply ramp, inputs from the vector file through kit buffers, the macro and its output loads."""
    pins = " ".join(INPUTS) + " " + " ".join(f"Q{n}" for n in range(BITS))
    sources = " ".join(f"{name}_VECTOR" for name in COLUMNS)
    edges = " ".join(f"{name}_SRC" for name in COLUMNS)
    lines = [
        f"* {title}",
        f"* Generated by {generator}; edit the script, not this file.",
        include,
        "",
        "* supply of the macro; the input buffers stand for logic that is already powered, on a supply",
        "* of their own so that the macro's current is measured alone",
    ]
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
    lines += ["Vbuffers VDDIO 0 {vdd}", ""]
    lines += [
        "* inputs from the vector file, with real edges, through kit buffers",
        f"Avectors [{sources}] vectors",
        f'.model vectors d_source(input_file="{vectors}")',
        f"Aedges [{sources}] [{edges}] edges",
        f".model edges dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE_NS:g}n t_fall={EDGE_NS:g}n)",
    ]
    for name in INPUTS:
        lines.append(f"Xbuf{name.lower()} {name} {name}_SRC VDDIO 0 sg13g2_buf_4")
    if paces:
        lines += ["", "* breakpoints that shorten the time step ahead of input changes",
                  "* The deck takes a long maximum step so that the clock can stop for a long standby, and these",
                  "* bring the step down before the inputs move again.",
                  "Vpace PACE 0 pwl(0 0 " + " ".join(f"{point:g}n 0" for point in paces) + ")",
                  "Rpace PACE 0 1meg"]
    lines += ["", "* macro and its loads", f"Xdut {pins} VDD 0 sram16x16"]
    lines += [f"Cq{n} Q{n} 0 {QLOAD_FF}f" for n in range(BITS)]
    return lines
