#!/usr/bin/env python3
# Model bench

import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy
import scipy.optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import access_march  # noqa: E402
import march  # noqa: E402
import model  # noqa: E402
from stimulus import BITS, RAMP_NS, RAMP_STEPS, Stimulus, edge, inverse  # noqa: E402

CURRENT_SEED = 11
CURRENT_SAMPLES = 64
OFFSET_SEED = 12
OFFSET_SAMPLES = 24
OFFSET_SPAN_MV = 48.0
OFFSET_HALVINGS = 7
# A 5 ps step moves a flip point by at most one 0.25 mV grid step in the sa_offset bench, far below a sigma
OFFSET_STEP_PS = 5
OFFSET_END_NS = 1.6
# Bitlines of the offset search stand this far below VDD, as in the sa_offset bench
OFFSET_DROP_V = 0.07
# Bitlines of the capacitance run stand this far below VDD, inside the split of a read
PROBE_DROP_V = 0.05
PROBE_HZ = 1e6
SOURCE_OHMS = 1000
EDGE_NS = 0.05
RETRY_RELTOL = 1e-4
OTHER_COLUMNS = 15
IDLE_ROWS = 15

# Wire estimate of VSSA in the top level, to which the deck adds the extracted VSSA wire of 16 columns
VSSA_WIRE_FF = 20
# Lines of a row, and the row whose extracted wire loads the deck's rows
ROW_NETS = ("wl", "rwl", "fb", "vddw")
ROW = 15
# The load amplifiers' BLB stands this far below their BL, so that none of them hangs when SAE rises
LOAD_SPLIT_V = 0.03
# Only this code's SAE carries the real amplifiers; the others take its SAET to SAE delay
LOADED_CODE = 0

# Stimulus of the block runs (ns): write 0 into row A, read rows A and B
PRECHARGE_OFF = [(1.0, 6.0), (10.0, 14.0)]
WRITE_WINDOW = [(1.0, 5.8)]
WRITE_PULSE = [(1.3, 5.3)]
ACCESS = [(10.0, 13.0)]
ACTIVE = [(0.5, 14.0)]
READ_NS = 10.5
PATHS_END_NS = 14.0
WRITTEN_AT_NS = 10.0
# The read current is settled this long after the row pulse start, and checked a little earlier
SETTLED_NS = (1.6, 1.8)
SETTLING_NS = (1.3, 1.5)
FIT_POINTS = 41

# The whole macro writes word 15 and reads it, then its complement, as the access bench does
MACRO_WORD = 15
MACRO_PATTERN = 0xFFFF
MACRO_LIBRARY_CELLS = ("row_decoder", "array_bias")
MACRO_READ_CYCLE = 3
REPLICA_NODES = ("q", "qb", "q2")

COPIES = {
    "model_decode_done": ("ACC DEC_DONE DEC_REPLICA VDD VSS", ("XDD", "CDD")),
    "model_write_window_gate": ("ACC DEC_DONE WER WRWB VDD VSS", ("XWRWG",)),
    "model_row_pulse": ("ACC RD DEC_DONE RDP VDD VSS", ("XRDPG", "XRDPD")),
    "model_replica_start": ("DEC_REPLICA RD RWLR VDD VSS", ("XRWLRG", "XRWLRD")),
    "model_sense_enable": ("SAET RD SAE VDD VSS", ("XSAEG", "XSAE1", "XSAE2", "XSAED")),
}
# The write window's driver and its FB trail, which leave WRW to drift up through the trail's holder in a read
WINDOW_DRIVER = ("model_write_window", "WRWB TRL WRW VDD VSS", ("XWRWD",))
WINDOW_TRAIL = ("model_write_trail", "ACCB TRL VDD VSS", ("XTRL",))


class BenchError(Exception):
    """A simulation failed or a figure cannot be read."""


class TimeStepStop(BenchError):
    """ngspice stopped a transient on its time step."""


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def number(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise BenchError(f"'{text}' is not a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
             "a": 1e-18, None: 1.0}[found.group(2)]
    return float(found.group(1)) * scale


def subckt(text, name):
    """The lines of one subcircuit, continuations joined, from its .subckt line to its .ends."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise BenchError(f"the netlist has no subcircuit {name}")


def wire_ff(column, net):
    """Sum of the capacitors of the column netlist that touch one net."""
    total = 0.0
    for line in column:
        words = line.split()
        if words and words[0][0].lower() == "c" and net in (words[1].lower(), words[2].lower()):
            total += number(words[3])
    return total * 1e15


def copies(control):
    """Subcircuits made of the control's own read pulse, replica word line and SAE drivers."""
    text = []
    for name, (ports, prefixes) in COPIES.items():
        devices = [line.split("$")[0].strip() for line in control if line.upper().startswith(prefixes)]
        if not devices:
            raise BenchError(f"the control has no devices {', '.join(prefixes)}")
        text += [f".subckt {name} {ports}", *devices, f".ends {name}"]
    return "\n".join(text)


def window_copies(control, timer):
    """Subcircuits made of the control's own write window driver and the write timer's FB trail.
    The trail takes the driver's pull-down away through every access, so WRW drifts up from 0 V in a read and
    weakens the rows' FB restore, which lets FB couple higher with the word lines."""
    text = []
    for lines, (name, ports, prefixes) in ((control, WINDOW_DRIVER), (timer, WINDOW_TRAIL)):
        devices = [line.split("$")[0].strip() for line in lines if line.upper().startswith(prefixes)]
        if not devices:
            raise BenchError(f"the netlist has no devices {', '.join(prefixes)}")
        text += [f".subckt {name} {ports}", *devices, f".ends {name}"]
    return "\n".join(text)


def inverted_pwl(spans):
    points = ["0 {vdd}"]
    for start, stop in spans:
        points += [f"{start:g}n {{vdd}}", f"{start + EDGE_NS:g}n 0", f"{stop:g}n 0", f"{stop + EDGE_NS:g}n {{vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def upper_level(name):
    """A level above the leaf cells, without its .include lines, since the leaf cells come from signoff."""
    return re.sub(r"(?im)^\s*\.include.*$", "", (ROOT / "cells" / f"{name}.sp").read_text())


def header(text, mismatch=False, seed=None, reltol=None):
    """The corner's header with the MOS models nominal or with mismatch, and a fixed seed of our own."""
    text = re.sub(r"(?im)^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_[a-z]{2})_mismatch\s*$", r"\1", text)
    if mismatch:
        text, count = re.subn(r"(?im)^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_[a-z]{2})\s*$", r"\1_mismatch", text)
        if count != 1:
            raise BenchError("the header has no single MOS corner library to draw mismatch from")
    # ngspice keeps the first seed that it reads, so the header's own goes
    text = re.sub(r"(?im)^(\.options?\b.*?)\s+seed=\S+", r"\1", text)
    if reltol is not None:
        text = re.sub(r"(?im)^(\.options?\b.*?\breltol=)\S+", lambda found: f"{found.group(1)}{reltol:g}", text)
    if seed is not None:
        text = text.rstrip("\n") + f"\n.option seed={seed}\n"
    return text


def pwl(spans, high="{vdd}"):
    points = ["0 0"]
    for start, stop in spans:
        points += [f"{start:g}n 0", f"{start + EDGE_NS:g}n {high}", f"{stop:g}n {high}", f"{stop + EDGE_NS:g}n 0"]
    return "pwl(" + " ".join(points) + ")"


def source(name, spans):
    """A plain source through the project's source resistance."""
    return [f"V{name} {name}_src 0 {pwl(spans)}", f"R{name} {name}_src {name} {SOURCE_OHMS:g}"]


def row_wire(column, row=ROW):
    """Extracted wire of one column on a row's four lines, in fF by pair of line names, 0 for every other net.
    The lines couple to each other about as much as to ground, and FB and VDDW are held only by small devices."""
    lines = {f"{net}{row}": net for net in ROW_NETS}
    wire = {}
    for line in column:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        ends = [lines.get(word.lower(), "0") for word in words[1:3]]
        if ends == ["0", "0"]:
            continue
        pair = tuple(sorted(ends, key=lambda end: (end == "0", end)))
        wire[pair] = wire.get(pair, 0.0) + number(words[3]) * 1e15
    if not all(any(net in pair for pair in wire) for net in ROW_NETS):
        raise BenchError(f"the column has no wire on one of the lines of row {row}")
    return wire


def row_wire_lines(wire, suffix):
    """Wire of every column on one row of the deck."""
    lines = []
    for index, ((first, second), ff) in enumerate(sorted(wire.items())):
        other = "0" if second == "0" else f"{second}{suffix}"
        lines.append(f"Cw{suffix}{index} {first}{suffix} {other} {ff * model.COLUMNS:.6g}f")
    return lines


def row_cells(suffix, state):
    """Cells of the other columns on a row, bitlines precharged, each holding the row's value."""
    lines = []
    for column in range(OTHER_COLUMNS):
        name = f"xload{suffix}{column}"
        lines += [f"X{name[1:]} vdd vdd wl{suffix} rwl{suffix} fb{suffix} vddw{suffix} vdd vssa{suffix} 0 cell7t",
                  f".ic v({name}.q)={state} v({name}.qb)=0 v({name}.q2)=0"]
    return lines


def array_ground(suffix, load_ff):
    """An array ground of its own, with the macro's footer, on, and the wire of the whole array."""
    return [f"Xbias{suffix} act vssa{suffix} vdd 0 array_bias", f"Cvssa{suffix} vssa{suffix} 0 {load_ff:.6g}f"]


def sense_wired(amplifier, column):
    """The sense amplifier with one column's extracted SAE wire, coupled to the amplifier's own nodes as drawn.
    The wire couples mostly to MIDT, MIDC, OUTT and OUTC, which rise with SAE until the latch fires."""
    ports = amplifier[0].split()[2:]
    lines = [f".subckt model_sense_wired {' '.join(ports)}", *(line.split("$")[0].rstrip() for line in amplifier[1:-1])]
    found = 0
    for line in column:
        words = line.split()
        if not words or words[0][0].lower() != "c" or "sae" not in (words[1].lower(), words[2].lower()):
            continue
        other = words[2] if words[1].lower() == "sae" else words[1]
        if other.lower().startswith("xsense_"):
            other = other[len("xsense_"):]
        elif other.upper() not in ("VDD", "VSS"):
            other = "VSS"
        found += 1
        lines.append(f"Cwire{found} SAE {other} {number(words[3]) * 1e15:.6g}f")
    if not found:
        raise BenchError("the column has no SAE wire")
    return lines + [".ends model_sense_wired"]


def sense_loads(name):
    """The 15 amplifiers that the deck does not hold, each with its SAE wire, inputs split as in a read."""
    return [f"Xload{name}_{column} vdd splitref {name} loadq{name}_{column} vdd 0 model_sense_wired"
            for column in range(OTHER_COLUMNS)]


class Run:
    """One ngspice batch run in the bench's folder."""

    def __init__(self, folder, name, lines):
        self.folder, self.name = folder, name
        self.deck = folder / f"{name}.sp"
        self.deck.write_text("\n".join(lines + [".end", ""]))

    def simulate(self):
        log = self.folder / f"{self.name}.log"
        # wait4 gives this run's own processor time, since the offset search runs beside the paths
        with log.open("w") as output:
            process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT)
            _, status, used = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        progress(f"{self.name}: {used.ru_utime + used.ru_stime:.1f} s of processor time")
        text = log.read_text()
        if re.search(r"(?i)timestep too small", text):
            raise TimeStepStop(f"ngspice stopped on its time step in {self.deck}")
        if process.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|"
                                              r"no such vector|unknown model type|could not find", text):
            raise BenchError(f"ngspice failed on {self.deck}; see {log}")
        return text


def printed(text, names):
    """Values that the log prints as 'name = value', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise BenchError(f"the log prints {name} {len(found)} times")
        values[name] = number(found[0])
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is not finite")
    return values


def waves(path):
    """Columns written by wrdata, read as the access march reads them."""
    try:
        return march.load(path)
    except march.MarchError as error:
        raise BenchError(str(error)) from None


def crossing(time, wave, level, after, rising=True):
    """First crossing of level after a moment, interpolated."""
    inside = numpy.nonzero(time >= after)[0]
    if len(inside) < 2:
        raise BenchError(f"no waveform after {after * 1e9:.3g} ns")
    above = wave[inside] > level
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        if bool(above[index + 1]) == rising:
            first, second = inside[index], inside[index + 1]
            share = (level - wave[first]) / (wave[second] - wave[first])
            return float(time[first] + share * (time[second] - time[first]))
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after * 1e9:.3g} ns")


def signal(table, name):
    try:
        return table[name]
    except KeyError:
        raise BenchError(f"the waveforms have no {name}") from None


def effective_ff(self_ff, partner_ff, coupling_ff):
    """Capacitance that a charge on one bitline sees in the split, with the other bitline floating."""
    ground, partner_ground = self_ff - coupling_ff, partner_ff - coupling_ff
    if ground <= 0 or partner_ground <= 0 or coupling_ff < 0:
        raise BenchError("the bitline capacitances are not physical")
    return self_ff + ground * coupling_ff / partner_ground


def slow_value(splits):
    """The value whose read splits less: 0 on BL or 1 on BLB."""
    if len(splits) != 2 or not all(math.isfinite(split) for split in splits):
        raise BenchError("two finite splits are needed to pick the slow side")
    return 0 if splits[0] <= splits[1] else 1


def capacitance(folder, header_text, netlist, column, vdd):
    """Bitline capacitances of the extracted column at the precharged level, from a small-signal run."""
    ports = column[0].split()[2:]
    probe = [f".subckt column_probe {' '.join(ports)} bl blb", *column[1:-1], ".ends column_probe"]
    pins = []
    for port in ports:
        name = port.upper()
        if name.startswith(("WL", "RWL", "WEN", "DATA", "SAE", "VSS")):
            pins.append("0")
        elif name == "Q":
            pins.append("q")
        else:
            pins.append("vdd")
    omega = 2 * math.pi * PROBE_HZ
    lines = ["* model bitline capacitance", f'.include "{header_text}"', f'.include "{netlist}"', *probe,
             "Vsupply vdd 0 {vdd}", "Cq q 0 10f",
             f"Vpbl pbl 0 dc {vdd - PROBE_DROP_V:g} ac 1", f"Vpblb pblb 0 dc {vdd - PROBE_DROP_V:g} ac 0",
             f"Xcolumn {' '.join(pins)} pbl pblb column_probe",
             ".control", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
             f"let bl_self_ff = -imag(i(vpbl)) / {omega:.10g} * 1e15",
             f"let bl_coupling_ff = imag(i(vpblb)) / {omega:.10g} * 1e15",
             "print bl_self_ff bl_coupling_ff",
             "alter @vpbl[acmag] = 0", "alter @vpblb[acmag] = 1",
             f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
             f"let blb_self_ff = -imag(i(vpblb)) / {omega:.10g} * 1e15",
             "print blb_self_ff", ".endc"]
    text = Run(folder, "capacitance", lines).simulate()
    return printed(text, ["bl_self_ff", "bl_coupling_ff", "blb_self_ff"])


def replica_state(folder, header_text, netlist, bias):
    """Q, QB and Q2 of a replica cell at the moment of the macro's read of the complement, after the same supply
    ramp, with the footer on as it is through the macro's accesses. Q2 charges through N3 for microseconds, so it
    is far from its operating point then."""
    ramp = " ".join(f"{RAMP_NS * step / RAMP_STEPS:g}n {{{step / RAMP_STEPS:g}*vdd}}" for step in range(RAMP_STEPS + 1))
    moment = edge(MACRO_READ_CYCLE)
    lines = ["* model replica state", f'.include "{header_text}"', f'.include "{netlist}"', upper_level("replica"),
             *bias, f"Vsupply vdd 0 pwl({ramp})", "Vidle idle_src 0 0", f"Ridle idle_src idle {SOURCE_OHMS:g}",
             f"Ract vdd act {SOURCE_OHMS:g}", "Xreplica idle idle rdone vdd vssa 0 replica",
             "Xbias act vssa vdd 0 array_bias", f"Cvssa vssa 0 {VSSA_WIRE_FF:g}f",
             ".control", f"tran 20p {moment:g}n 0 0.1n"]
    names = [f"{node}_state" for node in REPLICA_NODES]
    lines += [f"meas tran {name} find v(xreplica.xactive0.{node}) at={moment:g}n"
              for name, node in zip(names, REPLICA_NODES)]
    values = printed(Run(folder, "replica_state", lines + [".endc"]).simulate(), names)
    return {node: values[name] for name, node in zip(names, REPLICA_NODES)}


def replica_ic(code, state):
    """Initial conditions of the replica cells of one path."""
    return [".ic " + " ".join(f"v(xreplica{code}.xactive{cell}.{node})={level:.6g}" for node, level in state.items())
            for cell in range(model.COLUMNS)]


def front(path):
    """The control's dummy decode with every gate on its decode-done enables, for one path of the deck.
    The enable rises over about 0.5 ns at ss cold, and a plain 50 ps edge in its place fired the replica paths
    about 8 ps early against the macro's, so each path carries the whole front end from ACC."""
    rdp = "rdp" if path == "row" else f"rdpload{path}"
    rwlr = f"rwlrload{path}" if path == "row" else f"rwlr{path}"
    return [f"Racc{path} acc_src acc{path} {SOURCE_OHMS:g}",
            f"Xdecode{path} acc{path} dec{path} decreplica{path} vdd 0 model_decode_done",
            f"Xpulse{path} acc{path} vdd dec{path} {rdp} vdd 0 model_row_pulse",
            f"Xstart{path} decreplica{path} vdd {rwlr} vdd 0 model_replica_start",
            f"Xwindow{path} acc{path} dec{path} 0 wrwb{path} vdd 0 model_write_window_gate"]


def window(spans, accesses):
    """WRW of the rows from the control's own window driver, with WRWB and ACCB from plain sources."""
    return [f"Vwrwb wrwb_src 0 {inverted_pwl(spans)}", f"Rwrwb wrwb_src wrwb {SOURCE_OHMS:g}",
            f"Vaccb accb_src 0 {inverted_pwl(accesses)}", f"Raccb accb_src accb {SOURCE_OHMS:g}",
            "Xtrail accb trl vdd 0 model_write_trail", "Xwindow wrwb trl wrw vdd 0 model_write_window",
            "CwWRW wrw 0 5f"]


def paths_deck(header_text, netlist, control, timer, column, amplifier, bias, state):
    """Row driver, two cells on ammeters, and the replica path at every code, from one decode-done edge."""
    lines = ["* model read paths", f'.include "{header_text}"', f'.include "{netlist}"', upper_level("replica"),
             copies(control), window_copies(control, timer), *sense_wired(amplifier, column), *bias,
             "Vsupply vdd 0 {vdd}"]
    lines += source("pchb", PRECHARGE_OFF) + source("act", ACTIVE) + source("wrp", WRITE_PULSE)
    lines += window(WRITE_WINDOW, WRITE_WINDOW + ACCESS)
    lines += [f"Vacc acc_src 0 {pwl(ACCESS)}", *front("row"), "CwRDP rdp 0 5f"]

    # rows: A writes a 0 and reads it, B holds a 1 and only reads, each with the other columns' cells and wire
    lines += ["XrowA 0 rdp wrp wrw wla rwla fba vddwa vdd 0 wl_driver",
              "XrowB 0 rdp 0 wrw wlb rwlb fbb vddwb vdd 0 wl_driver"]
    lines += [f"Xidle{row} vdd rdp wrp wrw wli{row} rwli{row} fbi{row} vddwi{row} vdd 0 wl_driver"
              for row in range(IDLE_ROWS - 1)]
    wire, ground = row_wire(column), VSSA_WIRE_FF + wire_ff(column, "vssa") * model.COLUMNS
    lines += row_wire_lines(wire, "a") + row_wire_lines(wire, "b")
    lines += row_cells("a", "{vdd}") + row_cells("b", "{vdd}") + array_ground("a", ground) + array_ground("b", ground)
    lines += ["XcellA bla blba wla rwla fba vddwa vdd vssaa 0 cell7t", "Vbla bla 0 {vdd}", "Vblba blba 0 {vdd}",
              "XcellB blb_ blbb wlb rwlb fbb vddwb vdd vssab 0 cell7t", "Vblb blb_ 0 {vdd}", "Vblbb blbb 0 {vdd}",
              ".ic v(xcella.q)={vdd} v(xcella.qb)=0 v(xcella.q2)=0",
              ".ic v(xcellb.q)={vdd} v(xcellb.qb)=0 v(xcellb.q2)=0"]

    # replica path of each code, with its own SAE driver
    # Sixteen amplifiers on each of eight SAE nets cost more than the rest of the deck, so they load one code's
    # SAE only and the other codes carry one. The trim delay's output stage is the same at every code.
    lines.append(f"Vsplitref splitref 0 {{vdd-{LOAD_SPLIT_V:g}}}")
    for code in range(model.CODES):
        bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(3))
        lines += [*front(code),
                  f"Xreplica{code} rwlr{code} pchb rdone{code} vdd vssa{code} 0 replica", *array_ground(code, ground),
                  *replica_ic(code, state),
                  f"Xtrim{code} rdone{code} {bits} saet{code} vdd 0 trim_delay",
                  f"Xsae{code} saet{code} vdd sae{code} vdd 0 model_sense_enable",
                  f"Xamp{code} vdd splitref sae{code} ampq{code} vdd 0 model_sense_wired"]
        if code == LOADED_CODE:
            lines += sense_loads(f"sae{code}")

    # extracted column with its word lines low, for the bitline pair's imbalance after precharge
    idle = ["0"] * 32 + ["vdd"] * 32
    lines += [f"Xcolumn {' '.join(idle)} pchb 0 0 0 q vdd 0 0 column", "Cq q 0 10f"]
    probes = ["v(rdp)", "i(vbla)", "i(vblba)", "i(vblb)", "i(vblbb)", "v(xcella.q)", "v(xcella.q2)", "v(xcolumn.bl)",
              "v(xcolumn.blb)"]
    probes += [f"v({net}{code})" for net in ("saet", "sae") for code in range(model.CODES)]
    probes += ["v(wla)", "v(rwla)", "v(rwlr0)", "v(xrowa.wlb)", "v(xrowa.rwlb)", "v(xrowa.sel)", "v(fba)", "v(wrw)"]
    lines += [".control", "save " + " ".join(probes), f"tran 2p {PATHS_END_NS:g}n 0 10p", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7", "wrdata paths.waves " + " ".join(probes), ".endc"]
    return lines


def paths(folder, header_text, netlist, control, timer, column, amplifier, bias, vdd):
    """SAE time of each code, and charge-equivalent current and start of both reads, all from RDP."""
    state = replica_state(folder, header_text, netlist, bias)
    Run(folder, "paths", paths_deck(header_text, netlist, control, timer, column, amplifier, bias, state)).simulate()
    table = waves(folder / "paths.waves")
    time, half = signal(table, "time"), vdd / 2
    written = numpy.interp(WRITTEN_AT_NS * 1e-9, time, signal(table, "v(xcella.q)"))
    if written > half:
        raise BenchError(f"the write of 0 failed in the paths run, Q at {written:.3f} V")
    after = READ_NS * 1e-9 - 0.5e-9
    origin = crossing(time, signal(table, "v(rdp)"), half, after)
    saet = numpy.array([crossing(time, signal(table, f"v(saet{code})"), half, after) - origin
                        for code in range(model.CODES)])
    buffer = crossing(time, signal(table, f"v(sae{LOADED_CODE})"), half, after) - origin - saet[LOADED_CODE]
    sae = saet + buffer
    if sae[-1] <= sae[0]:
        raise BenchError("code 7 fires SAE no later than code 0")
    timing = {"rdp_to_rwlr_ps": crossing(time, signal(table, "v(rwlr0)"), half, after - 1e-9) - origin,
              "rdp_to_wl_ps": crossing(time, signal(table, "v(wla)"), half, after) - origin,
              "rdp_to_rwl_ps": crossing(time, signal(table, "v(rwla)"), half, after) - origin,
              "saet_to_sae_ps": buffer}
    timing = {name: value * 1e12 for name, value in timing.items()}
    wordline = origin + timing["rdp_to_wl_ps"] * 1e-12
    timing.update({"wrw_at_wl_mv": float(numpy.interp(wordline, time, signal(table, "v(wrw)"))) * 1e3,
                   "fb_peak_mv": float(numpy.max(signal(table, "v(fba)")[time >= origin])) * 1e3})
    timing.update({f"replica_{node}_mv": level * 1e3 for node, level in state.items()})
    q2 = float(numpy.interp(origin, time, signal(table, "v(xcella.q2)")))

    # Integrate each read's current from the row pulse start, less what its cell draws from the other bitline
    # A fresh 0 lifts Q2 through N3 in its read and pulls on BLB too, which costs split.
    reads = []
    for falling, other in (("i(vbla)", "i(vblba)"), ("i(vblbb)", "i(vblb)")):
        current = signal(table, other) - signal(table, falling)
        after = time >= origin
        moments, flowing = time[after], current[after]
        charge = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(moments) * (flowing[1:] + flowing[:-1]) / 2)])
        settled, settling = (float(numpy.mean(flowing[(moments >= origin + start * 1e-9)
                                                      & (moments <= origin + stop * 1e-9)]))
                             for start, stop in (SETTLED_NS, SETTLING_NS))
        if not settled > 0:
            raise BenchError(f"no read current through {falling}")
        moments_ps = numpy.linspace(sae[0], sae[-1], FIT_POINTS) * 1e12
        charge_fc = numpy.interp(origin + moments_ps * 1e-12, moments, charge) * 1e15
        reads.append(dict(ramp(moments_ps, charge_fc, settled * 1e6), current_ua=settled * 1e6,
                          settling_pct=100 * (settled - settling) / settled))

    # Take the pair's imbalance (BL less BLB) at every code's SAE, with no cell read
    pair = signal(table, "v(xcolumn.bl)") - signal(table, "v(xcolumn.blb)")
    imbalance = float(numpy.mean(numpy.interp(origin + sae, time, pair)))
    return sae * 1e12, reads, q2, imbalance * 1e3, timing


def ramp(moments_ps, charge_fc, current_ua):
    """Start and ramp time of a current that rises linearly to its settled value, fitted to the drawn charge."""
    def residual(guess):
        return current_ua * model.split.charge_window_ps(moments_ps - guess[0], guess[1]) * 1e-3 - charge_fc

    chord = (charge_fc[-1] - charge_fc[0]) / (moments_ps[-1] - moments_ps[0])
    if not chord > 0:
        raise BenchError("the read draws no charge over the trim span")
    start = min(moments_ps[0] - charge_fc[0] / chord, moments_ps[0] - 1.0)
    bounds = ([start - 2000.0, 0.0], [moments_ps[0], 5000.0])
    fit = scipy.optimize.least_squares(residual, [start, 100.0], bounds=bounds)
    if not fit.success:
        raise BenchError(f"the ramp fit failed: {fit.message}")
    worst = float(numpy.max(numpy.abs(fit.fun)) / charge_fc[-1] * 100)
    return {"start_ps": float(fit.x[0]), "ramp_ps": float(fit.x[1]), "fit_pct": worst}


def stack_lines(cell, sample, value):
    """Copies of the devices of one read stack, each on its own ammeter: N4 and N2 for a 0, N3, N5 and N1 for a 1."""
    names = ("XN4", "XN2") if value == 0 else ("XN3", "XN5", "XN1")
    nets = {"BL": f"bl{sample}", "BLB": f"blb{sample}", "RWL": "vdd", "WL": "vdd", "FB": "vdd", "VDD": "vdd",
            "VDDW": "vdd", "VSSA": "0", "VSS": "0", "QB": f"qb{sample}",
            "Q": "vdd" if value else f"q{sample}", "Q2": f"q2_{sample}" if value else "q2level"}
    lines = []
    for name in names:
        device = next((line for line in cell if line.split()[0].upper() == name), None)
        if device is None:
            raise BenchError(f"cell7t has no {name}")
        words = device.split("$")[0].split()
        terminals = [nets[net.upper()] for net in words[1:5]]
        lines.append(f"{words[0]}_{value}_{sample} {' '.join(terminals)} {' '.join(words[5:])}")
    return lines + [f"Vbl{sample}_{value} {'blb' if value else 'bl'}{sample} 0 {{vdd}}"]


def current_sigma(folder, header_text, netlist, cell, q2):
    """Relative sigma of both read currents over fixed-seed copies of the read stacks, at the written Q2 level."""
    lines = ["* model read current mismatch", f'.include "{header_text}"', f'.include "{netlist}"',
             "Vsupply vdd 0 {vdd}", f"Vq2 q2level 0 {q2:.6g}"]
    for value in (0, 1):
        for sample in range(CURRENT_SAMPLES):
            lines += stack_lines(cell, sample, value)
    names = [f"i(vbl{sample}_{value})" for value in (0, 1) for sample in range(CURRENT_SAMPLES)]
    lines += [".control", "op"] + [f"print {name}" for name in names] + [".endc"]
    values = printed(Run(folder, "currents", lines).simulate(), names)
    sigmas = []
    for value in (0, 1):
        currents = -numpy.array([values[f"i(vbl{sample}_{value})"] for sample in range(CURRENT_SAMPLES)])
        if numpy.any(currents <= 0) or numpy.std(currents) == 0:
            raise BenchError(f"the read stacks of value {value} give no spread of positive currents")
        sigmas.append(float(numpy.std(currents, ddof=1) / numpy.mean(currents)))
    return sigmas


def offset_trial(folder, header_text, netlist, vdd, differences, trial):
    """Decisions of every amplifier at its own input difference (BL less BLB, mV)."""
    common = vdd - OFFSET_DROP_V
    lines = ["* model sense offset trial", f'.include "{header_text}"', f'.include "{netlist}"',
             "Vsupply vdd 0 {vdd}", "Vsae sae_src 0 pwl(0 0 0.1n 0 0.15n {vdd})"]
    for sample, difference in enumerate(differences):
        lines += [f"Rsae{sample} sae_src sae{sample} {SOURCE_OHMS:g}", f"Csae{sample} sae{sample} 0 2f",
                  f"Vbl{sample} bl{sample} 0 {common + difference / 2000:.9g}",
                  f"Vblb{sample} blb{sample} 0 {common - difference / 2000:.9g}",
                  f"Xamp{sample} bl{sample} blb{sample} sae{sample} q{sample} vdd 0 sense_amp",
                  f"Cq{sample} q{sample} 0 3f"]
    names = [f"q{sample}_end" for sample in range(len(differences))]
    lines += [".control", f"tran 2p {OFFSET_END_NS:g}n 0 {OFFSET_STEP_PS:g}p"]
    lines += [f"meas tran {name} find v(q{sample}) at={OFFSET_END_NS - 0.05:g}n" for sample, name in enumerate(names)]
    lines += [".endc"]
    values = printed(Run(folder, f"offset{trial}", lines).simulate(), names)
    return numpy.array([values[name] > vdd / 2 for name in names])


def offsets(folder, header_text, netlist, vdd):
    """Flip point of each of a fixed-seed set of amplifiers, by bisection inside a fixed bracket."""
    low = numpy.full(OFFSET_SAMPLES, -OFFSET_SPAN_MV)
    high = numpy.full(OFFSET_SAMPLES, OFFSET_SPAN_MV)
    if numpy.any(offset_trial(folder, header_text, netlist, vdd, low, "_low")):
        raise BenchError(f"an amplifier reads 1 at {-OFFSET_SPAN_MV:g} mV, outside the search")
    if not numpy.all(offset_trial(folder, header_text, netlist, vdd, high, "_high")):
        raise BenchError(f"an amplifier reads 0 at {OFFSET_SPAN_MV:g} mV, outside the search")
    for trial in range(OFFSET_HALVINGS):
        middle = (low + high) / 2
        decision = offset_trial(folder, header_text, netlist, vdd, middle, trial)
        high = numpy.where(decision, middle, high)
        low = numpy.where(decision, low, middle)
    return (low + high) / 2


def library_cells(text, names):
    """The library schematic of each named leaf cell that the sign-off netlist lacks."""
    lines = []
    for name in names:
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            progress(f"the netlist has no {name}, so the bench takes its library schematic cells/{name}.sp")
            lines.append(upper_level(name))
    return lines


def macro_netlist(folder, netlist, text):
    """The sign-off netlist, and the library schematic of any leaf cell of the macro that it lacks."""
    path = folder / "macro.cells.spice"
    path.write_text("\n".join([f'.include "{netlist}"', *library_cells(text, MACRO_LIBRARY_CELLS)]) + "\n")
    return path


def macro_accesses(code):
    """Write word 15 and read it, then its complement, at one code."""
    accesses = Stimulus(trim=code)
    for value in (MACRO_PATTERN, inverse(MACRO_PATTERN)):
        accesses.write(MACRO_WORD, value)
        accesses.read(MACRO_WORD, value)
    return accesses


def macro_probes():
    bitlines = [f"v(xdut.xcolumn{column}.{side})" for column in range(model.COLUMNS) for side in ("bl", "blb")]
    return ["v(clk)", "v(xdut.rdp)", "v(xdut.sae)"] + bitlines + [f"v(q{bit})" for bit in range(BITS)]


def macro_deck(header_path, netlist_path, accesses):
    """The access bench's deck of the whole macro, with one plain transient."""
    text = access_march.deck(header_path, netlist_path, accesses)
    lines = text.rstrip("\n").splitlines()
    if lines[-1].strip().lower() != ".end":
        raise BenchError("the access bench's deck does not end in .end")
    lines[1] = "* Generated by model/bench.py from the access bench's deck."
    probes = " ".join(macro_probes())
    return lines[:-1] + [".control", f"save {probes}",
                         f"tran 20p {accesses.end_ns:g}n 0 {access_march.MAX_STEP_NS:g}n",
                         "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata macro.waves {probes}",
                         ".endc"]


def macro_reads(waves, accesses, vdd):
    """Each read's value, SAE from RDP, the split of every column at SAE and whether Q was right."""
    table = accesses.accesses
    edges = [edge(cycle) * 1e-9 for cycle in range(len(table) + 1)]
    time, half = march.signal(waves, "time"), vdd / 2
    reads = []
    for cycle, (operation, _, value, _) in enumerate(table):
        if operation != "read":
            continue
        splits, correct = [], True
        for column in range(model.COLUMNS):
            read = march.judge_read(waves, table, cycle, edges, BITS, half, "v(xdut.sae)",
                                    (f"v(xdut.xcolumn{column}.bl)", f"v(xdut.xcolumn{column}.blb)"))
            correct = correct and read.correct
            if read.split_mv is None:
                raise BenchError(f"SAE does not fire in the read of cycle {cycle}")
            splits.append(read.split_mv)
        origin = march.crossing(time, march.signal(waves, "v(xdut.rdp)"), half, True, edges[cycle], edges[cycle + 1])
        fired = march.crossing(time, march.signal(waves, "v(xdut.sae)"), half, True, edges[cycle], edges[cycle + 1])
        if origin is None or fired is None:
            raise BenchError(f"RDP or SAE makes no edge in the read of cycle {cycle}")
        # Each column reads bit 0 of the word, since the word is all ones or all zeros
        if value not in (0, (1 << BITS) - 1):
            raise BenchError(f"the macro's word {value:#x} is not uniform")
        reads.append({"value": value & 1, "splits_mv": splits, "sae_ps": (fired - origin) * 1e12, "correct": correct})
    if sorted(read["value"] for read in reads) != [0, 1]:
        raise BenchError("the macro run needs one read of each value")
    return sorted(reads, key=lambda read: read["value"])


def reference(folder, header_path, netlist_path, code, vdd):
    """Split at SAE of both reads of the whole macro at one code, and the read results."""
    accesses = macro_accesses(code)
    Run(folder, "macro", macro_deck(header_path, netlist_path, accesses)).simulate()
    try:
        waves_found = march.load(folder / "macro.waves")
        return macro_reads(waves_found, accesses, vdd)
    except march.MarchError as error:
        raise BenchError(str(error)) from None


def simulate(step, *arguments):
    """One step; where ngspice stops on its time step, the step runs again with a tighter reltol."""
    folder, header_text = arguments[0], arguments[1]
    try:
        return step(*arguments)
    except TimeStepStop:
        progress(f"ngspice stopped on its time step; running {step.__name__} again with reltol {RETRY_RELTOL:g}")
    tight = folder / "tight.header.spice"
    tight.write_text(header(pathlib.Path(header_text).read_text(), reltol=RETRY_RELTOL))
    return step(folder, tight, *arguments[2:])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    base = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    text = netlist.read_text()
    column, cell, control = subckt(text, "column"), subckt(text, "cell7t"), subckt(text, "control")
    amplifier, timer = subckt(text, "sense_amp"), subckt(text, "write_timer")
    extracted = any(line.startswith("* column, extracted") for line in text.splitlines())
    progress(f"{corner}, column {'extracted' if extracted else 'schematic'}")

    # Write the headers: nominal, and mismatch with fixed seeds
    nominal = folder / "nominal.header.spice"
    nominal.write_text(header(base))
    currents_header = folder / "currents.header.spice"
    currents_header.write_text(header(base, mismatch=True, seed=CURRENT_SEED))
    offsets_header = folder / "offsets.header.spice"
    offsets_header.write_text(header(base, mismatch=True, seed=OFFSET_SEED))

    # The amplifiers' offset search needs nothing from the other runs, so it runs beside them on a second core
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as beside:
        progress("sense amplifier offsets, beside the runs below")
        searched = beside.submit(offsets, folder, offsets_header, netlist, vdd)

        # Measure the bitline capacitance
        progress("bitline capacitance")
        wire = wire_ff(column, "bl")
        caps = capacitance(folder, nominal, netlist, column, vdd)
        sides = [effective_ff(caps["bl_self_ff"], caps["blb_self_ff"], caps["bl_coupling_ff"]),
                 effective_ff(caps["blb_self_ff"], caps["bl_self_ff"], caps["bl_coupling_ff"])]

        # Time the paths and integrate the read currents
        progress("replica path at every code, row driver and read currents")
        bias = library_cells(text, ["array_bias"])
        sae, reads, q2, imbalance, timing = simulate(paths, folder, nominal, netlist, control, timer, column,
                                                     amplifier, bias, vdd)
        middle, splits = numpy.mean(sae), []
        for value, read in enumerate(reads):
            window = model.split.charge_window_ps(middle - read["start_ps"], read["ramp_ps"])
            splits.append(read["current_ua"] * window / sides[value] + (imbalance if value else -imbalance))
        slow = slow_value(splits)

        # Draw the mismatch of the read stacks
        progress("read current mismatch")
        sigmas = current_sigma(folder, currents_header, netlist, cell, q2)
        flips = searched.result()

    parameters = model.Parameters(
        corner=corner, vdd_v=vdd, sae_ps=tuple(sae), start_ps=reads[slow]["start_ps"], ramp_ps=reads[slow]["ramp_ps"],
        read_current_ua=reads[slow]["current_ua"], read_sigma_ua=reads[slow]["current_ua"] * sigmas[slow],
        bitline_ff=sides[slow], imbalance_mv=imbalance, slow_value=slow, sense_sigma_mv=float(numpy.std(flips, ddof=1)))
    first, chosen = model.nominal_code(parameters)
    progress(f"model: median part first passes at code {first}, picks code {chosen}")

    # Print the parameters and the model's split
    figures = {"bitline_wire_ff": wire, "bitline_self_ff": caps["bl_self_ff"], "bitline_bar_self_ff": caps["blb_self_ff"],
               "bitline_coupling_ff": caps["bl_coupling_ff"], "bitline_ff": parameters.bitline_ff,
               "written_q2_mv": q2 * 1e3, "imbalance_mv": imbalance, "slow_value": slow, "start_ps": parameters.start_ps,
               "ramp_ps": parameters.ramp_ps,
               "read_current_ua": parameters.read_current_ua, "read_sigma_ua": parameters.read_sigma_ua,
               "read0_current_ua": reads[0]["current_ua"], "read1_current_ua": reads[1]["current_ua"],
               "read0_start_ps": reads[0]["start_ps"], "read1_start_ps": reads[1]["start_ps"],
               "read0_ramp_ps": reads[0]["ramp_ps"], "read1_ramp_ps": reads[1]["ramp_ps"],
               "read0_fit_pct": reads[0]["fit_pct"], "read1_fit_pct": reads[1]["fit_pct"],
               "read0_settling_pct": reads[0]["settling_pct"], "read1_settling_pct": reads[1]["settling_pct"],
               "read0_sigma_pct": sigmas[0] * 100, "read1_sigma_pct": sigmas[1] * 100,
               "sense_sigma_mv": parameters.sense_sigma_mv, "sense_mean_mv": float(numpy.mean(flips)),
               "vdd_v": vdd}
    figures.update({f"sae_code{code}_ps": sae[code] for code in range(model.CODES)})
    figures.update({f"model_split_code{code}_mv": float(model.split_mv(parameters, code, parameters.read_current_ua))
                    for code in range(model.CODES)})
    figures.update(timing)
    figures.update({"first_pass_code": first, "chosen_code": chosen})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    if chosen < 0:
        raise BenchError("the median part of the model has no code to pick, so there is nothing to compare")

    # Simulate the whole macro at the chosen code
    progress(f"whole macro at code {chosen}")
    macro_cells = macro_netlist(folder, netlist, text)
    results = simulate(reference, folder, nominal, macro_cells, chosen, vdd)
    for result in results:
        value = result["value"]
        print(f"macro_split_value{value}_mv = {numpy.mean(result['splits_mv']):.6g}")
        print(f"macro_split_value{value}_least_mv = {min(result['splits_mv']):.6g}")
        print(f"macro_split_value{value}_most_mv = {max(result['splits_mv']):.6g}")
        print(f"macro_sae_value{value}_ps = {result['sae_ps']:.6g}")
    errors = sum(not result["correct"] for result in results)
    print(f"macro_read_errors = {errors}")
    measured = float(numpy.mean(results[slow]["splits_mv"]))
    print(f"macro_split_code{chosen}_mv = {measured:.6g}")
    if errors:
        raise BenchError(f"the macro read {errors} of its 2 words wrongly at code {chosen}")
    if measured <= 0:
        raise BenchError(f"the macro's slow split at SAE is {measured:.3g} mV, so no error can be taken")
    model_mean = float(numpy.mean(model.split_mv(parameters, chosen, model.draw_parts(parameters, 1000).currents_ua)))
    print(f"model_mean_split_mv = {model_mean:.6g}")
    print(f"split_error_pct = {100 * abs(model_mean - measured) / measured:.4g}")

    # Report the processor time of the ngspice runs, each of which has ended
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ParameterError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
