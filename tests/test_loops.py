import cmath
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import loops  # noqa: E402


def sweep(start, stop, per_decade=40):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def poles(gain, *corners):
    return lambda frequency: gain / math.prod(1 + 1j * frequency / corner for corner in corners)


def solve(function, low, high):
    """Bisection on a decreasing function, in log frequency."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return math.sqrt(low * high)


# PHASE MARGIN ON KNOWN LOOPS
def test_two_pole_margin():
    ratio = poles(100, 1e5, 1e7)
    crossover = solve(lambda f: abs(ratio(f)) - 1, 1e3, 1e10)
    exact = 180 - math.degrees(math.atan(crossover / 1e5) + math.atan(crossover / 1e7))
    frequency = sweep(1e3, 1e10)
    margin, found, _ = loops.margins(frequency, [ratio(f) for f in frequency])
    assert margin == pytest.approx(exact, abs=0.2)
    assert found == pytest.approx(crossover, rel=0.01)
    assert 50 < exact < 55


def test_double_gain_lowers_the_margin():
    frequency = sweep(1e3, 1e10)
    single = loops.margins(frequency, [poles(100, 1e5, 1e7)(f) for f in frequency])[0]
    double = loops.margins(frequency, [poles(200, 1e5, 1e7)(f) for f in frequency])[0]
    assert single - double > 10


def test_sign_error_fails():
    frequency = sweep(1e3, 1e10)
    with pytest.raises(loops.MeasureError, match="not negative feedback"):
        loops.margins(frequency, [-poles(100, 1e5, 1e7)(f) for f in frequency])


def test_three_pole_gain_margin():
    ratio = poles(100, 1e5, 1e7, 1e8)
    turn = solve(lambda f: 180 - math.degrees(sum(math.atan(f / p) for p in (1e5, 1e7, 1e8))), 1e6, 1e10)
    frequency = sweep(1e3, 1e11)
    _, _, gain_margin = loops.margins(frequency, [ratio(f) for f in frequency])
    assert gain_margin == pytest.approx(-20 * math.log10(abs(ratio(turn))), abs=0.05)


def test_no_unity_crossing_fails():
    frequency = sweep(1e3, 1e10)
    with pytest.raises(loops.MeasureError):
        loops.margins(frequency, [poles(0.5, 1e5)(f) for f in frequency])


# WORST LOOP
def test_worst_mode_in_both_orders():
    frequency = sweep(1e3, 1e10)
    gentle = loops.margins(frequency, [poles(100, 1e5, 1e8)(f) for f in frequency])
    sharp = loops.margins(frequency, [poles(100, 1e5, 1e7, 1e8)(f) for f in frequency])
    for results in ({"dm": gentle, "cm": sharp}, {"cm": sharp, "dm": gentle}):
        worst = loops.worst_margin(results)
        assert worst["worst_mode"] == "cm"
        assert worst["margin_deg"] == sharp[0]
        assert worst["crossover_mhz"] == pytest.approx(sharp[1] / 1e6)
        assert worst["gain_margin_db"] == min(gentle[2], sharp[2])


# POSITIVE LOOP GAIN
def test_positive_loop_gain():
    frequency = sweep(1, 1e9, 20)
    ratios = [-poles(0.5, 1e6, 3e7)(f) for f in frequency]
    assert loops.positive_loop_gain_db(ratios) == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    ratios = [-poles(0.25, 1e6, 3e7)(f) for f in frequency]
    assert loops.positive_loop_gain_db(ratios) == pytest.approx(-12.04, abs=0.01)


def test_negative_feedback_is_not_the_positive_loop():
    frequency = sweep(1, 1e9, 20)
    with pytest.raises(loops.MeasureError):
        loops.positive_loop_gain_db([poles(0.5, 1e6)(f) for f in frequency])


# DOUBLE INJECTION
def test_double_injection_with_loading():
    # The return side is -A v_forward behind Z_s, and the forward side is Z_l to ground.
    gain, source, load = 40, 3e3 + 1e3j, 20e3 - 5e3j
    forward = 1 / (source / load + 1 + gain)
    node = 1 / (1 / load + (1 + gain) / source)
    current = node * (1 + gain) / source
    ratio = loops.double_injection([forward], [forward - 1], [current])[0]
    assert ratio == pytest.approx(gain * load / (source + load), rel=1e-12)


# NETLIST EDIT
NETLIST = """.subckt amp in out vdd vss
xm1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr1 out mid vss rppd w=0.5u l=10u b=0
xr2 mid in vss rppd w=0.5u l=10u b=0
.ends amp
"""


def test_probe_moves_one_terminal():
    text, ports, sides = loops.probe_subckt(NETLIST, "amp", {"loop": ("xr2", 2, "in", "return")})
    assert ports == ["in", "out", "vdd", "vss", "in_probe"]
    assert sides == {"loop": ("in", "in_probe")}
    assert "xr2 mid in_probe vss rppd" in text
    assert "xm1 out in vss vss" in text
    assert text.startswith(".subckt amp_probe ") and ".ends amp_probe" in text


def test_probe_on_internal_net_adds_both_ports():
    _, ports, sides = loops.probe_subckt(NETLIST, "amp", {"loop": ("xr1", 2, "mid", "forward")})
    assert ports[-2:] == ["mid_probe", "mid"]
    assert sides == {"loop": ("mid_probe", "mid")}


@pytest.mark.parametrize("probe", [("xr9", 2, "in", "return"), ("xr2", 1, "in", "return"), ("xr2", 7, "in", "return")])
def test_probe_not_found_fails(probe):
    with pytest.raises(loops.MeasureError):
        loops.probe_subckt(NETLIST, "amp", {"loop": probe})


def test_missing_or_doubled_subckt_fails():
    with pytest.raises(loops.MeasureError):
        loops.probe_subckt(NETLIST, "lna", {})
    with pytest.raises(loops.MeasureError):
        loops.probe_subckt(NETLIST + NETLIST, "amp", {})


def test_probes_fit_the_circuits():
    for cell, probes in (("lna", loops.LNA_PROBES), ("bias", loops.BIAS_PROBES)):
        loops.probe_subckt((ROOT / "circuit" / f"{cell}.sp").read_text(), cell, probes)


# GARBLED OUTPUT
def write_table(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def good_rows():
    return [[f, 0.1, -0.01, -0.9, -0.01] for f in sweep(1e4, 1e6, 10)]


def test_wrdata_reads_complex_columns(tmp_path):
    write_table(tmp_path / "t.txt", " frequency v(a) v(a) v(b) v(b)", good_rows())
    frequency, columns = loops.read_wrdata(tmp_path / "t.txt", ["v(a)", "v(b)"])
    assert len(frequency) == 21
    assert columns["v(b)"][0] == complex(-0.9, -0.01)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(loops.MeasureError):
        loops.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_wrdata_wrong_columns_fail(tmp_path):
    write_table(tmp_path / "t.txt", " frequency v(a) v(a) v(c) v(c)", good_rows())
    with pytest.raises(loops.MeasureError):
        loops.read_wrdata(tmp_path / "t.txt", ["v(a)", "v(b)"])


@pytest.mark.parametrize("damage", ["nan", "1.0e-3x", "short", "ragged", "falling"])
def test_wrdata_garbled_fails(tmp_path, damage):
    rows = good_rows()
    path = tmp_path / "t.txt"
    write_table(path, " frequency v(a) v(a) v(b) v(b)", rows[:5] if damage == "short" else rows[::-1] if damage == "falling" else rows)
    if damage in ("nan", "1.0e-3x", "ragged"):
        lines = path.read_text().splitlines()
        words = lines[7].split()
        lines[7] = " ".join(words[:-1]) if damage == "ragged" else " ".join(words[:2] + [damage] + words[3:])
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loops.MeasureError):
        loops.read_wrdata(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("log", ["", "loops_core_ua = 10.2\nloops_core_ua = 10.3\n", "loops_core_ua = 1o.2\n", "loops_core_ua = nan\n"])
def test_log_value_missing_or_garbled_fails(log):
    with pytest.raises(loops.MeasureError):
        loops.read_values(log, ["loops_core_ua"])


def test_dead_circuit_fails():
    with pytest.raises(loops.MeasureError):
        loops.check_window("core copy current (uA)", 0.02, loops.CORE_COPY_UA)


# INJECTION IN NGSPICE
KNOWN_LOOP = """known return ratio
cin fwd 0 200f
gm out 0 fwd 0 10m
ro out 0 1k
co out 0 200f
rf out ret 30k
vinject fwd ret dc 0 ac 1
iinject 0 fwd dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 10g
wrdata known_voltage.txt v(fwd) v(ret)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1meg 10g
wrdata known_current.txt i(vinject)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_injection_in_ngspice(tmp_path):
    loops.run_ngspice(tmp_path, "known.sp", KNOWN_LOOP)
    frequency, ratios = loops.return_ratio(tmp_path, "known", "fwd", "ret", "vinject")
    for f, ratio in zip(frequency, ratios):
        s = 2j * cmath.pi * f
        feedback = 1 / (s * 200e-15)
        output = 1 / (1 / 1e3 + s * 200e-15 + 1 / (30e3 + feedback))
        assert ratio == pytest.approx(10e-3 * output * feedback / (feedback + 30e3), rel=1e-6)
