#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spectrum  # noqa: E402

SAMPLE_RATE_HZ = 200e3
SIZE = (6.4, 3.6)
DPI = 100


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"plots: {path} holds no rows")
    return rows


def save(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def plot_sweep(table, output, caption, order):
    """SNDR and SFDR against unit sigma, sorted against fixed order."""
    rows = read_table(table)
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for name, label, style in (("fixed", "fixed order", "s--"), (order, "sorted order", "o-")):
        picked = [row for row in rows if row["order"] == name]
        if not picked:
            raise SystemExit(f"plots: {table} has no rows for order {name}")
        sigma = [float(row["unit_sigma_pct"]) for row in picked]
        for axis, figure_name in zip(axes, ("sndr", "sfdr")):
            mean = [float(row[f"{figure_name}_mean_db"]) for row in picked]
            spread = [float(row[f"{figure_name}_std_db"]) for row in picked]
            axis.errorbar(sigma, mean, yerr=spread, fmt=style, capsize=3, label=label)
    for axis, title in zip(axes, ("SNDR", "SFDR")):
        axis.set_xlabel("unit sigma (%)")
        axis.set_ylabel(f"{title} (dB), mean and sigma")
        axis.grid(True, alpha=0.3)
    axes[0].axhline(58, color="0.5", linewidth=0.8)
    axes[1].legend(fontsize=8)
    save(figure, output, caption)


def plot_linearity(table, output, caption):
    """INL and DNL of every code, sorted against fixed order."""
    rows = read_table(table)
    codes = [int(row["code"]) for row in rows]
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True)
    for axis, name in zip(axes, ("inl", "dnl")):
        axis.plot(codes, [float(row[f"{name}_fixed_lsb"]) for row in rows], linewidth=0.6, label="fixed order")
        axis.plot(codes, [float(row[f"{name}_sorted_lsb"]) for row in rows], linewidth=0.6, label="sorted order")
        axis.set_ylabel(f"{name.upper()} (LSB)")
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8)
    axes[1].set_xlabel("code")
    save(figure, output, caption)


def plot_spectrum(codes_file, cycles, output, caption):
    """Output spectrum of one model run, in dB below full scale."""
    codes = spectrum.read_codes(codes_file)
    power = spectrum.power_spectrum(codes - codes.mean())
    full_scale = (len(codes) * 512) ** 2 / 2
    levels = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    frequencies = np.arange(len(power)) * SAMPLE_RATE_HZ / len(codes)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequencies / 1e3, levels, linewidth=0.5)
    figures = spectrum.sine_metrics(codes, cycles)
    axis.set_title(f"SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-140, 5)
    axis.grid(True, alpha=0.3)
    save(figure, output, caption)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots.")
    parser.add_argument("kind", choices=("sweep", "linearity", "spectrum"))
    parser.add_argument("source", help="CSV table, or codes file for a spectrum")
    parser.add_argument("output")
    parser.add_argument("--caption", default="")
    parser.add_argument("--order", default="rot2", help="sorted order of the sweep table to draw")
    parser.add_argument("--cycles", type=int, help="input cycles of the spectrum's record")
    args = parser.parse_args(argv)
    if args.kind == "sweep":
        plot_sweep(args.source, args.output, args.caption, args.order)
    elif args.kind == "linearity":
        plot_linearity(args.source, args.output, args.caption)
    else:
        if args.cycles is None:
            parser.error("a spectrum needs --cycles")
        plot_spectrum(args.source, args.cycles, args.output, args.caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
