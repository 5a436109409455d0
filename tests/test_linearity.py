import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import linearity  # noqa: E402
import linearity_sweep  # noqa: E402
import model_gain  # noqa: E402
from command_bench import MeasureError  # noqa: E402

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
             "current_ip": 50e-6, "current_in": 51e-6, "current_qp": 52e-6, "current_qn": 53e-6,
             "ro_ip": 90e3, "ro_in": 91e3, "ro_qp": 92e3, "ro_qn": 93e3,
             "v_ip": 0.88, "v_in": 0.881, "v_qp": 0.882, "v_qn": 0.883}
    params = model_gain.gain_parameters(lna, mixer, 1.08)
    assert params["g_i_re"] == pytest.approx(CONVERSION)
    assert params["g_q_im"] == pytest.approx(-CONVERSION)
    assert params["a_lna_im"] == 17.0
    assert params["r_qn"] == 6300.0
    assert params["vdd"] == 1.08
    assert (params["ro_in"], params["ro_qn"], params["v_qp"]) == (91e3, 93e3, 0.882)
    for name, value in (("ro_qp", 0.0), ("v_in", None), ("current_qn", None)):
        broken = {**mixer, name: value} if value is not None else {k: v for k, v in mixer.items() if k != name}
        with pytest.raises(MeasureError):
            model_gain.gain_parameters(lna, broken, 1.08)


# SWING
def carrier_run(sign_i=1, sign_q=-1):
    """Carrier windows and clamps: the mixer input is 0.03 + 0.04j V for 5 mV of pins at 10 mV of EMF.
    I's n node and Q's p node carry the larger current and are taken 0.1 to 0.8 V down, each to 0.9,
    0.8, 0.6... of it, while the other node stays put and rises to 1.1, 1.2, 1.3... of its own."""
    figures = {"carrier_re_small": 0.03, "carrier_im_small": 0.04, "carrier_pins_re_small": 0.003,
               "carrier_pins_im_small": -0.004, "emf_small_v": 0.01, "emf_large_v": 0.08,
               "sign_i": sign_i, "sign_q": sign_q}
    quiet = {"ip": 50e-6, "in": 52e-6, "qp": 51e-6, "qn": 53e-6}
    large = {"ip": 40e-6, "in": 126e-6, "qp": 130e-6, "qn": 50e-6}
    for node, pin in (("ip", 0.86), ("in", 0.87), ("qp", 0.88), ("qn", 0.89)):
        figures[f"v_{node}"] = pin
        figures[f"current_{node}_quiet"] = quiet[node]
        figures[f"current_{node}_large"] = large[node]
    for index, window in enumerate(linearity.CLAMPS):
        volts = 0.1 * (index + 1)
        figures[f"clamp_v_{window}"] = volts
        for channel, sign in (("i", sign_i), ("q", sign_q)):
            for side, direction in (("p", 1), ("n", -1)):
                node = channel + side
                taken_down = direction * sign < 0
                figures[f"pin_{node}_{window}"] = figures[f"v_{node}"] - (volts if taken_down else 0.0)
                share = (0.9, 0.8, 0.6, 0.5, 0.4, 0.3, 0.25, 0.2)[index] if taken_down else 1.1 + 0.1 * index
                figures[f"current_{node}_{window}"] = share * large[node]
    return figures


def test_carrier_gain_is_referred_to_the_source():
    gain = linearity.carrier_gain(carrier_run())
    assert (gain["a_lna_re"], gain["a_lna_im"]) == (pytest.approx(6.0), pytest.approx(8.0))
    assert gain["a_in"] == pytest.approx(0.5)
    figures = carrier_run()
    del figures["carrier_pins_im_small"]
    with pytest.raises(MeasureError):
        linearity.carrier_gain(figures)


@pytest.mark.parametrize("sign_i, sign_q", [(1, -1), (-1, 1)])
def test_swing_table_follows_the_node_taken_down(sign_i, sign_q):
    table = linearity.swing_table(carrier_run(sign_i, sign_q))
    for channel in ("i", "q"):
        volts, ratios, others = zip(*table[channel])
        assert volts == pytest.approx((0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8))
        assert ratios == pytest.approx((1.0, 0.9, 0.8, 0.6, 0.5, 0.4, 0.3, 0.25, 0.2))
        assert others == pytest.approx((1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8))


def test_swing_table_ends_where_the_node_draws_more_again():
    figures = carrier_run()
    figures["current_in_clamp6"] = 0.45 * 126e-6
    figures["current_in_clamp8"] = 0.1 * 126e-6
    volts, ratios, _ = zip(*linearity.swing_table(figures)["i"])
    assert volts == pytest.approx((0.0, 0.1, 0.2, 0.3, 0.4, 0.5))
    assert ratios[-1] == pytest.approx(0.4)
    assert len(linearity.swing_table(figures)["q"]) == 9
    assert linearity.falling_part([(0.0, 1.0, 1.0), (0.1, 1.01, 1.0), (0.2, 0.9, 1.0)]) == [(0.0, 1.0, 1.0)]


def test_swing_table_refuses_a_slipped_clamp_or_sign():
    figures = carrier_run()
    figures["pin_qp_clamp3"] += 0.005
    with pytest.raises(MeasureError, match="bb_qp"):
        linearity.swing_table(figures)
    with pytest.raises(MeasureError, match="sign"):
        linearity.swing_table(carrier_run(sign_i=0))
    figures = carrier_run()
    del figures["current_in_clamp6"]
    with pytest.raises(MeasureError):
        linearity.swing_table(figures)


def test_mean_rise():
    # The -32 dBm carrier is 8 times the -50 dBm one, so the linear mixer input is 0.4 V. I's mean rises
    # by 32 uA and Q's by 38 uA.
    rise = linearity.mean_rise(carrier_run())
    assert rise["i"] == pytest.approx(32e-6 / 0.16)
    assert rise["q"] == pytest.approx(38e-6 / 0.16)
    figures = carrier_run()
    del figures["current_qn_quiet"]
    with pytest.raises(MeasureError):
        linearity.mean_rise(figures)


@pytest.fixture(scope="module")
def model_vvp(tmp_path_factory):
    out = tmp_path_factory.mktemp("linearity_model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), *(str(ROOT / source) for source in linearity_sweep.SOURCES)],
                   check=True, capture_output=True, text=True, timeout=120)
    return out


def small_parameters(tmp_path):
    text = (ROOT / "tests" / "cases" / "model" / "nominal.txt").read_text()
    text = text.replace("g_i_re 1.0e-3\n", "g_i_re 1.0e-5\n").replace("g_q_im -1.0e-3\n", "g_q_im -1.0e-5\n")
    params = tmp_path / "small.txt"
    params.write_text(text)
    return params


def test_written_swing_table_runs_the_model(tmp_path, model_vvp):
    swing = tmp_path / "swing.txt"
    linearity.write_swing(swing, linearity.swing_table(carrier_run()), {"i": 2e-4, "q": 3e-4}, "test table")
    lines = swing.read_text().splitlines()
    assert "swing q 0.8 0.2 1.8" in lines and "rise q 0.0003" in lines
    assert linearity_sweep.settled_change(model_vvp, small_parameters(tmp_path), swing, -40) == pytest.approx(0, abs=0.05)


def test_sweep_stops_at_the_model_range(tmp_path, model_vvp):
    swing = tmp_path / "narrow.txt"
    swing.write_text("swing i 0 1 1\nswing i 0.1 1 1\nswing q 0 1 1\nswing q 0.1 1 1\nrise i 0\nrise q 0\n")
    nominal = ROOT / "tests" / "cases" / "model" / "nominal.txt"
    assert linearity_sweep.settled_change(model_vvp, nominal, swing, -20) is None
    swing.write_text("swing i 0 1 1\nswing i 0.2 x 1\n")
    with pytest.raises(linearity_sweep.SweepError):
        linearity_sweep.settled_change(model_vvp, nominal, swing, -40)


def test_sweep_record_needs_its_runs(tmp_path):
    with pytest.raises(linearity_sweep.SweepError):
        linearity_sweep.corner_figures(tmp_path)
    (tmp_path / "command.log").write_text("".join(f"{name} = 1.5\n" for name in linearity_sweep.FIGURES))
    (tmp_path / "linearity_parameters.txt").write_text("vdd 1.2\n")
    with pytest.raises(linearity_sweep.SweepError, match="linearity_swing.txt"):
        linearity_sweep.corner_figures(tmp_path)
    (tmp_path / "linearity_swing.txt").write_text("rise i 0\n")
    figures, _, _ = linearity_sweep.corner_figures(tmp_path)
    assert figures["pin_low_v"] == 1.5
    (tmp_path / "command.log").write_text("p1db_dbm = -15.0\n")
    with pytest.raises(linearity_sweep.SweepError, match="gain_small_db"):
        linearity_sweep.corner_figures(tmp_path)
