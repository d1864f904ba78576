"""Simulation netlist of a drawn block: its extraction less the devices that are tied to one net."""

import argparse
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


def simulation_netlist(text):
    """The netlist text without its inert devices, and how many were left out."""
    lines = text.splitlines()
    kept = []
    dropped = 0
    subcircuits = 0
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuits += 1
        if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
            # every line of the extraction is whole, so a continued line means another writer
            raise NetlistError(f"line {number + 1} is continued on the next line")
        if inert(words):
            dropped += 1
            continue
        kept.append(line)
    if subcircuits != 1:
        raise NetlistError(f"{subcircuits} subcircuits, expected the one extracted block")
    return "\n".join(kept) + "\n", dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="the block's netlist as `signoff extract` writes it")
    parser.add_argument("out", help="the netlist to simulate")
    arguments = parser.parse_args(argv)
    try:
        text, dropped = simulation_netlist(Path(arguments.extracted).read_text())
    except (OSError, NetlistError) as error:
        print(f"sim_netlist: {arguments.extracted}: {error}", file=sys.stderr)
        return 1
    header = (f"* written by tools/sim_netlist.py from {arguments.extracted}: "
              f"{dropped} devices tied to one net left out\n")
    Path(arguments.out).write_text(header + text)
    print(f"sim_netlist: {arguments.out}, {dropped} devices tied to one net left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
