#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import math
import pathlib
import re
import statistics
import sys
from collections import namedtuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import snm  # noqa: E402
from inputs import InputError, require_file  # noqa: E402

CORNERS = ["tt_1p20V_25C", "ss_1p08V_m40C", "ff_1p32V_85C", "sf_1p08V_m40C", "fs_1p08V_85C"]
COLOURS = {"tt_1p20V_25C": "tab:green", "ss_1p08V_m40C": "tab:blue", "ff_1p32V_85C": "tab:red",
           "sf_1p08V_m40C": "tab:purple", "fs_1p08V_85C": "tab:orange"}
HEADER = ["row", "where", "value", "unit", "netlist"]
READ_SNM_ROW = "read_snm_every_sample"
WRITE_MARGIN_ROW = "write_margin_every_sample"
WRITE_MARGIN_LIMIT_MV = 150
MODEL_CODES = 8
# 8 x 5.25 inches at 80 dots an inch gives 640 x 420 pixels
FIGURE_INCHES = (8, 5.25)
DPI = 80
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
CODE_LINE = re.compile(r"^(pass|access|split)_code")
CODE_FIGURE = re.compile(r"^(pass_code(\d+)|access_code(\d+)_ns|split_code(\d+)_mv) = (\S+)\s*$")

Value = namedtuple("Value", HEADER)
Code = namedtuple("Code", ["passed", "access_ns", "split_mv"])


def progress(text):
    print(f"plots: {text}", file=sys.stderr, flush=True)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not finite")
    return value


def read_values(path):
    """Every row of a values.csv, each value a number."""
    require_file(path)
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise InputError(f"{path}: the header is not {','.join(HEADER)}")
    values = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise InputError(f"{path}: line {line_number} has {len(fields)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = fields
        values.append(Value(row, where, number(value, f"{path}: line {line_number}"), unit, netlist))
    return values


def per_sample(values, row, unit="mV"):
    """The values of one row as {corner: {sample: value}}."""
    samples = {}
    for value in values:
        if value.row != row:
            continue
        found = SAMPLE.match(value.where)
        if not found:
            raise InputError(f"{row}: '{value.where}' names no corner and sample")
        if value.unit != unit:
            raise InputError(f"{row}: {value.where} is in '{value.unit}', not {unit}")
        corner, sample = found.group(1), int(found.group(2))
        if sample in samples.setdefault(corner, {}):
            raise InputError(f"{row}: {value.where} appears twice")
        samples[corner][sample] = value.value
    if not samples:
        raise InputError(f"values.csv has no row {row}")
    return samples


def worst_sample(values, row=READ_SNM_ROW):
    """(corner, sample, value) of the lowest value of a row, the first in the file where two are equal."""
    found = per_sample(values, row)
    return min(((corner, sample, value) for corner, samples in found.items() for sample, value in samples.items()),
               key=lambda item: item[2])


def mean_less_3_sigma(samples):
    """Mean less three sample standard deviations."""
    if len(samples) < 2:
        raise InputError(f"{len(samples)} sample is too few for a standard deviation")
    return statistics.mean(samples) - 3 * statistics.stdev(samples)


def write_margins(values, corners=CORNERS):
    """{corner: (margins in mV, mean less 3 sigma)} of every corner."""
    found = per_sample(values, WRITE_MARGIN_ROW)
    margins = {}
    for corner in corners:
        if corner not in found:
            raise InputError(f"{WRITE_MARGIN_ROW} has no sample at {corner}")
        samples = [found[corner][sample] for sample in sorted(found[corner])]
        margins[corner] = (samples, mean_less_3_sigma(samples))
    return margins


def read_access_log(path):
    """{code: Code} from the lines that the access bench prints for its corner march."""
    require_file(path)
    figures = {}
    for line_number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not CODE_LINE.match(line):
            continue
        found = CODE_FIGURE.match(line)
        if not found:
            raise InputError(f"{path}: line {line_number} is garbled: '{line}'")
        name = found.group(1)
        if name in figures:
            raise InputError(f"{path}: {name} appears twice")
        figures[name] = number(found.group(5), f"{path}: line {line_number}")

    # Check that every code read has its pass line and, if it passed, its time and split
    codes = {}
    for name in figures:
        code = int(re.search(r"\d+", name).group())
        if f"pass_code{code}" not in figures:
            raise InputError(f"{path}: {name} has no pass_code{code}")
        passed = figures[f"pass_code{code}"]
        if passed not in (0.0, 1.0):
            raise InputError(f"{path}: pass_code{code} is {passed:g}, not 0 or 1")
        access, split = figures.get(f"access_code{code}_ns"), figures.get(f"split_code{code}_mv")
        if passed and (access is None or split is None):
            raise InputError(f"{path}: code {code} passed without its access time and split")
        codes[code] = Code(bool(passed), access, split)
    if not codes:
        raise InputError(f"{path}: no code was read")
    return dict(sorted(codes.items()))


def access_runs(run, corners=CORNERS):
    """{corner: {sample: {code: Code}}} from every sample of the access bench, sample 0 for a nominal run."""
    bench = pathlib.Path(run) / "spec" / "access"
    if not bench.is_dir():
        raise InputError(f"{bench}: missing")
    runs = {corner: {} for corner in corners}
    for folder in sorted(bench.iterdir()):
        if not folder.is_dir():
            continue
        found = SAMPLE_FOLDER.match(folder.name)
        corner, sample = (found.group(1), int(found.group(2))) if found else (folder.name, 0)
        if corner in runs:
            runs[corner][sample] = read_access_log(folder / "command.log")
    for corner, samples in runs.items():
        if not samples:
            raise InputError(f"{bench}: no run at {corner}")
    return runs


def model_splits(folder, corners=CORNERS):
    """{corner: nominal split in mV at every code} from the model bench's run of each corner."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    import model
    from model import record

    splits = {}
    for corner in corners:
        try:
            log, logged_corner = record.command_log(pathlib.Path(folder) / corner)
            if logged_corner != corner:
                raise InputError(f"{log} is a run at {logged_corner}, not {corner}")
            figures = record.figures(log.read_text())
        except (model.ParameterError, ValueError) as error:
            raise InputError(f"{pathlib.Path(folder) / corner}: {error}") from None
        missing = [code for code in range(MODEL_CODES) if f"model_split_code{code}_mv" not in figures]
        if missing:
            raise InputError(f"{log} has no model split at code {', '.join(map(str, missing))}")
        splits[corner] = [figures[f"model_split_code{code}_mv"] for code in range(MODEL_CODES)]
    return splits


def square(q, q2_of_q, q2, q_of_q2, side):
    """(Q, Q2) of the lower left corner of a lobe's largest square, whose side snm.lobes gave.

    A positive side is the Q lobe, where Q2 = f(Q) lies up and right of Q = g(Q2), a negative one the Q2 lobe.
    """
    if side == 0:
        raise InputError("a square of side 0 has no place")
    ua, va = snm._rotate(np.asarray(q, float), np.asarray(q2_of_q, float))
    ub, vb = snm._rotate(np.asarray(q_of_q2, float), np.asarray(q2, float))
    v = np.linspace(max(va[0], vb[0]), min(va[-1], vb[-1]), snm.GRID)
    along_a, along_b = np.interp(v, va, ua), np.interp(v, vb, ub)

    # Find the grid point where snm.lobes took the diagonal
    diagonal = (along_a - along_b) * (1 if side > 0 else -1)
    place = int(np.argmin(np.abs(diagonal - abs(side) * math.sqrt(2))))
    if abs(diagonal[place] - abs(side) * math.sqrt(2)) > 1e-9:
        raise InputError(f"no diagonal of the butterfly is {abs(side) * 1e3:.2f} mV a side")
    lower = along_b[place] if side > 0 else along_a[place]
    return (lower - v[place]) / math.sqrt(2), (lower + v[place]) / math.sqrt(2)


def butterfly(folder):
    """The curves of a read SNM run as snm.analyse reads them, with the place and side of each lobe's square."""
    rsnm, lobe_q, lobe_q2, q2_high = snm.analyse(str(folder))
    q, q2_of_q = snm.read_curve(str(pathlib.Path(folder) / snm.Q_TO_Q2))
    q2, q_of_q2 = snm.read_curve(str(pathlib.Path(folder) / snm.Q2_TO_Q))
    clipped = np.minimum(q2_of_q, q2_high)
    squares = {}
    for name, side, signed in (("Q", lobe_q, lobe_q), ("Q2", lobe_q2, -lobe_q2)):
        squares[name] = (square(q, clipped, q2, q_of_q2, signed), side) if side > 0 else (None, side)
    return {"q": q, "q2_of_q": clipped, "q2": q2, "q_of_q2": q_of_q2, "q2_high": q2_high, "rsnm": rsnm,
            "squares": squares}


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def draw_access(runs, splits, path):
    plot = pyplot()
    from matplotlib.lines import Line2D

    figure, (time_axis, split_axis) = plot.subplots(1, 2, figsize=FIGURE_INCHES, dpi=DPI)
    codes = {time_axis: set(), split_axis: set()}
    for corner, samples in runs.items():
        colour = COLOURS[corner]
        for axis, field in ((time_axis, "access_ns"), (split_axis, "split_mv")):
            # Draw every sample faintly and the mean where every sample has a value
            by_code = {}
            for table in samples.values():
                for code, result in table.items():
                    if getattr(result, field) is not None:
                        by_code.setdefault(code, []).append(getattr(result, field))
            for code, found in by_code.items():
                axis.plot([code] * len(found), found, "o", color=colour, alpha=0.3, markersize=4)
            full = [code for code in sorted(by_code) if len(by_code[code]) == len(samples)]
            axis.plot(full, [statistics.mean(by_code[code]) for code in full], "-", color=colour, linewidth=1.5)
            codes[axis].update(by_code)
        if splits:
            split_axis.plot(range(MODEL_CODES), splits[corner], "--", color=colour, linewidth=1)
            codes[split_axis].update(range(MODEL_CODES))

    for axis, used in codes.items():
        axis.set_xticks(sorted(used))
        axis.set_xlim(min(used) - 0.5, max(used) + 0.5)
        axis.set_xlabel("trim code")
        axis.grid(alpha=0.3)
    time_axis.set_ylabel("access time, clock to half-swing Q (ns)")
    split_axis.set_ylabel("slow-side split at SAE (mV)")
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in runs]
    handles += [Line2D([], [], marker="o", linestyle="", color="grey", alpha=0.4, label="mismatch sample"),
                Line2D([], [], color="grey", label="mean of samples")]
    if splits:
        handles.append(Line2D([], [], color="grey", linestyle="--", label="model, nominal cell"))
    figure.legend(handles=handles, fontsize=8, loc="lower center", ncol=4, frameon=False)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(path)
    plot.close(figure)


def draw_butterfly(curves, corner, sample, snm_mv, path):
    plot = pyplot()
    from matplotlib.patches import Rectangle

    figure, axis = plot.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    colour = COLOURS[corner]
    axis.plot(curves["q"], curves["q2_of_q"], "-", color=colour,
              label=f"Q2 against Q, clipped at {curves['q2_high']:.3f} V")
    axis.plot(curves["q_of_q2"], curves["q2"], "--", color=colour, label="Q against Q2")
    for name, style in (("Q", "-"), ("Q2", ":")):
        corner_point, side = curves["squares"][name]
        if corner_point is None:
            axis.plot([], [], " ", label=f"{name} lobe vanished, {side * 1e3:.1f} mV")
            continue
        axis.add_patch(Rectangle(corner_point, side, side, fill=False, edgecolor="black", linestyle=style,
                                 linewidth=1.2, label=f"{name} lobe square, {side * 1e3:.1f} mV"))
    axis.set_aspect("equal")
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("Q2 (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right",
                title=f"read SNM {snm_mv:.2f} mV, {corner} sample {sample}", title_fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def draw_write_margin(margins, path):
    plot = pyplot()

    figure, axis = plot.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    everything = [margin for samples, _ in margins.values() for margin in samples]
    low = min(WRITE_MARGIN_LIMIT_MV, min(everything), *(limit for _, limit in margins.values()))
    bins = np.arange(10 * math.floor(low / 10) - 10, 10 * math.ceil(max(everything) / 10) + 20, 10)
    for corner, (samples, limit) in margins.items():
        colour = COLOURS[corner]
        axis.hist(samples, bins=bins, histtype="stepfilled", color=colour, alpha=0.35)
        axis.hist(samples, bins=bins, histtype="step", color=colour, label=corner)
        axis.axvline(limit, color=colour, linestyle="--", linewidth=1)
    axis.axvline(WRITE_MARGIN_LIMIT_MV, color="black", linewidth=1.5, label=f"limit {WRITE_MARGIN_LIMIT_MV} mV")
    axis.plot([], [], "--", color="grey", label="mean less 3 sigma")
    axis.set_xlabel("write margin, VDD less the lowest word line that writes (mV)")
    axis.set_ylabel("samples in 10 mV")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper center")
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run folder.")
    parser.add_argument("run", help="signoff run folder, such as build/signoff/sram16x16")
    parser.add_argument("model_runs", nargs="?", help="folder of model bench runs, one folder a corner")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the plots")
    arguments = parser.parse_args(argv)

    # Stop ahead of any reading or drawing without matplotlib
    try:
        pyplot()
    except ImportError as error:
        print(f"plots: matplotlib cannot be imported ({error}), so no plot was drawn", file=sys.stderr)
        return 1

    # Read every input before drawing anything
    run = pathlib.Path(arguments.run)
    try:
        values_path = run / "spec" / "values.csv"
        progress(f"reading {values_path}")
        values = read_values(values_path)
        progress("reading the access bench")
        runs = access_runs(run)
        splits = None
        if arguments.model_runs:
            progress(f"reading the model runs in {arguments.model_runs}")
            splits = model_splits(arguments.model_runs)
        corner, sample, snm_mv = worst_sample(values)
        progress(f"worst read SNM {snm_mv:.2f} mV at {corner} sample {sample}")
        curves = butterfly(run / "spec" / "rsnm" / f"{corner}_sample_{sample}")
        margins = write_margins(values)
        for name, (_, limit) in margins.items():
            progress(f"write margin mean less 3 sigma {limit:.2f} mV at {name}")
    except InputError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    # Draw the plots
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw, inputs in (("access_code.png", draw_access, (runs, splits)),
                               ("read_butterfly.png", draw_butterfly, (curves, corner, sample, snm_mv)),
                               ("write_margin.png", draw_write_margin, (margins,))):
        draw(*inputs, out / name)
        progress(f"wrote {out / name}, {(out / name).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
