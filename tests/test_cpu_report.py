"""Tests of the CI cost report."""

import os
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import cpu_report  # noqa: E402


def test_times_output_is_summed():
    text = "0m1.500s 0m0.500s\n2m0.000s 1m0.250s\n"
    assert cpu_report.parse_times(text) == pytest.approx(182.25)


def test_garbled_times_output_fails():
    with pytest.raises(cpu_report.ReportError):
        cpu_report.parse_times("0m1.500s 0m0.500s\n")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.parse_times("")


def test_configuration_lines_are_read(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text("signoff/a.toml 60.0 6.0\nCommand exited with non-zero status 1\nsignoff/b.toml 1.5 0.5\n")
    assert cpu_report.parse_configurations(path) == [("signoff/a.toml", 66.0), ("signoff/b.toml", 2.0)]


def test_garbled_or_empty_configuration_lines_fail(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text("signoff/a.toml 60.0\n")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.parse_configurations(path)
    path.write_text("signoff/a.toml sixty 6.0\n")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.parse_configurations(path)
    path.write_text("")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.parse_configurations(path)


def make_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    now = time.time()
    os.utime(folder / "run.sp", (now - seconds, now - seconds))
    os.utime(folder / "run.log", (now, now))


@pytest.mark.parametrize("first, second", [(30, 700), (700, 30)])
def test_longest_run_comes_first_in_either_order(tmp_path, first, second):
    make_run(tmp_path / "spec" / "a" / "tt", first)
    make_run(tmp_path / "spec" / "b" / "tt", second)
    runs = cpu_report.longest_runs(tmp_path)
    assert runs[0][0] == pytest.approx(700, abs=1)
    assert runs[0][1] == os.path.join("spec", "a" if first > second else "b", "tt")


def test_no_runs_fail(tmp_path):
    with pytest.raises(cpu_report.ReportError):
        cpu_report.longest_runs(tmp_path)


def test_over_budget_fails(tmp_path, capsys):
    path = tmp_path / "cpu.txt"
    path.write_text("signoff/a.toml 60.0 6.0\n")
    make_run(tmp_path / "signoff" / "spec" / "a" / "tt", 30)
    assert cpu_report.main([str(path), str(tmp_path / "signoff"), "0m1.0s 0m0.0s\n100m0.0s 0m0.0s\n"]) == 0
    assert cpu_report.main([str(path), str(tmp_path / "signoff"), "0m1.0s 0m0.0s\n200m0.0s 0m0.0s\n"]) == 1
    assert "over budget" in capsys.readouterr().out


def test_bench_totals_add_each_bench_runs(tmp_path):
    make_run(tmp_path / "spec" / "balance" / "tt", 100)
    make_run(tmp_path / "spec" / "balance" / "tt_sample_1", 120)
    make_run(tmp_path / "spec" / "wake" / "tt", 40)
    totals = dict(cpu_report.bench_totals(cpu_report.longest_runs(tmp_path)))
    assert totals["balance"][0] == 2
    assert totals["balance"][1] == pytest.approx(220, abs=2)
    assert totals["balance"][2] == pytest.approx(120, abs=1)
    assert totals["wake"][0] == 1
