#!/usr/bin/env python3
"""sibvref_tac from RTL to routed GDS"""

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
CONFIG = os.path.join(FLOW_DIR, "config.mk")
SDC = os.path.join(FLOW_DIR, "constraint.sdc")
TIMING_TCL = os.path.join(FLOW_DIR, "timing.tcl")
CORES = 3

STEPS = (
    ("synth", "synthesis"),
    ("floorplan", "floorplan"),
    ("place", "placement"),
    ("cts", "clock tree"),
    ("route", "routing"),
    ("finish", "final GDS"),
)

# Liberty variable and OpenRCX rules of each corner, worst RC with the slow cells
CORNERS = (
    ("slow", "SLOW_LIB_FILES", "rules.openrcx.sky130A.max.calibre"),
    ("fast", "FAST_LIB_FILES", "rules.openrcx.sky130A.min.calibre"),
)

NUMBER = r"-?\d+(?:\.\d+)?"


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        return handle.read()


# Report parsing
def worst_slack(report, side):
    """The 'worst slack max' (setup) or 'worst slack min' (hold) line of an OpenSTA report, in ns."""
    if not re.search(r"^\s*time 1ns\s*$", report, re.M):
        raise FlowError("the timing report does not state its time unit as 1ns")
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", report, re.M)
    if len(found) != 1:
        raise FlowError(f"the timing report has {len(found)} 'worst slack {side}' lines, not one")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"worst slack {side} reads '{found[0]}', not a number")
    value = float(found[0])
    if not math.isfinite(value):
        raise FlowError(f"worst slack {side} is not finite")
    return value


def worst(values):
    """The least slack over the corners."""
    if not values:
        raise FlowError("no corner was timed")
    return min(values.values())


def router_violations(report, log):
    """Violations in the router's DRC report, which must agree with the last count in its log."""
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if report.strip() and not listed:
        raise FlowError("the router's DRC report has text but no 'violation type' entry")
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not totals:
        raise FlowError("the routing log has no final violation count (DRT-0199)")
    if int(totals[-1]) != listed:
        raise FlowError(f"the router's DRC report lists {listed} violations, its log {totals[-1]}")
    return listed


def antenna_violations(log):
    """Nets that break the antenna rule at the last check_antennas in the routing log."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not found:
        raise FlowError("the routing log has no antenna count (ANT-0002)")
    return int(found[-1])


def gds_violations(lyrdb):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report can't be read: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowError("the KLayout DRC report is no report database")
    items = root.find("items")
    if items is None:
        raise FlowError("the KLayout DRC report has no item list")
    return len(items.findall("item"))


# Flow steps
def make(work, arguments, log_name):
    command = ["make", "-f", os.path.join(environment("FLOW_HOME"), "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", *arguments]
    log_path = os.path.join(work, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        with open(log_path, errors="replace") as log:
            tail = log.read().splitlines()[-20:]
        print("\n".join(tail), flush=True)
        raise FlowError(f"make {' '.join(arguments)} failed, see {log_path}")
    return log_path


def flow_variables(work, names):
    """Values of the flow's own make variables, through its print-NAME target."""
    log = make(work, [f"print-{name}" for name in names], "variables.log")
    values = {}
    for line in read(log).splitlines():
        key, separator, value = line.partition(": ")
        if separator and key in names:
            values[key] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow does not define {name}")
    return values


def one_thread_deck(stock, work):
    """A copy of the kit's KLayout DRC deck that runs on one thread."""
    text = read(stock)
    pattern = re.compile(r"^threads\(\d+\)$", re.M)
    if len(pattern.findall(text)) != 1:
        raise FlowError(f"{stock} does not set its thread count on exactly one line")
    path = os.path.join(work, "drc_one_thread.lydrc")
    with open(path, "w") as handle:
        handle.write(pattern.sub("threads(1)", text))
    return path


def time_corner(corner, liberty, rules, odb, folder):
    report = os.path.join(folder, f"{corner}.rpt")
    env = dict(os.environ,
               TAC_ODB=odb, TAC_LIBERTY=liberty, TAC_CORNER=corner, TAC_RC_RULES=rules,
               TAC_SPEF=os.path.join(folder, f"{corner}.spef"), TAC_SDC_FILE=SDC, TAC_REPORT=report)
    log_path = os.path.join(folder, f"{corner}.log")
    command = ["openroad", "-no_init", "-threads", str(CORES), "-exit", TIMING_TCL]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or re.search(r"^\[ERROR", read(log_path), re.M):
        raise FlowError(f"timing at the {corner} corner failed, see {log_path}")
    return read(report)


def main():
    run_dir = os.path.abspath(environment("SIGNOFF_DIR"))
    pdk_root = environment("PDK_ROOT")
    environment("FLOW_HOME")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # Start from an empty work area
    work = os.path.join(run_dir, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "KLAYOUT_DRC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = flow_variables(work, names)
    for name in names[:3]:
        if not os.path.abspath(variables[name]).startswith(work + os.sep):
            raise FlowError(f"{name} lies outside the run folder")

    # Run the stock flow
    for target, label in STEPS:
        print(f"flow: {label} ...", flush=True)
        make(work, [target], f"make_{target}.log")
    results = variables["RESULTS_DIR"]
    for name in ("6_final.gds", "6_final.odb"):
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"the flow ended without {name}")

    # Check the final GDS
    print("flow: KLayout DRC of the final GDS ...", flush=True)
    deck = one_thread_deck(variables["KLAYOUT_DRC_FILE"], work)
    make(work, [f"KLAYOUT_DRC_FILE={deck}", "drc"], "make_drc.log")

    # Time the routed design
    folder = os.path.join(run_dir, "timing")
    os.makedirs(folder, exist_ok=True)
    odb = os.path.join(results, "6_final.odb")
    setup, hold = {}, {}
    for corner, variable, rules_name in CORNERS:
        print(f"flow: timing at the {corner} corner ...", flush=True)
        liberty = variables[variable].split()
        if len(liberty) != 1:
            raise FlowError(f"{variable} names {len(liberty)} files, not one")
        rules = os.path.join(pdk_root, "sky130A", "libs.tech", "openlane", rules_name)
        for path in (liberty[0], rules):
            if not os.path.isfile(path):
                raise FlowError(f"{path} is missing")
        report = time_corner(corner, liberty[0], rules, odb, folder)
        setup[corner] = worst_slack(report, "max")
        hold[corner] = worst_slack(report, "min")

    # Read the violation counts
    reports = variables["REPORTS_DIR"]
    route_log = read(os.path.join(variables["LOG_DIR"], "5_2_route.log"))
    if not os.path.isfile(os.path.join(reports, "drt_antennas.log")):
        raise FlowError("the router's antenna report is missing")
    counts = {
        "route_drc_violations": router_violations(read(os.path.join(reports, "5_route_drc.rpt")), route_log),
        "gds_drc_violations": gds_violations(read(os.path.join(reports, "6_drc.lyrdb"))),
        "antenna_violations": antenna_violations(route_log),
    }

    # Print the figures
    for corner, _, _ in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    for name, count in counts.items():
        print(f"{name} = {count}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    print(f"violations = {sum(counts.values())}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
