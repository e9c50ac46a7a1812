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
# configuration/bench.name reads the run of another configuration, beside the channel's run.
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
    ("events in 2 ms, 60 mVpp at CF, RANGE = 1", "", ["function_high.events"], "{:.0f}"),
    ("events before the tone after a 100 us supply ramp, RANGE = 0 / 1", "",
     ["function.settling_events", "function_high.settling_events"], "{:.0f}"),
    ("events in the 5 ms after each RANGE edge, no input, greatest of the mismatch samples", "",
     ["range_switch.events@samples"], "{:.0f}"),
    ("charge per event, 1 nA input, I_LK and I_RF as the bias bank delivers them (neuron configuration)", "fC",
     ["neuron/neuron_charge.charge_fc"], "{:.1f}"),
    ("charge per event, 1 nA input, ideal I_LK and I_RF of IREF/10 (neuron bench)", "fC", ["neuron.charge_fc"],
     "{:.1f}"),
    ("refractory time", "us", ["neuron.refractory_us"], "{:.1f}"),
    ("membrane leak I_LK, with the power-on hold device off", "pA", ["neuron.leak_pa"], "{:.1f}"),
    ("off-state current into the membrane", "pA", ["neuron.offstate_pa"], "{:.1f}"),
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
    configuration, _, text = text.rpartition("/")
    samples = text.endswith("@samples")
    bench, name = text.removesuffix("@samples").split(".")
    return configuration, bench, name, scale, samples


def cell(run, corner, figures, form):
    parts = []
    for figure in figures:
        configuration, bench, name, scale, samples = split_figure(figure)
        run_of = Path(run).parent / configuration if configuration else run
        if samples:
            values = [value * scale for value in sample_figures(run_of, bench, corner, name)]
            if not values:
                parts.append("")
            elif name == "events":
                parts.append(form.format(max(values)))
            else:
                parts.append(f"{form.format(min(values))} to {form.format(max(values))}")
            continue
        found = nominal_figures(run_of, bench, corner)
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


# Model bench at tt: rates against level, and the fitted parameters
LEVELS_LOW = [30, 45, 60, 100, 150, 200]
LEVELS_HIGH = [60, 100, 200]

MODEL_PARAMETERS = [
    ("CF and Q, RANGE = 0", ["cf_low_hz", "q_low"], "{:.0f} Hz, {:.3f}", "AC response of the section with its readout load"),
    ("CF and Q, RANGE = 1, and the mirror pole", ["cf_high_hz", "q_high", "mirror_pole_high_khz"],
     "{:.0f} Hz, {:.3f}, {:.0f} kHz", "the same, with a from RANGE = 0"),
    ("feedback ratio a", ["a"], "{:.3f}", "Q in RANGE = 0"),
    ("tanh scale of A1 and A2 / of A3, RANGE = 0", ["vl_wlr_mv", "vl_plain_mv"], "{:.1f} / {:.1f} mV",
     "DC transfer of each transconductor alone"),
    ("the same, RANGE = 1", ["high_vl_wlr_mv", "high_vl_plain_mv"], "{:.1f} / {:.1f} mV", "the same"),
    ("rest V1 - V2, RANGE = 0 / 1", ["rest_mv", "high_rest_mv"], "{:.2f} / {:.2f} mV", "operating point of the section"),
    ("readout I_R, tanh scale and offset, RANGE = 0", ["ir_na", "vl_readout_mv", "vos_readout_mv"],
     "{:.2f} nA, {:.1f} mV, {:.2f} mV", "DC transfer of the readout into the membrane at 0.3 V"),
    ("the same, RANGE = 1", ["high_ir_na", "high_vl_readout_mv", "high_vos_readout_mv"],
     "{:.1f} nA, {:.1f} mV, {:.2f} mV", "the same"),
    ("I_TH, RANGE = 0 / 1", ["ith_na", "high_ith_na"], "{:.3f} / {:.2f} nA",
     "current that the bias bank delivers where the mirror carries 1 nA"),
    ("lag of the pair's output current, RANGE = 0 / 1", ["pair_lag_us", "high_pair_lag_us"], "{:.2f} / {:.2f} us",
     "phase of the pair's output current into a forced rectifier node (AC)"),
    ("membrane mirror I_S, V_T0, n U_T, RANGE = 0", ["mirror_spec_na", "mirror_vt_mv", "mirror_slope_mv"],
     "{:.2f} nA, {:.0f} mV, {:.1f} mV", "membrane current against a forced rectifier node (DC)"),
    ("the same, RANGE = 1", ["high_mirror_spec_na", "high_mirror_vt_mv", "high_mirror_slope_mv"],
     "{:.2f} nA, {:.0f} mV, {:.1f} mV", "the same"),
    ("clamp current at a 0.4 V gate, and its slope", ["clamp_na", "clamp_slope_mv"], "{:.2f} nA, {:.1f} mV/e-fold",
     "clamp device current against its gate in the readout's DC transfer"),
    ("sense hold level and slope", ["sense_hold_mv", "sense_slope_mv"], "{:.0f} mV, {:.1f} mV/e-fold",
     "device currents in a step of V1 - V2"),
    ("clamp gate sink and its knee", ["sink_pa", "sink_knee_mv"], "{:.1f} pA, {:.1f} mV", "the same step"),
    ("node, gate and coupling capacitance, RANGE = 0", ["node_cap_ff", "gate_cap_ff", "coupling_cap_ff"],
     "{:.1f} / {:.1f} / {:.1f} fF", "charge balance of both nodes over the same step, least squares"),
    ("the same, RANGE = 1", ["high_node_cap_ff", "high_gate_cap_ff", "high_coupling_cap_ff"],
     "{:.1f} / {:.1f} / {:.1f} fF", "the same"),
    ("I_LK", ["ilk_pa"], "{:.1f} pA", "whole neuron's sink with the membrane at 0.3 V"),
    ("charge per event / dead time", ["charge_fc", "refractory_us"], "{:.1f} fC / {:.2f} us",
     "event intervals of neurons fed 0.7 to 9 nA"),
    ("output noise of V1 - V2", ["noise_uv"], "{:.0f} uV rms", ".noise of the section, without KLU"),
    ("section offset sigma / threshold sigma", ["offset_sigma_mv", "threshold_sigma_mv"], "{:.2f} / {:.2f} mV",
     "device shares from threshold-shifted decks, weighed by the kit's mismatch law"),
    ("probability that a sample fires with no input", ["idle_probability"], "{:.1e}",
     "the two sigmas against the threshold less the rest V1 - V2"),
]


def model_figures(run):
    folder = Path(run, "spec", "model", "tt")
    if not folder.is_dir():
        raise TableError(f"no run of the model bench at tt in {run}")
    return figures_of(folder)


def need(figures, name, where):
    if name not in figures:
        raise TableError(f"{where} printed no {name}")
    return figures[name]


def rate_table(run, revision):
    figures = model_figures(run)
    rows = []
    for prefix, levels, label in (("", LEVELS_LOW, "RANGE = 0"), ("high_", LEVELS_HIGH, "RANGE = 1")):
        for level in levels:
            measured = need(figures, f"rate_{prefix}{level}mv", "the model bench")
            predicted = need(figures, f"model_rate_{prefix}{level}mv", "the model bench")
            error = abs(predicted / measured - 1) * 100
            rows.append([f"{label}, {level} mVpp", f"{measured:.6g}", f"{predicted:.6g}", f"{error:.3g}"])
    rows.append(["worst, RANGE = 0 / 1 (model and model_high rows)", "", "",
                 f"{need(figures, 'error_pct', 'the model bench'):.3g} / "
                 f"{need(figures, 'error_high_pct', 'the model bench'):.3g}"])
    note = (f"Generated by doc/tables.py (make tables) from the model bench at tt in {run} of revision {revision}. "
            "Do not edit by hand.")
    return list_table(["Tone at CF, tt", "Transistors (1/s)", "Model (1/s)", "Error (%)"], rows, note)


def parameter_table(run, revision):
    figures = model_figures(run)
    rows = []
    for label, names, form, source in MODEL_PARAMETERS:
        rows.append([label, form.format(*(need(figures, name, "the model bench") for name in names)), source])
    note = (f"Generated by doc/tables.py (make tables) from the model bench at tt in {run} of revision {revision}. "
            "Do not edit by hand.")
    return list_table(["Parameter at tt (model bench)", "Value", "Taken from"], rows, note)


# Spread of the sampled rows at every corner
def spread_table(run, revision):
    rows = []
    for label, bench, name in (("threshold", "threshold", "vth_mv"), ("rest V1 - V2, whole channel", "idle", "rest_vd_mv"),
                               ("rest V1 - V2, section alone", "offset", "vos_mv")):
        cells = []
        for corner in CORNERS:
            values = sample_figures(run, bench, corner, name)
            if not values:
                cells.append("")
                continue
            if len(values) < 2:
                raise TableError(f"{len(values)} samples of {bench} at {corner} in {run}")
            cells.append(f"{min(values):.2f} / {max(values):.2f} / {statistics.mean(values):.2f} / "
                         f"{statistics.stdev(values):.2f}")
        rows.append([f"{label}, least / greatest / mean / sigma", *cells, "mV"])
    note = (f"Generated by doc/tables.py (make tables) from the mismatch samples in {run} of revision {revision}. "
            "Do not edit by hand.")
    return list_table(["Over the mismatch samples", *CORNERS, "Unit"], rows, note)


def crossed_table(path):
    text = Path(path).read_text().splitlines()
    comments = [line[1:].strip() for line in text if line.startswith("#")]
    # A failed run shows as failed in its bench's cells, never as a figure
    failed = set()
    for line in comments:
        if line.startswith("failed:"):
            bench, _, rest = line.removeprefix("failed:").strip().partition(" at ")
            crossing = next((name for name, *_ in CROSSINGS if rest.startswith(name + ":")), None)
            if not bench or crossing is None:
                raise TableError(f"{path}: unreadable failure line: {line}")
            failed.add((crossing, bench))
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
        cells = []
        for crossing in crossings:
            parts = []
            for figure in figures:
                configuration, bench, name, scale, samples = split_figure(figure)
                least, greatest = (crossing, f"{bench}.{name}_least"), (crossing, f"{bench}.{name}_greatest")
                key = (crossing, f"{bench}.{name}")
                # the crossed corners run the channel's benches alone
                if configuration:
                    parts.append("not run")
                elif samples and least in values and greatest in values:
                    parts.append(f"{form.format(values[least] * scale)} to {form.format(values[greatest] * scale)}")
                elif not samples and key in values:
                    parts.append(form.format(values[key] * scale))
                elif (crossing, bench) in failed:
                    parts.append("run failed")
                else:
                    parts.append("not run")
            cells.append(" / ".join(parts))
        if all(part == "not run" for text in cells for part in text.split(" / ")):
            continue
        rows.append([f"{label} ({unit})" if unit else label, *cells])
    note = (f"Generated by doc/tables.py (make tables) from {Path(path).name} "
            f"({comments[0] if comments else 'no header'}). Do not edit by hand.")
    return list_table(["Parameter", *crossings], rows, note)


# The sign-off command's own table of each configuration, for the README
def signoff_table(runs, revision):
    lines = []
    for run in runs:
        path = Path(run, "spec", "table.md")
        if not path.exists():
            raise TableError(f"{path} is missing")
        table = [line for line in path.read_text().splitlines() if line.startswith("|")]
        if len(table) < 3:
            raise TableError(f"{path} holds no row")
        lines += table if not lines else table[2:]
    note = (f"<!-- Generated by doc/tables.py (make tables) from the spec tables of {' and '.join(map(str, runs))} "
            f"of revision {revision}. Do not edit by hand. -->")
    return "\n".join([note, "", *lines]) + "\n"


# configurations of the drawn blocks and of the macro, in the README's table after the channel's
DRAWN = ["sos", "readout", "bias", "neuron", "macro"]


# Replace the text between a pair of marker comments in the datasheet or the README
def splice(text, name, table, markdown=False):
    if markdown:
        begin, end = f"<!-- {name} table begins -->\n", f"<!-- {name} table ends -->\n"
    else:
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
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    try:
        path = Path(ROOT, args.datasheet)
        text = splice(path.read_text(), "characteristics", characteristics(Path(ROOT, args.run), args.revision))
        text = splice(text, "spread", spread_table(Path(ROOT, args.run), args.revision))
        text = splice(text, "event rate", rate_table(Path(ROOT, args.run), args.revision))
        text = splice(text, "model parameters", parameter_table(Path(ROOT, args.run), args.revision))
        text = splice(text, "crossed corners", crossed_table(Path(ROOT, args.crossed)))
        path.write_text(text.replace(str(ROOT) + "/", ""))
        report(f"wrote the tables of {args.datasheet}")
        path = Path(ROOT, args.readme)
        runs = [Path(args.run)] + [Path(args.run).parent / name for name in DRAWN]
        path.write_text(splice(path.read_text(), "results", signoff_table([ROOT / run for run in runs], args.revision),
                               markdown=True).replace(str(ROOT) + "/", ""))
        report(f"wrote the results table of {args.readme}")
    except (TableError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
