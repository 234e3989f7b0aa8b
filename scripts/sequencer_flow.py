#!/usr/bin/env python3
"""Take the sequencer through the stock OpenROAD flow and report route and timing."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
STAGE = Path("sky130hd") / "awaro_seq" / "base"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v28.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


def read_report(path):
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text()


def last_count(pattern, text, source):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"{source}: no line matches {pattern!r}")
    return int(found[-1])


def route_violations(work):
    """Detailed-route DRC and antenna violations, from the reports and the route log."""
    reports = work / "reports" / STAGE
    route_log = read_report(work / "logs" / STAGE / "5_2_route.log")

    # An empty DRC report means a clean route, and every entry names its type
    drc_report = read_report(reports / "5_route_drc.rpt")
    drc_entries = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if drc_report.strip() and drc_entries == 0:
        raise FlowError("5_route_drc.rpt is not empty, yet no violation could be read from it")
    drc_logged = last_count(r"Number of violations = (\d+)", route_log, "5_2_route.log")

    antenna_report = read_report(reports / "drt_antennas.log")
    antenna_nets = last_count(r"ANT-0002\] Found (\d+) net violations", route_log,
                              "5_2_route.log")
    if antenna_report.strip() and antenna_nets == 0:
        raise FlowError("drt_antennas.log is not empty, yet the route log counts no violation")

    return max(drc_entries, drc_logged) + antenna_nets


def corner_slack(work, corner, library):
    results = work / "results" / STAGE
    environment = dict(os.environ,
                       SEQ_ODB=str(results / "6_final.odb"),
                       SEQ_SPEF=str(results / "6_final.spef"),
                       SEQ_SDC=str(CONSTRAINTS),
                       SEQ_LIBERTY=str(library))
    for name in ("SEQ_ODB", "SEQ_SPEF", "SEQ_LIBERTY"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")

    log = work / f"timing_{corner}.log"
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)],
                                env=environment, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"openroad could not time the {corner} corner: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "[ERROR" in result.stdout:
        raise FlowError(f"openroad failed on the {corner} corner, see {log}")

    return parse_slack(result.stdout, str(log))


def parse_slack(text, source):
    """Worst setup and hold slack from report_worst_slack lines."""
    slack = {}
    for check, kind in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {check} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source}: no single worst {check} slack")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{source}: worst {check} slack reads {found[0]!r}")
        if abs(value) > 1e6:
            raise FlowError(f"{source}: worst {check} slack {value} means no path was timed")
        slack[kind] = value
    return slack


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at an ORFS flow folder")

    # Start clean, because the flow's make rules do not see every input change
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
                       TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    log = work / "flow.log"
    start = time.monotonic()
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                    env=environment, timeout=1800)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FlowError(f"the flow could not run: {error}")
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {log}")
    return time.monotonic() - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--cores", type=int, default=min(2, os.cpu_count() or 1))
    parser.add_argument("--report-only", action="store_true",
                        help="report on the last flow run without running it again")
    parser.add_argument("--flow-only", action="store_true", help="run the flow and report nothing")
    args = parser.parse_args()
    work = Path(args.work).resolve()
    kit_lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
        "sky130_fd_sc_hd" / "lib"

    try:
        if not args.report_only:
            seconds = run_flow(work, args.cores)
            print(f"flow time: {seconds:.0f} s on {args.cores} cores", file=sys.stderr)
        if args.flow_only:
            return 0
        violations = route_violations(work)
        slack = {corner: corner_slack(work, corner, kit_lib / library)
                 for corner, library in CORNERS.items()}
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
