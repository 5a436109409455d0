import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"


# WRDATA TABLES
def test_known_value_read_back():
    table = plots.read_table(CASES / "baseband.txt", ["z_i", "z_q"])
    assert list(table) == ["frequency", "z_i", "z_q"]
    assert table["frequency"][2] == pytest.approx(4e5)
    assert table["z_i"][2] == pytest.approx(8200.0)
    assert len(table["z_q"]) == 4


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.CurveError, match="no such data file"):
        plots.read_table(tmp_path / "baseband.txt", ["z_i"])


def test_garbled_file_fails():
    with pytest.raises(plots.CurveError, match="line 3"):
        plots.read_table(CASES / "garbled.txt", ["z_i", "z_q"])


def test_missing_column_fails():
    with pytest.raises(plots.CurveError, match="no column z_x"):
        plots.read_table(CASES / "baseband.txt", ["z_x"])


def test_table_without_header_fails(tmp_path):
    bare = tmp_path / "bare.txt"
    bare.write_text("".join(CASES.joinpath("baseband.txt").read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(plots.CurveError, match="no header"):
        plots.read_table(bare, ["z_i"])


# LOGS AND DECKS
def test_last_param_wins():
    lo = plots.read_parameters(CASES / "run.sp", ["lo_low", "lo_high"])
    assert lo["lo_low"] == pytest.approx(3.66e9)
    assert lo["lo_high"] == pytest.approx(3.71e9)


def test_figure_read_back_and_missing_figure_fails():
    assert plots.read_figures(CASES / "run.log", ["pole_i_khz"])["pole_i_khz"] == pytest.approx(389.1842)
    with pytest.raises(plots.CurveError, match="power_mw"):
        plots.read_figures(CASES / "run.log", ["power_mw"])


def test_spice_numbers():
    assert plots.spice_number("1.8meg") == pytest.approx(1.8e6)
    assert plots.spice_number("2.83m") == pytest.approx(2.83e-3)
    with pytest.raises(plots.CurveError):
        plots.spice_number("{vdd}")


# RUN FOLDERS
def gain_tree(top, corners):
    for corner in corners:
        folder = top / "spec" / "gain_curve" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "baseband.txt", folder)
        shutil.copy(CASES / "run.log", folder)
    return top


def test_missing_corner_fails(tmp_path):
    gain_tree(tmp_path, ["tt", "ss_hot", "ss_cold"])
    with pytest.raises(plots.CurveError, match="no run at ff_cold"):
        plots.baseband_data(tmp_path)


def test_reading_needs_no_matplotlib():
    code = (f"import sys; sys.modules['matplotlib'] = None; sys.path.insert(0, {str(ROOT / 'doc')!r}); import plots; "
            f"print(plots.read_table({str(CASES / 'baseband.txt')!r}, ['z_i'])['z_i'][0])")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(11600.0)


def test_command_fails_on_a_missing_run_folder(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--lna", str(tmp_path / "lna"),
                           "--gain", str(tmp_path / "gain"), "--startup", str(tmp_path / "startup"), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such run folder" in done.stderr
    assert not list(tmp_path.glob("*.png"))


# DRAWING, WHERE MATPLOTLIB IS INSTALLED
if importlib.util.find_spec("matplotlib"):
    def test_baseband_plot_is_drawn(tmp_path):
        data = plots.baseband_data(gain_tree(tmp_path / "gain", plots.CORNERS))
        plots.draw_baseband(data, tmp_path / "baseband.png")
        assert 0 < (tmp_path / "baseband.png").stat().st_size < 150_000
