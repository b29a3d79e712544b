#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# ron_plot.py   sw_in on-resistance table and plot from run logs
#-------------------------------------------------------------------------------

import math
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

UNITS_PER_CELL = 256
UNIT_CAP       = 3.6e-15
CAP_FACTOR     = {"typical": 1.0, "slow_cold": 1.1, "fast_hot": 0.9}
LSB            = 2.344e-3
SINE_HZ        = 500e3
SINE_AMPLITUDE = 0.8
SINE_CENTRE    = 0.8
ROW            = re.compile(r"^\s+([0-9.eE+-]+)\s+([0-9.eE+-]+)\s+([0-9.eE+-]+)\s+([0-9.eE+-]+)\s*$")


def read_table(path):
    rows = []
    with open(path) as log:
        inside = False
        for line in log:
            if line.startswith("sw_in on-resistance"):
                inside = True
                continue
            match = ROW.match(line) if inside else None
            if match:
                rows.append(tuple(float(field) for field in match.groups()))
            elif inside and rows:
                break
    return rows


def interpolate(x, xs, ys):
    for k in range(1, len(xs)):
        if x <= xs[k]:
            fraction = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + fraction * (ys[k] - ys[k - 1])
    return ys[-1]


# Lag of a full-scale sine through Ron(v) into one cell's capacitors, less
# its mean and fundamental, which are a plain delay and do not distort.
def lag_distortion_lsb(volts, ohms, corner):
    cap = UNITS_PER_CELL * UNIT_CAP * CAP_FACTOR[corner]
    steps = 2000
    omega = 2 * math.pi * SINE_HZ
    phases = [2 * math.pi * k / steps for k in range(steps)]
    error = [interpolate(SINE_CENTRE + SINE_AMPLITUDE * math.sin(p), volts, ohms)
             * cap * SINE_AMPLITUDE * omega * math.cos(p) for p in phases]
    mean = sum(error) / steps
    in_phase = 2 * sum(e * math.sin(p) for e, p in zip(error, phases)) / steps
    quadrature = 2 * sum(e * math.cos(p) for e, p in zip(error, phases)) / steps
    residual = [e - mean - in_phase * math.sin(p) - quadrature * math.cos(p)
                for e, p in zip(error, phases)]
    return max(abs(r) for r in residual) / LSB


# arguments
# Each argument is CORNER=LOG, the first one being the PNG to write.
png = sys.argv[1]
runs = [argument.split("=", 1) for argument in sys.argv[2:]]
tables = {corner: read_table(path) for corner, path in runs}

# text table
corners = [corner for corner, _ in runs]
print("| Input (V) | " + " | ".join(f"{c} (ohm)" for c in corners) + " |")
print("|---|" + "---|" * len(corners))
for k, row in enumerate(tables[corners[0]]):
    cells = " | ".join(f"{tables[c][k][1]:.0f}" for c in corners)
    print(f"| {row[0]:.1f} | {cells} |")
for corner in corners:
    volts = [row[0] for row in tables[corner]]
    ohms = [row[1] for row in tables[corner]]
    print(f"{corner}: lag distortion {lag_distortion_lsb(volts, ohms, corner):.3f} LSB")

# plot
figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=90)
for corner in corners:
    axes.plot([row[0] for row in tables[corner]], [row[1] for row in tables[corner]],
              marker="o", markersize=3, label=corner)
axes.set_xlabel("Input (V)")
axes.set_ylabel("sw_in_16 Ron (ohm)")
axes.set_ylim(bottom=0)
axes.grid(True, linewidth=0.4)
axes.legend(fontsize=8)
figure.tight_layout()
figure.savefig(png)

# Few colours are drawn, so a small palette keeps the file small.
Image.open(png).convert("RGB").quantize(colors=16).save(png, optimize=True)
