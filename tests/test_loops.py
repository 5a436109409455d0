import cmath
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import command_bench  # noqa: E402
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


# PROBES BY NETS
def body(text):
    return text.splitlines()[1:-1]


def test_element_lines():
    assert loops.device("X3 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1") == ("X3", "mos", ["src_p", "gate_p", "drn_p", "vss"])
    assert loops.device("xr1 Out mid vss rppd w = 0.5u l=10u   $ 5 kohm") == ("xr1", "resistor", ["out", "mid", "vss"])
    assert loops.device("C12 out_p inv_p 0.3f") == ("C12", "capacitor", ["out_p", "inv_p"])
    assert loops.device("xc1 out_p inv_p cap_cmim w=2u l=2u")[1] == "capacitor"
    assert loops.device("* xr1 out mid vss rppd") is None
    assert loops.device(".ends") is None


SWAPPED = """.subckt core gate_p gate_n vdd vss
X0 gate_n gate_p vdd vdd sg13_lv_pmos w=8u l=2u ng=1
X1 source gate_n gate_p vss sg13_lv_nmos w=2u l=2u ng=1
X2 gate_p sense gate_n vss sg13_lv_nmos w=1u l=1u ng=1
X3 source vss a_10_20# rppd w=1u l=62u b=0
.ends
"""


def test_probe_on_a_gate_takes_either_channel_end():
    text, _, sides = loops.probe_subckt(SWAPPED, "core", {"core": loops.BIAS_PROBES["core"]})
    assert "X1 source gate_n_probe gate_p vss sg13_lv_nmos" in text
    assert "X2 gate_p sense gate_n vss" in text
    assert sides == {"core": ("gate_n_probe", "gate_n")}


def test_bias_probes_move_gates():
    text, _, _ = loops.probe_subckt((ROOT / "circuit" / "bias.sp").read_text(), "bias", loops.BIAS_PROBES)
    for net in ("gate_n", "ptat_n"):
        lines = [line.split() for line in body(text) if f"{net}_probe" in line.split()]
        assert len(lines) == 1 and lines[0].index(f"{net}_probe") == 2


def test_senses_fit_the_lna():
    _, ports, sides = loops.probe_subckt((ROOT / "circuit" / "lna.sp").read_text(), "lna", loops.LNA_SENSES)
    assert ports[-2:] == ["src_p_sense", "src_n_sense"]
    assert sides == {"src_p": ("src_p_sense", "vss"), "src_n": ("src_n_sense", "vss")}


# EXTRACTED LNA
# The case has the common-gate pair in fingers, a direct feedback resistor on the p side and a chain
# of three segments on the n side.
EXTRACTED = (ROOT / "tests" / "cases" / "lna_extracted.sp").read_text()
LNA_EDITS = {**loops.LNA_PROBES, **loops.LNA_SENSES}
LAST_SEGMENT = "X9 inv_n_probe a_n3370_1900# a_n3370_1540# rppd w=0.5u l=40u b=0"


def with_line(extra, without=None):
    lines = [line for line in EXTRACTED.splitlines() if without is None or not line.startswith(without + " ")]
    return "\n".join(lines[:-1] + [extra, lines[-1]] if extra else lines) + "\n"


def moved_to(text, net):
    return [line for line in body(text) if net in line.split()]


def test_extracted_probes_found_by_nets():
    text, ports, sides = loops.probe_subckt(EXTRACTED, "lna", LNA_EDITS)
    assert ports == ["rf_p", "rf_n", "out_p", "out_n", "ib", "en", "vdd", "vss",
                     "inv_p_probe", "inv_p", "inv_n_probe", "inv_n", "src_p_sense", "src_n_sense"]
    assert sides["p"] == ("inv_p", "inv_p_probe") and sides["n"] == ("inv_n", "inv_n_probe")
    moved = [line for line in body(text) if "_probe" in line]
    assert moved == ["X6 out_p inv_p_probe a_2450_2420# rppd w=0.5u l=120u b=0", LAST_SEGMENT]
    assert "C0 out_p inv_p 0.31f" in body(text)
    assert "X11 out_p inv_p foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u" in body(text)


def test_extracted_sense_takes_only_the_paths_to_vss():
    text, _, sides = loops.probe_subckt(EXTRACTED, "lna", LNA_EDITS)
    sensed = [line for line in body(text) if "_sense" in line]
    assert sensed == ["X1 src_n_sense src_n a_n3510_n3260# rppd w=2u l=2.9u b=0",
                      "X10 src_p src_p_sense a_n690_n2460# rppd w=2u l=2.9u b=0"]
    assert sides["src_p"] == ("src_p_sense", "vss") and sides["src_n"] == ("src_n_sense", "vss")
    for line in ("X0 drn_p gate_p src_p vss", "X4 src_p gate_p drn_p vss", "X8 drn_p gate_p src_p vss",
                 "X16 rep_source vss", "X17 foot en vss vss", "C3 src_p vss 8.4f"):
        assert any(kept.startswith(line) for kept in body(text))


def test_extracted_sense_takes_every_parallel_device():
    extra = "X300 src_p vss a_30_40# rppd w=2u l=2.9u b=0\nX301 vss ib src_p vss sg13_lv_nmos w=1u l=0.5u ng=1"
    text, _, _ = loops.probe_subckt(with_line(extra), "lna", LNA_EDITS)
    sensed = [line.split()[0] for line in moved_to(text, "src_p_sense")]
    assert sorted(sensed) == ["X10", "X300", "X301"]
    assert "X301 src_p_sense ib src_p vss sg13_lv_nmos w=1u l=0.5u ng=1" in text


@pytest.mark.parametrize("extra", ["C99 out_p inv_p 0.3f", "X299 inv_p out_p cap_cmim w=2u l=2u",
                                   "X299 out_p inv_p cparasitic c=1f", "X299 out_p inv_p vss sg13_lv_nmos w=1u l=0.13u ng=1",
                                   "C99 out_n inv_n 0.3f", "X299 a_n3370_2650# vss cparasitic c=1f",
                                   "X299 a_n3370_1900# a_n3370_2650# cap_cmim w=2u l=2u"])
def test_extracted_probe_ignores_other_devices(extra):
    text, _, _ = loops.probe_subckt(with_line(extra), "lna", LNA_EDITS)
    assert [line.split()[0] for line in moved_to(text, "inv_p_probe")] == ["X6"]
    assert moved_to(text, "inv_n_probe") == [LAST_SEGMENT]


@pytest.mark.parametrize("device, side", [("X6", "out_p and inv_p"), ("X3", "out_n and inv_n")])
def test_extracted_probe_missing_fails(device, side):
    with pytest.raises(loops.MeasureError, match=f"no resistor joins {side}"):
        loops.probe_subckt(with_line(None, without=device), "lna", LNA_EDITS)


@pytest.mark.parametrize("extra", ["X299 out_p inv_p a_50_60# rppd w=0.5u l=120u b=0",
                                   "X299 inv_p out_p a_50_60# rppd w=0.5u l=60u b=0", "R9 out_p inv_p 62k"])
def test_extracted_probe_doubled_fails(extra):
    with pytest.raises(loops.MeasureError, match="2 devices"):
        loops.probe_subckt(with_line(extra), "lna", LNA_EDITS)


# SEGMENTED FEEDBACK RESISTOR
def test_segmented_feedback_resistor_moves_its_inv_end():
    text, _, sides = loops.probe_subckt(EXTRACTED, "lna", LNA_EDITS)
    assert moved_to(text, "inv_n_probe") == [LAST_SEGMENT]
    assert sides["n"] == ("inv_n", "inv_n_probe")
    for line in ("X12 out_n a_n3370_2650#", "X3 a_n3370_2650# a_n3370_1900#"):
        assert any(kept.startswith(line + " ") for kept in body(text))


def test_segmented_chain_turned_around_moves_its_inv_end():
    turned = with_line("X9 a_n3370_1900# inv_n a_n3370_1540# rppd w=0.5u l=40u b=0", without="X9")
    text, _, _ = loops.probe_subckt(turned, "lna", LNA_EDITS)
    assert moved_to(text, "inv_n_probe") == ["X9 a_n3370_1900# inv_n_probe a_n3370_1540# rppd w=0.5u l=40u b=0"]


def test_segmented_chain_with_a_tap_is_no_resistor():
    tapped = with_line("X299 vss a_n3370_2650# vss vss sg13_lv_nmos w=1u l=0.13u ng=1")
    with pytest.raises(loops.MeasureError, match="no resistor joins out_n and inv_n"):
        loops.probe_subckt(tapped, "lna", LNA_EDITS)


def test_two_segmented_chains_fail():
    second = ("X300 out_n a_1# a_2# rppd w=0.5u l=40u b=0\nX301 a_3# a_1# a_4# rppd w=0.5u l=40u b=0\n"
              "X302 a_3# inv_n a_5# rppd w=0.5u l=40u b=0")
    with pytest.raises(loops.MeasureError, match="2 resistor chains"):
        loops.probe_subckt(with_line(second), "lna", LNA_EDITS)


def test_extracted_sense_missing_fails():
    with pytest.raises(loops.MeasureError, match="joins src_p and vss"):
        loops.probe_subckt(with_line(None, without="X10"), "lna", LNA_EDITS)


def test_inverter_current():
    alive = {"loops_lna_ma": 2.96, "loops_src_p_ma": 0.61, "loops_src_n_ma": 0.59, "loops_ib_ua": 10.1}
    assert loops.inverter_current(alive) == pytest.approx(1.76, abs=1e-9)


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
    command_bench.run_ngspice(tmp_path, "known.sp", KNOWN_LOOP)
    frequency, ratios = loops.return_ratio(tmp_path, "known", "fwd", "ret", "vinject")
    for f, ratio in zip(frequency, ratios):
        s = 2j * cmath.pi * f
        feedback = 1 / (s * 200e-15)
        output = 1 / (1 / 1e3 + s * 200e-15 + 1 / (30e3 + feedback))
        assert ratio == pytest.approx(10e-3 * output * feedback / (feedback + 30e3), rel=1e-6)
