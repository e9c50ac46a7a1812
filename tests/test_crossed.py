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
