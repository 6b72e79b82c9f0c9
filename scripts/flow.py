#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SOURCES = ["flow/config.mk", "flow/kisrail_ctrl.sdc", "flow/make_tracks.tcl",
                "flow/fastroute.tcl", "flow/slack_report.tcl", "rtl/kisrail_ctrl.sv"]
DESIGN = "kisrail_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATE = {"early": 0.95, "late": 1.05}
SEED = 1
UNCONSTRAINED_NS = 1e6  # OpenSTA gives a huge slack where no path is timed
AGREEMENT_NS = 0.001

SLACK_LINE = re.compile(r"^corner\s+(\S+)\s+(setup|hold)\s+slack\s+(\S+)\s*$", re.M)
DERATE_LINE = re.compile(r"^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$", re.M)
ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.", re.M)


class FlowError(Exception):
    pass


# REPORT PARSING

def corner_slacks(text):
    """Slack of each (corner, check) in the final slack report, in ns."""
    slacks = {}
    for corner, check, value in SLACK_LINE.findall(text):
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable {check} slack '{value}' at corner {corner}") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise FlowError(f"{check} slack at corner {corner} is {value}, so no path was timed")
        if (corner, check) in slacks:
            raise FlowError(f"{check} slack at corner {corner} is reported twice")
        slacks[(corner, check)] = slack
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no {check} slack at corner {', '.join(missing)}")
    return min(slacks[(corner, check)] for corner in corners)


def derates(sdc_text):
    found = {}
    for edge, value in DERATE_LINE.findall(sdc_text):
        try:
            found[edge] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {edge} derate '{value}'") from None
    return found


def check_derate(sdc_text, wanted=DERATE):
    found = derates(sdc_text)
    for edge, factor in wanted.items():
        if edge not in found:
            raise FlowError(f"the final constraints carry no {edge} derate")
        if abs(found[edge] - factor) > 1e-6:
            raise FlowError(f"the final constraints derate {edge} paths by {found[edge]}, not {factor}")


def route_violations(route_log):
    """Violations that detailed routing left, with the antenna check after it."""
    if not ROUTE_DONE.search(route_log):
        raise FlowError("detailed routing did not complete")
    counts = ROUTE_LINE.findall(route_log)
    antennas = ANTENNA_LINE.findall(route_log)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    if not antennas:
        raise FlowError("the routing log gives no antenna check")
    try:
        return int(counts[-1]) + int(antennas[-1])
    except ValueError:
        raise FlowError(f"unreadable violation count '{counts[-1]}' or '{antennas[-1]}'") from None


def check_stock_metrics(values, metrics_text, tolerance=AGREEMENT_NS):
    """The flow's own final metrics take the worst over every corner, and must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError:
        raise FlowError("the final metrics are not readable JSON") from None
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise FlowError(f"the final metrics give no {key}")
        try:
            stock = float(metrics[key])
        except (TypeError, ValueError):
            raise FlowError(f"unreadable {key} '{metrics[key]}'") from None
        own = values[f"{check}_slack_ns"]
        if not abs(stock - own) <= tolerance:
            raise FlowError(f"worst {check} slack {own} ns disagrees with the flow's own {stock} ns")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# FLOW RUN

def thread_count(environment):
    value = environment.get("KISRAIL_FLOW_THREADS", "2")
    if not value.isdigit() or int(value) < 1:
        raise FlowError(f"KISRAIL_FLOW_THREADS is '{value}', not a positive whole number")
    return int(value)


def run_flow(work):
    threads = thread_count(os.environ)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")

    # Earlier results in the folder would let make skip steps, so the folder starts empty.
    source = work / "src"
    orfs = work / "orfs"
    for folder in (source, orfs):
        shutil.rmtree(folder, ignore_errors=True)
    source.mkdir(parents=True)
    for name in FLOW_SOURCES:
        shutil.copy(ROOT / name, source)

    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={source}/config.mk",
               f"WORK_HOME={orfs}", f"KISRAIL_FLOW={source}", f"NUM_CORES={threads}",
               f"OR_SEED={SEED}", "finish"]
    # The flow's make must not inherit the settings or job server of a make that called this script.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with exit status {result.returncode}, see {work / 'flow.log'}")
    return orfs


def figures(orfs):
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"

    # The final report times the design under 6_1_fill.sdc.
    check_derate(read(results / "6_1_fill.sdc"))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    values = {f"{check}_slack_ns": worst_slack(slacks, check) for check in CHECKS}
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    check_stock_metrics(values, read(logs / "6_report.json"))
    values["route_violations"] = route_violations(read(logs / "5_2_route.log"))
    return values


def main(argv):
    if len(argv) > 1:
        work = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("flow: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        values = figures(run_flow(work))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
