import access_march
import march
from stimulus import inverse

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
    accesses = access_march.stimulus()
    table = accesses.accesses
    first = access_march.first_marched(accesses)
    assert len(table) - first == 4 * march.CODES
    for cycle in range(len(table)):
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


def test_a_write_and_a_read_of_the_complement_prime_q():
    accesses = access_march.stimulus()
    assert access_march.first_marched(accesses) == 2
    assert accesses.accesses[:2] == [("write", access_march.WORD, inverse(access_march.PATTERN), march.CODES - 1),
                                     ("read", access_march.WORD, inverse(access_march.PATTERN), march.CODES - 1)]


def test_a_code_stops_after_its_second_read_and_not_on_the_priming_read():
    accesses = access_march.stimulus()
    assert access_march.last_read(accesses, 0) == 5
    assert access_march.last_read(accesses, 2) == 13
    assert access_march.last_read(accesses, march.CODES - 1) == 4 * march.CODES + 1
