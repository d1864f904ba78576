"""Input-referred noise of the model by device group."""

import math

from hgmodel.equations import ModelError
from hgmeas.wrdata import read_lines

BOLTZMANN = 1.380649e-23
FLICKER_MARKS = ("flicker", "1/f")


def device_parts(path, devices):
    """Flicker density of each device from the part lines of a `print all` noise summary."""
    flicker = {name: 0.0 for name in devices}
    for line in read_lines(path):
        name, separator, value = line.partition("=")
        name = name.strip().lower()
        if not separator or not any(mark in name for mark in FLICKER_MARKS):
            continue
        owner = max((device for device in devices if name.startswith(device + "_")), key=len, default=None)
        if owner is None:
            raise ModelError(f"{path}: flicker part {name} belongs to no device")
        flicker[owner] += float(value) ** 2
    return {name: math.sqrt(power) for name, power in flicker.items()}


def classify_core(devices):
    """Group of each hg_core instance by what it connects, for the schematic and the extraction alike."""
    groups = {}
    for instance, nodes, model, _ in devices:
        name = instance.lower()
        if model == "rppd":
            ends = set(nodes[:2])
            if ends == {"sp", "sn"}:
                groups[name] = "rd"
            elif "vc" in ends and ends & {"outp", "outn"}:
                groups[name] = "rl"
            else:
                groups[name] = "other"
            continue
        if not model.startswith("sg13_lv"):
            groups[name] = "other"
            continue
        # an extraction may write a finger with its drain and source the other way round
        drain, gate, source = nodes[:3]
        ends = {drain, source}
        if gate in ("dp", "dn") and ends == {gate, "vss"}:
            groups[name] = "diodes"
        elif "vss" in ends and ends & {"outp", "outn"}:
            groups[name] = "mirrors"
        elif gate.startswith(("live", "base")):
            groups[name] = "switches"
        else:
            groups[name] = "other"
    return groups


def classify_pair(devices):
    """Group of each hg_pair instance by what it connects, for the schematic and the extraction alike."""
    groups = {}
    for instance, nodes, model, _ in devices:
        if not model.startswith("sg13_lv"):
            groups[instance.lower()] = "other"
            continue
        # an extraction may write a finger with its drain and source the other way round
        drain, gate, source = nodes[:3]
        if {drain, source} & {"dp", "dn"} and gate in ("gp", "gn"):
            groups[instance.lower()] = "pair"
        elif gate == "pbias":
            groups[instance.lower()] = "tails"
        else:
            groups[instance.lower()] = "switches"
    return groups


def device_group(name, block_groups):
    """Group of a noise device named onoise_<letter>.<instance path>.

    block_groups holds the groups of hg_core's and hg_pair's instances under xcore and xpair.
    """
    path = name.removeprefix("onoise_").split(".")[1:]
    if len(path) < 2:
        raise ModelError(f"{name} is not a device inside a block")
    block, instance = path[0], path[1]
    if block in ("xpair", "xcore"):
        groups = block_groups.get(block, {})
        if instance not in groups:
            raise ModelError(f"{name} is not an instance of the {block} netlist")
        return groups[instance]
    if block.startswith("xsel"):
        return "switches"
    if block == "xtrim":
        return "trimdac"
    if block == "xlatch":
        return "latch"
    raise ModelError(f"{name} is in no group")


def referred_groups(summaries, transconductance, block_groups):
    """Input-referred density in V/rtHz of each group, with its flicker part.

    Each summary is (devices, flicker) in A/rtHz of the combined diode-node current,
    whose differential value is transconductance times the input voltage.
    """
    if not transconductance > 0:
        raise ModelError("pair transconductance is not positive")
    total = {}
    flicker = {}
    for devices, parts in summaries:
        for name, density in devices.items():
            group = device_group(name, block_groups)
            total[group] = total.get(group, 0.0) + density ** 2
            flicker[group] = flicker.get(group, 0.0) + parts.get(name, 0.0) ** 2
    return {group: (math.sqrt(power) / transconductance, math.sqrt(flicker[group]) / transconductance)
            for group, power in total.items()}


def source_noise(resistance_per_side, temperature_c):
    """Thermal noise of the differential source, two resistors in series, in V/rtHz."""
    if not resistance_per_side > 0:
        raise ModelError("source resistance is not positive")
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * 2 * resistance_per_side)


def total_noise(groups):
    """Root-sum-square of the groups' densities."""
    values = list(groups.values())
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise ModelError("noise groups are missing or not finite")
    return math.sqrt(sum(value ** 2 for value in values))
