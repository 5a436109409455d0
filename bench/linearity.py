import math
import os
import subprocess
import sys

from calibration import MODEL_SOURCES, channel_conversion, compile_sv, deck, need, phasor, write_parameters
from figures import read_figures
from command_bench import MeasureError, command_environment, report, run_ngspice
from model_gain import gain_parameters

WINDOWS = ("first", "second", "third")
CLAMPS = ("clamp1", "clamp2", "clamp3", "clamp4", "clamp5", "clamp6", "clamp7", "clamp8")
NODES = ("ip", "in", "qp", "qn")
PIN_TOLERANCE_V = 2e-3   # a clamp that held its pin within this


def window_figures(figures, window):
    """One window's phasors under the names that a single-window run prints."""
    names = ["probe_re", "probe_im", "pins_re", "pins_im", "beat_i_cos_part", "beat_i_sin_part",
             "beat_q_cos_part", "beat_q_sin_part"]
    return {name: need(figures, f"{name}_{window}") for name in names}


def response(one):
    """Baseband beat per volt at the RF pins, I and Q combined, and the mixer-input phasor."""
    probe = phasor(one, "probe")
    pins = phasor(one, "pins")
    if abs(pins) == 0:
        raise MeasureError("the RF probe did not reach the pins")
    beats = [channel_conversion(one, channel) * probe for channel in ("i", "q")]
    return math.hypot(abs(beats[0]), abs(beats[1])) / abs(pins), probe, pins


def compression(figures):
    """k3 and k5 on the linear mixer-input amplitude x = |a P|, from the pins-to-baseband response of
    the two large windows against the first: m/m_first = 1 - k3 x^2 - k5 x^4, solved exactly."""
    first, probe, pins = response(window_figures(figures, "first"))
    gain = probe / pins
    rows = []
    falls = {}
    for window in WINDOWS[1:]:
        level, _, pins_k = response(window_figures(figures, window))
        drive = abs(gain * pins_k) ** 2
        rows.append((drive, drive * drive, 1 - level / first))
        falls[window] = 20 * math.log10(level / first)
    (a, b, e), (c, d, f) = rows
    determinant = a * d - b * c
    if abs(determinant) < 1e-12 * max(abs(a * d), abs(b * c)):
        raise MeasureError("the two large windows have the same drive")
    return (e * d - b * f) / determinant, (a * f - e * c) / determinant, falls


# SWING
def carrier_gain(figures):
    """The LNA at the carrier, from the -50 dBm carrier window: the mixer input per volt of pin
    amplitude, with its phase to the source EMF, so that the model's 0 deg is the source's, and the
    pin amplitude per volt of EMF."""
    mixer_in = complex(need(figures, "carrier_re_small"), need(figures, "carrier_im_small"))
    pins = abs(complex(need(figures, "carrier_pins_re_small"), need(figures, "carrier_pins_im_small")))
    if pins == 0 or mixer_in == 0:
        raise MeasureError("the carrier tone did not reach the pins or the mixer inputs")
    gain = mixer_in / pins
    return {"a_lna_re": gain.real, "a_lna_im": gain.imag, "a_in": pins / need(figures, "emf_small_v")}


def swing_table(figures):
    """Each channel's rows (how far the clamp took one pin down, currents of that node and of the other
    node, each relative to its unclamped pin) at the -32 dBm carrier. The deck's sign picks the node
    with the larger current to take down, n for 1 and p for -1, and the other pin stays put."""
    table = {}
    for channel in ("i", "q"):
        sign = need(figures, f"sign_{channel}")
        if sign not in (1, -1):
            raise MeasureError(f"the clamp sign of channel {channel} is {sign}, not 1 or -1")
        down, up = (channel + "n", channel + "p") if sign == 1 else (channel + "p", channel + "n")
        unclamped = [need(figures, f"current_{node}_large") for node in (down, up)]
        if min(unclamped) <= 0:
            raise MeasureError(f"channel {channel} draws no current in the -32 dBm window")
        rows = [(0.0, 1.0, 1.0)]
        for window in CLAMPS:
            volts = need(figures, f"clamp_v_{window}")
            if volts <= rows[-1][0]:
                raise MeasureError(f"the clamp voltages do not rise at the {window} window")
            for node, drop in ((down, volts), (up, 0.0)):
                target = need(figures, f"v_{node}") - drop
                if abs(need(figures, f"pin_{node}_{window}") - target) > PIN_TOLERANCE_V:
                    raise MeasureError(f"the clamp did not hold bb_{node} at {target:.3f} V in the {window} window")
            rows.append((volts, *(need(figures, f"current_{node}_{window}") / reference
                                  for node, reference in zip((down, up), unclamped))))
        table[channel] = falling_part(rows)
    return table


def falling_part(rows):
    """The rows up to the first in which the node taken down draws more than in the one before. Below
    that its switch and transconductor have both left saturation, the currents climb with the drop,
    and no pin settles there."""
    for index in range(1, len(rows)):
        if rows[index][1] > rows[index - 1][1]:
            return rows[:index]
    return rows


def mean_rise(figures):
    """Each channel's rise of the mean node current from the quiet window to the -32 dBm carrier, per
    squared mixer-input amplitude. The amplitude is the -50 dBm one scaled up, which is what the
    model takes."""
    small = abs(complex(need(figures, "carrier_re_small"), need(figures, "carrier_im_small")))
    drive = (small * need(figures, "emf_large_v") / need(figures, "emf_small_v")) ** 2
    if drive == 0:
        raise MeasureError("the carrier tone did not reach the mixer inputs")
    rise = {}
    for channel in ("i", "q"):
        change = sum(need(figures, f"current_{channel}{side}_large") - need(figures, f"current_{channel}{side}_quiet")
                     for side in ("p", "n"))
        rise[channel] = 0.5 * change / drive
    return rise


def write_swing(path, table, rise, about):
    lines = [f"# {about}",
             "# channel, how far one pin is taken down (V), currents of that node and of the other node,",
             "# each relative to its unclamped pin"]
    for channel in ("i", "q"):
        lines += [f"swing {channel} " + " ".join(f"{value:.10g}" for value in row) for row in table[channel]]
    lines.append("# rise of the mean node current per squared mixer-input amplitude (A/V^2)")
    lines += [f"rise {channel} {rise[channel]:.10g}" for channel in ("i", "q")]
    path.write_text("\n".join(lines) + "\n")


def run_linearity_model(folder, params_file, swing_file):
    compile_sv(folder, "model.vvp", MODEL_SOURCES)
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), "+mode=linearity", f"+params={params_file}",
                           f"+swing={swing_file}"], cwd=folder, capture_output=True, text=True)
    (folder / "model_linearity.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the model's linearity run exited with {done.returncode}, see model_linearity.log")
    return read_figures(done.stdout.splitlines())


def main():
    try:
        header, netlist, folder = command_environment()
        supply = float(os.environ["SIGNOFF_VDD"])
        title = f"compression at {os.environ.get('SIGNOFF_CORNER', '?')}"
        output = run_ngspice(folder, "compression.sp", deck(title, header, netlist, "bench/compression.sp"))
        figures = read_figures(output.splitlines())
        if figures.get("compression_alive") != 1:
            raise MeasureError("the compression run is not alive, see compression.log")
        k3, k5, falls = compression(figures)
        table = swing_table(figures)
        rise = mean_rise(figures)
        mixer = {**window_figures(figures, "first"),
                 **{f"{name}_{node}": need(figures, f"{name}_{node}") for name in ("r", "ro", "v", "current")
                    for node in NODES}}

        # The swing follows the mixer input at the carrier, so the LNA gain is the carrier's. k3, k5
        # and the rise are taken on the mixer input itself and keep their scale.
        params = gain_parameters(carrier_gain(figures), mixer, supply)
        params["k3"] = k3
        params["k5"] = k5
        params_file = folder / "linearity_parameters.txt"
        write_parameters(params_file, params, f"model parameters of the compression run in {folder}")
        swing_file = folder / "linearity_swing.txt"
        write_swing(swing_file, table, rise, f"clamped-pin table of the compression run in {folder}")
        model = run_linearity_model(folder, params_file, swing_file)
        results = {name: need(model, name) for name in ("p1db_dbm", "gain_small_db", "swing_v", "swing_i_v",
                                                        "swing_q_v", "pin_low_v")}
    except KeyError as missing:
        print(f"linearity: {missing} is not set", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    results.update({"k3_per_v2": k3, "k5_per_v4": k5, "change_20dbm_db": falls["second"],
                    "change_14dbm_db": falls["third"], "rise_i_a_per_v2": rise["i"], "rise_q_a_per_v2": rise["q"]})
    results.update({f"ro_{node}_kohm": 1e-3 * params[f"ro_{node}"] for node in NODES})
    report("linearity", results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
