import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

SIZE = (6.4, 4.0)
DPI = 100
MODES = (("fast", "fast, 5 MS/s"), ("slow", "slow, 1 MS/s"))
# The VDD pin's blocks and the two reference pins, which add up to the total
PARTS = (("sample", "Samplers"), ("dac_p", "DAC P"), ("dac_n", "DAC N"), ("comparator", "Comparator"),
         ("logic", "Logic"), ("vref", "VREF"), ("vcm", "VCM"))


def fail(message):
    sys.exit(f"plots: {message}")


# FILE READERS
def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        fail(f"{path}: '{text}' is not a number in '{line}'")
    if math.isnan(value):
        fail(f"{path}: '{text}' is not a number in '{line}'")
    return value


def read_table(path, columns, missing=()):
    rows = []
    for line in read_lines(path):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            fail(f"{path}: {columns} columns expected in '{line}'")
        rows.append([None if field in missing else number(field, path, line) for field in fields])
    if not rows:
        fail(f"{path}: no rows")
    return rows


def read_figures(path):
    figures = {}
    for line in read_lines(path):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            fail(f"{path}: '{line}' is not a 'name = value' line")
        figures[match.group(1)] = number(match.group(2), path, line)
    return figures


# DATA
def read_linearity(path):
    rows = np.array(read_table(path, 3))
    if len(rows) != 1022:
        fail(f"{path}: 1022 codes expected, {len(rows)} read")
    return rows.T


def read_spectrum(path):
    lines = read_lines(path)
    match = lines and re.match(r"#\s*sndr_db = (\S+) sfdr_db = (\S+) tone_hz = (\S+)", lines[0])
    if not match:
        fail(f"{path}: the first line gives no sndr_db, sfdr_db and tone_hz")
    figures = [number(value, path, lines[0]) for value in match.groups()]
    rows = np.array(read_table(path, 2))
    if len(rows) != 2048:
        fail(f"{path}: 2048 bins expected, {len(rows)} read")
    return (*rows.T, *figures)


# A run with no decision reads "none"; it is left out of its curve and named on
# the plot and on stderr.
def read_comparator(path):
    rows = read_table(path, 3, missing=("none",))
    if any(row[0] is None or row[1] is None for row in rows):
        fail(f"{path}: an input or supply reads 'none'")
    curves = {}
    for vdd in sorted({row[1] for row in rows}):
        points = sorted((row[0], row[2]) for row in rows if row[1] == vdd and row[2] is not None)
        if not points:
            fail(f"{path}: no decision at {vdd} V")
        curves[vdd] = list(zip(*points))
    lost = [f"{row[0]:g} mV at {row[1]:g} V" for row in rows if row[2] is None]
    if lost:
        print(f"plots: no comparator decision at {', '.join(lost)}", file=sys.stderr)
    return curves, lost


# The split is every part or none; a mode whose run printed only its total gets
# a total bar alone. The VDD pin's own figure is the sum of its blocks.
def read_power(path):
    figures = read_figures(path)
    names = [name for name, _ in PARTS] + ["vdd"]
    known = {f"{mode}_power_uw" for mode, _ in MODES}
    known |= {f"{mode}_power_{name}_uw" for mode, _ in MODES for name in names}
    unknown = sorted(set(figures) - known)
    if unknown:
        fail(f"{path}: unknown names {', '.join(unknown)}")
    bars = {}
    notes = []
    for mode, _ in MODES:
        if f"{mode}_power_uw" not in figures:
            fail(f"{path}: no {mode}_power_uw")
        total = figures[f"{mode}_power_uw"]
        split = [figures.get(f"{mode}_power_{name}_uw") for name, _ in PARTS]
        if all(value is None for value in split):
            notes.append(f"{mode}: split not printed by its run")
            print(f"plots: {path} gives no split for {mode} mode", file=sys.stderr)
        elif any(value is None for value in split):
            fail(f"{path}: {mode} mode gives part of the split")
        elif abs(sum(split) - total) > 0.05:
            fail(f"{path}: {mode} parts add to {sum(split):.2f} uW, not {total:.2f}")
        bars[mode] = split + [total]
    return bars, notes


# PLOTS
def save(figure, folder, name):
    figure.tight_layout()
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path}")


def plot_linearity(data, folder):
    codes, dnl, inl = data
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    upper.plot(codes, dnl, color="tab:blue", linewidth=0.7)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title("Model with the measured DAC steps, noise off", fontsize=10)
    lower.plot(codes, inl, color="tab:red", linewidth=0.7)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    lower.set_xlim(0, 1023)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        axes.axhline(0.0, color="black", linewidth=0.5)
    save(figure, folder, "model_dnl_inl.png")


def plot_spectrum(data, folder):
    frequencies, powers, sndr, sfdr, tone = data
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequencies / 1e6, powers, color="tab:blue", linewidth=0.6)
    axes.set_xlim(0.0, 2.5)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(f"Model, 4096 points at 5 MS/s, {tone / 1e6:.3f} MHz tone", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.text(0.03, 0.95, f"SNDR {sndr:.2f} dB\nSFDR {sfdr:.2f} dB", transform=axes.transAxes,
              verticalalignment="top", bbox={"boxstyle": "round", "facecolor": "white", "alpha": 0.9})
    save(figure, folder, "model_spectrum.png")


def plot_comparator(data, folder):
    curves, lost = data
    figure, axes = plt.subplots(figsize=SIZE)
    for vdd, (inputs, times) in curves.items():
        axes.plot(inputs, times, marker="o", markersize=4, label=f"VDD {vdd:.2f} V", clip_on=False)
    if lost:
        axes.text(0.97, 0.95, f"no decision: {', '.join(lost)}", transform=axes.transAxes,
                  horizontalalignment="right", verticalalignment="top", color="tab:red", fontsize=8)
    axes.set_xscale("log")
    axes.set_xlim(0.01, 100)
    axes.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_ylim(bottom=0.0)
    axes.set_xlabel("Differential input (mV)")
    axes.set_ylabel("Decision time (ns)")
    axes.set_title("Comparator at tt, 27 C, 0.5 V common mode", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    save(figure, folder, "comparator_decision.png")


def plot_power(data, folder):
    bars, notes = data
    groups = [label for _, label in PARTS] + ["Total"]
    shown = [index for index in range(len(groups)) if any(bars[mode][index] is not None for mode, _ in MODES)]
    width = 0.38
    figure, axes = plt.subplots(figsize=SIZE)
    for offset, ((mode, label), color) in enumerate(zip(MODES, ("tab:blue", "tab:orange"))):
        places = [place + (offset - 0.5) * width for place, index in enumerate(shown) if bars[mode][index] is not None]
        heights = [bars[mode][index] for index in shown if bars[mode][index] is not None]
        drawn = axes.bar(places, heights, width, color=color, label=label)
        axes.bar_label(drawn, fmt="%.1f", fontsize=8, padding=2)
    axes.set_xticks(range(len(shown)), [groups[index] for index in shown], rotation=30, fontsize=8)
    axes.set_xlim(-0.8, len(shown) - 0.2)
    axes.set_ylim(0.0, 1.4 * max(value for mode, _ in MODES for value in bars[mode] if value is not None))
    axes.set_ylabel("Power (uW)")
    axes.set_xlabel("Block or pin")
    axes.set_title("Converter power at tt, logic as stdcell transistors", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="upper left")
    if notes:
        axes.text(0.97, 0.95, "\n".join(notes), transform=axes.transAxes, horizontalalignment="right",
                  verticalalignment="top", fontsize=8)
    save(figure, folder, "power_split.png")


# COMMAND LINE
# Every file is read before the first plot is written, so a bad one leaves doc/ as it was.
def main():
    parser = argparse.ArgumentParser(description="The datasheet plots from the benches' data files")
    parser.add_argument("--dnl-inl", required=True, help="model_dnl_inl.txt of tools/model_curves.tcl")
    parser.add_argument("--spectrum", required=True, help="model_spectrum.txt of tools/model_curves.tcl")
    parser.add_argument("--comparator", required=True, help="table of sweeps/comparator_sweep.tcl")
    parser.add_argument("--power", required=True, help="'name = value' lines: fast_power_uw, fast_power_logic_uw and so on")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    arguments = parser.parse_args()
    linearity = read_linearity(arguments.dnl_inl)
    spectrum = read_spectrum(arguments.spectrum)
    comparator = read_comparator(arguments.comparator)
    power = read_power(arguments.power)
    plot_linearity(linearity, arguments.out)
    plot_spectrum(spectrum, arguments.out)
    plot_comparator(comparator, arguments.out)
    plot_power(power, arguments.out)


if __name__ == "__main__":
    main()
