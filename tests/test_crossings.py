import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import crossings  # noqa: E402
from figures import MeasureError  # noqa: E402

# A value for every figure that meets every target
GOOD = {
    ("lna_noise", "nf_db"): 3.7, ("lna_noise", "gain_db"): 25.0, ("lna_match", "s11_db"): -12.0,
    ("gain", "gain_db"): 33.0, ("gain", "power_mw"): 9.0, ("gain", "pole_i_khz"): 400.0,
    ("gain", "gate_swing_vppd"): 0.9, ("gain", "gm_sat_margin_v"): 0.1, ("gain", "switch_sat_margin_v"): 0.2,
    ("psrr", "psrr_db"): -40.0, ("bias_start", "settle_us"): 2.0, ("loops", "margin_deg"): 90.0,
    ("loops", "bias_gain_db"): -6.0, ("dac", "dac_range_mv"): 70.0, ("dac", "step_mv"): 2.5,
    ("comparator", "wrong_decisions"): 0.0, ("lo_path", "iq_phase_deg"): 90.1, ("lo_path", "gate_swing_vppd"): 0.8,
}


def write_runs(work, corner, values, log="run.log"):
    benches = {}
    for (bench, figure), value in values.items():
        benches.setdefault(bench, []).append(f"{figure} = {value}")
    for bench, lines in benches.items():
        folder = work / bench / corner / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / log).write_text("\n".join(lines) + "\n")


def test_all_met(tmp_path):
    write_runs(tmp_path, "cold", GOOD)
    table = crossings.collect(tmp_path, ["cold"])
    assert table["lna_noise", "nf_db"]["cold"] == (3.7, "met")
    assert table["lna_noise", "gain_db"]["cold"] == (25.0, "")
    assert "Misses against the targets: 0." in crossings.markdown(table, ["cold"], "make crossings", [("cold", "ss")])


def test_a_miss_on_either_side_and_in_either_column(tmp_path):
    high_noise = {**GOOD, ("lna_noise", "nf_db"): 4.1}
    low_gain = {**GOOD, ("gain", "gain_db"): 29.5}
    write_runs(tmp_path, "first", high_noise)
    write_runs(tmp_path, "second", low_gain)
    for order in (["first", "second"], ["second", "first"]):
        table = crossings.collect(tmp_path, order)
        assert table["lna_noise", "nf_db"]["first"][1] == "miss"
        assert table["lna_noise", "nf_db"]["second"][1] == "met"
        assert table["gain", "gain_db"]["second"][1] == "miss"
        assert table["gain", "gain_db"]["first"][1] == "met"
        text = crossings.markdown(table, order, "make crossings", [(name, "x") for name in order])
        assert "**4.1**" in text and "**29.5**" in text
        assert "Misses against the targets: 2." in text


def test_a_window_misses_below_and_above():
    assert crossings.judge(279.0, 280.0, 520.0) == "miss"
    assert crossings.judge(521.0, 280.0, 520.0) == "miss"
    assert crossings.judge(400.0, 280.0, 520.0) == "met"


def test_figures_from_the_post_script_log(tmp_path):
    write_runs(tmp_path, "hot", {key: value for key, value in GOOD.items() if key != ("gain", "gain_db")})
    post = tmp_path / "gain" / "hot" / "spec" / "gain" / "hot" / "post.log"
    post.write_text("gain_low_db = 31\ngain_db = 30.5\n")
    assert crossings.collect(tmp_path, ["hot"])["gain", "gain_db"]["hot"] == (30.5, "met")


def test_worst_of_samples_in_both_orders(tmp_path):
    for first, second in ((-40.0, -31.0), (-31.0, -40.0)):
        work = tmp_path / f"order{first}"
        write_runs(work, "hot", {key: value for key, value in GOOD.items() if key[0] != "psrr"})
        for sample, value in ((1, first), (2, second)):
            folder = work / "psrr" / "hot" / "spec" / "psrr" / f"hot_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"psrr_db = {value}\n")
        assert crossings.collect(work, ["hot"])["psrr", "psrr_db"]["hot"] == (-31.0, "miss")


def test_a_missing_run_fails(tmp_path):
    write_runs(tmp_path, "cold", {key: value for key, value in GOOD.items() if key[0] != "psrr"})
    with pytest.raises(MeasureError, match="no run of psrr"):
        crossings.collect(tmp_path, ["cold"])


def test_a_garbled_or_missing_figure_is_a_miss(tmp_path):
    write_runs(tmp_path, "cold", GOOD)
    log = tmp_path / "dac" / "cold" / "spec" / "dac" / "cold" / "run.log"
    log.write_text(log.read_text().replace("dac_range_mv = 70.0", "dac_range_mv = 7o.0").replace("step_mv = 2.5", ""))
    table = crossings.collect(tmp_path, ["cold"])
    assert table["dac", "dac_range_mv"]["cold"] == (None, "miss")
    assert table["dac", "step_mv"]["cold"] == (None, "miss")
    assert "**no figure**" in crossings.markdown(table, ["cold"], "make crossings", [("cold", "ss")])


def test_a_run_without_a_log_fails(tmp_path):
    write_runs(tmp_path, "cold", GOOD)
    (tmp_path / "dac" / "cold" / "spec" / "dac" / "cold" / "run.log").unlink()
    with pytest.raises(MeasureError, match="no bench log"):
        crossings.collect(tmp_path, ["cold"])


def test_command_fails_without_runs(tmp_path):
    code = crossings.main(["crossings.py", "--config", str(ROOT / "bench" / "crossings.toml"), "--work", str(tmp_path),
                           "--out", str(tmp_path / "out.md"), "--command", "make crossings"])
    assert code != 0
    assert not (tmp_path / "out.md").exists()


def test_corners_come_from_the_crossing_configuration():
    corners = crossings.crossing_corners(ROOT / "bench" / "crossings.toml")
    assert ("fast_hot_low", "ff | 1.08 V | 85 C | bcs") in corners
    assert ("tt_hot_high", "tt | 1.32 V | 85 C | typical") in corners
    assert "tt" not in [name for name, _ in corners]


def test_a_configuration_without_corners_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('include = "signoff/azofrontend.toml"\n')
    with pytest.raises(MeasureError, match="no corner"):
        crossings.crossing_corners(config)
