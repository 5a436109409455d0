#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<seed>\d+)$")
COLUMNS = {"row", "where", "value", "unit"}


class RecordError(Exception):
    pass


class Sweep:
    """One signoff sim run folder with the command line and CPU time kept beside it."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.command = read_command(self.folder.with_name(self.folder.name + ".command"))
        self.cpu_s = read_cpu(self.folder.with_name(self.folder.name + ".cpu"))
        self.values_csv = self.folder / "spec" / "values.csv"


def read_command(path):
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RecordError(f"no command line: {error}") from error
    if len(lines) != 1 or not lines[0].startswith("signoff sim "):
        raise RecordError(f"{path}: not one signoff sim command line")
    return lines[0]


def read_cpu(path):
    """User plus system seconds from the last line of GNU time -f '%U %S'."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RecordError(f"no CPU time: {error}") from error
    fields = lines[-1].split() if lines else []
    try:
        user, system = (float(field) for field in fields)
    except ValueError as error:
        raise RecordError(f"{path}: no 'user system' seconds on its last line") from error
    if user < 0 or system < 0:
        raise RecordError(f"{path}: negative CPU time")
    return user + system


def read_values(path, rows):
    """{(row, corner): {seed: value}} and {row: unit} for the per-sample lines of the given rows."""
    values = {}
    units = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not COLUMNS <= set(reader.fieldnames):
                raise RecordError(f"{path}: not a signoff values.csv")
            for line in reader:
                if line["row"] not in rows:
                    continue
                where = line["where"] or ""
                match = SAMPLE.match(where)
                if not match:
                    raise RecordError(f"{path}: row {line['row']} at '{where}' is not one sample")
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise RecordError(f"{path}: row {line['row']} at {where} has no number") from error
                if not math.isfinite(value):
                    raise RecordError(f"{path}: row {line['row']} at {where} is not finite")
                key = (line["row"], match.group("corner"))
                seed = int(match.group("seed"))
                if seed in values.setdefault(key, {}):
                    raise RecordError(f"{path}: row {line['row']} at {where} appears twice")
                values[key][seed] = value
                unit = units.setdefault(line["row"], line["unit"])
                if unit != line["unit"]:
                    raise RecordError(f"{path}: row {line['row']} changes its unit")
    except OSError as error:
        raise RecordError(f"no values: {error}") from error
    for row in rows:
        if row not in units:
            raise RecordError(f"{path}: no sample of row {row}")
    return values, units


def check_seeds(values, seeds):
    for (row, corner), by_seed in values.items():
        if sorted(by_seed) != list(range(1, seeds + 1)):
            missing = sorted(set(range(1, seeds + 1)) - set(by_seed))
            raise RecordError(f"row {row} at {corner}: seeds 1 to {seeds} wanted, missing {missing}")


def statistics(samples):
    if len(samples) < 2:
        raise RecordError("a sigma needs at least two seeds")
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    return {
        "mean": mean,
        "sigma": sigma,
        "three_sigma": 3 * sigma,
        "spread": abs(mean) + 3 * sigma,
        "least": min(samples),
        "greatest": max(samples),
        "count": len(samples),
    }


def number(value):
    return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.3e}"


def record(title, target, sweeps, rows, seeds, about=None, pool=False, range_mv=None):
    values = {}
    units = {}
    corners = []
    for sweep in sweeps:
        found, found_units = read_values(sweep.values_csv, rows)
        for key, by_seed in found.items():
            if key in values:
                raise RecordError(f"row {key[0]} at {key[1]} comes from two sweeps")
            values[key] = by_seed
            if key[1] not in corners:
                corners.append(key[1])
        units.update(found_units)
    check_seeds(values, seeds)
    for row in rows:
        for corner in corners:
            if (row, corner) not in values:
                raise RecordError(f"row {row} has no samples at {corner}")

    lines = [f"# {title}", ""]
    if about:
        lines += [about, ""]
    lines += [f"This record was made by `{target}`, with seeds 1 to {seeds} at each corner.", ""]
    lines += ["| Command | CPU |", "|---|---|"]
    lines += [f"| `{sweep.command}` | {sweep.cpu_s:.0f} s |" for sweep in sweeps]
    lines += [""]

    summary = []
    for corner in corners:
        for row in rows:
            summary.append((row, corner, units[row], statistics([values[row, corner][seed] for seed in range(1, seeds + 1)])))
        if pool:
            if len({units[row] for row in rows}) != 1:
                raise RecordError("pooled rows must share one unit")
            pooled = [values[row, corner][seed] for row in rows for seed in range(1, seeds + 1)]
            summary.append((" and ".join(rows), corner, units[rows[0]], statistics(pooled)))

    lines += ["## Statistics", ""]
    lines += ["| Figure | Corner | Seeds | Mean | Sigma | 3 sigma | Least | Greatest | Unit |"]
    lines += ["|---|---|---|---|---|---|---|---|---|"]
    for row, corner, unit, stats in summary:
        lines.append(
            f"| {row} | {corner} | {stats['count']} | {number(stats['mean'])} | {number(stats['sigma'])} | "
            f"{number(stats['three_sigma'])} | {number(stats['least'])} | {number(stats['greatest'])} | {unit} |"
        )
    lines += [""]

    if range_mv is not None:
        if range_mv <= 0:
            raise RecordError("the DAC range must be positive")
        for row in rows:
            if units[row] != "mV":
                raise RecordError(f"row {row} is in {units[row]}, not mV, so it cannot be set against the DAC range")
        lines += ["## Against the DAC range", ""]
        lines += [f"The spread is the magnitude of the mean plus 3 sigma, set against a DAC range of plus and minus {number(range_mv)} mV.", ""]
        lines += ["| Figure | Corner | Spread | Share of the range |", "|---|---|---|---|"]
        for row, corner, unit, stats in summary:
            lines.append(f"| {row} | {corner} | {number(stats['spread'])} mV | {100 * stats['spread'] / range_mv:.0f} % |")
        lines += [""]

    lines += ["## Every seed", ""]
    columns = [(row, corner) for corner in corners for row in rows]
    lines += ["| Seed | " + " | ".join(f"{row} {corner} ({units[row]})" for row, corner in columns) + " |"]
    lines += ["|---|" + "---|" * len(columns)]
    for seed in range(1, seeds + 1):
        lines.append(f"| {seed} | " + " | ".join(number(values[key][seed]) for key in columns) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="markdown record of a mismatch sweep from signoff's values.csv")
    parser.add_argument("sweeps", nargs="+", help="signoff sim --out folders, each with FOLDER.command and FOLDER.cpu")
    parser.add_argument("--out", required=True, help="record to write")
    parser.add_argument("--title", required=True)
    parser.add_argument("--target", required=True, help="make target that runs the sweeps")
    parser.add_argument("--row", action="append", required=True, help="row of the configuration to record")
    parser.add_argument("--seeds", type=int, required=True, help="every row must have seeds 1 to SEEDS")
    parser.add_argument("--about", help="sentence on what the figure is")
    parser.add_argument("--pool", action="store_true", help="also pool the rows at each corner")
    parser.add_argument("--range-mv", type=float, help="DAC range to set the offsets against")
    args = parser.parse_args(argv[1:])
    try:
        sweeps = [Sweep(folder) for folder in args.sweeps]
        text = record(args.title, args.target, sweeps, args.row, args.seeds, args.about, args.pool, args.range_mv)
    except RecordError as error:
        print(f"sweep_stats.py: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
