"""Device sizes read from the simulated netlist, as a cross-check and for mismatch areas."""

from hgmodel.equations import ModelError, spice_number


def subcircuit(path, name):
    """Devices of one subcircuit: (instance, nodes, model, {parameter: value})."""
    try:
        lines = open(path, encoding="ascii", errors="replace").read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    devices = None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            devices = []
        elif words[0].lower() == ".ends" and devices is not None:
            return devices
        elif devices is not None and words[0][0].lower() == "x":
            values = {}
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    values[key.lower()] = value
                else:
                    nodes.append(word)
            model = nodes.pop()
            devices.append((words[0], nodes, model, values))
        elif devices is not None and words[0][0].isalpha():
            # primitives such as the extractor's resistors on floating nets
            devices.append((words[0], words[1:3], words[0][0].lower(), {}))
    raise ModelError(f"{path}: no subcircuit {name}")


def copies(values):
    """(width, length, fingers) of an instance, once for each of its m copies.

    The simulated extraction writes parallel fingers as one instance with m, and each of them
    is a finger of its own in the layout, so the mismatch sums count them one by one.
    """
    size = (spice_number(values["w"]), spice_number(values["l"]), int(spice_number(values.get("ng", "1"))))
    return [size] * int(spice_number(values.get("m", "1")))


def mirror_groups(devices):
    """NMOS instances of each group of the mirror array on the p side, found by connection.

    Returns {group: [(width, length, fingers), ...]} for the diode, the unit and blocks 1 to 5.
    An extracted core has one instance a finger, the schematic one a group.
    """
    groups = {}
    for _, nodes, model, values in devices:
        if model != "sg13_lv_nmos" or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        # an extraction may write a finger with its drain and source the other way round
        if drain == "vss":
            drain, source = source, drain
        if source != "vss":
            continue
        if drain == "dp" and gate == "dp":
            group = "diode"
        elif drain == "outp" and gate == "gpu":
            group = "unit"
        elif drain == "outp" and gate.startswith("gp") and gate[2:].isdigit():
            group = f"block{gate[2:]}"
        else:
            continue
        groups.setdefault(group, []).extend(copies(values))
    expected = ["diode", "unit"] + [f"block{k}" for k in range(1, 6)]
    missing = [group for group in expected if group not in groups]
    if missing:
        raise ModelError(f"mirror array has no {', '.join(missing)} fingers")
    return groups


def fingers(group):
    return sum(count for _, _, count in group)


def instances(devices, model, first, second):
    """Instances of a model between two nodes, either way round: [(width, length, fingers)]."""
    found = []
    for _, nodes, device_model, values in devices:
        if device_model == model and {nodes[0], nodes[1]} == {first, second}:
            found.extend(copies(values))
    if not found:
        raise ModelError(f"no {model} between {first} and {second}")
    return found


def gate_instances(devices, model, drain, gate):
    """Every instance of a model with the given drain (either end of the channel) and gate:
    [(width, length, fingers)].

    A schematic group may be split in instances, and an extraction has one a finger.
    """
    found = [size for _, nodes, device_model, values in devices
             if device_model == model and drain in (nodes[0], nodes[2]) and nodes[1] == gate
             for size in copies(values)]
    if not found:
        raise ModelError(f"no {model} instance with drain {drain} and gate {gate}")
    return found


def isolated(devices, nets, ground):
    """True when every device on one of the nets, capacitors aside, connects only to those nets and ground."""
    nets = {net.lower() for net in nets}
    allowed = nets | {ground.lower()}
    for _, nodes, model, _ in devices:
        nodes = {node.lower() for node in nodes}
        if model.lower() == "c" or not nodes & nets:
            continue
        if not nodes <= allowed:
            return False
    return True
