import numpy
import pytest

import march

VDD = 1.2
HALF = VDD / 2
PERIOD = 10e-9
BITS = 2


def ramp(time, start, duration, low, high):
    """A level that moves linearly from low to high between start and start + duration."""
    share = numpy.clip((time - start) / duration, 0, 1)
    return low + (high - low) * share


def waves_for(reads, q_delays, previous=0):
    """Clock edges at 10, 20, ... ns; each read's Q moves to its value q_delays[cycle] after the edge."""
    time = numpy.linspace(0, PERIOD * (len(reads) + 2), 20001)
    waves = {"time": time, "v(clk)": numpy.zeros_like(time)}
    for cycle in range(len(reads) + 1):
        edge = PERIOD * (cycle + 1)
        waves["v(clk)"] += ramp(time, edge - 25e-12, 50e-12, 0, VDD) - ramp(time, edge + PERIOD / 2, 50e-12, 0, VDD)
    for bit in range(BITS):
        level = numpy.full_like(time, VDD * ((previous >> bit) & 1))
        for cycle, value in enumerate(reads):
            edge = PERIOD * (cycle + 1)
            target = VDD * ((value >> bit) & 1)
            moved = time >= edge + q_delays[cycle][bit] - 50e-12
            start_level = level[numpy.searchsorted(time, edge)]
            level = numpy.where(moved, ramp(time, edge + q_delays[cycle][bit] - 50e-12, 100e-12, start_level, target), level)
        waves[f"v(q{bit})"] = level
    return waves


def table_for(reads, code=0):
    return [("read", 0, value, code) for value in reads]


def edges_for(count):
    return [PERIOD * (cycle + 1) for cycle in range(count + 1)]


def test_access_is_the_slowest_bit_from_the_clock_edge():
    waves = waves_for([0b11], [(1.0e-9, 2.5e-9)])
    read = march.judge_read(waves, table_for([0b11]), 0, edges_for(1), BITS, HALF)
    assert read.correct
    assert read.access_ns == pytest.approx(2.5, abs=0.02)


def test_slowest_bit_is_found_in_either_order():
    for delays, slowest in (((1.0e-9, 3.0e-9), 3.0), ((3.0e-9, 1.0e-9), 3.0)):
        waves = waves_for([0b11], [delays])
        read = march.judge_read(waves, table_for([0b11]), 0, edges_for(1), BITS, HALF)
        assert read.access_ns == pytest.approx(slowest, abs=0.02)


def test_falling_edges_are_timed_too():
    waves = waves_for([0b00], [(1.5e-9, 0.5e-9)], previous=0b11)
    read = march.judge_read(waves, table_for([0b00]), 0, edges_for(1), BITS, HALF)
    assert read.correct
    assert read.access_ns == pytest.approx(1.5, abs=0.02)


def test_wrong_bit_fails_the_read():
    waves = waves_for([0b01], [(1.0e-9, 1.0e-9)], previous=0b10)
    read = march.judge_read(waves, table_for([0b11]), 0, edges_for(1), BITS, HALF)
    assert not read.correct


def test_a_q_that_did_not_move_is_not_timed():
    # Q already holds the word, so the read makes no edge and cannot pass the march
    waves = waves_for([0b11], [(1.0e-9, 1.0e-9)], previous=0b11)
    read = march.judge_read(waves, table_for([0b11]), 0, edges_for(1), BITS, HALF)
    assert read.correct
    assert read.access_ns is None
    table = march.codes([read])
    assert not table[0]["pass"]


def test_split_is_taken_at_sense_enable_on_the_falling_side():
    waves = waves_for([0b01], [(2.0e-9, 2.0e-9)], previous=0b10)
    time = waves["time"]
    edge = PERIOD
    waves["v(sae)"] = ramp(time, edge + 1.0e-9, 20e-12, 0, VDD)
    waves["v(bl)"] = numpy.full_like(time, VDD)
    waves["v(blb)"] = ramp(time, edge + 0.5e-9, 1.0e-9, VDD, VDD - 0.2)
    read = march.judge_read(waves, table_for([0b01]), 0, edges_for(1), BITS, HALF, "v(sae)", ("v(bl)", "v(blb)"))
    # BLB has fallen for half of its 1 ns ramp when SAE crosses half swing
    assert read.split_mv == pytest.approx(100, abs=3)
    waves["v(bl)"], waves["v(blb)"] = waves["v(blb)"], waves["v(bl)"]
    read = march.judge_read(waves, table_for([0b01]), 0, edges_for(1), BITS, HALF, "v(sae)", ("v(bl)", "v(blb)"))
    assert read.split_mv == pytest.approx(-100, abs=3)


def test_pick_takes_first_passing_code_plus_one():
    table = {code: {"pass": code >= 2, "access_ns": 1.0 + code / 10, "split_mv": 20 + 12 * code} for code in range(8)}
    assert march.pick(table) == (2, 3)


def test_pick_flags_a_part_with_no_code_left():
    table = {code: {"pass": code == 7, "access_ns": 1.0, "split_mv": 0} for code in range(8)}
    assert march.pick(table) == (7, None)
    table = {code: {"pass": False, "access_ns": None, "split_mv": None} for code in range(8)}
    assert march.pick(table) == (None, None)


def test_codes_takes_the_slower_read_of_a_code():
    reads = [march.Read(0, 3, 0b11, True, 1.2, 30), march.Read(1, 3, 0b00, True, 1.9, 25)]
    assert march.codes(reads)[3] == {"pass": True, "access_ns": 1.9, "split_mv": 25}
    assert march.codes(reads[::-1])[3] == {"pass": True, "access_ns": 1.9, "split_mv": 25}


def test_missing_code_cannot_be_picked():
    with pytest.raises(march.MarchError):
        march.pick({0: {"pass": False, "access_ns": None, "split_mv": None}})


def test_missing_clock_edge_fails():
    waves = waves_for([0b11], [(1.0e-9, 1.0e-9)])
    waves["v(clk)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(march.MarchError):
        march.judge_read(waves, table_for([0b11]), 0, edges_for(1), BITS, HALF)


def test_missing_signal_fails():
    waves = waves_for([0b11], [(1.0e-9, 1.0e-9)])
    del waves["v(q1)"]
    with pytest.raises(march.MarchError):
        march.judge_read(waves, table_for([0b11]), 0, edges_for(1), BITS, HALF)


def test_load_reads_wrdata_and_refuses_garbage(tmp_path):
    good = tmp_path / "good.waves"
    good.write_text(" time v(clk) v(q0)\n 0 0 1.2\n 1e-9 0.6 1.2\n 2e-9 1.2 0\n")
    waves = march.load(good)
    assert list(waves) == ["time", "v(clk)", "v(q0)"]
    assert waves["v(q0)"][-1] == 0
    garbled = tmp_path / "garbled.waves"
    garbled.write_text(" time v(clk)\n 0 0 1.2\n 1e-9 nonsense\n")
    with pytest.raises(march.MarchError):
        march.load(garbled)
    with pytest.raises(march.MarchError):
        march.load(tmp_path / "absent.waves")
    backwards = tmp_path / "backwards.waves"
    backwards.write_text(" time v(clk)\n 2e-9 0\n 1e-9 1\n")
    with pytest.raises(march.MarchError):
        march.load(backwards)


def test_pick_within_a_short_march():
    table = {code: {"pass": code == 2, "access_ns": 1.0, "split_mv": 30} for code in range(4)}
    assert march.pick(table, 4) == (2, 3)
    table = {code: {"pass": False, "access_ns": None, "split_mv": None} for code in range(4)}
    assert march.pick(table, 4) == (None, None)
    table[3]["pass"] = True
    assert march.pick(table, 4) == (3, 4)


def marched(first_pass, top):
    return {code: {"pass": first_pass is not None and code >= first_pass, "access_ns": 1.0, "split_mv": 20}
            for code in range(top + 1)}


def test_a_march_stops_at_the_code_after_the_first_pass():
    assert not march.enough(marched(2, 2))
    assert march.enough(marched(2, 3))
    assert march.enough(marched(0, 1))
    assert not march.enough(marched(0, 0))


def test_a_march_goes_on_to_a_code_it_must_hold():
    assert not march.enough(marched(0, 1), least=4)
    assert march.enough(marched(0, 4), least=4)


def test_a_march_with_no_pass_runs_to_the_last_code():
    assert not march.enough(marched(None, 5))
    assert march.enough(marched(None, 7))
    assert march.enough(marched(7, 7))


def test_a_test_march_stops_at_its_first_pass():
    assert march.found(marched(0, 0))
    assert march.found(marched(2, 2))
    assert not march.found(marched(3, 2))
    assert not march.found(marched(None, 6))
    assert march.found(marched(None, 7))
