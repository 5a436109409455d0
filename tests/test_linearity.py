import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import linearity  # noqa: E402
import linearity_sweep  # noqa: E402
import model_gain  # noqa: E402
from loops import MeasureError  # noqa: E402

GAIN = 10.0         # mixer input per volt at the pins
CONVERSION = 1e-3   # (n - p) current per volt at the mixer input, I channel; Q the same in quadrature


def window(pins, fall):
    """One window's phasors for a real pins amplitude and a response scaled by (1 - fall)."""
    probe = GAIN * pins
    beat = CONVERSION * probe * (1 - fall)
    return {"probe_re": probe, "probe_im": 0.0, "pins_re": pins, "pins_im": 0.0,
            "beat_i_cos_part": beat, "beat_i_sin_part": 0.0,
            "beat_q_cos_part": 0.0, "beat_q_sin_part": beat}


def run(k3, k5, second=0.02, third=0.05):
    figures = {}
    for name, pins in (("first", 1e-3), ("second", second), ("third", third)):
        x = GAIN * pins
        fall = 0.0 if name == "first" else k3 * x ** 2 + k5 * x ** 4
        for key, value in window(pins, fall).items():
            figures[f"{key}_{name}"] = value
    return figures


def test_fit_returns_known_k3_and_k5():
    k3, k5, falls = linearity.compression(run(-2.0, 8.0))
    assert k3 == pytest.approx(-2.0, rel=1e-6)
    assert k5 == pytest.approx(8.0, rel=1e-6)
    # x = 0.2 V in the second window: 1 + 0.08 - 0.0128 of the small-signal response
    assert falls["second"] == pytest.approx(20 * math.log10(1.0672), rel=1e-6)


def test_fit_keeps_signs_apart():
    k3, k5, _ = linearity.compression(run(3.0, -1.0))
    assert k3 == pytest.approx(3.0, rel=1e-6)
    assert k5 == pytest.approx(-1.0, rel=1e-6)


def test_fit_refuses_equal_drives_and_missing_windows():
    with pytest.raises(MeasureError):
        linearity.compression(run(1.0, 1.0, second=0.03, third=0.03))
    figures = run(1.0, 1.0)
    del figures["beat_q_sin_part_third"]
    with pytest.raises(MeasureError):
        linearity.compression(figures)


def test_adapt_changes_each_line_once(tmp_path):
    text = model_gain.adapt("bench/gain.sp", "header.spice", "cells.spice", model_gain.RECEIVER_DECK[1])
    assert "set edges = ( centre )" in text
    assert ".param vdd=" not in text
    assert text.splitlines()[1] == ".include header.spice"
    with pytest.raises(MeasureError):
        model_gain.adapt("bench/gain.sp", "header.spice", "cells.spice", [("no such line", "x")])


def test_gain_parameters_take_each_bench(tmp_path):
    lna = {"a_lna_re": 3.0, "a_lna_im": 17.0, "a_in": 0.49}
    mixer = {**window(1e-3, 0.0), "r_ip": 6000.0, "r_in": 6100.0, "r_qp": 6200.0, "r_qn": 6300.0,
             "current_ip": 50e-6, "current_in": 51e-6, "current_qp": 52e-6, "current_qn": 53e-6}
    params = model_gain.gain_parameters(lna, mixer, 1.08)
    assert params["g_i_re"] == pytest.approx(CONVERSION)
    assert params["g_q_im"] == pytest.approx(-CONVERSION)
    assert params["a_lna_im"] == 17.0
    assert params["r_qn"] == 6300.0
    assert params["vdd"] == 1.08
    del mixer["current_qn"]
    with pytest.raises(MeasureError):
        model_gain.gain_parameters(lna, mixer, 1.08)


def test_sweep_record_needs_its_runs(tmp_path):
    with pytest.raises(linearity_sweep.SweepError):
        linearity_sweep.corner_figures(tmp_path)
    (tmp_path / "command.log").write_text("p1db_dbm = -15.0\nchange_20dbm_db = 2.1\n")
    (tmp_path / "linearity_parameters.txt").write_text("vdd 1.2\n")
    with pytest.raises(linearity_sweep.SweepError):
        linearity_sweep.corner_figures(tmp_path)
