#!/usr/bin/env python3
"""Draws a spectrum.csv from chain_post.py as a small PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np

CENTRE_MHZ = 5.0
BANDWIDTH_MHZ = 0.2


def read_spectrum(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror or error})") from None
    if not lines or lines[0].strip() != "frequency_hz,dbfs":
        raise ValueError(f"{path}: expected the header frequency_hz,dbfs")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            frequency, level = (float(field) for field in line.split(","))
        except ValueError:
            raise ValueError(f"{path} line {number}: expected two numbers: {line}") from None
        rows.append((frequency, level))
    if len(rows) < 2:
        raise ValueError(f"{path}: no spectrum rows")
    return np.array(rows).T


def plot(frequencies_hz, levels, png_path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies = frequencies_hz / 1e6
    figure, (whole, band) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    for axes in (whole, band):
        axes.plot(frequencies, levels, linewidth=0.7)
        axes.axvspan(CENTRE_MHZ - BANDWIDTH_MHZ / 2, CENTRE_MHZ + BANDWIDTH_MHZ / 2, color="0.85")
        axes.set_xlabel("frequency (MHz)")
        axes.grid(True, linewidth=0.3)
    whole.set_xlim(0, frequencies[-1])
    band.set_xlim(CENTRE_MHZ - 0.5, CENTRE_MHZ + 0.5)
    whole.set_ylabel("dBFS (Hann, NBW 1.5 bins)")
    whole.set_ylim(max(levels.min(), -160), 5)
    band.set_ylim(max(levels.min(), -160), 5)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="spectrum.csv written by chain_post.py")
    parser.add_argument("png", nargs="?", help="output file, by default the CSV's name with .png")
    parser.add_argument("--title", default=None)
    arguments = parser.parse_args()

    png_path = Path(arguments.png) if arguments.png else Path(arguments.csv).with_suffix(".png")
    try:
        frequencies, levels = read_spectrum(arguments.csv)
    except ValueError as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1
    plot(frequencies, levels, png_path, arguments.title or Path(arguments.csv).parent.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
