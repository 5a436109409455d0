import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

from figures import read_figures

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/cal_logic.sv", "model/azofrontend_model.sv", "bench/model_tb.sv"]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURES = ("p1db_dbm", "gain_small_db", "swing_v", "pin_low_v", "change_20dbm_db", "change_14dbm_db")
# The model's own range ends where a pin leaves the swing table or would rise above vdd.
OUT_OF_RANGE = ("settles below the swing table", "settles above vdd")


class SweepError(Exception):
    pass


def settled_change(vvp, params, swing, dbm):
    """The settled gain at dbm less the small-signal one, or None past the model's range."""
    done = subprocess.run(["vvp", "-n", str(vvp), "+mode=linearity", f"+rf_dbm={dbm}", f"+params={params}",
                           f"+swing={swing}"], capture_output=True, text=True)
    if done.returncode != 0 and any(reason in done.stdout + done.stderr for reason in OUT_OF_RANGE):
        return None
    figures = read_figures(done.stdout.splitlines())
    if done.returncode != 0 or "settled_gain_db" not in figures or "gain_small_db" not in figures:
        raise SweepError(f"the model's linearity run at {dbm} dBm failed on {params}")
    return figures["settled_gain_db"] - figures["gain_small_db"]


def corner_figures(folder):
    log = folder / "command.log"
    params = folder / "linearity_parameters.txt"
    swing = folder / "linearity_swing.txt"
    for path in (log, params, swing):
        if not path.is_file():
            raise SweepError(f"{path} does not exist")
    figures = read_figures(log.read_text().splitlines())
    for name in FIGURES:
        if name not in figures:
            raise SweepError(f"{log} has no {name}")
    return figures, params, swing


def main(argv):
    parser = argparse.ArgumentParser(description="the model's settled gain against input power at each corner")
    parser.add_argument("--runs", required=True, help="signoff sim --out folder of the linearity bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    args = parser.parse_args(argv[1:])
    levels = list(range(-50, -27, 2))
    try:
        with tempfile.TemporaryDirectory() as work:
            vvp = Path(work) / "model.vvp"
            compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *(str(ROOT / s) for s in SOURCES)],
                                      capture_output=True, text=True)
            if compiled.returncode != 0:
                raise SweepError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
            rows = {}
            for corner in CORNERS:
                figures, params, swing = corner_figures(Path(args.runs) / "spec" / "linearity" / corner)
                changes = []
                for level in levels:
                    change = settled_change(vvp, params, swing, level)
                    changes.append(change)
                    if change is None:
                        break
                rows[corner] = (figures, changes + [None] * (len(levels) - len(changes)))
    except SweepError as error:
        print(f"linearity_sweep: {error}", file=sys.stderr)
        return 1

    lines = ["# Input compression from the model", "",
             f"Made by `{args.command}`. Each corner's parameters come from its linearity bench, which "
             "runs the whole receiver with the LO running. The model takes the RF path from a probe at 5/4 "
             "of the carrier (conversion at -50 dBm, k3 and k5 from the changes at -20 and -14 dBm), and the "
             "LNA gain, the rise of the mean node current and the swing table from a tone at the carrier at "
             "0 deg (-50 and -32 dBm), with one pin of each channel clamped 0.1 to 0.8 V down at -32 dBm. It "
             "then settles both pins of each channel where their loads carry their nodes' currents, for a "
             "tone at the carrier at 0 deg, and adds I and Q. The compression point is where that settled "
             "output has fallen 1 dB below its small-signal gain.",
             "",
             "| Corner | Input 1 dB compression | Small-signal settled gain | Output at compression, I and Q "
             "| Lowest pin there | RF path change at -20 dBm | RF path change at -14 dBm |",
             "|---|---|---|---|---|---|---|"]
    for corner, (figures, _) in rows.items():
        lines.append(f"| {corner} | {figures['p1db_dbm']:.1f} dBm | {figures['gain_small_db']:.1f} dB | "
                     f"{figures['swing_v']:.2f} V | {figures['pin_low_v']:.2f} V | "
                     f"{figures['change_20dbm_db']:+.2f} dB | {figures['change_14dbm_db']:+.2f} dB |")
    lines += ["", "The settled gain's change from its small-signal value, in dB. A dash is past the model's "
              "range, where a pin would leave the swing table or rise above vdd:", "",
              "| Input (dBm) | " + " | ".join(rows) + " |", "|---|" + "---|" * len(rows)]
    for index, level in enumerate(levels):
        cells = ["-" if changes[index] is None else f"{changes[index]:+.2f}" for _, changes in rows.values()]
        lines.append(f"| {level} | " + " | ".join(cells) + " |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
