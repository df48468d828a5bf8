#!/usr/bin/env python3
"""Plot the model's Randles cell spectrum."""

import cmath
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import measure  # noqa: E402


def cell(frequency):
    omega = 2 * math.pi * frequency
    parallel = measure.FARADAIC_OHMS / complex(1, omega * measure.FARADAIC_OHMS * measure.DOUBLE_LAYER_FARADS)
    return measure.SERIES_OHMS + parallel


def main(source, target):
    # read the model's reading at each FREQ
    points = []
    with open(source) as stream:
        for line in stream:
            fields = line.split()
            if len(fields) != 15 or not fields[0].isdigit():
                continue
            points.append((float(fields[1]), float(fields[7]), float(fields[8])))
    if len(points) != 8:
        sys.exit(f"plot_spectrum: {len(points)} of 8 FREQ rows in {source}")
    points.sort()
    frequency, magnitude, phase = zip(*points)

    # analytic curve over the same decades
    sweep = [10 ** (1.7 + 0.01 * k) for k in range(250)]
    analytic = [cell(f) for f in sweep]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.2), dpi=100)
    upper.loglog(sweep, [abs(z) for z in analytic], color="grey", label="Randles cell, analytic")
    upper.loglog(frequency, magnitude, "o", label="model, host's reading")
    upper.set_ylabel("|Z| (Ohm)")
    upper.legend(fontsize=8)
    lower.semilogx(sweep, [math.degrees(cmath.phase(z)) for z in analytic], color="grey")
    lower.semilogx(frequency, phase, "o")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("sine frequency (Hz), FREQ 7 to 0")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, metadata={"Software": "benches/model/plot_spectrum.py", "Source": source})
    print(f"plot_spectrum: wrote {target} from {source}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_spectrum.py RECORD PNG")
    main(sys.argv[1], sys.argv[2])
