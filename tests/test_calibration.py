import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import calibration  # noqa: E402
from calibration import MeasureError  # noqa: E402


def run_figures():
    """Figures of a parameter run with round numbers: I and Q differ everywhere."""
    figures = {
        "supply_v": 1.2, "probe_emf_v": 2e-3,
        "r_ip": 6000.0, "r_in": 6100.0, "r_qp": 6200.0, "r_qn": 6300.0,
        "probe_re": 0.01, "probe_im": 0.0,
        "pins_re": 1e-3, "pins_im": 0.0,
        "leak_re": 1e-3, "leak_im": 0.0,
        "beat_i_cos_part": 2e-6, "beat_i_sin_part": -1e-6,
        "beat_q_cos_part": -1e-6, "beat_q_sin_part": -3e-6,
        "mix_ip_avg": 50e-6, "mix_in_avg": 51e-6, "mix_qp_avg": 52e-6, "mix_qn_avg": 53e-6,
        "ro_ip": 90e3, "ro_in": 91e3, "ro_qp": 92e3, "ro_qn": 93e3,
        "v_ip": 0.88, "v_in": 0.881, "v_qp": 0.882, "v_qn": 0.883,
        "rnd_i": 0.15e-6, "rnd_q": 0.17e-6,
        "cmp_i_offset_mv": -0.5, "cmp_q_offset_mv": 1.25,
    }
    for channel in ("i", "q"):
        for bit in range(6):
            unit = 0.16e-6 * 2 ** bit
            figures[f"dac_{channel}{bit}_p1"] = unit
            figures[f"dac_{channel}{bit}_n1"] = 1e-12
            figures[f"dac_{channel}{bit}_p0"] = 2e-12
            figures[f"dac_{channel}{bit}_n0"] = unit
    return figures


def test_conversion_and_self_mixing():
    params = calibration.model_parameters(run_figures(), 32e-12, 2e-3)
    # g X = cos part - j sin part, so g_i = (2e-6 + 1e-6 j)/0.01 and g_q = (-1e-6 + 3e-6 j)/0.01
    assert params["g_i_re"] == pytest.approx(2e-4)
    assert params["g_i_im"] == pytest.approx(1e-4)
    assert params["g_q_re"] == pytest.approx(-1e-4)
    assert params["g_q_im"] == pytest.approx(3e-4)
    # Re(g L) is 2e-7 on I and -1e-7 on Q; half of it goes back onto p and comes off n
    assert params["i_ip"] == pytest.approx(50e-6 + 1e-7)
    assert params["i_in"] == pytest.approx(51e-6 - 1e-7)
    assert params["i_qp"] == pytest.approx(52e-6 - 0.5e-7)
    assert params["i_qn"] == pytest.approx(53e-6 + 0.5e-7)
    assert params["a_lna_re"] == pytest.approx(10.0)
    assert params["a_in"] == pytest.approx(0.5)
    assert params["cmp_i_offset"] == pytest.approx(-0.5e-3)
    assert params["cmp_q_offset"] == pytest.approx(1.25e-3)
    assert params["r_qn"] == 6300.0
    assert (params["ro_ip"], params["ro_qn"], params["v_in"], params["v_qp"]) == (90e3, 93e3, 0.881, 0.882)


def test_parameter_names_match_the_model():
    params = calibration.model_parameters(run_figures(), 32e-12, 2e-3)
    nominal = ROOT / "tests" / "cases" / "model" / "nominal.txt"
    names = {line.split()[0] for line in nominal.read_text().splitlines() if line.strip() and not line.startswith("#")}
    assert set(params) == names


def test_missing_or_broken_figures_fail():
    figures = run_figures()
    del figures["beat_q_sin_part"]
    with pytest.raises(MeasureError):
        calibration.model_parameters(figures, 32e-12, 2e-3)
    figures = run_figures()
    figures["r_in"] = -5.0
    with pytest.raises(MeasureError):
        calibration.model_parameters(figures, 32e-12, 2e-3)
    figures = run_figures()
    figures["probe_re"] = 0.0
    with pytest.raises(MeasureError):
        calibration.model_parameters(figures, 32e-12, 2e-3)
    figures = run_figures()
    figures["ro_qp"] = 0.0
    with pytest.raises(MeasureError):
        calibration.model_parameters(figures, 32e-12, 2e-3)
    figures = run_figures()
    del figures["v_in"]
    with pytest.raises(MeasureError):
        calibration.model_parameters(figures, 32e-12, 2e-3)
    figures = run_figures()
    figures["leak_im"] = math.nan
    with pytest.raises(MeasureError):
        calibration.model_parameters(figures, 32e-12, 2e-3)


def test_offset_takes_each_side_resistance():
    # p draws 50 uA through 6 kohm, n 51 uA through 6.1 kohm: p sits 11.1 mV above n
    far = 1e15
    assert calibration.offset_mv(1.2, (50e-6, 6000.0, far, 0.9), (51e-6, 6100.0, far, 0.9)) == pytest.approx(11.1)
    assert calibration.offset_mv(1.2, (51e-6, 6100.0, far, 0.9), (50e-6, 6000.0, far, 0.9)) == pytest.approx(-11.1)


def test_settled_offset_takes_each_side_output_resistance():
    # 54 kohm beside 6 kohm settles at 5.4 kohm. With the pins read at 0.9 V, 50 uA through 6 kohm
    # would put p at 0.9 V and 51 uA at 0.894 V, so only n moves: -6 mV of it settles to -5.4 mV.
    p = (50e-6, 6000.0, 1e15, 0.9)
    n = (51e-6, 6000.0, 54e3, 0.9)
    assert calibration.offset_mv(1.2, p, n) == pytest.approx(5.4)
    assert calibration.offset_mv(1.2, n, p) == pytest.approx(-5.4)
    with pytest.raises(MeasureError):
        calibration.offset_mv(1.2, p, (51e-6, 6000.0, 0.0, 0.9))


def test_channel_offsets_need_every_figure():
    figures = {"supply_v": 1.2, "after_ip": 50e-6, "after_in": 51e-6, "after_qp": 50e-6, "after_qn": 50e-6}
    for node in ("ip", "in", "qp", "qn"):
        figures.update({f"r_{node}": 6000.0, f"ro_{node}": 54e3, f"v_{node}": 0.9})
    offsets = calibration.channel_offsets(figures, "after")
    assert offsets["i"] == pytest.approx(5.4) and offsets["q"] == pytest.approx(0.0, abs=1e-12)
    del figures["ro_qn"]
    with pytest.raises(MeasureError):
        calibration.channel_offsets(figures, "after")


def test_worst_offset_in_both_orders():
    assert calibration.worst_mv({"i": -3.0, "q": 2.0}) == 3.0
    assert calibration.worst_mv({"i": 2.0, "q": -3.0}) == 3.0
    with pytest.raises(MeasureError):
        calibration.worst_mv({})


def test_held_table_holds_each_code():
    table = calibration.held_table(33, 6)
    bits = [table[32 * output] for output in range(15)]
    assert all(set(table[32 * output:32 * output + 32]) == {bits[output]} for output in range(15))
    assert "".join(bits) == "100001" + "000110" + "000"
    with pytest.raises(MeasureError):
        calibration.held_table(64, 0)


def test_thresholds_must_agree():
    calibration.same_mismatch({"switch_vth_mv": 355.773}, {"switch_vth_mv": 355.772})
    with pytest.raises(MeasureError):
        calibration.same_mismatch({"switch_vth_mv": 355.773}, {"switch_vth_mv": 356.9})
    with pytest.raises(MeasureError):
        calibration.same_mismatch({"switch_vth_mv": 355.773}, {})
