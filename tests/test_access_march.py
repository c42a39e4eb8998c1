import access_march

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
