# Sound-activity channel model

import json
import math

import numpy as np
from scipy import optimize

# Parameters, as the datasheet names them, with their units
PARAMETERS = {
    "tau_low_s": "section time constant C/g, low range",
    "tau_high_s": "section time constant C/g, high range",
    "a": "Q feedback ratio g3/g of A3 to A1 and A2",
    "mirror_pole_high_hz": "OTA mirror pole, high range",
    "vl_wlr_v": "tanh scale of A1 and A2",
    "vl_plain_v": "tanh scale of A3",
    "rest_v": "V1 - V2 at rest",
    **{f"h2_re_{level}mvpp": f"second harmonic of V1 - V2, real part, {level} mVpp at CF" for level in (20, 40, 80, 160, 300)},
    **{f"h2_im_{level}mvpp": f"second harmonic of V1 - V2, imaginary part, {level} mVpp at CF" for level in (20, 40, 80, 160, 300)},
    **{f"shift_{level}mvpp_v": f"shift of the mean of V1 - V2, {level} mVpp at CF" for level in (20, 40, 80, 160, 300)},
    "ir_a": "readout tail current I_R",
    "vl_readout_v": "tanh scale of the readout pair",
    "vos_readout_v": "readout offset",
    "ith_a": "rectifier threshold current I_TH",
    "pair_lag_s": "lag of the readout pair's output current, from its mirror pole",
    "mirror_spec_a": "specific current I_S of the membrane mirror",
    "mirror_vt_v": "source-gate threshold V_T0 of the membrane mirror",
    "mirror_slope_v": "slope n U_T of the membrane mirror",
    "mirror_floor_a": "membrane current with the rectifier node pulled to 0.3 V",
    "clamp_a": "clamp current at a gate voltage of 0.4 V",
    "clamp_slope_v": "clamp gate voltage per e-fold of current",
    "sense_hold_v": "rectifier node voltage at which the sense device passes the sink current",
    "sense_slope_v": "rectifier node voltage per e-fold of the sense current",
    "sink_a": "clamp gate sink current, a copy of I_LK",
    "sink_knee_v": "gate voltage below which the clamp gate sink leaves saturation",
    "node_cap_f": "capacitance of the rectifier node",
    "gate_cap_f": "capacitance of the clamp gate",
    "coupling_cap_f": "capacitance between the rectifier node and the clamp gate",
    "ilk_a": "membrane leak I_LK",
    "charge_c": "membrane charge per event",
    "refractory_s": "dead time after an event, handshake and refractory hold",
    "noise_v": "output noise of V1 - V2 over the band",
    "noise_hz": "mean frequency of that noise",
    "offset_sigma_v": "input-referred offset sigma of the section, low range",
    "threshold_sigma_v": "sigma of the rectifier threshold, low range",
}

# parameters that the high range takes from its own block runs
RANGE_PARAMETERS = [
    "rest_v", "noise_v", "noise_hz", "vl_wlr_v", "vl_plain_v",
    *[f"h2_re_{level}mvpp" for level in (20, 40, 80, 160, 300)],
    *[f"h2_im_{level}mvpp" for level in (20, 40, 80, 160, 300)],
    *[f"shift_{level}mvpp_v" for level in (20, 40, 80, 160, 300)],
    "ir_a", "vl_readout_v", "vos_readout_v", "ith_a", "pair_lag_s",
    "mirror_spec_a", "mirror_vt_v", "mirror_slope_v", "mirror_floor_a",
    "clamp_a", "clamp_slope_v", "sense_hold_v", "sense_slope_v", "sink_a", "sink_knee_v",
    "node_cap_f", "gate_cap_f", "coupling_cap_f",
]


def load(path):
    """Read a parameter file and refuse one with a missing or non-finite entry."""
    with open(path) as handle:
        values = json.load(handle)
    if not isinstance(values, dict):
        raise ValueError(f"{path}: not a table of parameters")
    for name in PARAMETERS:
        if name not in values:
            raise ValueError(f"{path}: parameter {name} missing")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: parameter {name} is not a finite number: {value!r}")
    return values


def save(path, values):
    for name in PARAMETERS:
        if name not in values:
            raise ValueError(f"parameter {name} missing")
    with open(path, "w") as handle:
        json.dump({name: float(values[name]) for name in PARAMETERS}, handle, indent=1)
        handle.write("\n")


# Section

def ota_gain(s, mirror_pole_hz=math.inf):
    """Normalised OTA transconductance: half the current passes the mirror pole."""
    if math.isinf(mirror_pole_hz):
        return np.ones_like(s)
    return 0.5 * (1 + 1 / (1 + s / (2 * math.pi * mirror_pole_hz)))


def section_gain(frequency, tau, a, mirror_pole_hz=math.inf):
    """(V1 - V2) / IN = G tau s / (tau^2 s^2 + (2 G - a G) tau s + G^2)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    g = ota_gain(s, mirror_pole_hz)
    return g * tau * s / ((tau * s) ** 2 + (2 - a) * g * tau * s + g ** 2)


def section_peak(tau, a, mirror_pole_hz=math.inf):
    """Centre frequency and Q, the gain at the centre frequency."""
    natural = 1 / (2 * math.pi * tau)

    def loss(log_f):
        return -abs(section_gain(math.exp(log_f), tau, a, mirror_pole_hz))

    found = optimize.minimize_scalar(loss, bounds=(math.log(natural / 3), math.log(natural * 3)),
                                     method="bounded", options={"xatol": 1e-7})
    return math.exp(found.x), -found.fun


def section_wave(amplitude, frequency, tau, a, vl_wlr, vl_plain, rest=0.0, periods=12, points=800):
    """V1 - V2 over the last period of a tone at amplitude (peak to peak) and frequency.

    tau dV1/dt = VL tanh((IN - V1)/VL) + a VL3 tanh((V1 - V2)/VL3)
    tau dV2/dt = VL tanh((V1 - V2)/VL)
    """
    period = 1 / frequency
    step = period / points
    omega = 2 * math.pi * frequency

    def slope(t, v1, v2):
        source = 0.5 * amplitude * math.sin(omega * t)
        d1 = vl_wlr * math.tanh((source - v1) / vl_wlr) + a * vl_plain * math.tanh((v1 - v2) / vl_plain)
        d2 = vl_wlr * math.tanh((v1 - v2) / vl_wlr)
        return d1 / tau, d2 / tau

    # integrate with fourth-order Runge-Kutta on a fixed grid
    v1 = v2 = 0.0
    total = periods * points
    wave = np.empty(points)
    for n in range(total):
        t = n * step
        k1 = slope(t, v1, v2)
        k2 = slope(t + step / 2, v1 + step / 2 * k1[0], v2 + step / 2 * k1[1])
        k3 = slope(t + step / 2, v1 + step / 2 * k2[0], v2 + step / 2 * k2[1])
        k4 = slope(t + step, v1 + step * k3[0], v2 + step * k3[1])
        v1 += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        v2 += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        if n >= total - points:
            wave[n - (total - points)] = v1 - v2
    return wave + rest


# levels of the section's large-signal sweep, peak to peak
SWEEP = (20, 40, 80, 160, 300)


def harmonic_ratio(wave):
    """Second harmonic relative to the fundamental, c2 = a2 |a1| / a1^2, and the mean."""
    spectrum = np.fft.rfft(wave) / len(wave) * 2
    a1, a2 = spectrum[1], spectrum[2]
    return a2 * abs(a1) / a1 ** 2, spectrum[0].real / 2


def even_order(wave, amplitude, p):
    """Add the second harmonic and the mean shift that the section's sweep shows.

    The tanh model is odd, while A1's and A2's current-dependent lags and the readout's kick
    make V1 - V2 uneven. Both are interpolated over the sweep's levels.
    """
    levels = np.array(SWEEP) * 1e-3
    c2 = np.interp(amplitude, levels, [p[f"h2_re_{n}mvpp"] for n in SWEEP]) + \
        1j * np.interp(amplitude, levels, [p[f"h2_im_{n}mvpp"] for n in SWEEP])
    shift = np.interp(amplitude, np.concatenate(([0.0], levels)), [0.0] + [p[f"shift_{n}mvpp_v"] for n in SWEEP])
    count = len(wave)
    spectrum = np.fft.rfft(wave)
    a1 = spectrum[1]
    spectrum[2] += c2 * a1 ** 2 / abs(a1)
    spectrum[0] += shift * count
    return np.fft.irfft(spectrum, count)


# Readout

def readout_current(vd, ir, vl, vos, ith):
    """Static membrane current: the pair's tanh transfer less I_TH, passed by the rectifier."""
    return np.maximum(0.0, ir * np.tanh((np.asarray(vd, dtype=float) - vos) / vl) - ith)


def lagged(wave, frequency, lag):
    """One period of a periodic wave through a one-pole lag: harmonic k divided by 1 + j k w lag."""
    spectrum = np.fft.rfft(np.asarray(wave, dtype=float))
    spectrum /= 1 + 2j * math.pi * frequency * lag * np.arange(len(spectrum))
    return np.fft.irfft(spectrum, len(wave))


def mirror_current(w, p):
    """Membrane current at source-gate voltage w of the rectifier diode, the EKV diode law:

        I = I_S ln^2(1 + exp((w - V_T0) / (2 n U_T))) + I_floor
    """
    x = (np.asarray(w, dtype=float) - p["mirror_vt_v"]) / (2 * p["mirror_slope_v"])
    return p["mirror_spec_a"] * np.logaddexp(0.0, x) ** 2 + p["mirror_floor_a"]


def clamp_current(g, p):
    """Current that the clamp sinks from the rectifier node at gate voltage g, exponential."""
    return p["clamp_a"] * np.exp((np.asarray(g, dtype=float) - CLAMP_GATE) / p["clamp_slope_v"])


def sense_current(w, p):
    """Current of the clamp's common-gate sense device, which falls as the node leaves its rest level."""
    return p["sink_a"] * np.exp((p["sense_hold_v"] - np.asarray(w, dtype=float)) / p["sense_slope_v"])


def sink_current(g, p):
    """Current of the clamp's I_LK sink, which leaves saturation as the gate nears ground."""
    return p["sink_a"] * -np.expm1(-np.asarray(g, dtype=float) / p["sink_knee_v"])


# gate voltage at which clamp_a is stated
CLAMP_GATE = 0.4


def rectifier_node(demand, step, p, periods=6):
    """Rectifier node and clamp gate over the last of several repeats of a demand wave.

    w is the source-gate voltage of the rectifier diode and g the clamp's gate. The pair sinks
    I_pair = demand + I_TH from the node, the bias sources I_TH, the diode sources I_D(w), the clamp
    sinks I_C(g), and the sense device passes I_S(w) from the node to the gate, which its I_LK sink
    discharges. The coupling capacitor C_F joins the two nodes:

        C_n dw/dt + C_F dg/dt = demand + I_C(g) + I_S(w) - I_D(w)
        C_g dg/dt + C_F dw/dt = I_S(w) - I_K(g)

    with C_n and C_g the whole capacitance of each node. Each step is backward Euler, solved by
    Newton's method with a bounded step.
    """
    demand = np.asarray(demand, dtype=float)
    cn, cg, cf = p["node_cap_f"] / step, p["gate_cap_f"] / step, p["coupling_cap_f"] / step
    i0, vt, n2 = p["mirror_spec_a"], p["mirror_vt_v"], 2 * p["mirror_slope_v"]
    ca, cs = p["clamp_a"], p["clamp_slope_v"]
    sa, hold, ss, knee = p["sink_a"], p["sense_hold_v"], p["sense_slope_v"], p["sink_knee_v"]
    # start at rest: the node at its hold level, the clamp sinking what the pair leaves
    w = hold
    g = CLAMP_GATE + cs * math.log(max(-demand[0], 1e-15) / ca)
    count = len(demand)
    nodes, gates = np.empty(count), np.empty(count)
    for n in range(periods * count):
        need = demand[n % count]
        x, y = w, g
        for _ in range(100):
            e = math.exp(min((x - vt) / n2, 300.0))
            log = math.log1p(e)
            diode, diode_dx = i0 * log * log, i0 * log * e / ((1 + e) * (n2 / 2))
            clamp = ca * math.exp(min((y - CLAMP_GATE) / cs, 300.0))
            sense = sa * math.exp(min((hold - x) / ss, 300.0))
            sink = sa * -math.expm1(-y / knee)
            f1 = cn * (x - w) + cf * (y - g) - (need + clamp + sense - diode)
            f2 = cg * (y - g) + cf * (x - w) - (sense - sink)
            a11, a12 = cn + sense / ss + diode_dx, cf - clamp / cs
            a21, a22 = cf + sense / ss, cg + sa * math.exp(-y / knee) / knee
            det = a11 * a22 - a12 * a21
            dx = (f1 * a22 - a12 * f2) / det
            dy = (a11 * f2 - a21 * f1) / det
            dx, dy = max(-0.02, min(0.02, dx)), max(-0.02, min(0.02, dy))
            x, y = x - dx, y - dy
            if abs(dx) < 1e-8 and abs(dy) < 1e-8:
                break
        else:
            raise ArithmeticError("rectifier node did not converge")
        w, g = x, y
        nodes[n % count], gates[n % count] = w, g
    return nodes, gates


def rectifier_current(vd, frequency, p, periods=6):
    """Membrane current over one period of a periodic V1 - V2 wave at frequency."""
    pair = lagged(p["ir_a"] * np.tanh((np.asarray(vd, dtype=float) - p["vos_readout_v"]) / p["vl_readout_v"]),
                  frequency, p["pair_lag_s"])
    nodes, _ = rectifier_node(pair - p["ith_a"], 1 / (frequency * len(pair)), p, periods)
    return mirror_current(nodes, p)


def threshold(ir, vl, vos, ith, ilk):
    """V1 - V2 at which the membrane current equals I_LK."""
    ratio = (ith + ilk) / ir
    if ratio >= 1:
        return math.inf
    return vos + vl * math.atanh(ratio)


# Neuron

def neuron_rate(current, charge, ilk, refractory):
    """Event rate for a constant current: one event per charge, then the dead time."""
    if current <= ilk:
        return 0.0
    return 1 / (charge / (current - ilk) + refractory)


def neuron_events(current, step, charge, ilk, refractory):
    """Event times for a sampled membrane current.

    The membrane integrates current less I_LK and never falls below empty, fires when it holds
    the charge per event, and ignores its input for the dead time that follows.
    """
    current = np.asarray(current, dtype=float)
    net = (current - ilk) * step
    dead = int(round(refractory / step))
    events = []
    start = 0
    count = len(net)
    while start < count:
        # search a window after the reset, and widen it until the membrane fires or the record ends
        width = 4096
        while True:
            window = net[start:start + width]
            total = np.cumsum(window)
            held = total - np.minimum(np.minimum.accumulate(total), 0.0)
            fired = np.flatnonzero(held >= charge)
            if len(fired) or start + width >= count:
                break
            width *= 4
        if len(fired) == 0:
            break
        index = start + fired[0]
        events.append((index + 1) * step)
        start = index + 1 + dead
    return np.array(events)


def burst_rate(times, frequency):
    """Event rate between the first events of the first and last bursts.

    A burst starts with an event that follows a gap of over half a period, so
    the span holds whole periods whether a period holds many events or one.
    The first event of a record is not taken as a start, because the record
    may begin inside a burst.
    """
    times = np.sort(np.asarray(times, dtype=float))
    if len(times) < 2:
        return None
    gaps = np.diff(times)
    starts = np.flatnonzero(gaps > 0.5 / frequency) + 1
    if len(starts) < 2:
        return None
    first, last = starts[0], starts[-1]
    return (last - first) / (times[last] - times[first])


def level_error(predicted, measured, bound=False):
    """|model rate / transistor rate - 1| in percent.

    Against an upper bound on the transistors' rate (a run with too few events for a rate) this is
    the least error that the bound allows, which exists only where the model predicts more than
    the bound; None otherwise.
    """
    if not measured > 0:
        raise ValueError(f"transistor rate {measured} is not positive")
    if not bound:
        return abs(predicted / measured - 1) * 100
    if predicted <= measured:
        return None
    return (predicted / measured - 1) * 100


def worst_error(model_rates, transistor_rates, bounds=None):
    """Largest of |model rate / transistor rate - 1| in percent, over levels paired in order."""
    bounds = bounds or [False] * len(model_rates)
    if not (len(model_rates) == len(transistor_rates) == len(bounds)) or not model_rates:
        raise ValueError("model and transistor rates do not pair up")
    errors = [level_error(*row) for row in zip(model_rates, transistor_rates, bounds)]
    if None in errors:
        raise ValueError("a model rate lies below the bound of a run with too few events")
    return max(errors)


# Channel

def membrane_wave(amplitude, frequency, p, tau_key="tau_low_s", points=2000):
    """Membrane current over one period of a tone at the section's centre frequency."""
    vd = section_wave(amplitude, frequency, p[tau_key], p["a"], p["vl_wlr_v"], p["vl_plain_v"], p["rest_v"],
                      points=points)
    vd = even_order(vd, amplitude, p)
    return rectifier_current(vd, frequency, p)


def high_range(p, high):
    """Parameters of the high range under the low range's names.

    The section's CF and Q come from its high-range time constant and mirror pole, folded into an
    effective time constant and feedback ratio with the same CF and Q. Every other range-dependent
    parameter comes from the high range's own block runs in high.
    """
    missing = [name for name in RANGE_PARAMETERS if name not in high]
    if missing:
        raise ValueError("high range parameters missing: " + ", ".join(missing))
    cf, q = section_peak(p["tau_high_s"], p["a"], p["mirror_pole_high_hz"])
    return dict(p, **{name: high[name] for name in RANGE_PARAMETERS}, tau_low_s=1 / (2 * math.pi * cf), a=2 - 1 / q)


def event_rate(amplitude, frequency, p, periods=200, tau_key="tau_low_s"):
    """Steady event rate for a tone, from the neuron driven by the repeated membrane wave."""
    wave = membrane_wave(amplitude, frequency, p, tau_key)
    step = 1 / (frequency * len(wave))
    times = neuron_events(np.tile(wave, periods), step, p["charge_c"], p["ilk_a"], p["refractory_s"])
    times = times[times > 0.25 * periods / frequency]
    rate = burst_rate(times, frequency)
    return 0.0 if rate is None else rate


# Mismatch

# nfet_01v8 scales its whole threshold shift by its size, the mismatch term included; the
# other three cards add the mismatch term after that scaling (kit model cards, continuous models)
SIZE_FACTOR = {
    "sky130_fd_pr__nfet_01v8": lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999),
    "sky130_fd_pr__nfet_01v8_lvt": lambda w, l: 1.0,
    "sky130_fd_pr__pfet_01v8": lambda w, l: 1.0,
    "sky130_fd_pr__pfet_01v8_lvt": lambda w, l: 1.0,
}


def threshold_mismatch(model, w, l, mult, coefficient, factor=1.0):
    """Threshold sigma of one device, the kit's law: A_VT / sqrt(W L m), W and L in um."""
    if model not in SIZE_FACTOR:
        raise ValueError(f"no mismatch law for {model}")
    if not (w > 0 and l > 0 and mult > 0 and coefficient > 0):
        raise ValueError(f"{model}: size {w} x {l} x {mult} or coefficient {coefficient} not positive")
    return factor * coefficient * SIZE_FACTOR[model](w, l) / math.sqrt(w * l * mult)


def mismatch_sigma(sensitivities, sigmas):
    """sigma = sqrt(sum (dV / dV_T,i sigma_VT,i)^2) over independent devices."""
    sensitivities, sigmas = np.asarray(sensitivities, dtype=float), np.asarray(sigmas, dtype=float)
    if sensitivities.shape != sigmas.shape or not len(sigmas) or not np.all(np.isfinite(sensitivities * sigmas)):
        raise ValueError("sensitivities and device sigmas do not pair up")
    return float(np.sqrt(np.sum((sensitivities * sigmas) ** 2)))


def idle_probability(p):
    """Chance that a mismatch sample rests above its own threshold.

    The section's rest V1 - V2 and the threshold spread independently, so their difference is
    normal with the root sum of squares of the two sigmas.
    """
    level = threshold(p["ir_a"], p["vl_readout_v"], p["vos_readout_v"], p["ith_a"], p["ilk_a"])
    sigma = math.hypot(p["offset_sigma_v"], p["threshold_sigma_v"])
    if not sigma > 0:
        raise ValueError(f"mismatch sigma {sigma} not positive")
    return 0.5 * math.erfc((level - p["rest_v"]) / (sigma * math.sqrt(2)))


def noise_event_rate(p):
    """Upper bound on noise-driven events: Rice's rate of up-crossings of the threshold.

    One crossing holds far less than the charge per event, so the true rate is lower.
    """
    level = threshold(p["ir_a"], p["vl_readout_v"], p["vos_readout_v"], p["ith_a"], p["ilk_a"])
    margin = level - p["rest_v"]
    return p["noise_hz"] * math.exp(-margin ** 2 / (2 * p["noise_v"] ** 2))
