"""Tests of the lean benches' line generator."""

import io
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import lines  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def level(line, time):
    """Level of a generated line at a time, between its ramps."""
    value = line.points[0][1]
    for point_time, point_level in line.points:
        if point_time <= time:
            value = point_level
    return value


def code_at(therm, time):
    return sum(level(line, time) for line in therm)


def assert_committed(writer, bench, name):
    written = io.StringIO()
    writer(bench, written)
    with open(os.path.join(ROOT, "benches", name)) as stream:
        assert stream.read() == written.getvalue(), f"benches/{name} is out of date"


def test_committed_lines_match_the_generator():
    for bench in lines.SCHEDULES:
        assert_committed(lines.write, bench, f"{bench}_lines.spice")


def test_sine_table_mean_is_mid_code():
    assert sum(lines.SINE_TABLE) == 16 * len(lines.SINE_TABLE)


def test_sine_table_is_the_cosine_sampled_mid_phase():
    assert lines.SINE_TABLE == [16 + round(15 * math.cos(2 * math.pi * (k + 0.5) / 16)) for k in range(16)]


def test_running_sum_is_symmetric_about_zero():
    total, sums = 0, []
    for code in lines.SINE_TABLE:
        total += code - 16
        sums.append(total)
    assert max(sums) == 38 and min(sums) == -38 and sums[-1] == 0


def test_sequence_starts_at_second_edge_and_returns_to_mid_code():
    start, end, codes = lines.sequence_codes(20e-6)
    assert start == pytest.approx(28.125e-6)
    assert end == pytest.approx(228.125e-6)
    assert [code for _, code in codes[:5]] == [31, 28, 24, 19, 13]
    assert codes[-1] == (pytest.approx(end), 16)
    assert len(codes) == 33


def test_release_just_before_an_edge_waits_for_the_second_edge():
    start, _, _ = lines.sequence_codes(21.87e-6)
    assert start == pytest.approx(28.125e-6)
    start, _, _ = lines.sequence_codes(21.88e-6)
    assert start == pytest.approx(34.375e-6)


def test_thermometer_follows_the_codes():
    therm, ranges, power_down, ready = lines.build([(20e-6, 5, 240e-6, 0)])
    for time, code in lines.sequence_codes(20e-6)[2]:
        assert code_at(therm, time + 1e-6) == code
    assert code_at(therm, 10e-6) == 16
    assert [level(line, 100e-6) for line in ranges] == [1, 0, 1]
    assert [level(line, 239e-6) for line in ranges] == [1, 0, 1]
    assert [level(line, 241e-6) for line in ranges] == [0, 0, 0]
    assert level(power_down, 10e-6) == 1 and level(power_down, 100e-6) == 0 and level(power_down, 241e-6) == 1
    assert level(ready, 27e-6) == 0 and level(ready, 29e-6) == 1 and level(ready, 229e-6) == 0


def test_rising_edges_are_slow_and_falling_edges_fast():
    line = lines.Line(0)
    line.set(1e-6, 1)
    line.set(2e-6, 0)
    assert line.points == [(0.0, 0), (1e-6, 0), (1e-6 + lines.LINE_RISE, 1), (2e-6, 1), (2e-6 + lines.LINE_FALL, 0)]


def test_power_down_inside_the_sine_is_refused():
    with pytest.raises(ValueError):
        lines.build([(20e-6, 1, 200e-6, 0)])


def test_edges_out_of_order_are_refused():
    line = lines.Line(0)
    line.set(2e-6, 1)
    with pytest.raises(ValueError):
        line.set(1e-6, 0)


def test_each_phase_lasts_two_to_the_freq_cycles():
    for freq in range(8):
        start, end, codes = lines.sequence_codes(20e-6, freq)
        assert end - start == pytest.approx(32 * 2**freq * lines.CLOCK_PERIOD)
        assert codes[1][0] - codes[0][0] == pytest.approx(2**freq * lines.CLOCK_PERIOD)


def test_slow_sine_runs_at_freq_one():
    [(release, range_code, cut, freq)] = lines.SCHEDULES["slow_sine"]
    start, end, _ = lines.sequence_codes(release, freq)
    assert (range_code, freq) == (1, 1)
    assert start < end < cut


def deck_releases(path):
    """Times at which a deck's VPDS source falls from the logic supply to 0."""
    with open(path) as stream:
        deck = stream.read().split("\n")
    text = ""
    for number, row in enumerate(deck):
        if row.startswith("VPDS "):
            text = row
            for following in deck[number + 1:]:
                if not following.startswith("+"):
                    break
                text += " " + following[1:]
            break
    assert text, f"{path}: no VPDS source"
    fields = text[text.index("pwl(") + 4:text.rindex(")")].split()
    points = [(float(fields[k].rstrip("u")) * 1e-6 if fields[k].endswith("u") else float(fields[k]), fields[k + 1])
              for k in range(0, len(fields), 2)]
    return [t1 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == "{vddl}" and v1 == "0"]


def test_committed_breakpoints_match_the_generator():
    for bench in lines.CHAIN_RELEASES:
        assert_committed(lines.write_breakpoints, bench, f"{bench}_breakpoints.spice")


def test_breakpoints_follow_each_deck_release():
    for bench, releases in lines.CHAIN_RELEASES.items():
        found = deck_releases(os.path.join(ROOT, "benches", f"{bench}.sp"))
        assert len(found) == len(releases), bench
        for release, edge in zip(releases, found):
            assert edge == pytest.approx(release, abs=10e-9), bench
