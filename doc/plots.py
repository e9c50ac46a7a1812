"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_columns(path):
    """Read a wrdata file with a header line of column names."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    values = np.loadtxt(lines[1:], ndmin=2)
    if values.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but {values.shape[1]} columns")
    return {name: values[:, index] for index, name in enumerate(names)}


def plot_ac(run, output):
    """Plot the band-pass gain of both ranges from one ac bench run."""
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for name, label in (("ac_low.dat", "RANGE = 0"), ("ac_high.dat", "RANGE = 1")):
        data = read_columns(Path(run) / name)
        axes.semilogx(data["frequency"], 20 * np.log10(data["gain"]), label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|V1 - V2| / V_IN (dB)")
    axes.set_ylim(-30, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlim(20, 2e5)
    axes.legend(loc="upper left")
    axes.set_title(f"Section response, extracted section, {Path(run).name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/channel.sim.ac/spec/ac/tt")
    parser.add_argument("--output", default="doc/ac_response.png")
    arguments = parser.parse_args()
    plot_ac(arguments.run, arguments.output)


if __name__ == "__main__":
    main()
