import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


def offset_lines(i_p, i_n, r_p, r_n, tag="after"):
    return [
        f"i_ip_{tag} = {i_p}", f"i_in_{tag} = {i_n}", f"r_ip = {r_p}", f"r_in = {r_n}",
        f"i_qp_{tag} = 50e-6", f"i_qn_{tag} = 50e-6", "r_qp = 6000", "r_qn = 6000",
    ]


# OFFSET FROM A KNOWN MISMATCHED PAIR
def test_equal_currents_unequal_loads():
    # 50 uA into 6000 and 6060 ohm: bb_p sits 3 mV above bb_n
    result = figures.offsets(figures.read_figures(offset_lines(50e-6, 50e-6, 6000, 6060)), ["after"])
    assert result["offset_i_after_signed_mv"] == pytest.approx(3.0, rel=1e-9)
    assert result["offset_after_mv"] == pytest.approx(3.0, rel=1e-9)


def test_sign_follows_the_pair_both_ways():
    forward = figures.offsets(figures.read_figures(offset_lines(51e-6, 50e-6, 6000, 6000)), ["after"])
    reverse = figures.offsets(figures.read_figures(offset_lines(50e-6, 51e-6, 6000, 6000)), ["after"])
    assert forward["offset_i_after_signed_mv"] == pytest.approx(-6.0, rel=1e-9)
    assert reverse["offset_i_after_signed_mv"] == pytest.approx(6.0, rel=1e-9)
    assert forward["offset_after_mv"] == reverse["offset_after_mv"] == pytest.approx(6.0, rel=1e-9)


def test_worst_channel_in_both_orders():
    lines = offset_lines(50e-6, 50.5e-6, 6000, 6000) + ["i_qp_after = 52e-6", "i_qn_after = 50e-6"]
    assert figures.offsets(figures.read_figures(lines), ["after"])["offset_after_mv"] == pytest.approx(12.0)
    lines = offset_lines(52e-6, 50e-6, 6000, 6000) + ["i_qp_after = 50e-6", "i_qn_after = 50.5e-6"]
    assert figures.offsets(figures.read_figures(lines), ["after"])["offset_after_mv"] == pytest.approx(12.0)


def test_missing_current_fails():
    lines = [line for line in offset_lines(50e-6, 50e-6, 6000, 6000) if not line.startswith("i_in")]
    with pytest.raises(figures.MeasureError):
        figures.offsets(figures.read_figures(lines), ["after"])


def test_garbled_value_fails():
    lines = offset_lines(50e-6, 50e-6, 6000, 6000)
    lines[1] = "i_in_after = 5o.0e-6"
    with pytest.raises(figures.MeasureError):
        figures.offsets(figures.read_figures(lines), ["after"])


def test_nonpositive_resistance_fails():
    with pytest.raises(figures.MeasureError):
        figures.offsets(figures.read_figures(offset_lines(50e-6, 50e-6, 0, 6000)), ["after"])


# CONVERSION GAIN
def gain_lines(swing_i0, swing_q0, swing_i90, swing_q90, rf_peak=1e-3, output={}):
    """Currents for the given swings across 5 kohm loads; output resistances default to far above them."""
    lines = [f"rf_peak_v = {rf_peak}"]
    for channel in "iq":
        lines += [f"r_{channel}p = 5000", f"r_{channel}n = 5000"]
        lines += [f"ro_{channel} = {output.get(channel, 1e15)}"]
        lines += [f"i_{channel}p_quiet = 60e-6", f"i_{channel}n_quiet = 60e-6"]
    for channel, phase, swing in (("i", "0", swing_i0), ("q", "0", swing_q0), ("i", "90", swing_i90), ("q", "90", swing_q90)):
        # a swing of +s volts: bb_p rises s/2 and bb_n falls s/2
        delta = swing / 2 / 5000
        lines += [f"i_{channel}p_rf{phase} = {60e-6 - delta}", f"i_{channel}n_rf{phase} = {60e-6 + delta}"]
    return lines


def test_gain_combines_i_and_q_in_quadrature():
    # 30 mV on I and 40 mV on Q from 1 mV peak: 50 mV, 34 dB
    result = figures.conversion_gain(figures.read_figures(gain_lines(0.030, 0.040, -0.040, 0.030)))
    assert result["gain_db"] == pytest.approx(20 * math.log10(50), abs=1e-6)
    assert result["iq_mismatch_db"] == pytest.approx(0.0, abs=1e-9)


def test_gain_sign_of_swing_does_not_matter():
    result = figures.conversion_gain(figures.read_figures(gain_lines(-0.030, -0.040, 0.040, -0.030)))
    assert result["gain_db"] == pytest.approx(20 * math.log10(50), abs=1e-6)


def test_iq_mismatch_in_both_orders():
    larger_i = figures.conversion_gain(figures.read_figures(gain_lines(0.050, 0.0, 0.0, 0.025)))
    larger_q = figures.conversion_gain(figures.read_figures(gain_lines(0.025, 0.0, 0.0, 0.050)))
    assert larger_i["iq_mismatch_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert larger_q["iq_mismatch_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert larger_i["gain_i_db"] == pytest.approx(larger_q["gain_q_db"], abs=1e-9)


def edge_lines(edge, *swings):
    return [line.replace(" = ", f"_{edge} = ", 1) for line in gain_lines(*swings)]


def test_band_takes_the_worse_edge_in_both_orders():
    strong = (0.030, 0.040, -0.040, 0.030)   # 50 mV
    weak = (0.015, 0.020, -0.020, 0.015)     # 25 mV, 6 dB less
    for low, high in ((strong, weak), (weak, strong)):
        lines = edge_lines("low", *low) + edge_lines("high", *high)
        result = figures.band_gain(figures.read_figures(lines), ["low", "high"])
        assert result["gain_db"] == pytest.approx(20 * math.log10(25), abs=1e-6)
        assert max(result["gain_low_db"], result["gain_high_db"]) == pytest.approx(20 * math.log10(50), abs=1e-6)


def test_band_takes_the_worse_mismatch_in_both_orders():
    matched = (0.030, 0.040, -0.040, 0.030)
    unequal = (0.050, 0.0, 0.0, 0.025)
    for low, high in ((matched, unequal), (unequal, matched)):
        lines = edge_lines("low", *low) + edge_lines("high", *high)
        result = figures.band_gain(figures.read_figures(lines), ["low", "high"])
        assert result["iq_mismatch_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_band_fails_on_a_missing_edge():
    lines = edge_lines("low", 0.030, 0.040, -0.040, 0.030)
    with pytest.raises(figures.MeasureError):
        figures.band_gain(figures.read_figures(lines), ["low", "high"])


def test_settled_resistance_takes_the_output_resistance():
    # 45 kohm beside 5 kohm settles at 4.5 kohm, 0.915 dB less on that channel alone
    plain = figures.conversion_gain(figures.read_figures(gain_lines(0.050, 0.0, 0.0, 0.050)))
    for channel, other in (("i", "q"), ("q", "i")):
        settled = figures.conversion_gain(figures.read_figures(
            gain_lines(0.050, 0.0, 0.0, 0.050, output={channel: 45e3})))
        assert settled[f"gain_{channel}_db"] - plain[f"gain_{channel}_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-6)
        assert settled[f"gain_{other}_db"] == pytest.approx(plain[f"gain_{other}_db"], abs=1e-9)
        assert settled["iq_mismatch_db"] == pytest.approx(-20 * math.log10(0.9), abs=1e-6)


def test_settled_resistance_of_each_side():
    # unequal loads: each side settles against its own load, 5 kohm and 10 kohm beside 45 kohm
    lines = gain_lines(0.050, 0.0, 0.0, 0.050, output={"i": 45e3})
    lines = [line.replace("r_in = 5000", "r_in = 10000") for line in lines]
    settled = figures.conversion_gain(figures.read_figures(lines))
    # p's half of the swing settles to 0.9 of 25 mV, n's current change of 5 uA to 5 uA times 8182 ohm
    expected = 0.9 * 0.025 + 5e-6 * 10000 * 45e3 / 55e3
    assert settled["gain_i_db"] == pytest.approx(20 * math.log10(expected / 1e-3), abs=1e-6)
    assert figures.settled_resistance(5000, 45e3) == pytest.approx(4500)
    assert figures.settled_resistance(45e3, 5000) == pytest.approx(4500)


@pytest.mark.parametrize("value", [None, "0", "-80000", "nan"])
def test_missing_or_bad_output_resistance_fails(value):
    lines = [line for line in gain_lines(0.030, 0.040, -0.040, 0.030) if not line.startswith("ro_q ")]
    if value is not None:
        lines.append(f"ro_q = {value}")
    with pytest.raises(figures.MeasureError):
        figures.conversion_gain(figures.read_figures(lines))


def test_dead_receiver_fails():
    with pytest.raises(figures.MeasureError):
        figures.conversion_gain(figures.read_figures(gain_lines(0.0, 0.0, 0.0, 0.0)))


# COMMAND LINE ON A BENCH LOG
def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "figures.py"), *args], capture_output=True, text=True)


def test_command_reads_a_log_case():
    done = run("offset", "before", "after", "--log", str(CASES / "offset_log.txt"))
    assert done.returncode == 0, done.stderr
    printed = figures.read_figures(done.stdout.splitlines())
    assert printed["offset_before_mv"] == pytest.approx(24.0, rel=1e-6)
    assert printed["offset_after_mv"] == pytest.approx(1.2, rel=1e-6)


def test_command_fails_on_a_truncated_log():
    done = run("offset", "after", "--log", str(CASES / "offset_log_truncated.txt"))
    assert done.returncode != 0
    assert "offset_after_mv" not in done.stdout


def test_command_fails_without_a_log(tmp_path):
    done = run("gain", "--log", str(tmp_path / "absent.log"))
    assert done.returncode != 0
