#!/usr/bin/env python3
"""Calibration logic through the stock OpenROAD flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]


class FlowError(Exception):
    pass


def tail(path, lines=30):
    text = path.read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def flow_command(work, flow_home):
    return ["make", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2"]


def flow_variables(work, flow_home, names):
    result = subprocess.run(flow_command(work, flow_home) + [f"print-{name}" for name in names],
                            cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow could not print {' '.join(names)}: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.split()
    return values


def flow_corners(work, flow_home):
    # Take the corners and libraries from the flow, so that both time the same files
    names = flow_variables(work, flow_home, ["CORNERS"]).get("CORNERS", [])
    if sorted(names) != ["fast", "slow"]:
        raise FlowError(f"the flow must have the corners slow and fast, not {names}")
    libraries = flow_variables(work, flow_home, [f"{name.upper()}_LIB_FILES" for name in names])
    corners = {name: [Path(path) for path in libraries.get(f"{name.upper()}_LIB_FILES", [])]
               for name in names}
    for name, paths in corners.items():
        if not paths:
            raise FlowError(f"the flow gives no library for the {name} corner")
    return corners


def run_stages(work, flow_home):
    command = flow_command(work, flow_home)
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        log = work / f"make_{stage}.log"
        start = time.monotonic()
        with log.open("w") as stream:
            result = subprocess.run(command + [stage], cwd=work, stdout=stream,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            print(tail(log), file=sys.stderr)
            raise FlowError(f"stage {stage} failed, see {log}")
        print(f"flow: {stage} done in {time.monotonic() - start:.0f} s", flush=True)


def count_violations(report, counted):
    # Count the markers that the last detailed route wrote
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))

    # Compare with the router's own count of its last iteration
    if type(counted) is not int:
        raise FlowError(f"the router's violation count is {counted!r}")
    if counted != listed:
        raise FlowError(f"the report lists {listed} violations, the router counted {counted}")
    return listed


def route_violations(reports, logs):
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    for path in (report, metrics):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    try:
        counted = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    except (json.JSONDecodeError, AttributeError) as error:
        raise FlowError(f"{metrics} cannot be read: {error}") from error
    return count_violations(report.read_text(), counted)


def read_slack(text, corner):
    found = re.findall(r"^slack: setup (\S+) hold (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"no single slack line at the {corner} corner")
    try:
        setup, hold = (float(value) for value in found[0])
    except ValueError as error:
        raise FlowError(f"slack at the {corner} corner is garbled: {found[0]}") from error

    # Reject the timer's infinity, which means that no path was timed
    for value in (setup, hold):
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"slack at the {corner} corner is {value}, so no path was timed")
    return setup, hold


def worst_slack(slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def corner_slack(work, results, corner, libraries):
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in [odb, spef] + libraries:
        if not path.is_file():
            raise FlowError(f"missing {path}")

    # Load one corner in a session of its own
    env = dict(os.environ,
               FLOW_LIBERTY=" ".join(str(path) for path in libraries),
               FLOW_ODB=str(odb),
               FLOW_SPEF=str(spef),
               FLOW_SDC=str(FLOW / "constraint.sdc"),
               FLOW_PATHS=str(work / f"paths_{corner}.rpt"))
    log = work / f"slack_{corner}.log"
    with log.open("w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1",
                                 str(FLOW / "slack.tcl")],
                                cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(tail(log), file=sys.stderr)
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    return read_slack(log.read_text(errors="replace"), corner)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        print("flow: FLOW_HOME and PDK_ROOT must be set", file=sys.stderr)
        return 1

    # Start from an empty work folder so that no old report is read
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    print(f"flow: working in {work}", flush=True)

    design = Path("sky130hd") / "ciia_cal" / "base"
    results = work / "results" / design
    try:
        corners = flow_corners(work, flow_home)
        run_stages(work, flow_home)

        violations = route_violations(work / "reports" / design, work / "logs" / design)
        print(f"flow: {violations} detailed-route violations", flush=True)

        slacks = {}
        for corner, libraries in corners.items():
            slacks[corner] = corner_slack(work, results, corner, libraries)
            print(f"flow: {corner} corner setup slack {slacks[corner][0]:.4f} ns,"
                  f" hold slack {slacks[corner][1]:.4f} ns", flush=True)
        setup, hold = worst_slack(slacks)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
