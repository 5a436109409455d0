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


# SETTLED COMPRESSION
# The mixer input at the k3 compression point: (1 - k3 x^2) / (1 - k3 x0^2) = 10^(-1/20) against -60 dBm
X_SMALL = 5 * 0.5 * math.sqrt(0.8 * 10 ** (-6.0))
X_P1DB = math.sqrt((1 - 10 ** (-1 / 20) * (1 - 0.5 * X_SMALL ** 2)) / 0.5)
SMALL_CONVERSION = [("g_i_re 1.0e-3\n", "g_i_re 1.0e-5\n"), ("g_q_im -1.0e-3\n", "g_q_im -1.0e-5\n")]
# The quiet pins with the mid-scale DAC: 57.12 uA on p and 56.96 uA on n
P_PIN = 1.2 - 6300 * 57.12e-6
N_PIN = 1.2 - 6300 * 56.96e-6
SETTLED_REFERENCE = [(f"v_{channel}{side} 0.87\n", f"v_{channel}{side} {pin}\n") for channel in ("i", "q")
                     for side, pin in (("p", P_PIN), ("n", N_PIN))]
IN_PHASE = [("g_q_re 0\n", "g_q_re 1.0e-3\n"), ("g_q_im -1.0e-3\n", "g_q_im 0\n"), ("k3 0.5\n", "k3 0\n")]


def variant(tmp_path, name, changes):
    text = (CASES / "nominal.txt").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    params = tmp_path / name
    params.write_text(text)
    return params


def linearity(vvp, params, swing, *plusargs):
    return run(vvp, "+mode=linearity", f"+params={params}", f"+swing={swing}", *plusargs)


def test_compression_point(model_tb, tmp_path):
    # Pins that do not move the currents leave the k3 formula. 10 uA/V keeps them within 30 mV.
    params = variant(tmp_path, "small.txt", SMALL_CONVERSION)
    result = figures(linearity(model_tb, params, CASES / "swing_linear.txt"))
    assert result["p1db_dbm"] == pytest.approx(10 * math.log10((X_P1DB / 2.5) ** 2 / 0.8), abs=1e-3)
    assert result["gain_small_db"] == pytest.approx(gain_db(12600, -60, transconductance=1e-5), abs=1e-5)
    assert result["swing_i_v"] == pytest.approx(6300 * 1e-5 * X_P1DB * (1 - 0.5 * X_P1DB ** 2), rel=1e-5)
    assert result["swing_q_v"] == pytest.approx(0.0, abs=1e-9)
    level = figures(linearity(model_tb, params, CASES / "swing_linear.txt", "+rf_dbm=-20"))
    assert level["settled_gain_db"] == pytest.approx(gain_db(12600, -20, transconductance=1e-5), abs=1e-5)
    assert "p1db_dbm" not in level


@pytest.mark.parametrize("swing, limited", [("swing_limit_i.txt", "i"), ("swing_limit_q.txt", "q")])
def test_swing_limit(model_tb, tmp_path, swing, limited):
    # Both channels convert 1 mA/V in phase. The limited channel's n pin stops 0.15 V down while its p
    # pin rises and the other channel goes on, so with r = R M the outputs are 0.5 r + 0.15 and r, and their
    # sum falls 1 dB below sqrt(2) r where (0.5 r + 0.15)^2 + r^2 = 2 10^(-1/10) r^2.
    a = 2 * 10 ** (-0.1) - 1.25
    r = (0.15 + math.sqrt(0.15 ** 2 + 4 * a * 0.15 ** 2)) / (2 * a)
    emf = r / 6300 / 1e-3 / 5 / 0.5
    result = figures(linearity(model_tb, variant(tmp_path, "in_phase.txt", SETTLED_REFERENCE + IN_PHASE), CASES / swing))
    other = "q" if limited == "i" else "i"
    assert result["p1db_dbm"] == pytest.approx(10 * math.log10(emf ** 2 / 0.8), abs=0.01)
    assert result["gain_small_db"] == pytest.approx(20 * math.log10(math.sqrt(2) * 6300 * 1e-3 * 5), abs=1e-4)
    assert result[f"swing_{limited}_v"] == pytest.approx(0.5 * r + 0.15, abs=1e-3)
    assert result[f"swing_{other}_v"] == pytest.approx(r, abs=1e-3)
    assert result["swing_v"] == pytest.approx(math.hypot(0.5 * r + 0.15, r), abs=1e-3)
    assert result["pin_low_v"] == pytest.approx(N_PIN - 0.5 * r, abs=1e-3)


def test_rise_lowers_both_pins(model_tb, tmp_path):
    # 0.1 mA/V^2 of rise on every node takes each pin down by R 1e-4 x^2 and leaves the outputs alone.
    # The lowest pin is I's n, which also carries half of I's mixer current.
    swing = tmp_path / "rise.txt"
    swing.write_text((CASES / "swing_linear.txt").read_text().replace(" 0\n", " 1e-4\n"))
    params = variant(tmp_path, "small.txt", SMALL_CONVERSION + SETTLED_REFERENCE)
    result = figures(linearity(model_tb, params, swing))
    mixer = 1e-5 * X_P1DB * (1 - 0.5 * X_P1DB ** 2)
    assert result["p1db_dbm"] == pytest.approx(10 * math.log10((X_P1DB / 2.5) ** 2 / 0.8), abs=1e-3)
    assert result["pin_low_v"] == pytest.approx(N_PIN - 6300 * (0.5 * mixer + 1e-4 * X_P1DB ** 2), abs=1e-6)


def test_other_pin_raises_a_node(model_tb, tmp_path):
    # I converts 1 mA/V and Q nothing at 0 deg. I's n pin falls by r/2, with r = R M, which makes p draw
    # 1 + r times its current, so the output is r (1 - R I_p + r/2) with p's quiescent current I_p.
    def gain(dbm):
        amplitude = 0.5 * math.sqrt(0.8 * 10 ** (dbm / 10))
        r = 6300 * 1e-3 * 5 * amplitude
        return 20 * math.log10(r * (1 - 6300 * 57.12e-6 + 0.5 * r) / amplitude)

    params = variant(tmp_path, "cross.txt", SETTLED_REFERENCE + [("k3 0.5\n", "k3 0\n")])
    result = figures(linearity(model_tb, params, CASES / "swing_cross_i.txt", "+rf_dbm=-40"))
    assert result["settled_gain_db"] == pytest.approx(gain(-40), abs=1e-4)
    assert result["gain_small_db"] == pytest.approx(gain(-60), abs=1e-4)


@pytest.mark.parametrize("swing, message", [
    ("swing_linear.txt", "the p pin of channel i settles above vdd"),
    ("narrow", "the n pin of channel i settles below the swing table"),
], ids=["above_vdd", "below_table"])
def test_pins_beyond_the_model_fail(model_tb, tmp_path, swing, message):
    # 1 mA/V takes I's p pin past vdd, and its n pin past a table of 0.1 V, long before the k3
    # compression point.
    path = CASES / swing
    if swing == "narrow":
        path = tmp_path / "narrow.txt"
        path.write_text((CASES / "swing_linear.txt").read_text().replace(" 0.6 1 1\n", " 0.1 1 1\n"))
    result = linearity(model_tb, CASES / "nominal.txt", path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "p1db_dbm" not in result.stdout


@pytest.mark.parametrize("old, new, message", [
    ("swing i 0.6 1 1\n", "swing i 0.6 x 1\n", "not a channel and three numbers: swing i 0.6 x 1"),
    ("swing q 0 1 1\n", "swing q 0 1 1 1\n", "not a channel and three numbers"),
    ("swing q 0 1 1\n", "swing q 0 1\n", "not a channel and three numbers"),
    ("swing i 0.6 1 1\n", "swing i 0 1 1\n", "clamp voltage 0 of channel i does not rise"),
    ("swing q 0 1 1\n", "swing x 0 1 1\n", "names no channel i or q"),
    ("swing i 0 1 1\n", "", "the rows of channel i must start at 0 V"),
    ("swing q 0.6 1 1\n", "swing q 0.6 1 0\n", "a current ratio is not positive"),
    ("swing q 0.6 1 1\n", "", "gives channel q fewer than two rows"),
    ("rise q 0\n", "", "leaves the rise of channel q unset"),
    ("rise i 0\n", "rise i 0\nrise i 0\n", "the rise of channel i is set twice"),
    ("rise i 0\n", "gain i 0\n", "unknown entry gain"),
], ids=["garbled", "extra_field", "short_row", "repeated_voltage", "no_channel", "no_zero_row", "zero_ratio",
        "one_row", "no_rise", "repeated_rise", "unknown"])
def test_bad_swing_file_fails(model_tb, tmp_path, old, new, message):
    text = (CASES / "swing_linear.txt").read_text()
    assert old in text
    swing = tmp_path / "broken_swing.txt"
    swing.write_text(text.replace(old, new, 1))
    result = linearity(model_tb, variant(tmp_path, "small.txt", SMALL_CONVERSION), swing)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_missing_swing_file_fails(model_tb, tmp_path):
    params = variant(tmp_path, "small.txt", SMALL_CONVERSION)
    result = linearity(model_tb, params, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot open swing file" in result.stdout + result.stderr
    result = run(model_tb, "+mode=linearity", f"+params={params}")
    assert result.returncode != 0
    assert "linearity mode needs +swing" in result.stdout + result.stderr


# SETTLED OUTPUT
# An output resistance of ten loads on one channel scales its every output change by 10/11.
def with_output_resistance(tmp_path, case, channel, ohms):
    text = (CASES / case).read_text()
    for side in ("p", "n"):
        old = f"ro_{channel}{side} 1e15\n"
        assert old in text
        text = text.replace(old, f"ro_{channel}{side} {ohms}\n")
    params = tmp_path / f"settled_{channel}.txt"
    params.write_text(text)
    return params


def test_settled_offsets_and_dac(model_tb, tmp_path):
    result = calibrate(model_tb, with_output_resistance(tmp_path, "known_answer.txt", "i", 63000))
    assert result["offset_before_i_signed_mv"] == pytest.approx(7.56 * 10 / 11, rel=1e-6)
    assert result["offset_before_q_signed_mv"] == pytest.approx(-10.8, rel=1e-6)
    assert (result["code_i"], result["code_q"]) == (36, 25)
    assert result["residual_i_signed_mv"] == pytest.approx(-0.504 * 10 / 11, rel=1e-6)
    assert result["dac_range_i_mv"] == pytest.approx(62.496 * 10 / 11, rel=1e-6)
    assert result["dac_range_q_mv"] == pytest.approx(49.6, rel=1e-6)
    assert result["dac_step_mv"] == pytest.approx(4.032 * 10 / 11, rel=1e-6)
    assert result["pole_khz"] == pytest.approx(1e-3 / (2 * math.pi * 5727.27 * 62.2e-12), rel=1e-5)


@pytest.mark.parametrize("channel", ["i", "q"])
def test_settled_gain_on_either_channel(model_tb, tmp_path, channel):
    result = figures(run(model_tb, "+mode=gain", f"+params={with_output_resistance(tmp_path, 'nominal.txt', channel, 63000)}"))
    other = "q" if channel == "i" else "i"
    assert result[f"gain_{channel}_db"] == pytest.approx(gain_db(12600 * 10 / 11), abs=1e-5)
    assert result[f"gain_{other}_db"] == pytest.approx(gain_db(12600), abs=1e-5)
    assert result["iq_mismatch_db"] == pytest.approx(20 * math.log10(11 / 10), abs=1e-5)


def test_settled_pin_does_not_depend_on_the_reference_voltage(model_tb, tmp_path):
    first = with_output_resistance(tmp_path, "known_answer.txt", "i", 63000)
    moved = tmp_path / "moved.txt"
    moved.write_text(first.read_text().replace("v_ip 0.87\n", "v_ip 0.9\n").replace("v_in 0.87\n", "v_in 0.9\n"))
    assert calibrate(model_tb, moved)["offset_before_i_signed_mv"] == pytest.approx(7.56 * 10 / 11, rel=1e-6)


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
    ("ro_qn 1e15\n", "ro_qn 0\n", "output resistances of channel q must be positive"),
    ("v_ip 0.87\n", "", "leaves parameter v_ip unset"),
], ids=["garbled", "trailing_unit", "unknown", "left_out", "repeated", "zero_output_resistance", "no_reference"])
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
