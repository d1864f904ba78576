import numpy as np
import pytest

from hgmeas import MeasurementError, bandwidth, read_wrdata, settle_time

TAU = 1e-9
RAMP = 0.2e-9


# files written by ngspice itself

def test_transient_layouts_agree(cases):
    t, (vin, vout) = read_wrdata(cases / "rc_tran_two.txt", vectors=2)
    t_single, (vin_single, vout_single) = read_wrdata(cases / "rc_tran_two_single.txt", vectors=2)
    assert np.array_equal(t, t_single)
    assert np.array_equal(vin, vin_single)
    assert np.array_equal(vout, vout_single)
    assert t[0] == 0 and t[-1] == pytest.approx(6e-9)
    assert vin[-1] == pytest.approx(1.0)


def test_transient_known_answer(cases):
    # A 0.2 ns ramp from 1 ns into a 1 ns RC, so after the ramp out trails 1 V by
    # (tau/ramp)(exp(ramp/tau) - 1) exp(-(t - 1 ns)/tau).
    t, (vin, vout) = read_wrdata(cases / "rc_tran_two.txt", vectors=2)
    lag = (TAU / RAMP) * (np.exp(RAMP / TAU) - 1)
    assert vout[-1] == pytest.approx(1 - lag * np.exp(-(6e-9 - 1e-9) / TAU), abs=2e-4)
    expected = 1e-9 + TAU * np.log(lag / 0.05)
    assert settle_time(t, vout, 1.0, 0.05, 1e-9) == pytest.approx(expected, rel=0.01)


def test_complex_vector(cases):
    f, (vout,) = read_wrdata(cases / "rc_ac.txt", complex_values=True)
    assert f[0] == pytest.approx(1e6) and f[-1] == pytest.approx(1e10)
    assert np.iscomplexobj(vout)
    assert vout[0].imag < 0
    corner, peaking_db = bandwidth(f, vout)
    assert corner == pytest.approx(1 / (2 * np.pi * 1e3 * 1e-12), rel=2e-3)
    assert peaking_db == pytest.approx(0, abs=1e-6)


def test_two_complex_vectors(cases):
    f, (vout, vin) = read_wrdata(cases / "rc_ac_two.txt", vectors=2, complex_values=True)
    assert np.allclose(vin, 1)
    assert abs(vout[-1]) < 0.05


# layouts

def test_single_and_repeated_scale(tmp_path, write_wrdata):
    t = np.array([0.0, 1e-9, 2.5e-9])
    first = np.array([0.1, 0.2, 0.3])
    second = np.array([-1.0, -2.0, -3.0])
    for single in (False, True):
        path = write_wrdata(tmp_path / f"two_{single}.txt", t, first, second, single_scale=single)
        scale, (a, b) = read_wrdata(path, vectors=2)
        assert np.allclose(scale, t) and np.allclose(a, first) and np.allclose(b, second)


def test_header_line(tmp_path, write_wrdata):
    f = np.array([1e6, 1e7])
    path = write_wrdata(tmp_path / "named.txt", f, np.array([1 + 2j, 3 - 4j]),
                        names=["frequency", "v(out)", "v(out)"])
    _, (value,) = read_wrdata(path, complex_values=True)
    assert np.allclose(value, [1 + 2j, 3 - 4j])


def test_wrong_layout_fails(tmp_path, write_wrdata):
    t = np.array([0.0, 1.0, 2.0])
    path = write_wrdata(tmp_path / "two.txt", t, t, t)
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(path, vectors=1)
    with pytest.raises(MeasurementError, match="repeats the scale"):
        read_wrdata(path, vectors=3)
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(path, complex_values=True)


def test_header_width_mismatch_fails(tmp_path, write_wrdata):
    path = write_wrdata(tmp_path / "named.txt", np.array([0.0, 1.0]), np.array([1.0, 2.0]),
                        names=["time", "v(a)", "v(b)"])
    with pytest.raises(MeasurementError, match="names"):
        read_wrdata(path)


def test_repeated_scales_must_match(tmp_path):
    path = tmp_path / "scales.txt"
    path.write_text(" 0 1 0 5\n 1 2 1.5 6\n 2 3 2 7\n")
    with pytest.raises(MeasurementError, match="scale in column 3"):
        read_wrdata(path, vectors=2)


# broken files

@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("\n\n", "no data"),
    ("# comment only\n", "no data"),
    (" time v(out)\n", "no data"),
    (" 0 1\n", "single row"),
    (" 0 1\n 1 2\n 2 oops\n", ":3: not a row"),
    (" 0 1\n 1 2 3\n 2 3\n", ":2: 3 columns"),
    (" 0 1\n 1\n", ":2: 1 columns"),
    (" 0 1\n 1 nan\n 2 3\n", ":2: value is not finite"),
    (" 0 1\n 1 -inf\n 2 3\n", ":2: value is not finite"),
    (" 0 1\n 2 2\n 1 3\n", ":3: scale does not increase"),
    (" 0 1\n 1 2\n 1 3\n", ":3: scale does not increase"),
    (" 0 1\n time v(out)\n 1 3\n", ":2: not a row"),
    (" 0 1 2 3\n 1 2 3 4\n", "columns"),
])
def test_broken_file_fails(tmp_path, text, message):
    path = tmp_path / "broken.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"\x00\xff\xfe binary")
    with pytest.raises(MeasurementError):
        read_wrdata(path)
