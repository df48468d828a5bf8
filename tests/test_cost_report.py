"""Tests of the CI cost report."""

import os
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import cost_report  # noqa: E402


def counts(iterations, equations):
    return f"Total iterations = {iterations}\n\nCircuit Equations = {equations}\n"


def ngspice_log(*records):
    text = "\nNote: No compatibility mode selected!\n\nCircuit: * deck\n\nNo. of Data Rows : 10\n"
    return text + "".join(counts(i, e) for i, e in records)


def make_run(folder, text, seconds=10, deck="run"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{deck}.sp").write_text("* deck\n")
    (folder / f"{deck}.log").write_text(text)
    now = time.time()
    os.utime(folder / f"{deck}.sp", (now - seconds, now - seconds))
    os.utime(folder / f"{deck}.log", (now, now))


def write_limits(path, limits, uncounted=None, baseline=1e6, ratio=0.7):
    rows = ["[run]", f"baseline = {baseline}", f"max_ratio = {ratio}", "", "[bench]"]
    rows += [f'"{bench}" = {{ max = {value} }}' for bench, value in limits.items()]
    rows += ["", "[uncounted]"]
    rows += [f'"{bench}" = "{reason}"' for bench, reason in (uncounted or {}).items()]
    path.write_text("\n".join(rows) + "\n")


# Counts of one log

def test_iterations_are_weighted_by_equations():
    assert cost_report.weighted_count(ngspice_log((1000, 7)), "x") == (7000, 1000)


def test_a_later_record_of_the_same_circuit_replaces_the_earlier():
    assert cost_report.weighted_count(ngspice_log((100, 7), (250, 7)), "x") == (1750, 250)


def test_a_falling_total_starts_a_new_circuit():
    assert cost_report.weighted_count(ngspice_log((100, 7), (30, 5)), "x") == (850, 130)
    assert cost_report.weighted_count(ngspice_log((30, 5), (100, 7)), "x") == (700, 100)


@pytest.mark.parametrize("text", [
    "Circuit: * deck\n",
    "Circuit: * deck\nTotal iterations = 100\n",
    "Circuit: * deck\nCircuit Equations = 7\n",
    "Circuit: * deck\nTotal iterations = many\nCircuit Equations = 7\n",
    "Circuit: * deck\nTotal iterations = 100\nCircuit Equations = 0\n",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(cost_report.ReportError):
        cost_report.weighted_count(text, "x")


# Runs under a sign-off folder

def test_runs_are_found_in_decks_commands_and_faults(tmp_path):
    make_run(tmp_path / "skomon" / "spec" / "balance" / "tt", ngspice_log((1000, 10)))
    make_run(tmp_path / "skomon" / "spec" / "model" / "tt", ngspice_log((500, 10)), deck="dac_lin")
    (tmp_path / "skomon" / "spec" / "model" / "tt" / "model_build.log").write_text("iverilog: done\n")
    make_run(tmp_path / "skomon" / "faults" / "wrong_tap" / "run" / "spec" / "ref" / "tt", ngspice_log((20, 10)))
    runs = cost_report.collect_runs(tmp_path)
    found = {run[0]: run[2] for run in runs}
    assert found == {"skomon/balance": 10000, "skomon/model": 5000, "skomon/fault:wrong_tap": 200}
    assert cost_report.present_benches(tmp_path) == {"skomon/balance", "skomon/model", "skomon/fault:wrong_tap"}


def test_a_run_without_counts_fails(tmp_path):
    make_run(tmp_path / "skomon" / "spec" / "balance" / "tt", "Circuit: * deck\nNo. of Data Rows : 10\n")
    with pytest.raises(cost_report.ReportError):
        cost_report.collect_runs(tmp_path)


@pytest.mark.parametrize("bench, name, text", [
    ("model", "sense.log", "Circuit: * sense\n"),
    ("wake", "run.sp", "* deck\n"),
], ids=["command log without counts", "deck without its log"])
def test_an_uncounted_run_fails(tmp_path, bench, name, text):
    folder = tmp_path / "skomon" / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    with pytest.raises(cost_report.ReportError):
        cost_report.collect_runs(tmp_path)


# Limits

def totals(**benches):
    return {name.replace("__", "/"): {"runs": 1, "count": count, "wall": 0.0, "longest": 0.0}
            for name, count in benches.items()}


@pytest.mark.parametrize("first, second", [(900, 1200), (1200, 900)])
def test_a_bench_over_its_limit_fails_in_either_order(first, second):
    found = totals(skomon__a=first, skomon__b=second)
    over = cost_report.judge(found, 1e6, 0.7, {"skomon/a": 1000, "skomon/b": 1000}, {}, set(found))
    assert len(over) == 1
    assert over[0].startswith("skomon/a" if first > second else "skomon/b")


def test_the_whole_run_is_held_to_its_share_of_the_baseline():
    found = totals(skomon__a=400, skomon__b=400)
    limits = {"skomon/a": 1000, "skomon/b": 1000}
    assert cost_report.judge(found, 1200, 0.7, limits, {}, set(found)) == []
    assert len(cost_report.judge(found, 1100, 0.7, limits, {}, set(found))) == 1


def test_every_bench_needs_a_limit_or_a_reason():
    found = totals(skomon__a=10)
    over = cost_report.judge(found, 1e6, 0.7, {"skomon/a": 100}, {}, {"skomon/a", "skomon/logic"})
    assert over == ["skomon/logic has no count limit"]
    assert cost_report.judge(found, 1e6, 0.7, {"skomon/a": 100}, {"skomon/logic": "Icarus"},
                             {"skomon/a", "skomon/logic"}) == []


def test_a_limited_bench_without_counts_fails():
    over = cost_report.judge(totals(skomon__a=10), 1e6, 0.7, {"skomon/a": 100, "skomon/b": 100}, {}, {"skomon/a"})
    assert over == ["skomon/b has a count limit but no ngspice counts in this run"]


def test_an_uncounted_bench_that_ran_ngspice_fails():
    found = totals(skomon__logic=10)
    assert len(cost_report.judge(found, 1e6, 0.7, {}, {"skomon/logic": "Icarus"}, set(found))) == 1


def test_unreadable_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[run]\nbaseline = 1e6\n")
    with pytest.raises(cost_report.ReportError):
        cost_report.read_limits(path)
    write_limits(path, {"skomon/a": 100}, ratio=1.5)
    with pytest.raises(cost_report.ReportError):
        cost_report.read_limits(path)


# Times

def test_time_lines_are_read(tmp_path):
    path = tmp_path / "times.txt"
    path.write_text("calibration 20.0 1.0 21.5\nCommand exited with non-zero status 1\nsignoff/a.toml 60.0 6.0 30.0\n")
    assert cost_report.read_times(path) == [("calibration", 21.0, 21.5), ("signoff/a.toml", 66.0, 30.0)]


@pytest.mark.parametrize("text", ["signoff/a.toml 60.0 6.0\n", "signoff/a.toml sixty 6.0 1.0\n", ""])
def test_garbled_or_empty_time_lines_fail(tmp_path, text):
    path = tmp_path / "times.txt"
    path.write_text(text)
    with pytest.raises(cost_report.ReportError):
        cost_report.read_times(path)


def test_shell_times_are_summed():
    assert cost_report.parse_shell_times("0m1.500s 0m0.500s\n2m0.000s 1m0.250s\n") == pytest.approx(182.25)
    with pytest.raises(cost_report.ReportError):
        cost_report.parse_shell_times("0m1.500s 0m0.500s\n")


# Whole report

def report_tree(tmp_path, balance_iterations):
    make_run(tmp_path / "signoff" / "skomon" / "spec" / "balance" / "tt", ngspice_log((balance_iterations, 10)))
    (tmp_path / "signoff" / "skomon" / "spec" / "logic" / "tt").mkdir(parents=True)
    make_run(tmp_path / "calibration", ngspice_log((100, 10)))
    write_limits(tmp_path / "limits.toml", {"skomon/balance": 6000}, {"skomon/logic": "Icarus only"}, baseline=10000)
    (tmp_path / "times.txt").write_text("calibration 2.0 0.0 2.0\nsignoff/skomon.toml 50.0 1.0 20.0\n")
    return ["--limits", str(tmp_path / "limits.toml"), "--signoff", str(tmp_path / "signoff"),
            "--times", str(tmp_path / "times.txt"), "--calibration", str(tmp_path / "calibration"),
            "--shell-times", "0m1.0s 0m0.0s\n1m0.0s 0m0.0s\n"]


def test_report_passes_within_its_limits(tmp_path, capsys):
    assert cost_report.main(report_tree(tmp_path, 500)) == 0
    out = capsys.readouterr().out
    assert "skomon/balance" in out
    assert "0.500 of the baseline" in out
    assert "30.5 calibration decks" in out


def test_report_fails_over_its_limits(tmp_path, capsys):
    assert cost_report.main(report_tree(tmp_path, 650)) == 1
    assert "over limit" in capsys.readouterr().out


def test_report_needs_the_calibration_first(tmp_path):
    arguments = report_tree(tmp_path, 500)
    (tmp_path / "times.txt").write_text("signoff/skomon.toml 50.0 1.0 20.0\ncalibration 2.0 0.0 2.0\n")
    with pytest.raises(cost_report.ReportError):
        cost_report.main(arguments)
