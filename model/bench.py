# Model bench: block runs, parameters, and the channel against the model

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402

DECKS = ROOT / "benches" / "model"

# tones at CF, peak to peak, with the run length that resolves each rate
# The 30 mVpp tone fires about once in 13 periods, so its run is the longest.
LEVELS = [(0.030, 100e-3), (0.045, 20e-3), (0.060, 14e-3), (0.100, 9e-3), (0.150, 9e-3), (0.200, 9e-3)]

# events before this time belong to the section's settling
SETTLE = 3e-3

# project files above the listed cells
PROJECT = ["cells/readout.spice", "cells/channel.spice", "benches/rig.spice", "benches/responder.spice"]


def report(message):
    print(message, flush=True)


def fail(message):
    print(f"error: {message}", flush=True)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


# Decks

def write_deck(name, folder, env, replace=None):
    """Copy a deck below its title line with the corner's header, the cells and the project files."""
    text = (DECKS / f"{name}.sp").read_text()
    for pattern, value in (replace or {}).items():
        text, count = re.subn(pattern, value, text, flags=re.M)
        if count != 1:
            fail(f"{name}.sp: {pattern} found {count} times")
    title, body = text.split("\n", 1)
    cells = os.environ.get("PDK_ROOT", "") + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cells] + [str(ROOT / f) for f in PROJECT]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(title + "\n" + "".join(f".include {path}\n" for path in includes) + body)
    return deck


def simulate(deck):
    """Run one deck in its own folder and fail on any ngspice error."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        lines = [line for line in text.splitlines() if re.search(r"error", line, re.I)]
        fail(f"{deck.parent.name}: ngspice failed ({done.returncode}): " + "; ".join(lines[:3]))
    return text


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        fail(f"{name} printed {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        fail(f"{name} is {value}")
    return value


def columns(path, names):
    """Read a wrdata table with vector names and return the named columns."""
    if not path.exists():
        fail(f"{path.name} missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        fail(f"{path.name}: {error}")
    if data.shape[0] < 3 or data.shape[1] != len(header):
        fail(f"{path.name}: {data.shape} does not match {header}")
    result = []
    for name in names:
        if name not in header:
            fail(f"{path.name}: no column {name} in {header}")
        result.append(data[:, header.index(name)])
    return result


# Parameters

def peak(frequency, gain):
    """Frequency and height of the response peak, refined by a parabola in log frequency."""
    index = int(np.argmax(gain))
    if index == 0 or index == len(gain) - 1:
        fail("response peak at the edge of the sweep")
    x = np.log(frequency[index - 1:index + 2])
    y = gain[index - 1:index + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    shift = -b / (2 * a)
    return math.exp(x[1] + shift), c - b * b / (4 * a)


def section_parameters(folder):
    text = (folder / "run.log").read_text()
    frequency, real, imag = columns(folder / "ac_low.dat", ["frequency", "vd_re", "vd_im"])
    cf_low, q_low = peak(frequency, np.hypot(real, imag))
    frequency, real, imag = columns(folder / "ac_high.dat", ["frequency", "vd_re", "vd_im"])
    cf_high, q_high = peak(frequency, np.hypot(real, imag))
    a = 2 - 1 / q_low
    tau_low = 1 / (2 * math.pi * cf_low)

    # high range: time constant and mirror pole that give its CF and Q with the same a
    if q_high <= q_low:
        tau_high, mirror = 1 / (2 * math.pi * cf_high), 1e12
    else:
        def mismatch(x):
            cf, q = channel.section_peak(math.exp(x[0]), a, math.exp(x[1]))
            return [math.log(cf / cf_high), math.log(q / q_high)]
        start = [math.log(1 / (2 * math.pi * cf_high)), math.log(20 * cf_high)]
        found = optimize.least_squares(mismatch, start, xtol=1e-12, ftol=1e-12)
        if max(abs(r) for r in found.fun) > 1e-4:
            fail(f"high-range fit left {found.fun}")
        tau_high, mirror = math.exp(found.x[0]), math.exp(found.x[1])

    frequency, density = columns(folder / "noise_low.dat", ["frequency", "density"])
    power = np.trapezoid(density ** 2, frequency)
    noise_hz = math.sqrt(np.trapezoid(frequency ** 2 * density ** 2, frequency) / power)
    return {
        "cf_low_hz": cf_low, "q_low": q_low, "cf_high_hz": cf_high, "q_high": q_high,
        "tau_low_s": tau_low, "tau_high_s": tau_high, "a": a, "mirror_pole_high_hz": mirror,
        "rest_v": printed(text, "rest_mv") * 1e-3,
        "noise_v": math.sqrt(power), "noise_hz": noise_hz,
    }


def tone_parameters(folder, rest):
    """Second harmonic and mean shift of V1 - V2 over the last two periods at each level."""
    cf = printed((folder / "run.log").read_text(), "cf_hz")
    values = {}
    for level in channel.SWEEP:
        time, vd = columns(folder / f"tone_{level / 2000:g}.dat", ["time", "vd"])
        period = 1 / cf
        if time[-1] < 4 * period:
            fail(f"tone at {level} mVpp ran {time[-1]:.3g} s, under four periods")
        grid = time[-1] - 2 * period + np.arange(1000) * 2 * period / 1000
        c2, mean = channel.harmonic_ratio(np.interp(grid, time, vd).reshape(2, 500).mean(axis=0))
        values[f"h2_re_{level}mvpp"] = c2.real
        values[f"h2_im_{level}mvpp"] = c2.imag
        values[f"shift_{level}mvpp_v"] = mean - rest
    return values


def tanh_scale(v, current):
    """Tanh scale of a transconductor: its full current over its slope at the centre."""
    full = 0.5 * (current.max() - current.min())
    centre = int(np.argmin(np.abs(current - 0.5 * (current.max() + current.min()))))
    near = slice(max(centre - 2, 0), centre + 3)
    slope = np.polyfit(v[near], current[near], 1)[0]
    if full <= 0 or slope <= 0:
        fail("transconductor transfer has no positive slope")
    return full / slope


def ota_parameters(folder):
    v, wlr, plain = columns(folder / "ota.dat", ["v-sweep", "wlr", "plain"])
    return {"vl_wlr_v": tanh_scale(v, wlr), "vl_plain_v": tanh_scale(v, plain)}


def readout_parameters(folder):
    v, membrane, node, delivered = columns(folder / "readout.dat", ["v-sweep", "membrane", "node", "threshold_current"])

    # I_TH as the bias bank delivers it where the rectifier diode carries 1 nA
    ith = float(delivered[int(np.argmin(np.abs(membrane - 1e-9)))])
    if not ith > 0:
        fail(f"threshold current {ith} not positive")

    # fit the pair's tanh where the rectifier conducts, weighting the knee as much as the top
    # Currents are fitted in nA and voltages in V, so that every step has a similar scale.
    scale = np.maximum(membrane, 0.2e-9)
    def residual(x):
        ir, vl, vos = x
        return (channel.readout_current(v, ir * 1e-9, vl, vos, ith) - membrane) / scale
    top = membrane.max() * 1e9
    found = optimize.least_squares(residual, [1.1 * top, 0.15, 0.0], bounds=([0, 1e-3, -0.05], [10 * top, 2, 0.05]),
                                   x_scale=[top, 0.1, 0.01])
    if not found.success:
        fail(f"readout fit did not converge: {found.message}")
    ir, vl, vos = found.x
    ir = ir * 1e-9

    # rectifier diode: exponential law where it conducts
    conducting = (membrane > 0.1e-9) & (membrane < 0.8e-9 * top)
    if conducting.sum() < 5:
        fail("rectifier diode law has too few points")
    slope, intercept = np.polyfit(np.log(membrane[conducting] / 1e-9), node[conducting], 1)

    # hold current of the node below threshold: what the diode and the pair leave over at DC
    level = channel.threshold(ir, vl, vos, ith, 0.0)
    below = v < level - 2e-3
    hold_current = channel.diode_current(node[below], intercept, slope) - (ir * np.tanh((v[below] - vos) / vl) - ith)
    if below.sum() < 5 or np.any(hold_current <= 0):
        fail("rectifier node below threshold does not fit a hold current")
    hold_slope, hold_at = np.polyfit(-np.log(hold_current / 1e-9), node[below], 1)
    if hold_slope <= 0:
        fail(f"hold current of the rectifier node does not fall with its voltage ({hold_slope})")

    # rectifier node capacitance from its fall after the step, before the diode conducts
    time, fall = columns(folder / "rectifier.dat", ["time", "node"])
    low, high = node[0] + 0.1 * (intercept - node[0]), node[0] + 0.8 * (intercept - node[0])
    t_low, t_high = crossing(time, fall, low), crossing(time, fall, high)
    demand = channel.readout_current(0.04, ir, vl, vos, ith)
    cap = demand * (t_high - t_low) / (high - low)
    return {"ir_a": ir, "vl_readout_v": vl, "vos_readout_v": vos, "ith_a": ith,
            "rectifier_hold_v": hold_at, "rectifier_hold_slope_v": hold_slope,
            "rectifier_on_v": intercept, "rectifier_slope_v": slope,
            "rectifier_cap_f": cap, "offstate_a": float(membrane[0])}


def crossing(time, level, value):
    """First time that level rises through value."""
    above = np.flatnonzero((level[:-1] < value) & (level[1:] >= value))
    if len(above) == 0:
        fail(f"level {value:.3g} never crossed")
    n = above[0]
    return time[n] + (value - level[n]) * (time[n + 1] - time[n]) / (level[n + 1] - level[n])


def rising(time, level, half):
    high = level > half
    index = np.flatnonzero(~high[:-1] & high[1:])
    return time[index] + (half - level[index]) * (time[index + 1] - time[index]) / (level[index + 1] - level[index])


def neuron_parameters(folder, vdd):
    names = [f"v(req{n})" for n in range(1, 5)] + [f"current{n}" for n in range(1, 5)] + ["sink"]
    data = columns(folder / "neuron.dat", ["time"] + names)
    time = data[0]

    # leak: the whole neuron's sink with the membrane held at 0.3 V, over the last 100 us
    late = time > time[-1] - 100e-6
    ilk = float(np.mean(data[9][late]))
    if not ilk > 0:
        fail(f"membrane sink current {ilk} not positive")

    inverse, period = [], []
    for n in range(4):
        events = rising(time, data[1 + n], vdd / 2)
        if len(events) < 4:
            fail(f"neuron {n + 1}: {len(events)} events")
        span = (time >= events[1]) & (time <= events[-1])
        current = np.trapezoid(data[5 + n][span], time[span]) / (events[-1] - events[1])
        inverse.append(1 / (current - ilk))
        period.append((events[-1] - events[1]) / (len(events) - 2))
    charge, refractory = np.polyfit(inverse, period, 1)
    if charge <= 0 or refractory < 0:
        fail(f"neuron fit gave charge {charge} and dead time {refractory}")
    return {"charge_c": charge, "refractory_s": refractory, "ilk_a": ilk}


# Channel

def channel_rate(folder, vdd):
    text = (folder / "run.log").read_text()
    cf = printed(text, "cf_hz")
    time, req = columns(folder / "events.dat", ["time", "v(req)"])
    events = rising(time, req, vdd / 2)
    rate = channel.burst_rate(events[events > SETTLE], cf)
    if rate is None:
        fail(f"{folder.name}: too few events to measure a rate")
    return cf, rate, len(events[events > SETTLE])


def main():
    env = environment()
    out = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    typical = env["SIGNOFF_CORNER"] == "tt"

    # write every deck
    decks = {name: write_deck(name, out / name, env) for name in ["section", "tone", "ota", "readout", "neuron"]}
    if typical:
        for amplitude, stop in LEVELS:
            name = f"channel_{round(amplitude * 1e3)}mv"
            decks[name] = write_deck("channel", out / name, env, {
                r"^\.csparam half=.*$": f".csparam half={amplitude / 2:g}",
                r"^\.csparam stop=.*$": f".csparam stop={stop:g}",
            })

    # run them side by side, one thread each
    report(f"model bench: {len(decks)} runs at {env['SIGNOFF_CORNER']}")
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        list(pool.map(simulate, decks.values()))

    # take the parameters
    p = section_parameters(out / "section")
    p.update(tone_parameters(out / "tone", p["rest_v"]))
    p.update(ota_parameters(out / "ota"))
    p.update(readout_parameters(out / "readout"))
    p.update(neuron_parameters(out / "neuron", vdd))
    channel.save(out / "parameters.json", p)
    p = channel.load(out / "parameters.json")

    # print the parameters in the datasheet's units
    cf_low, q_low = channel.section_peak(p["tau_low_s"], p["a"])
    cf_high, q_high = channel.section_peak(p["tau_high_s"], p["a"], p["mirror_pole_high_hz"])
    report(f"cf_low_hz = {cf_low:.6g}")
    report(f"q_low = {q_low:.6g}")
    report(f"cf_high_hz = {cf_high:.6g}")
    report(f"q_high = {q_high:.6g}")
    for label, name, scale in [
            ("a", "a", 1), ("mirror_pole_high_khz", "mirror_pole_high_hz", 1e-3),
            ("vl_wlr_mv", "vl_wlr_v", 1e3), ("vl_plain_mv", "vl_plain_v", 1e3), ("rest_mv", "rest_v", 1e3),
            ("ir_na", "ir_a", 1e9), ("vl_readout_mv", "vl_readout_v", 1e3), ("vos_readout_mv", "vos_readout_v", 1e3),
            ("ith_na", "ith_a", 1e9), ("rectifier_hold_mv", "rectifier_hold_v", 1e3),
            ("rectifier_hold_slope_mv", "rectifier_hold_slope_v", 1e3),
            ("rectifier_on_mv", "rectifier_on_v", 1e3), ("rectifier_slope_mv", "rectifier_slope_v", 1e3),
            ("rectifier_cap_ff", "rectifier_cap_f", 1e15), ("offstate_pa", "offstate_a", 1e12), ("ilk_pa", "ilk_a", 1e12), ("charge_fc", "charge_c", 1e15),
            ("refractory_us", "refractory_s", 1e6)]:
        report(f"{label} = {p[name] * scale:.6g}")
    level = channel.threshold(p["ir_a"], p["vl_readout_v"], p["vos_readout_v"], p["ith_a"], p["ilk_a"])
    report(f"threshold_mv = {level * 1e3:.6g}")
    report(f"noise_uv = {p['noise_v'] * 1e6:.6g}")
    report(f"noise_margin_sigma = {(level - p['rest_v']) / p['noise_v']:.6g}")
    report(f"noise_events_per_hour = {3600 * channel.noise_event_rate(p):.6g}")

    if not typical:
        report("note: the whole channel is compared with the model at tt only")
        return

    # compare each tone's event rate
    predictions, measurements = [], []
    for amplitude, _ in LEVELS:
        name = f"channel_{round(amplitude * 1e3)}mv"
        cf, measured, count = channel_rate(out / name, vdd)
        predicted = channel.event_rate(amplitude, cf, p)
        error = abs(predicted / measured - 1) * 100
        predictions.append(predicted)
        measurements.append(measured)
        report(f"{name}: {count} events, transistors {measured:.6g}/s, model {predicted:.6g}/s, error {error:.3g} %")
        report(f"rate_{round(amplitude * 1e3)}mv = {measured:.6g}")
        report(f"model_rate_{round(amplitude * 1e3)}mv = {predicted:.6g}")
    report(f"error_pct = {channel.worst_error(predictions, measurements):.6g}")


if __name__ == "__main__":
    main()
