#!/usr/bin/env python3
"""CPU seconds of every simulator run of a sign-off, from each run's own log."""

import argparse
import os
import re
import sys

FIGURE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


def run_seconds(log):
    """The one cpu_s figure that a run printed into its log."""
    with open(log, errors="replace") as handle:
        found = FIGURE.findall(handle.read())
    if len(found) != 1:
        raise ReportError(f"{log}: expected one 'cpu_s = N' line, found {len(found)}")
    try:
        seconds = float(found[0])
    except ValueError:
        raise ReportError(f"{log}: cpu_s '{found[0]}' is not a number")
    if not seconds >= 0:
        raise ReportError(f"{log}: cpu_s {seconds} is not a time")
    return seconds


def transistors(log):
    """Transistor count of a run whose deck printed ngspice's inventory, or None."""
    with open(log, errors="replace") as handle:
        text = handle.read()
    if "Circuit Inventory" not in text:
        return None
    found = re.findall(r"^PSP103VA:\s*(\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{log}: the inventory names PSP103VA {len(found)} times, expected once")
    return int(found[0])


def find_runs(folder):
    """Every simulator run under a sign-off folder, as (bench, run, log), the clean and planted copies too."""
    if not os.path.isdir(folder):
        raise ReportError(f"{folder} is missing")
    runs = []
    for top, folders, files in os.walk(folder):
        folders.sort()
        parts = os.path.relpath(top, folder).split(os.sep)

        # A run folder is spec/BENCH/RUN, in the sign-off folder or in a fault's copy of it
        # A deck writes run.log and a command bench command.log.
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        logs = [name for name in ("run.log", "command.log") if name in files]
        if len(logs) != 1:
            continue
        prefix = "/".join(parts[:-3])
        bench = parts[-2] if not prefix else f"{prefix}/{parts[-2]}"
        runs.append((bench, parts[-1], os.path.join(top, logs[0])))
    if not runs:
        raise ReportError(f"{folder} holds no run folder spec/BENCH/RUN with a run.log or command.log")
    return runs


def tally(runs):
    """Each bench's runs, sum, largest run and transistor counts; errors name every run without a figure."""
    benches = {}
    devices = {}
    errors = []
    for bench, run, log in runs:
        try:
            seconds = run_seconds(log)
            count = transistors(log)
        except ReportError as error:
            errors.append(str(error))
            continue
        benches.setdefault(bench, []).append((run, seconds))
        if count is not None:
            devices[(bench, run)] = count
    if errors:
        raise ReportError("runs without a CPU figure:\n  " + "\n  ".join(errors))
    summary = {}
    for bench, items in benches.items():
        largest = max(items, key=lambda item: item[1])
        summary[bench] = {"runs": items, "sum": sum(s for _, s in items), "largest": largest,
                          "transistors": {run: devices[(bench, run)] for run, _ in items if (bench, run) in devices}}
    return summary


def report(folder, summary, per_run=True):
    lines = [f"CPU seconds of the runs in {folder}"]
    if per_run:
        for bench in sorted(summary):
            for run, seconds in sorted(summary[bench]["runs"]):
                count = summary[bench]["transistors"].get(run)
                devices = f"  {count} transistors" if count is not None else ""
                lines.append(f"  {bench:<34} {run:<40} {seconds:9.1f}{devices}")
    lines.append(f"  {'bench':<34} {'runs':>5} {'sum':>10}   largest run")
    total = 0.0
    count = 0
    for bench in sorted(summary):
        item = summary[bench]
        run, seconds = item["largest"]
        lines.append(f"  {bench:<34} {len(item['runs']):5d} {item['sum']:10.1f}   {run} ({seconds:.1f})")
        total += item["sum"]
        count += len(item["runs"])
    lines.append(f"  {'all':<34} {count:5d} {total:10.1f}")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the CPU seconds of every run of a sign-off, each bench's sum and the total.")
    parser.add_argument("folders", nargs="+", help="sign-off folders, such as build/signoff/pohtrimswitch")
    parser.add_argument("--brief", action="store_true", help="print only each bench's sum")
    args = parser.parse_args(argv)
    status = 0
    for folder in args.folders:
        try:
            text, _ = report(folder, tally(find_runs(folder)), per_run=not args.brief)
        except ReportError as error:
            print(f"cpu_report: {error}", file=sys.stderr)
            status = 1
            continue
        print(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
