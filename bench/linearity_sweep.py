import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

from figures import read_figures

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/cal_logic.sv", "model/azofrontend_model.sv", "bench/model_tb.sv"]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


class SweepError(Exception):
    pass


def model_gain(vvp, params, dbm):
    done = subprocess.run(["vvp", "-n", str(vvp), "+mode=gain", f"+rf_dbm={dbm}", f"+params={params}"],
                          capture_output=True, text=True)
    figures = read_figures(done.stdout.splitlines())
    if done.returncode != 0 or "gain_db" not in figures:
        raise SweepError(f"the model's gain run at {dbm} dBm failed on {params}")
    return figures["gain_db"]


def corner_figures(folder):
    log = folder / "command.log"
    params = folder / "linearity_parameters.txt"
    for path in (log, params):
        if not path.is_file():
            raise SweepError(f"{path} does not exist")
    figures = read_figures(log.read_text().splitlines())
    for name in ("p1db_dbm", "change_20dbm_db", "change_14dbm_db"):
        if name not in figures:
            raise SweepError(f"{log} has no {name}")
    return figures, params


def main(argv):
    parser = argparse.ArgumentParser(description="the model's gain against input power at each corner")
    parser.add_argument("--runs", required=True, help="signoff sim --out folder of the linearity bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    args = parser.parse_args(argv[1:])
    levels = list(range(-50, -13, 2))   # the fit's upper level; beyond it the polynomial turns back up
    try:
        with tempfile.TemporaryDirectory() as work:
            vvp = Path(work) / "model.vvp"
            compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *(str(ROOT / s) for s in SOURCES)],
                                      capture_output=True, text=True)
            if compiled.returncode != 0:
                raise SweepError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
            rows = {}
            for corner in CORNERS:
                figures, params = corner_figures(Path(args.runs) / "spec" / "linearity" / corner)
                small = model_gain(vvp, params, -60)
                rows[corner] = (figures, [model_gain(vvp, params, level) - small for level in levels])
    except SweepError as error:
        print(f"linearity_sweep: {error}", file=sys.stderr)
        return 1

    lines = ["# Input compression from the model", "",
             f"Made by `{args.command}`. Each corner's parameters come from the linearity bench: the LNA and mixer "
             "gain of its first window and k3, k5 fitted to the gain change of the whole receiver at -20 and -14 dBm "
             "(a probe at 5/4 of the carrier, currents averaged over whole beats). The model then sweeps a tone at "
             "the carrier. The gain first rises, because the mixer's transconductor pair runs in weak inversion, and "
             "the compression point is where it has fallen 1 dB below its small-signal value.", "",
             "| Corner | Input 1 dB compression | Measured change at -20 dBm | Measured change at -14 dBm |",
             "|---|---|---|---|"]
    for corner, (figures, _) in rows.items():
        lines.append(f"| {corner} | {figures['p1db_dbm']:.1f} dBm | {figures['change_20dbm_db']:+.2f} dB | "
                     f"{figures['change_14dbm_db']:+.2f} dB |")
    lines += ["", "The model's gain change from its small-signal value, in dB, up to the fit's upper level:", "",
              "| Input (dBm) | " + " | ".join(rows) + " |", "|---|" + "---|" * len(rows)]
    for index, level in enumerate(levels):
        lines.append(f"| {level} | " + " | ".join(f"{changes[index]:+.2f}" for _, changes in rows.values()) + " |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
