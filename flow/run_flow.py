#!/usr/bin/env python3
# Trim state machine through the OpenROAD flow

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "flow", "trim_fsm")
CONFIG = os.path.join(DESIGN, "config.mk")
SDC = os.path.join(DESIGN, "constraint.sdc")
PLATFORM = "ihp-sg13g2"
NAME = "trim_fsm"
OUTPUTS = ["results", "logs", "reports", "objects", "bench"]

# Guard against hangs only, because every flow step is bounded by iteration counts
STAGES = [("synth", 600), ("floorplan", 600), ("place", 900), ("cts", 900), ("route", 1800), ("finish", 900)]
STA_SECONDS = 600

CORNERS = [
    ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
]

JUDGE_TCL = """\
# Load the routed design at one corner
read_db {odb}
read_liberty {liberty}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
set_propagated_clock [all_clocks]

# Read the parasitics again, since the SDC sets port loads
read_spef {spef}

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Report paths for the log
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max
report_checks -path_delay min

# Count cells and core
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {{
  if {{![[$inst getMaster] isFiller]}} {{ incr cells }}
}}
set core [$block getCoreArea]
set microns [[ord::get_db_tech] getDbUnitsPerMicron]
puts "figure setup_slack_ns [sta::worst_slack -max]"
puts "figure hold_slack_ns [sta::worst_slack -min]"
puts "figure cells $cells"
puts "figure core_area_um2 [expr {{double([$core dx]) * [$core dy] / $microns / $microns}}]"
"""

DRC_ENTRY = re.compile(r"^violation type: \S")
DRC_BOX = re.compile(r"^\s+bbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+$")


class FlowError(Exception):
    pass


def say(text):
    print(f"run_flow: {text}", flush=True)


def require_env(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def require_tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def run_command(command, log, timeout, cwd=None):
    """Run one command with its output in log; fail on a non-zero exit or a timeout."""
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}")
    if done.returncode != 0:
        with open(log) as handle:
            tail = handle.read()[-3000:]
        raise FlowError(f"{' '.join(command[:1] + command[-1:])} exited with {done.returncode}, see {log}:\n{tail}")


def count_drc(text):
    """Count the violations in a detailed-route DRC report, which is empty when there are none."""
    entries = boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            entries += 1
        elif DRC_BOX.match(line):
            boxes += 1
        elif not line[0].isspace():
            raise FlowError(f"DRC report: unexpected line '{line}'")
    if entries != boxes:
        raise FlowError(f"DRC report: {entries} violations but {boxes} boxes")
    return entries


def route_metrics(text):
    """Return the DRC and antenna counts that the route step recorded."""
    try:
        metrics = json.loads(text)
        drc = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics unreadable: {error!r}")
    for value in (drc, antenna):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics: bad count {value!r}")
    return drc, antenna


def route_violations(report, metrics):
    """Return the DRC and antenna violation counts, with the report and the metrics in agreement."""
    drc = count_drc(report)
    recorded, antenna = route_metrics(metrics)
    if drc != recorded:
        raise FlowError(f"DRC report lists {drc} violations, route metrics say {recorded}")
    return drc, antenna


def session_figures(text):
    """Read the figures that one timing session printed, each exactly once."""
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "cells", "core_area_um2"):
        found = re.findall(rf"^figure {name} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing session printed {name} {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"timing session: {name} is '{found[0]}'")
        # Refuse the slack of about 1e30 that OpenSTA gives when nothing is timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"timing session: {name} is {found[0]}, nothing was timed")
        figures[name] = value
    return figures


def worst_slacks(corners):
    """Return the worst setup and hold slack over [(corner, figures)]."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(figures["setup_slack_ns"] for _, figures in corners)
    hold = min(figures["hold_slack_ns"] for _, figures in corners)
    return setup, hold


def run_flow(work, flow_home):
    make = [require_tool("make"), "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=2"]
    for stage, timeout in STAGES:
        say(f"flow step {stage}")
        start = time.monotonic()
        run_command(make + [stage], os.path.join(work, "bench", f"make_{stage}.log"), timeout, cwd=work)
        say(f"flow step {stage} done in {time.monotonic() - start:.0f} s")


def time_corner(work, corner, liberty):
    results = os.path.join(work, "results", PLATFORM, NAME, "base")
    paths = {"odb": os.path.join(results, "6_final.odb"), "spef": os.path.join(results, "6_final.spef"),
             "liberty": liberty, "sdc": SDC}
    for path in paths.values():
        if not os.path.isfile(path):
            raise FlowError(f"missing {path}")
    script = os.path.join(work, "bench", f"sta_{corner}.tcl")
    with open(script, "w") as handle:
        handle.write(JUDGE_TCL.format(**paths))
    log = os.path.join(work, "bench", f"sta_{corner}.log")
    run_command([require_tool("openroad"), "-no_init", "-threads", "1", "-exit", script], log, STA_SECONDS,
                cwd=work)
    return session_figures(read_text(log))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run trim_fsm through the OpenROAD flow in $SIGNOFF_DIR and judge the routed design.")
    parser.parse_args(argv)
    try:
        work = os.path.abspath(require_env("SIGNOFF_DIR"))
        flow_home = require_env("FLOW_HOME")
        kit = os.path.join(require_env("PDK_ROOT"), PLATFORM, "libs.ref", "sg13g2_stdcell", "lib")
        require_tool("yosys")
        require_tool("openroad")

        # Start from an empty work area
        for folder in OUTPUTS:
            shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
        os.makedirs(os.path.join(work, "bench"))

        # Run the stock flow
        start = time.monotonic()
        run_flow(work, flow_home)
        say(f"flow done in {time.monotonic() - start:.0f} s")

        # Count route violations
        say("reading route violations")
        reports = os.path.join(work, "reports", PLATFORM, NAME, "base")
        logs = os.path.join(work, "logs", PLATFORM, NAME, "base")
        drc, antenna = route_violations(read_text(os.path.join(reports, "5_route_drc.rpt")),
                                        read_text(os.path.join(logs, "5_2_route.json")))

        # Time one corner at a time
        corners = []
        for corner, liberty in CORNERS:
            say(f"timing the routed design at the {corner} corner")
            figures = time_corner(work, corner, os.path.join(kit, liberty))
            say(f"{corner}: setup {figures['setup_slack_ns']:.3f} ns, hold {figures['hold_slack_ns']:.3f} ns")
            corners.append((corner, figures))
        setup, hold = worst_slacks(corners)
    except FlowError as error:
        print(f"run_flow: error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    for corner, figures in corners:
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.3f}")
    print(f"cells = {corners[0][1]['cells']:.0f}")
    print(f"core_area_um2 = {corners[0][1]['core_area_um2']:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
