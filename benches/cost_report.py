#!/usr/bin/env python3
"""Skomon CI cost report."""

import argparse
import os
import re
import sys
import tomllib

SHOWN_RUNS = 5

COUNT_PATTERNS = {
    "iterations": re.compile(r"^Total iterations = (\d+)\s*$"),
    "equations": re.compile(r"^Circuit Equations = (\d+)\s*$"),
}


class ReportError(Exception):
    pass


def is_ngspice_log(text):
    return re.search(r"^Circuit: ", text, re.MULTILINE) is not None


def weighted_count(text, name):
    """Newton iterations times circuit equations, summed over every circuit of one ngspice log.

    rusage prints running totals for the circuit in memory, so a later record of the same
    circuit replaces an earlier one, and a total that falls marks a circuit loaded anew.
    """
    records = []
    pending = None
    for line in text.splitlines():
        iterations = COUNT_PATTERNS["iterations"].match(line)
        equations = COUNT_PATTERNS["equations"].match(line)
        if iterations:
            if pending is not None:
                raise ReportError(f"{name}: 'Total iterations' without 'Circuit Equations'")
            pending = int(iterations.group(1))
        elif equations:
            if pending is None:
                raise ReportError(f"{name}: 'Circuit Equations' without 'Total iterations'")
            records.append((pending, int(equations.group(1))))
            pending = None
        elif line.startswith(("Total iterations", "Circuit Equations")):
            raise ReportError(f"{name}: unparsed count line {line.strip()!r}")
    if pending is not None:
        raise ReportError(f"{name}: 'Total iterations' without 'Circuit Equations'")
    if not records:
        raise ReportError(f"{name}: no ngspice counts (rusage totiter equations)")

    # keep the last record of each circuit
    circuits = []
    for iterations, equations in records:
        if circuits and iterations >= circuits[-1][0]:
            circuits[-1] = (iterations, equations)
        else:
            circuits.append((iterations, equations))
    if any(equations <= 0 for _, equations in circuits):
        raise ReportError(f"{name}: a circuit with no equations")
    return sum(iterations * equations for iterations, equations in circuits), sum(i for i, _ in circuits)


def bench_of(relative):
    """Configuration and bench of a run, from CONFIG/spec/BENCH/... or CONFIG/faults/FAULT/run/spec/BENCH/..."""
    parts = relative.split(os.sep)
    if len(parts) >= 4 and parts[1] == "spec":
        return f"{parts[0]}/{parts[2]}"
    if len(parts) >= 6 and parts[1] == "faults" and parts[3:5] == ["run", "spec"]:
        return f"{parts[0]}/fault:{parts[2]}"
    raise ReportError(f"{relative}: not under CONFIG/spec/BENCH or CONFIG/faults/FAULT/run/spec/BENCH")


def collect_runs(folder):
    """Every ngspice run under a signoff folder: (bench, log, weighted count, iterations, wall seconds)."""
    runs = []
    for root, _, files in os.walk(folder):
        names = set(files)
        for name in sorted(names):
            if not name.endswith(".log"):
                continue
            path = os.path.join(root, name)
            deck = name[:-len(".log")] + ".sp"
            with open(path, errors="replace") as stream:
                text = stream.read()

            # a deck's run folder must hold counts, and so must any other ngspice log
            if not (deck in names or is_ngspice_log(text)):
                continue
            relative = os.path.relpath(path, folder)
            count, iterations = weighted_count(text, relative)
            wall = os.path.getmtime(path) - os.path.getmtime(os.path.join(root, deck)) if deck in names else None
            runs.append((bench_of(relative), relative, count, iterations, wall))
        if "run.sp" in names and "run.log" not in names:
            raise ReportError(f"{os.path.relpath(root, folder)}: run.sp has no run.log")
    return runs


def present_benches(folder):
    """Every bench folder of every configuration and planted fault, counted or not."""
    present = set()
    for configuration in sorted(os.listdir(folder)):
        spec = os.path.join(folder, configuration, "spec")
        if os.path.isdir(spec):
            present |= {f"{configuration}/{name}" for name in os.listdir(spec) if os.path.isdir(os.path.join(spec, name))}
        faults = os.path.join(folder, configuration, "faults")
        if os.path.isdir(faults):
            for fault in os.listdir(faults):
                if os.path.isdir(os.path.join(faults, fault, "run", "spec")):
                    present.add(f"{configuration}/fault:{fault}")
    return present


def read_limits(path):
    with open(path, "rb") as stream:
        limits = tomllib.load(stream)
    try:
        baseline = float(limits["run"]["baseline"])
        ratio = float(limits["run"]["max_ratio"])
        benches = {name: float(entry["max"]) for name, entry in limits["bench"].items()}
        uncounted = dict(limits.get("uncounted", {}))
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: unreadable limits ({error})") from None
    if baseline <= 0 or not 0 < ratio <= 1:
        raise ReportError(f"{path}: baseline and max_ratio must be positive, max_ratio at most 1")
    return baseline, ratio, benches, uncounted


def read_times(path):
    """CPU and wall seconds from lines 'NAME USER SYSTEM WALL' written by /usr/bin/time."""
    entries = []
    with open(path) as report:
        for line in report:
            if not line.strip() or line.startswith("Command exited"):
                continue
            fields = line.split()
            if len(fields) != 4:
                raise ReportError(f"unparsed time line: {line.strip()!r}")
            try:
                cpu = float(fields[1]) + float(fields[2])
                wall = float(fields[3])
            except ValueError:
                raise ReportError(f"unparsed time line: {line.strip()!r}") from None
            entries.append((fields[0], cpu, wall))
    if not entries:
        raise ReportError(f"no timed command in {path}")
    return entries


def parse_shell_times(text):
    """Total CPU seconds of a shell and its children from bash's times output."""
    values = re.findall(r"(\d+)m(\d+(?:\.\d+)?)s", text)
    if len(values) != 4:
        raise ReportError(f"unparsed times output: {text!r}")
    return sum(int(minutes) * 60 + float(seconds) for minutes, seconds in values)


def bench_totals(runs):
    totals = {}
    for bench, _, count, _, wall in runs:
        entry = totals.setdefault(bench, {"runs": 0, "count": 0, "wall": 0.0, "longest": 0.0})
        entry["runs"] += 1
        entry["count"] += count
        if wall is not None:
            entry["wall"] += wall
            entry["longest"] = max(entry["longest"], wall)
    return totals


def judge(totals, baseline, ratio, limits, uncounted, present):
    """Messages for every limit that the counts miss."""
    over = []
    for bench in sorted((present | set(totals)) - set(limits) - set(uncounted)):
        over.append(f"{bench} has no count limit")
    for bench in sorted(set(limits) - set(totals)):
        over.append(f"{bench} has a count limit but no ngspice counts in this run")
    for bench in sorted(set(uncounted) & set(totals)):
        over.append(f"{bench} is listed as running no circuit, but ngspice ran in it")
    for bench, entry in sorted(totals.items()):
        if bench in limits and entry["count"] > limits[bench]:
            over.append(f"{bench} counted {entry['count']:.4g}, limit {limits[bench]:.4g}")
    whole = sum(entry["count"] for entry in totals.values())
    if whole > ratio * baseline:
        over.append(f"the whole run counted {whole:.4g}, {whole / baseline:.3f} of the baseline, limit {ratio}")
    return over


def main(arguments):
    parser = argparse.ArgumentParser(description="Skomon CI cost report")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--signoff", required=True, help="folder that holds each configuration's run folder")
    parser.add_argument("--times", required=True, help="file of /usr/bin/time lines, calibration first")
    parser.add_argument("--calibration", required=True, help="run folder of the calibration deck")
    parser.add_argument("--shell-times", required=True, help="output of bash's times at the end of the run")
    options = parser.parse_args(arguments)

    baseline, ratio, limits, uncounted = read_limits(options.limits)
    timed = read_times(options.times)
    if timed[0][0] != "calibration":
        raise ReportError("the first timed command must be the calibration deck")
    calibration_cpu = timed[0][1]
    if calibration_cpu <= 0:
        raise ReportError("the calibration deck took no CPU time")
    with open(os.path.join(options.calibration, "run.log"), errors="replace") as stream:
        calibration_count, _ = weighted_count(stream.read(), "calibration")
    whole_cpu = parse_shell_times(options.shell_times)

    runs = collect_runs(options.signoff)
    if not runs:
        raise ReportError(f"no ngspice run under {options.signoff}")
    present = present_benches(options.signoff)
    totals = bench_totals(runs)
    whole = sum(entry["count"] for entry in totals.values())

    # counts, the gate
    print(f"cost: weighted count = Newton iterations x circuit equations, from ngspice's rusage ({len(runs)} runs)")
    print(f"cost: {'bench':<40} {'runs':>5} {'count':>10} {'limit':>10} {'share':>6} {'wall min':>9} {'longest':>8}")
    for bench, entry in sorted(totals.items(), key=lambda item: -item[1]["count"]):
        limit = f"{limits[bench]:.3e}" if bench in limits else "none"
        print(f"cost: {bench:<40} {entry['runs']:>5} {entry['count']:>10.3e} {limit:>10} "
              f"{entry['count'] / whole:>6.1%} {entry['wall'] / 60:>9.1f} {entry['longest'] / 60:>8.2f}")
    for bench in sorted(uncounted):
        print(f"cost: {bench:<40} runs no circuit: {uncounted[bench]}")
    print(f"cost: whole run {whole:.4e}, {whole / baseline:.3f} of the baseline {baseline:.4e} (limit {ratio})")

    # CPU and wall time, the benchmark
    print(f"cpu: calibration deck {calibration_cpu:.1f} CPU-s for a count of {calibration_count:.4e}")
    for name, cpu, wall in timed:
        print(f"cpu: {name}: {cpu / 60:.1f} CPU-minutes, {wall / 60:.1f} minutes of wall time")
    print(f"cpu: whole run {whole_cpu / 60:.1f} CPU-minutes, {whole_cpu / calibration_cpu:.1f} calibration decks")
    walled = sorted((run for run in runs if run[4] is not None), key=lambda run: -run[4])
    print("cpu: longest single simulations by wall time:")
    for run in walled[:SHOWN_RUNS]:
        print(f"cpu:   {run[4] / 60:.1f} minutes  {run[1]}")

    over = judge(totals, baseline, ratio, limits, uncounted, present)
    for message in over:
        print(f"cost: over limit: {message}")
    return 1 if over else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ReportError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"cost_report: {error}", file=sys.stderr)
        sys.exit(1)
