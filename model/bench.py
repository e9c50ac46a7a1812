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
# The rate is taken over whole bursts, so each run holds at least 4 periods after SETTLE.
LEVELS = [(0.030, 12e-3), (0.045, 12e-3), (0.060, 10e-3), (0.100, 7e-3), (0.150, 7e-3), (0.200, 7e-3)]

# events before this time belong to the section's settling
SETTLE = 3e-3

# tones at CF in the high range, with the run length that resolves each rate, at least
# 10 periods after SETTLE_HIGH
LEVELS_HIGH = [(0.060, 2.5e-3), (0.100, 2e-3), (0.200, 2e-3)]

# events before this time belong to the high range's settling, about nine periods
SETTLE_HIGH = 1e-3

# time step of the high range's runs, a tenth of the low range's
STEP_HIGH = 0.5e-6

# RANGE high, and the AC sweep that holds the high range's CF
HIGH = {r"^vrange rsel 0 0$": "vrange rsel 0 {vdd}"}
HIGH_SWEEP = {r"^ac dec 200 100 10k$": "ac dec 200 1k 100k"}

# threshold shift of one device at a time
SHIFT = 1e-3

# global ground names
GROUND = ("0", "gnd")

# bench cells, whose mismatch the offset and threshold leave out
BENCH_CELLS = ("sky130_fd_sc_",)

# rest V1 - V2, and the threshold found by a sweep about the unshifted one
OFFSET_PROBE = "op\nlet probe = v(xrig.v1) - v(xrig.v2)"
THRESHOLD_PROBE = """dc vdiff $low $high 0.4m
let excess = i(vmem) + i(vleak)
let probe = 1e99
meas dc probe when excess=0 rise=1
if probe > 1e98
  echo "error: threshold not found within 2 mV of the coarse sweep"
  quit 1
end"""

# currents that the readout deck reads: model, the net at one channel end, gate, the net at the other end
READOUT_PROBES = {
    "clamp": ("sky130_fd_pr__nfet_01v8", "xro.clamp_mid", "xro.clamp_gate", "0"),
    "sense": ("sky130_fd_pr__pfet_01v8", "xro.clamp_gate", "xro.sense_bias", "ith"),
    "sink": ("sky130_fd_pr__nfet_01v8", "xro.clamp_gate", "ilk", "0"),
    "diode": ("sky130_fd_pr__pfet_01v8", "ith", "ith", "vdd"),
    "cascode": ("sky130_fd_pr__nfet_01v8_lvt", "ith", "v1"),
    "mirror": ("sky130_fd_pr__pfet_01v8_lvt", "ith"),
    "source": ("sky130_fd_pr__pfet_01v8", "threshold", "xbias.iref", "vdd"),
}

# project files above the listed cells
PROJECT = ["cells/channel.spice", "benches/rig.spice", "benches/responder.spice"]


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


def jobs():
    """Simulations at a time: MODEL_JOBS, or every deck at once."""
    value = os.environ.get("MODEL_JOBS", "")
    if not value:
        return None
    if not value.isdigit() or int(value) < 1:
        fail(f"MODEL_JOBS={value!r} is not a positive count")
    return int(value)


def simulate(deck):
    """Run one deck in its own folder and fail on any ngspice error.

    ngspice's notes on stderr land in the middle of printed lines when both streams share
    one file, so stderr goes to a file of its own and both are searched for errors.
    """
    log, notes = deck.with_suffix(".log"), deck.with_suffix(".err")
    with open(log, "w") as handle, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=errors)
    text = log.read_text(errors="replace") + "\n" + notes.read_text(errors="replace")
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


def band_noise(path):
    """Output noise over the band and its mean frequency, from a noise density table."""
    frequency, density = columns(path, ["frequency", "density"])
    power = np.trapezoid(density ** 2, frequency)
    if not power > 0:
        fail(f"{path.name}: no noise power")
    return math.sqrt(power), math.sqrt(np.trapezoid(frequency ** 2 * density ** 2, frequency) / power)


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

    noise, noise_hz = band_noise(folder / "noise_low.dat")
    noise_high, noise_high_hz = band_noise(folder / "noise_high.dat")
    low = {
        "cf_low_hz": cf_low, "q_low": q_low, "cf_high_hz": cf_high, "q_high": q_high,
        "tau_low_s": tau_low, "tau_high_s": tau_high, "a": a, "mirror_pole_high_hz": mirror,
        "rest_v": printed(text, "rest_mv") * 1e-3, "noise_v": noise, "noise_hz": noise_hz,
    }
    high = {"rest_v": printed(text, "rest_high_mv") * 1e-3, "noise_v": noise_high, "noise_hz": noise_high_hz}
    return low, high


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


def full_current(folder):
    """Largest membrane current of the readout's DC transfer, the scale of the range's currents."""
    membrane, = columns(folder / "readout.dat", ["membrane"])
    if not membrane.max() > 0:
        fail(f"{folder.name}: no membrane current")
    return float(membrane.max())


def readout_parameters(folder, ratio=1.0):
    """Readout laws. The current windows and the pair's band are stated for the low range and
    grow by ratio, that of the range's currents to the low range's."""
    v, membrane, delivered, gate, clamp = columns(
        folder / "readout.dat", ["v-sweep", "membrane", "threshold_current", "gate", "clamp"])

    # I_TH as the bias bank delivers it where the rectifier diode carries 1 nA
    ith = float(delivered[int(np.argmin(np.abs(membrane - 1e-9 * ratio)))])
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
    p = {"ir_a": ir * 1e-9, "vl_readout_v": vl, "vos_readout_v": vos, "ith_a": ith}

    # clamp: exponential in its gate voltage, where it holds the node below threshold
    holding = (clamp > 20e-12 * ratio) & (clamp < 5e-9 * ratio)
    if holding.sum() < 5:
        fail("clamp law has too few points")
    slope, intercept = np.polyfit(gate[holding] - channel.CLAMP_GATE, np.log(clamp[holding]), 1)
    if not slope > 0:
        fail(f"clamp current does not grow with its gate voltage ({slope})")
    p.update(clamp_a=math.exp(intercept), clamp_slope_v=1 / slope)

    # membrane mirror: the EKV diode law over the forced node, above the floor at 0.3 V
    forced, mirror = columns(folder / "mirror.dat", ["v-sweep", "membrane"])
    floor = float(mirror[0])
    above = (mirror - floor > 5e-12) & (mirror < 5e-9 * ratio)
    if above.sum() < 10 or not floor >= 0:
        fail(f"membrane mirror law has {above.sum()} points and floor {floor}")
    def law(x):
        return np.log(channel.mirror_current(forced[above], {
            "mirror_spec_a": math.exp(x[0]), "mirror_vt_v": x[1], "mirror_slope_v": x[2], "mirror_floor_a": 0.0}))
    found = optimize.least_squares(lambda x: law(x) - np.log(mirror[above] - floor), [math.log(1e-9), 0.7, 0.04],
                                   bounds=([math.log(1e-12), 0.2, 0.01], [math.log(1e-6), 1.5, 0.2]))
    if not found.success or np.max(np.abs(found.fun)) > 0.2:
        fail(f"membrane mirror law does not fit: {found.message}, worst {np.max(np.abs(found.fun)):.3g}")
    p.update(mirror_spec_a=math.exp(found.x[0]), mirror_vt_v=found.x[1], mirror_slope_v=found.x[2],
             mirror_floor_a=floor)

    # pair lag: one pole, from the phase of the pair's output current up to 3 kHz
    frequency, real, imaginary = columns(folder / "pair.dat", ["frequency", "pair_re", "pair_im"])
    low = frequency <= 3e3 * ratio
    phase = np.unwrap(np.arctan2(imaginary, real))[low]
    if low.sum() < 5 or not np.all(np.abs(real[low]) > 0):
        fail("pair response has too few points below 3 kHz")
    omega = 2 * math.pi * frequency[low]
    lag = float(np.sum(omega * np.tan(-phase)) / np.sum(omega ** 2))
    if not lag > 0:
        fail(f"pair lag {lag} not positive")
    p["pair_lag_s"] = lag

    # clamp loop and capacitances from the step, with every current into the two nodes
    time, w, g, clamp, sense, sink, diode, pair, source = columns(
        folder / "rectifier.dat", ["time", "node", "gate", "clamp", "sense", "sink", "diode", "pair", "source"])
    saturated = g > 0.2
    sensing = (sense > 1e-14) & (sense < 1e-10)
    if saturated.sum() < 10 or sensing.sum() < 10:
        fail("clamp loop law has too few points")
    p["sink_a"] = float(np.median(sink[saturated]))
    slope, intercept = np.polyfit(w[sensing], np.log(sense[sensing]), 1)
    if not slope < 0:
        fail(f"sense current does not fall as the node leaves rest ({slope})")
    p["sense_slope_v"] = -1 / slope
    p["sense_hold_v"] = (math.log(p["sink_a"]) - intercept) / slope
    if np.sum(sink < 0.8 * p["sink_a"]) < 10:
        fail("the clamp gate sink never leaves saturation, so its knee is not seen")
    found = optimize.least_squares(lambda x: (channel.sink_current(g, dict(p, sink_knee_v=x[0])) - sink) / p["sink_a"],
                                   [0.03], bounds=([1e-3], [0.5]))
    p["sink_knee_v"] = float(found.x[0])
    # C_n dw/dt + C_F dg/dt = pair - source + clamp + sense - diode and C_g dg/dt + C_F dw/dt = sense - sink
    dw, dg = np.gradient(w, time), np.gradient(g, time)
    zero = np.zeros_like(time)
    matrix = np.r_[np.c_[dw, zero, dg], np.c_[zero, dg, dw]]
    currents = np.r_[pair - source + clamp + sense - diode, sense - sink]
    (cn, cg, cf), *_ = np.linalg.lstsq(matrix, currents, rcond=None)
    if not (cn > cf > 0 and cg > cf):
        fail(f"rectifier capacitances {cn:.3g}, {cg:.3g}, {cf:.3g} F are not physical")
    p.update(node_cap_f=cn, gate_cap_f=cg, coupling_cap_f=cf)
    return p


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


# Mismatch

def statements(text):
    """Netlist lines with continuations joined and comments dropped, lower case."""
    lines = []
    for line in text.lower().split("\n"):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                fail("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def netlist(texts):
    """Subcircuits by name, each its ports and instance lines, and the lines outside every subcircuit."""
    cells, top, current = {}, [], None
    for text in texts:
        for line in statements(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = cells.setdefault(words[1], (ports, []))[1]
            elif words[0] == ".ends":
                current = None
            elif words[0][0] == "x":
                (top if current is None else current).append(words)
    return cells, top


def transistors(texts):
    """Every kit MOSFET below the instances outside the subcircuits, as (ngspice path, model,
    drain, gate, source, size), with each net named as ngspice names it in the flat circuit."""
    cells, top = netlist(texts)
    found = []

    def walk(words, prefix, nets, depth):
        if depth > 20:
            fail("subcircuits nest too deep")
        name = words[0]
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            fail(f"{prefix}{name}: no nodes or model")
        model = plain[-1]
        nodes = [nets.get(word, word if word in GROUND else prefix + word) for word in plain[:-1]]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if model.startswith(BENCH_CELLS):
            return
        if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", model):
            if model not in channel.SIZE_FACTOR:
                fail(f"{prefix}{name}: no mismatch law for {model}")
            if len(nodes) != 4:
                fail(f"{prefix}{name}: {len(nodes)} nodes on a MOSFET")
            try:
                size = (float(values["w"]), float(values["l"]), float(values.get("m", values.get("mult", "1"))))
            except (KeyError, ValueError):
                fail(f"{prefix}{name}: size not readable from {' '.join(words)}")
            found.append((f"m.{prefix}{name}.m{model}", model, *nodes[:3], size))
        elif model in cells:
            ports, lines = cells[model]
            if len(ports) != len(nodes):
                fail(f"{prefix}{name}: {len(nodes)} nodes on {model}, which has {len(ports)} ports")
            inner = dict(zip(ports, nodes))
            for line in lines:
                walk(line, f"{prefix}{name}.", inner, depth + 1)
        elif not model.startswith("sky130_fd_pr__"):
            fail(f"{prefix}{name}: subcircuit {model} not found")

    for words in top:
        walk(words, "", {}, 0)
    if not found:
        fail("no kit MOSFET found below the deck's instances")
    return found


def devices(texts):
    """Every kit MOSFET as (ngspice path, model, W, L, m), leaving out devices with drain, gate
    and source on one net."""
    return [(path, model, *size) for path, model, drain, gate, source, size in transistors(texts)
            if len({drain, gate, source}) > 1]


def drain_current(found, model, drain, gate=None, far=None):
    """The current through the devices of the model with a channel end on net drain (their gate
    on gate and their other end on far, where given), summed over every such device, as an
    ngspice expression. ngspice gives a MOSFET's id the same sign whichever channel end the
    netlist names the drain, so a layout that names them the other way round reads alike."""
    terms = []
    for path, kind, first, control, second, _ in found:
        if kind != model or drain not in (first, second) or (gate is not None and control != gate):
            continue
        if far is not None and far != (second if first == drain else first):
            continue
        terms.append(f"@{path}[id]")
    if not terms:
        fail(f"no {model} from {drain}" + (f", gate {gate}" if gate else "") + (f", to {far}" if far else ""))
    return " + ".join(terms)


def mismatch_coefficients(header):
    """The kit's threshold matching constants sw_mm_vth0_MODEL (V um) and the mismatch factor,
    from the model files that the corner's header includes."""
    text = Path(header).read_text()
    factor = re.findall(r"^\.param\s+mismatch_factor\s*=\s*(\S+)", text, re.M | re.I)
    if len(factor) != 1:
        fail(f"{header}: mismatch_factor set {len(factor)} times")
    coefficients = {}
    for include in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        if Path(include).name != "models_global.spice":
            continue
        for model, value in re.findall(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([-+0-9.eE]+)", Path(include).read_text()):
            coefficients[model] = float(value)
    missing = [model for model in channel.SIZE_FACTOR if model not in coefficients]
    if missing:
        fail(f"{header}: no threshold matching constant for " + ", ".join(missing))
    return coefficients, float(factor[0])


def shift_lines(found, probe):
    """Control lines that shift each device's threshold by SHIFT in turn and print the probe."""
    lines = []
    for index, (path, *_) in enumerate(found, 1):
        lines += [f"let nominal = @{path}[delvto]",
                  'set nominal = "$&nominal"',
                  f"alter @{path}[delvto] = $nominal + {SHIFT:g}",
                  probe,
                  f'echo "shift {index} = $&probe"',
                  f"alter @{path}[delvto] = $nominal"]
    return "\n".join(lines)


def deck_netlists(name, env):
    """The texts of a deck and of the netlists that it includes."""
    body = (DECKS / f"{name}.sp").read_text()
    return [Path(env["SIGNOFF_NETLIST"]).read_text()] + [(ROOT / f).read_text() for f in PROJECT] + [body]


def probe_deck(name, folder, env, probes, replace=None):
    """A deck whose {token} fields name device currents, each found by its nets, and whose
    {saves} field saves them."""
    found = transistors(deck_netlists(name, env))
    fields = {token: drain_current(found, *spec) for token, spec in probes.items()}
    fields["saves"] = " ".join(sorted(set(re.findall(r"@\S+\[id\]", " ".join(fields.values())))))
    deck = write_deck(name, folder, env, replace)
    text = deck.read_text()
    for token, value in fields.items():
        if "{" + token + "}" not in text:
            fail(f"{name}.sp: no field {{{token}}}")
        text = text.replace("{" + token + "}", value)
    deck.write_text(text)
    return deck


def shift_deck(name, folder, env, probe):
    """A shift deck with its devices."""
    found = devices(deck_netlists(name, env))
    deck = write_deck(name, folder, env, {r"^\* device shifts$": shift_lines(found, probe)})
    return deck, found


def sensitivities(folder, count):
    """Change of the probe per volt of threshold shift, one a device, from the shift deck's log."""
    text = (folder / "run.log").read_text()
    try:
        shifts = {int(index): float(value) for index, value in re.findall(r"^shift (\d+) = (\S+)", text, re.M)}
    except ValueError as error:
        fail(f"{folder.name}: {error}")
    if sorted(shifts) != list(range(count + 1)):
        fail(f"{folder.name}: {len(shifts)} of {count + 1} shifts printed")
    if not all(math.isfinite(value) for value in shifts.values()):
        fail(f"{folder.name}: a shift printed a non-finite value")
    return np.array([shifts[index] - shifts[0] for index in range(1, count + 1)]) / SHIFT


def device_sigmas(found, coefficients, factor):
    return np.array([channel.threshold_mismatch(model, w, l, mult, coefficients[model], factor)
                     for _, model, w, l, mult in found])


# Channel

def measured_rate(events, frequency, window):
    """Rate from whole bursts; with fewer than two bursts, an upper bound on the rate instead,
    one event more than were counted over the window. The flag says which."""
    rate = channel.burst_rate(events, frequency)
    if rate is not None:
        return rate, False
    return (len(events) + 1) / window, True


def channel_rate(folder, vdd, stop, settle=SETTLE):
    if not (folder / "run.log").exists():
        fail(f"{folder.name}: no run log")
    text = (folder / "run.log").read_text()
    cf = printed(text, "cf_hz")
    time, req = columns(folder / "events.dat", ["time", "v(req)"])
    events = rising(time, req, vdd / 2)
    events = events[events > settle]
    rate, bound = measured_rate(events, cf, stop - settle)
    return cf, rate, bound, len(events)


def compare(out, vdd, p, levels, settle, suffix=""):
    """Each tone's event rate from the channel and the model; the worst error in percent, or None
    where a level's error can't be told, so that its row gets no figure and fails."""
    predictions, measurements, bounds, bounded, undecided = [], [], [], [], []
    for amplitude, stop in levels:
        name = f"channel{suffix}_{round(amplitude * 1e3)}mv"
        cf, measured, bound, count = channel_rate(out / name, vdd, stop, settle)
        predicted = channel.event_rate(amplitude, cf, p)
        error = channel.level_error(predicted, measured, bound)
        if error is None:
            report(f"note: {name}: {count} events, too few to measure a rate, and the model's {predicted:.6g}/s "
                   f"lies below the run's bound of {measured:.6g}/s, so the error can't be told")
            undecided.append(name)
            continue
        predictions.append(predicted)
        measurements.append(measured)
        bounds.append(bound)
        level = round(amplitude * 1e3)
        if bound:
            bounded.append(name)
            report(f"{name}: {count} events, transistors below {measured:.6g}/s, model {predicted:.6g}/s, "
                   f"error at least {error:.3g} %")
            report(f"rate{suffix}_below_{level}mv = {measured:.6g}")
        else:
            report(f"{name}: {count} events, transistors {measured:.6g}/s, model {predicted:.6g}/s, error {error:.3g} %")
            report(f"rate{suffix}_{level}mv = {measured:.6g}")
        report(f"model_rate{suffix}_{level}mv = {predicted:.6g}")
    if undecided:
        report(f"note: error{suffix}_pct is not printed, because " + ", ".join(undecided) + " can't be judged")
        return None
    if bounded:
        report(f"note: error{suffix}_pct is a least value, because " + ", ".join(bounded) + " gave too few events for a rate")
    return channel.worst_error(predictions, measurements, bounds)


def main():
    env = environment()
    out = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    typical = env["SIGNOFF_CORNER"] == "tt"
    coefficients, factor = mismatch_coefficients(env["SIGNOFF_HEADER"])

    # write every deck, the longest first
    decks = {}
    if typical:
        for amplitude, stop in LEVELS:
            name = f"channel_{round(amplitude * 1e3)}mv"
            decks[name] = write_deck("channel", out / name, env, {
                r"^\.csparam half=.*$": f".csparam half={amplitude / 2:g}",
                r"^\.csparam stop=.*$": f".csparam stop={stop:g}",
            })
        for amplitude, stop in LEVELS_HIGH:
            name = f"channel_high_{round(amplitude * 1e3)}mv"
            decks[name] = write_deck("channel", out / name, env, {
                r"^\.csparam half=.*$": f".csparam half={amplitude / 2:g}",
                r"^\.csparam stop=.*$": f".csparam stop={stop:g}",
                r"^\.csparam step=.*$": f".csparam step={STEP_HIGH:g}",
                **HIGH, **HIGH_SWEEP,
            })
    for name in ["tone", "section", "ota", "neuron"]:
        decks[name] = write_deck(name, out / name, env)
    decks["readout"] = probe_deck("readout", out / "readout", env, READOUT_PROBES)
    decks["readout_high"] = probe_deck("readout", out / "readout_high", env, READOUT_PROBES, HIGH)
    decks["tone_high"] = write_deck("tone", out / "tone_high", env, {**HIGH, **HIGH_SWEEP})
    decks["ota_high"] = write_deck("ota", out / "ota_high", env, HIGH)
    decks["offset"], offset_devices = shift_deck("offset", out / "offset", env, OFFSET_PROBE)
    decks["threshold"], threshold_devices = shift_deck("threshold", out / "threshold", env, THRESHOLD_PROBE)

    # run them side by side, one thread each
    width = jobs() or len(decks)
    report(f"model bench: {len(decks)} runs at {env['SIGNOFF_CORNER']}, {width} at a time")
    with ThreadPoolExecutor(max_workers=width) as pool:
        list(pool.map(simulate, decks.values()))

    # take the parameters
    p, high = section_parameters(out / "section")
    p.update(tone_parameters(out / "tone", p["rest_v"]))
    p.update(ota_parameters(out / "ota"))
    p.update(readout_parameters(out / "readout"))
    p.update(neuron_parameters(out / "neuron", vdd))

    # offset and threshold sigmas from each device's share
    offset_shares = sensitivities(out / "offset", len(offset_devices))
    offset_sigmas = device_sigmas(offset_devices, coefficients, factor)
    p["offset_sigma_v"] = channel.mismatch_sigma(offset_shares, offset_sigmas)
    threshold_shares = sensitivities(out / "threshold", len(threshold_devices))
    threshold_sigmas = device_sigmas(threshold_devices, coefficients, factor)
    p["threshold_sigma_v"] = channel.mismatch_sigma(threshold_shares, threshold_sigmas)
    channel.save(out / "parameters.json", p)
    p = channel.load(out / "parameters.json")

    # high range from its own runs
    high.update(tone_parameters(out / "tone_high", high["rest_v"]))
    high.update(ota_parameters(out / "ota_high"))
    ratio = full_current(out / "readout_high") / full_current(out / "readout")
    high.update(readout_parameters(out / "readout_high", ratio))
    channel.save(out / "parameters_high.json", channel.high_range(p, high))
    p_high = channel.load(out / "parameters_high.json")

    # print the parameters in the datasheet's units
    cf_low, q_low = channel.section_peak(p["tau_low_s"], p["a"])
    cf_high, q_high = channel.section_peak(p["tau_high_s"], p["a"], p["mirror_pole_high_hz"])
    report(f"cf_low_hz = {cf_low:.6g}")
    report(f"q_low = {q_low:.6g}")
    report(f"cf_high_hz = {cf_high:.6g}")
    report(f"q_high = {q_high:.6g}")
    names = [
        ("vl_wlr_mv", "vl_wlr_v", 1e3), ("vl_plain_mv", "vl_plain_v", 1e3), ("rest_mv", "rest_v", 1e3),
        ("ir_na", "ir_a", 1e9), ("vl_readout_mv", "vl_readout_v", 1e3), ("vos_readout_mv", "vos_readout_v", 1e3),
        ("ith_na", "ith_a", 1e9), ("pair_lag_us", "pair_lag_s", 1e6),
        ("mirror_spec_na", "mirror_spec_a", 1e9), ("mirror_vt_mv", "mirror_vt_v", 1e3),
        ("mirror_slope_mv", "mirror_slope_v", 1e3), ("mirror_floor_pa", "mirror_floor_a", 1e12),
        ("clamp_na", "clamp_a", 1e9), ("clamp_slope_mv", "clamp_slope_v", 1e3),
        ("sense_hold_mv", "sense_hold_v", 1e3), ("sense_slope_mv", "sense_slope_v", 1e3),
        ("sink_pa", "sink_a", 1e12), ("sink_knee_mv", "sink_knee_v", 1e3),
        ("node_cap_ff", "node_cap_f", 1e15), ("gate_cap_ff", "gate_cap_f", 1e15),
        ("coupling_cap_ff", "coupling_cap_f", 1e15)]
    for label, name, scale in [("a", "a", 1), ("mirror_pole_high_khz", "mirror_pole_high_hz", 1e-3)] + names + [
            ("ilk_pa", "ilk_a", 1e12), ("charge_fc", "charge_c", 1e15), ("refractory_us", "refractory_s", 1e6)]:
        report(f"{label} = {p[name] * scale:.6g}")
    for label, name, scale in names:
        report(f"high_{label} = {p_high[name] * scale:.6g}")
    level = channel.threshold(p["ir_a"], p["vl_readout_v"], p["vos_readout_v"], p["ith_a"], p["ilk_a"])
    report(f"threshold_mv = {level * 1e3:.6g}")
    level_high = channel.threshold(p_high["ir_a"], p_high["vl_readout_v"], p_high["vos_readout_v"], p_high["ith_a"],
                                   p_high["ilk_a"])
    report(f"high_threshold_mv = {level_high * 1e3:.6g}")
    report(f"noise_uv = {p['noise_v'] * 1e6:.6g}")
    report(f"noise_margin_sigma = {(level - p['rest_v']) / p['noise_v']:.6g}")
    report(f"noise_events_per_hour = {3600 * channel.noise_event_rate(p):.6g}")

    # mismatch: the largest shares, the sigmas and the idle-event probability
    for label, found, shares, sigmas in [("offset", offset_devices, offset_shares, offset_sigmas),
                                         ("threshold", threshold_devices, threshold_shares, threshold_sigmas)]:
        parts = (shares * sigmas) ** 2
        total = parts.sum()
        for index in np.argsort(parts)[::-1][:4]:
            report(f"{label} share: {found[index][0]}, {shares[index]:+.3g} V/V x {sigmas[index] * 1e3:.3g} mV, "
                   f"{100 * parts[index] / total:.3g} % of the variance")
    report(f"offset_sigma_mv = {p['offset_sigma_v'] * 1e3:.6g}")
    report(f"threshold_sigma_mv = {p['threshold_sigma_v'] * 1e3:.6g}")
    report(f"idle_probability = {channel.idle_probability(p):.6g}")

    if not typical:
        report("note: the whole channel is compared with the model at tt only")
        return

    # compare each tone's event rate in both ranges
    for name, error in [("error_pct", compare(out, vdd, p, LEVELS, SETTLE)),
                        ("error_high_pct", compare(out, vdd, p_high, LEVELS_HIGH, SETTLE_HIGH, "_high"))]:
        if error is not None:
            report(f"{name} = {error:.6g}")


if __name__ == "__main__":
    main()
