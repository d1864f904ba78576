import pytest

from hgmeas import MeasurementError, device_group, group_noise, read_noise_summary


@pytest.mark.parametrize("name, group", [
    ("onoise_n.xdut.xpair.xmp.nsg13_lv_pmos", "pair"),
    ("ONOISE_N.XDUT.XPAIR.XMN.NSG13_LV_PMOS", "pair"),
    ("onoise_n.xdut.xpair.xtn.nsg13_lv_pmos", "tails"),
    ("onoise_n.xdut.xpair.xsp.nsg13_lv_nmos", "inswitch"),
    ("onoise_n.xdut.xpair.xcn.nsg13_lv_nmos", "inswitch"),
    ("onoise_n.xdut.xpair.xip.nsg13_lv_pmos", "inswitch"),
    ("onoise_n.xdut.xpair.xmpb.nsg13_lv_pmos", "pair"),
    ("onoise_n.xdut.xpair.xtna.nsg13_lv_pmos", "tails"),
    ("onoise_n.xdut.xpair.x17.nsg13_lv_pmos", "input"),
    ("onoise_n.xdut.xpair.xq.nsg13_lv_pmos", "input"),
    ("onoise_n.xdut.xcore.xdn.nsg13_lv_nmos", "diodes"),
    ("onoise_n.xdut.xcore.xup.nsg13_lv_nmos", "mirrors"),
    ("onoise_n.xdut.xcore.xb3p.nsg13_lv_nmos", "mirrors"),
    ("onoise_n.xdut.xcore.xs2.xb1n.nsg13_lv_nmos", "select"),
    ("onoise_n.xdut.xcore.xrd.nr1", "rd"),
    ("onoise_n.xdut.xcore.xrd1.nsg13_lv_nmos", "replica"),
    ("onoise_n.xdut.xcore.xrlp.nr1", "rl"),
    ("onoise_n.xdut.xcore.xrr3.nr1", "replica"),
    ("onoise_r.xdut.xcore.rtest", "core"),
    ("onoise_n.xdut.xcore.x18.nr1", "core"),
    ("onoise_r.xdut.xcmfb.rerr", "cmfb"),
    ("onoise_rsn", "source"),
    ("onoise_n.xrsp.nr1", "other"),
    ("onoise_n.xbcal.xn0.nsg13_lv_nmos", "other"),
])
def test_device_group(name, group):
    assert device_group(name) == group


def test_parts_are_dropped(cases):
    input_density, output_density, devices = read_noise_summary(cases / "noise_amplifier.txt")
    assert output_density / input_density == pytest.approx(3.1103, abs=1e-4)
    assert len(devices) == 229
    assert "onoise_rsp" in devices and "onoise_rsp_thermal" not in devices
    assert not any(name.endswith(("_flicker", " noise")) for name in devices)


def test_top_level_name_that_extends_another(tmp_path):
    # rsp_x has parts of its own, so it is a device and not a part of rsp
    path = tmp_path / "noise.txt"
    path.write_text("frequency = 1e7\ninoise_spectrum = 5e-9\nonoise_rsp = 3e-9\nonoise_rsp_thermal = 3e-9\n"
                    "onoise_rsp_x = 4e-9\nonoise_rsp_x_thermal = 4e-9\nonoise_spectrum = 5e-9\n")
    input_density, output_density, devices = read_noise_summary(path)
    assert devices == {"onoise_rsp": 3e-9, "onoise_rsp_x": 4e-9}
    groups = group_noise(input_density, output_density, devices)
    assert groups["source"] == pytest.approx((3e-9, 36))
    assert groups["other"] == pytest.approx((4e-9, 64))


def test_shares_must_add_up():
    with pytest.raises(MeasurementError, match="add to 64"):
        group_noise(5e-9, 5e-9, {"onoise_rsp_x": 4e-9})
