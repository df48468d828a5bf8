#!/usr/bin/env python3
"""Skomon model records."""

import cmath
import math
import os
import random
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import run  # noqa: E402

ROOT = run.ROOT
RECORDS = os.path.join(ROOT, "doc", "records")
SEED = 20261223
BLOCK_SEEDS = range(1, 7)
SAMPLES = 1000
STEP_NS = 25
VDD = 3.3
VDDL = 1.2
DNL_LIMIT = 0.5
NET_DC_LIMIT = 0.25
LOADS = [("resistor", ohms) for ohms in (1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 1e6)] + [
    ("randles", 0.0), ("short", 0.0), ("open", 0.0)]


def log(text):
    print(f"records: {text}", flush=True)


def build_model(folder, name, defines):
    binary = os.path.join(folder, f"{name}.vvp")
    sources = [os.path.join(ROOT, source) for source in run.MODEL_SOURCES]
    options = [f"-Pmodel_tb.{key}={value}" for key, value in defines.items()]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + options + sources, check=True)
    return binary


def run_model(binary, arguments):
    result = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or re.search(r"error|fatal", result.stdout + result.stderr, re.IGNORECASE):
        raise run.BenchError(f"model run failed: {' '.join(arguments)}\n{result.stdout}{result.stderr}")


# Unit mismatch from the block

def mismatch_header(folder, seed):
    """The typical corner's header with the kit's mismatch libraries and one seed."""
    with open(os.path.join(ROOT, "signoff", "skomon.toml"), "rb") as stream:
        options = tomllib.load(stream)["spice"]["options"]
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = [
        f"* tt with mismatch, seed {seed}",
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerCAP.lib cap_typ_mismatch",
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed} {options}",
        ".temp 27",
        f".param vdd={VDD}",
        f".param vddl={VDDL}",
    ]
    path = os.path.join(folder, f"header_{seed}.spice")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def block_netlist(folder):
    """The DAC's leaves, with the core extracted from its layout by signoff."""
    log("extracting the DAC core")
    subprocess.run(["signoff", "extract", "signoff/skomon.toml", "dac_core"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    extracted = os.path.join(ROOT, "build", "extracted", "dac_core.spice")
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as output:
        for name in ("cells/ztc_ref.spice", "cells/dac_bias.spice", extracted):
            with open(os.path.join(ROOT, name)) as stream:
                output.write(stream.read() + "\n")
    return path


def unit_sigma(folder):
    """Spread of the unit steps and of code 16 over mismatch samples of the DAC block."""
    os.environ["SIGNOFF_NETLIST"] = block_netlist(folder)
    run.write_spiceinit(folder, mismatch_header(folder, BLOCK_SEEDS[0]))
    steps = {r: [] for r in run.RANGES}
    zeros = {r: [] for r in run.RANGES}
    for seed in BLOCK_SEEDS:
        log(f"DAC codes, mismatch seed {seed}")
        os.environ["SIGNOFF_HEADER"] = mismatch_header(folder, seed)
        table = run.dac_codes(folder)
        for r in run.RANGES:
            lsb = (table[r, 31] - table[r, 0]) / 31
            steps[r] += [(table[r, c] - table[r, c - 1]) / lsb - 1 for c in range(1, 32)]
            zeros[r].append(table[r, 16] / lsb)
    sigma = {}
    for r in run.RANGES:
        unit = math.sqrt(sum(x * x for x in steps[r]) / len(steps[r]))
        zero = math.sqrt(sum(x * x for x in zeros[r]) / len(zeros[r]))
        sink = math.sqrt(max(0.0, zero ** 2 - 16 * unit ** 2))
        sigma[r] = (unit, zero, sink)
        log(f"range {r}: unit sigma {unit * 100:.3f}%, code 16 rms {zero:.4f} LSB, sink sigma {sink:.4f} LSB")
    return sigma


# DNL and net DC

def draw_table(generator, sigma):
    """Per-code currents with one unit draw shared by every range, as one array serves them all."""
    units = [generator.gauss(0, 1) for _ in range(31)]
    sink = generator.gauss(0, 1)
    table = {}
    for r in run.RANGES:
        lsb = 0.5e-6 * r
        unit, _, sink_sigma = sigma[r]
        running = 0.0
        for c in run.CODES:
            table[r, c] = (c - 16) * lsb + lsb * (unit * running - sink_sigma * sink)
            if c < 31:
                running += units[c]
    return table


def reduce_sample(path):
    net, lsb, table = {}, {}, {}
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if fields[0] == "net":
                net[int(fields[1])] = float(fields[2])
                lsb[int(fields[1])] = float(fields[3])
            elif fields[0] == "current":
                table[int(fields[1]), int(fields[2])] = float(fields[3])
    if len(net) != 7 or len(table) != 224:
        raise run.BenchError(f"{path}: incomplete")
    dnl = max(abs((table[r, c] - table[r, c - 1]) / lsb[r] - 1) for r in run.RANGES for c in range(1, 32))
    step = min((table[r, c] - table[r, c - 1]) / lsb[r] for r in run.RANGES for c in range(1, 32))
    net_dc = max(abs(net[r] / lsb[r]) for r in run.RANGES)
    return dnl, step, net_dc


def model_sample(binary, folder, index, table):
    parameters = os.path.join(folder, f"sample_{index}.txt")
    with open(parameters, "w") as stream:
        for (r, c), value in sorted(table.items()):
            stream.write(f"current_{r}_{c} {value:.9e}\n")
    output = os.path.join(folder, f"sample_{index}.dat")
    run_model(binary, [f"+skomon_params={parameters}", "+mode=balance", f"+out={output}"])
    result = reduce_sample(output)
    os.remove(parameters)
    os.remove(output)
    if (index + 1) % 100 == 0:
        log(f"sample {index + 1} done")
    return result


def percentile(values, fraction):
    ordered = sorted(values)
    return ordered[min(len(ordered) - 1, int(fraction * len(ordered)))]


def record_dnl(folder):
    sigma = unit_sigma(folder)
    binary = build_model(folder, "model_balance", {"STEP_NS": STEP_NS})
    generator = random.Random(SEED)
    tables = [draw_table(generator, sigma) for _ in range(SAMPLES)]
    log(f"running {SAMPLES} model samples on two processes")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda item: model_sample(binary, folder, *item), enumerate(tables)))

    dnl = [result[0] for result in results]
    steps = [result[1] for result in results]
    net = [result[2] for result in results]
    lines = [
        "Skomon DAC linearity and net DC from the real-number model under unit mismatch",
        "",
        "Command: make model-dnl (python3 benches/model/records.py dnl)",
        f"Unit mismatch: {len(BLOCK_SEEDS)} tt mismatch samples (seeds {BLOCK_SEEDS[0]} to {BLOCK_SEEDS[-1]}) of",
        "benches/dac_lin.sp on the extracted DAC core. The unit sigma of a range is the rms",
        "of its 31 steps less one LSB, pooled over the samples. The sink sigma is what remains of",
        "the rms of code 16 after 16 unit draws.",
        "",
        "range  unit sigma (%)  code 16 rms (LSB)  sink sigma (LSB)",
    ]
    for r in run.RANGES:
        unit, zero, sink = sigma[r]
        lines.append(f"{r:5d}  {unit * 100:14.3f}  {zero:17.4f}  {sink:16.4f}")
    lines += [
        "",
        f"Model: {SAMPLES} samples, seed {SEED}, one normal draw a unit shared by the seven ranges,",
        f"ideal LSB of 0.5 uA x RANGE, 10 kOhm load, {STEP_NS} ns step, the full sequence on every range.",
        "Net DC includes the amplifier network's current from EL, as in the circuit.",
        "",
        "figure                              limit   worst    99th pct  median  failures",
        f"worst |DNL| over codes and ranges   {DNL_LIMIT:5.2f}   {max(dnl):.4f}  {percentile(dnl, 0.99):.4f}    "
        f"{percentile(dnl, 0.5):.4f}  {sum(value > DNL_LIMIT for value in dnl)}",
        f"smallest step (LSB), at least 0     {0:5.2f}   {min(steps):.4f}  {percentile(steps, 0.01):.4f}    "
        f"{percentile(steps, 0.5):.4f}  {sum(value < 0 for value in steps)}",
        f"worst |net DC| over ranges (LSB)    {NET_DC_LIMIT:5.2f}   {max(net):.4f}  {percentile(net, 0.99):.4f}    "
        f"{percentile(net, 0.5):.4f}  {sum(value > NET_DC_LIMIT for value in net)}",
    ]
    write_record("model_dnl.txt", lines)


# Amplitude against load

def load_label(kind, ohms):
    if kind != "resistor":
        return kind
    return f"{ohms / 1e3:g}k"


def amplitude(path):
    time, data = measure_columns(path)
    ready = run.measure.first_crossing(time, data["ready"], VDDL / 2, time[0])
    start = ready + 16 * run.measure.CLOCK_PERIOD
    value = run.measure.fundamental_amplitude(time, data["out"], run.measure.SINE_FREQUENCY, start, 1)
    stop = start + 1 / run.measure.SINE_FREQUENCY
    out = [v for t, v in zip(time, data["out"]) if start <= t <= stop]
    return value, min(out), max(out)


def measure_columns(path):
    return run.measure.read_wrdata(path, ["out", "iload", "ready"], run.SINE_END)


def record_loads(folder):
    rows = []
    for kind, ohms in LOADS:
        defines = {"LOAD": f'"{kind}"'}
        if kind == "resistor":
            defines["LOAD_OHMS"] = ohms
        binary = build_model(folder, f"model_{load_label(kind, ohms)}", defines)
        for r in (1, 7):
            output = os.path.join(folder, f"loads_{load_label(kind, ohms)}_{r}.dat")
            log(f"{load_label(kind, ohms)} on range {r}")
            run_model(binary, ["+mode=sine", f"+range={r}", f"+out={output}"])
            value, low, high = amplitude(output)
            os.remove(output)
            rows.append((kind, ohms, r, value, low, high))

    lines = [
        "Skomon output amplitude against electrode load, real-number model",
        "",
        "Command: make model-loads (python3 benches/model/records.py loads)",
        "Model defaults (tt), sequencer running, PD released at 20 us, 10 kHz amplitude of OUT over the",
        "second sine period. The Randles cell is 1 kOhm in series with 150 nF parallel to 100 kOhm.",
        f"In the window the expected amplitude is 4 x 15 LSB x |Z| x {run.staircase_factor():.4f}. The model clips EL at",
        "0.95 V from either rail and OUT at the buffer's measured swing.",
        "",
        "load      range  amplitude (V)  OUT min (V)  OUT max (V)",
    ]
    for kind, ohms, r, value, low, high in rows:
        lines.append(f"{load_label(kind, ohms):8s}  {r:5d}  {value:13.4f}  {low:11.4f}  {high:11.4f}")
    write_record("model_loads.txt", lines)


# Randles cell spectrum

SPECTRUM_FREQS = range(7, -1, -1)
WINDOW_V = 0.15
PEAK_CODES = 15
MID_INSTANT = 8
LATE_INSTANT = 15
INSTANTS = 16
STEP_DIVISORS = (1, 5, 25, 125, 625, 3125)


def sine_frequency(freq):
    return run.measure.SINE_FREQUENCY / 2 ** freq


def phase_seconds(freq):
    return run.measure.CLOCK_PERIOD * 2 ** freq


def spectrum_step(freq):
    """Largest step that divides the half clock period and stays within 1/1250 of a phase."""
    return max(step for step in STEP_DIVISORS if step <= phase_seconds(freq) * 1e9 / 1250)


def randles_impedance(frequency):
    omega = 2 * math.pi * frequency
    parallel = run.measure.FARADAIC_OHMS / complex(1, omega * run.measure.FARADAIC_OHMS * run.measure.DOUBLE_LAYER_FARADS)
    return run.measure.SERIES_OHMS + parallel


def window_range(ohms):
    """Highest range whose 15 LSB peak keeps EL within the window across ohms."""
    fitting = [r for r in run.RANGES if PEAK_CODES * 0.5e-6 * r * ohms <= WINDOW_V]
    if not fitting:
        raise run.BenchError(f"{ohms:.4g} Ohm is outside the window on every range")
    return max(fitting)


def host_impedance(samples, lsb):
    """Impedance from the 16 OUT samples of one sine period, as the host takes it.

    The bin of the samples is divided by 4 x 15 LSB and by the code table's own
    factor, and turned back by half a phase, because each code is the cosine at
    its phase's middle.
    """
    count = len(run.SINE_CODES)
    if len(samples) != count:
        raise run.BenchError(f"{len(samples)} samples, expected {count}")
    step = 2 * math.pi / count
    bin_value = 2 / count * sum(value * cmath.exp(-1j * step * k) for k, value in enumerate(samples))
    return bin_value * cmath.exp(-0.5j * step) / (run.measure.GAIN * PEAK_CODES * run.sampled_factor() * lsb)


def exact_samples(freq, lsb, instant):
    """OUT of an exact circuit into the cell at one instant of each phase of the second period."""
    series = run.measure.SERIES_OHMS
    faradaic = run.measure.FARADAIC_OHMS
    tau = faradaic * run.measure.DOUBLE_LAYER_FARADS
    phase = phase_seconds(freq)
    fraction = instant / INSTANTS

    # step the double layer from rest through both periods
    double_layer = 0.0
    samples = []
    for k in range(2 * len(run.SINE_CODES)):
        current = (run.SINE_CODES[k % len(run.SINE_CODES)] - 16) * lsb
        settled = current * faradaic
        at_sample = settled + (double_layer - settled) * math.exp(-fraction * phase / tau)
        if k >= len(run.SINE_CODES):
            samples.append(run.measure.GAIN * (current * series + at_sample))
        double_layer = settled + (double_layer - settled) * math.exp(-phase / tau)
    return samples


def read_spectrum(path):
    samples = {}
    peak = None
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if fields and fields[0] == "peak":
                peak = float(fields[1])
                continue
            if len(fields) != 6:
                raise run.BenchError(f"{path}: unreadable line {line.strip()}")
            phase, instant, _, el, out, ready = fields
            if ready != "1":
                raise run.BenchError(f"{path}: READY low in phase {phase}")
            samples[int(phase), int(instant)] = (float(el), float(out))
    if len(samples) != 2 * len(run.SINE_CODES) * INSTANTS or peak is None:
        raise run.BenchError(f"{path}: incomplete")
    if any(math.isnan(value) for pair in samples.values() for value in pair):
        raise run.BenchError(f"{path}: nan")
    return samples, peak


def reading_errors(measured, true):
    return (abs(measured) / abs(true) - 1) * 100, math.degrees(cmath.phase(measured / true))


def record_spectrum(folder):
    start = os.times()
    binaries = {}
    rows = []
    for freq in SPECTRUM_FREQS:
        frequency = sine_frequency(freq)
        true = randles_impedance(frequency)
        r = window_range(abs(true))
        lsb = 0.5e-6 * r
        step = spectrum_step(freq)
        if step not in binaries:
            binaries[step] = build_model(folder, f"model_randles_{step}ns", {"LOAD": '"randles"', "STEP_NS": step})

        # one sequence at the cell's own range, sampled by the testbench
        output = os.path.join(folder, f"spectrum_{freq}.dat")
        log(f"FREQ {freq} ({frequency:g} Hz) on range {r}, {step} ns step")
        run_model(binaries[step], ["+mode=spectrum", f"+range={r}", f"+freq={freq}", f"+out={output}"])
        samples, peak = read_spectrum(output)
        os.remove(output)
        if peak > WINDOW_V:
            raise run.BenchError(f"FREQ {freq}: EL reached {peak:.4f} V from CE on range {r}")

        # host reading of the second period at two instants, and of an exact circuit
        second = range(len(run.SINE_CODES), 2 * len(run.SINE_CODES))
        model = host_impedance([samples[k, MID_INSTANT][1] for k in second], lsb)
        late = host_impedance([samples[k, LATE_INSTANT][1] for k in second], lsb)
        exact = host_impedance(exact_samples(freq, lsb, MID_INSTANT), lsb)
        exact_late = host_impedance(exact_samples(freq, lsb, LATE_INSTANT), lsb)
        rows.append((freq, frequency, r, step, peak, true, model, late, exact, exact_late))
        magnitude, phase = reading_errors(model, true)
        log(f"FREQ {freq}: |Z| {abs(model):.1f} Ohm against {abs(true):.1f} ({magnitude:+.3f}%), "
            f"phase {math.degrees(cmath.phase(model)):.3f} against {math.degrees(cmath.phase(true)):.3f} deg")
    finish = os.times()
    cpu = (finish.children_user + finish.children_system + finish.user + finish.system
           - start.children_user - start.children_system - start.user - start.system)

    worst_magnitude = max((reading_errors(row[6], row[5])[0] for row in rows), key=abs)
    worst_phase = max((reading_errors(row[6], row[5])[1] for row in rows), key=abs)
    worst_late_magnitude = max((reading_errors(row[7], row[5])[0] for row in rows), key=abs)
    worst_late_phase = max((reading_errors(row[7], row[5])[1] for row in rows), key=abs)
    lines = [
        "Skomon Randles cell spectrum from the host's samples, real-number model",
        "",
        "Command: make model-spectrum (python3 benches/model/records.py spectrum)",
        "Model defaults (tt), Randles cell of 1 kOhm in series with 150 nF parallel to 100 kOhm from EL",
        "to CE, PD released at 20 us, one sequence for each FREQ on the highest range whose 15 LSB peak",
        f"keeps EL within {WINDOW_V} V of CE. OUT is sampled once a phase at the middle of the phase, and the",
        "16 samples of the second period give the bin Y = 2/16 sum y_k exp(-j 2 pi k / 16). The reading",
        f"is Z = Y exp(-j pi / 16) / (4 x 15 x {run.sampled_factor():.4f} x 0.5 uA x RANGE), against the cell's",
        "analytic impedance. The exact circuit is an ideal staircase of the nominal LSB into the same",
        "cell from rest, sampled and reduced the same way. The late columns sample the same run at",
        f"{LATE_INSTANT}/{INSTANTS} of each phase instead.",
        "",
        "FREQ  frequency (Hz)  range  step (ns)  peak (V)  |Z| (Ohm)  phase (deg)  model |Z| (Ohm)  "
        "model phase (deg)  error (%)  error (deg)  exact (%)  exact (deg)  late (%)  late (deg)",
    ]
    for freq, frequency, r, step, peak, true, model, late, exact, exact_late in rows:
        magnitude, phase = reading_errors(model, true)
        exact_magnitude, exact_phase = reading_errors(exact, true)
        late_magnitude, late_phase = reading_errors(late, true)
        lines.append(
            f"{freq:4d}  {frequency:14.2f}  {r:5d}  {step:9d}  {peak:8.4f}  {abs(true):9.1f}  "
            f"{math.degrees(cmath.phase(true)):11.3f}  {abs(model):15.1f}  {math.degrees(cmath.phase(model)):17.3f}  "
            f"{magnitude:9.3f}  {phase:11.3f}  {exact_magnitude:9.3f}  {exact_phase:11.3f}  "
            f"{late_magnitude:8.3f}  {late_phase:10.3f}")
    lines += [
        "",
        f"worst magnitude error (%)      {worst_magnitude:+.3f}",
        f"worst phase error (deg)        {worst_phase:+.3f}",
        f"worst late magnitude error (%) {worst_late_magnitude:+.3f}",
        f"worst late phase error (deg)   {worst_late_phase:+.3f}",
        f"CPU time of the record (s)     {cpu:.1f}",
    ]
    write_record("model_spectrum.txt", lines)


def write_record(name, lines):
    os.makedirs(RECORDS, exist_ok=True)
    path = os.path.join(RECORDS, name)
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    log(f"wrote {os.path.relpath(path, ROOT)}")
    print("\n".join(lines))


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("dnl", "loads", "spectrum"):
        raise run.BenchError("usage: records.py dnl|loads|spectrum")
    folder = os.path.join(ROOT, "build", "records", arguments[0])
    os.makedirs(folder, exist_ok=True)
    if arguments[0] == "dnl":
        record_dnl(folder)
    elif arguments[0] == "loads":
        record_loads(folder)
    else:
        record_spectrum(folder)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (run.BenchError, run.measure.MeasureError, OSError, subprocess.CalledProcessError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
