import pathlib
import re

import gen_benches
import gen_top
import stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_committed_benches_match_their_generator():
    for name, text in gen_benches.render().items():
        print(f"checking benches/{name}.sp")
        assert (ROOT / "benches" / f"{name}.sp").read_text() == text, f"benches/{name}.sp is stale: run make generate"


def test_committed_top_level_matches_its_generator():
    assert (ROOT / "cells" / "sram16x16.sp").read_text() == gen_top.render()


def test_checkerboard_alternates_by_word_and_bit():
    assert stimulus.checkerboard(0) == 0xAAAA
    assert stimulus.checkerboard(1) == 0x5555
    assert stimulus.inverse(0xAAAA) == 0x5555


def read_checks(deck):
    """Expected bit of every read check, by cycle and bit."""
    expected, cycle = {}, None
    for line in deck.split("\n"):
        if match := re.match(r"\* cycle (\d+): read", line):
            cycle = int(match[1])
        elif match := re.match(r"let errors = errors \+ \(\(v\(q(\d+)\)\[\d+\] gt half\) ne (\d)\)", line):
            expected[(cycle, int(match[1]))] = int(match[2])
    return expected


def test_checkerboard_reads_expect_what_was_written():
    checks = read_checks(gen_benches.render()["checkerboard"])
    assert len(checks) == 16 * 16
    for word in range(16):
        for bit in range(16):
            assert checks[(16 + word, bit)] == (stimulus.checkerboard(word) >> bit) & 1


def test_inverse_reads_follow_their_own_write():
    deck = gen_benches.render()["inverse"]
    checks = read_checks(deck)
    for word in range(16):
        cycle = 16 + 2 * word + 1
        assert f"* cycle {cycle - 1}: write word {word} {stimulus.inverse(stimulus.checkerboard(word)):04x}" in deck
        for bit in range(16):
            assert checks[(cycle, bit)] == (stimulus.inverse(stimulus.checkerboard(word)) >> bit) & 1


def test_walking_one_is_diagonal():
    checks = read_checks(gen_benches.render()["walking"])
    for word in range(16):
        assert [checks[(16 + word, bit)] for bit in range(16)] == [int(bit == word) for bit in range(16)]


def test_every_write_cycle_watches_every_q():
    deck = gen_benches.render()["checkerboard"]
    for cycle in range(16):
        block = deck.split(f"* cycle {cycle}: write")[1].split("* cycle")[0]
        assert sorted(set(re.findall(r"vecmax\(v\(q(\d+)\)", block)), key=int) == [str(bit) for bit in range(16)]


def test_unselected_rows_exclude_the_addressed_row():
    deck = gen_benches.render()["checkerboard"]
    block = deck.split("* cycle 20: read word 4")[1].split("* cycle")[0]
    rows = {int(row) for row in re.findall(r"v\(xdut\.wl(\d+)\)", block)}
    assert rows == set(range(16)) - {4}


def test_inputs_change_half_a_period_before_the_edge():
    source = stimulus.Stimulus()
    source.write(3, 0x0001)
    source.read(3, 0x0001)
    lines = {line.split()[0]: line for line in source.sources()}
    assert "15n 0 15.1n {vdd}" in lines["Ven"]
    assert "25n {vdd} 25.1n 0" in lines["Vwe"]
    assert lines["Vclk"].startswith("Vclk CLK_SRC 0 pwl(0 0 19.9n 0 20n {vdd}")
