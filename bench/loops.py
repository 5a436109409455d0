import cmath
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

from command_bench import MeasureError, command_environment, report, run_ngspice


class Probe(NamedTuple):
    kinds: tuple   # device kinds that may match
    fixed: tuple   # (role, net) of the terminals that stay
    moved: tuple   # (role, net) of the terminal that moves
    side: str      # forward, return or sense


# PROBES
# A probe moves one terminal of one device from its net to a new net, NET_probe, and the injection
# goes between the two. The device is found by the nets of its terminals, because an extracted netlist
# renames every device. The side says which side of the break the moved terminal is on.
LNA_PROBES = {
    "p": Probe(("resistor",), (("end", "out_p"),), ("end", "inv_p"), "return"),
    "n": Probe(("resistor",), (("end", "out_n"),), ("end", "inv_n"), "return"),
}
BIAS_PROBES = {
    "core": Probe(("mos",), (("end", "gate_p"),), ("gate", "gate_n"), "forward"),
    "ptat": Probe(("mos",), (("end", "ptat_drain"),), ("gate", "ptat_n"), "forward"),
}

# CURRENT SENSES
# A sense moves the terminal of every matching device to KEY_sense, and a 0 V source from there reads
# their current. The common-gate pair's whole current leaves each source node to vss.
LNA_SENSES = {
    "src_p": Probe(("resistor", "mos"), (("end", "src_p"),), ("end", "vss"), "sense"),
    "src_n": Probe(("resistor", "mos"), (("end", "src_n"),), ("end", "vss"), "sense"),
}

# DEVICE KINDS
# Drain and source are both ends, because extraction does not know which is which.
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
CAPACITOR_MODELS = {"cap_cmim", "cap_rfcmim", "cparasitic"}
ROLES = {"mos": ("end", "gate", "end", "bulk"), "resistor": ("end", "end", "body"), "capacitor": ("plate", "plate")}

# DECK NETS
LNA_NETS = {"out_p": "lna_p", "out_n": "lna_n", "ib": "ib_dut", "vdd": "vdd_lna", "vss": "0"}
BIAS_NETS = {"ib_lna": "ib_sense", "ip_daci": "ip_sense", "vss": "0"}
BIAS_OUTPUTS = ("ib_lna", "ib_loin", "ib_lat1", "ib_lat2", "ib_drvi", "ib_drvq", "ib_mixi", "ib_mixq", "ip_daci", "ip_dacq")

# ALIVE WINDOWS
LNA_SUPPLY_MA = (0.5, 8.0)
COMMON_GATE_MA = (0.05, 3.0)   # each side
INVERTER_MA = (0.1, 6.0)
CORE_COPY_UA = (5.0, 20.0)
PTAT_COPY_UA = (0.85, 3.4)

LNA_SWEEP = "dec 40 10k 20g"
BIAS_SWEEP = "dec 20 1 1g"

# BOTTOM OF THE SWEEP
# A negative-feedback loop returns its signal near 0 deg there, and a positive one near 180 deg.
NEGATIVE_FEEDBACK_DEG = 30
POSITIVE_FEEDBACK_DEG = 150


# NETLIST EDIT
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def find_subckt(text, name):
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}(\s|$)", line)]
    if len(starts) != 1:
        raise MeasureError(f"the netlist defines subcircuit {name} {len(starts)} times, not once")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[end]):
            return lines[starts[0]:end + 1]
        if re.match(r"(?i)\.subckt\b", lines[end]):
            break
    raise MeasureError(f"subcircuit {name} has no .ends of its own")


def device(line):
    """Name, kind and lower-case nets of an element line, or None for a line that holds no element."""
    words = []
    for word in line.split():
        if word.startswith(("$", ";")):
            break
        words.append(word)
    if not words or words[0][0] in "*.+":
        return None
    letter = words[0][0].lower()
    if letter == "x":
        end = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if end < len(words) and words[end].startswith("="):
            end -= 1
        model = words[end - 1].lower()
        nets = words[1:end - 1]
        kind = ("mos" if model in MOS_MODELS else "resistor" if model in RESISTOR_MODELS
                else "capacitor" if model in CAPACITOR_MODELS else "other")
    elif letter == "m":
        kind, nets = "mos", words[1:5]
    elif letter == "r":
        kind, nets = "resistor", words[1:3]
    elif letter == "c":
        kind, nets = "capacitor", words[1:3]
    else:
        kind, nets = "other", []
    return words[0], kind, [net.lower() for net in nets]


def terminals_on(kind, nets, pattern):
    """Terminal indices that carry each (role, net) of the pattern, one terminal each, or None."""
    taken = []
    for role, net in pattern:
        hit = next((k for k, (own, on) in enumerate(zip(ROLES.get(kind, ()), nets))
                    if own == role and on == net.lower() and k not in taken), None)
        if hit is None:
            return None
        taken.append(hit)
    return taken


def resistor_chain(body, name, start, end):
    """The segment at the end of a series chain of resistors from start to end, as locate returns it.

    A layout folds a long resistor into segments, which extraction keeps as separate devices. A net
    inside the chain may touch nothing but the two segment ends beside it (capacitors and resistor
    bodies aside), or it is a circuit node and the chain is no resistor."""
    start, end = start.lower(), end.lower()
    elements = [(row, device(line)) for row, line in enumerate(body)]
    touches = {}
    segments = []
    for row, element in elements:
        if element is None:
            continue
        label, kind, nets = element
        for role, net in zip(ROLES.get(kind, ("end",) * len(nets)), nets):
            if role not in ("body", "plate"):
                touches[net] = touches.get(net, 0) + 1
        if kind == "resistor" and len(nets) >= 2:
            segments.append((row, label, nets[0], nets[1]))
    chains = []

    def walk(net, used, path):
        for row, label, first, second in segments:
            if row in used or net not in (first, second):
                continue
            other = second if net == first else first
            if other == end:
                chains.append((row, 2 if second == end else 1, label, path + [label]))
            elif other != start and touches.get(other) == 2:
                walk(other, used | {row}, path + [label])

    walk(start, frozenset(), [])
    if len(chains) > 1:
        names = "; ".join(" ".join(path) for *_, path in chains)
        raise MeasureError(f"{len(chains)} resistor chains ({names}) join {start} and {end} in subcircuit {name}, not one")
    return [(row, terminal, label) for row, terminal, label, _ in chains]


def locate(body, name, probe):
    """(row, word index) of the moved terminal of each device that the probe's nets pick."""
    found = []
    for row, line in enumerate(body):
        element = device(line)
        if element is None or element[1] not in probe.kinds:
            continue
        terminals = terminals_on(element[1], element[2], (*probe.fixed, probe.moved))
        if terminals is not None:
            found.append((row, terminals[-1] + 1, element[0]))
    joined = " and ".join(net for _, net in (*probe.fixed, probe.moved))
    if not found and probe.kinds == ("resistor",) and len(probe.fixed) == 1:
        found = resistor_chain(body, name, probe.fixed[0][1], probe.moved[1])
    if not found:
        raise MeasureError(f"no {' or '.join(probe.kinds)} joins {joined} in subcircuit {name}")
    if len(found) > 1 and probe.side != "sense":
        names = ", ".join(element for _, _, element in found)
        raise MeasureError(f"{len(found)} devices ({names}) join {joined} in subcircuit {name}, not one")
    return [(row, terminal) for row, terminal, _ in found]


def probe_subckt(text, name, probes):
    """The subcircuit renamed NAME_probe, each probe's terminal moved to its new net.

    A probe is a Probe, found by its nets, or a (device, terminal, net, side) tuple that names its device.
    Returns the text, the new port list and, per probe, its forward and return nets (for a sense, its new
    net and the net that it left)."""
    lines = find_subckt(text, name)
    header = lines[0].split()
    ports = header[2:]
    if any("=" in port for port in ports):
        raise MeasureError(f"subcircuit {name} has parameters, which this edit does not handle")
    body = lines[1:-1]
    nets = {word.lower() for line in body for word in line.split()}
    added, sides = [], {}
    for key, probe in probes.items():
        if isinstance(probe, Probe):
            node, side = probe.moved[1], probe.side
            moves = locate(body, name, probe)
        else:
            device_name, terminal, node, side = probe
            rows = [k for k, line in enumerate(body) if line.split() and line.split()[0].lower() == device_name]
            if len(rows) != 1:
                raise MeasureError(f"device {device_name} appears {len(rows)} times in subcircuit {name}, not once")
            moves = [(rows[0], terminal)]
        if side not in ("forward", "return", "sense"):
            raise MeasureError(f"probe {key} names no side of the break")
        moved = f"{key}_sense" if side == "sense" else f"{node}_probe"
        if moved.lower() in nets or moved in ports:
            raise MeasureError(f"net {moved} already exists in subcircuit {name}")
        for row, terminal in moves:
            words = body[row].split()
            if len(words) <= terminal or words[terminal].lower() != node.lower():
                raise MeasureError(f"terminal {terminal} of {words[0]} in {name} is not on net {node}")
            words[terminal] = moved
            body[row] = " ".join(words)
        nets.add(moved.lower())
        added.append(moved)
        if node not in ports + added:
            added.append(node)
        sides[key] = (node, moved) if side == "return" else (moved, node)
    ports = ports + added
    text = "\n".join([f".subckt {name}_probe {' '.join(ports)}", *body, f".ends {name}_probe"]) + "\n"
    return text, ports, sides


def instance(label, ports, nets, cell):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise MeasureError(f"no net given for port {', '.join(missing)} of {cell}")
    return f"{label} {' '.join(nets[port] for port in ports)} {cell}"


# NGSPICE OUTPUT
def read_wrdata(path, names):
    """{name: [complex]} and the frequencies from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0] != ["frequency"] + [name for name in names for _ in (0, 1)]:
        raise MeasureError(f"{path.name} does not hold the columns frequency {' '.join(names)}")
    try:
        table = [[float(word) for word in row] for row in rows[1:]]
    except ValueError:
        raise MeasureError(f"{path.name} holds a value that is not a number") from None
    width = 1 + 2 * len(names)
    if len(table) < 10 or any(len(row) != width or not all(map(math.isfinite, row)) for row in table):
        raise MeasureError(f"{path.name} is short, ragged or holds nan")
    frequency = [row[0] for row in table]
    if any(low <= 0 or high <= low for low, high in zip(frequency, frequency[1:])):
        raise MeasureError(f"the frequencies in {path.name} do not rise")
    columns = {name: [complex(row[1 + 2 * k], row[2 + 2 * k]) for row in table] for k, name in enumerate(names)}
    return frequency, columns


def read_values(text, names):
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if len(hits) != 1:
            raise MeasureError(f"the ngspice log holds {name} {len(hits)} times, not once")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise MeasureError(f"{name} = {hits[0]} is not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} is not finite")
    return found


def check_window(name, value, window):
    low, high = window
    if not low <= value <= high:
        raise MeasureError(f"{name} is {value:.4g}, outside {low:g} to {high:g}, so the circuit is not alive")


# RETURN RATIO
def double_injection(voltage_forward, voltage_return, current_return):
    """Middlebrook's return ratio from a voltage run (both sides of the source) and a unit current run
    (the current through the source, which flows into the return side)."""
    ratios = []
    for forward, back, current in zip(voltage_forward, voltage_return, current_return):
        if forward == 0 or current == 1:
            raise MeasureError("an injection run returned a singular point")
        voltage_ratio = -back / forward
        current_ratio = current / (1 - current)
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise MeasureError("the two injection runs do not combine at one point")
        ratios.append((voltage_ratio * current_ratio - 1) / denominator)
    return ratios


def unwrapped_phase_deg(ratios):
    phases = [math.degrees(cmath.phase(ratios[0]))]
    for value in ratios[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + (step + 180) % 360 - 180)
    return phases


def crossings(frequency, values, level):
    """(frequency, fraction, index) where values pass through level, interpolated in log frequency."""
    found = []
    for k in range(len(values) - 1):
        low, high = values[k] - level, values[k + 1] - level
        if low == high or low * high > 0 or (high == 0 and k + 2 < len(values)):
            continue
        fraction = low / (low - high)
        place = math.exp(math.log(frequency[k]) + fraction * math.log(frequency[k + 1] / frequency[k]))
        found.append((place, fraction, k))
    return found


def margins(frequency, ratios):
    """Phase margin in degrees at the worst unity crossing, its frequency in Hz, and the gain margin in dB."""
    if len(frequency) != len(ratios) or len(ratios) < 2:
        raise MeasureError("the return ratio and its frequencies do not match")
    gain_db = [20 * math.log10(abs(value)) if value != 0 else -math.inf for value in ratios]
    phase = unwrapped_phase_deg(ratios)
    if not all(map(math.isfinite, gain_db)):
        raise MeasureError("the return ratio is zero somewhere in the sweep")
    if abs(phase[0]) > NEGATIVE_FEEDBACK_DEG:
        raise MeasureError(f"the loop returns at {phase[0]:.0f} deg at the bottom of the sweep, so it is not negative feedback")
    unity = crossings(frequency, gain_db, 0)
    if not unity:
        raise MeasureError(f"the return ratio never crosses 0 dB (it spans {min(gain_db):.1f} to {max(gain_db):.1f} dB)")
    candidates = []
    for place, fraction, k in unity:
        at = phase[k] + fraction * (phase[k + 1] - phase[k])
        candidates.append((180 - abs(at), place))
    phase_margin, crossover = min(candidates)
    magnitude = [abs(value) for value in phase]
    turns = crossings(frequency, magnitude, 180)
    if not turns:
        # The phase stays inside 180 deg over the sweep, so the attenuation at its top stands in.
        return phase_margin, crossover, -gain_db[-1]
    gain_margin = min(-(gain_db[k] + fraction * (gain_db[k + 1] - gain_db[k])) for _, fraction, k in turns)
    return phase_margin, crossover, gain_margin


def positive_loop_gain_db(ratios):
    """Largest |T| in dB of a loop that must be positive feedback at the bottom of the sweep."""
    if not ratios:
        raise MeasureError("the return ratio is empty")
    bottom = abs(math.degrees(cmath.phase(ratios[0])))
    if bottom < POSITIVE_FEEDBACK_DEG:
        raise MeasureError(f"the loop returns at {bottom:.0f} deg at the bottom of the sweep, so it is not the positive loop")
    largest = max(abs(value) for value in ratios)
    if largest == 0:
        raise MeasureError("the return ratio is zero")
    return 20 * math.log10(largest)


# DECKS
def probe_nets(ports, sides, nets):
    """Port-to-net map for the probed instance, and the deck's forward and return net of each probe."""
    nets = {port: nets.get(port, port) for port in ports}
    return nets, {key: (nets[forward], nets[back]) for key, (forward, back) in sides.items()}


def lna_deck(header, netlist, probe_file, ports, nets, probes):
    (forward_p, return_p), (forward_n, return_n) = probes["p"], probes["n"]
    senses = "\n".join(f"vsense_{key} {probes[key][0]} {probes[key][1]} 0" for key in LNA_SENSES)
    readings = "\n".join(f'let loops_{key}_ma = i(vsense_{key})*1000\necho "loops_{key}_ma = $&loops_{key}_ma"'
                         for key in LNA_SENSES)
    sinks = "\n".join(f"xsink_{port} {port} {port} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
                      for port in ("ib_loin", "ib_lat1", "ib_lat2", "ib_drvi", "ib_drvq", "ip_daci", "ip_dacq"))
    return f"""self-biased inverter loops of the LNA
.include {header}
.include {netlist}
.include {probe_file}

* An extracted rppd keeps its body on a net of its own with only a capacitor on it, so every node gets
* a shunt to ground to give the operating point a solution. 1 Tohm is far above any node impedance here.
.option rshunt=1e12

* SUPPLY AND BIAS
vsupply vdd 0 {{vdd}}
vlna vdd vdd_lna 0
venable en 0 {{vdd}}
xbias en bias_ok ib_lna ib_loin ib_lat1 ib_lat2 ib_drvi ib_drvq ib_mixi ib_mixq ip_daci ip_dacq vdd 0 bias
vib ib_lna ib_dut 0
{sinks}

* SOURCE
* The source has no AC drive, because any other AC source adds its own response to the injection ratios.
rsource_p rf_p 0 50
rsource_n rf_n 0 50

* LNA
{instance("xdut", ports, nets, "lna_probe")}
xwire_p lna_p 0 cparasitic c=30f
xwire_n lna_n 0 cparasitic c=30f

* MIXERS WITH LO PARKED
vlo_p lo_high 0 {{vdd-0.1}}
vlo_n lo_low 0 {{vdd-0.5}}
rloi_p lo_high loi_p 1k
rloi_n lo_low loi_n 1k
rloq_p lo_high loq_p 1k
rloq_n lo_low loq_n 1k
xmix_i lna_p lna_n loi_p loi_n bb_ip bb_in ib_mixi en vdd 0 mixer
xmix_q lna_p lna_n loq_p loq_n bb_qp bb_qn ib_mixq en vdd 0 mixer
cbb_ip bb_ip 0 2p
cbb_in bb_in 0 2p
cbb_qp bb_qp 0 2p
cbb_qn bb_qn 0 2p

* COMMON-GATE CURRENT
{senses}

* LOOP PROBES
vinject_p {forward_p} {return_p} dc 0 ac 1
vinject_n {forward_n} {return_n} dc 0 ac 1 180
iinject_p 0 {forward_p} dc 0 ac 0
iinject_n 0 {forward_n} dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let loops_lna_ma = i(vlna)*1000
let loops_ib_ua = i(vib)*1e6
echo "loops_lna_ma = $&loops_lna_ma"
echo "loops_ib_ua = $&loops_ib_ua"
{readings}

* DIFFERENTIAL
ac {LNA_SWEEP}
wrdata lna_dm_voltage.txt v({forward_p}) v({return_p})
alter @vinject_p[acmag] = 0
alter @vinject_n[acmag] = 0
alter @iinject_p[acmag] = 1
alter @iinject_n[acmag] = 1
ac {LNA_SWEEP}
wrdata lna_dm_current.txt i(vinject_p)

* COMMON MODE
alter @iinject_n[acphase] = 0
ac {LNA_SWEEP}
wrdata lna_cm_current.txt i(vinject_p)
alter @iinject_p[acmag] = 0
alter @iinject_n[acmag] = 0
alter @vinject_p[acmag] = 1
alter @vinject_n[acmag] = 1
alter @vinject_n[acphase] = 0
ac {LNA_SWEEP}
wrdata lna_cm_voltage.txt v({forward_p}) v({return_p})
.endc
.end
"""


def bias_deck(header, netlist, probe_file, ports, nets, probes):
    (forward_core, return_core), (forward_ptat, return_ptat) = probes["core"], probes["ptat"]
    sinks = "\n".join(f"xsink_{port} {port} {port} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
                      for port in BIAS_OUTPUTS)
    return f"""beta multiplier return ratios
.include {header}
.include {netlist}
.include {probe_file}

* SUPPLY AND LOADS
vsupply vdd 0 {{vdd}}
venable en 0 {{vdd}}
{instance("xdut", ports, nets, "bias_probe")}
vcore_copy ib_sense ib_lna 0
vptat_copy ip_sense ip_daci 0
{sinks}

* LOOP PROBES
vinject_core {forward_core} {return_core} dc 0 ac 1
iinject_core 0 {forward_core} dc 0 ac 0
vinject_ptat {forward_ptat} {return_ptat} dc 0 ac 0
iinject_ptat 0 {forward_ptat} dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let loops_core_ua = i(vcore_copy)*1e6
let loops_ptat_ua = i(vptat_copy)*1e6
echo "loops_core_ua = $&loops_core_ua"
echo "loops_ptat_ua = $&loops_ptat_ua"

* CORE
ac {BIAS_SWEEP}
wrdata core_voltage.txt v({forward_core}) v({return_core})
alter @vinject_core[acmag] = 0
alter @iinject_core[acmag] = 1
ac {BIAS_SWEEP}
wrdata core_current.txt i(vinject_core)

* PTAT LEG
alter @iinject_core[acmag] = 0
alter @vinject_ptat[acmag] = 1
ac {BIAS_SWEEP}
wrdata ptat_voltage.txt v({forward_ptat}) v({return_ptat})
alter @vinject_ptat[acmag] = 0
alter @iinject_ptat[acmag] = 1
ac {BIAS_SWEEP}
wrdata ptat_current.txt i(vinject_ptat)
.endc
.end
"""


# RUNS
def return_ratio(folder, stem, forward, back, source):
    frequency, voltage = read_wrdata(folder / f"{stem}_voltage.txt", [f"v({forward})", f"v({back})"])
    again, current = read_wrdata(folder / f"{stem}_current.txt", [f"i({source})"])
    if again != frequency:
        raise MeasureError(f"the two injection runs of {stem} have different frequencies")
    if any(abs(forward_value - back_value - 1) > 1e-6 for forward_value, back_value in zip(voltage[f"v({forward})"], voltage[f"v({back})"])):
        raise MeasureError(f"the voltage run of {stem} does not hold 1 V across the probe")
    return frequency, double_injection(voltage[f"v({forward})"], voltage[f"v({back})"], current[f"i({source})"])


def worst_margin(results):
    """The mode with the smallest phase margin, and the smallest gain margin of all modes."""
    if not results:
        raise MeasureError("no loop was measured")
    mode = min(results, key=lambda name: results[name][0])
    phase_margin, crossover, _ = results[mode]
    gain_margin = min(result[2] for result in results.values())
    return {"margin_deg": phase_margin, "crossover_mhz": crossover / 1e6, "gain_margin_db": gain_margin, "worst_mode": mode}


def inverter_current(alive):
    """The LNA's supply current less the common-gate pair's, in mA."""
    return alive["loops_lna_ma"] - sum(alive[f"loops_{key}_ma"] for key in LNA_SENSES)


def measure_lna(folder, header, netlist):
    text, ports, sides = probe_subckt(netlist.read_text(), "lna", {**LNA_PROBES, **LNA_SENSES})
    (folder / "lna_probe.sp").write_text(text)
    nets, probes = probe_nets(ports, sides, LNA_NETS)
    output = run_ngspice(folder, "loops_lna.sp", lna_deck(header, netlist, folder / "lna_probe.sp", ports, nets, probes))
    alive = read_values(output, ["loops_lna_ma", "loops_ib_ua", *(f"loops_{key}_ma" for key in LNA_SENSES)])
    check_window("LNA supply current (mA)", alive["loops_lna_ma"], LNA_SUPPLY_MA)
    for key in LNA_SENSES:
        check_window(f"common-gate current from {key} (mA)", alive[f"loops_{key}_ma"], COMMON_GATE_MA)
    alive["loops_inverter_ma"] = inverter_current(alive)
    check_window("inverter current (mA)", alive["loops_inverter_ma"], INVERTER_MA)
    check_window("LNA bias current (uA)", alive["loops_ib_ua"], CORE_COPY_UA)
    results = {}
    for mode in ("dm", "cm"):
        frequency, ratios = return_ratio(folder, f"lna_{mode}", *probes["p"], "vinject_p")
        results[mode] = margins(frequency, ratios)
    return worst_margin(results), alive


def measure_bias(folder, header, netlist):
    text, ports, sides = probe_subckt(netlist.read_text(), "bias", BIAS_PROBES)
    (folder / "bias_probe.sp").write_text(text)
    nets, probes = probe_nets(ports, sides, BIAS_NETS)
    output = run_ngspice(folder, "loops_bias.sp", bias_deck(header, netlist, folder / "bias_probe.sp", ports, nets, probes))
    alive = read_values(output, ["loops_core_ua", "loops_ptat_ua"])
    check_window("core copy current (uA)", alive["loops_core_ua"], CORE_COPY_UA)
    check_window("PTAT copy current (uA)", alive["loops_ptat_ua"], PTAT_COPY_UA)
    figures = {}
    for stem, name in (("core", "bias_gain_db"), ("ptat", "ptat_gain_db")):
        frequency, ratios = return_ratio(folder, stem, *probes[stem], f"vinject_{stem}")
        figures[name] = positive_loop_gain_db(ratios)
    return figures, alive


def main():
    try:
        header, netlist, folder = command_environment()
        lna, lna_alive = measure_lna(folder, header, netlist)
        bias, bias_alive = measure_bias(folder, header, netlist)
    except MeasureError as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    common_gate = sum(lna_alive[f"loops_{key}_ma"] for key in LNA_SENSES)
    print(f"loops: LNA {lna_alive['loops_lna_ma']:.3g} mA, common gate {common_gate:.3g} mA, "
          f"inverters {lna_alive['loops_inverter_ma']:.3g} mA, "
          f"{lna_alive['loops_ib_ua']:.3g} uA of bias, "
          f"core {bias_alive['loops_core_ua']:.3g} uA, PTAT {bias_alive['loops_ptat_ua']:.3g} uA, "
          f"worst LNA loop {lna['worst_mode']}", file=sys.stderr)
    report("loops", {**{name: lna[name] for name in ("margin_deg", "crossover_mhz", "gain_margin_db")},
                     **{name: bias[name] for name in ("bias_gain_db", "ptat_gain_db")}}, digits=4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
