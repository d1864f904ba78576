"""Device noise summary of an ngspice .noise run, and its split into the amplifier's blocks."""

import math
from fnmatch import fnmatchcase

from hgmeas.wrdata import MeasurementError, read_lines

# Patterns on the instance path, tried in order. The first match wins, and other takes
# everything left. An extracted block keeps none of the schematic's device names, so the
# devices of an extracted core fall in core and those of an extracted pair in input, and
# the split inside either needs a run on the schematic.
GROUPS = [
    ("pair", ["xdut.xpair.xmp*", "xdut.xpair.xmn*"]),
    ("tails", ["xdut.xpair.xtp*", "xdut.xpair.xtn*"]),
    ("inswitch", ["xdut.xpair.xs*", "xdut.xpair.xc*", "xdut.xpair.xi*"]),
    ("input", ["xdut.xpair.*"]),
    ("diodes", ["xdut.xcore.xdp", "xdut.xcore.xdn"]),
    ("mirrors", ["xdut.xcore.xup", "xdut.xcore.xun", "xdut.xcore.xb*"]),
    ("select", ["xdut.xcore.xs*"]),
    ("rd", ["xdut.xcore.xrd"]),
    ("rl", ["xdut.xcore.xrlp*", "xdut.xcore.xrln*"]),
    ("replica", ["xdut.xcore.xrt", "xdut.xcore.xrd1", "xdut.xcore.xcr", "xdut.xcore.xrr*",
                 "xdut.xcore.xrq*", "xdut.xcore.xct", "xdut.xcore.xcb", "xdut.xcore.xdm*"]),
    ("core", ["xdut.xcore.*"]),
    ("cmfb", ["xdut.xcmfb.*"]),
    ("source", ["rsp", "rsn"]),
    ("other", ["*"]),
]

SHARE_TOLERANCE_PCT = 1.0
LEAST_INPUT_DENSITY = 1e-12


def read_noise_summary(path):
    """Return (input density, output density, {device: output density}) from `print all`.

    The file is what `print all` writes in the noise1 plot of a one-point .noise with a
    summary (pts_per_summary 1): lines of `name = value`. Densities are in V/rtHz,
    ngspice's default, and a device's total is the root-sum-square of its parts.
    Each device has a total line (onoise_<letter>.<path>.<device>, or onoise_<name> at
    the top level) and part lines that add `_<source>` to it. The parts are dropped.

    onoise_spectrum is required because it gives the gain and the check on the units.
    Vectors other than frequency, inoise_* and onoise_* are ignored.
    """
    lines = read_lines(path)

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, separator, text = line.partition("=")
        name = name.strip().lower()
        try:
            value = float(text)
        except ValueError:
            value = None
        if not separator or not name or value is None:
            raise MeasurementError(f"{path}:{number}: not a line of 'name = value'")
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        values.setdefault(name, []).append(value)

    scalars = {}
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise MeasurementError(f"{path}: no {name}")
        if len(values[name]) != 1:
            raise MeasurementError(f"{path}: {name} appears {len(values[name])} times")
        scalars[name] = values[name][0]
    for name in scalars:
        if scalars[name] <= 0:
            raise MeasurementError(f"{path}: {name} is {scalars[name]:g}, not positive")
    for name in values:
        if name.startswith("inoise_") and name != "inoise_spectrum":
            raise MeasurementError(f"{path}: unknown vector {name}")

    # A name is a part when it extends another name by `_` and has no parts of its own,
    # so a top-level rsp_x beside rsp stays a device. Only totals must be unique,
    # because the PSP devices print _flicker twice.
    names = {name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"}
    parents = set()
    children = set()
    for name in names:
        for position, character in enumerate(name):
            if character == "_" and name[:position] in names:
                parents.add(name[:position])
                children.add(name)
    devices = {}
    for name in sorted(names - (children - parents)):
        if len(values[name]) != 1:
            raise MeasurementError(f"{path}: device {name} appears {len(values[name])} times")
        if values[name][0] < 0:
            raise MeasurementError(f"{path}: device {name} has a negative density")
        device_group(name)  # fails on a name that is not a device
        devices[name] = values[name][0]
    if not devices:
        raise MeasurementError(f"{path}: no device noise (run .noise with pts_per_summary 1)")

    # sqrnoise prints V^2/Hz, which the share check misses when one device dominates
    if scalars["inoise_spectrum"] < LEAST_INPUT_DENSITY:
        raise MeasurementError(
            f"{path}: inoise_spectrum of {scalars['inoise_spectrum']:.3g} is below 1 pV/rtHz,"
            " so it looks like V^2/Hz (sqrnoise set)")
    return scalars["inoise_spectrum"], scalars["onoise_spectrum"], devices


def device_group(name):
    """Block of the device named onoise_<letter>.<path>.<device> or onoise_<name>."""
    path = name.lower().removeprefix("onoise_").split(".")
    if len(path) > 1:
        if len(path[0]) != 1 or not path[0].isalpha():
            raise MeasurementError(f"{name} does not start with a device letter")
        path = path[1:]
    if not all(path):
        raise MeasurementError(f"{name} has an empty instance name")
    for group, patterns in GROUPS:
        for pattern in patterns:
            parts = pattern.split(".")
            if len(path) >= len(parts) and all(
                    fnmatchcase(component, part) for component, part in zip(path, parts)):
                return group
    raise MeasurementError(f"{name} is in no group")


def group_noise(input_density, output_density, devices):
    """Input-referred density in V/rtHz and share of the output noise power in percent, by group.

    The gain is output over input density. The shares must add to 100 % within
    SHARE_TOLERANCE_PCT, which fails on a device left out or on densities in V^2/Hz.
    """
    gain = output_density / input_density
    powers = {group: 0.0 for group, _ in GROUPS}
    for name, density in devices.items():
        powers[device_group(name)] += density ** 2

    total = output_density ** 2
    shares = {group: 100 * power / total for group, power in powers.items()}
    if abs(sum(shares.values()) - 100) > SHARE_TOLERANCE_PCT:
        raise MeasurementError(
            f"device shares add to {sum(shares.values()):.4g} % of onoise_spectrum squared, not 100 %")
    return {group: (math.sqrt(power) / gain, shares[group]) for group, power in powers.items()}
