# Datasheet plot input tests
import math
import pathlib

import pytest

import datasheet_plots as plots
from inputs import InputError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "plots"
RUN = CASES / "run"
TWO_CORNERS = ["tt_1p20V_25C", "ss_1p08V_m40C"]


def values(name="run/spec/values.csv"):
    return plots.read_values(CASES / name)


# values.csv
def test_values_are_read_as_numbers():
    rows = values()
    print(f"read {len(rows)} rows")
    assert len(rows) == 12
    assert rows[1] == ("read_snm", "tt_1p20V_25C, 3sigma of 100 samples", 193.94, "mV", "schematic")


def test_per_sample_groups_corners_and_samples():
    found = plots.per_sample(values(), "read_snm_every_sample")
    print(f"samples {found}")
    assert found == {"tt_1p20V_25C": {1: 301.5, 2: 288.25}, "ss_1p08V_m40C": {1: 270.5, 2: 266.67}}


@pytest.mark.parametrize("name", ["values_worst_first.csv", "values_worst_last.csv"])
def test_worst_sample_is_the_lowest_in_either_order(name):
    worst = plots.worst_sample(values(name))
    print(f"{name}: worst {worst}")
    assert worst == ("ss_1p08V_m40C", 7, 110.25)


def test_worst_sample_of_the_run():
    assert plots.worst_sample(values()) == ("ss_1p08V_m40C", 2, 266.67)


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_short.csv", "values_no_header.csv",
                                  "values_missing.csv"])
def test_bad_values_fail(name):
    with pytest.raises(InputError) as error:
        values(name)
    print(f"{name}: {error.value}")


def test_row_without_a_sample_fails():
    with pytest.raises(InputError, match="names no corner and sample"):
        plots.worst_sample(values("values_no_sample.csv"))


def test_absent_row_fails():
    with pytest.raises(InputError, match="no row write_margin_every_sample"):
        plots.write_margins(values("values_worst_first.csv"), ["ss_1p08V_m40C"])


# Write margin
def test_write_margin_mean_less_3_sigma():
    margins = plots.write_margins(values(), TWO_CORNERS)
    print(f"margins {margins}")
    assert margins["tt_1p20V_25C"] == ([300, 310, 320], pytest.approx(280))
    assert margins["ss_1p08V_m40C"] == ([200, 240, 220], pytest.approx(160))


def test_write_margin_of_an_absent_corner_fails():
    with pytest.raises(InputError, match="no sample at ff_1p32V_85C"):
        plots.write_margins(values(), ["ff_1p32V_85C"])


def test_one_sample_has_no_sigma():
    with pytest.raises(InputError):
        plots.mean_less_3_sigma([300.0])


# Access bench logs
def test_access_log_of_a_passing_march():
    table = plots.read_access_log(RUN / "spec" / "access" / "tt_1p20V_25C_sample_1" / "command.log")
    print(f"codes {table}")
    assert table == {0: (True, 2.8163, 28.27), 1: (True, 2.8455, 38.03)}


def test_access_log_with_a_failing_code():
    table = plots.read_access_log(RUN / "spec" / "access" / "ss_1p08V_m40C_sample_1" / "command.log")
    print(f"codes {table}")
    assert table == {0: (False, None, 9.5), 1: (True, 4.1302, 19.81), 2: (True, 4.1618, 27.79)}


@pytest.mark.parametrize("name", ["access_garbled.log", "access_no_time.log", "access_no_pass.log",
                                  "access_no_code.log", "access_missing.log"])
def test_bad_access_log_fails(name):
    with pytest.raises(InputError) as error:
        plots.read_access_log(CASES / name)
    print(f"{name}: {error.value}")


def test_access_runs_by_corner_and_sample():
    runs = plots.access_runs(RUN, TWO_CORNERS)
    print(f"runs {runs}")
    assert sorted(runs["tt_1p20V_25C"]) == [1, 2]
    assert runs["tt_1p20V_25C"][2][1] == (True, 2.8519, 55.67)
    assert sorted(runs["ss_1p08V_m40C"]) == [1]


def test_access_runs_without_a_corner_fail():
    with pytest.raises(InputError, match="no run at ff_1p32V_85C"):
        plots.access_runs(RUN, TWO_CORNERS + ["ff_1p32V_85C"])


# Model runs
def test_model_splits():
    splits = plots.model_splits(CASES / "model", ["tt_1p20V_25C"])
    print(f"model splits {splits}")
    assert splits["tt_1p20V_25C"][0] == 15.2053
    assert splits["tt_1p20V_25C"][7] == 110.995
    assert len(splits["tt_1p20V_25C"]) == 8


@pytest.mark.parametrize("folder, corner", [("model_missing", "tt_1p20V_25C"), ("model", "ss_1p08V_m40C")])
def test_bad_model_run_fails(folder, corner):
    with pytest.raises(InputError) as error:
        plots.model_splits(CASES / folder, [corner])
    print(f"{folder} at {corner}: {error.value}")


# Butterfly squares
def test_squares_of_a_steep_butterfly():
    curves = plots.butterfly(RUN / "spec" / "rsnm" / "ss_1p08V_m40C_sample_2")
    (q_corner, q_side), (q2_corner, q2_side) = curves["squares"]["Q"], curves["squares"]["Q2"]
    print(f"Q square {q_side:.4f} V at {q_corner}, Q2 square {q2_side:.4f} V at {q2_corner}")
    assert curves["rsnm"] == pytest.approx(0.8 / 3)
    assert q_side == pytest.approx(1.1 / 3)
    assert q_corner == pytest.approx((0.0, 0.3), abs=1e-9)
    assert q2_side == pytest.approx(0.8 / 3)
    assert q2_corner == pytest.approx((0.4, 0.0), abs=1e-9)


def test_square_corners_lie_on_the_curves():
    curves = plots.butterfly(RUN / "spec" / "rsnm" / "ss_1p08V_m40C_sample_2")
    (x, y), side = curves["squares"]["Q"]

    # Check the lower corner on Q against Q2 and the upper on Q2 against Q
    assert math.isclose(x, float(plots.np.interp(y, curves["q2"], curves["q_of_q2"])), abs_tol=1e-9)
    assert math.isclose(y + side, float(plots.np.interp(x + side, curves["q"], curves["q2_of_q"])), abs_tol=1e-9)


def test_square_of_an_absent_side_fails():
    q = [0.05 * step for step in range(21)]
    falling = [1.0 if value < 0.4 else 0.0 for value in q]
    with pytest.raises(InputError, match="no diagonal"):
        plots.square(q, falling, q, falling, 0.9)


# Whole script
def test_script_stops_on_a_run_without_values(tmp_path):
    (tmp_path / "spec").mkdir()
    status = plots.main([str(tmp_path), "--out", str(tmp_path)])
    print(f"exit status {status}")
    assert status == 1
    assert not list(tmp_path.glob("*.png"))
