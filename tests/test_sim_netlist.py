import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import sim_netlist  # noqa: E402


def test_devices_on_one_net_are_left_out(cases):
    text, dropped, fingers, devices = sim_netlist.simulation_netlist((cases / "extracted_dummies.spice").read_text())
    names = [line.split()[0] for line in text.splitlines() if line and line[0] in "XRC"]
    assert dropped == 4
    assert (fingers, devices) == (3, 3)
    assert names == ["Rfloat0", "X0", "X2", "X6", "Cw0", "Cw1"]
    assert text.startswith("* hg_test, extracted by Magic\n.subckt hg_test vdd vss dp outp\n")
    assert text.endswith(".ends hg_test\n")


@pytest.mark.parametrize("line, expected", [
    ("X1 vss vss vss vss sg13_lv_nmos w=0.56u l=0.6u", True),
    ("X1 vss vss vss vss sg13_lv_nmos", True),
    ("X1 dp dp vss vss sg13_lv_nmos w=0.56u l=0.6u", False),
    ("X1 vss dp vss vss sg13_lv_nmos w=0.56u l=0.6u", False),
    ("X1 vss vss vss dp sg13_lv_nmos w=0.56u l=0.6u", False),
    ("X4 vss vss vss rppd w=2u l=7.45u", True),
    ("X4 vss outp vss rppd w=2u l=7.45u", False),
    ("Cw1 vss vss 1e-16", False),
    (".ends hg_test", False),
])
def test_inert(line, expected):
    assert sim_netlist.inert(line.split()) == expected


def test_instance_without_nets_fails():
    with pytest.raises(sim_netlist.NetlistError, match="X9"):
        sim_netlist.inert(["X9", "w=1u"])


def test_continued_line_fails(cases):
    text = (cases / "extracted_dummies.spice").read_text().replace(" pre_layout=0\nX2", "\n+ pre_layout=0\nX2", 1)
    with pytest.raises(sim_netlist.NetlistError, match="continued"):
        sim_netlist.simulation_netlist(text)


def test_netlist_must_hold_one_block(cases):
    with pytest.raises(sim_netlist.NetlistError, match="0 subcircuits"):
        sim_netlist.simulation_netlist("* empty\n")
    text = (cases / "extracted_dummies.spice").read_text()
    with pytest.raises(sim_netlist.NetlistError, match="2 subcircuits"):
        sim_netlist.simulation_netlist(text + text)


def test_command_writes_the_netlist_and_fails_on_a_missing_file(cases, tmp_path, capsys):
    out = tmp_path / "hg_test.sim.spice"
    assert sim_netlist.main([str(cases / "extracted_dummies.spice"), str(out)]) == 0
    written = out.read_text()
    assert written.splitlines()[0].startswith("* written by tools/sim_netlist.py from ")
    assert "X1 " not in written and "X2 " in written
    assert "4 devices tied to one net left out, 3 fingers written as 3 instances with the multiplier m" in written
    assert sim_netlist.main([str(tmp_path / "missing.spice"), str(out)]) == 1
    assert "missing.spice" in capsys.readouterr().err


def test_parallel_fingers_become_one_device(cases):
    text, dropped, fingers, devices = sim_netlist.simulation_netlist((cases / "extracted_fingers.spice").read_text())
    lines = {line.split()[0]: line for line in text.splitlines() if line and line[0] in "XC"}
    assert (dropped, fingers, devices) == (1, 6, 4)
    # X0, X1 (drain and source the other way round) and X2 share nets and size
    assert lines["X0"] == ("X0 dp g vss vss sg13_lv_nmos w=5.6e-07 l=6e-07 m=3 ad=2e-13 as=2.33333e-13 "
                           "pd=2e-06 ps=2.33333e-06 pre_layout=0")
    assert "X1" not in lines and "X2" not in lines
    # another width, another model, another drain: devices of their own, as written
    source = (cases / "extracted_fingers.spice").read_text().splitlines()
    for name in ("X3", "X4", "X5"):
        assert lines[name] in source
    # a device that already has ng, the resistors and the capacitor stay as written
    assert lines["X6"] == "X6 dp g vss vss sg13_lv_nmos w=0.56u l=0.6u ng=2"
    assert "X7" in lines and "X8" in lines and "C0" in lines
    assert list(lines) == ["X0", "X3", "X4", "X5", "X6", "X7", "X8", "C0"]


@pytest.mark.parametrize("text, value", [("0.19p", 0.19e-12), ("1.8u", 1.8e-6), ("2e-6", 2e-6), ("7", 7.0),
                                         ("-1.5n", -1.5e-9), (".5f", 0.5e-15)])
def test_number(text, value):
    assert sim_netlist.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.8x", "u", "1.8um", ""])
def test_number_that_is_not_one_fails(text):
    with pytest.raises(sim_netlist.NetlistError):
        sim_netlist.number(text)


def test_parameter_without_value_fails():
    with pytest.raises(sim_netlist.NetlistError, match="X3"):
        sim_netlist.finger("X3 dp g vss vss sg13_lv_nmos w=1u l".split())
