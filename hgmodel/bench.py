"""The model command bench: block simulations, the model, and the transistors' reference."""

import json
import math
import os
import pathlib
import re
import sys

import numpy as np

from hgmeas.wrdata import MeasurementError, read_wrdata
from hgmeas.noise import read_noise_summary
from hgmodel import decks, equations, kit, netlist, noise
from hgmodel.spice import SimulationError, need, read_sections, run

ROOT = pathlib.Path(__file__).resolve().parent.parent
THD_SWING = 0.3
THD_SWINGS = [0.05 * k for k in range(1, 17)]


def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP")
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


def _sweep(path):
    x, (positive, negative) = read_wrdata(path, vectors=2)
    return x, positive - negative


def _input_range(transfer, largest):
    """Largest input span, in 2 % steps of the pair's sweep, that the composed transfer covers."""
    for span in np.linspace(largest, largest / 50, 50):
        try:
            transfer(np.array([-span, span]))
        except equations.ModelError:
            continue
        return span
    raise equations.ModelError("the composed transfer covers no input span")


def distortion(folder, header, cells, ops, diode_current):
    pair_sweep = _simulate_file(folder, "pair_sweep", decks.pair_sweep(header, cells, ops[5]))
    mirror_sweep = _simulate_file(folder, "mirror_sweep", decks.mirror_sweep(header, cells, ops[5], diode_current))
    load_sweep = _simulate_file(folder, "load_sweep", decks.load_sweep(header, cells, ops[5]))

    # ngspice gives each held source's current into its positive node
    x, drain = _sweep(pair_sweep)
    pair = (x, drain)
    x, output = _sweep(mirror_sweep)
    mirror = (x, -output)
    x, load = _sweep(load_sweep)
    transfer = equations.static_transfer(pair, mirror, (x, -load))

    span = _input_range(transfer, decks.PAIR_SWEEP_V)
    vin, vout, error = equations.linearity(transfer, span)
    amplitude = equations.amplitude_for_swing(transfer, THD_SWING, span)
    spectrum = equations.spectrum_dbc(transfer, amplitude)
    swings = []
    thds = []
    for swing in THD_SWINGS:
        try:
            level = equations.amplitude_for_swing(transfer, swing, span)
        except equations.ModelError:
            break
        swings.append(1e3 * swing)
        thds.append(equations.thd_dbc(equations.spectrum_dbc(transfer, level)))
    return {
        "thd_dbc": equations.thd_dbc(spectrum),
        "input_peak_mv": 1e3 * amplitude,
        "linearity": {"vin_mv": list(1e3 * vin), "vout_mv": list(1e3 * vout), "error_pct": list(error)},
        "thd_vs_swing": {"vout_mvppd": swings, "thd_dbc": thds},
        "spectrum": {"harmonic": list(range(1, len(spectrum) + 1)), "dbc": spectrum},
    }


def _simulate_file(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run(deck)
    return folder / f"{name}.txt"


def mismatch(p, core, pair, cells):
    """Step sigmas and untrimmed offset sigma by group, from op figures and the kit's coefficients."""
    nmos = kit.mos_mismatch("lv_nmos")
    pmos = kit.mos_mismatch("lv_pmos")
    rppd = kit.rppd_mismatch()
    core_devices = netlist.subcircuit(cells, "hg_core")
    pair_devices = netlist.subcircuit(cells, "hg_pair")
    groups = netlist.mirror_groups(core_devices)

    # gm slope of the mirror, and gm/I of the diode
    raised = equations._y(core, "slope drive d 1e+06", "o").real
    gm_slope = (raised - p["g_mirror"][0]) / p["g_mirror"][0] / (decks.SELECT_SLOPE_MV / 1e3)
    diode_current = -need(core, "op 5", "i(vdp)").real
    gm_over_i = p["g_dp"][5] / diode_current

    block_gm = [p["g_mirror"][0]] + [p["g_mirror"][k] - p["g_mirror"][k - 1] for k in range(1, 6)]
    names = ["unit"] + [f"block{k}" for k in range(1, 6)]
    gm_sigma = [equations.group_sigma(groups[name], nmos, gm_slope) for name in names]
    steps = equations.step_sigma_db(block_gm, gm_sigma)

    # untrimmed offset at the 10 dB code
    r_out = 1 / p["g_out"][5]
    gain = equations.gain(p, 5)
    mirror_current = p["g_mirror"][5] / gm_over_i
    current_sigma = [equations.group_sigma(groups[name], nmos, gm_over_i) for name in names]
    pair_current = need(pair, "op", "i(vdp)").real
    pair_width, pair_length = netlist.gate_device(pair_devices, "sg13_lv_pmos", "dp", "gp")
    tail_width, tail_length = netlist.gate_device(pair_devices, "sg13_lv_pmos", "sp", "pbias")
    pair_vt = pmos["vt_v_um"] / math.sqrt(pair_width * pair_length * 1e12)
    pair_beta = equations.instance_sigma(pair_width, pair_length, pmos, 0.0)
    tail_sigma = equations.instance_sigma(tail_width, tail_length, pmos, p["gm_tail"] / pair_current)
    r_s = 1 / (2 / p["rd"] + p["g_tail"])
    load_sigma = equations.resistor_sigma(netlist.instances(core_devices, "rppd", "vc", "outp"), rppd)
    offsets = {
        "mirrors": r_out * math.sqrt(2 * sum((mirror_current * g / p["g_mirror"][5] * s) ** 2
                                             for g, s in zip(block_gm, current_sigma))),
        "diodes": r_out * math.sqrt(2) * mirror_current * equations.group_sigma(groups["diode"], nmos, gm_over_i),
        "pair": gain * math.sqrt(2 * (pair_vt ** 2 + (pair_beta / (p["gm"] / pair_current)) ** 2)),
        "tails": gain * math.sqrt(2) * tail_sigma * pair_current * r_s,
        "rl": r_out * math.sqrt(2) * mirror_current * load_sigma,
    }
    return {
        "step_sigma_db": steps,
        "offset_sigma_mv": equations.offset_sigma_mv(offsets),
        "offset_groups_mv": {name: 1e3 * value for name, value in offsets.items()},
        "gm_slope_per_v": gm_slope,
        "gm_over_i_per_v": gm_over_i,
        "diode_current_ua": 1e6 * diode_current,
        "fingers": {name: netlist.fingers(group) for name, group in groups.items()},
    }


def input_noise(folder, header, cells, ops, pair, core, source_resistance, temperature):
    """Input-referred noise at 10 MHz by device group, from each block's own noise currents."""
    at = f"{decks.NOISE_FREQUENCY:g}"
    y = equations._y
    core_source = y(core, "code 5 drive s 1e+06", "s")
    source_node = y(pair, f"drive s {at}", "s") + core_source
    source_weight = (-y(pair, f"drive s {at}", "d") / source_node).real
    diode_node = y(pair, f"drive d {at}", "d") + y(core, f"code 5 drive d {at}", "d")
    output_weight = (diode_node / y(core, f"code 5 drive d {at}", "o")).real
    transconductance = abs(y(pair, f"drive g {at}", "d")
                           - y(pair, f"drive s {at}", "d") * y(pair, f"drive g {at}", "s") / source_node)

    summaries = []
    for name, text in (
            ("pair_noise", decks.pair_noise(header, cells, ops[5], source_weight)),
            ("core_noise", decks.core_noise(header, cells, ops[5], source_weight, output_weight)),
            ("loads_noise", decks.loads_noise(header, cells, ops[5], output_weight))):
        path = _simulate_file(folder, name, text)
        _, _, devices = read_noise_summary(path)
        summaries.append((devices, noise.device_parts(path, devices)))
    core_groups = noise.classify_core(netlist.subcircuit(cells, "hg_core"))
    groups = noise.referred_groups(summaries, transconductance, core_groups)
    densities = {group: density for group, (density, _) in groups.items()}
    densities["source"] = noise.source_noise(source_resistance, temperature)
    return {
        "noise_nv": 1e9 * noise.total_noise(densities),
        "noise_groups": {group: 1e9 * value for group, value in sorted(densities.items())},
        "noise_flicker_nv": {group: 1e9 * flicker for group, (_, flicker) in sorted(groups.items())},
        "noise_weights": {"source_node": source_weight, "output": output_weight,
                          "transconductance_ms": 1e3 * transconductance},
    }


PARAMETER_SOURCES = {
    "gm_pair_ms": ("gm", 1e3, "mS", "hg_pair ac, gate drive, drains and sources held"),
    "gds_pair_us": ("g_ds_pair", 1e6, "uS", "hg_pair ac, drain drive"),
    "g_tail_us": ("g_tail", 1e6, "uS", "hg_pair ac, source drive"),
    "gm_tail_ms": ("gm_tail", 1e3, "mS", "hg_pair ac, pbias drive"),
    "rd_ohm": ("rd", 1, "ohm", "hg_core ac, source drive"),
    "rl_ohm": ("rl", 1, "ohm", "hg_core ac, vc drive"),
    "g_loads_us": ("g_loads", 1e6, "uS", "hg_trimdac and hg_latch ac, output drive"),
    "g_trim_dp_us": ("g_trim_dp", 1e6, "uS", "hg_trimdac ac, diode drive"),
    "c_in_ff": ("c_in", 1e15, "fF", "hg_pair ac at 50 MHz, gate drive"),
    "c_dp_ff": ("c_dp", 1e15, "fF", "hg_core, hg_pair and hg_trimdac ac at 50 MHz, diode drive, code 5"),
    "tau_unit_ps": ("tau_unit", 1e12, "ps", "hg_core ac at 50 MHz: the unit's transconductance at code 0"),
    "c_out_ff": ("c_out", 1e15, "fF", "hg_core, loads and 0.5 pF ac at 50 MHz, output drive, code 5"),
    "r_source_ohm": ("r_source", 1, "ohm", "testbench fixture, each side"),
}


def _parameter_table(p, distortion_figures, mismatch_figures):
    table = {}
    for key, (name, scale, unit, origin) in PARAMETER_SOURCES.items():
        table[key] = {"value": p[name] * scale, "unit": unit, "from": origin}
    for code in decks.CODES:
        k, f, r_out = equations.architecture(p, code)
        table[f"k_code{code}"] = {"value": k, "unit": "", "from": "hg_core ac: code 0 mirror over diode conductance"}
        table[f"f_code{code}"] = {"value": f, "unit": "", "from": f"hg_core ac: mirror at code {code} over code 0"}
        table[f"r_out_code{code}_ohm"] = {"value": r_out, "unit": "ohm",
                                          "from": "hg_core and loads ac, output drive"}
        table[f"g_dp_code{code}_ms"] = {"value": 1e3 * p["g_dp"][code], "unit": "mS",
                                        "from": "hg_core ac, diode drive"}
    for k in range(1, 6):
        table[f"tau_gate{k}_ps"] = {"value": 1e12 * p["tau_gate"][k - 1], "unit": "ps",
                                    "from": f"hg_core ac at 50 MHz: block {k}'s mirror increment"}
    table["gm_slope_per_v"] = {"value": mismatch_figures["gm_slope_per_v"], "unit": "1/V",
                               "from": "hg_core ac at code 0, diode nodes 5 mV up"}
    table["gm_over_i_per_v"] = {"value": mismatch_figures["gm_over_i_per_v"], "unit": "1/V",
                                "from": "hg_core op and ac, diode at code 5"}
    table["input_peak_mv"] = {"value": distortion_figures["input_peak_mv"], "unit": "mV",
                              "from": "composed DC sweeps at 300 mVppd output"}
    return table


def main(argv=None):
    try:
        environment = _environment()
        folder = pathlib.Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
        header, cells = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
        source_resistance, load_capacitance = fixture_values()

        # transistors
        reference = _simulate(folder, "reference", decks.reference(ROOT, header, cells), "reference.txt")
        ops = operating_points(reference, vdd)
        transistors = reference_gains(reference)

        # blocks
        pair = _simulate(folder, "pair", decks.pair(header, cells, ops[5]), "pair.txt")
        core = _simulate(folder, "core", decks.core(header, cells, ops), "core.txt")
        loads = _simulate(folder, "loads", decks.loads(header, cells, ops[5], load_capacitance), "loads.txt")

        # model
        p = equations.parameters(pair, core, loads, source_resistance)
        model = [equations.gain_db(p, code) for code in decks.CODES]
        error = equations.gain_error_db(model, transistors)
        bandwidth = equations.bandwidth_hz(p) / 1e6
        poles = equations.poles_mhz(p)
        spread = mismatch(p, core, pair, cells)
        diode_current = -need(core, "op 5", "i(vdp)").real
        distorted = distortion(folder, header, cells, ops, diode_current)
        noisy = input_noise(folder, header, cells, ops, pair, core, source_resistance,
                            float(environment["SIGNOFF_TEMP"]))
    except (SimulationError, equations.ModelError, MeasurementError) as failure:
        print(f"hgmodel: {failure}", file=sys.stderr)
        return 1

    record = {
        "corner": environment["SIGNOFF_CORNER"],
        "source": "model",
        "parameters": _parameter_table(p, distorted, spread),
        "codes": list(decks.CODES),
        "gain_db": {"model": model, "transistors": transistors},
        "gain_error_db": error,
        "bw_mhz": bandwidth,
        "poles_mhz": poles,
        "noise_nv": noisy["noise_nv"],
        "noise_groups": noisy["noise_groups"],
        "noise_flicker_nv": noisy["noise_flicker_nv"],
        "noise_weights": noisy["noise_weights"],
        "step_sigma_db": spread["step_sigma_db"],
        "offset_sigma_mv": spread["offset_sigma_mv"],
        "offset_groups_mv": spread["offset_groups_mv"],
        "fingers": spread["fingers"],
        "thd_dbc": distorted["thd_dbc"],
        "thd_note": "memoryless: a static transfer from DC sweeps, evaluated as if at 10 MHz",
        "records": {key: distorted[key] for key in ("linearity", "thd_vs_swing", "spectrum")},
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"gain_error_db = {error:.4f}")
    print(f"thd_dbc = {distorted['thd_dbc']:.2f}")
    print(f"model_bw_mhz = {bandwidth:.2f}")
    print(f"model_noise_nv = {noisy['noise_nv']:.3f}")
    print(f"model_offset_sigma_mv = {spread['offset_sigma_mv']:.3f}")
    print(f"model_step_sigma_db = {max(spread['step_sigma_db']):.4f}")
    for code in decks.CODES:
        print(f"model_gain_code{code}_db = {model[code]:.4f}")
        print(f"transistor_gain_code{code}_db = {transistors[code]:.4f}")
    return 0
