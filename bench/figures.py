#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_figures(lines):
    """name = value lines of a bench log; a repeated name keeps its last value."""
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return figures


def need(figures, name):
    if name not in figures:
        raise MeasureError(f"missing figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is not a number")
    return value


def side_drop(current, resistance):
    if resistance <= 0:
        raise MeasureError(f"load resistance {resistance} is not positive")
    return current * resistance


def settled_resistance(load, output):
    """The load in parallel with the node's own output resistance, which a settled pin sees."""
    if load <= 0:
        raise MeasureError(f"load resistance {load} is not positive")
    if output <= 0:
        raise MeasureError(f"output resistance {output} is not positive")
    return load * output / (load + output)


def differential(i_p, i_n, r_p, r_n):
    """V(bb_p) - V(bb_n) in volts. Each side sits its own current times its own resistance below vdd."""
    return side_drop(i_n, r_n) - side_drop(i_p, r_p)


def channel_offset_mv(figures, channel, tag):
    """Offset of channel i or q, for the currents printed under tag (before, after, quiet...)."""
    i_p = need(figures, f"i_{channel}p_{tag}")
    i_n = need(figures, f"i_{channel}n_{tag}")
    r_p = need(figures, f"r_{channel}p")
    r_n = need(figures, f"r_{channel}n")
    return 1e3 * differential(i_p, i_n, r_p, r_n)


def offsets(figures, tags):
    out = {}
    for tag in tags:
        worst = 0.0
        for channel in ("i", "q"):
            value = channel_offset_mv(figures, channel, tag)
            out[f"offset_{channel}_{tag}_signed_mv"] = value
            worst = max(worst, abs(value))
        out[f"offset_{tag}_mv"] = worst
    return out


def conversion_gain(figures, edge=""):
    """Gain by the specification's definition and the I/Q gain mismatch, for one LO edge.

    Windows: quiet, RF at 0 deg and RF at 90 deg. The gain combines I and Q of the 0 deg window in
    quadrature; each channel's own amplitude needs both RF phases. Each side's current change is
    multiplied by its settled resistance, its load in parallel with the channel's differential output
    resistance from the pin step (ro_i, ro_q). An edge's figures carry its name as a suffix (r_ip_low);
    with no edge they carry none.
    """
    suffix = f"_{edge}" if edge else ""
    rf_peak = need(figures, f"rf_peak_v{suffix}")
    if rf_peak <= 0:
        raise MeasureError(f"rf_peak_v{suffix} is not positive")
    swing = {}
    for channel in ("i", "q"):
        output = need(figures, f"ro_{channel}{suffix}")
        r_p = settled_resistance(need(figures, f"r_{channel}p{suffix}"), output)
        r_n = settled_resistance(need(figures, f"r_{channel}n{suffix}"), output)
        quiet = differential(need(figures, f"i_{channel}p_quiet{suffix}"), need(figures, f"i_{channel}n_quiet{suffix}"), r_p, r_n)
        for phase in ("0", "90"):
            value = differential(need(figures, f"i_{channel}p_rf{phase}{suffix}"), need(figures, f"i_{channel}n_rf{phase}{suffix}"), r_p, r_n)
            swing[channel, phase] = value - quiet
    combined = math.hypot(swing["i", "0"], swing["q", "0"])
    if combined <= 0:
        raise MeasureError(f"no baseband response to RF{suffix and ' at the ' + edge + ' edge'}")
    amplitude_i = math.hypot(swing["i", "0"], swing["i", "90"])
    amplitude_q = math.hypot(swing["q", "0"], swing["q", "90"])
    if amplitude_i <= 0 or amplitude_q <= 0:
        raise MeasureError("one channel has no response to RF")
    return {
        "gain_db": 20 * math.log10(combined / rf_peak),
        "gain_i_db": 20 * math.log10(amplitude_i / rf_peak),
        "gain_q_db": 20 * math.log10(amplitude_q / rf_peak),
        "iq_mismatch_db": abs(20 * math.log10(amplitude_i / amplitude_q)),
    }


def band_gain(figures, edges):
    """The worse gain and the worse I/Q mismatch over the LO edges, with each edge's gain."""
    if not edges:
        return conversion_gain(figures)
    result = {}
    for edge in edges:
        one = conversion_gain(figures, edge)
        result[f"gain_{edge}_db"] = one["gain_db"]
        result[f"iq_mismatch_{edge}_db"] = one["iq_mismatch_db"]
    result["gain_db"] = min(result[f"gain_{edge}_db"] for edge in edges)
    result["iq_mismatch_db"] = max(result[f"iq_mismatch_{edge}_db"] for edge in edges)
    return result


def main(argv):
    parser = argparse.ArgumentParser(description="baseband figures from a bench log")
    parser.add_argument("mode", choices=("offset", "gain"))
    parser.add_argument("tags", nargs="*", help="current tags for offset (before, after ...), LO edges for gain (low, high)")
    parser.add_argument("--log", help="bench log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv[1:])
    log = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(log) as handle:
            figures = read_figures(handle)
        if args.mode == "offset":
            if not args.tags:
                raise MeasureError("no tag given")
            result = offsets(figures, args.tags)
        else:
            result = band_gain(figures, args.tags)
    except (OSError, MeasureError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
