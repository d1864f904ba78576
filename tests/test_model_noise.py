import math

import pytest

from hgmeas.noise import read_noise_summary
from hgmodel import netlist, noise
from hgmodel.equations import ModelError


def _core_groups(cases):
    return {"xcore": noise.classify_core(netlist.subcircuit(cases / "model_core.spice", "hg_core"))}


def test_core_instances_grouped_by_connection(cases):
    groups = _core_groups(cases)["xcore"]
    assert groups["x1"] == "diodes"
    assert groups["x3"] == "mirrors" and groups["x4"] == "mirrors"
    assert groups["x6"] == "rl"


def test_flicker_parts_of_each_device(cases):
    path = cases / "model_noise_parts.txt"
    _, _, devices = read_noise_summary(path)
    flicker = noise.device_parts(path, devices)
    assert flicker["onoise_n.xcore.x1.nsg13_lv_nmos"] == pytest.approx(1e-12)
    assert flicker["onoise_n.xcore.x6.nr1"] == 0


def test_referred_groups_divide_by_the_transconductance(cases):
    path = cases / "model_noise_parts.txt"
    _, _, devices = read_noise_summary(path)
    groups = noise.referred_groups([(devices, noise.device_parts(path, devices))], 1e-3, _core_groups(cases))
    assert groups["diodes"] == pytest.approx((3e-9, 1e-9))
    assert groups["rl"] == pytest.approx((4e-9, 0.0))
    with pytest.raises(ModelError):
        noise.referred_groups([(devices, {})], 0.0, _core_groups(cases))


def test_device_outside_the_netlist_fails(cases):
    with pytest.raises(ModelError):
        noise.device_group("onoise_n.xcore.x99.nsg13_lv_nmos", _core_groups(cases))
    with pytest.raises(ModelError):
        noise.device_group("onoise_rsp", _core_groups(cases))
    with pytest.raises(ModelError, match="xpair"):
        noise.device_group("onoise_n.xpair.xmp.nsg13_lv_pmos", _core_groups(cases))


PAIR_DEVICES = [
    ("XMPA", ["dp", "gp", "sp", "sp"], "sg13_lv_pmos", {}),
    ("X7", ["dn", "gn", "sn", "sn"], "sg13_lv_pmos", {}),
    ("X8", ["sp", "gp", "dp", "sp"], "sg13_lv_pmos", {}),
    ("XTN", ["sn", "pbias", "vdd", "vdd"], "sg13_lv_pmos", {}),
    ("X12", ["inp", "calb", "gp", "vss"], "sg13_lv_nmos", {}),
    ("XIP", ["calb", "cal", "vdd", "vdd"], "sg13_lv_pmos", {}),
]


def test_pair_instances_grouped_by_connection():
    groups = {"xpair": noise.classify_pair(PAIR_DEVICES)}
    assert noise.device_group("onoise_n.xpair.xmpa.nsg13_lv_pmos", groups) == "pair"
    assert noise.device_group("onoise_n.xpair.x7.nsg13_lv_pmos", groups) == "pair"
    # a finger written with drain and source the other way round
    assert noise.device_group("onoise_n.xpair.x8.nsg13_lv_pmos", groups) == "pair"
    assert noise.device_group("onoise_n.xpair.xtn.nsg13_lv_pmos", groups) == "tails"
    assert noise.device_group("onoise_n.xpair.x12.nsg13_lv_nmos", groups) == "switches"
    assert noise.device_group("onoise_n.xpair.xip.nsg13_lv_pmos", groups) == "switches"
    with pytest.raises(ModelError):
        noise.device_group("onoise_n.xpair.x99.nsg13_lv_pmos", groups)


def test_source_noise_of_fifty_ohm():
    # 4kT * 50 ohm at 27 C is 0.91 nV/rtHz
    assert noise.source_noise(25.0, 27.0) == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 50))
    assert noise.source_noise(25.0, 27.0) == pytest.approx(0.9104e-9, rel=1e-3)
    with pytest.raises(ModelError):
        noise.source_noise(0.0, 27.0)


def test_total_noise_adds_in_power():
    assert noise.total_noise({"a": 3e-9, "b": 4e-9}) == pytest.approx(5e-9)
    with pytest.raises(ModelError):
        noise.total_noise({"a": math.nan})
    with pytest.raises(ModelError):
        noise.total_noise({})


def test_core_fingers_either_way_round():
    devices = [("X20", ["vss", "dp", "dp", "vss"], "sg13_lv_nmos", {}),
               ("X21", ["vss", "gp1", "outp", "vss"], "sg13_lv_nmos", {}),
               ("X22", ["dp", "dn", "vss", "vss"], "sg13_lv_nmos", {})]
    groups = noise.classify_core(devices)
    assert groups == {"x20": "diodes", "x21": "mirrors", "x22": "other"}
