#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# datasheet_plots.py   model, sw_in and VCM buffer plots for the datasheet
#-------------------------------------------------------------------------------
# Arguments are KIND:CORNER=FOLDER, the run folders of the model and vcm
# benches (signoff sim ... --out), and --spectrum CORNER, the corner whose
# model records are drawn. The PNG files go to doc/.

import math
import sys

import numpy
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

CORNERS = ["typical", "slow_cold", "fast_hot"]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    # Few colours are drawn, so a small palette keeps the file small.
    Image.open(path).convert("RGB").quantize(colors=16).save(path, optimize=True)


def read_codes(path):
    codes = []
    with open(path) as record:
        for line in record:
            fields = line.split()
            if fields[0] == "top_min":
                return codes
            if len(fields) != 3:
                raise SystemExit(f"{path}: unreadable line {line!r}")
            codes.append(int(fields[1]))
    raise SystemExit(f"{path}: no top_min line, the record is incomplete")


def read_pairs(path):
    rows = numpy.loadtxt(path)
    if rows.ndim != 2 or rows.shape[1] < 2:
        raise SystemExit(f"{path}: not a table")
    return rows


# Power spectrum of a coherent record in dB below the fundamental's bin,
# without a window, the DC bin left out.
def spectrum_db(codes):
    values = numpy.array(codes, dtype=float)
    values -= values.mean()
    power = numpy.abs(numpy.fft.rfft(values)) ** 2
    power[0] = power[1:].min()
    return 10 * numpy.log10(power / power.max())


# DNL and INL of a ramp histogram, as the model bench computes them
def linearity(codes):
    hits = numpy.bincount(numpy.array(codes), minlength=1024)[1:1023].astype(float)
    dnl = hits / hits.mean() - 1
    sums = numpy.cumsum(dnl)
    line = sums[0] + (sums[-1] - sums[0]) * numpy.arange(len(sums)) / (len(sums) - 1)
    return dnl, sums - line


arguments = sys.argv[1:]
spectrum_corner = None
folders = {}
while arguments:
    argument = arguments.pop(0)
    if argument == "--spectrum":
        spectrum_corner = arguments.pop(0)
        continue
    key, folder = argument.split("=", 1)
    kind, corner = key.split(":", 1)
    folders[(kind, corner)] = folder
if spectrum_corner is None or ("model", spectrum_corner) not in folders:
    raise SystemExit("datasheet_plots: --spectrum names no model run")

# model spectra
model = folders[("model", spectrum_corner)]
figure, axes = plt.subplots(2, 1, figsize=(5.6, 4.6), dpi=90, sharex=True)
for row, range_name in zip(axes, ["A", "B"]):
    spectrum = spectrum_db(read_codes(f"{model}/full_{range_name}.txt"))
    bins = numpy.arange(len(spectrum)) / (2.0 * (len(spectrum) - 1))
    row.plot(bins, spectrum, linewidth=0.5)
    row.set_ylim(-130, 5)
    row.set_ylabel("dB")
    row.set_title(f"range {range_name}, model at {spectrum_corner}, 4096 samples", fontsize=9)
    row.grid(True, linewidth=0.4)
axes[-1].set_xlabel("Frequency (fraction of the sample rate)")
save(figure, "doc/model_spectrum.png")

# model DNL and INL
dnl, inl = linearity(read_codes(f"{model}/ramp_A.txt"))
figure, axes = plt.subplots(2, 1, figsize=(5.6, 4.0), dpi=90, sharex=True)
codes = numpy.arange(1, 1023)
axes[0].plot(codes, dnl, linewidth=0.5)
axes[0].set_ylabel("DNL (LSB)")
axes[1].plot(codes, inl, linewidth=0.7)
axes[1].set_ylabel("INL (LSB)")
axes[1].set_xlabel("Code, range A")
axes[0].set_title(f"model at {spectrum_corner}, DAC units drawn at 3 x 0.67 %", fontsize=9)
for row in axes:
    row.grid(True, linewidth=0.4)
save(figure, "doc/model_linearity.png")

# sw_in_16 on-resistance, from the model bench's block simulation
figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=90)
for corner in CORNERS:
    if ("model", corner) in folders:
        table = read_pairs(f"{folders[('model', corner)]}/ron.txt")
        axes.plot(table[:, 0], table[:, 1], marker="o", markersize=3, label=corner)
axes.set_xlabel("Input (V)")
axes.set_ylabel("sw_in_16 Ron (ohm)")
axes.set_ylim(bottom=0)
axes.grid(True, linewidth=0.4)
axes.legend(fontsize=8)
save(figure, "doc/ron_sw_in.png")

# VCM buffer loop gain and phase, heavy load
figure, axes = plt.subplots(2, 1, figsize=(5.6, 4.2), dpi=90, sharex=True)
for corner in CORNERS:
    if ("vcm", corner) not in folders:
        continue
    table = read_pairs(f"{folders[('vcm', corner)]}/vcm_loop.txt")
    frequency = table[:, 0]
    axes[0].semilogx(frequency, table[:, 1], linewidth=0.8, label=corner)
    axes[1].semilogx(frequency, table[:, 3], linewidth=0.8, label=corner)
axes[0].set_title("VCM buffer loop with the heavy load", fontsize=9)
axes[0].set_ylabel("Loop gain (dB)")
axes[0].axhline(0, color="black", linewidth=0.5)
axes[1].set_ylabel("Phase plus 180 (deg)")
axes[1].set_xlabel("Frequency (Hz)")
axes[1].set_ylim(0, 180)
axes[0].legend(fontsize=8)
for row in axes:
    row.grid(True, linewidth=0.4)
save(figure, "doc/vcm_loop.png")
