# Datasheet tables from the sign-off runs and the crossed-corner record

import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossed import CROSSINGS, figures_of  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]


class TableError(Exception):
    pass


def report(message):
    print(f"tables: {message}", file=sys.stderr, flush=True)


# Characteristics: label, unit, figures joined by " / ", format
# A figure is bench.name; bench.name@samples reads every mismatch sample instead of the nominal run.
CHARACTERISTICS = [
    ("reference current delivered into IREF", "nA", ["ac.iref_delivered_na"], "{:.2f}"),
    ("CF, RANGE = 0", "Hz", ["ac.cf_low_hz"], "{:.0f}"),
    ("CF, RANGE = 1", "Hz", ["ac.cf_high_hz"], "{:.0f}"),
    ("ratio of the CFs, RANGE = 1 over RANGE = 0", "", ["ac.cf_ratio"], "{:.2f}"),
    ("Q, RANGE = 0 / 1", "", ["ac.q_low", "ac.q_high"], "{:.2f}"),
    ("damping ratio after a 10 mV step, worse range", "", ["step.zeta"], "{:.2f}"),
    ("rest V1 - V2, nominal", "mV", ["idle.rest_vd_mv"], "{:.2f}"),
    ("supply current with no input, RANGE = 0", "nA", ["idle.supply_na"], "{:.1f}"),
    ("THD, 100 mVpp at CF, RANGE = 0", "%", ["thd.thd_pct"], "{:.2f}"),
    ("second / third harmonic of the same tone", "%", ["thd.h2_pct", "thd.h3_pct"], "{:.2f}"),
    ("return to rest after a 200 mVpp burst", "ms", ["burst.settle_ms"], "{:.2f}"),
    ("V1 - V2 peak-to-peak in the last 5 ms after the burst", "uV", ["burst.ringing_mv*1000"], "{:.3f}"),
    ("events in 20 ms, 60 mVpp at CF, RANGE = 0", "", ["function.events"], "{:.0f}"),
    ("events in 20 ms, 30 mVpp at CF, RANGE = 0", "", ["sensitivity.events"], "{:.0f}"),
    ("events in 5 ms, 60 mVpp at CF, RANGE = 1", "", ["function_high.events"], "{:.0f}"),
    ("events before the tone after a 100 us supply ramp, RANGE = 0 / 1", "",
     ["function.settling_events", "function_high.settling_events"], "{:.0f}"),
    ("events in the 5 ms after each RANGE edge, no input", "", ["range_switch.events"], "{:.0f}"),
    ("charge per event (neuron bench, 1 nA input)", "fC", ["neuron.charge_fc"], "{:.1f}"),
    ("refractory time", "us", ["neuron.refractory_us"], "{:.1f}"),
    ("membrane leak I_LK, with the power-on hold device off", "pA", ["neuron.leak_pa"], "{:.1f}"),
    ("off-state current into the membrane", "pA", ["neuron.offstate_pa"], "{:.1f}"),
    ("IT1 and IT2, RANGE = 0 / 1", "nA", ["bias.it_low_na", "bias.it_high_na"], "{:.3g}"),
    ("IR and I_TH, RANGE = 0", "nA", ["bias.ir_low_na", "bias.ith_low_na"], "{:.3g}"),
    ("RANGE step settling to 2 %, up / down", "us", ["bias.settle_up_us", "bias.settle_down_us"], "{:.0f}"),
    ("smallest V_DS of the WLR tails and input devices, RANGE = 1", "U_T", ["op.headroom_ut"], "{:.2f}"),
    ("power, RANGE = 1, no input", "uW", ["power.power_uw"], "{:.2f}"),
    ("power, RANGE = 0, 30 mVpp at CF", "uW", ["power.power_tone_uw"], "{:.3f}"),
    ("rectifier threshold, least to greatest of the mismatch samples", "mV", ["threshold.vth_mv@samples"], "{:.2f}"),
    ("rest V1 - V2, least to greatest of the mismatch samples", "mV", ["idle.rest_vd_mv@samples"], "{:.2f}"),
    ("idle events, greatest of the mismatch samples", "", ["idle.events@samples"], "{:.0f}"),
]


def nominal_figures(run, bench, corner):
    folder = Path(run, "spec", bench, corner)
    if not folder.is_dir():
        raise TableError(f"no run of {bench} at {corner} in {run}")
    return figures_of(folder)


def sample_figures(run, bench, corner, name):
    folders = sorted(Path(run, "spec", bench).glob(f"{corner}_sample_*"))
    values = []
    for folder in folders:
        figures = figures_of(folder)
        if name not in figures:
            raise TableError(f"{folder} printed no {name}")
        values.append(figures[name])
    return values


def split_figure(text):
    scale = 1.0
    if "*" in text:
        text, factor = text.split("*")
        scale = float(factor)
    samples = text.endswith("@samples")
    bench, name = text.removesuffix("@samples").split(".")
    return bench, name, scale, samples


def cell(run, corner, figures, form):
    parts = []
    for figure in figures:
        bench, name, scale, samples = split_figure(figure)
        if samples:
            values = [value * scale for value in sample_figures(run, bench, corner, name)]
            if not values:
                parts.append("")
            elif name == "events":
                parts.append(form.format(max(values)))
            else:
                parts.append(f"{form.format(min(values))} to {form.format(max(values))}")
            continue
        found = nominal_figures(run, bench, corner)
        if name not in found:
            raise TableError(f"{bench} at {corner} printed no {name}")
        parts.append(form.format(found[name] * scale))
    return " / ".join(parts)


def list_table(header, rows, note):
    lines = [f".. {note}", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" if value else "     -" for value in row[1:]]
    return "\n".join(lines) + "\n"


def characteristics(run, revision):
    rows = []
    for label, unit, figures, form in CHARACTERISTICS:
        rows.append([label, *(cell(run, corner, figures, form) for corner in CORNERS), unit])
        report(f"{label}: {' | '.join(rows[-1][1:4])}")
    sigmas = [value for value in sample_figures(run, "offset", "tt", "vos_mv")]
    if len(sigmas) < 2:
        raise TableError(f"{len(sigmas)} offset samples in {run}")
    rows.append(["offset sigma of the section, mismatch samples at tt", f"{statistics.stdev(sigmas):.2f}", "", "", "mV"])
    note = (f"Generated by doc/tables.py (make tables) from the runs in {run} of revision {revision}. "
            "Do not edit by hand.")
    return list_table(["Parameter", *CORNERS, "Unit"], rows, note)


def crossed_table(path):
    text = Path(path).read_text().splitlines()
    comments = [line[1:].strip() for line in text if line.startswith("#")]
    failed = [line for line in comments if line.startswith("failed:")]
    if failed:
        raise TableError(f"{path} records failed runs: {failed[0]}")
    values = {}
    for row in csv.DictReader(line for line in text if not line.startswith("#")):
        try:
            value = float(row["value"])
        except (KeyError, ValueError):
            raise TableError(f"{path}: unreadable row {row}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: {row['bench']}.{row['figure']} is not finite")
        values[(row["crossing"], f"{row['bench']}.{row['figure']}")] = value
    if not values:
        raise TableError(f"{path} holds no figure")
    crossings = [crossing[0] for crossing in CROSSINGS]
    rows = []
    for label, unit, figures, form in CHARACTERISTICS:
        if any(figure.endswith("@samples") for figure in figures):
            continue
        cells = []
        for crossing in crossings:
            parts = []
            for figure in figures:
                bench, name, scale, _ = split_figure(figure)
                key = (crossing, f"{bench}.{name}")
                parts.append(form.format(values[key] * scale) if key in values else "not run")
            cells.append(" / ".join(parts))
        if all(part == "not run" for text in cells for part in text.split(" / ")):
            continue
        rows.append([f"{label} ({unit})" if unit else label, *cells])
    note = (f"Generated by doc/tables.py (make tables) from {Path(path).name} "
            f"({comments[0] if comments else 'no header'}). Do not edit by hand.")
    return list_table(["Parameter", *crossings], rows, note)


# Replace the text between a pair of marker comments in the datasheet
def splice(text, name, table):
    begin, end = f".. {name} table begins\n", f".. {name} table ends\n"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise TableError(f"the datasheet needs one '{begin.strip()}' and one '{end.strip()}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{table}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's generated tables")
    parser.add_argument("--run", default="build/signoff/channel")
    parser.add_argument("--revision", required=True, help="revision that the run simulated")
    parser.add_argument("--crossed", default="doc/records/crossed.csv")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    try:
        path = Path(ROOT, args.datasheet)
        text = splice(path.read_text(), "characteristics", characteristics(Path(ROOT, args.run), args.revision))
        text = splice(text, "crossed corners", crossed_table(Path(ROOT, args.crossed)))
        path.write_text(text)
        report(f"wrote the tables of {args.datasheet}")
    except (TableError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
