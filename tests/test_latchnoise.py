import math

import numpy as np
import pytest

from hgmeas import MeasurementError
from hgmeas.cli import main
from hgmeas.latchnoise import (
    instance_of,
    integration_time,
    latch_density,
    white_spread,
    white_window_noise,
    window_noise,
)

FREQUENCY = np.logspace(5, 11, 121)


def test_white_window_noise_is_density_over_twice_the_window():
    # 10 nV/rtHz over 1 ns: sqrt(1e-16 / 2e-9) = 223.6 uV, and S/T would give 316 uV
    assert white_window_noise(10e-9, 1e-9) == pytest.approx(223.607e-6, rel=1e-4)


def test_window_noise_of_white_density_matches_the_formula():
    density = np.full_like(FREQUENCY, 10e-9)
    assert window_noise(FREQUENCY, density, 1e-9, 1e5) == pytest.approx(
        white_window_noise(10e-9, 1e-9), rel=0.005)


def test_window_noise_of_a_slow_pole_is_its_whole_noise():
    # a 10 MHz pole well inside a 0.1 ns window keeps S0 pi fc / 2, less the band below 100 kHz
    pole = 10e6
    density = 10e-9 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    expected = 10e-9 * math.sqrt(math.pi * pole / 2 - 1e5)
    assert window_noise(FREQUENCY, density, 0.1e-9, 1e5) == pytest.approx(expected, rel=0.01)


def test_window_noise_halves_with_four_times_the_window():
    density = np.full_like(FREQUENCY, 10e-9)
    short = window_noise(FREQUENCY, density, 0.5e-9, 1e5)
    long = window_noise(FREQUENCY, density, 2e-9, 1e5)
    assert short / long == pytest.approx(2, rel=0.01)


@pytest.mark.parametrize("frequency, density, lowest, message", [
    (FREQUENCY[::-1], np.full(121, 1e-9), 1e6, "do not rise"),
    (FREQUENCY, np.full(121, -1e-9), 1e6, "negative"),
    (FREQUENCY, np.full(121, 1e-9), 1e4, "outside"),
    (FREQUENCY[:60], np.full(60, 1e-9), 1e6, "ends at"),
    (FREQUENCY, np.full(120, 1e-9), 1e6, "one row"),
])
def test_window_noise_rejects_a_bad_spectrum(frequency, density, lowest, message):
    with pytest.raises(MeasurementError, match=message):
        window_noise(frequency, density, 1e-9, lowest)


def test_integration_time():
    assert integration_time(1.25e-9, 2.15e-9) == pytest.approx(0.9e-9)
    with pytest.raises(MeasurementError, match="not after"):
        integration_time(2.15e-9, 1.25e-9)
    with pytest.raises(MeasurementError, match="not a time"):
        integration_time(float("nan"), 2e-9)


@pytest.mark.parametrize("name, instance", [
    ("onoise_n.xlatch.xipa.nsg13_lv_pmos", "xlatch"),
    ("ONOISE_N.XLATCH.XINA.NSG13_LV_PMOS", "xlatch"),
    ("onoise_n.xrp1.nr1", "xrp1"),
    ("onoise_rsp", "rsp"),
])
def test_instance_of(name, instance):
    assert instance_of(name) == instance


def test_latch_density_leaves_the_feed_out():
    # latch 3 pA/rtHz and feed 4 pA/rtHz into 1 mS: 3 nV/rtHz, not 5 or 4
    devices = {"onoise_n.xlatch.xipa.nsg13_lv_pmos": 3e-12, "onoise_n.xrp1.nr1": 4e-12}
    assert latch_density(5e-12, devices, 1e-3) == pytest.approx(3e-9)
    swapped = {"onoise_n.xlatch.xipa.nsg13_lv_pmos": 4e-12, "onoise_n.xrp1.nr1": 3e-12}
    assert latch_density(5e-12, swapped, 1e-3) == pytest.approx(4e-9)


def test_latch_density_needs_every_device_and_a_gain():
    devices = {"onoise_n.xlatch.xipa.nsg13_lv_pmos": 3e-12}
    with pytest.raises(MeasurementError, match="add to"):
        latch_density(5e-12, devices, 1e-3)
    with pytest.raises(MeasurementError, match="not positive"):
        latch_density(3e-12, devices, 0.0)
    with pytest.raises(MeasurementError, match="no device"):
        latch_density(4e-12, {"onoise_n.xrp1.nr1": 4e-12}, 1e-3)


def test_white_spread():
    density = np.where(FREQUENCY < 1e8, 1.1e-9, 1e-9)
    assert white_spread(FREQUENCY, density, 1e8, 1e-9) == pytest.approx(0.21, abs=1e-6)
    with pytest.raises(MeasurementError, match="does not cover"):
        white_spread(FREQUENCY[FREQUENCY > 2e8], density[FREQUENCY > 2e8], 1e8, 1e-9)


# the command on files laid out as the bench writes them

def write_bench(folder, write_wrdata, t_end="2.15e-09", latch=3e-12, amplifier=20e-9):
    (folder / "latch_timing.txt").write_text(
        f"t_start = 1.25e-09\nt_end = {t_end}\nt_decide = 3.95e-09\n")
    (folder / "latch_gain.txt").write_text("gm_pins = 1.0e-03\n")
    (folder / "latch_parts.txt").write_text(
        "frequency = 1.0e+08\ninoise_spectrum = 5.0e-09\n"
        f"onoise_n.xlatch.xipa.nsg13_lv_pmos = {latch:e}\n"
        f"onoise_n.xlatch.xipa.nsg13_lv_pmos_idid = {latch:e}\n"
        "onoise_n.xrp1.nr1 = 4.0e-12\n"
        f"onoise_spectrum = {math.hypot(latch, 4e-12):e}\n")
    write_wrdata(folder / "latch_spectrum.txt", FREQUENCY, np.full_like(FREQUENCY, 5e-12))
    pole = 100e6
    write_wrdata(folder / "amp_spectrum.txt", FREQUENCY,
                 amplifier / np.sqrt(1 + (FREQUENCY / pole) ** 2))
    return [folder / name for name in ("latch_timing.txt", "latch_gain.txt", "latch_parts.txt",
                                       "latch_spectrum.txt", "amp_spectrum.txt")]


def run(capsys, files):
    code = main(["latchnoise", *map(str, files), "--from", "1e6"])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err


def test_command_known_answer(tmp_path, capsys, write_wrdata):
    code, figures, err = run(capsys, write_bench(tmp_path, write_wrdata))
    assert code == 0, err
    assert figures["t_int_ns"] == pytest.approx(0.9)
    assert figures["t_decide_ns"] == pytest.approx(2.7)
    assert figures["latch_density_nv"] == pytest.approx(3.0, rel=1e-4)
    assert figures["latch_noise_uv"] == pytest.approx(3e-9 / math.sqrt(1.8e-9) * 1e6, rel=1e-4)
    # a 100 MHz pole inside a 0.9 ns window: nearly all of S0 pi fc / 2, a little less
    whole = 20e-9 * math.sqrt(math.pi * 100e6 / 2) * 1e6
    assert 0.85 * whole < figures["amp_noise_uv"] < whole
    assert figures["decision_noise_uv"] == pytest.approx(
        math.hypot(figures["latch_noise_uv"], figures["amp_noise_uv"]), rel=1e-4)


@pytest.mark.parametrize("change, message", [
    ({"t_end": "1.0e-09"}, "not after"),
    ({"t_end": "garbled"}, "not a number"),
    ({"latch": 0.0}, "no device"),
])
def test_command_fails_on_bad_input(tmp_path, capsys, write_wrdata, change, message):
    code, _, err = run(capsys, write_bench(tmp_path, write_wrdata, **change))
    assert code == 1
    assert message in err


def test_command_fails_on_a_missing_file(tmp_path, capsys, write_wrdata):
    files = write_bench(tmp_path, write_wrdata)
    files[4].unlink()
    code, _, err = run(capsys, files)
    assert code == 1
    assert "cannot read" in err


def test_command_fails_when_the_latch_is_not_white(tmp_path, capsys, write_wrdata):
    files = write_bench(tmp_path, write_wrdata)
    write_wrdata(files[3], FREQUENCY, np.where(FREQUENCY < 1e8, 10e-12, 5e-12))
    code, _, err = run(capsys, files)
    assert code == 1
    assert "not white" in err
