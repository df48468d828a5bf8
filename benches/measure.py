#!/usr/bin/env python3
"""Skomon waveform measurements."""

import math
import os
import sys

CLOCK_PERIOD = 6.25e-6
SINE_FREQUENCY = 10e3
LOAD_OHMS = 10e3
GAIN = 4.0
PEAK_CODES = 15
SETTLE_BAND = 3e-3
LINEAR_WINDOW = 0.15
RANGES = 7

# Randles cell of the loads bench
SERIES_OHMS = 1e3
DOUBLE_LAYER_FARADS = 150e-9
FARADAIC_OHMS = 100e3

# Sequences of the loads bench, in order
LOADS = ("randles", "resistor", "short", "open", "recovery")


class MeasureError(Exception):
    pass


def read_wrdata(path, names, end):
    """Read an ngspice wrdata file of len(names) vectors against time, run to end."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    columns = {name: [] for name in names}
    time = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if any(math.isnan(value) for value in values):
                raise MeasureError(f"{path}:{number}: nan")
            time.append(values[0])
            for index, name in enumerate(names):
                columns[name].append(values[2 * index + 1])
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")

    # refuse a transient that stopped before its end
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"{path}: the transient stopped at {time[-1]:.6g} s, before its end at {end:.6g} s")
    return time, columns


def _check_window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} outside the data ({time[0]} to {time[-1]})")


def _interpolate(time, values, at):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - time[low]) / span


def _clip(time, values, start, stop):
    """Samples inside [start, stop], with interpolated end points."""
    _check_window(time, start, stop)
    points = [(start, _interpolate(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, _interpolate(time, values, stop)))
    return points


def mean(time, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    points = _clip(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def fundamental_amplitude(time, values, frequency, start, periods):
    """Peak amplitude of the component at frequency over a whole number of periods."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"{periods} periods: need a whole number")
    stop = start + periods / frequency
    points = _clip(time, values, start, stop)
    omega = 2 * math.pi * frequency
    real = imaginary = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        # exact integral of a linear segment times cos and sin
        step = t1 - t0
        if step <= 0:
            continue
        slope = (v1 - v0) / step
        s0, s1 = math.sin(omega * t0), math.sin(omega * t1)
        c0, c1 = math.cos(omega * t0), math.cos(omega * t1)
        real += (v1 * s1 - v0 * s0) / omega + slope * (c1 - c0) / omega**2
        imaginary += (-v1 * c1 + v0 * c0) / omega + slope * (s1 - s0) / omega**2
    scale = 2 / (stop - start)
    return scale * math.hypot(real, imaginary)


def settle_time(time, values, release, band, final_start, final_stop, stop=None):
    """Time from release until values stay within band of their final mean,
    judged until stop (the end of the final window unless given)."""
    if final_start <= release:
        raise MeasureError("final window starts before release")
    final = mean(time, values, final_start, final_stop)
    if stop is None:
        stop = final_stop
    last_outside = release
    for t, v in zip(time, values):
        if release <= t <= stop and abs(v - final) > band:
            last_outside = t
    return last_outside - release, final


def first_crossing(time, values, level, after, rising=True):
    """Time of the first crossing of level after a given time."""
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        if t1 <= after:
            continue
        crossed = (v0 < level <= v1) if rising else (v0 > level >= v1)
        if crossed:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def worst_abs(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def phase_level(time, current, ready, phase, length=CLOCK_PERIOD):
    """Mean load current over the second half of one sequence phase, clear of the next edge."""
    return mean(time, current, ready + (phase + 0.5) * length, ready + (phase + 0.9) * length)


def step_lsb(time, current, ready, top_phase, bottom_phase, length=CLOCK_PERIOD):
    """LSB from the load current on two phases of the sequence (codes 31 and 1)."""
    top = phase_level(time, current, ready, top_phase, length)
    bottom = phase_level(time, current, ready, bottom_phase, length)
    return (top - bottom) / 30


def environment_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def logic_threshold():
    return float(os.environ.get("SIGNOFF_VDDL", "1.2")) / 2


# Sequence phase p runs from READY's edge plus p clock periods.
# Second sine period: phases 16 to 31, codes 31 and 1 at phases 16 and 24, each
# the second of its pair, so both are settled best.
TOP_PHASE = 16
BOTTOM_PHASE = 24

def phase_settle(time, out, ready, phases, band):
    """Worst time from a phase's start until OUT stays within band of its value late in the phase."""
    worst = 0.0
    for phase in phases:
        edge = ready + phase * CLOCK_PERIOD
        settle, _ = settle_time(time, out, edge, band, edge + 0.8 * CLOCK_PERIOD, edge + 0.95 * CLOCK_PERIOD)
        worst = max(worst, settle)
    return worst


def sine_amplitude(time, data, ready, freq):
    """Amplitude of the second sine period and the LSB from its codes 31 and 1, at FREQ."""
    length = CLOCK_PERIOD * 2**freq
    amplitude = fundamental_amplitude(time, data["out"], SINE_FREQUENCY / 2**freq, ready + 16 * length, 1)
    lsb = step_lsb(time, data["iload"], ready, TOP_PHASE, BOTTOM_PHASE, length)
    expected = GAIN * LOAD_OHMS * PEAK_CODES * lsb
    return {
        "amplitude_v": amplitude,
        "lsb_ua": lsb * 1e6,
        "amplitude_error_pct": (amplitude / expected - 1) * 100,
    }


def measure_sine(path, end):
    time, data = read_wrdata(path, ["out", "iload", "ready"], end)
    ready = first_crossing(time, data["ready"], logic_threshold(), time[0])
    figures = sine_amplitude(time, data, ready, 0)
    figures["phase_settle_us"] = phase_settle(time, data["out"], ready, range(16, 32), SETTLE_BAND) * 1e6
    return figures


def measure_slow_sine(path, end, freq):
    """The sine's amplitude at FREQ, each phase 2^FREQ clock periods long."""
    if freq not in range(8):
        raise MeasureError(f"FREQ {freq} outside 0 to 7")
    time, data = read_wrdata(path, ["out", "iload", "ready"], end)
    ready = first_crossing(time, data["ready"], logic_threshold(), time[0])
    return sine_amplitude(time, data, ready, freq)


def wake_settle(time, out, release):
    """Settling time and final OUT of a wake-up, against OUT 110 to 120 us after release."""
    settle, final = settle_time(time, out, release, SETTLE_BAND, release + 110e-6, release + 120e-6)
    if abs(final - _interpolate(time, out, release)) < SETTLE_BAND:
        raise MeasureError("OUT did not move after release")
    return settle, final


def measure_wake(path, end, release):
    time, data = read_wrdata(path, ["out"], end)
    settle, final = wake_settle(time, data["out"], release)
    return {"settle_us": settle * 1e6, "final_v": final}


def check_release(time, pd, release):
    """Refuse a deck whose PD does not fall at the release that the arguments give."""
    fall = first_crossing(time, pd, logic_threshold(), release - 1e-6, rising=False)
    if abs(fall - release) > 0.1e-6:
        raise MeasureError(f"PD fell at {fall:.6g} s, not at the release {release:.6g} s")


def measure_supply(path, end, release):
    """Wake-up after power-up, PD released after the stated hold."""
    time, data = read_wrdata(path, ["out", "pd"], end)
    check_release(time, data["pd"], release)
    settle, final = wake_settle(time, data["out"], release)
    return {"powerup_settle_us": settle * 1e6, "powerup_final_v": final}


def measure_holds(path):
    """Wake-ups after power-up (A) and after an open electrode (B) in the hold sweep,
    both against OUT 110 to 120 us after release B. A is judged until the open,
    30 us after its release."""
    time, data = read_wrdata(path, ["out", "el", "ce", "pd"], 0)
    level = logic_threshold()
    falls = [t1 for (t0, v0), (t1, v1) in zip(zip(time, data["pd"]), zip(time[1:], data["pd"][1:]))
             if v0 > level >= v1]
    if len(falls) != 2:
        raise MeasureError(f"{len(falls)} PD releases, expected 2")
    release_a, release_b = falls
    if time[-1] < (release_b + 120e-6) * (1 - 1e-9):
        raise MeasureError(f"{path}: the transient stopped at {time[-1]:.6g} s, before its end")
    final_start, final_stop = release_b + 110e-6, release_b + 120e-6
    figures = {"hold_us": (release_a - 1e-6) * 1e6}
    for name, release, stop in (("powerup", release_a, release_a + 30e-6), ("open", release_b, final_stop)):
        settle, final = settle_time(time, data["out"], release, SETTLE_BAND, final_start, final_stop, stop)
        figures[f"{name}_settle_us"] = settle * 1e6
        figures[f"{name}_error_2us_mv"] = (_interpolate(time, data["out"], release + 2e-6) - final) * 1e3
    figures["final_v"] = final
    figures["powerup_error_30us_mv"] = (_interpolate(time, data["out"], release_a + 30e-6 - 1e-9) - final) * 1e3
    excursion = max(abs(e - c) for t, e, c in zip(time, data["el"], data["ce"]) if release_a + 30e-6 <= t <= release_b)
    if excursion < 2 * LINEAR_WINDOW:
        raise MeasureError(f"EL came only {excursion:.3g} V from CE in the open")
    figures["open_el_v"] = excursion
    return figures


def measure_balance(path, end, releases, sequence_length):
    names = ["iload", "ready"]
    time, data = read_wrdata(path, names, end)
    worst = []
    for number, release in enumerate(releases, 1):
        ready = first_crossing(time, data["ready"], logic_threshold(), release)
        lsb = step_lsb(time, data["iload"], ready, TOP_PHASE, BOTTOM_PHASE)
        net = mean(time, data["iload"], release, release + sequence_length)
        print(f"range {number}: lsb {lsb * 1e6:.4f} uA, net {net * 1e9:.3f} nA, {net / lsb:+.4f} LSB")
        worst.append(net / lsb)
    return {"net_dc_lsb": abs(worst_abs(worst))}


def randles_ohms(frequency):
    """Magnitude of the Randles cell's impedance."""
    omega = 2 * math.pi * frequency
    parallel = FARADAIC_OHMS / complex(1, omega * FARADAIC_OHMS * DOUBLE_LAYER_FARADS)
    return abs(SERIES_OHMS + parallel)


def measure_loads(path, end, releases, sequence_length):
    if len(releases) != len(LOADS):
        raise MeasureError(f"{len(releases)} releases, expected {len(LOADS)} ({', '.join(LOADS)})")
    time, data = read_wrdata(path, ["out", "iload", "ready"], end)
    figures = {}
    nets = []
    for load, release in zip(LOADS, releases):
        ready = first_crossing(time, data["ready"], logic_threshold(), release)
        if ready > release + sequence_length:
            raise MeasureError(f"{load}: READY rose after the sequence")
        amplitude = fundamental_amplitude(time, data["out"], SINE_FREQUENCY, ready + 16 * CLOCK_PERIOD, 1)
        figures[f"{load}_amplitude_v"] = amplitude

        # no load current flows into the open
        if load == "open":
            print(f"{load}: amplitude {amplitude:.4f} V")
            continue

        lsb = step_lsb(time, data["iload"], ready, TOP_PHASE, BOTTOM_PHASE)
        net = mean(time, data["iload"], release, release + sequence_length)
        print(f"{load}: lsb {lsb * 1e6:.4f} uA, net {net * 1e9:.3f} nA, {net / lsb:+.4f} LSB, "
              f"amplitude {amplitude:.4f} V")
        figures[f"{load}_net_dc_lsb"] = net / lsb
        nets.append(net / lsb)
        if load == "randles":
            expected = GAIN * randles_ohms(SINE_FREQUENCY) * PEAK_CODES * lsb
            figures["randles_amplitude_error_pct"] = (amplitude / expected - 1) * 100
        elif load == "recovery":
            expected = GAIN * LOAD_OHMS * PEAK_CODES * lsb
            figures["recovery_error_pct"] = (amplitude / expected - 1) * 100

    figures["recovery_shift_pct"] = (figures["recovery_amplitude_v"] / figures["resistor_amplitude_v"] - 1) * 100
    figures["net_dc_lsb"] = abs(worst_abs(nets))
    return figures


def measure_pdcut(path, end, release, cut, quiet):
    """Charge left in the load by a power-down at cut, from release to end."""
    if not release < cut < end - quiet:
        raise MeasureError(f"release {release}, cut {cut} and end {end} out of order")
    time, data = read_wrdata(path, ["iload", "ready"], end)
    ready = first_crossing(time, data["ready"], logic_threshold(), release)
    if ready > cut:
        raise MeasureError("READY rose after power-down")
    if any(value < logic_threshold() for t, value in zip(time, data["ready"]) if ready < t < cut):
        raise MeasureError("READY fell before power-down")

    # LSB from codes 31 and 19 of phases 0 and 3, clear of the edges
    if ready + 3.9 * CLOCK_PERIOD > cut:
        raise MeasureError("power-down came before the end of phase 3")
    lsb = (phase_level(time, data["iload"], ready, 0) - phase_level(time, data["iload"], ready, 3)) / (31 - 19)
    charge = mean(time, data["iload"], release, end) * (end - release)
    tail = mean(time, data["iload"], cut, end) * (end - cut)

    # the current must have died out before the end
    last = [abs(value) for t, value in zip(time, data["iload"]) if t >= end - quiet]
    if max(last) > 1e-3 * abs(lsb):
        raise MeasureError(f"load current still {max(last) * 1e9:.3g} nA at the end")
    print(f"lsb {lsb * 1e6:.4f} uA, charge {charge * 1e12:.3f} pC, after power-down {tail * 1e12:.4f} pC")
    return {
        "lsb_ua": lsb * 1e6,
        "charge_pc": charge * 1e12,
        "charge_lsb_us": charge / lsb * 1e6,
        "tail_lsb_us": tail / lsb * 1e6,
    }


def main(arguments):
    figures = measure_holds(environment_file("holds.dat")) if arguments == ["holds"] else bench_figures(arguments)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def bench_figures(arguments):
    if len(arguments) < 2:
        raise MeasureError("usage: measure.py sine|slow_sine|wake|supply|balance|balance_chain|loads|pdcut END [ARGUMENTS],"
                           " or measure.py holds")
    bench = arguments[0]
    try:
        numbers = [float(value) for value in arguments[1:]]
    except ValueError:
        raise MeasureError(f"not a number in {arguments[1:]}") from None
    end = numbers[0]
    if bench == "sine":
        figures = measure_sine(environment_file("sine.dat"), end)
    elif bench == "slow_sine":
        if len(numbers) != 2:
            raise MeasureError("usage: measure.py slow_sine END FREQ")
        figures = measure_slow_sine(environment_file("slow_sine.dat"), end, round(numbers[1]))
    elif bench == "wake":
        if len(numbers) != 2:
            raise MeasureError("usage: measure.py wake END RELEASE")
        figures = measure_wake(environment_file("wake.dat"), end, numbers[1])
    elif bench == "supply":
        if len(numbers) != 2:
            raise MeasureError("usage: measure.py supply END RELEASE")
        figures = measure_supply(environment_file("supply.dat"), end, numbers[1])
    elif bench in ("balance", "balance_chain"):
        if len(numbers) < 3:
            raise MeasureError(f"usage: measure.py {bench} END LENGTH RELEASE [RELEASE ...]")
        figures = measure_balance(environment_file(f"{bench}.dat"), end, numbers[2:], numbers[1])
    elif bench == "loads":
        if len(numbers) != 2 + len(LOADS):
            raise MeasureError(f"usage: measure.py loads END LENGTH RELEASE x {len(LOADS)}")
        figures = measure_loads(environment_file("loads.dat"), end, numbers[2:], numbers[1])
    elif bench == "pdcut":
        if len(numbers) != 4:
            raise MeasureError("usage: measure.py pdcut END RELEASE CUT QUIET")
        figures = measure_pdcut(environment_file("pdcut.dat"), end, numbers[1], numbers[2], numbers[3])
    else:
        raise MeasureError(f"unknown bench {bench}")
    return figures


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
