#!/usr/bin/env python3
"""Trim engine through the stock OpenROAD flow for ihp-sg13g2, then routed timing at the slow and fast corners."""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import cpu_seconds

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow/trim_engine"
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_engine"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# One thread, so that the flow leaves the other cores free and runs the same every time
THREADS = 1
PERIOD_NS = 10.0
TIMING = re.compile(r"^trim_timing (setup|hold)_slack (-?\d+\.\d+)$", re.M)


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or cannot be read."""


def progress(text):
    print(f"trim_flow: {text}", file=sys.stderr, flush=True)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow scripts")
    return pathlib.Path(home)


def run(command, log, cwd, env=None):
    """Run one step with its output in log; a non-zero exit fails the flow."""
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"cannot start {command[0]}: {error}") from None
    if done.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} exited {done.returncode}; see {log}")
    return log.read_text()


def route_violations(work):
    """Violations in the detailed router's report, which must agree with its metric."""
    report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    if not report.exists() or not metrics.exists():
        raise FlowError(f"the detailed router left no {report.name} or {metrics.name}")
    counted = len(re.findall(r"(?m)^\s*violation type:", report.read_text()))
    try:
        metric = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"{metrics} has no readable violation count: {error!r}") from None
    if int(metric) != counted:
        raise FlowError(f"{report.name} lists {counted} violations and {metrics.name} counts {metric}")
    return counted


def corner_slacks(work, corner, library):
    """Worst setup and hold slack of the routed design with one corner's Liberty loaded."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    for needed in ("6_final.odb", "6_final.spef"):
        if not (results / needed).exists():
            raise FlowError(f"the flow left no {needed}")
    env = dict(os.environ, TRIM_LIBERTY=str(flow_home() / "platforms" / PLATFORM / "lib" / library),
               TRIM_RESULTS=str(results), TRIM_SDC=str(FLOW / "constraint.sdc"))
    log = work / f"timing_{corner}.log"
    text = run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(FLOW / "timing.tcl")], log, work, env)
    return timing_figures(text, log)


def timing_figures(text, log):
    """Setup and hold slack from the timing session's output, which must be clean and fully annotated."""
    if re.search(r"(?m)^\[?(ERROR|Error)", text):
        raise FlowError(f"openroad reported an error; see {log}")
    unannotated = re.findall(r"(?m)^Found (\d+) (?:partially )?unannotated drivers\.$", text)
    if len(unannotated) != 2 or any(int(count) for count in unannotated):
        raise FlowError(f"the extracted parasitics do not cover every driver; see {log}")
    found = TIMING.findall(text)
    if sorted(kind for kind, _ in found) != ["hold", "setup"]:
        raise FlowError(f"no single finite setup and hold slack in {log}")
    setup, hold = (float(dict(found)[kind]) for kind in ("setup", "hold"))
    if max(setup, hold) > PERIOD_NS:
        raise FlowError(f"a slack above the clock period means no constrained path; see {log}")
    return setup, hold


def worst(slacks):
    """Worst setup and worst hold slack over the corners, each from whichever corner has it."""
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/int/trim/flow")
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # Clear an earlier run so that no old report is read
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Run the stock flow to its end
    progress(f"stock flow for {PLATFORM} in {work}, {THREADS} thread")
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]
    run(command, work / "flow.log", work)
    progress(f"flow finished after {(time.monotonic() - started) / 60:.1f} minutes")

    # Read the router's count and time each corner on its own
    violations = route_violations(work)
    progress(f"{violations} detailed-route violations")
    slacks = {}
    for corner, library in CORNERS.items():
        slacks[corner] = corner_slacks(work, corner, library)
        progress(f"{corner}: setup slack {slacks[corner][0]:.4f} ns, hold slack {slacks[corner][1]:.4f} ns")

    setup, hold = worst(slacks)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"flow_minutes = {(time.monotonic() - started) / 60:.2f}")
    print(f"cpu_seconds = {cpu_seconds.own_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"trim_flow failed: {error}", file=sys.stderr)
        sys.exit(1)
