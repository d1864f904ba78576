import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from hgmeas.cli import main

ROOT = pathlib.Path(__file__).parent.parent


def run_main(capsys, *argv):
    code = main([str(argument) for argument in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figures(capsys, *argv):
    code, out, err = run_main(capsys, *argv)
    assert code == 0, err
    assert err == ""
    result = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def fails(capsys, *argv, message):
    code, out, err = run_main(capsys, *argv)
    assert code == 1
    assert out == ""
    assert message in err


def jittered_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.6, 1.4, int(1.2 * stop / step)))])
    return np.append(t[t < stop], stop)


# gain

GAIN_NAMES = [f"gain_code{code}_db" for code in range(6)] + ["step_error_db"]


@pytest.mark.parametrize("gains, worst", [
    ([0.05, 2.1, 4.0, 6.3, 8.2, 10.1], 0.3),
    ([0.0, 2.35, 4.35, 6.25, 8.15, 10.15], 0.35),
    ([0.0, 1.9, 4.0, 5.95, 8.0, 10.4], 0.4),
])
def test_gain(capsys, tmp_path, write_wrdata, gains, worst):
    path = write_wrdata(tmp_path / "gain.txt", np.arange(6.0), np.array(gains))
    result = figures(capsys, "gain", path)
    assert list(result) == GAIN_NAMES
    assert [result[name] for name in GAIN_NAMES[:6]] == pytest.approx(gains, abs=1e-4)
    assert result["step_error_db"] == pytest.approx(worst, abs=1e-4)


def test_gain_from_echo_lines(capsys, tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("".join(f"{code} {value:g}\n" for code, value in enumerate([-0.1, 1.9, 3.9, 5.7, 7.9, 9.9])))
    result = figures(capsys, "gain", path)
    assert result["gain_code3_db"] == pytest.approx(5.7)
    assert result["step_error_db"] == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("text, message", [
    ("0 0\n1 2\n2 4\n3 6\n4 8\n", "expected 0 to 5"),
    ("0 0\n1 2\n2 4\n3 6\n4 8\n6 10\n", "expected 0 to 5"),
    ("1 0\n2 2\n3 4\n4 6\n5 8\n6 10\n", "expected 0 to 5"),
    ("5 10\n4 8\n3 6\n2 4\n1 2\n0 0\n", "does not increase"),
    ("0 0\n1 2\n2 nan\n3 6\n4 8\n5 10\n", "not finite"),
    ("0 0\n1 2\n2 4.0.1\n3 6\n4 8\n5 10\n", "not a row"),
    ("0 0\n1 2\n2\n3 6\n4 8\n5 10\n", "columns"),
    ("", "no data"),
])
def test_gain_bad_file_fails(capsys, tmp_path, text, message):
    path = tmp_path / "gain.txt"
    path.write_text(text)
    fails(capsys, "gain", path, message=message)


def test_missing_file_fails(capsys, tmp_path):
    for command in ("gain", "ac", "loop"):
        fails(capsys, command, tmp_path / "absent.txt", message="cannot read")


# ac

def test_ac_one_pole(capsys, tmp_path, write_wrdata):
    f = np.logspace(6, 10, 81)
    path = write_wrdata(tmp_path / "ac.txt", f, 3.1623 / (1 + 1j * f / 150e6))
    result = figures(capsys, "ac", path)
    assert list(result) == ["gain_db", "bw_mhz", "peaking_db"]
    assert result["gain_db"] == pytest.approx(20 * math.log10(3.1623 / math.hypot(1, 1 / 150)), abs=1e-4)
    assert result["bw_mhz"] == pytest.approx(150, rel=2e-3)
    assert result["peaking_db"] == 0


def test_ac_from_ngspice(capsys, cases):
    result = figures(capsys, "ac", cases / "rc_ac.txt")
    assert result["gain_db"] == pytest.approx(0, abs=1e-3)
    assert result["bw_mhz"] == pytest.approx(1e-6 / (2 * math.pi * 1e3 * 1e-12), rel=2e-3)


def test_ac_peaked(capsys, tmp_path, write_wrdata):
    f = np.logspace(6, 10, 2001)
    x = 1j * f / 100e6
    path = write_wrdata(tmp_path / "ac.txt", f, 2 / (1 + x + x ** 2), single_scale=True)
    result = figures(capsys, "ac", path)
    assert result["gain_db"] == pytest.approx(20 * math.log10(2 / abs(1 + x[0] + x[0] ** 2)), abs=1e-4)
    assert result["bw_mhz"] == pytest.approx(100 * math.sqrt((1 + math.sqrt(5)) / 2), rel=1e-3)
    assert result["peaking_db"] == pytest.approx(1.2494, abs=2e-3)


def test_ac_bad_input_fails(capsys, tmp_path, write_wrdata, cases):
    f = np.logspace(6, 10, 81)
    fails(capsys, "ac", write_wrdata(tmp_path / "real.txt", f, 1 / f), message="columns")
    fails(capsys, "ac", cases / "rc_ac_two.txt", message="columns")
    high_pass = write_wrdata(tmp_path / "high.txt", f, 1j * f / 1e8 / (1 + 1j * f / 1e8))
    fails(capsys, "ac", high_pass, message="never falls")


# loop

def test_loop_two_poles(capsys, tmp_path, write_wrdata):
    f = np.logspace(2, 10, 801)
    s = 1j * f
    path = write_wrdata(tmp_path / "loop.txt", f, 1000 / ((1 + s / 10e3) * (1 + s / 10e6)))
    result = figures(capsys, "loop", path)
    assert list(result) == ["phase_margin_deg", "unity_gain_mhz", "dc_loop_gain_db"]

    # 1000 / ((1 + j u/1e4)(1 + j u/1e7)) has |T| = 1 at u = 7.86151 MHz
    unity = math.sqrt((-(1e-8 + 1e-14) + math.sqrt((1e-8 + 1e-14) ** 2 + 4e-22 * (1e6 - 1))) / 2e-22)
    assert result["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert result["unity_gain_mhz"] == pytest.approx(7.8615, rel=1e-3)
    margin = 180 - math.degrees(math.atan(unity / 1e4) + math.atan(unity / 1e7))
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert result["dc_loop_gain_db"] == pytest.approx(60, abs=1e-3)


def test_loop_below_unity_fails(capsys, tmp_path, write_wrdata):
    f = np.logspace(2, 10, 801)
    path = write_wrdata(tmp_path / "loop.txt", f, 0.8 / (1 + 1j * f / 1e6))
    fails(capsys, "loop", path, message="not above 1")


# step

KICK_DELAY = 0.5e-9
RAMP_DELAY = 1.5e-9


def steps_record(levels, peaks, changes, stop=700e-9):
    """vdiff stepping between levels 1.5 ns after each change, passing each new level by its peak."""
    starts = [change + RAMP_DELAY for change in changes]
    breakpoints = starts + [start + 1e-9 for start in starts] + [change + KICK_DELAY for change in changes]
    t = np.union1d(jittered_grid(stop, 0.2e-9, seed=6), breakpoints)
    v = np.full(t.shape, levels[0])
    for before, after, peak, start in zip(levels, levels[1:], peaks, starts):
        top = after + math.copysign(peak, after - before)
        ramp = before + (top - before) * (t - start) / 1e-9
        decay = after + (top - after) * np.exp(-(t - start - 1e-9) / 2e-9)
        v = np.where(t < start, v, np.where(t < start + 1e-9, ramp, decay))
    return t, v


def kicks(t, changes, sizes):
    """A narrow pulse of each size 0.5 ns after its change, before the ramp starts."""
    pulses = np.zeros_like(t)
    for change, size in zip(changes, sizes):
        pulses += size * np.exp(-0.5 * ((t - change - KICK_DELAY) / 0.1e-9) ** 2)
    return pulses


STEP_CHANGES = [100e-9, 400e-9]
STEP_OPTIONS = ["--changes", "100e-9,400e-9", "--end", "700e-9"]
STEP_NAMES = ["overshoot_mv", "against_mv", "cm_step_mv", "step_final_mv_0", "step_final_mv_1"]


@pytest.mark.parametrize("levels, peaks, dips, common_mode_kicks", [
    ([0.10, 0.15, 0.12], [0.002, 0.004], [0.0006, 0.0011], [0.004, -0.009]),
    ([0.10, 0.15, 0.12], [0.004, 0.002], [0.0011, 0.0006], [-0.009, 0.004]),
    ([-0.10, -0.15, -0.12], [0.0035, 0.001], [0.0002, 0.0013], [0.0075, 0.003]),
])
def test_step(capsys, tmp_path, write_wrdata, levels, peaks, dips, common_mode_kicks):
    t, vdiff = steps_record(levels, peaks, STEP_CHANGES)
    # each dip moves vdiff against its step before the ramp starts
    directions = [math.copysign(1, after - before) for before, after in zip(levels, levels[1:])]
    vdiff = vdiff - kicks(t, STEP_CHANGES, [dip * direction for dip, direction in zip(dips, directions)])
    common_mode = 0.45 + kicks(t, STEP_CHANGES, common_mode_kicks)
    path = write_wrdata(tmp_path / "step.txt", t, vdiff, common_mode)
    result = figures(capsys, "step", path, *STEP_OPTIONS)
    assert list(result) == STEP_NAMES
    assert result["overshoot_mv"] == pytest.approx(1e3 * max(peaks), abs=1e-4)
    assert result["against_mv"] == pytest.approx(1e3 * max(dips), abs=1e-4)
    assert result["cm_step_mv"] == pytest.approx(1e3 * max(map(abs, common_mode_kicks)), abs=1e-4)
    assert result["step_final_mv_0"] == pytest.approx(1e3 * levels[1], abs=1e-4)
    assert result["step_final_mv_1"] == pytest.approx(1e3 * levels[2], abs=1e-4)


def test_step_common_mode_from_level_before_each_change(capsys, tmp_path, write_wrdata):
    # After the first change the common mode kicks 3 mV up, then settles 6 mV down for good.
    # Measured from the settled level, that kick would read 9 mV.
    t, vdiff = steps_record([0.10, 0.15, 0.12], [0.002, 0.004], STEP_CHANGES)
    common_mode = 0.45 - 0.006 * (t >= 110e-9) + kicks(t, STEP_CHANGES, [0.003, 0.002])
    path = write_wrdata(tmp_path / "step.txt", t, vdiff, common_mode, single_scale=True)
    result = figures(capsys, "step", path, *STEP_OPTIONS)
    assert result["cm_step_mv"] == pytest.approx(6, abs=1e-4)
    assert result["against_mv"] == 0


@pytest.mark.parametrize("options, message", [
    (["--changes", "400e-9,100e-9", "--end", "700e-9"], "do not increase"),
    (["--changes", "100e-9,400e-9", "--end", "300e-9"], "do not increase"),
    (["--changes", "2e-9", "--end", "300e-9"], "outside the record"),
    (["--changes", "100e-9", "--end", "900e-9"], "outside the record"),
    (["--changes", "100n", "--end", "700e-9"], "not a number"),
    (["--changes", "100e-9,nan", "--end", "700e-9"], "not finite"),
    (["--changes", "100e-9"], "required"),
])
def test_step_bad_options_fail(capsys, tmp_path, write_wrdata, options, message):
    t, vdiff = steps_record([0.10, 0.15, 0.12], [0.002, 0.004], STEP_CHANGES)
    path = write_wrdata(tmp_path / "step.txt", t, vdiff, np.full(t.shape, 0.45))
    fails(capsys, "step", path, *options, message=message)


def test_step_bad_file_fails(capsys, tmp_path, write_wrdata):
    t, vdiff = steps_record([0.10, 0.15, 0.12], [0.002, 0.004], STEP_CHANGES)
    common_mode = np.full(t.shape, 0.45)
    fails(capsys, "step", write_wrdata(tmp_path / "one.txt", t, vdiff), *STEP_OPTIONS,
          message="vector(s)")
    fails(capsys, "step", tmp_path / "absent.txt", *STEP_OPTIONS, message="cannot read")
    common_mode[500] = np.inf
    fails(capsys, "step", write_wrdata(tmp_path / "inf.txt", t, vdiff, common_mode), *STEP_OPTIONS,
          message="not finite")
    path = write_wrdata(tmp_path / "cut.txt", t, vdiff, np.full(t.shape, 0.45))
    lines = path.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    fails(capsys, "step", path, *STEP_OPTIONS, message="columns")


# run

RUN_FREQ = 10e6
RUN_AMPLITUDE = 0.05
RUN_WINDOWS = [(400e-9, 700e-9), (700e-9, 1000e-9), (1000e-9, 1300e-9), (1300e-9, 1600e-9)]
RUN_OPTIONS = ["--freq", "10e6", "--amplitude", "0.05", "--vdd", "1.2"]


def run_record(gains_db, done_rise=300e-9, done=None):
    t = jittered_grid(1.7e-6, 1e-9, seed=7)
    amplitude = np.zeros_like(t)
    for gain, (start, stop) in zip(gains_db, RUN_WINDOWS):
        amplitude[(t >= start) & (t < stop)] = RUN_AMPLITUDE * 10 ** (gain / 20)
    vdiff = amplitude * np.sin(2 * np.pi * RUN_FREQ * t)
    if done is None:
        done = np.clip((t - done_rise) / 1e-9, 0, 1) * 1.2
    return t, vdiff, done


def windows_option(windows):
    return ",".join(f"{start:g}:{stop:g}" for start, stop in windows)


@pytest.mark.parametrize("gains, worst", [
    ([0.0, 2.1, 4.0, 6.3], 0.3),
    ([0.3, 2.05, 4.15, 6.15], 0.25),
])
def test_run(capsys, tmp_path, write_wrdata, gains, worst):
    t, vdiff, done = run_record(gains)
    path = write_wrdata(tmp_path / "run.txt", t, vdiff, done)
    result = figures(capsys, "run", path, *RUN_OPTIONS, "--windows", windows_option(RUN_WINDOWS))
    assert list(result) == [f"gain_code{index}_db" for index in range(4)] + ["step_error_db"]
    assert [result[f"gain_code{index}_db"] for index in range(4)] == pytest.approx(gains, abs=2e-3)
    assert result["step_error_db"] == pytest.approx(worst, abs=3e-3)


def test_run_window_before_done_fails(capsys, tmp_path, write_wrdata):
    t, vdiff, done = run_record([0.0, 2.0, 4.0, 6.0], done_rise=500e-9)
    path = write_wrdata(tmp_path / "run.txt", t, vdiff, done)
    fails(capsys, "run", path, *RUN_OPTIONS, "--windows", windows_option(RUN_WINDOWS),
          message="before done rose")
    # done crosses 0.6 V at 500.5 ns
    later = [(501e-9, 701e-9), (701e-9, 1001e-9)]
    fails(capsys, "run", path, *RUN_OPTIONS, "--windows", "500.2e-9:700e-9,701e-9:1001e-9",
          message="before done rose")
    assert figures(capsys, "run", path, *RUN_OPTIONS, "--windows", windows_option(later))


@pytest.mark.parametrize("done, message", [
    (lambda t: np.zeros_like(t), "never rises"),
    (lambda t: np.full(t.shape, 0.59), "never rises"),
    (lambda t: np.full(t.shape, 1.2), "high at the start"),
    (lambda t: np.where((t > 300e-9) & (t < 1.2e-6), 1.2, 0.0), "falls again"),
])
def test_run_bad_done_fails(capsys, tmp_path, write_wrdata, done, message):
    t, vdiff, _ = run_record([0.0, 2.0, 4.0, 6.0])
    path = write_wrdata(tmp_path / "run.txt", t, vdiff, done(t))
    fails(capsys, "run", path, *RUN_OPTIONS, "--windows", windows_option(RUN_WINDOWS), message=message)


@pytest.mark.parametrize("options, message", [
    (["--freq", "10e6", "--amplitude", "0.05", "--vdd", "0", "--windows", "4e-7:7e-7,7e-7:1e-6"], "--vdd"),
    (["--freq", "10e6", "--amplitude", "-0.05", "--vdd", "1.2", "--windows", "4e-7:7e-7,7e-7:1e-6"],
     "--amplitude"),
    (["--freq", "10e6", "--amplitude", "0.05", "--vdd", "1.2", "--windows", "4e-7"], "START:STOP"),
    (["--freq", "10e6", "--amplitude", "0.05", "--vdd", "1.2", "--windows", "4e-7:7e-7"], "two gains"),
    (["--freq", "10e6", "--amplitude", "0.05", "--vdd", "1.2", "--windows", "4e-7:5e-7,5e-7:6e-7"],
     "at least 2"),
    (["--freq", "inf", "--amplitude", "0.05", "--vdd", "1.2", "--windows", "4e-7:7e-7,7e-7:1e-6"],
     "not finite"),
])
def test_run_bad_options_fail(capsys, tmp_path, write_wrdata, options, message):
    t, vdiff, done = run_record([0.0, 2.0, 4.0, 6.0])
    path = write_wrdata(tmp_path / "run.txt", t, vdiff, done)
    fails(capsys, "run", path, *options, message=message)


def test_run_needs_two_vectors(capsys, tmp_path, write_wrdata):
    t, vdiff, _ = run_record([0.0, 2.0, 4.0, 6.0])
    path = write_wrdata(tmp_path / "run.txt", t, vdiff)
    fails(capsys, "run", path, *RUN_OPTIONS, "--windows", windows_option(RUN_WINDOWS), message="columns")


# startup

def startup_record(offset, tau=200e-9, t_from=1e-6):
    t = jittered_grid(5e-6, 2e-9, seed=8)
    vocm = 0.45 * np.clip(t / 0.5e-6, 0, 1)
    common_mode = vocm + offset + 0.1 * np.exp(-np.maximum(t - t_from, 0) / tau)
    difference = 0.05 * (1 + np.sin(2 * np.pi * 3e6 * t))
    return t, common_mode + difference / 2, common_mode - difference / 2, vocm


@pytest.mark.parametrize("offset", [0.002, -0.002])
def test_startup(capsys, tmp_path, write_wrdata, offset):
    t, outp, outn, vocm = startup_record(offset)
    path = write_wrdata(tmp_path / "startup.txt", t, outp, outn, vocm)
    result = figures(capsys, "startup", path, "--from", "1e-6", "--tol", "0.005")
    assert list(result) == ["settle_us", "cm_error_mv"]
    # |offset + 0.1 exp(-x/tau)| falls to 5 mV at x = tau ln(0.1/(5 mV - offset))
    assert result["settle_us"] == pytest.approx(0.2 * math.log(0.1 / (0.005 - offset)), abs=2e-4)
    assert result["cm_error_mv"] == pytest.approx(1e3 * offset, abs=1e-4)


def test_startup_unsettled_fails(capsys, tmp_path, write_wrdata):
    t, outp, outn, vocm = startup_record(0.002)
    path = write_wrdata(tmp_path / "startup.txt", t, outp, outn, vocm, single_scale=True)
    fails(capsys, "startup", path, "--from", "1e-6", "--tol", "0.001", message="end of the record")
    fails(capsys, "startup", path, "--from", "6e-6", "--tol", "0.005", message="outside the record")
    fails(capsys, "startup", path, "--from", "1e-6", "--tol", "-0.005", message="positive")


def test_startup_needs_three_vectors(capsys, tmp_path, write_wrdata):
    t, outp, outn, _ = startup_record(0.002)
    path = write_wrdata(tmp_path / "startup.txt", t, outp, outn)
    fails(capsys, "startup", path, "--from", "1e-6", "--tol", "0.005", message="vector(s)")


# noise

NOISE_GROUPS = ["pair", "tails", "inswitch", "input", "diodes", "mirrors", "select", "rd", "rl", "replica",
                "core", "cmfb", "source", "other"]
NOISE_NAMES = ["vn_nv"] + [f"noise_{group}_{unit}" for group in NOISE_GROUPS for unit in ("nv", "pct")]

# output densities in V/rtHz, pair 12 nV (9.6 and 7.2), diodes 9 nV, source 8 nV, total 17 nV
NOISE_DEVICES = [
    "onoise_n.xdut.xpair.xmp.nsg13_lv_pmos = 9.6e-09",
    "onoise_n.xdut.xpair.xmp.nsg13_lv_pmos_flicker = 0",
    "onoise_n.xdut.xpair.xmp.nsg13_lv_pmos_flicker = 5.0e-09",
    "onoise_n.xdut.xpair.xmp.nsg13_lv_pmos_idid = 8.2e-09",
    "onoise_n.xdut.xpair.xmn.nsg13_lv_pmos = 7.2e-09",
    "onoise_n.xdut.xcore.xdp.nsg13_lv_nmos = 9.0e-09",
    "onoise_n.xdut.xcore.xdp.nsg13_lv_nmos_idid = 9.0e-09",
    "onoise_rsp = 8.0e-09",
    "onoise_rsp_thermal = 8.0e-09",
]


def noise_summary(path, devices=NOISE_DEVICES, gain=2.5, output=17e-9):
    lines = ["frequency = 1.0e+07", f"inoise_spectrum = {output / gain:.10e}", *devices,
             f"onoise_spectrum = {output:.10e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("devices", [NOISE_DEVICES, NOISE_DEVICES[::-1]])
def test_noise_three_groups(capsys, tmp_path, devices):
    result = figures(capsys, "noise", noise_summary(tmp_path / "noise.txt", devices))
    assert list(result) == NOISE_NAMES
    expected = {"vn_nv": 6.8, "noise_pair_nv": 4.8, "noise_diodes_nv": 3.6, "noise_source_nv": 3.2,
                "noise_pair_pct": 14400 / 289, "noise_diodes_pct": 8100 / 289,
                "noise_source_pct": 6400 / 289}
    for name in NOISE_NAMES:
        assert result[name] == pytest.approx(expected.get(name, 0), abs=1e-4), name


def test_noise_from_amplifier(capsys, cases):
    result = figures(capsys, "noise", cases / "noise_amplifier.txt")
    assert list(result) == NOISE_NAMES
    assert result["vn_nv"] == pytest.approx(9.8579, abs=1e-4)
    assert sum(result[f"noise_{group}_pct"] for group in NOISE_GROUPS) == pytest.approx(100, abs=1e-3)
    squares = sum(result[f"noise_{group}_nv"] ** 2 for group in NOISE_GROUPS)
    assert math.sqrt(squares) == pytest.approx(result["vn_nv"], abs=1e-3)
    assert result["noise_diodes_pct"] == pytest.approx(31.9157, abs=1e-4)
    assert result["noise_rd_pct"] == pytest.approx(18.2454, abs=1e-4)
    assert result["noise_other_pct"] == 0
    assert result["noise_core_pct"] == 0


def test_noise_source_resistor_from_ngspice(capsys, cases):
    result = figures(capsys, "noise", cases / "noise_cs.txt")
    # Rsp sits in series with the input, so it refers back as its own sqrt(4kTR) at 27 C
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    assert result["noise_source_nv"] == pytest.approx(1e9 * thermal, abs=1e-3)
    assert result["noise_pair_pct"] + result["noise_source_pct"] + result["noise_other_pct"] == \
        pytest.approx(100, abs=1e-3)


@pytest.mark.parametrize("old, new, message", [
    ("onoise_rsp = 8.0e-09", "onoise_rsp 8.0e-09", "not a line"),
    ("onoise_rsp = 8.0e-09", "onoise_rsp = 8.0e-09 V", "not a line"),
    ("frequency = 1.0e+07", "Index   frequency       inoise_spectrum", "not a line"),
    ("onoise_rsp = 8.0e-09", "onoise_rsp = nan", "not finite"),
    ("onoise_rsp = 8.0e-09", "onoise_rsp = 8.0e-09\nonoise_rsp = 8.0e-09", "appears 2 times"),
    ("onoise_rsp = 8.0e-09", "onoise_rsp = -8.0e-09", "negative"),
    ("onoise_rsp = 8.0e-09", "onoise_rsp = 0", "add to 77.8"),
    ("onoise_rsp = 8.0e-09", "onoise_rsp = 6.4e-17", "add to 77.8"),
    ("onoise_rsp = 8.0e-09", "onoise_resistor.rsp = 8.0e-09", "device letter"),
    ("frequency = 1.0e+07\n", "", "no frequency"),
    ("inoise_spectrum = 6.8000000000e-09\n", "", "no inoise_spectrum"),
    ("onoise_spectrum = 1.7000000000e-08\n", "", "no onoise_spectrum"),
    ("inoise_spectrum = 6.8000000000e-09", "inoise_spectrum = 4.624e-17", "V^2/Hz"),
])
def test_noise_bad_file_fails(capsys, tmp_path, old, new, message):
    path = noise_summary(tmp_path / "noise.txt")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    fails(capsys, "noise", path, message=message)


def test_noise_bad_case_fails(capsys, tmp_path, cases):
    fails(capsys, "noise", cases / "noise_cs_sqr.txt", message="V^2/Hz")
    fails(capsys, "noise", noise_summary(tmp_path / "noise.txt", devices=[]), message="no device")
    fails(capsys, "noise", tmp_path / "absent.txt", message="cannot read")


# as run by a testbench's post script

def test_module_entry_point(cases):
    done = subprocess.run([sys.executable, "-m", "hgmeas", "ac", str(cases / "rc_ac.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines()[1].startswith("bw_mhz = 159.")


@pytest.mark.parametrize("argv", [[], ["bode"], ["ac"], ["ac", "absent.txt"], ["noise", "absent.txt"]])
def test_module_entry_point_fails(argv):
    done = subprocess.run([sys.executable, "-m", "hgmeas", *argv],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("hgmeas: ")
