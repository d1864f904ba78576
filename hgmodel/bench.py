"""The model command bench: block simulations, the model, and the transistors' reference."""

import json
import os
import pathlib
import re
import sys

from hgmodel import decks, equations
from hgmodel.spice import SimulationError, need, read_sections, run

ROOT = pathlib.Path(__file__).resolve().parent.parent


def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)} (run through signoff)")
    return {name: os.environ[name] for name in names}


def _simulate(folder, name, text, output):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run(deck)
    return read_sections(folder / output)


def operating_points(sections, vdd):
    """Port voltages of each code's operating point from the reference run."""
    points = {}
    for code in decks.CODES:
        values = sections.get(f"op {code}")
        if values is None:
            raise SimulationError(f"reference run has no operating point at code {code}")
        point = {"vdd": vdd}
        for net in decks.INNER_NETS:
            point[net] = _real(need(sections, f"op {code}", f"v(xdut.{net})"))
        for net in decks.PIN_NETS:
            point[net] = _real(need(sections, f"op {code}", f"v({net})"))
        points[code] = point
    return points


def reference_gains(sections):
    return [_real(need(sections, f"gain {code}", "gain_db")) for code in decks.CODES]


def _real(value):
    if isinstance(value, complex):
        raise SimulationError(f"{value} is complex where a real value was expected")
    return value


def fixture_values(path=ROOT / "bench/common/fixture.spice"):
    """Source resistance a side and output load from the testbench fixture."""
    text = path.read_text()
    found = {}
    for name in ("Rsp", "Rsn", "Cop", "Con"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise SimulationError(f"{path}: no {name}")
        found[name] = equations.spice_number(match.group(1))
    if found["Rsp"] != found["Rsn"] or found["Cop"] != found["Con"]:
        raise SimulationError(f"{path}: the fixture is not symmetric")
    return found["Rsp"], found["Cop"]


def main(argv=None):
    try:
        environment = _environment()
        folder = pathlib.Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
        header, cells = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
        source_resistance, load_capacitance = fixture_values()

        reference = _simulate(folder, "reference", decks.reference(ROOT, header, cells), "reference.txt")
        ops = operating_points(reference, vdd)
        transistors = reference_gains(reference)

        pair = _simulate(folder, "pair", decks.pair(header, cells, ops[5]), "pair.txt")
        core = _simulate(folder, "core", decks.core(header, cells, ops), "core.txt")
        loads = _simulate(folder, "loads", decks.loads(header, cells, ops[5], load_capacitance), "loads.txt")

        parameters = equations.parameters(pair, core, loads, ops, source_resistance)
        model = [equations.gain_db(parameters, code) for code in decks.CODES]
        error = equations.gain_error_db(model, transistors)
    except (SimulationError, equations.ModelError) as error_message:
        print(f"hgmodel: {error_message}", file=sys.stderr)
        return 1

    print(f"gain_error_db = {error:.4f}")
    for code in decks.CODES:
        print(f"model_gain_code{code}_db = {model[code]:.4f}")
        print(f"transistor_gain_code{code}_db = {transistors[code]:.4f}")
    return 0
