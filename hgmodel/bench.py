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
from hgmodel.spice import SimulationError, need, read_sections, run, run_all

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


def _write(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def _simulate(folder, name, text, output):
    run(_write(folder, name, text))
    return read_sections(folder / output)


def _simulate_together(folder, named_texts):
    """Independent decks side by side: {name: sections of name.txt}."""
    run_all([_write(folder, name, text) for name, text in named_texts])
    return {name: read_sections(folder / f"{name}.txt") for name, _ in named_texts}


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


def sweep_decks(folder, header, cells, ops, diode_currents):
    """Pair, mirror and load sweeps at every code, in two decks: ([(name, text)], {code: {name: path}})."""
    core_devices = netlist.subcircuit(cells, "hg_core")
    if not netlist.isolated(core_devices, ("sp", "sn"), "vss"):
        raise equations.ModelError("hg_core holds more than Rd at sp and sn, so the pair and mirror "
                                   "sweeps can't share one deck")
    names = ("pair_sweep", "mirror_sweep", "load_sweep")
    paths = {code: {name: folder / f"{name}_code{code}.txt" for name in names} for code in decks.CODES}
    for files in paths.values():
        for path in files.values():
            path.unlink(missing_ok=True)
    texts = [("pair_mirror_sweep", decks.pair_and_mirror_sweep(header, cells, ops, diode_currents)),
             ("load_sweep", decks.load_sweep(header, cells, ops))]
    return texts, paths


def composed_transfer(paths):
    """The static transfer at one code from its pair, mirror and load sweeps, and the input span it covers."""
    # ngspice gives each held source's current into its positive node
    pair = _sweep(paths["pair_sweep"])
    x, output = _sweep(paths["mirror_sweep"])
    mirror = (x, -output)
    x, load = _sweep(paths["load_sweep"])
    transfer = equations.static_transfer(pair, mirror, (x, -load))
    return transfer, _input_range(transfer, decks.PAIR_SWEEP_V)


def distortion(swept):
    """THD at 300 mVppd at every code, and the 10 dB code's linearity, swing sweep and spectrum,
    from the sweeps that sweep_decks wrote and that have run."""
    by_code = {"code": [], "thd_dbc": [], "input_peak_mv": [], "hd2_dbc": [], "hd3_dbc": []}
    transfers = {}
    spectra = {}
    for code in decks.CODES:
        transfers[code] = composed_transfer(swept[code])
        transfer, span = transfers[code]
        amplitude = equations.amplitude_for_swing(transfer, THD_SWING, span)
        spectra[code] = equations.spectrum_dbc(transfer, amplitude)
        by_code["code"].append(code)
        by_code["thd_dbc"].append(equations.thd_dbc(spectra[code]))
        by_code["input_peak_mv"].append(1e3 * amplitude)
        by_code["hd2_dbc"].append(spectra[code][1])
        by_code["hd3_dbc"].append(spectra[code][2])
    worst_code, worst_thd = equations.worst_thd(by_code["code"], by_code["thd_dbc"])

    # records at the 10 dB code
    transfer, span = transfers[5]
    spectrum = spectra[5]
    vin, vout, error = equations.linearity(transfer, span)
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
        "thd_dbc": worst_thd,
        "thd_code": worst_code,
        "thd_by_code": by_code,
        "input_peak_mv": by_code["input_peak_mv"][5],
        "linearity": {"vin_mv": list(1e3 * vin), "vout_mv": list(1e3 * vout), "error_pct": list(error)},
        "thd_vs_swing": {"vout_mvppd": swings, "thd_dbc": thds},
        "spectrum": {"harmonic": list(range(1, len(spectrum) + 1)), "dbc": spectrum},
    }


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

    # untrimmed offset in its two parts
    current_sigma = [equations.group_sigma(groups[name], nmos, gm_over_i) for name in names]
    pair_current = need(pair, "op", "i(vdp)").real
    pair_instances = netlist.gate_instances(pair_devices, "sg13_lv_pmos", "dp", "gp")
    tail_instances = netlist.gate_instances(pair_devices, "sg13_lv_pmos", "sp", "pbias")
    pair_vt = equations.group_vt_sigma(pair_instances, pmos)
    pair_beta = equations.group_sigma(pair_instances, pmos, 0.0)
    tail_sigma = equations.group_sigma(tail_instances, pmos, p["gm_tail"] / pair_current)
    r_s = 1 / (2 / p["rd"] + p["g_tail"])
    sigmas = {
        "gm_over_i": gm_over_i,
        "diode": equations.group_sigma(groups["diode"], nmos, gm_over_i),
        "blocks": current_sigma,
        "load": equations.resistor_sigma(netlist.instances(core_devices, "rppd", "vc", "outp"), rppd),
        "pair_v": math.sqrt(2 * (pair_vt ** 2 + (pair_beta / (p["gm"] / pair_current)) ** 2)),
        "tails_v": math.sqrt(2) * tail_sigma * pair_current * r_s,
    }
    parts = [equations.offset_groups(p, code, sigmas) for code in decks.CODES]
    input_part, output_part = parts[5]
    return {
        "step_sigma_db": steps,
        "offset_sigma_mv": equations.offset_sigma_mv({**input_part, **output_part}),
        "offset_input_sigma_mv": equations.offset_sigma_mv(input_part),
        "offset_output_sigma_mv": equations.offset_sigma_mv(output_part),
        "offset_by_code": {
            "code": list(decks.CODES),
            "input_mv": [equations.offset_sigma_mv(part) for part, _ in parts],
            "output_mv": [equations.offset_sigma_mv(part) for _, part in parts],
            "total_mv": [equations.offset_sigma_mv({**first, **second}) for first, second in parts],
        },
        "offset_groups_mv": {name: 1e3 * value for name, value in {**input_part, **output_part}.items()},
        "offset_parts": {"input": list(input_part), "output": list(output_part)},
        "gm_slope_per_v": gm_slope,
        "gm_over_i_per_v": gm_over_i,
        "diode_current_ua": 1e6 * diode_current,
        "fingers": {name: netlist.fingers(group) for name, group in groups.items()},
    }


def noise_weights(pair, core):
    """How each block's noise currents reach the input, from the blocks' admittances at 10 MHz."""
    at = f"{decks.NOISE_FREQUENCY:g}"
    y = equations._y
    core_source = y(core, "code 5 drive s 1e+06", "s")
    source_node = y(pair, f"drive s {at}", "s") + core_source
    source_weight = (-y(pair, f"drive s {at}", "d") / source_node).real
    diode_node = y(pair, f"drive d {at}", "d") + y(core, f"code 5 drive d {at}", "d")
    output_weight = (diode_node / y(core, f"code 5 drive d {at}", "o")).real
    transconductance = abs(y(pair, f"drive g {at}", "d")
                           - y(pair, f"drive s {at}", "d") * y(pair, f"drive g {at}", "s") / source_node)
    return {"source_node": source_weight, "output": output_weight, "transconductance": transconductance}


NOISE_DECKS = ("pair_noise", "core_noise", "loads_noise")


def noise_decks(header, cells, op, weights):
    """The three blocks' noise decks at the 10 dB code: [(name, text)]."""
    source_weight, output_weight = weights["source_node"], weights["output"]
    return [("pair_noise", decks.pair_noise(header, cells, op, source_weight)),
            ("core_noise", decks.core_noise(header, cells, op, source_weight, output_weight)),
            ("loads_noise", decks.loads_noise(header, cells, op, output_weight))]


def input_noise(folder, cells, weights, source_resistance, temperature):
    """Input-referred noise at 10 MHz by device group, from each block's own noise currents,
    once the decks of noise_decks have run."""
    summaries = []
    for name in NOISE_DECKS:
        path = folder / f"{name}.txt"
        _, _, devices = read_noise_summary(path)
        summaries.append((devices, noise.device_parts(path, devices)))
    block_groups = {"xcore": noise.classify_core(netlist.subcircuit(cells, "hg_core")),
                    "xpair": noise.classify_pair(netlist.subcircuit(cells, "hg_pair"))}
    groups = noise.referred_groups(summaries, weights["transconductance"], block_groups)
    densities = {group: density for group, (density, _) in groups.items()}
    densities["source"] = noise.source_noise(source_resistance, temperature)
    return {
        "noise_nv": 1e9 * noise.total_noise(densities),
        "noise_groups": {group: 1e9 * value for group, value in sorted(densities.items())},
        "noise_flicker_nv": {group: 1e9 * flicker for group, (_, flicker) in sorted(groups.items())},
        "noise_weights": {"source_node": weights["source_node"], "output": weights["output"],
                          "transconductance_ms": 1e3 * weights["transconductance"]},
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
                                        "from": "hg_core and hg_trimdac ac, diode drive"}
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

        # blocks, side by side
        blocks = _simulate_together(folder, [
            ("pair", decks.pair(header, cells, ops[5])),
            ("core", decks.core(header, cells, ops)),
            ("loads", decks.loads(header, cells, ops[5], load_capacitance))])
        pair, core, loads = blocks["pair"], blocks["core"], blocks["loads"]

        # model
        p = equations.parameters(pair, core, loads, source_resistance)
        model = [equations.gain_db(p, code) for code in decks.CODES]
        error = equations.gain_error_db(model, transistors)
        bandwidth = equations.bandwidth_hz(p) / 1e6
        poles = equations.poles_mhz(p)
        spread = mismatch(p, core, pair, cells)

        # the sweeps for distortion and the noise decks, side by side
        diode_currents = [-need(core, f"op {code}", "i(vdp)").real for code in decks.CODES]
        sweep_texts, swept = sweep_decks(folder, header, cells, ops, diode_currents)
        weights = noise_weights(pair, core)
        run_all([_write(folder, name, text)
                 for name, text in sweep_texts + noise_decks(header, cells, ops[5], weights)])
        distorted = distortion(swept)
        noisy = input_noise(folder, cells, weights, source_resistance, float(environment["SIGNOFF_TEMP"]))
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
        "offset_input_sigma_mv": spread["offset_input_sigma_mv"],
        "offset_output_sigma_mv": spread["offset_output_sigma_mv"],
        "offset_by_code": spread["offset_by_code"],
        "offset_groups_mv": spread["offset_groups_mv"],
        "offset_parts": spread["offset_parts"],
        "fingers": spread["fingers"],
        "thd_dbc": distorted["thd_dbc"],
        "thd_code": distorted["thd_code"],
        "thd_by_code": distorted["thd_by_code"],
        "thd_note": "memoryless: a static transfer from DC sweeps, evaluated as if at 10 MHz; "
                    "thd_dbc is the worst code at 300 mVppd, the records are at the 10 dB code",
        "records": {key: distorted[key] for key in ("linearity", "thd_vs_swing", "spectrum")},
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"gain_error_db = {error:.4f}")
    print(f"thd_dbc = {distorted['thd_dbc']:.2f}")
    print(f"thd_code = {distorted['thd_code']}")
    for code, value in zip(distorted["thd_by_code"]["code"], distorted["thd_by_code"]["thd_dbc"]):
        print(f"model_thd_code{code}_dbc = {value:.2f}")
    print(f"model_bw_mhz = {bandwidth:.2f}")
    print(f"model_noise_nv = {noisy['noise_nv']:.3f}")
    print(f"model_offset_sigma_mv = {spread['offset_sigma_mv']:.3f}")
    print(f"model_offset_input_sigma_mv = {spread['offset_input_sigma_mv']:.3f}")
    print(f"model_offset_output_sigma_mv = {spread['offset_output_sigma_mv']:.3f}")
    print(f"model_step_sigma_db = {max(spread['step_sigma_db']):.4f}")
    for code in decks.CODES:
        print(f"model_gain_code{code}_db = {model[code]:.4f}")
        print(f"transistor_gain_code{code}_db = {transistors[code]:.4f}")
    return 0
