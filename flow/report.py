#!/usr/bin/env python3
import argparse
import math
import re
import sys

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")

# VIOLATIONS
# The count adds the final layout's DRC markers and antenna nets to the max slew, capacitance and
# fanout violators of each corner. Setup and hold misses show in the slacks instead.
CORNER_SLACKS = ("setup_slack_ns", "hold_slack_ns")
CORNER_COUNTS = ("slew_violations", "capacitance_violations", "fanout_violations")
LAYOUT_COUNTS = ("drc_violations", "antenna_violations")

# OpenSTA gives a slack of about 1e30 where no path is timed.
SLACK_LIMIT_NS = 1e6


class FlowError(Exception):
    pass


def read_figures(text, source):
    """name = value lines of one openroad log. Each name must appear once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{source}: {name} printed twice")
        figures[name] = value
    return figures


def slack(figures, name, source):
    if name not in figures:
        raise FlowError(f"{source}: missing {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise FlowError(f"{source}: {name} = {figures[name]} is not a number") from None
    if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
        raise FlowError(f"{source}: {name} = {figures[name]}, no path is timed")
    return value


def count(figures, name, source):
    if name not in figures:
        raise FlowError(f"{source}: missing {name}")
    if not figures[name].isdigit():
        raise FlowError(f"{source}: {name} = {figures[name]} is not a count")
    return int(figures[name])


def summarise(layout_text, corner_texts):
    """Worst slacks over the corners and the sum of every violation count."""
    if not corner_texts:
        raise FlowError("no corner log")
    layout = read_figures(layout_text, "layout")
    violations = sum(count(layout, name, "layout") for name in LAYOUT_COUNTS)
    worst = {name: math.inf for name in CORNER_SLACKS}
    for corner, text in corner_texts.items():
        figures = read_figures(text, corner)
        for name in CORNER_SLACKS:
            worst[name] = min(worst[name], slack(figures, name, corner))
        violations += sum(count(figures, name, corner) for name in CORNER_COUNTS)
    return {"violations": violations, **worst}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--layout", required=True)
    parser.add_argument("corner_logs", nargs="+", metavar="CORNER=LOG")
    args = parser.parse_args()
    try:
        with open(args.layout) as file:
            layout_text = file.read()
        corner_texts = {}
        for item in args.corner_logs:
            corner, _, path = item.partition("=")
            with open(path) as file:
                corner_texts[corner] = file.read()
        result = summarise(layout_text, corner_texts)
    except (OSError, FlowError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
