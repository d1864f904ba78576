"""Simulation netlist of a drawn block: its extraction less the devices that are tied to one net,
with the fingers that share all four nets and their size joined into one instance of m fingers."""

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def device_nets(words):
    """Nets of a subcircuit instance line: the words between its name and its model."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"instance {words[0]} has no nets")
    return positional[:-1]


def inert(words):
    """True for a kit device whose every terminal is on one net.

    Such a device (a dummy finger with drain, gate, source and body on vss, say) carries no
    current and no charge in any analysis, so leaving it out changes no figure.
    """
    if not words or words[0][0] not in "Xx":
        return False
    nets = device_nets(words)
    return len(nets) > 1 and len(set(nets)) == 1


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
FINGER_KEYS = {"w", "l", "ad", "as", "pd", "ps", "pre_layout"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE number with an optional scale letter (0.19p, 1.8u, 2e-6)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def finger(words):
    """(key, parameters) of a single-finger kit MOS device, or None for any other line.

    The key holds the model, the four nets (drain and source in a fixed order, with their areas
    and perimeters following) and the finger's width and length, so fingers with equal keys are
    the same device in parallel.
    """
    if not words or words[0][0] not in "Xx" or len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    pairs = [word.split("=", 1) for word in words[6:]]
    if any(len(pair) != 2 for pair in pairs):
        raise NetlistError(f"instance {words[0]} has a parameter without a value")
    parameters = dict(pairs)
    if set(parameters) != FINGER_KEYS:
        # ng, m or anything else: not a finger as Magic writes it, so it is kept as it is
        return None
    drain, gate, source, body = words[1:5]
    if drain > source:
        drain, source = source, drain
        parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
        parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
    key = (words[5], drain, gate, source, body, number(parameters["w"]), number(parameters["l"]),
           parameters["pre_layout"])
    return key, parameters


def joined(line, key, fingers):
    """One instance line for the parallel fingers of one key.

    A single finger keeps its line. N fingers become one finger with the kit's multiplier m=N and
    the mean of their diffusion areas and perimeters, which gives the same currents and charges
    as N copies (the kit's ng would not: its multi-finger device has other edge capacitances).
    """
    if len(fingers) == 1:
        return line
    model, drain, gate, source, body, width, length, pre_layout = key
    mean = {name: sum(number(parameters[name]) for parameters in fingers) / len(fingers)
            for name in ("ad", "as", "pd", "ps")}
    name = line.split()[0]
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:.6g} l={length:.6g} "
            f"m={len(fingers)} ad={mean['ad']:.6g} as={mean['as']:.6g} pd={mean['pd']:.6g} "
            f"ps={mean['ps']:.6g} pre_layout={pre_layout}")


def simulation_netlist(text):
    """The netlist text without its inert devices and with parallel fingers joined: (text, left
    out, fingers joined, devices they became)."""
    lines = text.splitlines()
    kept = []
    groups = {}
    dropped = 0
    subcircuits = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuits += 1
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            # every line of the extraction is whole, so a continued line means another writer
            raise NetlistError(f"line {index + 1} is continued on the next line")
        if inert(words):
            dropped += 1
            continue
        found = finger(words)
        if found is None:
            kept.append(line)
            continue
        key, parameters = found
        if key not in groups:
            groups[key] = (line, [])
            kept.append(key)
        groups[key][1].append(parameters)
    if subcircuits != 1:
        raise NetlistError(f"{subcircuits} subcircuits, expected the one extracted block")
    out = [joined(groups[item][0], item, groups[item][1]) if isinstance(item, tuple) else item
           for item in kept]
    fingers = sum(len(members) for _, members in groups.values())
    return "\n".join(out) + "\n", dropped, fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="the block's netlist as `signoff extract` writes it")
    parser.add_argument("out", help="the netlist to simulate")
    arguments = parser.parse_args(argv)
    try:
        text, dropped, fingers, devices = simulation_netlist(Path(arguments.extracted).read_text())
    except (OSError, NetlistError) as error:
        print(f"sim_netlist: {arguments.extracted}: {error}", file=sys.stderr)
        return 1
    summary = (f"{dropped} devices tied to one net left out, {fingers} fingers written as "
               f"{devices} instances with the multiplier m")
    header = f"* written by tools/sim_netlist.py from {arguments.extracted}: {summary}\n"
    Path(arguments.out).write_text(header + text)
    print(f"sim_netlist: {arguments.out}, {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
