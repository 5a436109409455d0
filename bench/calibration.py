import os
import subprocess
import sys
from pathlib import Path

from figures import MeasureError as FigureError
from figures import need as figure_need
from figures import read_figures
from command_bench import MeasureError, command_environment, report, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["rtl/cal_logic.sv", "model/azofrontend_model.sv", "bench/model_tb.sv"]

# PIN CAPACITANCE
# Each pin carries its 2 pF load, 20 fF of wire and 92 fF of load-MIM bottom plates. The MIM plates
# across the pins are read from the netlist at the run's corner and seed.
PIN_LOAD_F = 2.112e-12
LOAD_PLATES = ("xcp1", "xcp2", "xcp3", "xcp4")

# THRESHOLD AGREEMENT
# Two runs of one netlist at one seed draw the same mismatch, so the named switch has the same
# threshold. Its operating point differs a little between the runs, which moved it by 1 uV, while
# another draw moves it by millivolts.
VTH_TOLERANCE_MV = 0.01


def kit_cells():
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not cells.is_file():
        raise MeasureError(f"{cells} does not exist")
    return cells


def compile_sv(folder, output, sources, defines=()):
    command = ["iverilog", "-g2012", "-Wall", *(f"-D{define}" for define in defines), "-o", str(folder / output)]
    command += [str(ROOT / source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed on {' '.join(sources)}: {done.stderr.strip()[:300]}")


def deck(title, header, netlist, fragment, extra=""):
    return (f"{title}\n.include {header}\n.include {netlist}\n.include {kit_cells()}\n{extra}"
            f".include {ROOT / fragment}\n.end\n")


def need(figures, name):
    try:
        return figure_need(figures, name)
    except FigureError as error:
        raise MeasureError(str(error))


# PARAMETER RUN
def parameter_run(folder, header, netlist):
    compile_sv(folder, "parameter_driver.vvp", ["bench/parameter_driver.sv"])
    title = f"parameters at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}"
    output = run_ngspice(folder, "parameters.sp", deck(title, header, netlist, "bench/parameters.sp"))
    figures = read_figures(output.splitlines())
    if figures.get("parameters_alive") != 1:
        reason = [line for line in output.splitlines() if "not alive" in line]
        raise MeasureError(reason[0].strip() if reason else "the parameter run printed no parameters_alive")
    return figures


def phasor(figures, name):
    return complex(need(figures, f"{name}_re"), need(figures, f"{name}_im"))


def channel_conversion(figures, channel):
    """(n - p) current per volt of mixer-input phasor: the beat is Re(g X e^(j w t)), so its cos part
    minus j times its sin part is g X."""
    probe = phasor(figures, "probe")
    if abs(probe) == 0:
        raise MeasureError("the RF probe did not reach the mixer inputs")
    return complex(need(figures, f"beat_{channel}_cos_part"), -need(figures, f"beat_{channel}_sin_part")) / probe


def model_parameters(figures, plates, probe_emf):
    """The model's parameters from one parameter run, in SI units."""
    params = {"vdd": need(figures, "supply_v")}
    for node in ("ip", "in", "qp", "qn"):
        params[f"r_{node}"] = need(figures, f"r_{node}")
        if params[f"r_{node}"] <= 0:
            raise MeasureError(f"load resistance r_{node} is not positive")
        params[f"ro_{node}"] = need(figures, f"ro_{node}")
        if params[f"ro_{node}"] <= 0:
            raise MeasureError(f"output resistance ro_{node} is not positive")
        params[f"v_{node}"] = need(figures, f"v_{node}")
    params["c_pin"] = PIN_LOAD_F
    params["c_diff"] = plates

    # CONVERSION AND LEAKAGE
    probe = phasor(figures, "probe")
    pins = phasor(figures, "pins")
    leak = phasor(figures, "leak")
    if abs(probe) == 0 or abs(pins) == 0:
        raise MeasureError("the RF probe did not reach the pins or the mixer inputs")
    for channel in ("i", "q"):
        conversion = channel_conversion(figures, channel)
        params[f"g_{channel}_re"] = conversion.real
        params[f"g_{channel}_im"] = conversion.imag

        # Static currents: the window's switch currents less the self-mixing half on each side.
        self_mixing = (conversion * leak).real
        params[f"i_{channel}p"] = need(figures, f"mix_{channel}p_avg") + 0.5 * self_mixing
        params[f"i_{channel}n"] = need(figures, f"mix_{channel}n_avg") - 0.5 * self_mixing
    lna = probe / pins
    params["a_lna_re"] = lna.real
    params["a_lna_im"] = lna.imag
    params["a_in"] = abs(pins) / probe_emf
    # No RF reaches a calibration, so compression plays no part.
    params["k3"] = 0.0
    params["k5"] = 0.0
    params["leak_re"] = leak.real
    params["leak_im"] = leak.imag

    # DAC AND COMPARATORS
    for channel in ("i", "q"):
        for bit in range(6):
            for state in ("p1", "n1", "p0", "n0"):
                params[f"dac_{channel}{bit}_{state}"] = need(figures, f"dac_{channel}{bit}_{state}")
        params[f"rnd_{channel}"] = need(figures, f"rnd_{channel}")
        params[f"cmp_{channel}_offset"] = 1e-3 * need(figures, f"cmp_{channel}_offset_mv")
    return params


def write_parameters(path, params, about):
    lines = [f"# {about}"]
    lines += [f"{name} {value:.10g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


# MODEL
def run_model(folder, params_file, mode):
    compile_sv(folder, "model.vvp", MODEL_SOURCES)
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+mode={mode}", f"+params={params_file}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"model_{mode}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the model's {mode} run exited with {done.returncode}, see model_{mode}.log")
    return read_figures(done.stdout.splitlines())


# TRIM RUN
def held_table(code_i, code_q):
    """A d_genlut table that holds the codes, with rnd, strobe and cal_done low, whatever its inputs.

    Each output takes 32 entries, one for each state of the five inputs. A table gives its outputs at
    the operating point, where the co-simulated logic gives none.
    """
    for code in (code_i, code_q):
        if not 0 <= code <= 63:
            raise MeasureError(f"code {code} is outside 0 to 63")
    bits = [(code_i >> bit) & 1 for bit in range(5, -1, -1)] + [(code_q >> bit) & 1 for bit in range(5, -1, -1)] + [0, 0, 0]
    return "".join(str(bit) * 32 for bit in bits)


def held_run(folder, header, netlist, code_i, code_q):
    title = f"codes {code_i} and {code_q} held at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}"
    model = f'.model cal_core d_genlut(table_values="{held_table(code_i, code_q)}")\n'
    output = run_ngspice(folder, "held.sp", deck(title, header, netlist, "bench/held.sp", model))
    figures = read_figures(output.splitlines())
    if need(figures, "code_i") != code_i or need(figures, "code_q") != code_q:
        raise MeasureError(f"the held run did not hold codes {code_i} and {code_q} at its operating point")
    return figures


def settled_pin(supply, load, output, reference, current):
    """A free pin's settled voltage. The node draws current at the reference voltage plus
    (v - reference)/output, so every deviation sees the load in parallel with the output resistance."""
    if load <= 0 or output <= 0:
        raise MeasureError(f"load {load} and output resistance {output} must be positive")
    return reference + (supply - reference - load * current) * output / (load + output)


def offset_mv(supply, p, n):
    """V(bb_p) - V(bb_n) in mV of settled pins, each side (current, load, output resistance, reference)."""
    return 1e3 * (settled_pin(supply, *p[1:3], p[3], p[0]) - settled_pin(supply, *n[1:3], n[3], n[0]))


def channel_offsets(figures, tag):
    """Each channel's settled offset for the node currents printed as TAG_ip and so on."""
    supply = need(figures, "supply_v")

    def side(node):
        return (need(figures, f"{tag}_{node}"), need(figures, f"r_{node}"), need(figures, f"ro_{node}"),
                need(figures, f"v_{node}"))
    return {channel: offset_mv(supply, side(f"{channel}p"), side(f"{channel}n")) for channel in ("i", "q")}


def worst_mv(offsets):
    """The larger magnitude of the channels' signed offsets."""
    if not offsets:
        raise MeasureError("no channel offsets")
    return max(abs(value) for value in offsets.values())


def same_mismatch(first, second):
    difference = abs(need(first, "switch_vth_mv") - need(second, "switch_vth_mv"))
    if difference > VTH_TOLERANCE_MV:
        raise MeasureError(f"the named switch's threshold differs by {difference:.3g} mV between the runs, "
                           "so they do not share their mismatch")


# COMMAND
def main(argv):
    if len(argv) != 2 or argv[1] not in ("calibration", "trim"):
        print("usage: calibration.py calibration|trim", file=sys.stderr)
        return 2
    mode = argv[1]
    results = {}
    try:
        header, netlist, folder = command_environment()
        figures = parameter_run(folder, header, netlist)
        plates = 0.5 * (need(figures, "plates_i") + need(figures, "plates_q"))
        params = model_parameters(figures, plates, need(figures, "probe_emf_v"))
        params_file = folder / "parameters.txt"
        write_parameters(params_file, params, f"model parameters from the parameter run in {folder}")
        model = run_model(folder, params_file, "calibrate")
        code_i = int(need(model, "code_i"))
        code_q = int(need(model, "code_q"))
        results["switch_vth_mv"] = need(figures, "switch_vth_mv")

        if mode == "calibration":
            for name in ("residual_mv", "residual_i_signed_mv", "residual_q_signed_mv", "dac_range_mv",
                         "dac_range_i_mv", "dac_range_q_mv", "dac_step_mv", "cal_time_us", "selfmix_i_mv",
                         "selfmix_q_mv", "pole_khz"):
                results[name] = need(model, name)
            results["cmp_i_offset_mv"] = need(figures, "cmp_i_offset_mv")
            results["cmp_q_offset_mv"] = need(figures, "cmp_q_offset_mv")
        else:
            before = channel_offsets({**figures, **{f"before_{node}": need(figures, f"load_{node}_avg")
                                                   for node in ("ip", "in", "qp", "qn")}}, "before")
            held = held_run(folder, header, netlist, code_i, code_q)
            same_mismatch(figures, held)
            after = channel_offsets({**held, **{f"after_{node}": need(held, f"i_{node}_after")
                                               for node in ("ip", "in", "qp", "qn")}}, "after")
            for channel in ("i", "q"):
                results[f"offset_{channel}_before_signed_mv"] = before[channel]
                results[f"offset_{channel}_after_signed_mv"] = after[channel]
            results["offset_before_mv"] = worst_mv(before)
            results["offset_after_mv"] = worst_mv(after)
            results["model_residual_mv"] = need(model, "residual_mv")
        results["code_i"] = code_i
        results["code_q"] = code_q
    except MeasureError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    report(f"calibration: {mode} at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}",
           results)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
