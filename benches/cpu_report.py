#!/usr/bin/env python3
"""Skomon CI cost report."""

import os
import re
import sys

TOTAL_BUDGET_MINUTES = 180
RUN_BUDGET_MINUTES = 10
LONGEST_SHOWN = 5


class ReportError(Exception):
    pass


def parse_configurations(path):
    """CPU seconds of each signoff run, from lines 'CONFIG USER SYSTEM' written by /usr/bin/time."""
    configurations = []
    with open(path) as report:
        for line in report:
            if not line.strip() or line.startswith("Command exited"):
                continue
            fields = line.split()
            if len(fields) != 3:
                raise ReportError(f"unparsed time line: {line.strip()!r}")
            try:
                seconds = float(fields[1]) + float(fields[2])
            except ValueError:
                raise ReportError(f"unparsed time line: {line.strip()!r}") from None
            configurations.append((fields[0], seconds))
    if not configurations:
        raise ReportError(f"no signoff run in {path}")
    return configurations


def parse_times(text):
    """Total CPU seconds of a shell and its children from bash's times output."""
    values = re.findall(r"(\d+)m(\d+(?:\.\d+)?)s", text)
    if len(values) != 4:
        raise ReportError(f"unparsed times output: {text!r}")
    return sum(int(minutes) * 60 + float(seconds) for minutes, seconds in values)


def longest_runs(folder):
    """Wall time of each simulation run, from its deck's and its log's time stamps."""
    runs = []
    for root, _, files in os.walk(folder):
        if "run.sp" in files and "run.log" in files:
            seconds = os.path.getmtime(os.path.join(root, "run.log")) - os.path.getmtime(os.path.join(root, "run.sp"))
            runs.append((seconds, os.path.relpath(root, folder)))
    if not runs:
        raise ReportError(f"no simulation runs under {folder}")
    return sorted(runs, reverse=True)


def bench_totals(runs):
    """Runs and summed wall seconds of each bench, from run folders named spec/BENCH/RUN."""
    totals = {}
    for seconds, name in runs:
        parts = name.split(os.sep)
        bench = parts[-2] if len(parts) >= 2 else name
        count, total, longest = totals.get(bench, (0, 0.0, 0.0))
        totals[bench] = (count + 1, total + seconds, max(longest, seconds))
    return sorted(totals.items(), key=lambda item: -item[1][1])


def main(arguments):
    if len(arguments) != 3:
        raise ReportError("usage: cpu_report.py TIME_FILE SIGNOFF_FOLDER TIMES_OUTPUT")
    configurations = parse_configurations(arguments[0])
    total = parse_times(arguments[2])
    runs = longest_runs(arguments[1])

    for name, seconds in configurations:
        print(f"cpu: {name}: {seconds / 60:.1f} CPU-minutes")
    print(f"cpu: whole run: {total / 60:.1f} CPU-minutes (budget {TOTAL_BUDGET_MINUTES})")

    # A single-threaded run never uses more CPU than its wall time
    print(f"cpu: wall time of each bench's runs, an upper bound of their CPU time ({len(runs)} runs):")
    for bench, (count, seconds, longest) in bench_totals(runs):
        print(f"cpu:   {bench}: {count} runs, {seconds / 60:.1f} minutes, longest {longest / 60:.2f}")
    print("cpu: longest single simulations:")
    for seconds, name in runs[:LONGEST_SHOWN]:
        print(f"cpu:   {seconds / 60:.1f} minutes  {name}")

    over = []
    if total > TOTAL_BUDGET_MINUTES * 60:
        over.append(f"the whole run took {total / 60:.1f} CPU-minutes")
    if runs[0][0] > RUN_BUDGET_MINUTES * 60:
        over.append(f"{runs[0][1]} took {runs[0][0] / 60:.1f} minutes")
    for message in over:
        print(f"cpu: over budget: {message}")
    return 1 if over else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ReportError, OSError) as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        sys.exit(1)
