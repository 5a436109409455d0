import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
RTL = ROOT / "rtl" / "cal_logic.sv"
MODEL = ROOT / "model" / "azofrontend_model.sv"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def compile_bench(out, bench):
    command = ["iverilog", "-g2012", "-Wall", "-o", str(out), str(RTL), str(MODEL), str(ROOT / "bench" / bench)]
    subprocess.run(command, check=True, capture_output=True, text=True, timeout=120)
    return out


@pytest.fixture(scope="module")
def model_tb(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("model_tb") / "model_tb.vvp", "model_tb.sv")


def run(vvp, *plusargs):
    return subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match[1] not in values, line
            values[match[1]] = float(match[2])
    return values


def calibrate(vvp, params):
    return figures(run(vvp, "+mode=calibrate", f"+params={params}"))


def gain_db(loads, dbm=-50.0, transconductance=1e-3, lna=5.0, a_in=0.5, k3=0.5):
    amplitude = a_in * math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10))
    x = lna * amplitude
    return 20 * math.log10(0.5 * loads * transconductance * lna * (1 - k3 * x * x))


# KNOWN ANSWERS
# I: 6300 ohm loads, 1.68 uA more static current on n, and an MSB of 5.44 uA on p against 5.12 uA on n.
#    Mid-scale leaves 1.2 uA on n (+7.56 mV). Code 36 leaves -0.08 uA (-0.504 mV) and the trial at 37
#    falls below zero even with the 0.16 uA rounding unit. The MSB step is 0.64 uA (4.032 mV).
# Q: 5000 ohm loads, 2 uA more on p. Mid-scale leaves -2.16 uA (-10.8 mV), code 25 leaves +0.08 uA
#    (+0.4 mV). The range is 31 units either way, 49.6 mV.
def test_known_answer(model_tb):
    result = calibrate(model_tb, CASES / "known_answer.txt")
    assert result["offset_before_i_signed_mv"] == pytest.approx(7.56, rel=1e-6)
    assert result["offset_before_q_signed_mv"] == pytest.approx(-10.8, rel=1e-6)
    assert (result["code_i"], result["code_q"]) == (36, 25)
    assert result["residual_i_signed_mv"] == pytest.approx(-0.504, rel=1e-6)
    assert result["residual_q_signed_mv"] == pytest.approx(0.4, rel=1e-6)
    assert result["residual_mv"] == pytest.approx(0.504, rel=1e-6)
    assert result["dac_range_i_mv"] == pytest.approx(62.496, rel=1e-6)
    assert result["dac_range_mv"] == pytest.approx(49.6, rel=1e-6)
    assert result["dac_step_mv"] == pytest.approx(4.032, rel=1e-6)
    assert result["pole_khz"] == pytest.approx(1e-3 / (2 * math.pi * 6300 * 62.2e-12), rel=1e-6)
    assert result["cal_time_us"] == pytest.approx(41.0)


def test_known_answer_swapped(model_tb):
    result = calibrate(model_tb, CASES / "known_answer_swapped.txt")
    assert result["offset_before_i_signed_mv"] == pytest.approx(-10.8, rel=1e-6)
    assert result["offset_before_q_signed_mv"] == pytest.approx(7.56, rel=1e-6)
    assert result["residual_i_signed_mv"] == pytest.approx(0.4, rel=1e-6)
    assert result["residual_q_signed_mv"] == pytest.approx(-0.504, rel=1e-6)
    assert result["residual_mv"] == pytest.approx(0.504, rel=1e-6)
    assert result["dac_range_mv"] == pytest.approx(49.6, rel=1e-6)
    assert result["dac_step_mv"] == pytest.approx(4.032, rel=1e-6)
    assert result["pole_khz"] == pytest.approx(1e-3 / (2 * math.pi * 6300 * 62.2e-12), rel=1e-6)


def test_self_mixing(model_tb, tmp_path):
    # 0.2 mV + 0.1j mV of leakage: Re(g L) is 0.2 uA on I and 0.1 uA on Q, through 12.6 kohm
    text = (CASES / "nominal.txt").read_text()
    text = text.replace("leak_re 0\n", "leak_re 2e-4\n").replace("leak_im 0\n", "leak_im 1e-4\n")
    params = tmp_path / "leakage.txt"
    params.write_text(text)
    result = calibrate(model_tb, params)
    assert result["selfmix_i_mv"] == pytest.approx(1.26, rel=1e-6)
    assert result["selfmix_q_mv"] == pytest.approx(0.63, rel=1e-6)
    assert result["offset_before_i_signed_mv"] == pytest.approx(1.26 - 1.008, rel=1e-6)
    assert result["offset_before_q_signed_mv"] == pytest.approx(0.63 - 1.008, rel=1e-6)


# GAIN
def test_gain_nominal(model_tb):
    result = figures(run(model_tb, "+mode=gain", f"+params={CASES / 'nominal.txt'}"))
    assert result["gain_db"] == pytest.approx(gain_db(12600), abs=1e-5)
    assert result["gain_i_db"] == pytest.approx(gain_db(12600), abs=1e-5)
    assert result["gain_q_db"] == pytest.approx(gain_db(12600), abs=1e-5)
    assert result["iq_mismatch_db"] == pytest.approx(0.0, abs=1e-9)


def test_gain_unequal_channels(model_tb):
    result = figures(run(model_tb, "+mode=gain", "+rf_dbm=-40", f"+params={CASES / 'known_answer.txt'}"))
    assert result["gain_db"] == pytest.approx(gain_db(12600, -40), abs=1e-5)
    assert result["gain_q_db"] == pytest.approx(gain_db(10000, -40), abs=1e-5)
    assert result["iq_mismatch_db"] == pytest.approx(20 * math.log10(1.26), abs=1e-5)


def test_compression_point(model_tb):
    # 1 dB below the -60 dBm gain: (1 - k3 x^2) / (1 - k3 x0^2) = 10^(-1/20)
    x0 = 5 * 0.5 * math.sqrt(0.8 * 10 ** (-6.0))
    x = math.sqrt((1 - 10 ** (-1 / 20) * (1 - 0.5 * x0 * x0)) / 0.5)
    expected = 10 * math.log10((x / 2.5) ** 2 / 0.8)
    result = figures(run(model_tb, "+mode=linearity", f"+params={CASES / 'nominal.txt'}"))
    assert result["p1db_dbm"] == pytest.approx(expected, abs=0.005)
    assert result["gain_small_db"] == pytest.approx(gain_db(12600, -60), abs=1e-5)


# PARAMETER FILES THAT MUST STOP THE RUN
def broken(tmp_path, old, new):
    text = (CASES / "nominal.txt").read_text()
    assert old in text
    params = tmp_path / "broken.txt"
    params.write_text(text.replace(old, new, 1))
    return params


@pytest.mark.parametrize("old, new, message", [
    ("r_qn 6300\n", "r_qn = 6300\n", "not a name and a number: r_qn = 6300"),
    ("c_diff 30e-12\n", "c_diff 30e-12 F\n", "not a name and a number: c_diff"),
    ("k3 0.5\n", "k_3 0.5\n", "unknown parameter k_3"),
    ("dac_q4_n0 2.56e-06\n", "", "leaves parameter dac_q4_n0 unset"),
    ("vdd 1.2\n", "vdd 1.2\nvdd 1.3\n", "parameter vdd is set twice"),
], ids=["garbled", "trailing_unit", "unknown", "left_out", "repeated"])
def test_bad_parameter_file_fails(model_tb, tmp_path, old, new, message):
    result = run(model_tb, "+mode=calibrate", f"+params={broken(tmp_path, old, new)}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_missing_parameter_file_fails(model_tb, tmp_path):
    result = run(model_tb, "+mode=calibrate", f"+params={tmp_path / 'absent.txt'}")
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr


# LOGIC AROUND THE MODEL
def test_logic_bench(tmp_path):
    result = run(compile_bench(tmp_path / "logic_tb.vvp", "logic_tb.sv"))
    values = figures(result)
    assert values["checks"] > 300
    assert values["failures"] == 0, result.stdout
