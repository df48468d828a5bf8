#!/usr/bin/env python3
"""Plot the model's amplitude against load."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OPEN_OHMS = 1e8


def main(source, target):
    # read the resistor rows and the open load
    points = {1: [], 7: []}
    with open(source) as stream:
        for line in stream:
            fields = line.split()
            if len(fields) != 5 or not fields[1].isdigit():
                continue
            label, range_number, amplitude = fields[0], int(fields[1]), float(fields[2])
            if label.endswith("k"):
                points[range_number].append((float(label[:-1]) * 1e3, amplitude))
            elif label == "open":
                points[range_number].append((OPEN_OHMS, amplitude))
    if not points[1] or not points[7]:
        sys.exit(f"plot_loads: no load rows in {source}")

    # draw both ranges, open load at the right edge
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for range_number, marker in ((1, "o"), (7, "s")):
        ohms, amplitude = zip(*sorted(points[range_number]))
        axes.semilogx(ohms, amplitude, marker=marker, label=f"RANGE {range_number}")
    axes.axhline(0.3, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("load from EL to CE (Ohm), open at 1e8")
    axes.set_ylabel("10 kHz amplitude of OUT (V)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_loads: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_loads.py RECORD PNG")
    main(sys.argv[1], sys.argv[2])
