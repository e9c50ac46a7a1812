# Datasheet plots

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def report(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def read_columns(path):
    """Read a wrdata file with a header line of column names."""
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"plots: {path} missing; run `make signoff` first")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    values = np.loadtxt(lines[1:], ndmin=2)
    if values.shape[1] != len(names):
        raise SystemExit(f"plots: {path}: {len(names)} names but {values.shape[1]} columns")
    return {name: values[:, index] for index, name in enumerate(names)}


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", Path(log).read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"plots: {log}: {name} printed {len(found)} times")
    return float(found[0])


def samples(run, bench, name):
    """One printed figure from every mismatch sample of a bench, by corner."""
    found = {}
    for folder in sorted(Path(run, "spec", bench).glob("*_sample_*")):
        corner = folder.name.rsplit("_sample_", 1)[0]
        found.setdefault(corner, []).append(printed(folder / "run.log", name))
    if not found:
        raise SystemExit(f"plots: no samples of {bench} in {run}; run `make signoff` first")
    return found


def row_limits(name):
    """Bounds of a project row, read from the configuration."""
    with open(ROOT / "signoff" / "channel.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row["name"] == name]
    if len(rows) != 1:
        raise SystemExit(f"plots: row {name} found {len(rows)} times")
    return rows[0]["min"], rows[0]["max"]


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    report(f"wrote {output}")


def plot_ac(run, output):
    """Band-pass gain of both ranges at every corner."""
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner in CORNERS:
        for name, style in (("ac_low.dat", "-"), ("ac_high.dat", "--")):
            data = read_columns(Path(run, "spec", "ac", corner, name))
            label = corner if name == "ac_low.dat" else None
            axes.semilogx(data["frequency"], 20 * np.log10(data["gain"]), style, color=COLOURS[corner], label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|V1 - V2| / V_IN (dB)")
    axes.set_ylim(-30, 5)
    axes.set_xlim(20, 2e5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower center", fontsize=8, title="solid RANGE = 0, dashed RANGE = 1", title_fontsize=7)
    axes.set_title("Section response, extracted section, ac bench", fontsize=9)
    save(figure, output)


def plot_rate(record, output):
    """Event rate against level: model curves and the transistor points."""
    rows = list(csv.DictReader(line for line in open(record) if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"plots: {record} holds no rows")
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        model = [row for row in rows if row["corner"] == corner and row["source"] == "model"]
        level = np.array([float(row["level_mvpp"]) for row in model])
        axes.plot(level, [float(row["rate_low_per_s"]) for row in model], color=COLOURS[corner],
                  label=f"model, {corner}, RANGE = 0")
        if corner == "tt":
            axes.plot(level, [float(row["rate_high_per_s"]) for row in model], ":", color=COLOURS[corner],
                      label="model, tt, RANGE = 1")
    points = [row for row in rows if row["source"] == "transistors"]
    low = [row for row in points if row["rate_low_per_s"]]
    high = [row for row in points if row["rate_high_per_s"]]
    axes.plot([float(row["level_mvpp"]) for row in low], [float(row["rate_low_per_s"]) for row in low],
              "ko", markersize=4, label="transistors, tt, RANGE = 0")
    axes.plot([float(row["level_mvpp"]) for row in high], [float(row["rate_high_per_s"]) for row in high],
              "ks", markersize=4, markerfacecolor="none", label="transistors, tt, RANGE = 1")
    axes.set_xlabel("tone level at CF (mVpp)")
    axes.set_ylabel("event rate (1/s)")
    axes.set_yscale("symlog", linthresh=10)
    axes.set_xlim(0, 310)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title("Event rate, model and extracted section", fontsize=9)
    save(figure, output)


def plot_spread(run, output):
    """Offset and threshold over the mismatch samples."""
    offset = samples(run, "offset", "vos_mv")
    threshold = samples(run, "threshold", "vth_mv")
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.5, 2.8), dpi=110)
    for corner, values in offset.items():
        left.hist(values, bins=12, color=COLOURS.get(corner, "grey"), alpha=0.7, label=f"{corner}, {len(values)}")
    left.set_xlabel("rest V1 - V2 (mV)")
    left.set_ylabel("samples")
    left.legend(fontsize=7)
    left.set_title("Section offset", fontsize=9)
    for corner in CORNERS:
        values = threshold.get(corner, [])
        right.hist(values, bins=12, color=COLOURS[corner], alpha=0.5, label=f"{corner}, {len(values)}")
    for bound in row_limits("threshold"):
        right.axvline(bound, color="k", linewidth=0.8)
    right.set_xlabel("rectifier threshold (mV)")
    right.legend(fontsize=7)
    right.set_title("Threshold, limits as lines", fontsize=9)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "channel"), help="a `signoff run` folder")
    parser.add_argument("--record", default=str(ROOT / "doc" / "records" / "rate_level.csv"))
    parser.add_argument("--folder", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    plot_ac(arguments.run, Path(arguments.folder, "ac_response.png"))
    plot_rate(arguments.record, Path(arguments.folder, "event_rate.png"))
    plot_spread(arguments.run, Path(arguments.folder, "spread.png"))


if __name__ == "__main__":
    main()
