#!/usr/bin/env python3
"""jiaport_ctrl through the stock OpenROAD flow."""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "scripts" / "flow" / "config.mk"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
DESIGN = Path("sky130hd", "jiaport_ctrl", "base")
CORNERS = ("slow", "fast")
CORES = 2


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run(work):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home} (FLOW_HOME) does not hold the flow's Makefile")

    # Start from an empty work folder
    for sub in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / sub, ignore_errors=True)

    # Run each stage, out of FLOW_HOME
    env = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        for stage in STAGES:
            t0 = time.monotonic()
            print(f"flow: {stage}", flush=True)
            done = subprocess.run(make + [stage], cwd=work, env=env, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT)
            if done.returncode:
                raise FlowError(f"stage {stage} failed (exit {done.returncode}), see {work}/flow.log")
            print(f"flow: {stage} done in {time.monotonic() - t0:.0f} s", flush=True)
    print(f"flow: all stages in {time.monotonic() - start:.0f} s", flush=True)


def section(report, title):
    """Body of the final report's section headed 'finish TITLE'."""
    m = re.search(r"^=+\nfinish " + re.escape(title) + r"\n-+\n(.*?)(?=^=+$|\Z)", report,
                  re.M | re.S)
    if not m:
        raise FlowError(f"6_finish.rpt has no section '{title}'")
    return m.group(1)


def worst(report, title):
    """Least slack of the section's paths (one a path group) and its corner."""
    body = section(report, title)
    slacks = [float(s) for s in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$",
                                           body, re.M)]
    corners = re.findall(r"^Corner: (\S+)$", body, re.M)
    if not slacks or len(corners) != len(slacks) or set(corners) - set(CORNERS):
        raise FlowError(f"6_finish.rpt: '{title}' has no readable path")
    return min(zip(slacks, corners))


def last_count(log, pattern, what):
    found = re.findall(pattern, log, re.M)
    if not found:
        raise FlowError(f"5_2_route.log gives no {what}")
    return int(found[-1])


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    # Check that the final timing session held both corners
    final_log = read(logs / "6_report.log")
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+", final_log, re.M):
            raise FlowError(f"6_report.log read no Liberty for corner {corner}")

    # Read the worst setup and hold paths over both corners
    report = read(reports / "6_finish.rpt")
    setup = worst(report, "report_checks -path_delay max")
    hold = worst(report, "report_checks -path_delay min")
    m = re.search(r"^worst slack max (-?\d+\.\d+)$", section(report, "report_worst_slack"), re.M)
    if not m or abs(float(m.group(1)) - setup[0]) > 0.005:
        raise FlowError("6_finish.rpt: the worst setup slack disagrees with its paths")

    # Count the detailed router's DRC violations, checked against its log
    route_log = read(logs / "5_2_route.log")
    if "Complete detail routing." not in route_log:
        raise FlowError("5_2_route.log: detailed routing did not complete")
    drc = len(re.findall(r"^violation type:", read(reports / "5_route_drc.rpt"), re.M))
    if drc != last_count(route_log, r"Number of violations = (\d+)\.$", "violation count"):
        raise FlowError("5_route_drc.rpt and 5_2_route.log disagree on the violations")

    # Count antenna violations from the check after routing
    read(reports / "drt_antennas.log")
    antenna = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.$",
                         "antenna count")

    # The route stage itself fails on any unrouted net (design_is_routed), so none is counted.
    return setup, hold, drc, antenna


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: flow.py [WORK_FOLDER]  (default $SIGNOFF_DIR)")
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("flow: no work folder given and SIGNOFF_DIR is unset")
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run(work)
        setup, hold, drc, antenna = figures(work)
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)

    # Report
    print(f"flow: worst setup path at {setup[1]}, worst hold path at {hold[1]}")
    print(f"flow: {drc} routing DRC and {antenna} antenna violations")
    print(f"setup_slack_ns = {setup[0]:.2f}")
    print(f"hold_slack_ns = {hold[0]:.2f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    main()
