#!/usr/bin/env python3
"""cromag_search through the stock ORFS flow, then OpenSTA at the slow and fast Liberty."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "cromag_search"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# Parsers

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")


def route_violations(log_text, report_text):
    """Violations left by the detailed router: its last count in the log,
    which must agree with the markers in its final DRC report."""
    position = log_text.rfind("Number of violations")
    if position < 0:
        raise FlowError("detailed route log has no violation count")
    line = log_text[log_text.rfind("\n", 0, position) + 1:].splitlines()[0]
    last = VIOLATIONS.fullmatch(line.strip())
    if not last:
        raise FlowError(f"unreadable violation count: {line.strip()}")
    if ROUTE_DONE not in log_text[position:]:
        raise FlowError("detailed route log does not end its routing after the last count")
    count = int(last.group(1))
    markers = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    if markers != count:
        raise FlowError(f"detailed route log counts {count} violations, its report holds {markers}")
    return count


def worst_slack(report_text, path_type):
    """Worst slack over every path of an OpenSTA report_checks report, whose
    paths must all be of path_type (max for setup, min for hold)."""
    if path_type not in ("max", "min"):
        raise ValueError(path_type)
    paths = re.split(r"^(?=Startpoint: )", report_text, flags=re.M)
    paths = [path for path in paths if path.startswith("Startpoint: ")]
    if not paths:
        raise FlowError("timing report holds no path")
    slacks = []
    for path in paths:
        types = [match.group(1) for line in path.splitlines() if (match := PATH_TYPE.match(line))]
        found = [SLACK.match(line) for line in path.splitlines()]
        found = [match for match in found if match]
        if types != [path_type]:
            raise FlowError(f"timing report path is not of type {path_type}: {types}")
        if len(found) != 1:
            raise FlowError("timing report path has no single slack line")
        slack = float(found[0].group(1))
        if (slack < 0) != (found[0].group(2) == "VIOLATED"):
            raise FlowError("timing report slack and its verdict disagree")
        slacks.append(slack)
    return min(slacks)


# Flow and timing

def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    for tool in ("make", "yosys", "openroad", "sta", "nproc"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    # nproc follows OMP_NUM_THREADS, which signoff sets to 1, so the bench
    # routes on one core beside the other benches and by hand on all of them
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()

    # Start from an empty work folder so that no stale result is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    start = time.monotonic()

    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW_DIR}/config.mk",
         f"WORK_HOME={WORK}", f"NUM_CORES={cores}", "finish"], WORK / "make.log", WORK)

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    figures = {"route_violations": route_violations(read(logs / "5_2_route.log"),
                                                    read(reports / "5_route_drc.rpt"))}

    timing = WORK / "timing"
    timing.mkdir()
    for corner, liberty in CORNERS.items():
        env = dict(os.environ,
                   FLOW_LIBERTY=f"{flow_home}/platforms/{PLATFORM}/lib/{liberty}",
                   FLOW_NETLIST=str(results / "6_final.v"),
                   FLOW_SPEF=str(results / "6_final.spef"),
                   FLOW_SDC=str(FLOW_DIR / "cromag_search.sdc"),
                   FLOW_REPORT=str(timing / corner))
        run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "sta.tcl")],
            timing / f"{corner}.log", WORK, env)
        figures[f"setup_{corner}_ns"] = worst_slack(read(timing / f"{corner}_setup.rpt"), "max")
        figures[f"hold_{corner}_ns"] = worst_slack(read(timing / f"{corner}_hold.rpt"), "min")

    # Copies for the sign-off run folder
    if os.environ.get("SIGNOFF_DIR"):
        for path in [logs / "5_2_route.log", reports / "5_route_drc.rpt", *timing.glob("*")]:
            shutil.copy(path, os.environ["SIGNOFF_DIR"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime:.0f} s user, "
          f"{usage.ru_stime:.0f} s system on {cores} cores, work in {WORK}", file=sys.stderr)
    print(f"route_violations = {figures['route_violations']}")
    for name in ("setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns"):
        print(f"{name} = {figures[name]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
