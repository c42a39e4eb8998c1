import json

import pytest

import trim_flow

CLEAN = """[INFO ORD-0030] Using 1 thread(s).
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
trim_timing setup_slack 5.0532
trim_timing hold_slack 0.0860
"""


def router_output(tmp_path, report, metric):
    base = ("reports", "logs")
    folders = [tmp_path / name / trim_flow.PLATFORM / trim_flow.DESIGN / "base" for name in base]
    for folder in folders:
        folder.mkdir(parents=True)
    if report is not None:
        (folders[0] / "5_route_drc.rpt").write_text(report)
    if metric is not None:
        (folders[1] / "5_2_route.json").write_text(metric)


VIOLATION = "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def test_route_violations_are_counted(tmp_path):
    router_output(tmp_path, VIOLATION * 2, json.dumps({"detailedroute__route__drc_errors": 2}))
    print("two violations in the report and in the metric")
    assert trim_flow.route_violations(tmp_path) == 2


def test_clean_route_reads_zero(tmp_path):
    router_output(tmp_path, "", json.dumps({"detailedroute__route__drc_errors": 0}))
    assert trim_flow.route_violations(tmp_path) == 0


def test_missing_or_disagreeing_router_output_fails(tmp_path):
    cases = {
        "no report": (None, json.dumps({"detailedroute__route__drc_errors": 0})),
        "no metric": ("", None),
        "garbled metric": ("", "{detailedroute"),
        "metric without the count": ("", json.dumps({"other": 0})),
        "report and metric disagree": (VIOLATION, json.dumps({"detailedroute__route__drc_errors": 0})),
    }
    for index, (name, (report, metric)) in enumerate(cases.items()):
        print(f"router output: {name}")
        folder = tmp_path / str(index)
        router_output(folder, report, metric)
        with pytest.raises(trim_flow.FlowError):
            trim_flow.route_violations(folder)


def test_timing_figures_are_read():
    assert trim_flow.timing_figures(CLEAN, "log") == (5.0532, 0.086)


def test_bad_timing_output_fails():
    cases = {
        "an error": CLEAN + "[ERROR STA-0001] something\n",
        "an unannotated driver": CLEAN.replace("Found 0 unannotated", "Found 3 unannotated"),
        "no annotation report": CLEAN.replace("Found 0 partially unannotated drivers.\n", ""),
        "no hold slack": CLEAN.replace("trim_timing hold_slack 0.0860\n", ""),
        "two setup slacks": CLEAN + "trim_timing setup_slack 4.0000\n",
        "garbled slack": CLEAN.replace("0.0860", "INF"),
        "unconstrained": CLEAN.replace("5.0532", "100000000.0000"),
        "empty": "",
    }
    for name, text in cases.items():
        print(f"timing output with {name}")
        with pytest.raises(trim_flow.FlowError):
            trim_flow.timing_figures(text, "log")


def test_worst_corner_in_both_orders():
    for slacks in ({"slow": (5.0, 0.3), "fast": (5.5, 0.08)}, {"fast": (5.5, 0.08), "slow": (5.0, 0.3)},
                   {"slow": (5.5, 0.08), "fast": (5.0, 0.3)}):
        print(f"corners {slacks}")
        assert trim_flow.worst(slacks) == (5.0, 0.08)
