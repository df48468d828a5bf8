#!/usr/bin/env python3
"""Skomon model bench."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

RANGES = range(1, 8)
CODES = range(32)
SINE_END = 250e-6

# Sequencer's code table, a cosine sampled at the middle of each phase
SINE_CODES = (31, 28, 24, 19, 13, 8, 4, 1, 1, 4, 8, 13, 19, 24, 28, 31)
TOP_PHASE = SINE_CODES.index(31)
BOTTOM_PHASE = SINE_CODES.index(1)


def model_sources():
    """The model's file list, then its testbench."""
    with open(os.path.join(ROOT, "rtl", "skomon_model.f")) as stream:
        return [line.strip() for line in stream if line.strip()] + ["benches/model/model_tb.sv"]


MODEL_SOURCES = model_sources()

# EL compliance of both DAC stacks, from the architecture's budget
# (both stacks saturated for EL from 0.95 V to 2.05 V at VDDA = 3.0 V).
SINK_HEADROOM = 0.95
SOURCE_HEADROOM = 0.95


class BenchError(Exception):
    pass


def log(text):
    print(f"model: {text}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# Decks

def write_spiceinit(folder, header):
    """Load the kit's compact models the way the header's model folder holds them."""
    with open(header) as stream:
        text = stream.read()
    found = re.search(r"^\.lib\s+(\S+)/models/\S+", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{header}: no model library line")
    osdi = os.path.join(found.group(1), "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = os.path.join(osdi, f"{name}.osdi")
        if not os.path.exists(path):
            raise BenchError(f"{path}: missing")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("\n".join(lines) + "\n")


def kit_cell(name):
    """One subcircuit of the kit's standard cells, as the whole-circuit benches use it."""
    path = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    with open(path) as stream:
        text = stream.read()
    found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BenchError(f"{path}: no subcircuit {name}")
    return found.group(0) + "\n"


def inline(path):
    """A project deck with its project includes written out, and $ROOT resolved."""
    lines = []
    with open(os.path.join(ROOT, path)) as stream:
        for line in stream:
            found = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
            if found and not os.path.isabs(found.group(1)):
                lines.append(inline(found.group(1)))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return "".join(lines)


def run_deck(folder, name, body, extra=""):
    """Run one deck under the corner's header and netlist, and fail on any ngspice error."""
    title, _, rest = body.partition("\n")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write(f"{title}\n")
        stream.write(f".include {environment('SIGNOFF_HEADER')}\n")
        stream.write(f".include {environment('SIGNOFF_NETLIST')}\n")
        stream.write(extra)
        stream.write(rest)
    log(f"running {name}")
    with open(os.path.join(folder, f"{name}.log"), "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as stream:
        text = stream.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    for pattern in (r"^Error", r"error:", r"simulation\(s\) aborted", r"doAnalyses: ", r"Timestep too small"):
        found = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if found:
            line = text[found.start():].splitlines()[0]
            raise BenchError(f"{name}: {line}")
    return text


def read_columns(path, count):
    """Columns of an ngspice wrdata file whose vectors share one scale."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
            values = [float(field) for field in fields]
            if any(math.isnan(value) for value in values):
                raise BenchError(f"{path}:{number}: nan")
            rows.append([values[0]] + values[1::2])
    if not rows:
        raise BenchError(f"{path}: empty")
    return [list(column) for column in zip(*rows)]


def crossing(time, values, level, after, rising=True, last=False):
    """First (or last) crossing of level after a given time, interpolated."""
    found = None
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        if t1 <= after:
            continue
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if not last:
                break
    if found is None:
        raise BenchError(f"no crossing of {level:.4g} after {after:.4g} s")
    return found


def sampled_factor():
    """Fundamental of the code table's samples over 15 LSB, about 0.9906."""
    count = len(SINE_CODES)
    step = 2 * math.pi / count
    total = sum((code - 16) * math.cos(step * (k + 0.5)) for k, code in enumerate(SINE_CODES))
    return 2 * total / count / 15


def staircase_factor():
    """Fundamental of the held staircase over 15 LSB, about 0.9843."""
    half_step = math.pi / len(SINE_CODES)
    return sampled_factor() * math.sin(half_step) / half_step


def line_fit(xs, ys):
    count = len(xs)
    if count < 3:
        raise BenchError("fewer than three points to fit")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return slope, mean_y - slope * mean_x


def last_outside(time, values, final, band, after):
    latest = after
    for t, v in zip(time, values):
        if t >= after and abs(v - final) > band:
            latest = t
    return latest


def window_mean(time, values, start, stop):
    picked = [v for t, v in zip(time, values) if start <= t <= stop]
    if not picked:
        raise BenchError(f"no samples from {start:.4g} to {stop:.4g} s")
    return sum(picked) / len(picked)


# Block parameters

def dac_codes(folder):
    """Net DAC current of every code on every range, from the DAC linearity deck."""
    text = run_deck(folder, "dac_lin", inline("benches/dac_lin.sp"))
    found = re.search(r'^"?dac_lin: (\d+) of 224 operating points converged, (\d+) settled', text, re.MULTILINE)
    if not found:
        raise BenchError("dac_lin: no count of converged points")
    if found.groups() != ("224", "224"):
        raise BenchError(f"dac_lin: {found.group(1)} of 224 points converged, {found.group(2)} with the boost ended")
    found = re.search(r'^"?dac_lin: electrode current per range and code \(A\):((?:\s+[^\s"]+){224})"?\s*$', text, re.MULTILINE)
    if not found:
        raise BenchError("dac_lin: no line of 224 currents")
    current = [float(value) for value in found.group(1).split()]
    table = {(r, c): current[32 * (r - 1) + c] for r in RANGES for c in CODES}

    lsb = {r: (table[r, 31] - table[r, 0]) / 31 for r in RANGES}
    if min(lsb.values()) <= 0:
        raise BenchError("dac_lin: an LSB is not positive")
    for r in RANGES:
        log(f"range {r}: LSB {lsb[r] * 1e6:.4f} uA from the block, code 16 at {table[r, 16] / lsb[r]:+.4f} LSB")
    return table


def dac_wake(folder, final_expected):
    run_deck(folder, "dac_wake", inline("benches/model/dac_wake.sp"))
    time, current = read_columns(os.path.join(folder, "dac_wake.dat"), 1)
    release = 2e-6
    if time[-1] < 14e-6 * (1 - 1e-9):
        raise BenchError(f"dac_wake: the transient stopped at {time[-1]:.4g} s")
    final = window_mean(time, current, 12e-6, 14e-6)
    if abs(final / final_expected - 1) > 0.02:
        raise BenchError(f"dac_wake: settled at {final * 1e6:.4f} uA, the codes gave {final_expected * 1e6:.4f} uA")

    # delay and time constant from the last 50% crossing and the 1% settle time
    half = crossing(time, current, 0.5 * final, release, last=True)
    settled = last_outside(time, current, final, 0.01 * final, release)
    tau = (settled - half) / math.log(50)
    delay = half - release - tau * math.log(2)
    if tau <= 0 or delay < 0:
        raise BenchError(f"dac_wake: no settling found (50% at {half:.4g} s, 1% at {settled:.4g} s)")
    log(f"DAC wake: 50% at {(half - release) * 1e6:.3f} us, within 1% at {(settled - release) * 1e6:.3f} us")
    return {"dac_delay": delay, "dac_tau": tau}


def sense(folder):
    text = run_deck(folder, "sense", inline("benches/model/sense.sp"))
    _, difference, aout, out, element, el, vref = read_columns(os.path.join(folder, "sense_dc.dat"), 6)
    if min(difference) > -0.5 or max(difference) < 0.5:
        raise BenchError("sense: the sweep did not reach 0.5 V either side of CE")
    window = [k for k, d in enumerate(difference) if abs(d) <= 0.15]
    pick = lambda values: [values[k] for k in window]  # noqa: E731
    reference = sum(pick(vref)) / len(window)

    # amplifier, buffer and the network's load on EL, inside the window
    amp_gain, amp_intercept = line_fit(pick(difference), pick(aout))
    buffer_gain, buffer_intercept = line_fit(pick(aout), pick(out))
    conductance, current_at_zero = line_fit(pick(el), pick(element))
    parameters = {
        "amp_gain": amp_gain,
        "amp_offset": amp_intercept - reference,
        "amp_low": min(aout),
        "amp_high": max(aout),
        "buffer_gain": buffer_gain,
        "buffer_offset": buffer_intercept + (buffer_gain - 1) * reference,
        "buffer_low": min(out),
        "buffer_high": max(out),
        "amp_input_ohms": 1 / conductance,
        "amp_input_level": -current_at_zero / conductance,
    }

    # closed-loop bandwidths
    frequency, amp_response, buffer_response = read_columns(os.path.join(folder, "sense_ac.dat"), 2)
    for name, response in (("amp_tau", amp_response), ("buffer_tau", buffer_response)):
        corner = crossing(frequency, response, response[0] / math.sqrt(2), 0, rising=False)
        parameters[name] = 1 / (2 * math.pi * corner)

    found = re.search(r"^rest_out\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise BenchError("sense: no power-down level of OUT")
    parameters["out_rest"] = float(found.group(1))
    return parameters


def sense_wake(folder, parameters):
    run_deck(folder, "sense_wake", inline("benches/model/sense_wake.sp"))
    time, out, _ = read_columns(os.path.join(folder, "sense_wake.dat"), 2)
    release = 2e-6
    if time[-1] < 12e-6 * (1 - 1e-9):
        raise BenchError(f"sense_wake: the transient stopped at {time[-1]:.4g} s")
    final = window_mean(time, out, 10e-6, 12e-6)
    start = parameters["out_rest"]
    step = final - start
    if step < 0.5:
        raise BenchError(f"sense_wake: OUT moved only {step:.3g} V")

    # slew between 10% and 90%, and the dead time before the output moves
    low = crossing(time, out, start + 0.1 * step, release)
    high = crossing(time, out, start + 0.9 * step, low)
    slew = 0.8 * step / (high - low)
    settled = last_outside(time, out, final, 3e-3, release)
    log(f"amplifier and buffer wake: within 3 mV at {(settled - release) * 1e6:.3f} us, slew {slew * 1e-6:.2f} V/us")
    return {"buffer_slew": slew, "amp_delay": max(0.0, low - release - 0.1 * step / slew)}


def write_parameters(path, table, scalars, title=None):
    with open(path, "w") as stream:
        if title:
            stream.write(f"# {title}\n")
        for name, value in scalars.items():
            stream.write(f"{name} {value:.9e}\n")
        for r in RANGES:
            for c in CODES:
                stream.write(f"current_{r}_{c} {table[r, c]:.9e}\n")


# Model and transistor runs

def run_command(arguments, folder, name):
    with open(os.path.join(folder, f"{name}.log"), "w") as output:
        result = subprocess.run(arguments, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as stream:
        text = stream.read()
    if result.returncode != 0 or re.search(r"error|fatal", text, re.IGNORECASE):
        raise BenchError(f"{name}: failed, see {name}.log")
    return text


def build_model(folder, parameters, vdd, vddl):
    """Compile the model and return the command that runs it with the corner's parameters."""
    binary = os.path.join(folder, "model.vvp")
    run_command(["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, source) for source in MODEL_SOURCES], folder, "model_build")
    return ["vvp", "-n", binary, f"+skomon_params={parameters}", f"+vdda={vdd}", f"+vddd={vddl}"]


def sine_figures(path):
    """Amplitude of OUT over the second sine period, and the LSB from its codes 31 and 1."""
    time, data = measure.read_wrdata(path, ["out", "iload", "ready"], SINE_END)
    ready = measure.first_crossing(time, data["ready"], measure.logic_threshold(), time[0])
    start = ready + len(SINE_CODES) * measure.CLOCK_PERIOD
    amplitude = measure.fundamental_amplitude(time, data["out"], measure.SINE_FREQUENCY, start, 1)
    second = len(SINE_CODES)
    lsb = measure.step_lsb(time, data["iload"], ready, second + TOP_PHASE, second + BOTTOM_PHASE)
    return {"amplitude_v": amplitude, "lsb_ua": lsb * 1e6}


def model_sine(folder, model):
    log("running the model's sine")
    run_command(model + ["+mode=sine", "+range=1", "+out=model_sine.dat"], folder, "model_sine")
    return sine_figures(os.path.join(folder, "model_sine.dat"))


def model_lsb(folder, model):
    """LSB of each range from the model's codes 0 and 31."""
    log("running the model's codes 0 and 31")
    run_command(model + ["+mode=codes", "+out=model_codes.dat"], folder, "model_codes")
    ends = {}
    with open(os.path.join(folder, "model_codes.dat")) as stream:
        for line in stream:
            r, c, value = line.split()
            ends[int(r), int(c)] = float(value)
    if len(ends) != 14:
        raise BenchError(f"model_codes: {len(ends)} of 14 values")
    return {r: (ends[r, 31] - ends[r, 0]) / 31 for r in RANGES}


def transistor_sine(folder):
    binary = os.path.join(folder, "skomon_seq.vvp")
    run_command(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "rtl", "skomon_seq.sv")], folder, "seq_build")
    deck = inline("benches/sine.sp").replace(os.path.join(ROOT, "build", "rtl", "skomon_seq.vvp"), binary)
    if binary not in deck:
        raise BenchError("sine: the deck does not name the sequencer's build")
    # take trtol=10, which the amplitude allows, over the release's breakpoints
    # Trapezoids at that trtol stopped at the release with a time reversal in the
    # Icarus interface, so the copy integrates by gear.
    if "set num_threads=1\n" not in deck:
        raise BenchError("sine: the deck sets no thread count")
    deck = deck.replace("set num_threads=1\n", "set num_threads=1\nset xtrtol=10\n", 1)
    deck = deck.replace("method=trap", "method=gear")
    run_deck(folder, "sine", deck, extra=kit_cell("sg13g2_buf_1") + inline("benches/sine_breakpoints.spice"))
    return sine_figures(os.path.join(folder, "sine.dat"))


def range_ratio(lsb):
    """Worst |LSB of range r / (r x LSB of range 1) - 1| over ranges 2 to 7, in %."""
    return max(abs(lsb[r] / (r * lsb[1]) - 1) * 100 for r in RANGES if r > 1)


def block_parameters(folder):
    """Every model parameter from the block simulations at the corner."""
    table = dac_codes(folder)
    scalars = {"sink_headroom": SINK_HEADROOM, "source_headroom": SOURCE_HEADROOM}
    scalars.update(dac_wake(folder, table[1, 31]))
    scalars.update(sense(folder))
    scalars.update(sense_wake(folder, scalars))
    for name, value in scalars.items():
        log(f"parameter {name} {value:.6g}")
    return table, scalars


def agreement(folder, vdd, vddl):
    """Model against the whole circuit through the sine bench's sequence."""
    table, scalars = block_parameters(folder)
    parameters = os.path.join(folder, "model_parameters.txt")
    write_parameters(parameters, table, scalars)

    model = model_sine(folder, build_model(folder, parameters, vdd, vddl))
    log("running the whole circuit's sine")
    circuit = transistor_sine(folder)

    error = (model["amplitude_v"] / circuit["amplitude_v"] - 1) * 100
    print(f"amplitude_error_pct = {error:.6g}")
    print(f"model_amplitude_v = {model['amplitude_v']:.6g}")
    print(f"transistor_amplitude_v = {circuit['amplitude_v']:.6g}")
    print(f"model_lsb_error_pct = {(model['lsb_ua'] / circuit['lsb_ua'] - 1) * 100:.6g}")


def dac_ratio(folder, vdd, vddl):
    """The model's per-range LSB, from the DAC block's codes alone."""
    table = dac_codes(folder)
    parameters = os.path.join(folder, "model_parameters.txt")
    write_parameters(parameters, table, {})

    lsb = model_lsb(folder, build_model(folder, parameters, vdd, vddl))
    for r in RANGES:
        print(f"lsb_range{r}_ua = {lsb[r] * 1e6:.6g}")
    print(f"range_ratio_err_pct = {range_ratio(lsb):.6g}")


def parameter_file(folder, corner):
    """The corner's whole parameter file, without the whole-circuit run."""
    table, scalars = block_parameters(folder)
    title = f"generated at corner {corner} by make model-params (benches/model/run.py parameters), do not edit"
    write_parameters(os.path.join(folder, "model_parameters.txt"), table, scalars, title)
    print(f"parameters = {len(scalars) + len(table)}")


MODES = ("agreement", "dac", "parameters")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "agreement"
    if mode not in MODES:
        raise BenchError(f"unknown mode {mode}, expected one of {', '.join(MODES)}")
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    vddl = float(environment("SIGNOFF_VDDL"))
    header = environment("SIGNOFF_HEADER")
    log(f"{mode} at corner {corner}, VDDA {vdd} V, VDDD {vddl} V")
    write_spiceinit(folder, header)
    if mode == "parameters":
        parameter_file(folder, corner)
    elif mode == "dac":
        dac_ratio(folder, vdd, vddl)
    else:
        agreement(folder, vdd, vddl)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
