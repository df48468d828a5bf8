"""Tests of the waveform measurements."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402

# Sequencer's sine table, 16 + round(15 cos(2 pi (k + 1/2) / 16))
SINE_CODES = [31, 28, 24, 19, 13, 8, 4, 1, 1, 4, 8, 13, 19, 24, 28, 31]


def write_columns(path, time, *columns):
    with open(path, "w") as stream:
        for index, t in enumerate(time):
            stream.write(" ".join(f"{t:.12e} {column[index]:.12e}" for column in columns) + "\n")


def uniform(start, stop, count):
    return [start + (stop - start) * k / (count - 1) for k in range(count)]


# Fourier amplitude

def test_amplitude_of_known_sine():
    time = uniform(0, 300e-6, 3001)
    values = [1.26 + 0.3 * math.sin(2 * math.pi * 10e3 * t + 0.7) for t in time]
    amplitude = measure.fundamental_amplitude(time, values, 10e3, 50e-6, 1)
    assert amplitude == pytest.approx(0.3, rel=1e-4)


def test_amplitude_ignores_harmonics_and_offset():
    time = uniform(0, 200e-6, 4001)
    values = [2.0 + 0.1 * math.cos(2 * math.pi * 10e3 * t) + 0.5 * math.sin(2 * math.pi * 30e3 * t) for t in time]
    amplitude = measure.fundamental_amplitude(time, values, 10e3, 0, 2)
    assert amplitude == pytest.approx(0.1, rel=1e-3)


def test_amplitude_of_staircase_sine():
    # the 16-step code table's fundamental is 0.9843 times its peak step
    codes = SINE_CODES
    time, values = [], []
    for index, code in enumerate(codes):
        start = index * 6.25e-6
        time += [start, start + 6.25e-6 - 1e-12]
        values += [code - 16, code - 16]
    time.append(100e-6)
    values.append(0)
    amplitude = measure.fundamental_amplitude(time, values, 10e3, 0, 1)
    assert amplitude / 15 == pytest.approx(0.9843, abs=2e-4)


def test_amplitude_needs_whole_periods():
    time = uniform(0, 300e-6, 301)
    with pytest.raises(measure.MeasureError):
        measure.fundamental_amplitude(time, [0.0] * 301, 10e3, 0, 1.5)


def test_amplitude_window_outside_data_fails():
    time = uniform(0, 100e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.fundamental_amplitude(time, [0.0] * 101, 10e3, 50e-6, 1)


# Averages and settling

def test_mean_of_ramp_on_uneven_grid():
    time = [0, 1e-6, 1.5e-6, 4e-6, 10e-6]
    values = [2 * t for t in time]
    assert measure.mean(time, values, 1e-6, 9e-6) == pytest.approx(10e-6)


def test_mean_sign_is_kept():
    time = uniform(0, 1, 11)
    assert measure.mean(time, [-3.0] * 11, 0.2, 0.8) == pytest.approx(-3.0)


def test_settle_of_exponential():
    tau = 0.5e-6
    time = uniform(0, 150e-6, 30001)
    release = 10e-6
    values = [0 if t < release else 1.56 * (1 - math.exp(-(t - release) / tau)) for t in time]
    settle, final = measure.settle_time(time, values, release, 3e-3, release + 110e-6, release + 120e-6)
    assert final == pytest.approx(1.56, abs=1e-6)
    assert settle == pytest.approx(tau * math.log(1.56 / 3e-3), rel=1e-2)


def test_settle_sees_late_excursion():
    time = uniform(0, 150e-6, 15001)
    values = [1.0 + (0.01 if 40e-6 < t < 41e-6 else 0.0) for t in time]
    settle, _ = measure.settle_time(time, values, 10e-6, 3e-3, 120e-6, 130e-6)
    assert settle == pytest.approx(31e-6, abs=0.02e-6)


def test_wake_needs_a_step(tmp_path):
    path = tmp_path / "wake.dat"
    time = uniform(0, 150e-6, 1501)
    write_columns(path, time, [0.0] * 1501)
    with pytest.raises(measure.MeasureError):
        measure.measure_wake(str(path), 150e-6, 20e-6)


def test_wake_of_step(tmp_path):
    path = tmp_path / "wake.dat"
    time = uniform(0, 150e-6, 15001)
    values = [0.0 if t < 20e-6 else 1.56 * (1 - math.exp(-(t - 20e-6) / 1e-6)) for t in time]
    write_columns(path, time, values)
    figures = measure.measure_wake(str(path), 150e-6, 20e-6)
    assert figures["settle_us"] == pytest.approx(math.log(1.56 / 3e-3), rel=1e-2)


def test_crossing_edge_direction():
    time = uniform(0, 10, 11)
    values = [0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0]
    assert measure.first_crossing(time, values, 0.5, 0, rising=True) == pytest.approx(1.5)
    assert measure.first_crossing(time, values, 0.5, 0, rising=False) == pytest.approx(3.5)
    assert measure.first_crossing(time, values, 0.5, 4, rising=True) == pytest.approx(5.5)


def test_crossing_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.first_crossing([0, 1, 2], [0, 0.1, 0.2], 0.5, 0)


# Worst case

def test_worst_abs_both_orders():
    assert measure.worst_abs([0.1, -0.3, 0.2]) == -0.3
    assert measure.worst_abs([0.2, -0.3, 0.1]) == -0.3
    assert measure.worst_abs([0.4, -0.3]) == 0.4
    assert measure.worst_abs([-0.3, 0.4]) == 0.4


def test_worst_abs_empty_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([])


# Files

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "data.dat"
    time = uniform(0, 1e-6, 5)
    write_columns(path, time, [1, 2, 3, 4, 5], [5, 4, 3, 2, 1])
    read_time, columns = measure.read_wrdata(str(path), ["a", "b"], 1e-6)
    assert read_time == pytest.approx(time)
    assert columns["a"] == [1, 2, 3, 4, 5]
    assert columns["b"] == [5, 4, 3, 2, 1]


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.dat"), ["a"], 0)


def test_read_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text("0 1\n1e-6 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["a"], 0)


def test_read_wrdata_wrong_columns_fails(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text("0 1 0 2\n1e-6 1 1e-6 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["a"], 0)


def test_read_wrdata_nan_fails(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text("0 1\n1e-6 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["a"], 0)


# Whole sine measurement

def staircase_run(path, lsb, gain_error=0.0, swap_edge=False, freq=0):
    """OUT and load current of an ideal circuit through the sequence."""
    codes = SINE_CODES
    period = measure.CLOCK_PERIOD * 2**freq
    ready_at = 20e-6
    time, out, current, ready = [], [], [], []

    def add(t, code, high):
        net = (code - 16) * lsb
        time.append(t)
        current.append(net)
        out.append(1.26 + 4 * (1 + gain_error) * 10e3 * net)
        ready.append((0.0 if high else 1.2) if swap_edge else (1.2 if high else 0.0))

    add(0.0, 16, False)
    add(ready_at - 1e-9, 16, False)
    for phase in range(40):
        code = codes[phase % 16] if phase < 32 else 16
        start = ready_at + phase * period
        add(start, code, True)
        add(start + period - 1e-9, code, True)
    write_columns(path, time, out, current, ready)


def test_sine_exact_circuit(tmp_path, monkeypatch):
    path = tmp_path / "sine.dat"
    staircase_run(path, 0.5e-6)
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    figures = measure.measure_sine(str(path), 265e-6)
    assert figures["amplitude_v"] == pytest.approx(0.3 * 0.9843, rel=2e-3)
    assert figures["lsb_ua"] == pytest.approx(0.5, rel=1e-6)
    assert figures["amplitude_error_pct"] == pytest.approx(-1.57, abs=0.05)


def test_slow_sine_exact_circuit(tmp_path, monkeypatch):
    path = tmp_path / "slow_sine.dat"
    staircase_run(path, 0.5e-6, freq=1)
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    figures = measure.measure_slow_sine(str(path), 515e-6, 1)
    assert figures["amplitude_v"] == pytest.approx(0.3 * 0.9843, rel=2e-3)
    assert figures["lsb_ua"] == pytest.approx(0.5, rel=1e-6)
    assert figures["amplitude_error_pct"] == pytest.approx(-1.57, abs=0.05)


def test_slow_sine_at_the_wrong_freq_misreads(tmp_path, monkeypatch):
    path = tmp_path / "slow_sine.dat"
    staircase_run(path, 0.5e-6, freq=1)
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    figures = measure.measure_slow_sine(str(path), 515e-6, 0)
    assert abs(figures["amplitude_error_pct"]) > 5


def test_sine_gain_error_shows(tmp_path, monkeypatch):
    path = tmp_path / "sine.dat"
    staircase_run(path, 1e-6, gain_error=-0.5)
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    figures = measure.measure_sine(str(path), 265e-6)
    assert figures["lsb_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["amplitude_error_pct"] == pytest.approx(-50.79, abs=0.1)


def test_sine_swapped_ready_edge_fails(tmp_path, monkeypatch):
    path = tmp_path / "sine.dat"
    staircase_run(path, 0.5e-6, swap_edge=True)
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    with pytest.raises(measure.MeasureError):
        measure.measure_sine(str(path), 265e-6)


def test_sine_sign_of_current_matters(tmp_path, monkeypatch):
    path = tmp_path / "sine.dat"
    staircase_run(path, -0.5e-6)
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    figures = measure.measure_sine(str(path), 265e-6)
    assert figures["lsb_ua"] == pytest.approx(-0.5, rel=1e-6)
    assert figures["amplitude_error_pct"] < -190


def settling_run(path, slow_phase, slow_tau, tau=0.1e-6):
    """OUT settling exponentially after each code edge, one phase slower than the rest."""
    codes = SINE_CODES
    period = measure.CLOCK_PERIOD
    ready_at = 20e-6
    time, out, current, ready = [0.0, ready_at - 1e-9], [1.26, 1.26], [0.0, 0.0], [0.0, 0.0]
    level = 1.26
    for phase in range(40):
        code = codes[phase % 16] if phase < 32 else 16
        target = 1.26 + 4 * 10e3 * (code - 16) * 0.5e-6
        start = ready_at + phase * period
        constant = slow_tau if phase == slow_phase else tau
        for step in range(200):
            t = start + step * period / 200
            time.append(t)
            out.append(target + (level - target) * math.exp(-(t - start) / constant))
            current.append((code - 16) * 0.5e-6)
            ready.append(1.2 if phase < 32 else 0.0)
        level = out[-1]
    write_columns(path, time, out, current, ready)


@pytest.mark.parametrize("slow_phase", [17, 30])
def test_phase_settling_takes_the_slowest_phase(tmp_path, monkeypatch, slow_phase):
    path = tmp_path / "sine.dat"
    settling_run(path, slow_phase, 0.4e-6)
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    figures = measure.measure_sine(str(path), 265e-6)
    step = {17: 3, 30: 4}[slow_phase] * 4 * 10e3 * 0.5e-6
    expected = 0.4 * math.log(step / measure.SETTLE_BAND)
    assert figures["phase_settle_us"] == pytest.approx(expected, abs=0.04)


def test_phase_settling_of_an_ideal_staircase_is_short(tmp_path, monkeypatch):
    path = tmp_path / "sine.dat"
    staircase_run(path, 0.5e-6)
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    assert measure.measure_sine(str(path), 265e-6)["phase_settle_us"] < 0.01


def test_main_without_arguments_fails():
    with pytest.raises(measure.MeasureError):
        measure.main([])


# Charge balance

def balance_run(path, offsets):
    """Load current and READY of sequences on ranges 1, 2, ... with DC offsets in LSB."""
    codes = SINE_CODES
    period = measure.CLOCK_PERIOD
    time, current, ready = [0.0], [0.0], [0.0]
    releases = []
    for number, offset in enumerate(offsets, 1):
        release = 20e-6 + (number - 1) * 250e-6
        releases.append(release)
        lsb = 0.5e-6 * number
        ready_at = release + 8.125e-6
        for phase in range(-1, 33):
            start = release if phase < 0 else ready_at + phase * period
            stop = ready_at if phase < 0 else min(start + period, release + 210e-6)
            code = codes[phase % 16] if 0 <= phase < 32 else 16
            for t in (start, stop - 1e-9):
                time.append(t)
                current.append((code - 16 + offset) * lsb)
                ready.append(0.0 if phase < 0 else 1.2)
        time.append(release + 210e-6)
        current.append(0.0)
        ready.append(0.0)
    time.append(releases[-1] + 250e-6)
    current.append(0.0)
    ready.append(0.0)
    write_columns(path, time, current, ready)
    return releases


def test_balance_picks_worst_range(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "balance.dat"
    releases = balance_run(path, [0.05, -0.2, 0.1])
    figures = measure.measure_balance(str(path), releases[-1] + 250e-6, releases, 210e-6)
    assert figures["net_dc_lsb"] == pytest.approx(0.2, abs=0.01)


def test_balance_worst_in_either_order(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "balance.dat"
    releases = balance_run(path, [-0.2, 0.05, 0.1])
    figures = measure.measure_balance(str(path), releases[-1] + 250e-6, releases, 210e-6)
    assert figures["net_dc_lsb"] == pytest.approx(0.2, abs=0.01)


def test_balance_zero_offset(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "balance.dat"
    releases = balance_run(path, [0.0, 0.0])
    figures = measure.measure_balance(str(path), releases[-1] + 250e-6, releases, 210e-6)
    assert figures["net_dc_lsb"] < 0.01


def test_balance_missing_sequence_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "balance.dat"
    releases = balance_run(path, [0.0])
    with pytest.raises(measure.MeasureError):
        measure.measure_balance(str(path), releases[-1] + 250e-6, releases + [400e-6], 210e-6)


# Runs that stopped early

def test_read_wrdata_stopped_early_fails(tmp_path):
    path = tmp_path / "data.dat"
    write_columns(path, uniform(0, 1e-6, 5), [1, 2, 3, 4, 5])
    with pytest.raises(measure.MeasureError, match="stopped"):
        measure.read_wrdata(str(path), ["a"], 2e-6)


def test_wake_stopped_after_settling_fails(tmp_path):
    # settled within 10 us, but the transient ended at 140 of 145 us
    path = tmp_path / "wake.dat"
    time = uniform(0, 140e-6, 14001)
    values = [0.0 if t < 20e-6 else 1.56 * (1 - math.exp(-(t - 20e-6) / 1e-6)) for t in time]
    write_columns(path, time, values)
    with pytest.raises(measure.MeasureError, match="stopped"):
        measure.measure_wake(str(path), 145e-6, 20e-6)


def test_balance_stopped_after_last_sequence_fails(tmp_path, monkeypatch):
    # every sequence is complete, but the transient ended short of its end
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "balance.dat"
    releases = balance_run(path, [0.05, -0.2])
    with pytest.raises(measure.MeasureError, match="stopped"):
        measure.measure_balance(str(path), releases[-1] + 260e-6, releases, 210e-6)


def test_main_prints_no_figure_from_a_stopped_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    staircase_run(tmp_path / "sine.dat", 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.main(["sine", "400e-6"])
    assert "=" not in capsys.readouterr().out


def test_main_garbled_end_fails():
    with pytest.raises(measure.MeasureError):
        measure.main(["wake", "soon", "20e-6"])


# Loads

def loads_run(path, offsets=None, gains=None, sign=1.0, drop_ready=None):
    """OUT, load current and READY through the five sequences of the loads bench."""
    codes = SINE_CODES
    ohms = {"randles": measure.randles_ohms(10e3), "resistor": 10e3, "short": 0.1, "open": 0.0, "recovery": 10e3}
    ranges = {"randles": 7, "resistor": 1, "short": 7, "open": 7, "recovery": 1}
    offsets = offsets or {}
    gains = gains or {}
    period = measure.CLOCK_PERIOD
    time, out, current, ready = [0.0], [1.26], [0.0], [0.0]
    releases = []
    for number, load in enumerate(measure.LOADS):
        release = 20e-6 + number * 250e-6
        releases.append(release)
        lsb = 0.5e-6 * ranges[load]
        ready_at = release + 8.125e-6
        for phase in range(-1, 33):
            start = release if phase < 0 else ready_at + phase * period
            stop = ready_at if phase < 0 else min(start + period, release + 210e-6)
            code = codes[phase % 16] if 0 <= phase < 32 else 16
            if load == "open":
                net = 0.0
                level = 1.26 + 0.6 * (code > 16) - 0.6 * (code < 16)
            else:
                net = sign * (code - 16 + offsets.get(load, 0.0)) * lsb
                level = 1.26 + 4 * gains.get(load, 1.0) * ohms[load] * net
            high = phase >= 0 and load != drop_ready
            for t in (start, stop - 1e-9):
                time.append(t)
                out.append(level)
                current.append(net)
                ready.append(1.2 if high else 0.0)
        time.append(release + 210e-6)
        out.append(1.26)
        current.append(0.0)
        ready.append(0.0)
    time.append(releases[-1] + 250e-6)
    out.append(1.26)
    current.append(0.0)
    ready.append(0.0)
    write_columns(path, time, out, current, ready)
    return releases


def measure_loads_run(tmp_path, monkeypatch, **options):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "loads.dat"
    releases = loads_run(path, **options)
    return measure.measure_loads(str(path), releases[-1] + 250e-6, releases, 210e-6)


def test_randles_impedance_at_10khz():
    # 1 kOhm plus 100 kOhm parallel to 106.1 Ohm of 150 nF
    assert measure.randles_ohms(10e3) == pytest.approx(1005.73, abs=0.01)
    assert measure.randles_ohms(1e-3) == pytest.approx(101e3, rel=1e-3)


def test_loads_exact_circuit(tmp_path, monkeypatch):
    figures = measure_loads_run(tmp_path, monkeypatch)
    staircase = 0.9843
    assert figures["randles_amplitude_v"] == pytest.approx(4 * 1005.73 * 15 * 3.5e-6 * staircase, rel=2e-3)
    assert figures["resistor_amplitude_v"] == pytest.approx(0.3 * staircase, rel=2e-3)
    assert figures["short_amplitude_v"] == pytest.approx(4 * 0.1 * 15 * 3.5e-6 * staircase, rel=2e-3)
    assert figures["open_amplitude_v"] > 0.5
    assert figures["randles_amplitude_error_pct"] == pytest.approx(-1.57, abs=0.05)
    assert figures["recovery_error_pct"] == pytest.approx(-1.57, abs=0.05)
    assert figures["recovery_shift_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["net_dc_lsb"] < 1e-3


def test_loads_net_dc_keeps_sign_and_picks_worst(tmp_path, monkeypatch):
    figures = measure_loads_run(tmp_path, monkeypatch, offsets={"randles": 0.05, "short": -0.2, "recovery": 0.1})
    assert figures["randles_net_dc_lsb"] == pytest.approx(0.05, abs=0.005)
    assert figures["short_net_dc_lsb"] == pytest.approx(-0.2, abs=0.005)
    assert figures["recovery_net_dc_lsb"] == pytest.approx(0.1, abs=0.005)
    assert figures["net_dc_lsb"] == pytest.approx(0.2, abs=0.005)


def test_loads_worst_in_either_order(tmp_path, monkeypatch):
    figures = measure_loads_run(tmp_path, monkeypatch, offsets={"randles": -0.2, "resistor": 0.1})
    assert figures["net_dc_lsb"] == pytest.approx(0.2, abs=0.005)
    figures = measure_loads_run(tmp_path, monkeypatch, offsets={"randles": 0.1, "recovery": -0.2})
    assert figures["net_dc_lsb"] == pytest.approx(0.2, abs=0.005)


def test_loads_halved_recovery_shows(tmp_path, monkeypatch):
    figures = measure_loads_run(tmp_path, monkeypatch, gains={"recovery": 0.5})
    assert figures["recovery_error_pct"] == pytest.approx(-50.79, abs=0.1)
    assert figures["recovery_shift_pct"] == pytest.approx(-50, abs=0.1)


def test_loads_stuck_output_shows(tmp_path, monkeypatch):
    figures = measure_loads_run(tmp_path, monkeypatch, gains={"recovery": 0.0})
    assert figures["recovery_error_pct"] == pytest.approx(-100, abs=0.01)


def test_loads_swapped_current_sign_shows(tmp_path, monkeypatch):
    figures = measure_loads_run(tmp_path, monkeypatch, sign=-1.0)
    assert figures["recovery_error_pct"] < -190
    assert figures["randles_amplitude_error_pct"] < -190


def test_loads_missing_ready_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError):
        measure_loads_run(tmp_path, monkeypatch, drop_ready="recovery")


def test_loads_wrong_release_count_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "loads.dat"
    releases = loads_run(path)
    with pytest.raises(measure.MeasureError):
        measure.measure_loads(str(path), releases[-1] + 250e-6, releases[:-1], 210e-6)


def test_loads_stopped_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "loads.dat"
    releases = loads_run(path)
    with pytest.raises(measure.MeasureError, match="stopped"):
        measure.measure_loads(str(path), releases[-1] + 300e-6, releases, 210e-6)


def test_loads_main_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.main(["loads", "1270e-6", "210e-6", "20e-6", "270e-6", "520e-6", "770e-6", "1020e-6"])


def test_loads_main_garbled_arguments_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.main(["loads", "1270e-6", "210e-6", "20e-6", "270e-6"])
    with pytest.raises(measure.MeasureError):
        measure.main(["loads", "1270e-6", "210e-6", "20e-6", "270e-6", "520e-6", "770e-6", "later"])


# Power-down in the middle of a sine

def pdcut_run(path, lsb=0.5e-6, cut=53.125e-6, tail=0.0, tau=0.2e-6, end=105e-6, swap_edge=False):
    """Load current and READY of a sequence cut by power-down, with an exponential tail in LSB us."""
    codes = SINE_CODES
    period = measure.CLOCK_PERIOD
    release, ready_at = 20e-6, 28.125e-6
    time, current, ready = [], [], []

    def add(t, value, high):
        time.append(t)
        current.append(value)
        ready.append((0.0 if high else 1.2) if swap_edge else (1.2 if high else 0.0))

    add(0.0, 0.0, False)
    add(ready_at - 1e-9, 0.0, False)
    phase = 0
    while ready_at + phase * period < cut:
        start = ready_at + phase * period
        stop = min(start + period, cut)
        for t in (start, stop - 1e-9):
            add(t, (codes[phase % 16] - 16) * lsb, True)
        phase += 1

    # tail of area tail LSB us after power-down
    steps = 2000
    for index in range(steps + 1):
        t = cut + (end - cut) * index / steps
        add(t, tail * 1e-6 * lsb / tau * math.exp(-(t - cut) / tau), False)
    write_columns(path, time, current, ready)


def test_pdcut_charge_at_the_running_sum_peak(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "pdcut.dat"
    pdcut_run(path)
    figures = measure.measure_pdcut(str(path), 105e-6, 20e-6, 53.125e-6, 10e-6)
    assert figures["lsb_ua"] == pytest.approx(0.5, rel=1e-6)
    assert figures["charge_lsb_us"] == pytest.approx(38 * 6.25, abs=0.1)
    assert figures["charge_pc"] == pytest.approx(38 * 6.25 * 0.5, abs=0.05)
    assert figures["tail_lsb_us"] == pytest.approx(0, abs=1e-6)


def test_pdcut_tail_adds(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "pdcut.dat"
    pdcut_run(path, lsb=1e-6, tail=4.0)
    figures = measure.measure_pdcut(str(path), 105e-6, 20e-6, 53.125e-6, 10e-6)
    assert figures["charge_lsb_us"] == pytest.approx(38 * 6.25 + 4, abs=0.1)
    assert figures["tail_lsb_us"] == pytest.approx(4, abs=0.05)
    assert figures["charge_pc"] == pytest.approx(38 * 6.25 + 4, abs=0.1)


def test_pdcut_negative_tail_keeps_sign(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "pdcut.dat"
    pdcut_run(path, tail=-4.0)
    figures = measure.measure_pdcut(str(path), 105e-6, 20e-6, 53.125e-6, 10e-6)
    assert figures["tail_lsb_us"] == pytest.approx(-4, abs=0.05)


def test_pdcut_current_not_died_out_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "pdcut.dat"
    pdcut_run(path, tail=4.0, tau=20e-6)
    with pytest.raises(measure.MeasureError, match="still"):
        measure.measure_pdcut(str(path), 105e-6, 20e-6, 53.125e-6, 10e-6)


def test_pdcut_swapped_ready_edge_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "pdcut.dat"
    pdcut_run(path, swap_edge=True)
    with pytest.raises(measure.MeasureError):
        measure.measure_pdcut(str(path), 105e-6, 20e-6, 53.125e-6, 10e-6)


def test_pdcut_ready_falling_early_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "pdcut.dat"
    pdcut_run(path)
    lines = path.read_text().splitlines()
    middle = next(index for index, line in enumerate(lines) if float(line.split()[0]) > 50e-6)
    fields = lines[middle].split()
    fields[3] = "0.0"
    lines[middle] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="fell"):
        measure.measure_pdcut(str(path), 105e-6, 20e-6, 53.125e-6, 10e-6)


def test_pdcut_early_cut_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "pdcut.dat"
    pdcut_run(path, cut=50e-6)
    with pytest.raises(measure.MeasureError, match="phase 3"):
        measure.measure_pdcut(str(path), 105e-6, 20e-6, 50e-6, 10e-6)


def test_pdcut_main_garbled_arguments_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.main(["pdcut", "105e-6", "20e-6", "53.125e-6"])
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.main(["pdcut", "105e-6", "20e-6", "53.125e-6", "10e-6"])


# Wake-up after power-up (supply) and the hold sweep (holds)

def pd_level(t, releases, raises=()):
    """PD at 1.2 V from the start, low after each release until the next raise."""
    level = 1.2
    for edge in sorted([(r, 0.0) for r in releases] + [(r, 1.2) for r in raises]):
        if t >= edge[0]:
            level = edge[1]
    return level


def wake_after(t, release, final, error, tau):
    """OUT at its power-down level before release, then final plus a decaying error."""
    if t < release:
        return 1.26
    return final + error * math.exp(-(t - release) / tau)


def supply_run(path, tau, points):
    """A supply run released at 151 us whose OUT decays by 30 mV with tau."""
    time = uniform(0, 331e-6, points)
    out = [wake_after(t, 151e-6, 1.56, 0.03, tau) for t in time]
    pd = [pd_level(t, [151e-6]) for t in time]
    write_columns(path, time, out, pd)


def test_supply_wake_of_slow_tail(tmp_path, monkeypatch):
    # a 30 mV error decaying in 20 us leaves 3 mV after 20 ln 10 = 46 us, less the
    # tail of 0.12 mV still in the final window
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "supply.dat"
    supply_run(path, 20e-6, 33101)
    figures = measure.measure_supply(str(path), 331e-6, 151e-6)
    assert figures["powerup_settle_us"] == pytest.approx(20 * math.log(10), rel=0.02)
    assert figures["powerup_final_v"] == pytest.approx(1.56, abs=2e-4)


def test_supply_release_must_match_pd(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "supply.dat"
    supply_run(path, 1e-6, 3311)
    with pytest.raises(measure.MeasureError, match="PD fell"):
        measure.measure_supply(str(path), 331e-6, 30e-6)


def holds_run(path, hold, tau_a, tau_b, excursion=1.4):
    release_a = 1e-6 + hold
    open_at = release_a + 30e-6
    restore = open_at + 40e-6
    release_b = restore + hold
    end = release_b + 120e-6
    time = uniform(0, end, round(end / 10e-9) + 1)
    out, el = [], []
    for t in time:
        if t < restore:
            out.append(wake_after(t, release_a, 1.56, 0.07, tau_a))
        else:
            out.append(wake_after(t, release_b, 1.56, 0.03, tau_b))
        el.append(1.5 + (excursion if open_at <= t < restore else 0.0))
    pd = [pd_level(t, [release_a, release_b], [restore]) for t in time]
    write_columns(path, time, out, el, [1.5] * len(time), pd)
    return release_a, release_b


def holds_figures(tmp_path, monkeypatch, *run):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    path = tmp_path / "holds.dat"
    holds_run(path, *run)
    return measure.measure_holds(str(path))


def test_holds_reads_both_wakeups(tmp_path, monkeypatch):
    figures = holds_figures(tmp_path, monkeypatch, 150e-6, 0.5e-6, 0.4e-6)
    assert figures["hold_us"] == pytest.approx(150, abs=0.02)
    assert figures["powerup_settle_us"] == pytest.approx(0.5 * math.log(0.07 / 3e-3), abs=0.02)
    assert figures["open_settle_us"] == pytest.approx(0.4 * math.log(0.03 / 3e-3), abs=0.02)
    assert figures["open_el_v"] == pytest.approx(1.4)


def test_holds_unsettled_powerup_reads_its_whole_window(tmp_path, monkeypatch):
    figures = holds_figures(tmp_path, monkeypatch, 5e-6, 40e-6, 0.4e-6)
    assert figures["powerup_settle_us"] == pytest.approx(30, abs=0.02)
    assert figures["powerup_error_30us_mv"] == pytest.approx(70 * math.exp(-30 / 40), rel=1e-3)


def test_holds_needs_el_out_of_the_window(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="CE in the open"):
        holds_figures(tmp_path, monkeypatch, 150e-6, 0.5e-6, 0.4e-6, 0.1)
