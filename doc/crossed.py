# Crossed corners of the channel

import argparse
import concurrent.futures
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "doc/crossed.toml"
T0 = 298.15
IREF_AT_T0 = 10e-9

# name, corner of doc/crossed.toml, supply and temperature set over the corner's own
CROSSINGS = [
    ("ss, 1.62 V, 70 C", "ss_cold", None, 70),
    ("ff, 1.62 V, 0 C", "ff_hot", 1.62, 0),
    ("ff, 1.98 V, 0 C", "ff_hot", None, 0),
    ("ss, 1.62 V, 0 C, res and cap low", "ss_cold_rc_low", None, None),
    ("ff, 1.98 V, 70 C, res and cap high", "ff_hot_rc_high", None, None),
]

# echo lines (name = value) and meas lines (name    =  value, maybe followed by at=)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?$")


class CrossedError(Exception):
    pass


class NotRun(Exception):
    pass


def report(message):
    print(f"crossed: {message}", flush=True)


# The reference current is PTAT, so a crossing that moves temperature moves it too
def ptat_iref(temp):
    return IREF_AT_T0 * (temp + 273.15) / T0


def read_rows(paths):
    rows = []
    for path in paths:
        with open(ROOT / path, "rb") as stream:
            rows += tomllib.load(stream).get("spec", [])
    return rows


# Benches whose every row is judged on mismatch samples, which a nominal run leaves out
def sampled_benches(rows):
    plain = {row["figure"].split(".")[0] for row in rows if "samples" not in row}
    sampled = {row["figure"].split(".")[0] for row in rows if "samples" in row}
    return sampled - plain


# Benches whose rows hold at more corners than tt alone
def crossed_benches(rows):
    benches = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        judged_beyond_tt = row.get("corners", ["every"]) != ["tt"]
        benches[bench] = benches.get(bench, False) or judged_beyond_tt
    return sorted(bench for bench, beyond in benches.items() if beyond)


def figures_of(folder):
    figures = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures


def finished(log):
    """A run whose log ends in the sign-off command's closing line."""
    lines = log.read_text().rstrip().splitlines() if log.exists() else []
    return bool(lines) and lines[-1].startswith("Not a sign-off")


def simulate(out, crossing, bench, samples=0, resume=False, collect=False):
    name, corner, vdd, temp = crossing
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples), "-j", "1",
               "--out", str(out)]
    if vdd is not None:
        command += ["--at", f"vdd={vdd}"]
    if temp is not None:
        command += ["--at", f"temp={temp}", "--at", f"iref={ptat_iref(temp):.5g}"]
    log = out / "sim.log"
    if (resume or collect) and finished(log):
        output = log.read_text()
        report(f"{bench} at {name}: taken from the finished run in {out}")
    elif collect:
        raise NotRun(f"{bench} at {name}")
    else:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = done.stdout + done.stderr
        log.write_text(output)
    runs = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
    if len(runs) != max(samples, 1):
        raise CrossedError(f"{bench} at {name}: {len(runs)} run folders, not {max(samples, 1)} (see {out / 'sim.log'})")
    figures = {}
    for run in runs:
        found = figures_of(run)
        if not found:
            raise CrossedError(f"{bench} at {name}: no figure printed (see {run})")
        for figure, value in found.items():
            if samples:
                figures[f"{figure}_least"] = min(value, figures.get(f"{figure}_least", value))
                figures[f"{figure}_greatest"] = max(value, figures.get(f"{figure}_greatest", value))
            else:
                figures[figure] = value
    failed = [line for line in output.splitlines() if "failed" in line or "not measured" in line]
    if failed:
        raise CrossedError(f"{bench} at {name}: {failed[0]}")
    return figures


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossedError("no git revision")
    return head.stdout.strip() + ("-dirty" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every bench that a row judges beyond tt at the crossed corners")
    parser.add_argument("--output", default="doc/records/crossed.csv")
    parser.add_argument("--work", default="build/crossed")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--resume", action="store_true", help="keep the runs that finished in --work")
    parser.add_argument("--collect", action="store_true", help="start no run: record the finished runs alone")
    parser.add_argument("--samples", type=int, default=5, help="mismatch samples for benches judged on samples alone")
    args = parser.parse_args(argv)

    rows = read_rows(["signoff/channel.limits.toml", "signoff/channel.toml"])
    benches = [bench for bench in crossed_benches(rows) if not args.bench or bench in args.bench]
    sampled = sampled_benches(rows)
    if not benches:
        raise SystemExit("crossed: no bench to run")
    report(f"{len(benches)} benches at {len(CROSSINGS)} crossings: {' '.join(benches)}")

    # Run every bench at every crossing, each run on one core
    results, errors, missing = {}, [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for index, crossing in enumerate(CROSSINGS):
            for bench in benches:
                out = ROOT / args.work / f"crossing_{index}" / bench
                samples = args.samples if bench in sampled else 0
                futures[pool.submit(simulate, out, crossing, bench, samples, args.resume, args.collect)] = \
                    (crossing[0], bench)
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
                report(f"{key[1]} at {key[0]}: {len(results[key])} figures")
            except CrossedError as error:
                errors.append(str(error))
                report(f"error: {error}")
            except NotRun as error:
                missing.append(str(error))
                report(f"not run: {error}")

    # Write every figure, failures listed in the header
    path = ROOT / args.output
    with open(path, "w", newline="") as stream:
        stream.write(f"# crossed corners, written by doc/crossed.py from revision {revision()}, "
                     f"one nominal run a bench, or {args.samples} mismatch samples for a bench judged on samples alone "
                     f"(figures _least and _greatest), iref = 10 nA x T / 298.15 K\n")
        for error in errors:
            stream.write(f"# failed: {error}\n")
        for item in missing:
            stream.write(f"# not run: {item}\n")
        writer = csv.writer(stream)
        writer.writerow(["crossing", "bench", "figure", "value"])
        for crossing in CROSSINGS:
            for bench in benches:
                for figure, value in sorted(results.get((crossing[0], bench), {}).items()):
                    writer.writerow([crossing[0], bench, figure, f"{value:.6g}"])
    report(f"wrote {args.output}")
    return 1 if errors or missing else 0


if __name__ == "__main__":
    sys.exit(main())
