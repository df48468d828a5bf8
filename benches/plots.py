# Datasheet plots from fresh bench runs

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import CLOCK_PERIOD, MeasureError, first_crossing, logic_threshold, read_wrdata

CORNERS = ["tt", "slow_cold", "fast_hot"]
TEMPERATURES = [-10, 10, 27, 45, 65, 85]
RELEASE = 20e-6
WAKE_END = 145e-6
SINE_END = 250e-6


def run_folder(runs, corner, bench):
    folder = Path(runs) / corner / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"error: no run folder {folder}")
    return folder


def log_vector(folder, label):
    text = (folder / "run.log").read_text()
    match = re.search(re.escape(label) + r"\s*([-+0-9.eE ]+)", text)
    if not match:
        sys.exit(f"error: {folder / 'run.log'} has no line '{label}'")
    return [float(value) for value in match.group(1).split()]


def wake_wave(path):
    try:
        time, data = read_wrdata(str(path), ["out"], WAKE_END)
    except MeasureError as error:
        sys.exit(f"error: {error}")
    return time, data["out"]


def small_figure():
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axes.grid(True, linewidth=0.4)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# Plot wake-up at each corner
def plot_wake(runs, out):
    figure, axes = small_figure()
    for corner in CORNERS:
        time, value = wake_wave(run_folder(runs, corner, "wake") / "wake.dat")
        final = value[-1]
        shown = [(t - RELEASE) * 1e6 for t in time if RELEASE - 1e-6 <= t <= RELEASE + 8e-6]
        error = [(v - final) * 1e3 for t, v in zip(time, value) if RELEASE - 1e-6 <= t <= RELEASE + 8e-6]
        axes.plot(shown, error, label=corner, linewidth=1)
    axes.axhspan(-3, 3, color="0.85", label="3 mV")
    axes.set_ylim(-40, 40)
    axes.set_xlabel("time after PD release (us)")
    axes.set_ylabel("OUT - final value (mV)")
    axes.legend(fontsize=8)
    save(figure, out / "wake.png")


# Plot IREF against temperature at each corner
def plot_iref(runs, out):
    figure, axes = small_figure()
    for corner in CORNERS:
        currents = log_vector(run_folder(runs, corner, "ref"), "IREF per temperature (A):")
        if len(currents) != len(TEMPERATURES):
            sys.exit(f"error: ref at {corner} gave {len(currents)} temperatures")
        axes.plot(TEMPERATURES, [c * 1e6 for c in currents], marker="o", label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("IREF (uA)")
    axes.legend(fontsize=8)
    save(figure, out / "iref_temperature.png")


# Plot the worst DNL of the mismatch samples against code on every range
def plot_dnl(runs, out):
    folders = sorted((Path(runs) / "dac_lin" / "spec" / "dac_lin").glob("tt_sample_*"))
    if not folders:
        sys.exit(f"error: no dac_lin samples under {runs}/dac_lin")
    worst = [[0.0] * 31 for _ in range(7)]
    for folder in folders:
        current = log_vector(folder, "dac_lin: electrode current per range and code (A):")
        if len(current) != 224:
            sys.exit(f"error: {folder} gave {len(current)} currents, not 224")
        for range_index in range(7):
            codes = current[32 * range_index:32 * range_index + 32]
            lsb = (codes[31] - codes[0]) / 31
            for code in range(1, 32):
                dnl = (codes[code] - codes[code - 1]) / lsb - 1
                worst[range_index][code - 1] = max(worst[range_index][code - 1], abs(dnl))
    figure, axes = small_figure()
    for range_index in range(7):
        axes.plot(range(1, 32), worst[range_index], marker=".", linewidth=0.8, label=f"range {range_index + 1}")
    axes.set_xlabel("code")
    axes.set_ylabel(f"worst |DNL| of {len(folders)} samples (LSB)")
    axes.legend(fontsize=7, ncol=4)
    save(figure, out / "dnl.png")


# Draw the host's view of a measurement from the sine run at tt
def plot_timing(folder, out):
    if not folder.is_dir():
        sys.exit(f"error: no run folder {folder}")
    try:
        time, data = read_wrdata(str(folder / "sine.dat"), ["out", "iload", "ready"], SINE_END)
        pin_time, pins = read_wrdata(str(folder / "sine_pins.dat"), ["pd", "clk", "abort"], SINE_END)
        code_time, code = read_wrdata(str(folder / "sine_code.dat"), ["code"], SINE_END)
        ready = first_crossing(time, data["ready"], logic_threshold(), time[0])
    except MeasureError as error:
        sys.exit(f"error: {error}")
    traces = [
        ("PD", pin_time, pins["pd"]),
        ("CLK", pin_time, pins["clk"]),
        ("READY", time, data["ready"]),
        ("ABORT", pin_time, pins["abort"]),
        ("code", code_time, code["code"]),
        ("EL current (uA)", time, [current * 1e6 for current in data["iload"]]),
        ("OUT (V)", time, data["out"]),
    ]
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(6.5, 7.0), dpi=110,
                                gridspec_kw={"height_ratios": [1, 1, 1, 1, 2, 2, 2]})
    limits = [(-0.15, 1.45)] * 4 + [(-1, 33), None, None]
    for axis, (label, x, y), limit in zip(axes, traces, limits):
        axis.plot([t * 1e6 for t in x], y, linewidth=0.8)
        if limit:
            axis.set_ylim(*limit)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    for edge in range(0, 33, 8):
        for axis in axes:
            axis.axvline((ready + edge * CLOCK_PERIOD) * 1e6, color="0.7", linewidth=0.5)
    axes[-1].set_xlabel("time (us), PD released at 20 us; grey lines every 8 phases from READY")
    save(figure, out / "timing.png")


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "timing":
        out = Path(sys.argv[3])
        out.mkdir(parents=True, exist_ok=True)
        print(f"reading the sine run in {sys.argv[2]}")
        plot_timing(Path(sys.argv[2]), out)
        return
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUNS OUTPUT, or plots.py timing SINE_RUN_FOLDER OUTPUT")
    runs, out = sys.argv[1], Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    print(f"reading runs in {runs}")
    plot_wake(runs, out)
    plot_iref(runs, out)
    plot_dnl(runs, out)
    plot_timing(Path(runs) / "sine" / "spec" / "sine" / "tt", out)


if __name__ == "__main__":
    main()
