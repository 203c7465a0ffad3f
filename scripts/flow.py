#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py    stock OpenROAD flow of batt_controller
# ------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "batt_controller"
PLATFORM = "ihp-sg13g2"
NAME = "batt_controller"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(RuntimeError):
    """A flow run that failed or left a report that cannot be read."""


# ------------------------------------------------------------------------------
# Router markers
# ------------------------------------------------------------------------------

MARKER_LINES = ("violation type:", "srcs:", "bbox =")


def drc_markers(text):
    """Markers in the detailed router's DRC report, three lines each."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % len(MARKER_LINES):
        raise FlowError("the router's DRC report ends inside a marker")
    for number, line in enumerate(lines):
        if not line.startswith(MARKER_LINES[number % len(MARKER_LINES)]):
            raise FlowError(f"unread line in the router's DRC report: {line!r}")
    return len(lines) // len(MARKER_LINES)


def route_metric(text):
    """Violations left after detailed routing, as the router's metrics give them."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int):
        raise FlowError("the route metrics hold no detailedroute__route__drc_errors")
    return value


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

SLACK = re.compile(r"(?m)^slack (\w+) (\w+) (\S+)$")


def slacks(text):
    """Worst setup and hold slack in ns over the slow and fast corners, from sta.tcl's output."""
    found = {}
    for check, corner, value in SLACK.findall(text):
        if (check, corner) in found:
            raise FlowError(f"{check} slack at {corner} given twice")
        try:
            found[check, corner] = float(value)
        except ValueError:
            raise FlowError(f"{check} slack at {corner} is not a number: {value!r}") from None
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))

    # an unconstrained design gives a huge slack
    for (check, corner), value in found.items():
        if not abs(value) < 1e6:
            raise FlowError(f"{check} slack at {corner} is {value}, no path was timed")
    return {check: min(found[check, corner] for corner in CORNERS) for check in CHECKS}, found


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(command, log, env):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited {status}, see {log}:\n" + "\n".join(tail))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = out / "orfs"

    # The flow is make-based, so a stale run would be taken as done.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ, PROJECT_ROOT=str(ROOT), FLOW_HOME=flow_home)
    make = ["nice", "-n", "19", "make", "-C", flow_home,
            f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}",
            "NUM_CORES=1", "finish"]
    start = time.monotonic()
    run(make, out / "flow.log", env)
    minutes = (time.monotonic() - start) / 60

    variant = Path(PLATFORM) / NAME / "base"
    results = work / "results" / variant
    drc_report = work / "reports" / variant / "5_route_drc.rpt"
    route_json = work / "logs" / variant / "5_2_route.json"
    for path in (results / "6_final.odb", results / "6_final.spef", drc_report, route_json):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    markers = drc_markers(drc_report.read_text())
    if markers != route_metric(route_json.read_text()):
        raise FlowError("the router's DRC report and its metrics disagree")

    # Slack comes from an OpenSTA run of this script's own on the routed
    # database and the flow's SPEF, with the project's SDC and its derate.
    sta_env = dict(env, FLOW_RESULTS=str(results), FLOW_SDC=str(DESIGN / "constraint.sdc"))
    sta_log = out / "sta.log"
    run(["nice", "-n", "19", "openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
         str(DESIGN / "sta.tcl")], sta_log, sta_env)
    worst, each = slacks(sta_log.read_text())

    print(f"violations = {markers}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    for (check, corner), value in sorted(each.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"flow_minutes = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
