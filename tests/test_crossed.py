# Tests of the crossed-corner runner

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import crossed  # noqa: E402


@pytest.mark.parametrize("temp, iref", [(25, 10.0e-9), (0, 9.1615e-9), (70, 11.509e-9)])
def test_ptat_iref_matches_the_locked_corners(temp, iref):
    assert crossed.ptat_iref(temp) == pytest.approx(iref, rel=1e-4)


def test_benches_judged_at_tt_alone_are_left_out():
    rows = [{"figure": "model.error_pct", "corners": ["tt"]},
            {"figure": "ac.cf_low_hz"},
            {"figure": "neuron.leak_pa", "corners": ["tt"]},
            {"figure": "neuron.late_ack_drops"},
            {"figure": "threshold.vth_mv", "corners": ["tt", "ss_cold", "ff_hot"]}]
    assert crossed.crossed_benches(rows) == ["ac", "neuron", "threshold"]
    assert crossed.crossed_benches(list(reversed(rows))) == ["ac", "neuron", "threshold"]


def test_figures_come_from_the_logs(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: x\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                                      "cf_low_hz = 1015.9\nnote = here\nq = nan\n"
                                      "cf_high_hz          =  9.304006e+03\n"
                                      "settle_up_us        =  1.86e+02 at= 2.1e-03\n")
    (tmp_path / "post.log").write_text("measure: events.dat: 3 rows\nevents = 0\n")
    assert crossed.figures_of(tmp_path) == {"cf_low_hz": 1015.9, "cf_high_hz": 9304.006, "settle_up_us": 186.0,
                                            "events": 0.0}


def test_no_log_gives_no_figure(tmp_path):
    assert crossed.figures_of(tmp_path) == {}


def test_benches_judged_on_samples_alone():
    rows = [{"figure": "threshold.vth_mv", "samples": 30},
            {"figure": "idle.events"}, {"figure": "idle.events", "samples": 30},
            {"figure": "offset.vos_mv", "samples": 30, "corners": ["tt"]}]
    assert crossed.sampled_benches(rows) == {"threshold", "offset"}


def finished_run(folder, bench, values):
    for index, value in enumerate(values, start=1):
        run = folder / "spec" / bench / f"ss_cold_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"vth_mv = {value}\n")
    (folder / "sim.log").write_text("row threshold, met on the schematic\nNot a sign-off. Schematic of bias\n")


CROSSING = ("ss, 1.62 V, 70 C", "ss_cold", None, 70)


@pytest.mark.parametrize("values", [[7.5, 11.0], [11.0, 7.5]])
def test_finished_run_is_collected_with_its_extremes(tmp_path, values):
    finished_run(tmp_path, "threshold", values)
    figures = crossed.simulate(tmp_path, CROSSING, "threshold", samples=2, collect=True)
    assert figures == {"vth_mv_least": 7.5, "vth_mv_greatest": 11.0}


def test_unfinished_run_is_not_collected(tmp_path):
    finished_run(tmp_path, "threshold", [7.5, 11.0])
    (tmp_path / "sim.log").write_text("row threshold, met on the schematic\n")
    with pytest.raises(crossed.NotRun):
        crossed.simulate(tmp_path, CROSSING, "threshold", samples=2, collect=True)


def test_missing_log_is_not_collected(tmp_path):
    with pytest.raises(crossed.NotRun):
        crossed.simulate(tmp_path, CROSSING, "threshold", samples=2, collect=True)


def test_collected_run_short_of_samples_fails(tmp_path):
    finished_run(tmp_path, "threshold", [7.5])
    with pytest.raises(crossed.CrossedError):
        crossed.simulate(tmp_path, CROSSING, "threshold", samples=2, collect=True)


def test_collected_run_that_failed_fails(tmp_path):
    finished_run(tmp_path, "threshold", [7.5])
    (tmp_path / "sim.log").write_text("row threshold, not measured: 1 of 1 runs gave no value\nNot a sign-off.\n")
    with pytest.raises(crossed.CrossedError):
        crossed.simulate(tmp_path, CROSSING, "threshold", samples=0, collect=True)
