"""Tests of the model bench's reductions and of the real-number model."""

import cmath
import math
import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "model"))

import records  # noqa: E402
import run  # noqa: E402

ROOT = run.ROOT


# Reductions

def test_line_fit_known_line():
    xs = [-0.15 + 0.01 * k for k in range(31)]
    slope, intercept = run.line_fit(xs, [1.26 + 3.99 * x - 2e-4 for x in xs])
    assert slope == pytest.approx(3.99, rel=1e-9)
    assert intercept == pytest.approx(1.2598, rel=1e-9)


def test_line_fit_needs_points():
    with pytest.raises(run.BenchError):
        run.line_fit([0.0, 1.0], [0.0, 1.0])


def test_crossing_rising_falling_and_last():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert run.crossing(time, values, 0.5, 0.0) == pytest.approx(0.5)
    assert run.crossing(time, values, 0.5, 0.0, last=True) == pytest.approx(2.5)
    assert run.crossing(time, values, 0.25, 0.0, rising=False) == pytest.approx(1.75)
    with pytest.raises(run.BenchError):
        run.crossing(time, values, 2.0, 0.0)


def test_last_outside_band():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.9, 1.02, 0.995, 1.0]
    assert run.last_outside(time, values, 1.0, 0.01, 0.5) == 2.0
    assert run.last_outside(time, values, 1.0, 0.1, 0.5) == 0.5


def test_read_columns(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    assert run.read_columns(str(path), 2) == [[0.0, 1.0], [1.0, 3.0], [2.0, 4.0]]


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 nan 0 2\n", "0 x 0 2\n"])
def test_read_columns_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises((run.BenchError, ValueError)):
        run.read_columns(str(path), 2)


def test_read_columns_refuses_missing(tmp_path):
    with pytest.raises(run.BenchError):
        run.read_columns(str(tmp_path / "none.dat"), 1)


def test_table_factors():
    assert run.SINE_CODES[run.TOP_PHASE] == 31 and run.SINE_CODES[run.BOTTOM_PHASE] == 1
    assert sum(run.SINE_CODES) == 16 * 16
    assert run.sampled_factor() == pytest.approx(0.9906, abs=1e-4)
    assert run.staircase_factor() == pytest.approx(0.9843, abs=1e-4)


def test_range_ratio_picks_the_worst_either_way():
    lsb = {r: 0.5e-6 * r for r in range(1, 8)}
    assert run.range_ratio(lsb) == pytest.approx(0, abs=1e-9)
    high = {**lsb, 2: 2.0e-6}
    low = {**lsb, 4: 1.0e-6, 6: 3.03e-6}
    assert run.range_ratio(high) == pytest.approx(100)
    assert run.range_ratio(low) == pytest.approx(50)
    assert run.range_ratio({**lsb, 4: 1.98e-6, 6: 1.5e-6}) == pytest.approx(50)


# Model

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "model.vvp"
    sources = [os.path.join(ROOT, source) for source in run.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True)
    return folder, binary


def run_model(folder, binary, *arguments):
    return subprocess.run(["vvp", "-n", str(binary)] + list(arguments), cwd=folder, capture_output=True, text=True)


def write_parameters(path, lsb, gain):
    with open(path, "w") as stream:
        stream.write(f"amp_gain {gain}\namp_offset 0\nbuffer_gain 1\nbuffer_offset 0\namp_input_ohms 1e15\n")
        for r in range(1, 8):
            for c in range(32):
                stream.write(f"current_{r}_{c} {(c - 16) * lsb * r:.9e}\n")


def sine_amplitude(folder, binary, parameters):
    output = folder / "sine.dat"
    result = run_model(folder, binary, f"+skomon_params={parameters}", "+mode=sine", f"+out={output}")
    assert result.returncode == 0, result.stdout + result.stderr
    os.environ["SIGNOFF_VDDL"] = "1.2"
    return run.sine_figures(str(output))


def test_model_sine_amplitude(model):
    folder, binary = model
    parameters = folder / "ideal.txt"
    write_parameters(parameters, 0.5e-6, 4.0)
    figures = sine_amplitude(folder, binary, parameters)

    # staircase fundamental is 0.9843 times 15 LSB
    assert figures["lsb_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["amplitude_v"] == pytest.approx(4 * 10e3 * 15 * 0.5e-6 * 0.9843, rel=2e-3)


def test_model_follows_gain_and_lsb(model):
    folder, binary = model
    parameters = folder / "scaled.txt"
    write_parameters(parameters, 0.6e-6, 2.0)
    figures = sine_amplitude(folder, binary, parameters)
    assert figures["amplitude_v"] == pytest.approx(2 * 10e3 * 15 * 0.6e-6 * 0.9843, rel=2e-3)


def test_model_codes_scale_with_range(model):
    folder, binary = model
    output = folder / "codes.dat"
    result = run_model(folder, binary, "+mode=codes", f"+out={output}")
    assert result.returncode == 0
    values = {}
    for line in output.read_text().splitlines():
        r, c, value = line.split()
        values[int(r), int(c)] = float(value)
    lsb = {r: (values[r, 31] - values[r, 0]) / 31 for r in range(1, 8)}
    for r in range(2, 8):
        assert lsb[r] / lsb[1] == pytest.approx(r, rel=0.01)
    assert lsb[4] > lsb[2] > 0


@pytest.mark.parametrize("text", ["amp_gain\n", "no_such_parameter 1\n"])
def test_model_refuses_bad_parameter_file(model, text):
    folder, binary = model
    parameters = folder / "bad.txt"
    parameters.write_text(text)
    result = run_model(folder, binary, f"+skomon_params={parameters}", f"+out={folder / 'bad.dat'}")
    assert result.returncode != 0 or "FATAL" in result.stdout


def test_model_refuses_missing_parameter_file(model):
    folder, binary = model
    result = run_model(folder, binary, f"+skomon_params={folder / 'none.txt'}", f"+out={folder / 'none.dat'}")
    assert result.returncode != 0 or "FATAL" in result.stdout


def test_model_powered_down_without_logic_supply(model):
    folder, binary = model
    output = folder / "nologic.dat"
    result = run_model(folder, binary, "+vddd=0", "+mode=sine", "+end_us=100", f"+out={output}")
    assert result.returncode == 0
    currents = [float(line.split()[3]) for line in output.read_text().splitlines()]
    assert max(abs(value) for value in currents) < 1e-12
    assert math.isfinite(sum(currents))


def read_state(path):
    rows = []
    for line in path.read_text().splitlines():
        time, el, out, current, load, ready, abort = line.split()
        rows.append((float(time), float(el), float(out), float(current), float(load), int(ready), int(abort)))
    return rows


@pytest.mark.parametrize("pin", ["pd", "range", "freq", "code"])
def test_model_unknown_input_gives_error_and_nan(model, pin):
    folder, binary = model
    output = folder / f"unknown_{pin}.dat"
    result = run_model(folder, binary, "+mode=unknown", f"+pin={pin}", "+end_us=110", "+record_ns=500", f"+out={output}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"error.*unknown", result.stdout + result.stderr, re.IGNORECASE)
    rows = read_state(output)
    before = [row for row in rows if 50e-6 < row[0] < 100e-6]
    after = [row for row in rows if row[0] > 100.5e-6]
    assert before and after
    assert all(math.isfinite(row[1]) and math.isfinite(row[2]) for row in before)
    assert all(math.isnan(row[1]) and math.isnan(row[2]) for row in after)


def test_model_known_inputs_give_no_error(model):
    folder, binary = model
    result = run_model(folder, binary, "+mode=sine", "+end_us=60", f"+out={folder / 'known.dat'}")
    assert result.returncode == 0
    assert not re.search(r"error", result.stdout + result.stderr, re.IGNORECASE)


def test_model_supervisor_trips_until_pd(model):
    folder, binary = model
    output = folder / "dip.dat"
    result = run_model(folder, binary, "+mode=supervisor", "+dip_v=0.9", "+end_us=150", "+record_ns=500", f"+out={output}")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = read_state(output)

    # running before the dip, tripped from the dip until PD, running again after PD
    def window(start, stop):
        return [row for row in rows if start <= row[0] <= stop]
    assert all(row[6] == 0 and row[3] > 5e-6 for row in window(40e-6, 59e-6))
    assert all(row[6] == 1 and row[3] == 0.0 for row in window(60.5e-6, 119e-6))
    assert all(row[6] == 0 for row in window(120.5e-6, 150e-6))
    assert all(row[3] > 5e-6 for row in window(140e-6, 150e-6))


def test_model_supervisor_holds_above_threshold(model):
    folder, binary = model
    output = folder / "shallow.dat"
    result = run_model(folder, binary, "+mode=supervisor", "+dip_v=0.975", "+end_us=100", "+record_ns=500", f"+out={output}")
    assert result.returncode == 0
    rows = read_state(output)
    assert all(row[6] == 0 for row in rows)
    assert all(row[3] > 5e-6 for row in rows if 40e-6 <= row[0] <= 100e-6)


def clock_stop(folder, binary, name, *arguments):
    output = folder / f"{name}.dat"
    result = run_model(folder, binary, "+mode=clockstop", "+end_us=160", "+record_ns=125", f"+out={output}", *arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_state(output)


def trip_time(rows):
    return next(row[0] for row in rows if row[6] == 1)


def test_model_watchdog_trips_on_a_stopped_clock(model):
    folder, binary = model
    rows = clock_stop(folder, binary, "clockstop")

    # held at code 1 from the last edge at 71.875 us, tripped 38 us later until PD at 150 us
    held = [row for row in rows if 73e-6 <= row[0] < 109.8e-6]
    assert held and all(row[6] == 0 and row[5] == 1 for row in held)
    assert all(row[4] == pytest.approx(-15 * 0.4982e-6, rel=0.01) for row in held)
    assert trip_time(rows) == pytest.approx(109.875e-6, abs=0.2e-6)
    tripped = [row for row in rows if 110e-6 <= row[0] < 150e-6]
    assert tripped and all(row[6] == 1 and row[3] == 0.0 and row[4] == 0.0 for row in tripped)
    assert all(row[1] == pytest.approx(1.5, abs=1e-9) for row in tripped)
    assert all(row[6] == 0 for row in rows if row[0] > 150.2e-6)


def test_model_watchdog_holds_while_the_clock_runs(model):
    folder, binary = model
    rows = clock_stop(folder, binary, "clockrun", "+stop_us=150")
    assert all(row[6] == 0 for row in rows)


def test_model_watchdog_acts_in_test_mode(model):
    folder, binary = model
    rows = clock_stop(folder, binary, "clockstop_test", "+code=31", "+stop_us=40.625")
    assert all(row[3] == pytest.approx(15 * 0.4982e-6, rel=0.01) for row in rows if 30e-6 <= row[0] < 78e-6)
    assert trip_time(rows) == pytest.approx(78.625e-6, abs=0.2e-6)
    assert all(row[3] == 0.0 and row[4] == 0.0 for row in rows if 79e-6 <= row[0] < 150e-6)


def test_model_watchdog_time_from_the_parameter_file(model, tmp_path):
    folder, binary = model
    parameters = tmp_path / "watchdog.txt"
    parameters.write_text("watchdog_time 20e-6\n")
    rows = clock_stop(folder, binary, "clockstop_short", f"+skomon_params={parameters}")
    assert trip_time(rows) == pytest.approx(91.875e-6, abs=0.2e-6)


def test_model_parameter_file_comments(model, tmp_path):
    folder, binary = model
    parameters = tmp_path / "commented.txt"
    parameters.write_text("# generated\n\namp_gain 4.0\n")
    result = run_model(folder, binary, f"+skomon_params={parameters}", "+mode=sine", "+end_us=30", f"+out={folder / 'commented.dat'}")
    assert result.returncode == 0 and "FATAL" not in result.stdout


@pytest.mark.parametrize("corner", ["tt", "slow_cold", "fast_hot"])
def test_model_corner_parameter_files(model, corner):
    folder, binary = model
    parameters = os.path.join(ROOT, "rtl", "params", f"{corner}.txt")
    with open(parameters) as stream:
        assert stream.readline().startswith(f"# generated at corner {corner} by make model-params")
    figures = sine_amplitude(folder, binary, parameters)
    assert 0.2 < figures["amplitude_v"] < 0.45
    assert 0.35 < figures["lsb_ua"] < 0.7


# Spectrum record


def resistor_samples(ohms, lsb, shift=0):
    codes = run.SINE_CODES[shift:] + run.SINE_CODES[:shift]
    return [1.26 + 4 * ohms * (code - 16) * lsb for code in codes]


def test_host_reads_a_resistor_exactly():
    reading = records.host_impedance(resistor_samples(10e3, 0.5e-6), 0.5e-6)
    assert reading.real == pytest.approx(10e3, rel=1e-9)
    assert reading.imag == pytest.approx(0, abs=1e-6)
    assert records.host_impedance(resistor_samples(2e3, 1.5e-6), 1.5e-6).real == pytest.approx(2e3, rel=1e-9)


def test_host_reading_turns_with_the_samples():
    # a table started one phase late lags by 22.5 degrees
    reading = records.host_impedance(resistor_samples(10e3, 0.5e-6, shift=-1), 0.5e-6)
    assert abs(reading) == pytest.approx(10e3, rel=1e-9)
    assert math.degrees(cmath.phase(reading)) == pytest.approx(-22.5, abs=1e-9)
    negative = records.host_impedance(resistor_samples(-10e3, 0.5e-6), 0.5e-6)
    assert negative.real == pytest.approx(-10e3, rel=1e-9)


def test_host_reading_needs_sixteen_samples():
    with pytest.raises(run.BenchError):
        records.host_impedance(resistor_samples(10e3, 0.5e-6)[:15], 0.5e-6)


def test_exact_circuit_reads_the_cell():
    # 10 kHz is nearly resistive, 78 Hz carries the sampled ramp and the cell's transient
    fast = records.host_impedance(records.exact_samples(0, 3.5e-6, records.MID_INSTANT), 3.5e-6)
    magnitude, phase = records.reading_errors(fast, records.randles_impedance(10e3))
    assert abs(magnitude) < 0.05 and abs(phase) < 0.1
    slow = records.host_impedance(records.exact_samples(7, 0.5e-6, records.MID_INSTANT), 0.5e-6)
    magnitude, phase = records.reading_errors(slow, records.randles_impedance(78.125))
    assert -3 < magnitude < -1.5 and abs(phase) < 0.3


def test_window_range_and_step():
    assert records.window_range(1005.7) == 7
    assert records.window_range(3570) == 5
    assert records.window_range(13628) == 1
    with pytest.raises(run.BenchError):
        records.window_range(25e3)
    assert [records.spectrum_step(freq) for freq in (0, 3, 5, 7)] == [5, 25, 125, 625]


def spectrum_text(ready="1", peak=True, count=512):
    lines = [f"{n // 16} {n % 16} 0 1.5 1.26 {ready}" for n in range(count)]
    return "\n".join(lines + (["peak 0.05"] if peak else [])) + "\n"


@pytest.mark.parametrize("text", [spectrum_text(ready="0"), spectrum_text(peak=False), spectrum_text(count=500),
                                  spectrum_text().replace("1.26", "x", 1), "0 0 1\n"])
def test_read_spectrum_refuses_garbled(tmp_path, text):
    path = tmp_path / "spectrum.dat"
    path.write_text(text)
    with pytest.raises((run.BenchError, ValueError)):
        records.read_spectrum(str(path))


def test_read_spectrum_keeps_every_sample(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text(spectrum_text())
    samples, peak = records.read_spectrum(str(path))
    assert len(samples) == 512 and samples[31, 15] == (1.5, 1.26) and peak == 0.05


def test_model_spectrum_at_ten_kilohertz(tmp_path):
    binary = tmp_path / "randles.vvp"
    sources = [os.path.join(ROOT, source) for source in run.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), '-Pmodel_tb.LOAD="randles"', "-Pmodel_tb.STEP_NS=5"]
                   + sources, check=True)
    output = tmp_path / "spectrum.dat"
    result = run_model(tmp_path, binary, "+mode=spectrum", "+range=7", "+freq=0", f"+out={output}")
    assert result.returncode == 0, result.stdout + result.stderr
    samples, peak = records.read_spectrum(str(output))
    assert 0.04 < peak < 0.07
    reading = records.host_impedance([samples[k, records.MID_INSTANT][1] for k in range(16, 32)], 3.5e-6)
    magnitude, phase = records.reading_errors(reading, records.randles_impedance(10e3))
    assert abs(magnitude) < 0.6 and abs(phase) < 0.15
