# Tests of the bench measurements

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402

VDD = 1.8
F0 = 1013.7


# Waveforms

def uneven_time(t_stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(t_stop / (0.3 * step)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < t_stop - 0.1 * step], t_stop)


def damped_step(time, t_step, zeta, frequency=1e3, amplitude=10e-3, rest=1.9e-3):
    w0 = 2 * math.pi * frequency
    wd = w0 * math.sqrt(1 - zeta ** 2)
    t = np.clip(time - t_step, 0, None)
    return rest + amplitude * np.exp(-zeta * w0 * t) * np.sin(wd * t)


def tone(time, amplitudes, f0=F0, offset=1.9e-3, seed=2):
    phases = np.random.default_rng(seed).uniform(0, 2 * math.pi, len(amplitudes))
    wave = np.full_like(time, offset)
    for h, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        wave += amplitude * np.sin(2 * math.pi * h * f0 * time + phase)
    return wave


def burst(time, t_start, t_end, tail, rest=1.9e-3):
    wave = np.where(time < 3e-3, rest + 30e-3, rest)
    during = (time >= t_start) & (time < t_end)
    wave[during] += 0.1 * np.sin(2 * math.pi * 1e3 * (time[during] - t_start))
    after = time >= t_end
    wave[after] += tail(time[after] - t_end)
    return wave


# Edges as fast as the solver resolves them, with time points on each edge's ends as ngspice puts them
EDGE = 0.1e-6
ACK_DELAY = 1e-6


def event_time(t_stop, edges, seed=1):
    knots = [t + shift for t in edges for shift in (0, EDGE, ACK_DELAY, ACK_DELAY + EDGE)]
    time = np.union1d(uneven_time(t_stop, 10e-6, seed), [t for t in knots if t < t_stop])
    return time


def handshake(time, edges, start_high=False, delay=ACK_DELAY):
    return {"v(req)": req_wave(time, edges, start_high), "v(ack)": req_wave(time - delay, edges, start_high)}


def req_wave(time, edges, start_high=False, edge=EDGE):
    level = VDD if start_high else 0.0
    knots_t, knots_v = [0.0], [level]
    for t in edges:
        knots_t += [t, t + edge]
        knots_v += [level, VDD - level]
        level = VDD - level
    knots_t.append(time[-1] + 1)
    knots_v.append(level)
    return np.interp(time, knots_t, knots_v)


# Files in the wrdata format

def write_wrdata(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    with open(path, "w") as stream:
        stream.write("".join(f" {name:<17}" for name in names) + "\n")
        for row in data:
            stream.write("".join(f" {value:.10e} " for value in row) + "\n")


def run(kind, folder, *options, env=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    environment.update(env or {})
    done = subprocess.run([sys.executable, str(SCRIPT), kind, *map(str, options)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures


# Damping ratio

@pytest.mark.parametrize("expected", [0.3, 0.5])
@pytest.mark.parametrize("rest", [1.9e-3, -1.9e-3])
@pytest.mark.parametrize("amplitude", [10e-3, -10e-3])
def test_zeta_known(expected, rest, amplitude):
    time = uneven_time(20e-3, 10e-6)
    vd = damped_step(time, 5e-3, expected, amplitude=amplitude, rest=rest)
    assert measure.zeta(time, vd, 5e-3) == pytest.approx(expected, abs=0.02)


def test_zeta_tolerates_noise():
    time = uneven_time(20e-3, 1e-6)
    noise = np.random.default_rng(5).uniform(-0.2e-3, 0.2e-3, time.size)
    vd = damped_step(time, 5e-3, 0.3, amplitude=50e-3) + noise
    assert measure.zeta(time, vd, 5e-3) == pytest.approx(0.3, abs=0.02)


def test_zeta_high_range():
    time = uneven_time(8e-3, 1e-6)
    vd = damped_step(time, 5e-3, 0.5, frequency=10e3)
    assert measure.zeta(time, vd, 5e-3) == pytest.approx(0.5, abs=0.02)


def test_zeta_skips_small_kick_at_step():
    time = uneven_time(20e-3, 2e-6)
    kick = np.where((time > 5e-3) & (time < 5.02e-3), -0.5e-3, 0)
    vd = damped_step(time, 5e-3, 0.3) + kick
    assert measure.zeta(time, vd, 5e-3) == pytest.approx(0.3, abs=0.02)


def test_zeta_rest_from_last_millisecond():
    time = uneven_time(20e-3, 10e-6)
    vd = damped_step(time, 5e-3, 0.3) + np.where(time < 3.5e-3, 20e-3, 0)
    assert measure.zeta(time, vd, 5e-3) == pytest.approx(0.3, abs=0.02)


def test_zeta_overdamped_reads_one():
    time = uneven_time(20e-3, 10e-6)
    t = np.clip(time - 5e-3, 0, None)
    vd = 1.9e-3 + 20e-3 * (np.exp(-t / 2e-3) - np.exp(-t / 0.2e-3))
    assert measure.zeta(time, vd, 5e-3) == 1.0


def test_zeta_no_response_fails():
    time = uneven_time(20e-3, 10e-6)
    vd = damped_step(time, 5e-3, 0.3, amplitude=0.1e-3)
    with pytest.raises(measure.MeasureError, match="no response"):
        measure.zeta(time, vd, 5e-3)


def test_zeta_needs_rest_before_step():
    time = uneven_time(20e-3, 10e-6)
    vd = damped_step(time, 0.5e-3, 0.3)
    with pytest.raises(measure.MeasureError, match="does not cover"):
        measure.zeta(time, vd, 0.5e-3)


def test_zeta_record_ending_in_first_lobe_fails():
    time = uneven_time(5.4e-3, 10e-6)
    vd = damped_step(time, 5e-3, 0.3)
    with pytest.raises(measure.MeasureError, match="rest level"):
        measure.zeta(time, vd, 5e-3)


def test_zeta_record_ending_in_second_lobe_fails():
    time = uneven_time(5.6e-3, 10e-6)
    vd = damped_step(time, 5e-3, 0.3)
    with pytest.raises(measure.MeasureError, match="second extreme"):
        measure.zeta(time, vd, 5e-3)


# Harmonic distortion

def test_thd_known_on_uneven_time():
    time = uneven_time(12 / F0, 10e-6)
    vd = tone(time, [50e-3, 1.2e-3, 0.9e-3])
    assert measure.thd(time, vd, F0)[0] == pytest.approx(3.0, abs=0.1)


def test_thd_uses_last_five_periods():
    time = uneven_time(12 / F0, 10e-6)
    vd = tone(time, [50e-3, 1.2e-3, 0.9e-3])
    early = time < time[-1] - 5.5 / F0
    vd[early] += 10e-3 * np.sin(2 * math.pi * 4 * F0 * time[early])
    assert measure.thd(time, vd, F0)[0] == pytest.approx(3.0, abs=0.1)


def test_thd_coarse_uneven_record_stays_exact():
    time = uneven_time(12 / F0, 40e-6)
    vd = tone(time, [50e-3, 1.2e-3, 0.9e-3])
    assert measure.thd(time, vd, F0)[0] == pytest.approx(3.0, abs=0.01)


def test_thd_counts_harmonics_to_ninth():
    time = uneven_time(12 / F0, 5e-6)
    vd = tone(time, [50e-3, 0, 0, 0, 0, 0, 0, 0, 1.5e-3, 5e-3])
    assert measure.thd(time, vd, F0)[0] == pytest.approx(3.0, abs=0.1)


def test_thd_second_and_third_known():
    time = uneven_time(12 / F0, 10e-6)
    vd = tone(time, [50e-3, 2e-3, 0.5e-3, 0.3e-3])
    total, second, third = measure.thd(time, vd, F0)
    assert second == pytest.approx(4.0, abs=0.05)
    assert third == pytest.approx(1.0, abs=0.05)
    assert total == pytest.approx(math.sqrt(4.0 ** 2 + 1.0 ** 2 + 0.6 ** 2), abs=0.05)


def test_thd_second_from_asymmetric_gain():
    # A square law b x^2 on x = a sin gives a second of b a / 2 and no third
    time = uneven_time(12 / F0, 10e-6)
    x = 50e-3 * np.sin(2 * math.pi * F0 * time)
    total, second, third = measure.thd(time, x + 1.2 * x ** 2, F0)
    assert second == pytest.approx(100 * 1.2 * 50e-3 / 2, abs=0.05)
    assert third < 0.05
    assert total == pytest.approx(second, abs=0.05)


def test_thd_pure_tone_reads_low():
    time = uneven_time(12 / F0, 10e-6)
    vd = tone(time, [50e-3])
    assert max(measure.thd(time, vd, F0)) < 0.05


def test_thd_no_tone_fails():
    time = uneven_time(12 / F0, 10e-6)
    vd = tone(time, [0.05e-3, 0.05e-3])
    with pytest.raises(measure.MeasureError, match="fundamental"):
        measure.thd(time, vd, F0)


def test_thd_coarse_record_fails():
    time = uneven_time(12 / F0, 100e-6)
    vd = tone(time, [50e-3])
    with pytest.raises(measure.MeasureError, match="samples"):
        measure.thd(time, vd, F0)


# Settling after a burst

@pytest.mark.parametrize("rest", [1.9e-3, -1.9e-3])
@pytest.mark.parametrize("amplitude", [50e-3, -50e-3])
def test_settle_exponential_tail(rest, amplitude):
    time = uneven_time(25e-3, 10e-6)
    vd = burst(time, 5e-3, 10e-3, lambda t: amplitude * np.exp(-t / 1e-3), rest=rest)
    expected = 1e-3 * math.log(50e-3 / 2e-3)
    assert measure.settle(time, vd, 5e-3, 10e-3) == pytest.approx(expected, abs=0.1e-3)


def test_settle_ringing_tail():
    def tail(t):
        return 50e-3 * np.exp(-t / 1.5e-3) * np.sin(2 * math.pi * 1e3 * t)

    # Find the last exit from the band on a fine grid
    fine = np.arange(0, 15e-3, 0.1e-6)
    expected = fine[np.flatnonzero(np.abs(tail(fine)) > 2e-3)[-1]]

    time = uneven_time(25e-3, 10e-6)
    vd = burst(time, 5e-3, 10e-3, tail)
    assert measure.settle(time, vd, 5e-3, 10e-3) == pytest.approx(expected, abs=0.1e-3)


def test_settle_sustained_oscillation_reads_window():
    time = uneven_time(25e-3, 10e-6)
    vd = burst(time, 5e-3, 10e-3, lambda t: 20e-3 * np.sin(2 * math.pi * 1e3 * t))
    assert measure.settle(time, vd, 5e-3, 10e-3) == pytest.approx(15e-3, abs=0.1e-3)


def test_settle_quiet_tail_reads_zero():
    time = uneven_time(25e-3, 10e-6)
    vd = burst(time, 5e-3, 10e-3, lambda t: 1e-3 * np.sin(2 * math.pi * 1e3 * t))
    assert measure.settle(time, vd, 5e-3, 10e-3) == 0.0


def test_settle_short_record_fails():
    time = uneven_time(24e-3, 10e-6)
    vd = burst(time, 5e-3, 10e-3, lambda t: 50e-3 * np.exp(-t / 1e-3))
    with pytest.raises(measure.MeasureError, match="does not cover"):
        measure.settle(time, vd, 5e-3, 10e-3)


# Ringing at the end of the window

def test_ringing_sustained_tone_reads_peak_to_peak():
    time = uneven_time(25e-3, 10e-6)
    vd = burst(time, 5e-3, 10e-3, lambda t: 50e-3 * np.exp(-t / 1e-3) + 0.3e-3 * np.sin(2 * math.pi * 1e3 * t))
    assert measure.ringing(time, vd, 10e-3) == pytest.approx(0.6e-3, abs=0.02e-3)


def test_ringing_ignores_the_first_10_ms():
    time = uneven_time(25e-3, 10e-6)
    vd = burst(time, 5e-3, 10e-3, lambda t: np.where(t < 9.9e-3, 20e-3 * np.sin(2 * math.pi * 1e3 * t), 0))
    assert measure.ringing(time, vd, 10e-3) == pytest.approx(0, abs=1e-9)


def test_ringing_stops_at_the_window_end():
    time = uneven_time(30e-3, 10e-6)
    vd = burst(time, 5e-3, 10e-3, lambda t: np.where(t > 15.1e-3, 20e-3, 0))
    assert measure.ringing(time, vd, 10e-3) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(0, 24.9e-3), (20.5e-3, 25e-3)])
def test_ringing_record_short_of_last_5_ms_fails(first, last):
    time = uneven_time(25e-3, 10e-6)
    time = time[(time >= first) & (time <= last)]
    vd = burst(time, 5e-3, 10e-3, lambda t: 0.3e-3 * np.sin(2 * math.pi * 1e3 * t))
    with pytest.raises(measure.MeasureError, match="does not cover"):
        measure.ringing(time, vd, 10e-3)


def test_ringing_span_longer_than_window_fails():
    time = uneven_time(25e-3, 10e-6)
    vd = burst(time, 5e-3, 10e-3, lambda t: 0 * t)
    with pytest.raises(measure.MeasureError, match="span"):
        measure.ringing(time, vd, 10e-3, span=20e-3)


# Events

def count(edges, start_high=False, t_stop=22e-3, t_open=5e-3, t_close=20e-3):
    time = event_time(t_stop, edges)
    return measure.events(time, req_wave(time, edges, start_high), [(t_open, t_close)], VDD)


def test_events_pulse_train():
    before = [1e-3, 1.2e-3, 2e-3, 2.2e-3]
    inside = [6e-3, 6.1e-3, 8e-3, 8.1e-3, 10e-3, 10.1e-3, 12e-3, 12.1e-3, 19e-3, 19.1e-3]
    after = [20.5e-3, 20.6e-3]
    assert count(before + inside + after) == (5, 2)


def test_events_high_at_opening_counts_one():
    assert count([4.9e-3, 5.2e-3]) == (1, 1)


def test_events_rise_that_stays_high():
    assert count([8e-3]) == (1, 0)


def test_events_falling_edge_does_not_count():
    assert count([1e-3], start_high=True) == (0, 0)
    assert count([8e-3], start_high=True) == (1, 0)


def test_events_slow_edge_with_ripple_counts_once():
    time = np.union1d(uneven_time(22e-3, 10e-6), np.linspace(8e-3, 8.002e-3, 201))
    ramp = np.clip((time - 8e-3) / 1.5e-6, 0, 1) * VDD
    req = ramp + 0.05 * VDD * np.sin(2 * math.pi * 20e6 * time)
    assert measure.events(time, req, [(5e-3, 20e-3)], VDD) == (1, 0)


def test_events_glitch_without_rearm_counts_once():
    knots = [0, 8e-3, 8.0001e-3, 9e-3, 9.0001e-3, 9.001e-3, 9.0011e-3, 1]
    time = np.union1d(uneven_time(22e-3, 10e-6), knots[1:-1])
    req = np.interp(time, knots, [0, 0, VDD, VDD, 0.45 * VDD, 0.45 * VDD, VDD, VDD])
    assert measure.events(time, req, [(5e-3, 20e-3)], VDD) == (1, 0)


def test_events_windows_add_up():
    edges = [1e-3, 1.1e-3, 6e-3, 6.1e-3, 9e-3, 9.1e-3, 14e-3, 14.1e-3, 16e-3, 16.1e-3, 17e-3]
    time = event_time(22e-3, edges)
    req = req_wave(time, edges)
    assert measure.events(time, req, [(5e-3, 10e-3), (15e-3, 20e-3)], VDD) == (4, 1)
    assert measure.events(time, req, [(15e-3, 20e-3), (5e-3, 10e-3)], VDD) == (4, 1)


def test_events_high_at_second_window_counts_one():
    time = event_time(22e-3, [14e-3, 16e-3])
    req = req_wave(time, [14e-3, 16e-3])
    assert measure.events(time, req, [(5e-3, 10e-3), (15e-3, 20e-3)], VDD) == (1, 0)


def test_events_overlapping_windows_fail():
    time = event_time(22e-3, [8e-3])
    with pytest.raises(measure.MeasureError, match="overlap"):
        measure.events(time, req_wave(time, [8e-3]), [(5e-3, 10e-3), (9e-3, 12e-3)], VDD)


def test_events_normal_handshake_passes():
    edges = [6e-3, 6.05e-3, 8e-3, 8.05e-3, 12e-3, 12.05e-3]
    time = event_time(22e-3, edges)
    signals = handshake(time, edges)
    assert measure.events(time, signals["v(req)"], [(5e-3, 20e-3)], VDD, signals["v(ack)"]) == (3, 0)


# REQ or ACK parked at mid-supply, as the handshake's second DC solution does
@pytest.mark.parametrize("level", [0.3, 0.5, 0.75])
@pytest.mark.parametrize("stuck", ["req", "ack"])
def test_events_midrail_fails(level, stuck):
    time = event_time(22e-3, [6e-3, 6.05e-3, 9e-3, 9.5e-3])
    signals = handshake(time, [6e-3, 6.05e-3])
    signals[f"v({stuck})"] = np.where((time >= 9e-3) & (time <= 9.5e-3), level * VDD, signals[f"v({stuck})"])
    with pytest.raises(measure.MeasureError, match=stuck.upper() + " stays between"):
        measure.events(time, signals["v(req)"], [(5e-3, 20e-3)], VDD, signals["v(ack)"])


def test_events_midrail_for_the_whole_window_fails():
    time = uneven_time(22e-3, 10e-6)
    req = np.full_like(time, 0.89)
    ack = np.full_like(time, 0.6)
    with pytest.raises(measure.MeasureError, match="REQ stays between"):
        measure.events(time, req, [(5e-3, 20e-3)], VDD, ack)


def test_events_midrail_just_over_limit_fails_and_just_under_passes():
    time = np.linspace(0, 22e-3, 22001)
    time = np.sort(np.concatenate((time, [9e-3 + 0.5e-6, 9e-3 + 2.5e-6, 9e-3 + 1.5e-6])))
    def pulse(length):
        return np.interp(time, [0, 9e-3, 9e-3 + 1e-9, 9e-3 + length, 9e-3 + length + 1e-9, 1],
                         [0, 0, 0.5 * VDD, 0.5 * VDD, 0, 0])
    low = np.zeros_like(time)
    assert measure.events(time, pulse(1.5e-6), [(5e-3, 20e-3)], VDD, low) == (1, 0)
    with pytest.raises(measure.MeasureError, match="REQ stays between"):
        measure.events(time, pulse(2.5e-6), [(5e-3, 20e-3)], VDD, low)


def test_events_midrail_outside_window_passes():
    time = uneven_time(22e-3, 10e-6)
    req = np.where((time > 1e-3) & (time < 2e-3), 0.45 * VDD, 0.0)
    assert measure.events(time, req, [(5e-3, 20e-3)], VDD, np.zeros_like(time)) == (0, 0)


def test_midrail_span_joins_across_time_points():
    time = np.array([0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6])
    signal = np.array([0, 0.5, 0.6, 0.7, 0.5, 0]) * VDD
    spans = measure.midrail_spans(time, signal, VDD)
    assert len(spans) == 1
    assert spans[0][0] == pytest.approx(0.4e-6)
    assert spans[0][1] == pytest.approx(4.6e-6)


# Valid run folders, one a kind

def case_step(folder, low=0.3, high=0.5):
    time = uneven_time(20e-3, 10e-6)
    write_wrdata(folder / "step_low.dat", time, {"vd": damped_step(time, 5e-3, low)})
    time = uneven_time(8e-3, 1e-6, seed=3)
    write_wrdata(folder / "step_high.dat", time, {"vd": damped_step(time, 5e-3, high, frequency=10e3, rest=-1.9e-3)})
    return {"options": ["--at", 5e-3], "file": "step_high.dat", "column": "vd", "cut": 5.03e-3}


def case_thd(folder):
    time = uneven_time(12 / F0, 10e-6)
    write_wrdata(folder / "thd.dat", time, {"vd": tone(time, [50e-3, 1.2e-3, 0.9e-3])})
    (folder / "cf.txt").write_text(f"{F0:.10e}\n")
    return {"options": [], "file": "thd.dat", "column": "vd", "cut": 4e-3}


def case_burst(folder):
    time = uneven_time(25e-3, 10e-6)
    write_wrdata(folder / "burst.dat", time, {"vd": burst(time, 5e-3, 10e-3, lambda t: 50e-3 * np.exp(-t / 1e-3))})
    (folder / "burst.txt").write_text("0.005 0.01\n")
    return {"options": [], "file": "burst.dat", "column": "vd", "cut": 24e-3}


def case_events(folder):
    edges = [1e-3, 1.2e-3, 6e-3, 6.1e-3, 8e-3, 8.1e-3, 12e-3, 12.1e-3]
    time = event_time(22e-3, edges)
    write_wrdata(folder / "events.dat", time, handshake(time, edges))
    return {"options": ["--open", 5e-3, "--close", 20e-3, "--vdd", VDD], "file": "events.dat",
            "column": "v(req)", "cut": 19e-3}


CASES = {"step": case_step, "thd": case_thd, "burst": case_burst, "events": case_events}


# Command line

@pytest.mark.parametrize("low, high", [(0.3, 0.5), (0.5, 0.3)])
def test_cli_step_reports_worse_range(tmp_path, low, high):
    case = case_step(tmp_path, low, high)
    done, figures = run("step", tmp_path, *case["options"])
    assert done.returncode == 0, done.stderr
    assert figures["zeta_low"] == pytest.approx(low, abs=0.02)
    assert figures["zeta_high"] == pytest.approx(high, abs=0.02)
    assert figures["zeta"] == min(figures["zeta_low"], figures["zeta_high"])
    assert figures["zeta"] == pytest.approx(0.3, abs=0.02)


def test_cli_step_overdamped_notes_it(tmp_path):
    case = case_step(tmp_path)
    time = uneven_time(20e-3, 10e-6)
    t = np.clip(time - 5e-3, 0, None)
    write_wrdata(tmp_path / "step_low.dat", time, {"vd": 20e-3 * (np.exp(-t / 2e-3) - np.exp(-t / 0.2e-3))})
    done, figures = run("step", tmp_path, *case["options"])
    assert done.returncode == 0, done.stderr
    assert figures["zeta_low"] == 1.0
    assert figures["zeta"] == pytest.approx(0.5, abs=0.02)
    assert "overdamped" in done.stderr


@pytest.mark.parametrize("text", [f"{F0:.10e}\n", f"cf = {F0}\n"])
def test_cli_thd_from_cf_file(tmp_path, text):
    case_thd(tmp_path)
    (tmp_path / "cf.txt").write_text(text)
    done, figures = run("thd", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["thd_pct"] == pytest.approx(3.0, abs=0.1)
    assert figures["f0_hz"] == pytest.approx(F0)


def test_cli_thd_prints_second_and_third(tmp_path):
    case_thd(tmp_path)
    time = uneven_time(12 / F0, 10e-6)
    write_wrdata(tmp_path / "thd.dat", time, {"vd": tone(time, [50e-3, 0.6e-3, 1.8e-3])})
    done, figures = run("thd", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["h2_pct"] == pytest.approx(1.2, abs=0.05)
    assert figures["h3_pct"] == pytest.approx(3.6, abs=0.05)
    assert figures["thd_pct"] == pytest.approx(math.hypot(1.2, 3.6), abs=0.05)


def test_cli_thd_from_option(tmp_path):
    case_thd(tmp_path)
    (tmp_path / "cf.txt").unlink()
    done, figures = run("thd", tmp_path, "--f0", F0)
    assert done.returncode == 0, done.stderr
    assert figures["thd_pct"] == pytest.approx(3.0, abs=0.1)


def test_cli_burst_from_times_file(tmp_path):
    case_burst(tmp_path)
    done, figures = run("burst", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["settle_ms"] == pytest.approx(1.0 * math.log(50 / 2), abs=0.1)
    assert figures["ringing_mv"] == pytest.approx(50 * math.exp(-10), abs=0.2e-3)


def test_cli_burst_ringing_over_given_span(tmp_path):
    case_burst(tmp_path)
    done, figures = run("burst", tmp_path, "--span", 14e-3)
    assert done.returncode == 0, done.stderr
    assert figures["ringing_mv"] == pytest.approx(50 * (math.exp(-1) - math.exp(-15)), abs=0.1)


def test_cli_burst_from_options(tmp_path):
    case_burst(tmp_path)
    (tmp_path / "burst.txt").write_text("0.005 0.008\n")
    done, figures = run("burst", tmp_path, "--start", 5e-3, "--end", 10e-3)
    assert done.returncode == 0, done.stderr
    assert figures["settle_ms"] == pytest.approx(1.0 * math.log(50 / 2), abs=0.1)


def test_cli_burst_sustained_oscillation(tmp_path):
    time = uneven_time(25e-3, 10e-6)
    vd = burst(time, 5e-3, 10e-3, lambda t: 20e-3 * np.sin(2 * math.pi * 1e3 * t))
    write_wrdata(tmp_path / "burst.dat", time, {"vd": vd})
    (tmp_path / "burst.txt").write_text("0.005 0.01\n")
    done, figures = run("burst", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["settle_ms"] == pytest.approx(15, abs=0.1)
    assert figures["ringing_mv"] == pytest.approx(40, abs=0.1)


def test_cli_events_with_prefix(tmp_path):
    case = case_events(tmp_path)
    time = event_time(22e-3, [4.9e-3, 5.2e-3, 15e-3], seed=4)
    write_wrdata(tmp_path / "events_high.dat", time, handshake(time, [4.9e-3, 5.2e-3, 15e-3]))
    done, figures = run("events", tmp_path, *case["options"])
    assert done.returncode == 0, done.stderr
    assert figures == {"events": 3, "settling_events": 1}
    done, figures = run("events", tmp_path, "--file", "events_high.dat", "--prefix", "high_",
                        "--open", 5e-3, "--close", 20e-3, env={"SIGNOFF_VDD": str(VDD)})
    assert done.returncode == 0, done.stderr
    assert figures == {"high_events": 2, "high_settling_events": 1}


def test_cli_events_two_windows(tmp_path):
    case_events(tmp_path)
    done, figures = run("events", tmp_path, "--open", 5e-3, "--close", 7e-3, "--open", 11e-3, "--close", 20e-3,
                        "--vdd", VDD)
    assert done.returncode == 0, done.stderr
    assert figures == {"events": 2, "settling_events": 1}


def test_cli_events_unpaired_window_fails(tmp_path):
    case_events(tmp_path)
    done, _ = run("events", tmp_path, "--open", 5e-3, "--close", 7e-3, "--open", 11e-3, "--vdd", VDD)
    assert_fails(done, "events")


def test_cli_events_without_ack_column_fails(tmp_path):
    time = event_time(22e-3, [6e-3, 6.1e-3])
    write_wrdata(tmp_path / "events.dat", time, {"v(req)": req_wave(time, [6e-3, 6.1e-3])})
    done, _ = run("events", tmp_path, "--open", 5e-3, "--close", 20e-3, "--vdd", VDD)
    assert_fails(done, "events")


def test_cli_events_midrail_ack_fails(tmp_path):
    time = event_time(22e-3, [6e-3, 6.1e-3])
    signals = handshake(time, [6e-3, 6.1e-3])
    signals["v(ack)"] = np.where(time > 15e-3, 0.6, signals["v(ack)"])
    write_wrdata(tmp_path / "events.dat", time, signals)
    done, figures = run("events", tmp_path, "--open", 5e-3, "--close", 20e-3, "--vdd", VDD)
    assert_fails(done, "events")
    assert "ACK stays between" in done.stderr


# Inputs that must fail

def fault_missing(path, case):
    path.unlink()


def fault_empty(path, case):
    path.write_text("")


def fault_header_only(path, case):
    path.write_text(path.read_text().splitlines()[0] + "\n")


def fault_truncated_line(path, case):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = lines[middle].split()[0]
    path.write_text("\n".join(lines) + "\n")


def fault_text_line(path, case):
    lines = path.read_text().splitlines()
    lines.insert(len(lines) // 2, "Warning: timestep too small")
    path.write_text("\n".join(lines) + "\n")


def fault_missing_column(path, case):
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(case["column"], "v(out)")
    path.write_text("\n".join(lines) + "\n")


def fault_nan(path, case):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = lines[middle].split()[0] + "  nan"
    path.write_text("\n".join(lines) + "\n")


def fault_time_backward(path, case):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    path.write_text("\n".join(lines) + "\n")


def fault_short(path, case):
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= case["cut"]]
    path.write_text("\n".join([lines[0], *kept]) + "\n")


FAULTS = [fault_missing, fault_empty, fault_header_only, fault_truncated_line, fault_text_line,
          fault_missing_column, fault_nan, fault_time_backward, fault_short]


def assert_fails(done, kind):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.splitlines()[-1].startswith(f"measure {kind}: ")


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.__name__[6:])
@pytest.mark.parametrize("kind", CASES)
def test_cli_bad_input_fails(tmp_path, kind, fault):
    case = CASES[kind](tmp_path)
    fault(tmp_path / case["file"], case)
    done, _ = run(kind, tmp_path, *case["options"])
    assert_fails(done, kind)


@pytest.mark.parametrize("text", [None, "", "cf\n", "nan\n", "1013.7\n1013.7\n", "1013.7 2027.4\n"])
def test_cli_thd_bad_cf_file_fails(tmp_path, text):
    case_thd(tmp_path)
    if text is None:
        (tmp_path / "cf.txt").unlink()
    else:
        (tmp_path / "cf.txt").write_text(text)
    done, _ = run("thd", tmp_path)
    assert_fails(done, "thd")


@pytest.mark.parametrize("fault", [fault_missing, fault_text_line], ids=["missing", "garbled"])
def test_cli_thd_bad_record_prints_no_harmonic(tmp_path, fault):
    case = case_thd(tmp_path)
    fault(tmp_path / case["file"], case)
    done, figures = run("thd", tmp_path)
    assert_fails(done, "thd")
    assert "h2_pct" not in figures and "h3_pct" not in figures


@pytest.mark.parametrize("text", [None, "", "0.005\n", "0.005 end\n", "0.01 0.005\n"])
def test_cli_burst_bad_times_file_fails(tmp_path, text):
    case_burst(tmp_path)
    if text is None:
        (tmp_path / "burst.txt").unlink()
    else:
        (tmp_path / "burst.txt").write_text(text)
    done, _ = run("burst", tmp_path)
    assert_fails(done, "burst")


def test_cli_burst_with_one_time_fails(tmp_path):
    case_burst(tmp_path)
    done, _ = run("burst", tmp_path, "--start", 5e-3)
    assert_fails(done, "burst")


def test_cli_step_without_response_fails(tmp_path):
    case = case_step(tmp_path)
    time = uneven_time(20e-3, 10e-6)
    write_wrdata(tmp_path / "step_low.dat", time, {"vd": np.full_like(time, 1.9e-3)})
    done, _ = run("step", tmp_path, *case["options"])
    assert_fails(done, "step")


def test_cli_events_without_supply_fails(tmp_path):
    case_events(tmp_path)
    done, _ = run("events", tmp_path, "--open", 5e-3, "--close", 20e-3)
    assert_fails(done, "events")


def test_cli_without_run_folder_fails(tmp_path):
    case = case_burst(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT), "burst", *map(str, case["options"])],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert_fails(done, "burst")
