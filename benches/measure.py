# Waveform measurements of the channel benches

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def note(message):
    print(f"measure: {message}", file=sys.stderr, flush=True)


# Waveform files

def read_wrdata(path, columns):
    name = os.path.basename(path)
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{name} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{name} cannot be read ({error})") from None

    # Split the header from the rows
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise MeasureError(f"{name} is empty")
    header = [field.lower() for field in numbered[0][1]]
    if header[0] != "time":
        raise MeasureError(f"{name} has no header starting with time (wrdata needs wr_vecnames and wr_singlescale)")
    columns = [column.lower() for column in columns]
    for column in columns:
        if column not in header:
            raise MeasureError(f"{name} has no column {column} (columns: {' '.join(header)})")

    # Parse the rows
    rows = numbered[1:]
    if len(rows) < 2:
        raise MeasureError(f"{name} holds {len(rows)} rows of data")
    data = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(f"{name} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{name} line {number} is not numeric: {' '.join(fields)[:60]}") from None

    # Check values and time axis
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasureError(f"{name} line {rows[bad[0]][0]} holds NaN or an infinite value")
    time = data[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        raise MeasureError(f"{name} time does not increase at line {rows[backward[0] + 1][0]}")

    note(f"{name}: {len(rows)} rows, {time[0]:.6g} to {time[-1]:.6g} s")
    return time, [data[:, header.index(column)] for column in columns]


def require_span(time, t_from, t_to, what):
    slack = 1e-8 * max(abs(t_from), abs(t_to), time[-1] - time[0])
    if t_from < time[0] - slack or t_to > time[-1] + slack:
        raise MeasureError(
            f"record from {time[0]:.6g} to {time[-1]:.6g} s does not cover {what} "
            f"({t_from:.6g} to {t_to:.6g} s)")


def window_mean(time, value, t_from, t_to):
    inside = (time > t_from) & (time < t_to)
    t = np.concatenate(([t_from], time[inside], [t_to]))
    v = np.interp(t, time, value)
    return np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t_to - t_from)


# Damping ratio of the step response

def zeta(time, vd, t_step, baseline=1e-3, floor=0.2e-3):
    require_span(time, t_step - baseline, t_step, "the rest level before the step")
    rest = window_mean(time, vd, t_step - baseline, t_step)
    after = time > t_step
    x = vd[after] - rest
    if x.size < 3:
        raise MeasureError("record ends at the step")

    # Start at a tenth of the largest excursion, so that solver ripple right after the step
    # is not taken for the first lobe.
    peak = np.max(np.abs(x))
    if peak < floor:
        raise MeasureError(f"no response after the step (largest excursion {peak * 1e3:.3g} mV)")
    onset = np.argmax(np.abs(x) >= 0.1 * peak)
    y = np.sign(x[onset]) * x[onset:]

    # End of the first lobe
    crossed = np.flatnonzero(y < 0)
    # Overdamped, unless the record was cut inside the first lobe
    if crossed.size == 0:
        if np.argmax(y) == y.size - 1:
            raise MeasureError("record ends before the first extreme")
        if y[-1] > 0.1 * peak:
            raise MeasureError("record ends before the response returns to its rest level")
        note("the response never crosses its rest level (overdamped), zeta = 1")
        return 1.0

    # First extreme
    first = np.max(y[:crossed[0]])
    if first < floor:
        raise MeasureError(f"first excursion is {first * 1e3:.3g} mV, below {floor * 1e3:.3g} mV")

    # Opposite extreme
    lobe = y[crossed[0]:]
    returned = np.flatnonzero(lobe > 0)
    if returned.size:
        lobe = lobe[:returned[0]]
    elif np.argmin(lobe) == lobe.size - 1:
        raise MeasureError("record ends before the second extreme")
    second = -np.min(lobe)

    d = math.log(first / second)
    note(f"rest {rest * 1e3:.4g} mV, extremes {first * 1e3:.4g} and {-second * 1e3:.4g} mV about it")
    return d / math.sqrt(math.pi ** 2 + d ** 2)


# Harmonic distortion of a tone

def thd(time, vd, f0, periods=5, points_per_period=256, harmonics=9, floor=0.2e-3, min_samples=20):
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"tone frequency {f0} is not a positive number")
    period = 1.0 / f0
    t_end = time[-1]
    t_begin = t_end - periods * period
    require_span(time, t_begin, t_end, f"the last {periods} periods of {f0:.6g} Hz")

    # Refuse a record too coarse to resample
    inside = np.count_nonzero(time >= t_begin)
    if inside < min_samples * periods:
        raise MeasureError(f"only {inside} samples in the last {periods} periods, fewer than {min_samples} a period")

    # Resample uniformly over whole periods
    # A cubic spline is used, because linear interpolation of an uneven record adds harmonics of its own.
    # scipy is imported only here, because it takes a second to load and every mismatch sample runs this script.
    from scipy.interpolate import CubicSpline
    start = max(np.searchsorted(time, t_begin) - 3, 0)
    spline = CubicSpline(time[start:], vd[start:])
    n = periods * points_per_period
    k = np.arange(n)
    x = spline(t_begin + k * (periods * period / n))

    # Project onto the fundamental and its harmonics
    amplitude = {}
    for h in range(1, harmonics + 1):
        phase = 2 * np.pi * h * k / points_per_period
        amplitude[h] = 2 / n * abs(np.sum(x * np.exp(-1j * phase)))
    if amplitude[1] < floor:
        raise MeasureError(f"fundamental is {amplitude[1] * 1e3:.3g} mV, below {floor * 1e3:.3g} mV")

    # Relate total, second and third to the fundamental
    distortion = math.sqrt(sum(amplitude[h] ** 2 for h in range(2, harmonics + 1)))
    note(f"fundamental {amplitude[1] * 1e3:.4g} mV, harmonics 2 to {harmonics} {distortion * 1e3:.4g} mV, "
         f"second {amplitude[2] * 1e3:.4g} mV, third {amplitude[3] * 1e3:.4g} mV")
    return tuple(value / amplitude[1] * 100 for value in (distortion, amplitude[2], amplitude[3]))


# Return to rest after a burst

def settle(time, vd, t_start, t_end, band=2e-3, window=15e-3, baseline=1e-3):
    if t_end < t_start:
        raise MeasureError(f"burst ends at {t_end:.6g} s, before its start at {t_start:.6g} s")
    require_span(time, t_start - baseline, t_end + window, "the rest level and the settling window")
    rest = window_mean(time, vd, t_start - baseline, t_start)

    # Deviation over the window
    inside = (time > t_end) & (time < t_end + window)
    t = np.concatenate(([t_end], time[inside], [t_end + window]))
    x = np.interp(t, time, vd) - rest

    outside = np.flatnonzero(np.abs(x) > band)
    note(f"rest {rest * 1e3:.4g} mV, largest deviation after the burst {np.max(np.abs(x)) * 1e3:.4g} mV")
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == x.size - 1:
        note("still outside the band at the end of the window")
        return window

    # Interpolate the last entry into the band
    edge = math.copysign(band, x[last])
    fraction = (x[last] - edge) / (x[last] - x[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last]) - t_end


# Peak-to-peak residue at the end of the window
def ringing(time, vd, t_end, window=15e-3, span=5e-3):
    if not 0 < span <= window:
        raise MeasureError(f"span {span:.6g} s is not within the window of {window:.6g} s")
    t_from, t_to = t_end + window - span, t_end + window
    require_span(time, t_from, t_to, f"the last {span * 1e3:.3g} ms of the window")
    inside = (time > t_from) & (time < t_to)
    t = np.concatenate(([t_from], time[inside], [t_to]))
    x = np.interp(t, time, vd)
    note(f"V1 - V2 from {x.min() * 1e3:.4g} to {x.max() * 1e3:.4g} mV in the last {span * 1e3:.3g} ms")
    return np.max(x) - np.min(x)


# Neuron events on REQ

# Re-arm only below 0.4 vdd, so that a slow edge with solver ripple counts once
def rising_edges(time, req, vdd):
    high, low = 0.5 * vdd, 0.4 * vdd
    edges = []
    armed = req[0] < high
    for i in range(1, req.size):
        if req[i] < low:
            armed = True
        elif armed and req[i] >= high:
            fraction = (high - req[i - 1]) / (req[i] - req[i - 1])
            edges.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
            armed = False
    return np.array(edges)


# Spans that a logic signal spends between its levels, from the piecewise-linear record
def midrail_spans(time, signal, vdd, low=0.2, high=0.8):
    v0, v1 = signal[:-1], signal[1:]
    t0, dt = time[:-1], np.diff(time)
    rising = v1 != v0
    slope = np.where(rising, v1 - v0, 1.0)
    enter_low = np.where(rising, (low * vdd - v0) / slope, -np.inf)
    enter_high = np.where(rising, (high * vdd - v0) / slope, np.inf)
    inside_flat = (v0 > low * vdd) & (v0 < high * vdd)
    start = np.where(rising, np.minimum(enter_low, enter_high), np.where(inside_flat, 0.0, 1.0))
    stop = np.where(rising, np.maximum(enter_low, enter_high), np.where(inside_flat, 1.0, 0.0))
    start, stop = np.clip(start, 0, 1), np.clip(stop, 0, 1)
    spans, open_span = [], False
    for index in np.flatnonzero(stop > start):
        begin = t0[index] + start[index] * dt[index]
        end = t0[index] + stop[index] * dt[index]
        # Join the pieces of one span that continues across a time point
        if open_span and spans[-1][2] == index - 1 and start[index] == 0:
            spans[-1] = (spans[-1][0], end, index)
        else:
            spans.append((begin, end, index))
        open_span = stop[index] == 1
    return [(begin, end) for begin, end, _ in spans]


def longest_midrail(time, signal, t_open, t_close, vdd):
    longest, at = 0.0, None
    for begin, end in midrail_spans(time, signal, vdd):
        length = min(end, t_close) - max(begin, t_open)
        if length > longest:
            longest, at = length, max(begin, t_open)
    return longest, at


def events(time, req, windows, vdd, ack=None, limit=2e-6):
    if not windows:
        raise MeasureError("no event window")
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply {vdd} is not a positive number")
    for t_open, t_close in windows:
        if t_close <= t_open:
            raise MeasureError(f"window closes at {t_close:.6g} s, not after it opens at {t_open:.6g} s")
        require_span(time, t_open, t_close, "the event window")
    ordered = sorted(windows)
    for (_, first_close), (second_open, _) in zip(ordered, ordered[1:]):
        if second_open < first_close:
            raise MeasureError(f"windows overlap at {second_open:.6g} s")

    # A handshake that rests between its levels gives no edge, so it must not read as silence
    signals = [("REQ", req)] + ([("ACK", ack)] if ack is not None else [])
    for name, signal in signals:
        for t_open, t_close in windows:
            longest, at = longest_midrail(time, signal, t_open, t_close, vdd)
            if longest > limit:
                raise MeasureError(
                    f"{name} stays between 0.2 and 0.8 VDD for {longest * 1e6:.4g} us from {at * 1e3:.6g} ms, "
                    f"over {limit * 1e6:.3g} us: the handshake hangs")

    # Count rising edges, and a REQ already high as a window opens
    edges = rising_edges(time, req, vdd)
    count = 0
    for t_open, t_close in windows:
        count += int(np.count_nonzero((edges > t_open) & (edges <= t_close)))
        if np.interp(t_open, time, req) >= 0.5 * vdd:
            note(f"REQ is high when the window at {t_open:.6g} s opens, counted as one event")
            count += 1
    settling = int(np.count_nonzero(edges <= ordered[0][0]))
    return count, settling


# Command line

def read_numbers(path, count):
    name = os.path.basename(path)
    try:
        with open(path, encoding="ascii") as stream:
            lines = [line.strip() for line in stream.read().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{name} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{name} cannot be read ({error})") from None
    if len(lines) != 1:
        raise MeasureError(f"{name} holds {len(lines)} lines, not one")

    # Accept bare numbers or a line of the form name = numbers
    fields = lines[0].split("=")[-1].split()
    try:
        values = [finite(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{name} does not hold finite numbers: {lines[0][:60]}") from None
    if len(values) != count:
        raise MeasureError(f"{name} holds {len(values)} numbers, not {count}")
    return values


def run_step(folder, args):
    results = {}
    for name in ("low", "high"):
        time, (vd,) = read_wrdata(os.path.join(folder, f"step_{name}.dat"), [args.column])
        results[name] = zeta(time, vd, args.at)
        note(f"zeta_{name} {results[name]:.4g}")
    return [("zeta_low", results["low"]), ("zeta_high", results["high"]),
            ("zeta", min(results.values()))]


def run_thd(folder, args):
    f0 = args.f0 if args.f0 is not None else read_numbers(os.path.join(folder, "cf.txt"), 1)[0]
    time, (vd,) = read_wrdata(os.path.join(folder, "thd.dat"), [args.column])
    total, second, third = thd(time, vd, f0)
    return [("thd_pct", total), ("h2_pct", second), ("h3_pct", third), ("f0_hz", f0)]


def run_burst(folder, args):
    if args.start is None and args.end is None:
        start, end = read_numbers(os.path.join(folder, "burst.txt"), 2)
    elif args.start is None or args.end is None:
        raise MeasureError("give both --start and --end, or neither to read burst.txt")
    else:
        start, end = args.start, args.end
    time, (vd,) = read_wrdata(os.path.join(folder, "burst.dat"), [args.column])
    seconds = settle(time, vd, start, end, band=args.band, window=args.window)
    residue = ringing(time, vd, end, window=args.window, span=args.span)
    return [("settle_ms", seconds * 1e3), ("ringing_mv", residue * 1e3)]


def run_events(folder, args):
    vdd = args.vdd
    if vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            raise MeasureError("no supply given (--vdd or SIGNOFF_VDD)")
        try:
            vdd = finite(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    if len(args.open) != len(args.close):
        raise MeasureError(f"{len(args.open)} window openings and {len(args.close)} closings")
    time, (req, ack) = read_wrdata(os.path.join(folder, args.file), [args.column, args.ack_column])
    count, settling = events(time, req, list(zip(args.open, args.close)), vdd, ack)
    return [(f"{args.prefix}events", count), (f"{args.prefix}settling_events", settling)]


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def parse(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")

    parser = argparse.ArgumentParser(prog="measure.py", description="Waveform measurements of the channel benches")
    kinds = parser.add_subparsers(dest="kind", required=True)

    step = kinds.add_parser("step", parents=[common], help="damping ratio from step_low.dat and step_high.dat")
    step.add_argument("--at", type=finite, required=True, help="step time, s")
    step.add_argument("--column", default="vd")

    tone = kinds.add_parser("thd", parents=[common], help="THD from thd.dat")
    tone.add_argument("--f0", type=finite, help="tone frequency, Hz (default: cf.txt)")
    tone.add_argument("--column", default="vd")

    burst = kinds.add_parser("burst", parents=[common], help="settling time and ringing from burst.dat")
    burst.add_argument("--start", type=finite, help="burst start, s (default: burst.txt)")
    burst.add_argument("--end", type=finite, help="burst end, s (default: burst.txt)")
    burst.add_argument("--band", type=finite, default=2e-3, help="band about rest, V")
    burst.add_argument("--window", type=finite, default=15e-3, help="window after the burst, s")
    burst.add_argument("--span", type=finite, default=5e-3, help="last part of the window judged for ringing, s")
    burst.add_argument("--column", default="vd")

    count = kinds.add_parser("events", parents=[common], help="rising REQ edges in one or more windows")
    count.add_argument("--file", default="events.dat")
    count.add_argument("--column", default="v(req)")
    count.add_argument("--ack-column", default="v(ack)")
    count.add_argument("--open", type=finite, action="append", required=True, help="window opening, s (repeat for more windows)")
    count.add_argument("--close", type=finite, action="append", required=True, help="window closing, s (one for each --open)")
    count.add_argument("--vdd", type=finite, help="supply, V (default: $SIGNOFF_VDD)")
    count.add_argument("--prefix", default="")

    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    runs = {"step": run_step, "thd": run_thd, "burst": run_burst, "events": run_events}
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder (--dir or SIGNOFF_DIR)")
        figures = runs[args.kind](folder, args)
    except MeasureError as error:
        print(f"measure {args.kind}: {error}", file=sys.stderr, flush=True)
        return 1

    # Print only once every figure is measured
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
