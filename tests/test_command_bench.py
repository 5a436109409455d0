import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import calibration  # noqa: E402
import command_bench  # noqa: E402
import linearity  # noqa: E402
import loops  # noqa: E402
import model_gain  # noqa: E402
from command_bench import MeasureError  # noqa: E402

# The fake prints the deck's "* LOG" lines and exits with its "* EXIT" code, so the checks on the log
# run without a simulator.
FAKE_NGSPICE = """#!/bin/sh
echo "userinit $SPICE_USERINIT_DIR threads $OMP_NUM_THREADS deck $2"
sed -n 's/^\\* LOG //p' "$2"
code=$(sed -n 's/^\\* EXIT //p' "$2")
exit "${code:-0}"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


# NGSPICE LOG
def test_run_returns_the_log(fake_ngspice):
    output = command_bench.run_ngspice(fake_ngspice, "deck.sp", "title\n* LOG margin_deg = 93.4\n.end\n")
    assert output.splitlines() == [f"userinit {fake_ngspice} threads 1 deck deck.sp", "margin_deg = 93.4"]
    assert (fake_ngspice / "deck.log").read_text() == output
    assert (fake_ngspice / "deck.sp").read_text() == "title\n* LOG margin_deg = 93.4\n.end\n"


def test_nonzero_exit_fails(fake_ngspice):
    with pytest.raises(MeasureError, match="exited with 3 on deck.sp"):
        command_bench.run_ngspice(fake_ngspice, "deck.sp", "title\n* LOG margin_deg = 93.4\n* EXIT 3\n")


@pytest.mark.parametrize("line", ["Error: no such vector nothere", "  error on line 4 : r1 a", "Fatal error: out of memory",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9", "tran simulation(s) aborted",
                                  "Could not find include file, unable to open bench/harness.sp",
                                  "Error: too few parameters for subcircuit type \"lna\"",
                                  "undefined parameter [vdd_high]"])
def test_reported_problem_fails(fake_ngspice, line):
    with pytest.raises(MeasureError, match=re.escape(f"reported '{line.strip()}' on deck.sp")):
        command_bench.run_ngspice(fake_ngspice, "deck.sp", f"title\n* LOG margin_deg = 93.4\n* LOG {line}\n")


def test_operating_point_through_a_transient_fails(fake_ngspice):
    with pytest.raises(MeasureError, match="converged only through a transient"):
        command_bench.run_ngspice(fake_ngspice, "deck.sp", "* LOG Transient op finished successfully\n")


@pytest.mark.parametrize("line", ["error = 0.31", "residual_error_mv = 2.1", "fatal_count = 0", "no errors"])
def test_figure_named_error_passes(fake_ngspice, line):
    assert line in command_bench.run_ngspice(fake_ngspice, "deck.sp", f"* LOG {line}\n")


RESISTOR = """one resistor
r1 a 0 1k
v1 a 0 1
.control
set num_threads=1
op
let current_ma = {}
echo "current_ma = $&current_ma"
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_real_ngspice(tmp_path):
    output = command_bench.run_ngspice(tmp_path, "good.sp", RESISTOR.format("-i(v1)*1000"))
    assert re.search(r"(?m)^current_ma = 1$", output)
    with pytest.raises(MeasureError, match="ngspice reported 'Error"):
        command_bench.run_ngspice(tmp_path, "bad.sp", RESISTOR.format("-i(vnothere)*1000"))


# ENVIRONMENT
@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    paths = {"SIGNOFF_HEADER": tmp_path / "header.sp", "SIGNOFF_NETLIST": tmp_path / "netlist.sp",
             "SIGNOFF_DIR": tmp_path / "run", "SPICE_USERINIT_DIR": tmp_path / "init"}
    paths["SIGNOFF_HEADER"].write_text(".lib tt\n")
    paths["SIGNOFF_NETLIST"].write_text(".subckt lna\n.ends\n")
    paths["SIGNOFF_DIR"].mkdir()
    paths["SPICE_USERINIT_DIR"].mkdir()
    (paths["SPICE_USERINIT_DIR"] / ".spiceinit").write_text("set ngbehavior=hsa\n")
    for name, path in paths.items():
        monkeypatch.setenv(name, str(path))
    return paths


def test_environment_in_order_with_start_file(signoff_run):
    header, netlist, folder = command_bench.command_environment()
    assert (header, netlist, folder) == tuple(signoff_run[name].resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    assert (folder / ".spiceinit").read_text() == "set ngbehavior=hsa\n"


def test_start_file_already_in_the_folder(signoff_run, monkeypatch):
    (signoff_run["SIGNOFF_DIR"] / ".spiceinit").write_text("set ngbehavior=ps\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(signoff_run["SIGNOFF_DIR"]))
    command_bench.command_environment()
    assert (signoff_run["SIGNOFF_DIR"] / ".spiceinit").read_text() == "set ngbehavior=ps\n"


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_unset_variable_fails(signoff_run, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(MeasureError, match=f"{name}' is not set"):
        command_bench.command_environment()


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_path_fails(signoff_run, monkeypatch, name):
    monkeypatch.setenv(name, str(signoff_run[name].with_name("absent")))
    with pytest.raises(MeasureError, match="absent does not exist"):
        command_bench.command_environment()


def test_missing_start_file_fails(signoff_run, monkeypatch):
    (signoff_run["SPICE_USERINIT_DIR"] / ".spiceinit").unlink()
    with pytest.raises(MeasureError, match="holds no .spiceinit"):
        command_bench.command_environment()
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(MeasureError, match="holds no .spiceinit"):
        command_bench.command_environment()


# FIGURES
def test_report(capsys):
    command_bench.report("loops", {"margin_deg": 93.4372, "bias_gain_db": -6.04981}, digits=4)
    command_bench.report("calibration", {"residual_mv": 2.1345678})
    printed = capsys.readouterr()
    assert printed.out == "margin_deg = 93.44\nbias_gain_db = -6.05\nresidual_mv = 2.13457\n"
    assert re.fullmatch(r"loops: \d+\.\d CPU s\ncalibration: \d+\.\d CPU s\n", printed.err)


# ONE ERROR CLASS
def test_every_command_shares_the_error_class(monkeypatch):
    for module in (loops, calibration, model_gain, linearity):
        assert module.MeasureError is MeasureError
    with pytest.raises(calibration.MeasureError, match="not once"):
        loops.read_values("", ["loops_core_ua"])
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(loops.MeasureError, match="no .spiceinit"):
        command_bench.spiceinit()


@pytest.mark.parametrize("tool, main", [("loops", loops.main), ("model_gain", model_gain.main), ("linearity", linearity.main),
                                        ("calibration", lambda: calibration.main(["calibration.py", "calibration"]))])
def test_every_command_catches_an_environment_error(signoff_run, monkeypatch, capsys, tool, main):
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    assert main() == 1
    assert capsys.readouterr().err == f"{tool}: SPICE_USERINIT_DIR holds no .spiceinit\n"
