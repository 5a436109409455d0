import os
import re
import sys

from calibration import (PIN_LOAD_F, ROOT, channel_conversion, kit_cells, need, run_model, write_parameters)
from figures import MeasureError as FigureError
from figures import conversion_gain, read_figures
from command_bench import MeasureError, command_environment, report, run_ngspice

# BLOCK AND RECEIVER DECKS
# Each runs as its own bench runs, on this corner's header and netlist. The deck's own supply
# parameter goes, because the header sets the corner's, and the receiver's gain runs at the band
# centre only.
LNA_DECK = ("bench/lna_noise.sp", [])
MIXER_DECK = ("bench/lo_path.sp", [(".include ../circuit/divider.sp", ".include circuit/divider.sp"),
                                    (".include pin_step.sp", ".include bench/pin_step.sp")])
RECEIVER_DECK = ("bench/gain.sp", [("set edges = ( low high )", "set edges = ( centre )")])
LOAD_PLATES_F = 32e-12   # four 8 pF plates across each channel's pins


def adapt(path, header, netlist, changes):
    """A bench deck on this corner's header and netlist, with each change made exactly once."""
    lines = (ROOT / path).read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.param\s+vdd\s*=", line)]
    text = "\n".join(body)
    for old, new in changes:
        if text.count(old) != 1:
            raise MeasureError(f"{path} holds '{old}' {text.count(old)} times, not once")
        text = text.replace(old, new)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n.include {kit_cells()}\n{text}\n"


def run_deck(folder, name, deck, header, netlist):
    path, changes = deck
    output = run_ngspice(folder, name, adapt(path, header, netlist, changes))
    return read_figures(output.splitlines())


def gain_parameters(lna, mixer, supply):
    """The model's parameters for a gain run: the LNA bench's gain and the mixer bench's conversion,
    loads, output resistances and currents. The DAC, comparators and LO leakage play no part in a gain and are zero."""
    params = {"vdd": supply}
    for node in ("ip", "in", "qp", "qn"):
        params[f"r_{node}"] = need(mixer, f"r_{node}")
        params[f"ro_{node}"] = need(mixer, f"ro_{node}")
        if params[f"ro_{node}"] <= 0:
            raise MeasureError(f"output resistance ro_{node} is not positive")
        params[f"v_{node}"] = need(mixer, f"v_{node}")
    params["c_pin"] = PIN_LOAD_F
    params["c_diff"] = LOAD_PLATES_F
    for channel in ("i", "q"):
        params[f"i_{channel}p"] = need(mixer, f"current_{channel}p")
        params[f"i_{channel}n"] = need(mixer, f"current_{channel}n")
        conversion = channel_conversion(mixer, channel)
        params[f"g_{channel}_re"] = conversion.real
        params[f"g_{channel}_im"] = conversion.imag
        for bit in range(6):
            for state in ("p1", "n1", "p0", "n0"):
                params[f"dac_{channel}{bit}_{state}"] = 0.0
        params[f"rnd_{channel}"] = 0.0
        params[f"cmp_{channel}_offset"] = 0.0
    params["a_lna_re"] = need(lna, "a_lna_re")
    params["a_lna_im"] = need(lna, "a_lna_im")
    params["a_in"] = need(lna, "a_in")
    params["k3"] = 0.0
    params["k5"] = 0.0
    params["leak_re"] = 0.0
    params["leak_im"] = 0.0
    return params


def main():
    try:
        header, netlist, folder = command_environment()
        supply = float(os.environ["SIGNOFF_VDD"])
        lna = run_deck(folder, "lna.sp", LNA_DECK, header, netlist)
        mixer = run_deck(folder, "mixer.sp", MIXER_DECK, header, netlist)
        params_file = folder / "gain_parameters.txt"
        write_parameters(params_file, gain_parameters(lna, mixer, supply),
                         f"model gain parameters from the LNA and mixer benches in {folder}")
        model = run_model(folder, params_file, "gain")
        receiver = run_deck(folder, "receiver.sp", RECEIVER_DECK, header, netlist)
        try:
            transistors = conversion_gain(receiver, "centre")["gain_db"]
        except FigureError as error:
            raise MeasureError(f"the receiver's gain run: {error}")
        model_db = need(model, "gain_db")
    except KeyError as missing:
        print(f"model_gain: {missing} is not set", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"model_gain: {error}", file=sys.stderr)
        return 1
    report("model_gain", {"model_gain_db": model_db, "receiver_gain_db": transistors,
                          "error_db": abs(model_db - transistors), "lna_gain_db": need(lna, "gain_db")})
    return 0


if __name__ == "__main__":
    sys.exit(main())
