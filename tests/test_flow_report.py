import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
LAYOUT_CLEAN = "drc_violations = 0\nantenna_violations = 0\n"


def corner_log(setup, hold, slew=0, capacitance=0, fanout=0):
    return (
        f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\nslew_violations = {slew}\n"
        f"capacitance_violations = {capacitance}\nfanout_violations = {fanout}\n"
    )


def case(name):
    return (CASES / name).read_text()


def run_report(*arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "report.py"), *arguments],
        capture_output=True, text=True,
    )


# KNOWN ANSWER FROM A ROUTED RUN
def test_routed_run_logs():
    result = report.summarise(case("layout.log"), {
        "slow": case("slack_slow.log"), "fast": case("slack_fast.log"),
    })
    assert result == {"violations": 0, "setup_slack_ns": 498.5482, "hold_slack_ns": 0.1336}


def test_command_prints_three_figures():
    completed = run_report(
        "--layout", str(CASES / "layout.log"),
        f"slow={CASES / 'slack_slow.log'}", f"fast={CASES / 'slack_fast.log'}",
    )
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == [
        "violations = 0", "setup_slack_ns = 498.5482", "hold_slack_ns = 0.1336",
    ]


# WORST CORNER IN BOTH ORDERS
def test_worst_corner_taken_in_both_orders():
    forward = report.summarise(LAYOUT_CLEAN, {
        "slow": corner_log(1.5, 0.30), "fast": corner_log(2.5, 0.10),
    })
    reverse = report.summarise(LAYOUT_CLEAN, {
        "slow": corner_log(2.5, 0.10), "fast": corner_log(1.5, 0.30),
    })
    for result in (forward, reverse):
        assert result["setup_slack_ns"] == pytest.approx(1.5)
        assert result["hold_slack_ns"] == pytest.approx(0.10)


def test_negative_slack_stays_negative():
    result = report.summarise(LAYOUT_CLEAN, {
        "slow": corner_log(-0.0421, 0.2), "fast": corner_log(3.0, -0.25),
    })
    assert result["setup_slack_ns"] == pytest.approx(-0.0421)
    assert result["hold_slack_ns"] == pytest.approx(-0.25)


def test_violations_add_up():
    layout = "drc_violations = 3\nantenna_violations = 1\n"
    result = report.summarise(layout, {
        "slow": corner_log(1.0, 0.1, slew=2), "fast": corner_log(1.0, 0.1, capacitance=1, fanout=4),
    })
    assert result["violations"] == 11


# FAILURES
def test_crashed_session_fails():
    with pytest.raises(report.FlowError, match="fanout_violations"):
        report.summarise(case("layout.log"), {
            "slow": case("slack_crashed.log"), "fast": case("slack_fast.log"),
        })


def test_garbled_slack_fails():
    text = corner_log(1.0, 0.1).replace("hold_slack_ns = 0.1", "hold_slack_ns = O.1")
    with pytest.raises(report.FlowError, match="hold_slack_ns"):
        report.summarise(LAYOUT_CLEAN, {"slow": text, "fast": corner_log(1.0, 0.1)})


def test_untimed_slack_fails():
    with pytest.raises(report.FlowError, match="no path"):
        report.summarise(LAYOUT_CLEAN, {"slow": corner_log("1e+30", 0.1), "fast": corner_log(1.0, 0.1)})


def test_missing_layout_count_fails():
    with pytest.raises(report.FlowError, match="antenna_violations"):
        report.summarise("drc_violations = 0\n", {"slow": corner_log(1.0, 0.1)})


def test_repeated_figure_fails():
    with pytest.raises(report.FlowError, match="twice"):
        report.summarise(LAYOUT_CLEAN, {"slow": corner_log(1.0, 0.1) + "setup_slack_ns = 2.0\n"})


def test_missing_log_fails():
    completed = run_report(
        "--layout", str(CASES / "layout.log"),
        f"slow={CASES / 'slack_slow.log'}", f"fast={CASES / 'absent.log'}",
    )
    assert completed.returncode != 0
    assert completed.stdout == ""
