import pathlib

import pytest

import gen_benches
import gen_block_benches
import gen_top
import pattern_check
import stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent


def accesses_of(name, tmp_path):
    """The accesses that the committed vector file of a bench makes, as pattern_check reads them."""
    path = tmp_path / f"{name}.vec"
    path.write_text(gen_benches.render()[f"{name}.vec"])
    return [access for access in pattern_check.read_vectors(path) if access[1]]


def test_committed_benches_match_their_generator():
    for name, text in gen_benches.render().items():
        print(f"checking benches/{name}")
        assert (ROOT / "benches" / name).read_text() == text, f"benches/{name} is stale: run make generate"


def test_committed_block_benches_match_their_generator():
    assert (ROOT / "benches" / "array_bias.sp").read_text() == gen_block_benches.array_bias_deck()
    assert (ROOT / "benches" / "block_leakage.sp").read_text() == gen_block_benches.block_leakage_deck()


def test_committed_top_level_matches_its_generator():
    assert (ROOT / "cells" / "sram16x16.sp").read_text() == gen_top.render()


def test_checkerboard_alternates_by_word_and_bit():
    assert stimulus.checkerboard(0) == 0xAAAA
    assert stimulus.checkerboard(1) == 0x5555
    assert stimulus.inverse(0xAAAA) == 0x5555


def test_checkerboard_is_written_read_held_and_read_again(tmp_path):
    accesses = accesses_of("checkerboard", tmp_path)
    assert [(write, word) for _, _, write, word, _ in accesses] == (
        [(1, word) for word in range(16)] + [(0, word) for word in range(16)] * 2)
    assert all(data == stimulus.checkerboard(word) for _, _, write, word, data in accesses[:16])
    gap = accesses[32][0] - accesses[31][0]
    assert gap >= gen_benches.RETENTION_STANDBY_NS * 1e-9


def test_inverse_reads_follow_their_own_write(tmp_path):
    accesses = accesses_of("inverse", tmp_path)
    assert len(accesses) == 33
    assert (accesses[0][2], accesses[0][3]) == (0, 0)
    for word in range(16):
        write, read = accesses[1 + 2 * word], accesses[2 + 2 * word]
        assert (write[2], write[3], write[4]) == (1, word, stimulus.inverse(stimulus.checkerboard(word)))
        assert (read[2], read[3]) == (0, word)
        assert read[0] - write[0] == pytest.approx(stimulus.PERIOD_NS * 1e-9)


def test_inverse_deck_starts_with_the_checkerboard_stored():
    deck = gen_benches.render()["inverse.sp"]
    cell = "_" if gen_benches.column_is_drawn() else "."
    assert f"v(xdut.xcolumn0.xcell0{cell}q)=0 " in deck
    assert f"v(xdut.xcolumn1.xcell0{cell}q)={{vdd}} " in deck
    assert f"v(xdut.xcolumn0.xcell1{cell}q)={{vdd}} " in deck
    assert f"v(xdut.xcolumn15.xcell15{cell}q2)={{vdd}}" in deck
    assert deck.count(".ic ") == 16 * 16 * 3 // 6
    assert "Vmacro VDD 0 {vdd}" in deck
    vectors = gen_benches.render()["inverse.vec"]
    assert "* stored word 0 aaaa\n" in vectors and "* stored word 15 5555\n" in vectors


def test_stored_words_follow_the_netlist_that_runs(tmp_path):
    schematic = "\n".join(gen_benches.initial_words({word: stimulus.checkerboard(word) for word in range(16)}, False))
    drawn = "\n".join(gen_benches.initial_words({word: stimulus.checkerboard(word) for word in range(16)}, True))
    assert "v(xdut.xcolumn1.xcell0.q)={vdd} " in schematic and "xcell0_q" not in schematic
    assert "v(xdut.xcolumn1.xcell0_q)={vdd} " in drawn and "xcell0.q" not in drawn
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "column"\nschematic = "build/lvs/column.sp"\n')
    assert not gen_benches.column_is_drawn(config)
    config.write_text('[[cell]]\nname = "column"\nlayout = "build/gds/column.gds"\n')
    assert gen_benches.column_is_drawn(config)


def test_walking_one_is_diagonal(tmp_path):
    accesses = accesses_of("walking", tmp_path)
    assert [(write, word, data) for _, _, write, word, data in accesses[:16]] == [(1, word, 1 << word) for word in range(16)]
    assert [(write, word) for _, _, write, word, _ in accesses[16:]] == [(0, word) for word in range(16)]


def test_inputs_change_half_a_period_before_the_edge():
    source = stimulus.Stimulus()
    source.write(3, 0x0001)
    source.read(3, 0x0001)
    rows = [line.split() for line in source.vectors("test", "test").splitlines() if not line.startswith("*")]
    enable = stimulus.COLUMNS.index("EN") + 1
    write = stimulus.COLUMNS.index("WE") + 1
    assert [row[0] for row in rows] == ["0e-9", "15e-9", "20e-9", "25e-9", "30e-9", "35e-9"]
    assert [row[1] for row in rows] == ["0s", "0s", "1s", "0s", "1s", "0s"]
    assert [row[enable] for row in rows] == ["0s", "1s", "1s", "1s", "1s", "0s"]
    assert [row[write] for row in rows] == ["0s", "1s", "1s", "0s", "0s", "0s"]

