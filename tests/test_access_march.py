import numpy
import pytest

import access_march
import march
from stimulus import BITS, inverse

HEADER = """* sf_1p08V_m40C sample 3
.lib models.lib mos_sf_mismatch
.option seed=3 reltol=1e-3 method=gear klu
.temp 25
.param vdd=1.2
"""


def test_tightened_sets_reltol_in_the_option_line():
    text = access_march.tightened(HEADER)
    assert ".option seed=3 reltol=0.0001 method=gear klu" in text
    assert "reltol=1e-3" not in text
    assert text.count("reltol") == 1


def test_tightened_keeps_the_rest_of_the_header():
    text = access_march.tightened(HEADER)
    assert text.replace("reltol=0.0001", "reltol=1e-3") == HEADER


def test_tightened_adds_an_option_line_where_there_is_none():
    header = HEADER.replace(" reltol=1e-3", "")
    text = access_march.tightened(header)
    assert text.splitlines()[-1] == ".option reltol=0.0001"
    assert text.startswith(header.rstrip("\n"))


def test_every_read_follows_its_own_write_of_the_same_value():
    for write_first in (False, True):
        accesses = access_march.stimulus(write_first)
        table = accesses.accesses
        first = access_march.first_marched(accesses)
        assert len(table) - first == 4 * march.CODES
        for cycle in range(first, len(table)):
            operation, word, value, code = table[cycle]
            assert word == access_march.WORD
            if operation == "read":
                assert table[cycle - 1] == ("write", word, value, code)


def test_each_code_reads_the_word_and_then_its_complement():
    accesses = access_march.stimulus()
    first = access_march.first_marched(accesses)
    marched = accesses.accesses[first:]
    for code in range(march.CODES):
        reads = [access[2] for access in marched if access[0] == "read" and access[3] == code]
        assert reads == [access_march.PATTERN, inverse(access_march.PATTERN)]
    assert [access[3] for access in marched[:8]] == [0, 0, 0, 0, 1, 1, 1, 1]


def test_one_read_of_the_complement_primes_q():
    accesses = access_march.stimulus()
    assert access_march.first_marched(accesses) == 1
    assert accesses.accesses[0] == ("read", access_march.WORD, inverse(access_march.PATTERN), march.CODES - 1)
    assert accesses.accesses[1] == ("write", access_march.WORD, access_march.PATTERN, 0)
    written = access_march.stimulus(write_first=True)
    assert access_march.first_marched(written) == 2
    assert written.accesses[:2] == [("write", access_march.WORD, inverse(access_march.PATTERN), march.CODES - 1),
                                    ("read", access_march.WORD, inverse(access_march.PATTERN), march.CODES - 1)]


def test_a_code_stops_after_its_second_read_and_not_on_the_priming_read():
    accesses = access_march.stimulus()
    assert access_march.last_read(accesses, 0) == 4
    assert access_march.last_read(accesses, 2) == 12
    assert access_march.last_read(accesses, march.CODES - 1) == 4 * march.CODES
    assert access_march.last_read(access_march.stimulus(write_first=True), 0) == 5


def priming_waves(q_word, vdd=1.2):
    """Clock edges every 10 ns from 20 ns; Q moves to q_word 2 ns after the first edge, from the other value."""
    time = numpy.linspace(0, 40e-9, 4001)
    clock = numpy.zeros_like(time)
    for start in (20e-9, 30e-9):
        clock[(time >= start) & (time < start + 5e-9)] = vdd
    waves = {"time": time, "v(clk)": clock}
    for bit in range(BITS):
        level = vdd * ((q_word >> bit) & 1)
        waves[f"v(q{bit})"] = numpy.where(time < 22e-9, vdd - level, level)
    return waves


def test_priming_read_of_the_complement_passes():
    access_march.check_primed(priming_waves(inverse(access_march.PATTERN)), access_march.stimulus(), 1.2)


def test_priming_read_of_a_cell_that_powered_up_as_1_fails():
    with pytest.raises(access_march.PowerUpState):
        access_march.check_primed(priming_waves(0x0100), access_march.stimulus(), 1.2)


def test_priming_read_with_no_clock_fails():
    waves = priming_waves(0x0000)
    waves["v(clk)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(march.MarchError):
        access_march.check_primed(waves, access_march.stimulus(), 1.2)


def test_a_march_that_cannot_be_primed_fails_as_a_march():
    assert issubclass(access_march.PowerUpState, march.MarchError)
