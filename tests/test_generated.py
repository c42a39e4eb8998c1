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


def test_checkerboard_is_written_held_and_read_back(tmp_path):
    accesses = accesses_of("checkerboard", tmp_path)
    assert [(write, word) for _, _, write, word, _ in accesses] == (
        [(1, word) for word in range(16)] + [(0, word) for word in range(16)])
    assert all(data == stimulus.checkerboard(word) for _, _, write, word, data in accesses[:16])
    gap = accesses[16][0] - accesses[15][0]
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



def test_inputs_at_the_setup_and_hold_limits_toggle_between():
    source = stimulus.Stimulus(setup_hold=True)
    source.write(3, 0x0001)
    source.read(3, 0x0001)
    rows = [line.split() for line in source.vectors("test", "test").splitlines() if not line.startswith("*")]
    column = {name: stimulus.COLUMNS.index(name) + 1 for name in ("EN", "WE", "A0", "A1", "D0", "D1", "TRIM0")}
    assert [row[0] for row in rows] == ["0e-9", "19e-9", "20e-9", "20.2e-9", "25e-9", "29e-9", "30e-9", "30.2e-9", "35e-9"]
    assert [row[1] for row in rows] == ["0s", "0s", "1s", "1s", "0s", "0s", "1s", "1s", "0s"]
    assert [row[column["WE"]] for row in rows] == ["0s", "1s", "1s", "0s", "0s", "0s", "0s", "0s", "0s"]
    assert [row[column["EN"]] for row in rows] == ["0s", "1s", "1s", "0s", "0s", "1s", "1s", "0s", "0s"]
    assert [row[column["A1"]] for row in rows] == ["0s", "1s", "1s", "0s", "0s", "1s", "1s", "0s", "0s"]
    assert [row[column["D0"]] for row in rows] == ["0s", "1s", "1s", "0s", "0s", "1s", "1s", "0s", "0s"]
    assert [row[column["D1"]] for row in rows] == ["0s", "0s", "0s", "1s", "1s", "0s", "0s", "1s", "1s"]
    assert {row[column["TRIM0"]] for row in rows[1:]} == {"1s"}


def test_a_stopped_clock_holds_enable_and_write_low(tmp_path):
    for name in ("checkerboard", "leakage"):
        path = tmp_path / f"{name}.vec"
        path.write_text(gen_benches.render()[f"{name}.vec"])
        rows = pattern_check.read_rows(path)
        gaps = [(earlier, later) for earlier, later in zip(rows, rows[1:]) if later[0] - earlier[0] > 1e-6]
        print(f"{name}: {len(gaps)} stops of the clock")
        assert gaps
        for (_, levels), _ in gaps:
            assert (levels["CLK"], levels["EN"], levels["WE"]) == (0, 0, 0)


def test_checkerboard_samples_inputs_at_the_limits_and_the_others_at_mid_cycle(tmp_path):
    for name, expected in (("checkerboard", (stimulus.SETUP_NS, stimulus.HOLD_NS)),
                           ("inverse", (stimulus.PERIOD_NS / 2,) * 2), ("walking", (stimulus.PERIOD_NS / 2,) * 2)):
        path = tmp_path / f"{name}.vec"
        path.write_text(gen_benches.render()[f"{name}.vec"])
        setup, hold = pattern_check.input_window(path)
        print(f"{name}: setup {setup * 1e9:.3f} ns, hold {hold * 1e9:.3f} ns")
        assert setup == pytest.approx(expected[0] * 1e-9)
        assert hold == pytest.approx(expected[1] * 1e-9)


def source_points(deck, name):
    """The (time in ns, level in units of VDD) points of a piecewise-linear source of a deck."""
    lines = deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.split()[:1] == [name])
    text = lines[first]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    values = text.split("pwl(")[1].rstrip(")").split()
    return [(float(time.rstrip("n")), {"0": 0.0, "{vdd}": 1.0}.get(level, None) if level in ("0", "{vdd}") else float(level))
            for time, level in zip(values[::2], values[1::2])]


def level_at(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low if end == start else low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def test_pattern_decks_drive_every_pin_as_their_vector_file_says(tmp_path):
    for name in ("checkerboard", "inverse", "walking", "leakage", "energy"):
        deck = gen_benches.render()[f"{name}.sp"]
        path = tmp_path / f"{name}.vec"
        path.write_text(gen_benches.render()[f"{name}.vec"])
        rows = pattern_check.read_rows(path)
        print(f"benches/{name}.sp: {len(rows)} rows")
        assert "d_source" not in deck and "sg13g2_buf_4" not in deck
        for pin in stimulus.INPUTS:
            assert f"R{pin.lower()} {pin}_SRC {pin} 1k\n" in deck
            points = source_points(deck, f"V{pin.lower()}")
            for time, levels in rows:
                settled = time * 1e9 + 1.5 * stimulus.EDGE_NS
                assert level_at(points, settled) == pytest.approx(levels[pin]), (pin, time)


def test_an_input_edge_takes_its_own_time():
    source = stimulus.Stimulus()
    source.write(3, 0x0001)
    clock = source.waveforms()["CLK"]
    assert clock[:3] == [(0.0, 0), (20.0, 0), (20.0 + stimulus.EDGE_NS, 1)]
    assert clock[3:5] == [(25.0, 1), (25.0 + stimulus.EDGE_NS, 0)]
    enable = source.waveforms()["EN"]
    assert enable[1:3] == [(15.0, 0), (15.0 + stimulus.EDGE_NS, 1)]


def test_the_pacing_source_is_off_through_the_standby_alone():
    deck = gen_benches.render()["checkerboard.sp"]
    gate = source_points(deck, "Vpace_on")
    restart = stimulus.edge(16 + round(gen_benches.RETENTION_STANDBY_NS / stimulus.PERIOD_NS)) - stimulus.SETUP_NS
    last_write = stimulus.edge(15)
    print(f"pacing gate: {gate}")
    for time in (0.0, stimulus.edge(0) - stimulus.SETUP_NS, last_write, last_write + stimulus.PERIOD_NS, restart,
                 restart + 100.0):
        assert level_at(gate, time) == 1.0, time
    for time in (last_write + 100.0, (last_write + restart) / 2, restart - 2 * stimulus.PACE_LEAD_NS):
        assert level_at(gate, time) == 0.0, time
    assert f" 0 {gen_benches.STANDBY_MAX_STEP_NS:g}n\n" in deck
    # The leakage deck paces each write run and each move of the parked pins, and no standby
    source, deck = gen_benches.leakage_deck("leakage")
    gate = source_points(deck, "Vpace_on")
    print(f"pacing gate of the leakage deck: {gate}")
    kinds = [access[0] for access in source.accesses]
    parks = [cycle for cycle, kind in enumerate(kinds) if kind == "park"]
    starts = [0] + [cycle + 1 + kinds[cycle + 1:].index("write") for cycle in parks[:-1]]
    assert len(parks) == 2 and kinds[-1] == "stop"
    for cycle in parks + starts:
        moment = stimulus.edge(cycle) - stimulus.PERIOD_NS / 2
        for time in (moment, moment + 5.0):
            assert level_at(gate, time) == 1.0, time
    for first, last in ((starts[0] + 17, parks[0]), (parks[0] + 1, starts[1]), (starts[1] + 17, parks[1])):
        middle = (stimulus.edge(first) + stimulus.edge(last)) / 2
        assert level_at(gate, middle) == 0.0, middle
    end = stimulus.edge(len(kinds))
    for time in (end - 1000.0, end):
        assert level_at(gate, time) == 0.0, time
    for name in ("inverse.sp", "walking.sp", "energy.sp"):
        text = gen_benches.render()[name]
        assert "Bpace" not in text
        assert f" 0 {gen_benches.MAX_STEP_NS:g}n\n" in text


def test_leakage_standbys_park_address_and_data_away_from_the_registers(tmp_path):
    path = tmp_path / "leakage.vec"
    path.write_text(gen_benches.render()["leakage.vec"])
    rows = pattern_check.read_rows(path)
    accesses = pattern_check.read_vectors(path)

    def word_and_data(levels):
        word = sum(levels[f"A{bit}"] << bit for bit in range(4))
        return word, sum(levels[f"D{bit}"] << bit for bit in range(stimulus.BITS))

    # A parked row ends a stopped stretch with EN low
    parked = [(time, levels) for (before, _), (time, levels) in zip(rows, rows[1:]) if time - before > 1e-6 and not levels["EN"]]
    print(f"parked rows: {[(time, word_and_data(levels)) for time, levels in parked]}")
    assert len(parked) == 2
    for (time, levels), stored in zip(parked, (0x0000, 0xFFFF)):
        last = [access for access in accesses if access[0] < time][-1]
        assert (levels["CLK"], levels["EN"], levels["WE"]) == (0, 0, 0)
        assert last[1:] == (1, 0, stimulus.WORDS - 1, stored)
        assert word_and_data(levels) == (0, stimulus.inverse(stored))
