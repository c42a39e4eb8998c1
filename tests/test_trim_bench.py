import pathlib

import numpy
import pytest

import trim_bench

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CODES, COLUMNS = 8, 16


def table_passing_from(first):
    """A part whose every read passes from code first on and fails below it; None never passes."""
    table = numpy.zeros((CODES, 2, COLUMNS), dtype=bool)
    if first is not None:
        table[first:] = True
    return table


def write_parts(tmp_path, text):
    path = tmp_path / "parts.csv"
    path.write_text(text)
    return path


def full_part(name, word="ffff", complement="ffff"):
    return "".join(f"{name},{code},{word},{complement}\n" for code in range(CODES))


HEADER = "part,code,word,complement\n"


def test_first_pass_plus_one():
    for first, result in ((0, (1, False)), (1, (2, False)), (6, (7, False))):
        print(f"first pass at code {first}: expect code {result[0]}")
        assert trim_bench.expected(table_passing_from(first)) == result


def test_no_code_left_is_flagged():
    for first in (7, None):
        print(f"first pass at {first}: flagged, code 7 stays on the macro")
        assert trim_bench.expected(table_passing_from(first)) == (7, True)


def test_word_and_complement_in_both_orders():
    for value in (0, 1):
        table = table_passing_from(0)
        table[:3, value, 5] = False
        print(f"value {value} fails column 5 up to code 2")
        assert trim_bench.expected(table) == (4, False)


def test_first_and_last_column_in_both_orders():
    for column in (0, COLUMNS - 1):
        table = table_passing_from(0)
        table[0, 1, column] = False
        print(f"complement fails column {column} at code 0")
        assert trim_bench.expected(table) == (2, False)


def test_pass_then_fail_keeps_the_first_pass():
    for failing, result in ((2, (2, False)), (1, (3, False))):
        table = table_passing_from(1)
        table[failing, 0, 3] = False
        print(f"passes from code 1 except at code {failing}: expect code {result[0]}")
        assert trim_bench.expected(table) == result


def test_integer_tables_are_taken():
    assert trim_bench.expected(table_passing_from(2).astype(int)) == (3, False)


def test_garbled_tables_fail():
    for table in (numpy.ones((CODES, 2, COLUMNS - 1), dtype=bool),
                  numpy.ones((CODES - 1, 2, COLUMNS), dtype=bool),
                  numpy.full((CODES, 2, COLUMNS), 2),
                  numpy.full((CODES, 2, COLUMNS), 0.5)):
        print(f"table of shape {table.shape} and type {table.dtype}")
        with pytest.raises(trim_bench.BenchError):
            trim_bench.expected(table)


def test_edge_parts_give_their_typed_results():
    typed = {
        "first_pass_0": (1, False), "first_pass_1": (2, False), "first_pass_6": (7, False),
        "first_pass_7": (7, True), "never": (7, True), "complement_only": (4, False),
        "word_only": (3, False), "one_column": (5, False), "pass_then_fail": (2, False),
    }
    parts = trim_bench.read_parts(CASES / "trim_parts.csv")
    assert sorted(parts) == sorted(typed)
    for name, result in typed.items():
        print(f"{name}: code {result[0]}, flagged {result[1]}")
        assert trim_bench.expected(parts[name]) == result


def test_masks_read_by_column_and_value(tmp_path):
    text = HEADER + "".join(f"part,{code},{'7fff' if code == 0 else 'ffff'},{'fffe' if code < 2 else 'ffff'}\n"
                            for code in range(CODES))
    table = trim_bench.read_parts(write_parts(tmp_path, text))["part"]
    assert not table[0, 0, 15] and table[0, 0, :15].all()
    assert not table[1, 1, 0] and table[1, 1, 1:].all()
    assert table[2:].all()
    assert trim_bench.expected(table) == (3, False)


def test_missing_or_garbled_parts_fail(tmp_path):
    cases = {
        "missing file": None,
        "no header": full_part("part"),
        "empty": HEADER,
        "garbled mask": HEADER + full_part("part", word="fffg"),
        "wide mask": HEADER + full_part("part", word="1ffff"),
        "missing code": HEADER + "".join(f"part,{code},ffff,ffff\n" for code in range(CODES - 1)),
        "code twice": HEADER + full_part("part") + "part,3,ffff,ffff\n",
        "code out of range": HEADER + full_part("part") + "part,8,ffff,ffff\n",
        "short row": HEADER + full_part("part") + "other,0,ffff\n",
    }
    for name, text in cases.items():
        print(f"parts file: {name}")
        path = tmp_path / "absent.csv" if text is None else write_parts(tmp_path, text)
        with pytest.raises(trim_bench.BenchError):
            trim_bench.read_parts(path)


def test_bench_input_maps_values_to_read_data():
    table = table_passing_from(0)
    table[0, 0, 15] = False
    table[0, 1, 0] = False
    lines = trim_bench.hex_lines([table])
    print(f"bench input of one part: {' '.join(lines)}")
    assert len(lines) == 18
    assert lines[:4] == ["8000", "0001", "0000", "0000"]
    assert lines[16:] == ["0002", "0000"]


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_bench, "MODEL", tmp_path / "model")
    monkeypatch.setattr(trim_bench, "ROOT", tmp_path)
    print("no model folder")
    with pytest.raises(trim_bench.ModelMissing):
        trim_bench.model_tables("tt_1p20V_25C")
    (tmp_path / "model" / "parameters").mkdir(parents=True)
    (tmp_path / "model" / "README.md").write_text("model\n")
    print("a model folder without the parameters of the corner")
    with pytest.raises(trim_bench.ModelMissing):
        trim_bench.model_tables("tt_1p20V_25C")


def test_bench_catches_a_wrong_expected_code(tmp_path, monkeypatch):
    parts = trim_bench.read_parts(CASES / "trim_parts.csv")
    names = list(parts)
    print(f"{len(names)} edge parts through Icarus")
    assert trim_bench.simulate(names, list(parts.values()), tmp_path / "right") == 0

    # Plant one wrong expected code in the bench's input
    wrong = tmp_path / "wrong"
    lines = trim_bench.hex_lines(list(parts.values()))
    lines[16] = f"{(int(lines[16], 16) + 1) % CODES:04x}"
    monkeypatch.setattr(trim_bench, "hex_lines", lambda tables: lines)
    print("the first part's expected code moved by one")
    assert trim_bench.simulate(names, list(parts.values()), wrong) == 1


class OwnModel:
    """A stand-in for the split model's package: parts pass from a code given for each draw."""

    CODES = CODES

    def __init__(self, firsts, garbled=False):
        self.firsts, self.garbled, self.calls = firsts, garbled, []

    def load_parameters(self, path):
        self.calls.append(("load_parameters", path.name))
        if self.garbled:
            raise ValueError(f"{path} is garbled")
        return "parameters"

    def draw_parts(self, parameters, count, seed=1):
        self.calls.append(("draw_parts", count, seed))
        return self.firsts[:count]

    def passes(self, parameters, parts, word=0xFFFF):
        self.calls.append(("passes", word))
        return numpy.array([table_passing_from(first) for first in parts])

    def part_passes(self, tables):
        return numpy.asarray(tables).all(axis=(2, 3))

    def first_pass(self, part_pass):
        return numpy.where(part_pass.any(axis=1), part_pass.argmax(axis=1), -1)

    def pick(self, first):
        return numpy.where((first >= 0) & (first < CODES - 1), first + 1, -1)


def own_model_folder(tmp_path, monkeypatch, model):
    folder = tmp_path / "model"
    (folder / "parameters").mkdir(parents=True)
    (folder / "README.md").write_text("model\n")
    (folder / "parameters" / "tt_1p20V_25C.toml").write_text("corner = \"tt_1p20V_25C\"\n")
    monkeypatch.setattr(trim_bench, "MODEL", folder)
    monkeypatch.setattr(trim_bench, "split_model", lambda: model)


def test_model_draws_agree_with_the_model_pick(tmp_path, monkeypatch):
    model = OwnModel([0, 1, 6, 7, None])
    own_model_folder(tmp_path, monkeypatch, model)
    tables, picked = trim_bench.model_tables("tt_1p20V_25C", parts=5, seed=3)
    print(f"5 draws, the model picks {list(picked)}")
    assert [trim_bench.expected(table) for table in tables.values()] == [(1, False), (2, False), (7, False),
                                                                         (7, True), (7, True)]
    assert trim_bench.disagreements(tables, picked) == 0
    assert ("load_parameters", "tt_1p20V_25C.toml") in model.calls
    assert ("draw_parts", 5, 3) in model.calls and ("passes", 0xFFFF) in model.calls


def test_disagreement_with_the_model_is_counted():
    tables = {"first": table_passing_from(1), "second": table_passing_from(7)}
    print("model picks 2 and -1 against 2 and flagged, then 3 and 7")
    assert trim_bench.disagreements(tables, numpy.array([2, -1])) == 0
    assert trim_bench.disagreements(tables, numpy.array([3, 7])) == 2


def test_garbled_model_output_fails(tmp_path, monkeypatch):
    for name, model in (("garbled parameters", OwnModel([0, 1], garbled=True)),
                        ("fewer draws than asked", OwnModel([0]))):
        print(f"model with {name}")
        own_model_folder(tmp_path / name.replace(" ", "_"), monkeypatch, model)
        with pytest.raises(trim_bench.BenchError):
            trim_bench.model_tables("tt_1p20V_25C", parts=2)
