import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import rx_noise  # noqa: E402
from figures import MeasureError, read_figures  # noqa: E402

# The case is built at 290 K with the source's 4kT 100 ohm as the unit. Through the RF transfer
# (10 mV per volt, 2.5 ohm at RF) the LNA and the mixer ahead of the switches add one unit, and
# through G = (2/pi)(4 mS)(12 kohm) the devices after the switches add one unit of both sidebands,
# so F = 3. At 100 kHz the gate resistor, pair, bleed and LNA add 28.5 units more.
CASE = ROOT / "tests" / "cases" / "rx_noise"
CASE_KELVIN = 290.0
CASE_C = CASE_KELVIN - 273.15


# The case's noise tables keep ngspice's raw layout under names of their own, and are laid out
# as a run folder under the names that the deck writes.
RUN_NAMES = {"run.log": "run.log", "noise_rf.txt": "rx_noise_rf.raw", "noise_bb.txt": "rx_noise_bb.raw"}


def run(folder, temp_c=CASE_C):
    with open(folder / "run.log") as handle:
        figures = read_figures(handle)
    rf, _ = rx_noise.device_noise(folder / "rx_noise_rf.raw", rx_noise.RF_HZ)
    baseband, _ = rx_noise.device_noise(folder / "rx_noise_bb.raw", rx_noise.BASEBAND_HZ)
    return rx_noise.estimate(figures, rf, baseband, temp_c)


@pytest.fixture
def copy(tmp_path):
    for name, run_name in RUN_NAMES.items():
        shutil.copy(CASE / name, tmp_path / run_name)
    return tmp_path


def scale(path, variable, factor):
    """Scales one variable of a one-point raw file and keeps onoise_spectrum its sum."""
    lines = path.read_text().splitlines()
    names = [line.split("\t")[2] for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
    first = lines.index("Values:") + 1
    position = first + names.index(variable)
    old = float(lines[position].split()[-1])
    lines[position] = f"\t{old * factor:.15e}"
    total = first + names.index("onoise_spectrum")
    lines[total] = f"\t{float(lines[total].split()[-1]) + old * (factor - 1):.15e}"
    path.write_text("\n".join(lines) + "\n")


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWER
def test_known_answer(copy):
    result = run(copy)
    assert result["nf_db"] == pytest.approx(10 * math.log10(3), abs=1e-6)
    assert result["nf_rf_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert result["gain_db"] == pytest.approx(20 * math.log10(96 / math.pi), abs=1e-9)
    assert result["rf_transconductance_ms"] == pytest.approx(4.0, rel=1e-9)
    assert result["source_ratio"] == pytest.approx(1.0, rel=1e-9)
    unit = 4 * 1.380649e-23 * CASE_KELVIN * 100
    assert result["rf_emf_nv"] == pytest.approx(1e9 * math.sqrt(unit), rel=1e-9)
    assert result["bb_emf_nv"] == pytest.approx(1e9 * math.sqrt(unit), rel=1e-9)
    assert result["rf_lna_pa"] == pytest.approx(1e12 * math.sqrt(0.6 * unit * 1e-4) / 2.5, rel=1e-9)
    assert result["rf_mixer_pa"] == pytest.approx(1e12 * math.sqrt(0.4 * unit * 1e-4) / 2.5, rel=1e-9)
    assert result["nf_frozen_db"] == pytest.approx(10 * math.log10(1 + 0.6 + 29.510002), abs=1e-6)


def test_script_prints_figures(copy):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "rx_noise.py"), "--dir", str(copy), "--temp", str(CASE_C)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = read_figures(done.stdout.splitlines())
    assert figures["nf_db"] == pytest.approx(4.771, abs=1e-3)


# WHAT EACH PART COUNTS
def test_gate_resistor_left_out_at_baseband(copy, tmp_path_factory):
    scale(copy / "rx_noise_bb.raw", "onoise_n.xdut.xmix_i.xrgp.nr1", 10)
    result = run(copy)
    assert result["nf_db"] == pytest.approx(10 * math.log10(3), abs=1e-6)
    plain = tmp_path_factory.mktemp("plain")
    for name, run_name in RUN_NAMES.items():
        shutil.copy(CASE / name, plain / run_name)
    assert result["frozen_noise_nv"] > 2 * run(plain)["frozen_noise_nv"]


def test_switch_counted_at_baseband(copy):
    scale(copy / "rx_noise_bb.raw", "onoise_n.xdut.xmix_i.xms1.nsg13_lv_nmos", 2)
    assert run(copy)["nf_db"] == pytest.approx(10 * math.log10(3.4), abs=1e-6)


def test_lna_counted_at_rf(copy):
    scale(copy / "rx_noise_rf.raw", "onoise_n.xdut.xlna.x1.nsg13_lv_nmos", 2)
    assert run(copy)["nf_db"] == pytest.approx(10 * math.log10(3.4), abs=1e-6)


def test_bleed_counted_at_rf(copy):
    scale(copy / "rx_noise_rf.raw", "onoise_n.xdut.xmix_i.xmbp.nsg13_lv_pmos", 3)
    assert run(copy)["nf_db"] == pytest.approx(10 * math.log10(3.2), abs=1e-6)


def test_pole_capacitor_left_out_at_rf(copy):
    scale(copy / "rx_noise_rf.raw", "onoise_r.xdut.xmix_i.xcp1.r1", 5)
    assert run(copy)["nf_db"] == pytest.approx(10 * math.log10(3), abs=1e-6)


@pytest.mark.parametrize("device, part", [
    ("n.xdut.xlna.x117.nsg13_lv_nmos", "lna"),
    ("n.xdut.xmix_q.xrgn.nr1", "mixer"),
    ("n.xdut.xmix_i.xmbn.nsg13_lv_pmos", "mixer"),
    ("n.xdut.xmix_q.xms3.nsg13_lv_nmos", "baseband"),
    ("r.xdut.xmix_i.xcp4.r1", "baseband"),
    ("n.xdut.xdac_q.xunit5_3.nsg13_lv_nmos", "baseband"),
    ("n.xdut.xcmp_i.xm1.nsg13_lv_nmos", "baseband"),
    ("n.xdut.xbias.xcore_r.nr1", None),
    ("n.xdut.xdrv_i.xm1.nsg13_lv_nmos", None),
    ("rsteer_ip", None),
    ("rrf_n", "source"),
])
def test_parts(device, part):
    assert rx_noise.part_of(device) == part


def test_generators_are_not_devices():
    listed = {"onoise_n.x.xm.nsg13_lv_nmos", "onoise_rrf_p", "onoise_n.x.xr.nr1"}
    assert rx_noise.is_generator("n.x.xm.nsg13_lv_nmos_flicker", listed)
    assert rx_noise.is_generator("n.x.xr.nr1_body thermal noise", listed)
    assert rx_noise.is_generator("rrf_p_thermal", listed)
    assert not rx_noise.is_generator("n.x.xm.nsg13_lv_nmos", listed)
    assert not rx_noise.is_generator("rrf_p", listed)


# INPUTS THAT MUST FAIL
def test_swapped_plots_fail():
    with pytest.raises(MeasureError, match="frequency"):
        rx_noise.device_noise(CASE / "noise_bb.txt", rx_noise.RF_HZ)


def test_total_that_devices_miss_fails(copy):
    replace(copy / "rx_noise_rf.raw", "onoise_n.xdut.xlna.x2.nsg13_lv_pmos\t", "onoise_n.xdut.xlna.x2.nsg13_lv_pmos_idid\t")
    with pytest.raises(MeasureError, match="sum"):
        rx_noise.device_noise(copy / "rx_noise_rf.raw", rx_noise.RF_HZ)


def test_unsquared_densities_fail(copy):
    lines = (copy / "rx_noise_bb.raw").read_text().replace("onoise_spectrum\tvoltage^2-density", "onoise_spectrum\tvoltage-density")
    (copy / "rx_noise_bb.raw").write_text(lines)
    with pytest.raises(MeasureError, match="sqrnoise"):
        rx_noise.device_noise(copy / "rx_noise_bb.raw", rx_noise.BASEBAND_HZ)


@pytest.mark.parametrize("old, new", [
    ("No. Points: 1", "No. Points: 2"),
    ("No. Variables: 51", "No. Variables: 60"),
    ("Values:", "Value:"),
    (" 0\t1.840000000000000e+09", " 0\tnan"),
    ("\t3.203105680000000e-23", "\tx"),
])
def test_garbled_plot_fails(copy, old, new):
    path = copy / "rx_noise_rf.raw"
    replace(path, old, new)
    with pytest.raises(MeasureError):
        rx_noise.device_noise(path, rx_noise.RF_HZ)


def test_truncated_plot_fails(copy):
    path = copy / "rx_noise_bb.raw"
    path.write_text("\n".join(path.read_text().splitlines()[:-8]) + "\n")
    with pytest.raises(MeasureError):
        rx_noise.device_noise(path, rx_noise.BASEBAND_HZ)


@pytest.mark.parametrize("plot", ["rx_noise_rf.raw", "rx_noise_bb.raw"])
def test_renamed_switch_fails(copy, plot):
    replace(copy / plot, "xmix_i.xms1.", "xmix_i.xmsw1.")
    with pytest.raises(MeasureError, match="switch"):
        run(copy)


@pytest.mark.parametrize("figure", ["switch_on_ua", "switch_off_ua", "rf_transfer_mv", "z_rf_ohm", "z_bb_kohm"])
def test_missing_figure_fails(copy, figure):
    log = copy / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith(figure)) + "\n")
    with pytest.raises(MeasureError, match=figure):
        run(copy)


def test_switches_not_frozen_fail(copy):
    replace(copy / "run.log", "switch_off_ua = 1.0000000000e-04", "switch_off_ua = 2.5000000000e+01")
    with pytest.raises(MeasureError, match="frozen"):
        run(copy)


def test_source_at_another_temperature_fails(copy):
    with pytest.raises(MeasureError, match="source"):
        run(copy, temp_c=85.0)


def test_script_fails_without_plot_or_temperature(copy):
    script = [sys.executable, str(ROOT / "bench" / "rx_noise.py"), "--dir", str(copy)]
    no_temperature = subprocess.run(script, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert no_temperature.returncode == 1
    (copy / "rx_noise_bb.raw").unlink()
    no_plot = subprocess.run(script + ["--temp", str(CASE_C)], capture_output=True, text=True)
    assert no_plot.returncode == 1
    assert "nf_db" not in no_plot.stdout
