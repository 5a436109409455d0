#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
BAND_MHZ = (1805, 1880)
LO_BAND_GHZ = (3.61, 3.76)
S11_MAX_DB = -10
NF_MAX_DB = 4.5
GAIN_MIN_DB = 28
POLE_KHZ = (280, 520)
DPI = 110

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|\S+)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CurveError(Exception):
    pass


# READING
def spice_number(text):
    """A SPICE number such as 3.61g or 2.83m, in base units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*", text.strip().lower())
    if not match:
        raise CurveError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_table(path, columns):
    """A wrdata table written with wr_singlescale and wr_vecnames, as lists by column name.

    The scale (time or frequency) comes back under its own name, first.
    """
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CurveError(f"{path}: empty data file")
    header = lines[0]
    if re.fullmatch(r"[-+.\d].*", header[0]):
        raise CurveError(f"{path}: no header of vector names (wrdata needs wr_singlescale and wr_vecnames)")
    missing = [name for name in columns if name not in header]
    if missing:
        raise CurveError(f"{path}: no column {', '.join(missing)} (the header holds {' '.join(header)})")
    if len(lines) < 3:
        raise CurveError(f"{path}: fewer than two rows of data")
    table = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise CurveError(f"{path}, line {number}: {len(fields)} fields under a header of {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise CurveError(f"{path}, line {number}: {field!r} under {name} is not a number") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}, line {number}: {name} is {field}")
            table[name].append(value)
    scale = table[header[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise CurveError(f"{path}: the scale {header[0]} goes backwards")
    return {name: table[name] for name in dict.fromkeys([header[0], *columns])}


def read_figures(path, names):
    """The last value printed as 'name = number' in a run's log, for each name."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise CurveError(f"{path}: no line '{name} = number'")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise CurveError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise CurveError(f"{path}: {name} is {found[name]}")
    return values


def read_parameters(path, names):
    """Deck parameters as the run saw them. The last .param wins, as in ngspice."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such deck")
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in PARAMETER.findall(line[6:]):
                if name.lower() in names:
                    found[name.lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CurveError(f"{path}: no .param {', '.join(missing)}")
    return {name: spice_number(found[name]) for name in names}


def corner_runs(out, bench, corners):
    """The run folders that one 'signoff sim --out OUT' left for a bench, by corner.

    signoff names each folder after its point: the corner, then any --at values or the sample.
    """
    top = Path(out) / "spec" / bench
    if not top.is_dir():
        raise CurveError(f"{top}: no such run folder")
    runs = {corner: [] for corner in corners}
    for folder in sorted(path for path in top.iterdir() if path.is_dir()):
        for corner in corners:
            if folder.name == corner or folder.name.startswith(corner + "_"):
                runs[corner].append(folder)
    missing = [corner for corner in corners if not runs[corner]]
    if missing:
        raise CurveError(f"{top}: no run at {', '.join(missing)}")
    return runs


# DATA OF EACH PLOT
def lna_data(out):
    data = {}
    for corner, folders in corner_runs(out, "lna_curves", CORNERS).items():
        s11 = read_table(folders[0] / "s11.txt", ["s11"])
        noise = read_table(folders[0] / "nf.txt", ["nf"])
        data[corner] = {}
        for key, table in (("s11", s11), ("nf", noise)):
            megahertz = [hz / 1e6 for hz in table["frequency"]]
            band = [value for mhz, value in zip(megahertz, table[key]) if BAND_MHZ[0] - 0.01 <= mhz <= BAND_MHZ[1] + 0.01]
            if not band:
                raise CurveError(f"{folders[0]}: no point of {key} lies in the band")
            data[corner][key] = (megahertz, table[key], max(band))
    return data


def gain_data(outs):
    """(LO in GHz, gain in dB) at every corner, from each run's deck and its gain_low_db and gain_high_db."""
    data = {corner: [] for corner in CORNERS}
    for out in outs:
        for corner, folders in corner_runs(out, "gain_curve", CORNERS).items():
            for folder in folders:
                lo = read_parameters(folder / "run.sp", ["lo_low", "lo_high"])
                gain = read_figures(folder / "post.log", ["gain_low_db", "gain_high_db"])
                data[corner] += [(lo["lo_low"] / 1e9, gain["gain_low_db"]), (lo["lo_high"] / 1e9, gain["gain_high_db"])]
    return {corner: sorted(points) for corner, points in data.items()}


def baseband_data(out):
    data = {}
    for corner, folders in corner_runs(out, "gain_curve", CORNERS).items():
        table = read_table(folders[0] / "baseband.txt", ["z_i", "z_q"])
        poles = read_figures(folders[0] / "run.log", ["pole_i_khz", "pole_q_khz"])
        curves = {}
        for channel in ("z_i", "z_q"):
            low = table[channel][0]
            if low <= 0:
                raise CurveError(f"{folders[0] / 'baseband.txt'}: {channel} is not positive at the first point")
            curves[channel] = [20 * math.log10(value / low) if value > 0 else -math.inf for value in table[channel]]
        data[corner] = {"frequency": table["frequency"], **curves, **poles, "z_low": table["z_i"][0]}
    return data


def calibration_data(out):
    data = []
    for folder in corner_runs(out, "startup_curve", ["tt"])["tt"]:
        table = read_table(folder / "calibration.txt", [
            "v(bb_ip)-v(bb_in)", "v(bb_qp)-v(bb_qn)", "code_i", "code_q", "v(xdut.strobe_int)", "v(cal_done)"])
        offsets = read_figures(folder / "post.log", [
            "offset_i_before_signed_mv", "offset_q_before_signed_mv", "offset_i_after_signed_mv", "offset_q_after_signed_mv"])
        figures = read_figures(folder / "run.log", ["cal_done_us", "code_i_final", "code_q_final"])
        data.append({"name": folder.name.replace("tt_", "").replace("_", " "), **table, **offsets, **figures})
    return data


def settled(times, codes, shortest=1e-9):
    """The codes with every value that held for less than shortest replaced by the one before it.

    The six code bits switch a few ps apart, so a decoded code passes through other values for a
    time point or two at each change. Those values are not codes that the DAC settled at.
    """
    kept = list(codes)
    start = 0
    for index in range(1, len(kept) + 1):
        if index < len(kept) and codes[index] == codes[start]:
            continue
        if start > 0 and index < len(kept) and times[index] - times[start] < shortest:
            kept[start:index] = [kept[start - 1]] * (index - start)
        start = index
    return kept


# DRAWING
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def caption(figure, command):
    figure.text(0.01, 0.01, f"Made by make datasheet: {command}, then doc/plots.py", fontsize=7, color="dimgray")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print(f"{path}: {Path(path).stat().st_size // 1024} kB")


def draw_lna(data, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(9.5, 4.0))
    for axis, key, label, limit in ((axes[0], "s11", "S11 (dB)", S11_MAX_DB), (axes[1], "nf", "noise figure (dB)", NF_MAX_DB)):
        axis.axvspan(*BAND_MHZ, color="0.9", label="band 3 downlink")
        for corner in CORNERS:
            megahertz, values, worst = data[corner][key]
            axis.plot(megahertz, values, color=COLOURS[corner], label=f"{corner}, worst in band {worst:.2f} dB")
        axis.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit {limit} dB")
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylabel(label)
        axis.set_xlim(1700, 2000)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper left" if key == "s11" else "lower left")
    axes[0].set_title("Input match, 100 ohm differential", fontsize=10)
    axes[1].set_title("Noise figure, 50 ohm a side", fontsize=10)
    lowest = {key: min(min(data[corner][key][1]) for corner in CORNERS) for key in ("s11", "nf")}
    axes[0].set_ylim(lowest["s11"] - 1, max(-6, axes[0].get_ylim()[1]))
    axes[1].set_ylim(lowest["nf"] - 1.3, max(5.0, axes[1].get_ylim()[1]))
    figure.suptitle("Extracted LNA with both mixers, LO parked", fontsize=11)
    caption(figure, "signoff sim bench/curves.toml lna_curves")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def draw_gain(data, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7.0, 4.2))
    axis.axvspan(*LO_BAND_GHZ, color="0.9", label="LO band")
    for corner in CORNERS:
        lo, gain = zip(*data[corner])
        axis.plot(lo, gain, marker="o", color=COLOURS[corner], label=f"{corner}, least {min(gain):.1f} dB")
    axis.axhline(GAIN_MIN_DB, color="black", linestyle="--", linewidth=1, label=f"limit {GAIN_MIN_DB} dB")
    axis.set_xlabel("LO frequency (GHz), carrier at half")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_xlim(LO_BAND_GHZ[0] - 0.02, LO_BAND_GHZ[1] + 0.02)
    axis.set_ylim(min(GAIN_MIN_DB - 6, axis.get_ylim()[0]), axis.get_ylim()[1] + 1)
    carrier = axis.secondary_xaxis("top", functions=(lambda ghz: 500 * ghz, lambda mhz: mhz / 500))
    carrier.set_xlabel("RF carrier (MHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower center", ncol=4)
    axis.set_title("Conversion gain at zero IF, RF 2.83 mV EMF from 100 ohm", fontsize=10)
    caption(figure, "signoff sim bench/curves.toml gain_curve, two LO pairs")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def draw_baseband(data, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7.0, 4.2))
    axis.axvspan(POLE_KHZ[0] * 1e3, POLE_KHZ[1] * 1e3, color="0.9", label=f"pole limits {POLE_KHZ[0]} to {POLE_KHZ[1]} kHz")
    for corner in CORNERS:
        curve = data[corner]
        axis.semilogx(curve["frequency"], curve["z_i"], color=COLOURS[corner],
                      label=f"{corner} I, pole {curve['pole_i_khz']:.0f} kHz, {curve['z_low'] / 1e3:.1f} kohm at 10 kHz")
        axis.semilogx(curve["frequency"], curve["z_q"], color=COLOURS[corner], linestyle=":",
                      label=f"{corner} Q, pole {curve['pole_q_khz']:.0f} kHz")
    axis.axhline(-3, color="black", linestyle="--", linewidth=1, label="-3 dB")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential output impedance,\nrelative to 10 kHz (dB)")
    axis.set_ylim(-30, 3)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6.5, loc="lower left")
    axis.set_title("Baseband response, current into the outputs, switches steered", fontsize=10)
    caption(figure, "signoff sim bench/curves.toml gain_curve")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def draw_calibration(data, path):
    plt = pyplot()
    figure, axes = plt.subplots(3, len(data), figsize=(4.8 * len(data), 6.6), sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": (3, 2, 1.3)})
    for column, run in enumerate(data):
        microseconds = [1e6 * time for time in run["time"]]
        top, middle, bottom = axes[:, column]
        top.plot(microseconds, [1e3 * volts for volts in run["v(bb_ip)-v(bb_in)"]], color="tab:blue", linewidth=0.8, label="I")
        top.plot(microseconds, [1e3 * volts for volts in run["v(bb_qp)-v(bb_qn)"]], color="tab:orange", linewidth=0.8, label="Q")
        top.set_ylabel("baseband, differential (mV)")
        top.set_title(f"{run['name']}, cal_done at {run['cal_done_us']:.1f} us\n"
                      f"offset I {run['offset_i_before_signed_mv']:.1f} to {run['offset_i_after_signed_mv']:.2f} mV, "
                      f"Q {run['offset_q_before_signed_mv']:.1f} to {run['offset_q_after_signed_mv']:.2f} mV", fontsize=9)
        middle.step(microseconds, settled(run["time"], run["code_i"]), where="post", color="tab:blue",
                    label=f"code_i, final {run['code_i_final']:.0f}")
        middle.step(microseconds, settled(run["time"], run["code_q"]), where="post", color="tab:orange", linestyle="--",
                    label=f"code_q, final {run['code_q_final']:.0f}")
        middle.set_ylabel("DAC code")
        middle.set_ylim(-2, 65)
        middle.set_yticks([0, 16, 32, 48, 63])
        bottom.plot(microseconds, run["v(xdut.strobe_int)"], color="tab:gray", linewidth=0.8, label="strobe")
        bottom.plot(microseconds, run["v(cal_done)"], color="black", label="cal_done")
        bottom.set_ylabel("logic (V)")
        bottom.set_xlabel("time from the start (us), enable at 0.5 us")
        for axis in (top, middle, bottom):
            axis.grid(True, linewidth=0.3)
            axis.legend(fontsize=7, loc="best" if axis is top else "upper right", ncol=2 if axis is top else 1)
    figure.suptitle("Offset calibration from enable, tt, LO parked, two mismatch samples", fontsize=11)
    caption(figure, "signoff sim bench/curves.toml startup_curve --corner tt --samples 2")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from the curve benches' run folders")
    parser.add_argument("--lna", required=True, help="--out folder of the lna_curves runs")
    parser.add_argument("--gain", required=True, nargs="+", help="--out folders of the gain_curve runs; the first gives the baseband curves")
    parser.add_argument("--startup", required=True, help="--out folder of the startup_curve runs")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv[1:])

    # Every curve is read before anything is drawn, so that a missing run leaves no plot behind.
    try:
        lna = lna_data(args.lna)
        gain = gain_data(args.gain)
        baseband = baseband_data(args.gain[0])
        calibration = calibration_data(args.startup)
    except CurveError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    draw_lna(lna, out / "lna_match_noise.png")
    draw_gain(gain, out / "conversion_gain.png")
    draw_baseband(baseband, out / "baseband_response.png")
    draw_calibration(calibration, out / "calibration.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
