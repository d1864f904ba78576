import math
import pathlib

import numpy as np
import pytest

from hgmodel import equations, kit, netlist
from hgmodel.equations import ModelError
from hgmodel.spice import SimulationError, parse_value, read_sections


def _parameters(**changes):
    # K = 2, R_out = 500 ohm and Rd/2 + 1/gm = 1 kohm, so code 0 is 0 dB
    weights = [1, 1.259, 1.585, 1.995, 2.512, 3.162]
    p = {
        "gm": 2e-3, "g_ds_pair": 0.0, "g_tail": 0.0, "rd": 1000.0,
        "g_dp": [1e-3] * 6, "g_mirror": [2e-3 * w for w in weights], "g_out": [2e-3] * 6,
        "c_in": 0.0, "r_source": 25.0, "c_dp": 0.0, "c_out": 0.0, "tau_unit": 0.0,
        "tau_gate": [0.0] * 5,
    }
    p.update(changes)
    return p


# reading ngspice prints

def test_sections_read_real_and_complex(cases):
    sections = read_sections(cases / "model_pair.txt")
    assert sections["drive g 1e+06"]["i(vdp)"] == complex(-2e-3, 0)
    assert parse_value("1.5e-3") == 1.5e-3
    assert parse_value("1,-2") == complex(1, -2)


@pytest.mark.parametrize("name", ["model_garbled.txt", "model_nan.txt", "no_such_file.txt"])
def test_sections_refuse_bad_input(cases, name):
    with pytest.raises(SimulationError):
        read_sections(cases / name)


def test_differential_admittance_has_its_sign_and_scale(cases):
    sections = read_sections(cases / "model_pair.txt")
    assert equations._y(sections, "drive g 1e+06", "d").real == pytest.approx(4e-3)
    assert equations._y(sections, "drive g 1e+06", "s").real == pytest.approx(-4e-3)
    with pytest.raises(ModelError):
        equations._y(sections, "drive o 1e+06", "d")


# gain

def test_gain_known_answers():
    p = _parameters()
    assert equations.gain_db(p, 0) == pytest.approx(0.0, abs=1e-9)
    assert equations.gain_db(p, 5) == pytest.approx(20 * math.log10(3.162), abs=1e-9)
    k, f, r_out = equations.architecture(p, 5)
    assert (k, f, r_out) == pytest.approx((2.0, 3.162, 500.0))


def test_gain_tail_and_pair_conductance():
    # a tail of 2 mS halves R_s to 250 ohm; g_ds = gm/10 adds (500 + 1000)/10 ohm
    assert equations.gain(_parameters(g_tail=2e-3), 0) == pytest.approx(1000 / 750)
    assert equations.gain(_parameters(g_ds_pair=2e-4), 0) == pytest.approx(1000 / 1150)


def test_gain_error_worst_in_either_order():
    assert equations.gain_error_db([0, 2.1, 4.0], [0, 2.0, 4.3]) == pytest.approx(0.3)
    assert equations.gain_error_db([0, 2.0, 4.3], [0, 2.1, 4.0]) == pytest.approx(0.3)
    assert equations.gain_error_db([0, 2.3, 4.0], [0, 2.0, 4.1]) == pytest.approx(0.3)


@pytest.mark.parametrize("model, transistors", [([0, 1], [0]), ([0, math.nan], [0, 1]), ([], [])])
def test_gain_error_refuses_bad_input(model, transistors):
    with pytest.raises(ModelError):
        equations.gain_error_db(model, transistors)


# bandwidth

def test_bandwidth_of_one_output_pole():
    c_out = 2e-3 / (2 * math.pi * 100e6)
    assert equations.bandwidth_hz(_parameters(c_out=c_out), code=0) == pytest.approx(100e6, rel=1e-4)
    assert equations.poles_mhz(_parameters(c_out=c_out, c_dp=1e-12, tau_unit=1e-9,
                                                  tau_gate=[1e-9] * 5))["output"] == \
        pytest.approx(100.0)


def test_bandwidth_of_the_unit_gate_pole():
    # at code 0 the unit's gate net is the only pole; at code 5 it carries 1/3.162 of the gain
    tau = 1 / (2 * math.pi * 100e6)
    p = _parameters(tau_unit=tau)
    assert equations.bandwidth_hz(p, code=0) == pytest.approx(100e6, rel=1e-4)
    assert equations.bandwidth_hz(p, code=5) > 300e6
    assert equations.poles_mhz(dict(p, c_out=1e-12, c_dp=1e-12, tau_gate=[1e-9] * 5))["unit_gate"] == \
        pytest.approx(100.0)


def test_bandwidth_of_two_equal_poles():
    # two equal poles meet -3 dB at sqrt(sqrt(2) - 1) of the pole
    c_out = 2e-3 / (2 * math.pi * 100e6)
    c_dp = 1e-3 / (2 * math.pi * 100e6)
    expected = 100e6 * math.sqrt(math.sqrt(2) - 1)
    assert equations.bandwidth_hz(_parameters(c_out=c_out, c_dp=c_dp), code=0) == pytest.approx(expected, rel=1e-3)


# mismatch

COEFFICIENTS = {"vt_v_um": 4e-3, "mobility_um": 5e-3, "dw_m": 0.0, "dl_m": 0.0}


def test_instance_sigma_known_answer():
    sigma = equations.instance_sigma(1e-6, 1e-6, COEFFICIENTS, 10.0)
    assert sigma == pytest.approx(math.hypot(0.04, 0.005))
    assert equations.instance_sigma(4e-6, 1e-6, COEFFICIENTS, 10.0) == pytest.approx(sigma / 2)


def test_group_of_four_fingers_halves_the_sigma():
    one = equations.group_sigma([(1e-6, 1e-6, 1)], COEFFICIENTS, 10.0)
    four = equations.group_sigma([(1e-6, 1e-6, 1)] * 4, COEFFICIENTS, 10.0)
    assert four == pytest.approx(one / 2)


def test_group_vt_sigma_of_split_instances():
    whole = equations.group_vt_sigma([(4e-6, 1e-6, 4)], COEFFICIENTS)
    assert whole == pytest.approx(4e-3 / 2)
    assert equations.group_vt_sigma([(1e-6, 1e-6, 1)] * 4, COEFFICIENTS) == pytest.approx(whole)
    # the wide half dominates: (3/4 * 4/sqrt(3))^2 + (1/4 * 4)^2 = 3 + 1 mV^2
    assert equations.group_vt_sigma([(3e-6, 1e-6, 3), (1e-6, 1e-6, 1)], COEFFICIENTS) \
        == pytest.approx(2e-3)
    assert equations.group_vt_sigma([(1e-6, 1e-6, 1), (3e-6, 1e-6, 3)], COEFFICIENTS) \
        == pytest.approx(2e-3)


def test_gate_instances_of_a_split_pair():
    devices = [("XMPA", ["dp", "gp", "sp", "sp"], "sg13_lv_pmos", {"w": "100u", "l": "0.3u", "ng": "20"}),
               ("XMPB", ["dp", "gp", "sp", "sp"], "sg13_lv_pmos", {"w": "100u", "l": "0.3u", "ng": "20"}),
               ("XMNA", ["dn", "gn", "sn", "sn"], "sg13_lv_pmos", {"w": "100u", "l": "0.3u", "ng": "20"}),
               ("XTP", ["sp", "pbias", "vdd", "vdd"], "sg13_lv_pmos", {"w": "90u", "l": "1u", "ng": "20"})]
    pair = netlist.gate_instances(devices, "sg13_lv_pmos", "dp", "gp")
    assert [fingers for _, _, fingers in pair] == [20, 20]
    assert [width for width, _, _ in pair] == pytest.approx([100e-6, 100e-6])
    assert netlist.gate_instances(devices, "sg13_lv_pmos", "sp", "pbias")[0][:2] == pytest.approx((90e-6, 1e-6))
    with pytest.raises(ModelError, match="drain dn and gate gp"):
        netlist.gate_instances(devices, "sg13_lv_pmos", "dn", "gp")


def test_step_sigma_of_two_equal_blocks():
    steps = equations.step_sigma_db([1.0, 1.0], [0.01, 0.01])
    assert steps == pytest.approx([20 / math.log(10) * 0.01 / 2])


def test_step_sigma_follows_the_block_that_joins():
    # only the joining block's sigma grows the second step
    low = equations.step_sigma_db([1.0, 1.0, 1.0], [0.01, 0.01, 0.01])
    high = equations.step_sigma_db([1.0, 1.0, 1.0], [0.01, 0.01, 0.04])
    assert high[0] == pytest.approx(low[0])
    assert high[1] > 2 * low[1]


@pytest.mark.parametrize("gm, sigma", [([1.0], [0.01]), ([1.0, -1.0], [0.01, 0.01]), ([1.0, 1.0], [0.01])])
def test_step_sigma_refuses_bad_input(gm, sigma):
    with pytest.raises(ModelError):
        equations.step_sigma_db(gm, sigma)


def test_offset_sigma_adds_groups_in_power():
    assert equations.offset_sigma_mv({"a": 3e-3, "b": 4e-3}) == pytest.approx(5.0)
    with pytest.raises(ModelError):
        equations.offset_sigma_mv({"a": math.nan})


def test_resistor_sigma_of_two_segments():
    coefficients = {"sheet_pct_um": 2.0, "w_m": 0.0, "l_m": 0.0}
    assert equations.resistor_sigma([(1e-6, 4e-6, 1)] * 2, coefficients) == pytest.approx(0.01 / math.sqrt(2))


# distortion

def _cubic_transfer(a=0.1, points=4001):
    x = np.linspace(-1, 1, points)
    pair = (x, -(x - a * x ** 3))
    current = np.linspace(-2, 2, points)
    return equations.static_transfer(pair, (current, current), (current, current))


def test_static_transfer_keeps_the_sign():
    transfer = _cubic_transfer()
    assert transfer(0.1) == pytest.approx(0.1 - 0.1 * 0.1 ** 3, rel=1e-4)
    assert transfer(-0.1) < 0


def test_third_harmonic_of_a_cubic():
    # y = x - a x^3 with a sine of peak A: HD3 = (a A^2 / 4) / (1 - 3 a A^2 / 4)
    spectrum = equations.spectrum_dbc(_cubic_transfer(), 0.5)
    expected = 20 * math.log10(0.00625 / 0.98125)
    assert spectrum[2] == pytest.approx(expected, abs=0.05)
    assert spectrum[1] < -80
    assert equations.thd_dbc(spectrum) == pytest.approx(expected, abs=0.05)


def test_amplitude_for_swing_of_a_gain_of_two():
    x = np.linspace(-1, 1, 201)
    transfer = equations.static_transfer((x, -2 * x), (x * 2, x * 2), (x * 2, x * 2))
    assert equations.amplitude_for_swing(transfer, 0.3, 0.5) == pytest.approx(0.075, rel=1e-4)
    with pytest.raises(ModelError):
        equations.amplitude_for_swing(transfer, 3.0, 0.5)


@pytest.mark.parametrize("broken", ["short", "nan", "falling"])
def test_static_transfer_refuses_bad_sweeps(broken):
    x = np.linspace(-1, 1, 11)
    y = x.copy()
    if broken == "short":
        x, y = x[:3], y[:3]
    elif broken == "nan":
        y[4] = math.nan
    else:
        x = x[::-1]
    with pytest.raises(ModelError):
        equations.static_transfer((x, y), (x, x), (x, x))


def test_linearity_error_of_a_straight_line_is_zero():
    x = np.linspace(-1, 1, 201)
    transfer = equations.static_transfer((x, -x), (x, x), (x, x))
    vin, vout, error = equations.linearity(transfer, 0.5, points=11)
    assert vout == pytest.approx(vin)
    assert np.max(np.abs(error)) < 1e-9


# kit and netlist

def test_kit_mismatch_from_model_text(cases):
    text = (cases / "model_mismatch.lib").read_text()
    coefficients = kit.mos_mismatch("lv_nmos", text=text)
    assert coefficients == {"vt_v_um": 0.004, "mobility_um": 0.005, "dw_m": 4e-9, "dl_m": 2e-9}
    with pytest.raises(ModelError):
        kit.mos_mismatch("lv_pmos", text=text)


def test_kit_needs_its_folder(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError):
        kit.mos_mismatch("lv_nmos")
    with pytest.raises(ModelError):
        kit.rppd_mismatch(pdk_root="/nokit")


def test_netlist_groups_and_resistors(cases):
    devices = netlist.subcircuit(cases / "model_core.spice", "hg_core")
    assert len(netlist.instances(devices, "rppd", "vc", "outp")) == 2
    with pytest.raises(ModelError, match="block2"):
        netlist.mirror_groups(devices)
    unit = [device for device in devices if device[1][:2] == ["outp", "gpu"]]
    assert [device[0] for device in unit] == ["X3"]


def test_unit_is_found_on_its_own_gate_net(cases):
    devices = netlist.subcircuit(cases / "model_core.spice", "hg_core")
    blocks = [("Xb", ["outp", f"gp{k}", "vss", "vss"], "sg13_lv_nmos", {"w": "0.56u", "l": "0.6u"})
              for k in range(2, 6)]
    groups = netlist.mirror_groups(devices + blocks)
    assert groups["unit"] == [(0.56e-6, 0.6e-6, 1)]
    assert netlist.fingers(groups["diode"]) == 2
    # a unit whose gate sits on the diode node is a wiring fault, not the unit
    rewired = [(name, ["outp", "dp", "vss", "vss"] if name == "X3" else nodes, model, values)
               for name, nodes, model, values in devices]
    with pytest.raises(ModelError, match="unit"):
        netlist.mirror_groups(rewired + blocks)
    with pytest.raises(ModelError):
        netlist.subcircuit(cases / "model_core.spice", "hg_pair")


def test_spice_numbers():
    assert equations.spice_number("0.5p") == pytest.approx(0.5e-12)
    assert equations.spice_number("25") == 25
    assert equations.spice_number("7.45u") == pytest.approx(7.45e-6)
    assert equations.spice_number("2meg") == 2e6
    with pytest.raises(ModelError):
        equations.spice_number("p5")


def test_rppd_mismatch_from_model_text():
    text = ".model res_rppd r3_cmc\n+rsh=260\n+smm_rsh=1.5 ; %\n+smm_w=0.01\n+smm_l=0.01\n.ends rppd\n"
    assert kit.rppd_mismatch(text=text) == pytest.approx({"sheet_pct_um": 1.5, "w_m": 1e-8, "l_m": 1e-8})
    with pytest.raises(ModelError):
        kit.rppd_mismatch(text=text.replace("+smm_l=0.01\n", ""))


# bench helpers

def test_fixture_gives_source_and_load():
    from hgmodel.bench import fixture_values
    assert fixture_values() == pytest.approx((25.0, 0.5e-12))


def test_operating_point_needs_every_code(cases):
    from hgmodel.bench import operating_points
    with pytest.raises(SimulationError):
        operating_points(read_sections(cases / "model_pair.txt"), 1.2)


# offset in two parts

SIGMAS = {"gm_over_i": 10.0, "diode": 0.01, "blocks": [0.0] * 6, "load": 0.0, "pair_v": 1e-3, "tails_v": 0.0}


def test_input_part_follows_the_gain():
    # code 0 is 0 dB: the pair's 1 mV comes out as 1 mV, the diode's 1 % of the unit's 0.2 mA over 500 ohm
    # as sqrt(2) mV; at code 5 both grow by 3.162
    p = _parameters()
    for code, scale in ((0, 1.0), (5, 3.162)):
        input_part, output_part = equations.offset_groups(p, code, SIGMAS)
        assert input_part["pair"] == pytest.approx(1e-3 * scale)
        assert input_part["diodes"] == pytest.approx(math.sqrt(2) * 1e-3 * scale)
        assert input_part["tails"] == 0.0
        assert output_part == {"mirrors": 0.0, "rl": 0.0}


def test_output_part_is_the_same_at_every_code():
    # six blocks of 0.2 to 0.632 mA, 1 % each, and a 1 % load on their 0.632 mA in total
    p = _parameters()
    sigmas = dict(SIGMAS, diode=0.0, pair_v=0.0, blocks=[0.01] * 6, load=0.01)
    currents = np.diff([2e-4 * w for w in (0, 1, 1.259, 1.585, 1.995, 2.512, 3.162)])
    mirrors = 500 * math.sqrt(2 * np.sum((0.01 * currents) ** 2))
    for code in (0, 3, 5):
        input_part, output_part = equations.offset_groups(p, code, sigmas)
        assert output_part["mirrors"] == pytest.approx(mirrors)
        assert output_part["rl"] == pytest.approx(500 * math.sqrt(2) * 0.01 * 6.324e-4)
        assert equations.offset_sigma_mv(input_part) == 0.0


def test_output_part_follows_the_block_with_the_error():
    # the same 1 % on the unit or on block 5 weighs with each one's own current
    p = _parameters()
    unit = equations.offset_groups(p, 5, dict(SIGMAS, blocks=[0.01, 0, 0, 0, 0, 0]))[1]["mirrors"]
    last = equations.offset_groups(p, 5, dict(SIGMAS, blocks=[0, 0, 0, 0, 0, 0.01]))[1]["mirrors"]
    assert unit == pytest.approx(500 * math.sqrt(2) * 0.01 * 2e-4)
    assert last == pytest.approx(unit * (3.162 - 2.512))


def test_offset_groups_need_a_sigma_for_every_block():
    with pytest.raises(ModelError):
        equations.offset_groups(_parameters(), 5, dict(SIGMAS, blocks=[0.01] * 5))
    with pytest.raises(ModelError, match="pair_v"):
        equations.offset_groups(_parameters(), 5, {key: SIGMAS[key] for key in SIGMAS if key != "pair_v"})
    with pytest.raises(ModelError, match="finite"):
        equations.offset_groups(_parameters(), 5, dict(SIGMAS, load=math.nan))


# THD over the codes

@pytest.mark.parametrize("thds, expected", [
    ([-32.8, -38.4, -43.2, -47.6, -51.8, -55.9], (0, -32.8)),
    ([-55.9, -51.8, -47.6, -43.2, -38.4, -32.8], (5, -32.8)),
    ([-50.0, -40.0, -45.0, -60.0, -41.0, -70.0], (1, -40.0)),
])
def test_worst_thd_in_either_order(thds, expected):
    assert equations.worst_thd(list(range(6)), thds) == expected


@pytest.mark.parametrize("codes, thds", [([0, 1], [-40.0]), ([], []), ([0, 1], [-40.0, math.nan])])
def test_worst_thd_refuses_bad_input(codes, thds):
    with pytest.raises(ModelError):
        equations.worst_thd(codes, thds)


# decks against the circuit's ports

def _ports(name):
    text = (pathlib.Path(__file__).parent.parent / "circuit" / f"{name}.spice").read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no subcircuit {name}")


def _instances(deck, cell):
    joined = deck.replace("\n+", " ")
    return [line.split()[1:-1] for line in joined.splitlines() if line.split() and line.split()[-1] == cell]


def test_decks_follow_the_block_ports():
    from hgmodel import decks
    op = {net: 0.5 for net in decks.INNER_NETS + decks.PIN_NETS}
    op["vdd"] = 1.2
    core = decks.core("header", "cells", {code: op for code in decks.CODES})
    loads = decks.loads("header", "cells", op, 0.5e-12)
    for deck, cell, count in ((core, "hg_core", 1), (core, "hg_select", 6), (loads, "hg_trimdac", 1)):
        found = _instances(deck, cell)
        assert len(found) == count
        assert all(len(nodes) == len(_ports(cell)) for nodes in found)
    # the unit's driver has its gain bit tied high and every driver sees ocal
    selects = {tuple(nodes) for nodes in _instances(core, "hg_select")}
    assert ("vdd", "0", "vdd", "cal", "ocal", "liveu", "baseu", "basebu") in selects
    assert ("vdd", "0", "g4", "cal", "ocal", "live4", "base4", "baseb4") in selects
    # alone, the trim DACs hold their own diode nodes, input bits and ocal
    held = {line.split()[0] for line in loads.splitlines() if line.startswith("V")}
    assert {"Vdp", "Vdn", "Vocal", "Vi0", "Vi5", "Vt0"} <= held


def _code_ops():
    from hgmodel import decks
    ops = {}
    for code in decks.CODES:
        op = {net: 0.5 for net in decks.INNER_NETS + decks.PIN_NETS}
        op.update(vdd=1.2, dp=0.41 + 0.01 * code, dn=0.42 + 0.01 * code, vc=0.8 - 0.01 * code,
                  outp=0.45 - 0.002 * code)
        ops[code] = op
    return ops


def _replay(deck):
    """Source levels and written files at each dc analysis, following the deck's alters."""
    netlist_part, control = deck.split(".control\n")
    levels = {}
    for line in netlist_part.splitlines():
        words = line.split()
        if words and words[0][0] in "VI" and "dc" in words[:-1]:
            value = words[words.index("dc") + 1]
            if not value.startswith("{"):
                levels[words[0].lower()] = float(value)
    sweeps = []
    for line in control.splitlines():
        if line.startswith("alter @"):
            name, _, value = line[len("alter @"):].partition("[dc]=")
            assert name in levels, line
            levels[name] = float(value)
        elif line.startswith("dc "):
            sweeps.append((dict(levels), []))
        elif line.startswith(("wrdata", "setscale")):
            sweeps[-1][1].append(line.split()[:2])
    return sweeps


def test_sweeps_at_each_code_see_that_code():
    from hgmodel import decks
    ops = _code_ops()
    currents = [90e-6 + 1e-6 * code for code in decks.CODES]
    shared = _replay(decks.pair_and_mirror_sweep("header", "cells", ops, currents))
    load = _replay(decks.load_sweep("header", "cells", ops))
    assert len(shared) == len(load) == 6
    for code in decks.CODES:
        for levels, _ in (shared[code], load[code]):
            assert {k: levels[f"vg{k}"] for k in range(1, 6)} == {k: 1.2 * (code >= k) for k in range(1, 6)}
            assert levels["vocal"] == 0 and levels["vcal"] == 0
            assert levels["vvc"] == pytest.approx(ops[code]["vc"])
        levels, written = shared[code]
        assert levels["vmp"] == pytest.approx(ops[code]["dp"])
        assert levels["vmn"] == pytest.approx(ops[code]["dn"])
        assert levels["idp"] == levels["idn"] == pytest.approx(currents[code])
        # the mirror file takes the diode current as its scale, after the pair's file
        assert written == [["wrdata", f"pair_sweep_code{code}.txt"], ["setscale", "drive"],
                           ["wrdata", f"mirror_sweep_code{code}.txt"]]
        levels, written = load[code]
        assert levels["vdp"] == pytest.approx(ops[code]["dp"])
        assert levels["voutp"] == pytest.approx(ops[code]["outp"])
        assert written == [["wrdata", f"load_sweep_code{code}.txt"]]


def test_shared_sweep_drives_the_diodes_over_the_mirror_span():
    # 0.3 V on the pair's input is 200 uA into the diodes, half a side
    from hgmodel import decks
    deck = decks.pair_and_mirror_sweep("header", "cells", _code_ops(), [90e-6] * 6)
    gains = {line.split()[0]: float(line.split()[-1]) for line in deck.splitlines() if line.startswith("G")}
    assert gains["Gdp"] * 0.3 == pytest.approx(100e-6)
    assert gains["Gdn"] == -gains["Gdp"]
    scale = next(line for line in deck.splitlines() if line.startswith("let drive"))
    assert float(scale.split("=")[1].split("*")[1]) * 0.3 == pytest.approx(100e-6)
    assert "dc Vsweep -0.3 0.302 0.004" in deck
    # the pair drives the core's sources, which nothing else holds
    assert not any(line.startswith(("Vsp ", "Vsn ")) for line in deck.splitlines())


def test_sweep_deck_refuses_codes_that_differ_beyond_levels():
    from hgmodel import decks
    circuits = {code: ["Vsweep sweep 0 dc 0", f"Va a 0 dc {code}"] for code in decks.CODES}
    assert "alter @va[dc]=3" in decks._sweep_deck("t", "h", "n", circuits, 0.3, [("s", ("a",), None)])
    circuits[3] = circuits[3] + ["Rx a 0 1k"]
    with pytest.raises(ValueError):
        decks._sweep_deck("t", "h", "n", circuits, 0.3, [("s", ("a",), None)])


def test_reference_moves_the_gain_bits_without_reset():
    from hgmodel import decks
    deck = decks.reference("root", "header", "cells")
    control = deck.split(".control\n")[1].splitlines()
    assert not any(line.split()[0] in ("reset", "alterparam", "op") for line in control)
    assert sum(line.startswith("ac ") for line in control) == 6
    # each operating point is the one that its ac run solved
    for code in decks.CODES:
        at = control.index(f'echo "# op {code}" >> reference.txt')
        assert control[at - 1] == "setplot previous"
        assert f'echo "# gain {code}" >> reference.txt' in control[at - 4:at]
    code3 = control[control.index('echo "# op 2" >> reference.txt'):control.index('echo "# op 3" >> reference.txt')]
    assert [line for line in code3 if line.startswith("alter")] == [
        "alter vg1 = $vtop", "alter vg2 = $vtop", "alter vg3 = $vtop", "alter vg4 = 0", "alter vg5 = 0"]


def test_core_deck_takes_each_operating_point_from_an_ac_run():
    from hgmodel import decks
    deck = decks.core("header", "cells", _code_ops())
    control = deck.split(".control\n")[1].splitlines()
    assert "op" not in control
    for code in decks.CODES:
        at = control.index(f'echo "# op {code}" >> core.txt')
        assert control[at - 1] == "setplot previous"
        assert control[at - 2].startswith("print ") and control[at - 4].startswith("ac lin 1 1e+06")


def test_isolated_nets_by_connection():
    devices = [("XRD", ["sp", "sn", "vss"], "rppd", {}), ("C1", ["sp", "outp"], "c", {}),
               ("X1", ["outp", "gp1", "vss", "vss"], "sg13_lv_nmos", {})]
    assert netlist.isolated(devices, ("sp", "sn"), "vss")
    assert netlist.isolated([("XRD", ["SP", "SN", "VSS"], "rppd", {})], ("sp", "sn"), "vss")
    assert not netlist.isolated(devices + [("X2", ["outp", "vc", "sp", "vss"], "sg13_lv_nmos", {})],
                                ("sp", "sn"), "vss")
    assert not netlist.isolated(devices + [("R1", ["sn", "vc"], "r", {})], ("sp", "sn"), "vss")


def test_core_schematic_holds_only_rd_at_the_sources():
    core = netlist.subcircuit(pathlib.Path(__file__).parent.parent / "circuit" / "hg_core.spice", "hg_core")
    assert netlist.isolated(core, ("sp", "sn"), "vss")


def test_sweeps_stop_when_the_core_holds_more_than_rd_at_its_sources(tmp_path):
    from hgmodel import bench
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt hg_core vdd vss sp sn outp\nXRD sp sn vss rppd w=2u l=7.45u\n"
                     "X1 outp sp vss vss sg13_lv_nmos w=1u l=1u\n.ends hg_core\n")
    with pytest.raises(ModelError, match="Rd"):
        bench.sweep_decks(tmp_path, "header", cells, {}, [])
    cells.write_text(".subckt hg_pair vdd vss\n.ends hg_pair\n")
    with pytest.raises(ModelError, match="no subcircuit"):
        bench.sweep_decks(tmp_path, "header", cells, {}, [])
    assert not list(tmp_path.glob("*.sp"))


def test_run_all_raises_the_first_failure_in_the_order_given(tmp_path, monkeypatch):
    from hgmodel import spice
    started = []

    def fake_run(path, timeout):
        started.append(path.name)
        if path.name != "good.sp":
            raise SimulationError(f"{path.name}: failed")
        return path.with_suffix(".log")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(SimulationError, match="first.sp"):
        spice.run_all([tmp_path / "good.sp", tmp_path / "first.sp", tmp_path / "second.sp"])
    assert sorted(started) == ["first.sp", "good.sp", "second.sp"]
    assert spice.run_all([tmp_path / "good.sp"]) == [tmp_path / "good.log"]


def test_an_instance_with_m_counts_as_m_fingers(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt hg_pair vdd vss\n"
                     "X0 dp gp sp sp sg13_lv_pmos w=1e-05 l=3e-07 m=4 ad=1p as=1p pd=1u ps=1u pre_layout=0\n"
                     "X1 dp gp sp sp sg13_lv_pmos w=1e-05 l=3e-07 ad=1p as=1p pd=1u ps=1u pre_layout=0\n"
                     ".ends hg_pair\n")
    devices = netlist.subcircuit(cells, "hg_pair")
    found = netlist.gate_instances(devices, "sg13_lv_pmos", "dp", "gp")
    assert found == [(1e-05, 3e-07, 1)] * 5
    assert netlist.instances(devices, "sg13_lv_pmos", "gp", "dp") == [(1e-05, 3e-07, 1)] * 5


def test_fingers_written_either_way_round_are_all_counted(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt hg_pair vdd vss\n"
                     "X0 dp gp sp sp sg13_lv_pmos w=1e-05 l=3e-07\n"
                     "X1 sp gp dp sp sg13_lv_pmos w=1e-05 l=3e-07\n"
                     ".ends hg_pair\n"
                     ".subckt hg_core vdd vss\n"
                     "X2 vss dp dp vss sg13_lv_nmos w=5.6e-07 l=6e-07\n"
                     "X3 dp dp vss vss sg13_lv_nmos w=5.6e-07 l=6e-07\n"
                     "X4 vss gpu outp vss sg13_lv_nmos w=5.6e-07 l=6e-07\n"
                     + "".join(f"X{5 + k} outp gp{k} vss vss sg13_lv_nmos w=5.6e-07 l=6e-07\n" for k in range(1, 6))
                     + ".ends hg_core\n")
    pair = netlist.subcircuit(cells, "hg_pair")
    assert len(netlist.gate_instances(pair, "sg13_lv_pmos", "dp", "gp")) == 2
    groups = netlist.mirror_groups(netlist.subcircuit(cells, "hg_core"))
    assert netlist.fingers(groups["diode"]) == 2 and netlist.fingers(groups["unit"]) == 1
