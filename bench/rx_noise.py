#!/usr/bin/env python3
import argparse
import math
import os
import sys

from figures import MeasureError, need, read_figures

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 100.0
SQUARE_WAVE = 2 / math.pi   # baseband current per RF current amplitude, ideal commutation
RF_HZ = 1.84e9
BASEBAND_HZ = 100e3

# MIXER DEVICES AFTER THE SWITCHES
# Every other device of a mixer (transconductor, gate resistors, replica, bleed and its mirror) feeds
# the drains xp and xn and counts at RF, so a device added there is counted without an edit here.
SWITCH_SIDE = {
    "xms1", "xms2", "xms3", "xms4",                   # switches
    "xrsp", "xrsn", "xclp", "xcln",                   # switch gate bias and LO coupling
    "xmpsw", "xrshift", "xmstack", "xcsw",            # switch gate level
    "xrlp", "xrln", "xcp1", "xcp2", "xcp3", "xcp4",   # loads and pole
}
MIXERS = ("xmix_i", "xmix_q")
BASEBAND_BLOCKS = ("xdac_i", "xdac_q", "xcmp_i", "xcmp_q")
SOURCE = ("rrf_p", "rrf_n")

# Names that must appear, so a renamed block cannot drop out of a sum unnoticed
REQUIRED = {
    "lna": ("xdut", "xlna"),
    "transconductor": ("xdut", "xmix_i", "xmgp"),
    "gate resistor": ("xdut", "xmix_i", "xrgp"),
    "switch": ("xdut", "xmix_i", "xms1"),
    "load": ("xdut", "xmix_i", "xrlp"),
    "dac": ("xdut", "xdac_i"),
    "source": ("rrf_p",),
}


def read_raw(path):
    """Variables of an ngspice ASCII raw file with one point: (names, types, values)."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    for line in lines:
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: not an ngspice ASCII raw file ({error})")
    if points != 1:
        raise MeasureError(f"{path}: {points} points, expected 1")
    names, types = [], []
    for line in lines[start:start + count]:
        fields = line.strip("\t").split("\t")   # generator names can hold spaces
        if len(fields) != 3:
            raise MeasureError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
        types.append(fields[2])
    values = []
    for line in lines[values_at:values_at + count]:
        fields = line.split()
        try:
            values.append(float(fields[-1]))
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: garbled value line '{line}'")
    if len(names) != count or len(values) != count:
        raise MeasureError(f"{path}: {count} variables announced, {len(names)} named, {len(values)} values")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value is not a number")
    return names, types, values


def device_noise(path, frequency):
    """Output noise in V^2/Hz of each device in a noise plot, and the plot's total.

    ngspice lists a device's total as onoise_<device> and each of its generators as
    onoise_<device>_<generator>, so only names with no listed prefix are summed.
    """
    names, types, values = read_raw(path)
    plot = dict(zip(names, values))
    if "frequency" not in plot or not math.isclose(plot["frequency"], frequency, rel_tol=1e-6):
        raise MeasureError(f"{path}: frequency {plot.get('frequency')} Hz, expected {frequency:g} Hz")
    if "onoise_spectrum" not in plot:
        raise MeasureError(f"{path}: no onoise_spectrum")
    if "^2" not in types[names.index("onoise_spectrum")]:
        raise MeasureError(f"{path}: densities are not squared (set sqrnoise)")
    listed = set(names)
    devices = {}
    for name, value in zip(names, values):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if not is_generator(device, listed):
            devices[device] = devices.get(device, 0.0) + value
    if not devices:
        raise MeasureError(f"{path}: no device contributions (noise without a summary point)")
    total = plot["onoise_spectrum"]
    if not math.isclose(sum(devices.values()), total, rel_tol=1e-6):
        raise MeasureError(f"{path}: devices sum to {sum(devices.values()):.4g}, total is {total:.4g}")
    return devices, total


def is_generator(device, listed):
    head = device
    while "_" in head:
        head, _, tail = head.rpartition("_")
        if "." in tail:
            return False
        if "onoise_" + head in listed:
            return True
    return False


def instance_path(device):
    """Names from the top without the element letter: n.xdut.xmix_i.xmgp.nsg13_lv_nmos gives
    xdut, xmix_i, xmgp, nsg13_lv_nmos. A top-level element (rrf_p) keeps its whole name."""
    parts = device.split(".")
    return tuple(parts[1:]) if len(parts) > 1 else tuple(parts)


def part_of(device):
    """lna and mixer (counted at RF), baseband, source, or None for devices left out."""
    path = instance_path(device)
    if path[:2] == ("xdut", "xlna"):
        return "lna"
    if len(path) >= 3 and path[0] == "xdut" and path[1] in MIXERS:
        return "baseband" if path[2] in SWITCH_SIDE else "mixer"
    if len(path) >= 2 and path[0] == "xdut" and path[1] in BASEBAND_BLOCKS:
        return "baseband"
    if path[0] in SOURCE:
        return "source"
    return None


def split(devices):
    parts = {"lna": 0.0, "mixer": 0.0, "baseband": 0.0, "source": 0.0, None: 0.0}
    for device, value in devices.items():
        parts[part_of(device)] += value
    return parts


def check_names(devices):
    paths = [instance_path(device) for device in devices]
    for label, prefix in REQUIRED.items():
        if not any(path[:len(prefix)] == prefix for path in paths):
            raise MeasureError(f"no {label} device ({'.'.join(prefix)}) in the noise plot")


def estimate(figures, rf_devices, baseband_devices, temp_c):
    """The double-sideband noise figure from the two noise plots and the deck's transfers.

    The RF part is referred to the source EMF through the pins' RF transfer. The baseband part is
    referred through G, the square-wave conversion of the switch current to the pins, and counts
    against the source noise of both sidebands.
    """
    switch_on = need(figures, "switch_on_ua")
    switch_off = need(figures, "switch_off_ua")
    if switch_on < 10 or abs(switch_off) > 0.01 * switch_on:
        raise MeasureError(f"switches not frozen: {switch_on:.4g} uA on, {switch_off:.4g} uA off")
    rf_transfer = 1e-3 * need(figures, "rf_transfer_mv")
    z_rf = need(figures, "z_rf_ohm")
    z_baseband = 1e3 * need(figures, "z_bb_kohm")
    for name, value in (("rf_transfer_mv", rf_transfer), ("z_rf_ohm", z_rf), ("z_bb_kohm", z_baseband)):
        if value <= 0:
            raise MeasureError(f"{name} is not positive")

    check_names(rf_devices)
    check_names(baseband_devices)
    rf = split(rf_devices)
    baseband = split(baseband_devices)

    source_density = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM
    harness_density = 4 * BOLTZMANN * (temp_c + 273.15) * SOURCE_OHM
    source_ratio = rf["source"] / rf_transfer**2 / harness_density
    if not 0.98 < source_ratio < 1.02:
        raise MeasureError(f"source resistors read {source_ratio:.4g} times 4kT 100 ohm through the RF transfer")

    transconductance = rf_transfer / z_rf
    gain = SQUARE_WAVE * transconductance * z_baseband
    rf_emf = (rf["lna"] + rf["mixer"]) / rf_transfer**2
    baseband_emf = baseband["baseband"] / (2 * gain**2)
    factor = 1 + (rf_emf + baseband_emf) / source_density

    # Old method: the LNA at RF, and every device at 100 kHz with the switches frozen
    frozen = sum(baseband_devices.values())
    frozen_factor = 1 + (rf["lna"] / rf_transfer**2 + frozen / (2 * gain**2)) / source_density
    return {
        "rf_lna_pa": 1e12 * math.sqrt(rf["lna"]) / z_rf,
        "rf_mixer_pa": 1e12 * math.sqrt(rf["mixer"]) / z_rf,
        "rf_transconductance_ms": 1e3 * transconductance,
        "rf_emf_nv": 1e9 * math.sqrt(rf_emf),
        "bb_noise_nv": 1e9 * math.sqrt(baseband["baseband"]),
        "bb_other_nv": 1e9 * math.sqrt(baseband[None]),
        "bb_emf_nv": 1e9 * math.sqrt(baseband_emf),
        "gain_db": 20 * math.log10(gain),
        "nf_rf_db": 10 * math.log10(1 + rf_emf / source_density),
        "nf_db": 10 * math.log10(factor),
        "frozen_noise_nv": 1e9 * math.sqrt(frozen),
        "nf_frozen_db": 10 * math.log10(frozen_factor),
        "source_ratio": source_ratio,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="receiver noise figure from the rx_noise plots")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="simulation temperature in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv[1:])
    folder = args.dir or os.environ.get("SIGNOFF_DIR", ".")
    try:
        temp_c = args.temp if args.temp is not None else float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("rx_noise.py: no temperature (--temp or SIGNOFF_TEMP)", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            figures = read_figures(handle)
        rf_devices, _ = device_noise(os.path.join(folder, "rx_noise_rf.raw"), RF_HZ)
        baseband_devices, _ = device_noise(os.path.join(folder, "rx_noise_bb.raw"), BASEBAND_HZ)
        result = estimate(figures, rf_devices, baseband_devices, temp_c)
    except (OSError, MeasureError) as error:
        print(f"rx_noise.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
