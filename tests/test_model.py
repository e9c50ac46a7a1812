# Tests of the channel model and the model bench's measurements

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, channel  # noqa: E402

TAU = 1 / (2 * math.pi * 1000.0)

PARAMETERS = {
    "tau_low_s": TAU, "tau_high_s": TAU / 10, "a": 1.2, "mirror_pole_high_hz": 1e12,
    "vl_wlr_v": 0.15, "vl_plain_v": 0.075, "rest_v": 0.0,
    "ir_a": 10e-9, "vl_readout_v": 0.15, "vos_readout_v": 0.0, "ith_a": 0.85e-9,
    "pair_lag_s": 5e-6, "mirror_spec_a": 2e-9, "mirror_vt_v": 0.72, "mirror_slope_v": 0.035, "mirror_floor_a": 0.0,
    "clamp_a": 1.4e-9, "clamp_slope_v": 0.035, "sense_hold_v": 0.48, "sense_slope_v": 0.028,
    "sink_a": 22e-12, "sink_knee_v": 0.027, "node_cap_f": 67e-15, "gate_cap_f": 19e-15, "coupling_cap_f": 10e-15,
    "ilk_a": 25e-12, "charge_c": 48e-15, "refractory_s": 10e-6,
    "noise_v": 100e-6, "noise_hz": 1500.0, "offset_sigma_v": 1.5e-3, "threshold_sigma_v": 2e-3,
    **{f"h2_re_{n}mvpp": 0.0 for n in (20, 40, 80, 160, 300)},
    **{f"h2_im_{n}mvpp": 0.0 for n in (20, 40, 80, 160, 300)},
    **{f"shift_{n}mvpp_v": 0.0 for n in (20, 40, 80, 160, 300)},
}


# Section

def test_gain_at_cf_equals_q():
    for a, q in [(1.2, 1.25), (1.0, 1.0), (1.5, 2.0)]:
        gain = channel.section_gain(1 / (2 * math.pi * TAU), TAU, a)
        assert abs(gain) == pytest.approx(q, rel=1e-9)
        assert abs(gain.imag) < 1e-9


def test_gain_falls_off_both_sides():
    below = abs(channel.section_gain(100.0, TAU, 1.2))
    above = abs(channel.section_gain(10e3, TAU, 1.2))
    assert below == pytest.approx(0.1, rel=0.05)
    assert above == pytest.approx(0.1, rel=0.05)


def test_peak_without_and_with_mirror_pole():
    cf, q = channel.section_peak(TAU, 1.2)
    assert cf == pytest.approx(1000.0, rel=1e-4)
    assert q == pytest.approx(1.25, rel=1e-6)
    lifted_cf, lifted_q = channel.section_peak(TAU, 1.2, mirror_pole_hz=20e3)
    assert lifted_q > 1.3
    assert lifted_cf == pytest.approx(1000.0, rel=0.05)


def test_small_tone_is_linear_and_large_one_compressed():
    small = channel.section_wave(0.002, 1000.0, TAU, 1.2, 0.15, 0.075)
    assert 0.5 * (small.max() - small.min()) == pytest.approx(1.25 * 0.001, rel=0.01)
    large = channel.section_wave(0.2, 1000.0, TAU, 1.2, 0.15, 0.075)
    assert 0.5 * (large.max() - large.min()) < 0.9 * 1.25 * 0.1


def test_even_order_adds_the_swept_second_harmonic():
    wave = 0.02 * np.sin(2 * math.pi * np.arange(1000) / 1000)
    p = dict(PARAMETERS, **{f"h2_re_{n}mvpp": 0.03 for n in channel.SWEEP},
             **{f"shift_{n}mvpp_v": -1e-3 for n in channel.SWEEP})
    uneven = channel.even_order(wave, 0.1, p)
    c2, mean = channel.harmonic_ratio(uneven)
    assert c2 == pytest.approx(0.03, abs=1e-9)
    assert mean == pytest.approx(-1e-3)
    # a positive real c2 lifts the positive peak: 20 mV x 1.03 - 1 mV and -(20 mV x 0.97 + 1 mV)
    assert uneven.max() == pytest.approx(0.0196, abs=2e-6)
    assert uneven.min() == pytest.approx(-0.0204, abs=2e-6)
    assert channel.even_order(wave, 0.1, PARAMETERS) == pytest.approx(wave)


def test_even_order_interpolates_between_levels():
    p = dict(PARAMETERS, h2_re_40mvpp=0.02, h2_re_80mvpp=0.04, shift_20mvpp_v=-2e-4)
    wave = 0.02 * np.sin(2 * math.pi * np.arange(1000) / 1000)
    c2, _ = channel.harmonic_ratio(channel.even_order(wave, 0.06, p))
    assert c2.real == pytest.approx(0.03, abs=1e-9)
    _, mean = channel.harmonic_ratio(channel.even_order(wave, 0.01, p))
    assert mean == pytest.approx(-1e-4)


def test_rest_offset_shifts_the_wave():
    plain = channel.section_wave(0.01, 1000.0, TAU, 1.2, 0.15, 0.075)
    shifted = channel.section_wave(0.01, 1000.0, TAU, 1.2, 0.15, 0.075, rest=2e-3)
    assert np.allclose(shifted - plain, 2e-3)


# Readout

def test_readout_conducts_only_above_i_th():
    vd = np.array([-0.05, 0.0, 0.005, 0.1])
    current = channel.readout_current(vd, 10e-9, 0.15, 0.0, 0.85e-9)
    assert current[0] == 0 and current[1] == 0 and current[2] == 0
    assert current[3] == pytest.approx(10e-9 * math.tanh(0.1 / 0.15) - 0.85e-9)


def test_lag_delays_a_sine_by_one_pole():
    count, frequency, lag = 1000, 1000.0, 20e-6
    phase = 2 * math.pi * np.arange(count) / count
    out = channel.lagged(np.sin(phase), frequency, lag)
    wt = 2 * math.pi * frequency * lag
    expected = np.sin(phase - math.atan(wt)) / math.hypot(1, wt)
    assert out == pytest.approx(expected, abs=1e-9)
    # a constant passes unchanged
    assert channel.lagged(np.full(count, 2.0), frequency, lag) == pytest.approx(np.full(count, 2.0))


def test_mirror_law_weak_and_strong_inversion():
    p = dict(PARAMETERS, mirror_floor_a=0.0)
    slope, vt, spec = p["mirror_slope_v"], p["mirror_vt_v"], p["mirror_spec_a"]
    # weak inversion: one e-fold per n U_T
    low = channel.mirror_current(np.array([vt - 0.6, vt - 0.6 + slope]), p)
    assert low[1] / low[0] == pytest.approx(math.e, rel=1e-3)
    assert low[0] == pytest.approx(spec * math.exp(-0.6 / slope), rel=1e-3)
    # strong inversion: square law in (w - V_T0) / (2 n U_T)
    assert channel.mirror_current(vt + 0.5, p) == pytest.approx(spec * (0.5 / (2 * slope)) ** 2, rel=1e-3)
    assert channel.mirror_current(vt - 1.0, dict(p, mirror_floor_a=1.5e-12)) == pytest.approx(1.5e-12, rel=1e-3)


def test_rectifier_settles_to_the_static_transfer():
    # with the pair sinking more than I_TH, the sink empties the clamp gate and the diode takes the rest
    vd = np.full(1000, 0.05)
    current = channel.rectifier_current(vd, 1000.0, PARAMETERS, periods=2)
    static = channel.readout_current(0.05, 10e-9, 0.15, 0.0, 0.85e-9)
    assert current[-1] == pytest.approx(static, rel=1e-2)


def test_rectifier_holds_the_node_at_rest():
    # below threshold the clamp loop holds the node where the sense device passes the sink current
    vd = np.full(1000, -0.02)
    nodes, gates = channel.rectifier_node(10e-9 * np.tanh(vd / 0.15) - 0.85e-9, 1e-6, PARAMETERS, periods=3)
    assert nodes[-1] == pytest.approx(PARAMETERS["sense_hold_v"], abs=2e-3)
    clamp = channel.clamp_current(gates[-1], PARAMETERS)
    assert clamp == pytest.approx(0.85e-9 - 10e-9 * math.tanh(-0.02 / 0.15), rel=2e-2)
    current = channel.rectifier_current(vd, 1000.0, PARAMETERS, periods=3)
    assert current[-1] == pytest.approx(channel.mirror_current(nodes[-1], PARAMETERS), rel=1e-6)


def test_rectifier_node_slews_on_its_capacitance():
    # clamp and sense off: a 1 nA demand slews the node by C_n - C_F^2 / C_g, since the gate follows
    p = dict(PARAMETERS, clamp_a=1e-24, sink_a=1e-24)
    demand = np.concatenate([np.full(10, 0.0), np.full(990, 1e-9)])
    nodes, gates = channel.rectifier_node(demand, 1e-7, p, periods=1)
    rate = (nodes[60] - nodes[20]) / (40 * 1e-7)
    cap = p["node_cap_f"] - p["coupling_cap_f"] ** 2 / p["gate_cap_f"]
    assert rate == pytest.approx(1e-9 / cap, rel=1e-2)
    assert (gates[60] - gates[20]) / (nodes[60] - nodes[20]) == pytest.approx(-p["coupling_cap_f"] / p["gate_cap_f"], rel=1e-2)


def test_sink_and_sense_laws():
    p = PARAMETERS
    assert channel.sense_current(p["sense_hold_v"], p) == pytest.approx(p["sink_a"])
    assert channel.sense_current(p["sense_hold_v"] + p["sense_slope_v"], p) == pytest.approx(p["sink_a"] / math.e)
    assert channel.sink_current(1.0, p) == pytest.approx(p["sink_a"], rel=1e-9)
    assert channel.sink_current(p["sink_knee_v"], p) == pytest.approx(p["sink_a"] * (1 - 1 / math.e))
    assert channel.clamp_current(channel.CLAMP_GATE - p["clamp_slope_v"], p) == pytest.approx(p["clamp_a"] / math.e)


def high_runs(scale):
    """High-range block values: every range-dependent parameter of PARAMETERS times scale."""
    return {name: PARAMETERS[name] * scale for name in channel.RANGE_PARAMETERS}


def test_high_range_takes_its_own_runs():
    p = dict(PARAMETERS, tau_high_s=TAU / 10, mirror_pole_high_hz=1e12)
    high = channel.high_range(p, dict(high_runs(3.0), ir_a=100e-9, ith_a=9e-9, pair_lag_s=0.9e-6))
    assert high["ir_a"] == 100e-9
    assert high["ith_a"] == 9e-9
    assert high["pair_lag_s"] == 0.9e-6
    assert high["vl_readout_v"] == pytest.approx(3 * PARAMETERS["vl_readout_v"])
    assert high["ilk_a"] == PARAMETERS["ilk_a"]
    assert high["charge_c"] == PARAMETERS["charge_c"]
    assert 1 / (2 * math.pi * high["tau_low_s"]) == pytest.approx(10e3, rel=1e-3)
    assert high["a"] == pytest.approx(1.2, rel=1e-4)


def test_high_range_folds_the_mirror_pole_into_q():
    p = dict(PARAMETERS, tau_high_s=TAU / 10, mirror_pole_high_hz=100e3)
    high = channel.high_range(p, high_runs(1.0))
    cf, q = channel.section_peak(TAU / 10, 1.2, 100e3)
    assert 1 / (2 * math.pi * high["tau_low_s"]) == pytest.approx(cf)
    assert 1 / (2 - high["a"]) == pytest.approx(q)
    assert q > 1.3


def test_high_range_refuses_a_missing_run():
    for name in ["ir_a", "rest_v", "node_cap_f"]:
        high = high_runs(1.0)
        del high[name]
        with pytest.raises(ValueError, match=name):
            channel.high_range(PARAMETERS, high)


def test_threshold_meets_the_leak():
    level = channel.threshold(10e-9, 0.15, 1e-3, 0.85e-9, 25e-12)
    assert channel.readout_current(level, 10e-9, 0.15, 1e-3, 0.85e-9) == pytest.approx(25e-12, rel=1e-6)
    assert level == pytest.approx(1e-3 + 0.15 * math.atanh(0.875e-9 / 10e-9))
    assert channel.threshold(1e-9, 0.15, 0.0, 0.9e-9, 0.2e-9) == math.inf


# Neuron

def test_constant_current_rate():
    assert channel.neuron_rate(1e-9, 48e-15, 25e-12, 0.0) == pytest.approx(0.975e-9 / 48e-15)
    assert channel.neuron_rate(1e-9, 48e-15, 25e-12, 10e-6) == pytest.approx(1 / (48e-15 / 0.975e-9 + 10e-6))
    assert channel.neuron_rate(20e-12, 48e-15, 25e-12, 10e-6) == 0.0


def test_events_of_a_constant_current_match_the_rate():
    step = 10e-9
    for current in [0.5e-9, 9e-9]:
        times = channel.neuron_events(np.full(200000, current), step, 48e-15, 25e-12, 10e-6)
        measured = (len(times) - 1) / (times[-1] - times[0])
        assert measured == pytest.approx(channel.neuron_rate(current, 48e-15, 25e-12, 10e-6), rel=0.01)


def test_membrane_never_holds_negative_charge():
    step = 1e-6
    current = np.concatenate([np.zeros(1000), np.full(1000, 1e-9)])
    times = channel.neuron_events(current, step, 48e-15, 25e-12, 0.0)
    first = 1000 * step + 48e-15 / (1e-9 - 25e-12)
    assert times[0] == pytest.approx(first, abs=2 * step)


# Rates and errors

def test_burst_rate_with_many_events_a_period():
    frequency = 1000.0
    bursts = [k / frequency + np.arange(5) * 20e-6 for k in range(10)]
    times = np.concatenate(bursts)
    assert channel.burst_rate(times, frequency) == pytest.approx(5000.0)
    assert channel.burst_rate(times[::-1], frequency) == pytest.approx(5000.0)


def test_burst_rate_with_one_event_in_several_periods():
    times = np.array([1e-3, 7e-3, 14e-3, 20e-3, 27e-3])
    assert channel.burst_rate(times, 1000.0) == pytest.approx(3 / 20e-3)
    assert channel.burst_rate(np.array([1e-3]), 1000.0) is None
    assert channel.burst_rate(times[:2], 1000.0) is None


def test_burst_rate_ignores_a_burst_cut_by_the_record():
    # three events a period, 14.6 and 12.7 us apart; the record starts at the second event of a burst
    frequency = 9304.56
    bursts = [k / frequency + np.array([0.0, 14.6e-6, 27.3e-6]) for k in range(20)]
    times = np.concatenate(bursts)[1:]
    assert channel.burst_rate(times, frequency) == pytest.approx(3 * frequency, rel=1e-9)


def test_worst_error_in_both_orders():
    model = [100.0, 220.0, 300.0]
    transistors = [110.0, 200.0, 300.0]
    assert channel.worst_error(model, transistors) == pytest.approx(10.0)
    assert channel.worst_error(model[::-1], transistors[::-1]) == pytest.approx(10.0)
    assert channel.worst_error([100.0], [90.0]) == pytest.approx(100 / 9)
    with pytest.raises(ValueError):
        channel.worst_error([100.0], [0.0])
    with pytest.raises(ValueError):
        channel.worst_error([100.0, 1.0], [90.0])


def test_error_against_a_bound():
    # a run with too few events bounds the rate from above: the least error, only if the model is higher
    assert channel.level_error(300.0, 100.0, bound=True) == pytest.approx(200.0)
    assert channel.level_error(80.0, 100.0, bound=True) is None
    assert channel.level_error(80.0, 100.0) == pytest.approx(20.0)
    assert channel.worst_error([300.0, 105.0], [100.0, 100.0], [True, False]) == pytest.approx(200.0)
    assert channel.worst_error([105.0, 300.0], [100.0, 100.0], [False, True]) == pytest.approx(200.0)
    with pytest.raises(ValueError):
        channel.worst_error([80.0, 105.0], [100.0, 100.0], [True, False])
    with pytest.raises(ValueError):
        channel.level_error(80.0, 0.0)


def test_measured_rate_or_its_bound():
    # one event a period over 10 periods gives the rate; a single event gives a bound of 2 / window
    times = 1e-3 * np.arange(10) + 3.2e-3
    assert bench.measured_rate(times, 1000.0, 0.017) == (pytest.approx(1000.0), False)
    assert bench.measured_rate(times[:1], 1000.0, 0.017) == (pytest.approx(2 / 0.017), True)
    assert bench.measured_rate(times[:0], 1000.0, 0.017) == (pytest.approx(1 / 0.017), True)


def test_event_rate_grows_with_level():
    low = channel.event_rate(0.05, 1000.0, PARAMETERS, periods=60)
    high = channel.event_rate(0.2, 1000.0, PARAMETERS, periods=60)
    assert 0 < low < high
    assert channel.event_rate(0.001, 1000.0, PARAMETERS, periods=60) == 0.0


def test_idle_probability_and_noise_rate():
    level = channel.threshold(10e-9, 0.15, 0.0, 0.85e-9, 25e-12)
    # a margin of three combined sigmas, with the sigmas in either order
    for offset, spread in [(0.6 * level / 3, 0.8 * level / 3), (0.8 * level / 3, 0.6 * level / 3)]:
        p = dict(PARAMETERS, offset_sigma_v=offset, threshold_sigma_v=spread)
        assert channel.idle_probability(p) == pytest.approx(0.5 * math.erfc(3 / math.sqrt(2)))
    # one sigma alone, and a rest level that moves toward the threshold
    alone = dict(PARAMETERS, offset_sigma_v=level / 2, threshold_sigma_v=0.0)
    assert channel.idle_probability(alone) == pytest.approx(0.5 * math.erfc(2 / math.sqrt(2)))
    nearer = dict(alone, rest_v=level / 2)
    assert channel.idle_probability(nearer) == pytest.approx(0.5 * math.erfc(1 / math.sqrt(2)))
    farther = dict(alone, rest_v=-level / 2)
    assert channel.idle_probability(farther) == pytest.approx(0.5 * math.erfc(3 / math.sqrt(2)))
    with pytest.raises(ValueError):
        channel.idle_probability(dict(PARAMETERS, offset_sigma_v=0.0, threshold_sigma_v=0.0))
    assert channel.noise_event_rate(PARAMETERS) < 1e-100
    loud = dict(PARAMETERS, noise_v=level)
    assert channel.noise_event_rate(loud) == pytest.approx(1500.0 * math.exp(-0.5))


# Mismatch

def test_threshold_mismatch_of_each_kit_device():
    # A_VT / sqrt(W L m), with the nfet_01v8 card's size factor
    assert channel.threshold_mismatch("sky130_fd_pr__pfet_01v8_lvt", 16, 16, 1, 10.89e-3) == pytest.approx(0.680625e-3)
    assert channel.threshold_mismatch("sky130_fd_pr__pfet_01v8", 6, 6, 1, 5.856e-3) == pytest.approx(0.976e-3)
    assert channel.threshold_mismatch("sky130_fd_pr__nfet_01v8_lvt", 16, 4, 1, 5.456e-3) == pytest.approx(0.682e-3)
    factor = (0.008 * 2 + 0.992) * (0.035 * 7 / 16 + 0.965) * (0.001 * 56 / 64 + 0.999)
    assert channel.threshold_mismatch("sky130_fd_pr__nfet_01v8", 16, 4, 1, 3.356e-3) == pytest.approx(
        0.4195e-3 * factor)
    assert factor == pytest.approx(0.988, abs=1e-3)
    assert channel.threshold_mismatch("sky130_fd_pr__pfet_01v8", 6, 6, 4, 5.856e-3) == pytest.approx(0.488e-3)
    assert channel.threshold_mismatch("sky130_fd_pr__pfet_01v8", 6, 6, 1, 5.856e-3, factor=2.0) == pytest.approx(1.952e-3)


@pytest.mark.parametrize("model, w, l", [("sky130_fd_pr__pfet_01v8_hvt", 1, 1), ("sky130_fd_pr__pfet_01v8", 0, 1),
                                         ("sky130_fd_pr__nfet_01v8", 1, -2)])
def test_threshold_mismatch_refuses_an_unknown_device_or_size(model, w, l):
    with pytest.raises(ValueError):
        channel.threshold_mismatch(model, w, l, 1, 5e-3)


def test_mismatch_sigma_adds_in_quadrature():
    assert channel.mismatch_sigma([0.5, -1.0], [6e-3, 4e-3]) == pytest.approx(5e-3)
    assert channel.mismatch_sigma([-1.0, 0.5], [4e-3, 6e-3]) == pytest.approx(5e-3)
    assert channel.mismatch_sigma([2.0], [1e-3]) == pytest.approx(2e-3)
    for sensitivities, sigmas in [([1.0, 2.0], [1e-3]), ([], []), ([float("nan")], [1e-3])]:
        with pytest.raises(ValueError):
            channel.mismatch_sigma(sensitivities, sigmas)


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    channel.save(path, PARAMETERS)
    assert channel.load(path) == pytest.approx(PARAMETERS)


@pytest.mark.parametrize("change", ["missing", "nan", "text", "garbled", "absent"])
def test_bad_parameter_file_fails(tmp_path, change):
    path = tmp_path / "parameters.json"
    values = dict(PARAMETERS)
    if change == "missing":
        del values["charge_c"]
    elif change == "nan":
        values["ilk_a"] = float("nan")
    elif change == "text":
        values["a"] = "1.2"
    if change == "garbled":
        path.write_text('{"a": 1.2, "tau_low_s": ')
    elif change != "absent":
        path.write_text(json.dumps(values))
    with pytest.raises((ValueError, OSError)):
        channel.load(path)


# Bench measurements

def test_peak_of_a_sampled_response():
    frequency = np.logspace(2, 4, 201)
    gain = np.abs(channel.section_gain(frequency, 1 / (2 * math.pi * 1234.0), 1.2))
    cf, q = bench.peak(frequency, gain)
    assert cf == pytest.approx(1234.0, rel=2e-3)
    assert q == pytest.approx(1.25, rel=1e-3)


def test_peak_at_the_sweep_edge_fails():
    with pytest.raises(SystemExit):
        bench.peak(np.array([1.0, 2.0, 3.0]), np.array([3.0, 2.0, 1.0]))


def test_tanh_scale_known_answer():
    v = np.linspace(-0.4, 0.4, 161)
    assert bench.tanh_scale(v, 4e-9 * np.tanh((v - 0.01) / 0.15)) == pytest.approx(0.15, rel=0.01)
    assert bench.tanh_scale(v, 2e-9 * np.tanh(v / 0.075)) == pytest.approx(0.075, rel=0.02)
    with pytest.raises(SystemExit):
        bench.tanh_scale(v, -4e-9 * np.tanh(v / 0.15))


def test_rising_edges_only():
    time = np.linspace(0, 10, 11)
    level = np.array([0, 1.8, 1.8, 0, 0, 1.8, 0, 0, 0, 1.8, 1.8])
    edges = bench.rising(time, level, 0.9)
    assert edges == pytest.approx([0.5, 4.5, 8.5])


def test_columns_missing_and_garbled(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(req)\n0 0\n1 1.8\n2 0\n")
    time, req = bench.columns(good, ["time", "v(req)"])
    assert list(req) == [0, 1.8, 0]
    with pytest.raises(SystemExit):
        bench.columns(tmp_path / "absent.dat", ["time"])
    with pytest.raises(SystemExit):
        bench.columns(good, ["time", "v(ack)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(req)\n0 0\n1 nonsense\n2 0\n")
    with pytest.raises(SystemExit):
        bench.columns(garbled, ["time", "v(req)"])


# Records

def test_records_refuse_a_missing_run(tmp_path):
    from model import records
    with pytest.raises(SystemExit):
        records.parameters(tmp_path, "tt")
    with pytest.raises(SystemExit):
        records.measured_rates(tmp_path)


def test_records_read_the_printed_rates(tmp_path):
    from model import records
    log = tmp_path / "tt" / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("rate_30mv = 73.5\nmodel_rate_30mv = 84.5\nrate_200mv = 17255\n")
    assert records.measured_rates(tmp_path) == [(0.03, 73.5), (0.2, 17255.0)]
    with pytest.raises(SystemExit):
        records.measured_rates(tmp_path, "rate_high")
    log.write_text("rate_30mv = 73.5\nrate_high_60mv = 18611\nmodel_rate_high_60mv = 18600\n")
    assert records.measured_rates(tmp_path) == [(0.03, 73.5)]
    assert records.measured_rates(tmp_path, "rate_high") == [(0.06, 18611.0)]
    log.write_text("nothing printed\n")
    with pytest.raises(SystemExit):
        records.measured_rates(tmp_path)


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def readout_files(folder, p):
    """Block runs of a readout that follows the model's laws exactly."""
    v = np.arange(-0.02, 0.25, 1e-3)
    membrane = channel.readout_current(v, p["ir_a"], p["vl_readout_v"], p["vos_readout_v"], p["ith_a"])
    gate = np.linspace(0.2, 0.45, len(v))
    write_table(folder / "readout.dat", ["v-sweep", "membrane", "node", "threshold_current", "gate", "clamp"],
                [v, membrane, np.full(len(v), 0.5), np.full(len(v), p["ith_a"]), gate, channel.clamp_current(gate, p)])
    forced = np.arange(0.3, 0.9, 2e-3)
    write_table(folder / "mirror.dat", ["v-sweep", "membrane"], [forced, channel.mirror_current(forced, p)])
    frequency = np.logspace(2, 5, 61)
    pair = 70e-9 / (1 + 2j * math.pi * frequency * p["pair_lag_s"])
    write_table(folder / "pair.dat", ["frequency", "pair_re", "pair_im"], [frequency, pair.real, pair.imag])
    # the node rests high, so the sink empties the gate, then dips through the sense device's range,
    # and the gate follows its own equation
    fine = 2e-8
    time = np.arange(0, 800e-6, fine)
    dip = np.where((time > 200e-6) & (time < 600e-6), np.sin(math.pi * (time - 200e-6) / 400e-6) ** 2, 0.0)
    w = 0.75 - 0.33 * dip
    dw = np.gradient(w, time)
    g = np.empty(len(time))
    g[0] = 0.1
    for n in range(1, len(time)):
        sense = channel.sense_current(w[n - 1], p)
        sink = channel.sink_current(g[n - 1], p)
        g[n] = g[n - 1] + fine * (sense - sink - p["coupling_cap_f"] * dw[n - 1]) / p["gate_cap_f"]
    keep = slice(0, len(time), 5)
    time, w, g = time[keep], w[keep], g[keep]
    dw, dg = np.gradient(w, time), np.gradient(g, time)
    clamp, sense, sink = channel.clamp_current(g, p), channel.sense_current(w, p), channel.sink_current(g, p)
    diode = channel.mirror_current(w, p)
    source = np.full(len(time), p["ith_a"])
    pair = p["node_cap_f"] * dw + p["coupling_cap_f"] * dg - clamp - sense + diode + source
    write_table(folder / "rectifier.dat", ["time", "node", "gate", "clamp", "sense", "sink", "diode", "pair", "source"],
                [time, w, g, clamp, sense, sink, diode, pair, source])


def test_readout_parameters_known_answer(tmp_path):
    p = dict(PARAMETERS, vos_readout_v=1e-3, mirror_floor_a=1.5e-12)
    readout_files(tmp_path, p)
    found = bench.readout_parameters(tmp_path)
    for name in ["ir_a", "vl_readout_v", "ith_a", "clamp_a", "clamp_slope_v", "mirror_spec_a", "mirror_vt_v",
                 "mirror_slope_v", "mirror_floor_a", "sink_a", "sense_hold_v", "sense_slope_v", "sink_knee_v"]:
        assert found[name] == pytest.approx(p[name], rel=2e-2), name
    assert found["vos_readout_v"] == pytest.approx(1e-3, abs=2e-4)
    assert found["pair_lag_s"] == pytest.approx(p["pair_lag_s"], rel=2e-2)
    for name in ["node_cap_f", "gate_cap_f", "coupling_cap_f"]:
        assert found[name] == pytest.approx(p[name], rel=3e-2), name


@pytest.mark.parametrize("name", ["readout.dat", "mirror.dat", "pair.dat", "rectifier.dat"])
def test_readout_parameters_refuse_a_missing_or_garbled_run(tmp_path, name):
    readout_files(tmp_path, PARAMETERS)
    (tmp_path / name).unlink()
    with pytest.raises(SystemExit):
        bench.readout_parameters(tmp_path)
    readout_files(tmp_path, PARAMETERS)
    text = (tmp_path / name).read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(text))
    with pytest.raises(SystemExit):
        bench.readout_parameters(tmp_path)


def test_readout_parameters_of_a_range_ten_times_stronger(tmp_path):
    p = dict(PARAMETERS, ir_a=100e-9, ith_a=8.5e-9, clamp_a=14e-9, pair_lag_s=0.5e-6)
    readout_files(tmp_path, p)
    found = bench.readout_parameters(tmp_path, 10.0)
    for name in ["ir_a", "vl_readout_v", "ith_a", "clamp_a", "clamp_slope_v", "pair_lag_s"]:
        assert found[name] == pytest.approx(p[name], rel=2e-2), name


def test_band_noise_of_a_flat_density(tmp_path):
    frequency = np.linspace(100.0, 10e3, 2001)
    write_table(tmp_path / "noise.dat", ["frequency", "density"], [frequency, np.full(len(frequency), 1e-6)])
    rms, mean = bench.band_noise(tmp_path / "noise.dat")
    assert rms == pytest.approx(1e-6 * math.sqrt(9900.0), rel=1e-6)
    assert mean == pytest.approx(math.sqrt((10e3 ** 3 - 100.0 ** 3) / (3 * 9900.0)), rel=1e-4)
    with pytest.raises(SystemExit):
        bench.band_noise(tmp_path / "absent.dat")


# Mismatch runs

NETLIST = """* cells
.subckt pair A B OUT
XM1 OUT A tail 0 sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1 AS=1 PD=1 PS=1
XM2 OUT B tail 0 sky130_fd_pr__nfet_01v8_lvt w=8
+ l=1 m=2
* dummy
XDUM 0 0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
XP1 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=16 $ mirror
XC OUT 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends pair
.subckt block A B OUT
XIN A B OUT pair
.ends block
"""


def test_devices_below_the_deck():
    deck = "title\nxtop in1 in2 out block\nxbuf a 0 0 vdd vdd y sky130_fd_sc_hd__buf_1\n.control\nop\n.endc\n"
    found = bench.devices([NETLIST, deck])
    assert found == [
        ("m.xtop.xin.xm1.msky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8", 4.0, 2.0, 1.0),
        ("m.xtop.xin.xm2.msky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", 8.0, 1.0, 2.0),
        ("m.xtop.xin.xp1.msky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", 16.0, 16.0, 1.0),
    ]


@pytest.mark.parametrize("deck", ["xtop in1 in2 out missing_block\n",
                                  "xtop d g s b sky130_fd_pr__pfet_01v8_hvt W=1 L=1\n",
                                  "xtop d g s b sky130_fd_pr__pfet_01v8 W=1\n",
                                  "xtop d g s sky130_fd_pr__pfet_01v8 W=1 L=1\n",
                                  "* no instance\n"])
def test_devices_refuse_an_unknown_or_garbled_instance(deck):
    with pytest.raises(SystemExit):
        bench.devices([NETLIST, "title\n" + deck])


def kit_files(folder, factor="1", constants=None):
    constants = constants or {"nfet_01v8": "3.356e-03", "nfet_01v8_lvt": "5.456e-03", "pfet_01v8": "5.856e-03",
                              "pfet_01v8_lvt": "1.089e-02"}
    models = folder / "models_global.spice"
    models.write_text(".param\n" + "".join(f"+ sw_mm_vth0_sky130_fd_pr__{name} = {value} ;  VT\n"
                                           for name, value in constants.items()))
    header = folder / "header.spice"
    header.write_text(f"* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor={factor}\n.include {models}\n")
    return header


def test_mismatch_coefficients_from_the_kit(tmp_path):
    coefficients, factor = bench.mismatch_coefficients(kit_files(tmp_path, "1.5"))
    assert coefficients["sky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(10.89e-3)
    assert coefficients["sky130_fd_pr__nfet_01v8"] == pytest.approx(3.356e-3)
    assert factor == 1.5


def test_mismatch_coefficients_refuse_a_missing_constant_or_factor(tmp_path):
    with pytest.raises(SystemExit):
        bench.mismatch_coefficients(kit_files(tmp_path, constants={"nfet_01v8": "3.356e-03"}))
    header = kit_files(tmp_path)
    header.write_text(header.read_text().replace(".param mismatch_factor=1\n", ""))
    with pytest.raises(SystemExit):
        bench.mismatch_coefficients(header)
    with pytest.raises(OSError):
        bench.mismatch_coefficients(tmp_path / "absent.spice")


def test_shift_lines_restore_each_device():
    found = [("m.xa.xm1.msky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8", 4.0, 2.0, 1.0),
             ("m.xa.xm2.msky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8", 4.0, 2.0, 1.0)]
    lines = bench.shift_lines(found, "let probe = v(out)").split("\n")
    assert lines.count("alter @m.xa.xm1.msky130_fd_pr__nfet_01v8[delvto] = $nominal + 0.001") == 1
    assert lines.count("alter @m.xa.xm1.msky130_fd_pr__nfet_01v8[delvto] = $nominal") == 1
    assert lines.count('echo "shift 2 = $&probe"') == 1
    assert lines.index("alter @m.xa.xm1.msky130_fd_pr__nfet_01v8[delvto] = $nominal") < \
        lines.index("let nominal = @m.xa.xm2.msky130_fd_pr__nfet_01v8[delvto]")


def test_sensitivities_known_answer_and_refusals(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("shift 0 = -0.0005\nshift 1 = -1.0E-05\nshift 2 = -0.00075\n")
    assert bench.sensitivities(tmp_path, 2) == pytest.approx([0.49, -0.25])
    for text in ["shift 0 = -0.0005\nshift 2 = -0.00075\n", "shift 0 = -0.0005\nshift 1 = nan\nshift 2 = 0\n",
                 "shift 0 = -0.0005\nshift 1 = 1x-3\nshift 2 = 0\n"]:
        log.write_text(text)
        with pytest.raises((SystemExit, ValueError)):
            bench.sensitivities(tmp_path, 2)


def test_simulate_keeps_printed_lines_whole_and_fails_on_an_error(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\n"
                    "echo \"half = $&half\"\n.endc\n.end\n")
    bench.simulate(deck)
    assert bench.printed(deck.with_suffix(".log").read_text(), "half") == pytest.approx(0.5)
    deck.write_text("Broken\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(nothing)\n"
                    "echo \"error: no node\"\n.endc\n.end\n")
    with pytest.raises(SystemExit):
        bench.simulate(deck)


def test_jobs_from_the_environment(monkeypatch):
    monkeypatch.delenv("MODEL_JOBS", raising=False)
    assert bench.jobs() is None
    monkeypatch.setenv("MODEL_JOBS", "2")
    assert bench.jobs() == 2
    for value in ["0", "two", "-1"]:
        monkeypatch.setenv("MODEL_JOBS", value)
        with pytest.raises(SystemExit):
            bench.jobs()


def test_device_sigmas_follow_each_device():
    found = [("m.a", "sky130_fd_pr__pfet_01v8_lvt", 16.0, 16.0, 1.0), ("m.b", "sky130_fd_pr__pfet_01v8", 6.0, 6.0, 4.0)]
    coefficients = {"sky130_fd_pr__pfet_01v8_lvt": 10.89e-3, "sky130_fd_pr__pfet_01v8": 5.856e-3}
    assert bench.device_sigmas(found, coefficients, 1.0) == pytest.approx([0.680625e-3, 0.488e-3])


def test_shift_deck_lists_the_devices_of_its_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    header = kit_files(tmp_path)
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "probe.sp").write_text("Probe\nxtop in1 in2 out block\n.control\nop\n* device shifts\n.endc\n.end\n")
    monkeypatch.setattr(bench, "DECKS", decks)
    monkeypatch.setattr(bench, "PROJECT", [])
    deck, found = bench.shift_deck("probe", tmp_path / "run", {"SIGNOFF_HEADER": str(header),
                                                                "SIGNOFF_NETLIST": str(netlist)}, "let probe = v(out)")
    assert [path for path, *_ in found] == ["m.xtop.xin.xm1.msky130_fd_pr__nfet_01v8",
                                            "m.xtop.xin.xm2.msky130_fd_pr__nfet_01v8_lvt",
                                            "m.xtop.xin.xp1.msky130_fd_pr__pfet_01v8_lvt"]
    text = deck.read_text()
    assert text.count("let probe = v(out)") == 3
    assert 'echo "shift 3 = $&probe"' in text
    assert "* device shifts" not in text


def channel_run(folder, cf, events):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"cf_hz = {cf}\n")
    time = np.arange(0, 4e-3, 0.1e-6)
    req = np.zeros(len(time))
    for event in events:
        req[(time >= event) & (time < event + 2e-6)] = 1.8
    write_table(folder / "events.dat", ["time", "v(req)"], [time, req])


def test_compare_picks_the_worst_level_in_both_orders(tmp_path, monkeypatch):
    cf = 10e3
    # two events a period at 60 mVpp and three at 100 mVpp, from 0.5 ms on
    channel_run(tmp_path / "channel_high_60mv", cf, [k / cf + d for k in range(5, 40) for d in (0, 20e-6)])
    channel_run(tmp_path / "channel_high_100mv", cf, [k / cf + d for k in range(5, 40) for d in (0, 20e-6, 40e-6)])
    levels = [(0.060, 4e-3), (0.100, 4e-3)]
    for model in [{0.060: 22e3, 0.100: 30e3}, {0.060: 20e3, 0.100: 33e3}]:
        monkeypatch.setattr(channel, "event_rate", lambda amplitude, frequency, p: model[amplitude])
        worst = max(abs(model[0.060] / 20e3 - 1), abs(model[0.100] / 30e3 - 1)) * 100
        assert bench.compare(tmp_path, 1.8, PARAMETERS, levels, 1e-3, "_high") == pytest.approx(worst, abs=0.01)
        assert bench.compare(tmp_path, 1.8, PARAMETERS, levels[::-1], 1e-3, "_high") == pytest.approx(worst, abs=0.01)
    with pytest.raises(SystemExit):
        bench.compare(tmp_path, 1.8, PARAMETERS, [(0.200, 4e-3)], 1e-3, "_high")


def test_compare_leaves_an_undecided_level_without_a_figure(tmp_path, monkeypatch, capsys):
    cf = 10e3
    # one burst only: the rate is bounded by 4 events in 3 ms, about 1333/s
    channel_run(tmp_path / "channel_high_60mv", cf, [k / cf + d for k in range(5, 40) for d in (0, 20e-6)])
    channel_run(tmp_path / "channel_high_100mv", cf, [1.5e-3, 1.52e-3, 1.54e-3])
    levels = [(0.060, 4e-3), (0.100, 4e-3)]
    monkeypatch.setattr(channel, "event_rate", lambda amplitude, frequency, p: {0.060: 20e3, 0.100: 1000.0}[amplitude])
    assert bench.compare(tmp_path, 1.8, PARAMETERS, levels, 1e-3, "_high") is None
    assert "can't be judged" in capsys.readouterr().out
    # above the bound the least error is known, and the level counts
    monkeypatch.setattr(channel, "event_rate", lambda amplitude, frequency, p: {0.060: 20e3, 0.100: 2000.0}[amplitude])
    assert bench.compare(tmp_path, 1.8, PARAMETERS, levels, 1e-3, "_high") == pytest.approx(50.0, abs=0.1)


# Device probes

SCHEMATIC = """
.subckt pair VDD VSS INN OUT
XC2 OUT INN C2 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1
XP2B OUT DM X2 VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=4
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends pair
.subckt block VDD VSS V1 ITH
XP VDD VSS V1 ITH pair
XCLAMPA ITH GATE MID VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XCLAMPB MID GATE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends block
"""

# the same block drawn: flat, renumbered, fingers split, one device listed source first
EXTRACTED = """
.subckt block VDD VSS V1 ITH
X0 ITH V1 xp_c2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
X1 xp_c2 V1 ITH VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
X2 ITH xp_dm xp_x2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4
X3 ITH GATE MID VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X4 VSS GATE MID VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends block
"""

TOP = "xro vdd 0 v1 ith block\n"


def test_transistors_map_nets_through_the_hierarchy():
    found = bench.transistors([SCHEMATIC, TOP])
    nets = {path: (drain, gate, source) for path, _, drain, gate, source, _ in found}
    assert nets["m.xro.xp.xc2.msky130_fd_pr__nfet_01v8_lvt"] == ("ith", "v1", "xro.xp.c2")
    assert nets["m.xro.xclampb.msky130_fd_pr__nfet_01v8"] == ("xro.mid", "xro.gate", "0")
    assert nets["m.xro.xp.xdummy.msky130_fd_pr__nfet_01v8"] == ("0", "0", "0")


def test_drain_current_in_the_schematic():
    found = bench.transistors([SCHEMATIC, TOP])
    assert bench.drain_current(found, "sky130_fd_pr__nfet_01v8", "xro.mid", "xro.gate", "0") == \
        "@m.xro.xclampb.msky130_fd_pr__nfet_01v8[id]"
    assert bench.drain_current(found, "sky130_fd_pr__nfet_01v8_lvt", "ith", "v1") == \
        "@m.xro.xp.xc2.msky130_fd_pr__nfet_01v8_lvt[id]"


def test_drain_current_of_split_and_reversed_devices():
    found = bench.transistors([EXTRACTED, TOP])
    assert bench.drain_current(found, "sky130_fd_pr__nfet_01v8_lvt", "ith", "v1") == \
        "@m.xro.x0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xro.x1.msky130_fd_pr__nfet_01v8_lvt[id]"
    # the clamp's far end tells it from the device above it, whichever end is listed first
    assert bench.drain_current(found, "sky130_fd_pr__nfet_01v8", "xro.mid", "xro.gate", "0") == \
        "@m.xro.x4.msky130_fd_pr__nfet_01v8[id]"
    assert bench.drain_current(found, "sky130_fd_pr__nfet_01v8", "xro.mid", "xro.gate", "ith") == \
        "@m.xro.x3.msky130_fd_pr__nfet_01v8[id]"


def test_drain_current_refuses_a_missing_device():
    found = bench.transistors([EXTRACTED, TOP])
    with pytest.raises(SystemExit):
        bench.drain_current(found, "sky130_fd_pr__pfet_01v8", "ith")
    with pytest.raises(SystemExit):
        bench.drain_current(found, "sky130_fd_pr__nfet_01v8_lvt", "ith", "v2")


def test_transistors_refuse_a_wrong_port_count_or_missing_cell():
    with pytest.raises(SystemExit):
        bench.transistors([SCHEMATIC, "xro vdd 0 v1 block\n"])
    with pytest.raises(SystemExit):
        bench.transistors([SCHEMATIC, "xro vdd 0 v1 ith absent\n"])
