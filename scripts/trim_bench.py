#!/usr/bin/env python3
"""Trim engine bench: hand-typed edge parts and model draws through the engine around a read model."""

import csv
import importlib
import os
import pathlib
import re
import sys

import numpy

import cpu_seconds
import icarus
import march

ROOT = pathlib.Path(__file__).resolve().parent.parent
EDGE_PARTS = ROOT / "tests/cases/trim_parts.csv"
MODEL = ROOT / "model"
SOURCES = ["benches/trim_bench.sv", "benches/sram16x16_read_model.sv", "rtl/trim_engine.sv"]
COLUMNS = 16
CORNERS = ["tt_1p20V_25C", "ss_1p08V_m40C", "ff_1p32V_85C", "sf_1p08V_m40C", "fs_1p08V_85C"]
MODEL_PARTS = 200
MODEL_SEED = 1
# The engine's word, whose reads are reads of 1; its complement reads 0
ENGINE_WORD = 0xFFFF
RESULT = re.compile(r"^checked parts=(\d+) failures=(\d+)$", re.M)


class BenchError(Exception):
    """A pass table or the bench's output cannot be read."""


class ModelMissing(Exception):
    """The model or its parameters for the test condition are not there."""


def progress(text):
    print(f"trim_bench: {text}", file=sys.stderr, flush=True)


def check_table(table):
    """A pass table as a boolean array of shape (codes, 2, columns): the word, then its complement."""
    table = numpy.asarray(table)
    if table.shape != (march.CODES, 2, COLUMNS):
        raise BenchError(f"a pass table has shape {table.shape}, not {(march.CODES, 2, COLUMNS)}")
    if table.dtype != bool:
        if not numpy.issubdtype(table.dtype, numpy.integer) or not numpy.isin(table, (0, 1)).all():
            raise BenchError("a pass table holds values other than 0 and 1")
        table = table.astype(bool)
    return table


def expected(table):
    """Code and flag that the engine must present: the access march's own rule, code 7 when flagged."""
    table = check_table(table)
    marched = {code: {"pass": bool(table[code].all())} for code in range(march.CODES)}
    _, picked = march.pick(marched)
    if picked is None:
        return march.CODES - 1, True
    return picked, False


def read_parts(path):
    """Hand-typed parts: one row per part and code, with hex masks of the passing columns."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not rows or rows[0] != ["part", "code", "word", "complement"]:
        raise BenchError(f"{path} does not start with the header part,code,word,complement")

    # Collect the masks of each part
    masks = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 4:
            raise BenchError(f"{path}:{number}: {len(row)} fields")
        name, code, *values = (field.strip() for field in row)
        try:
            code = int(code)
            values = [int(value, 16) for value in values]
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled code or mask") from None
        if not 0 <= code < march.CODES or any(not 0 <= value < 1 << COLUMNS for value in values):
            raise BenchError(f"{path}:{number}: code or mask out of range")
        if code in masks.setdefault(name, {}):
            raise BenchError(f"{path}:{number}: code {code} of {name} given twice")
        masks[name][code] = values

    # Turn them into pass tables
    tables = {}
    for name, codes in masks.items():
        if sorted(codes) != list(range(march.CODES)):
            raise BenchError(f"{path}: {name} lacks codes {sorted(set(range(march.CODES)) - set(codes))}")
        tables[name] = numpy.array([[[(codes[code][value] >> column) & 1 for column in range(COLUMNS)]
                                     for value in range(2)] for code in range(march.CODES)], dtype=bool)
    if not tables:
        raise BenchError(f"{path} holds no part")
    return tables


def split_model():
    """The split model's package, from the project's root."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    return importlib.import_module("model")


def model_tables(corner, parts=MODEL_PARTS, seed=MODEL_SEED):
    """Pass tables of model draws at the corner, and the model's own picked code of each (-1 when flagged)."""
    parameters = MODEL / "parameters" / f"{corner}.toml"
    for needed in (MODEL / "README.md", parameters):
        if not needed.exists():
            raise ModelMissing(f"{needed} is missing")
    try:
        model = split_model()
        loaded = model.load_parameters(parameters)
        tables = numpy.asarray(model.passes(loaded, model.draw_parts(loaded, parts, seed), word=ENGINE_WORD))
        picked = numpy.asarray(model.pick(model.first_pass(model.part_passes(tables))))
    except Exception as error:
        raise BenchError(f"the model gave no pass array: {error!r}") from None
    if tables.shape != (parts, march.CODES, 2, COLUMNS) or picked.shape != (parts,):
        raise BenchError(f"the model's pass array has shape {tables.shape}, not {(parts, march.CODES, 2, COLUMNS)}")
    return {f"{corner}_{index}": check_table(table) for index, table in enumerate(tables)}, picked


def disagreements(tables, model_picked):
    """Draws where the model's own march picks another code than the bench expects."""
    count = 0
    for (name, table), theirs in zip(tables.items(), model_picked):
        code, flagged = expected(table)
        if (int(theirs) == -1) != flagged or (not flagged and int(theirs) != code):
            progress(f"{name}: the model picks {int(theirs)}, the bench expects code {code}, flagged {flagged}")
            count += 1
    return count


def hex_lines(tables):
    """The bench's input: per part, the failing columns for a read of 1 and of 0 at each code, then code and flag."""
    lines = []
    for table in tables:
        table = check_table(table)
        # The word is all ones, so every read of the word is a read of 1
        for code in range(march.CODES):
            for value in range(2):
                failing = sum(1 << column for column in range(COLUMNS) if not table[code, value, column])
                lines.append(f"{failing:04x}")
        code, flag = expected(table)
        lines += [f"{code:04x}", f"{int(flag):04x}"]
    return lines


def simulate(names, tables, folder):
    """Failures of the engine over the parts, with each failing part named."""
    folder.mkdir(parents=True, exist_ok=True)
    parts = folder / "parts.hex"
    parts.write_text("\n".join(hex_lines(tables)) + "\n")
    output = icarus.run(SOURCES, "trim_bench", folder, [f"parts={parts}", f"count={len(tables)}"])
    found = RESULT.findall(output)
    if len(found) != 1 or int(found[0][0]) != len(tables):
        raise BenchError(f"the bench gave no result line for {len(tables)} parts")
    failures = int(found[0][1])
    failed = re.findall(r"^FAIL part (\d+): (.*)$", output, re.M)
    if len(failed) != failures:
        raise BenchError(f"the bench counted {failures} failures and printed {len(failed)}")
    for index, text in failed:
        progress(f"{names[int(index)]} fails: {text}")
    return failures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/int/trim/bench")
    folder.mkdir(parents=True, exist_ok=True)
    failures = 0

    # Run the hand-typed edge parts
    edge = read_parts(EDGE_PARTS)
    progress(f"{len(edge)} edge parts from {EDGE_PARTS.relative_to(ROOT)}")
    edge_failures = simulate(list(edge), list(edge.values()), folder / "edge")
    progress(f"edge parts: {edge_failures} failures")
    failures += edge_failures

    # Run the model draws of each corner, which fail as a whole where the model is missing
    drawn_parts = 0
    for corner in CORNERS:
        try:
            drawn, model_picked = model_tables(corner)
        except ModelMissing as error:
            progress(f"model draws at {corner} fail: {error}")
            failures += 1
            continue
        progress(f"{len(drawn)} model draws at {corner}, seed {MODEL_SEED}")
        failures += disagreements(drawn, model_picked)
        model_failures = simulate(list(drawn), list(drawn.values()), folder / "model" / corner)
        progress(f"model draws at {corner}: {model_failures} failures")
        failures += model_failures
        drawn_parts += len(drawn)

    print(f"edge_parts = {len(edge)}")
    print(f"model_parts = {drawn_parts}")
    print(f"failures = {failures}")
    print(f"cpu_seconds = {cpu_seconds.own_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, icarus.IcarusError) as error:
        print(f"trim_bench failed: {error}", file=sys.stderr)
        sys.exit(1)
