import math
import os
import sys

from calibration import channel_conversion, deck, need, phasor, run_model, write_parameters
from figures import read_figures
from loops import MeasureError, command_environment, report, run_ngspice
from model_gain import gain_parameters

WINDOWS = ("first", "second", "third")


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
        small = {**window_figures(figures, "first"), **{name: need(figures, name) for name in
                 ("r_ip", "r_in", "r_qp", "r_qn", "current_ip", "current_in", "current_qp", "current_qn")}}

        # The fit's amplitude is the first window's mixer input, so the model takes its LNA gain
        # from the same window, at the probe's frequency.
        first = window_figures(figures, "first")
        lna_gain = phasor(first, "probe") / phasor(first, "pins")
        lna = {"a_lna_re": lna_gain.real, "a_lna_im": lna_gain.imag,
               "a_in": abs(phasor(first, "pins")) / need(figures, "emf_first_v")}
        params = gain_parameters(lna, small, supply)
        params["k3"] = k3
        params["k5"] = k5
        params_file = folder / "linearity_parameters.txt"
        write_parameters(params_file, params, f"model parameters of the compression run in {folder}")
        model = run_model(folder, params_file, "linearity")
        p1db = need(model, "p1db_dbm")
    except KeyError as missing:
        print(f"linearity: {missing} is not set", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    report("linearity", {"p1db_dbm": p1db, "k3_per_v2": k3, "k5_per_v4": k5,
                         "change_20dbm_db": falls["second"], "change_14dbm_db": falls["third"]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
