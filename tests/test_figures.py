import math

import numpy as np
import pytest

from hgmeas import (
    MeasurementError,
    against,
    bandwidth,
    excursion,
    overshoot,
    phase_margin,
    settle_time,
    settling_time,
    step_error_db,
    step_levels,
    time_average,
    tone_amplitude,
)

FREQ = 10e6


def jittered_grid(stop, step, seed=1):
    """Time points from 0 to stop, each step varied by up to 40 % either way."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.4, int(1.2 * stop / step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < stop], stop)


# tone amplitude

def test_tone_on_jittered_grid():
    t = jittered_grid(1e-6, 2.5e-9)
    v = 0.45 + 0.0789 * np.cos(2 * np.pi * FREQ * t + 0.7) + 0.00789 * np.cos(6 * np.pi * FREQ * t)
    # 3.75 periods in the window, of which the fit takes 3
    assert tone_amplitude(t, v, FREQ, 130e-9, 505e-9) == pytest.approx(0.0789, rel=1e-4)


def test_tone_follows_its_window():
    t = jittered_grid(1e-6, 2e-9, seed=2)
    amplitude = np.where(t < 500e-9, 0.05, 0.08)
    v = amplitude * np.sin(2 * np.pi * FREQ * t)
    assert tone_amplitude(t, v, FREQ, 100e-9, 500e-9) == pytest.approx(0.05, rel=1e-3)
    assert tone_amplitude(t, v, FREQ, 500e-9, 900e-9) == pytest.approx(0.08, rel=1e-3)


def test_tone_ignores_other_frequency():
    t = jittered_grid(1e-6, 1e-9, seed=3)
    v = 0.1 * np.sin(4 * np.pi * FREQ * t)
    assert tone_amplitude(t, v, FREQ, 0, 1e-6) < 1e-5


@pytest.mark.parametrize("freq, start, stop, message", [
    (FREQ, 100e-9, 250e-9, "1.5 periods"),
    (FREQ, 500e-9, 100e-9, "empty"),
    (FREQ, 800e-9, 1.2e-6, "outside the record"),
    (0.0, 0.0, 1e-6, "positive"),
    (math.nan, 0.0, 1e-6, "not finite"),
])
def test_tone_bad_window_fails(freq, start, stop, message):
    t = jittered_grid(1e-6, 2e-9)
    v = np.sin(2 * np.pi * FREQ * t)
    with pytest.raises(MeasurementError, match=message):
        tone_amplitude(t, v, freq, start, stop)


def test_tone_coarse_record_fails():
    t = np.linspace(0, 1e-6, 51)
    with pytest.raises(MeasurementError, match="too coarse"):
        tone_amplitude(t, np.sin(2 * np.pi * FREQ * t), FREQ, 0, 1e-6)


def test_tone_nan_fails():
    t = jittered_grid(1e-6, 2e-9)
    v = np.sin(2 * np.pi * FREQ * t)
    v[100] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        tone_amplitude(t, v, FREQ, 0, 1e-6)


# step error

@pytest.mark.parametrize("gains, expected", [
    ([0.0, 2.0, 4.0, 6.0, 8.0, 10.0], 0.0),
    ([0.0, 2.25, 4.25, 6.25, 8.35, 10.35], 0.25),
    ([0.0, 2.1, 4.1, 6.1, 8.35, 10.35], 0.25),
    ([0.0, 1.7, 3.9, 5.9, 7.9, 9.9], 0.3),
    ([0.0, 2.2, 4.2, 5.9, 7.9, 9.9], 0.3),
    ([0.0, 2.3, 4.1, 6.1], 0.3),
    ([0.0, 1.8, 3.9, 5.9], 0.2),
    ([10.0, 8.0, 6.0], 4.0),
])
def test_step_error(gains, expected):
    assert step_error_db(gains) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("gains", [[], [1.0], [0.0, math.nan, 4.0], [0.0, math.inf], ["a", "b"], [[0, 2], [4, 6]]])
def test_step_error_bad_input_fails(gains):
    with pytest.raises(MeasurementError):
        step_error_db(gains)


# overshoot

def step_record(initial, final, peak, t_change=50e-9, t_end=250e-9, earlier=None):
    """Step at t_change, reaching final + peak (in the step's direction) 1 ns later, then decaying."""
    t = np.union1d(jittered_grid(300e-9, 0.2e-9, seed=4), [t_change, t_change + 1e-9])
    direction = math.copysign(1, final - initial)
    top = final + direction * peak
    ramp = initial + (top - initial) * (t - t_change) / 1e-9
    decay = final + (top - final) * np.exp(-(t - t_change - 1e-9) / 2e-9)
    v = np.where(t < t_change, initial, np.where(t < t_change + 1e-9, ramp, decay))
    if earlier is not None:
        v = np.where(t < t_change - 10e-9, earlier, v)
    return t, v


@pytest.mark.parametrize("initial, final, peak", [
    (0.10, 0.15, 0.004),
    (0.15, 0.10, 0.003),
    (-0.02, 0.03, 0.0015),
    (0.03, -0.02, 0.0025),
])
def test_overshoot(initial, final, peak):
    t, v = step_record(initial, final, peak)
    assert overshoot(t, v, 50e-9, 250e-9) == pytest.approx(peak, rel=1e-6)
    assert step_levels(t, v, 50e-9, 250e-9) == pytest.approx((initial, final), abs=1e-9)


def test_overshoot_none_when_approaching_from_below():
    t = jittered_grid(300e-9, 0.2e-9)
    v = np.where(t < 50e-9, 0.10, 0.15 - 0.05 * np.exp(-(t - 50e-9) / 5e-9))
    assert overshoot(t, v, 50e-9, 250e-9) == pytest.approx(0, abs=1e-12)


def test_overshoot_initial_value_is_just_before_change():
    # Earlier than 5 ns before the change the output sat above the final value.
    t, v = step_record(0.10, 0.15, 0.004, earlier=0.30)
    assert overshoot(t, v, 50e-9, 250e-9) == pytest.approx(0.004, rel=1e-6)
    with pytest.raises(MeasurementError):
        overshoot(t, v, 50e-9, 250e-9, initial_span=60e-9)


def test_overshoot_final_value_is_end_of_window():
    # A second step after t_end must not move the final value.
    t, v = step_record(0.10, 0.15, 0.004)
    v = np.where(t > 260e-9, 0.5, v)
    assert overshoot(t, v, 50e-9, 250e-9) == pytest.approx(0.004, rel=1e-6)
    assert overshoot(t, v, 50e-9, 250e-9, final_fraction=0.5) == pytest.approx(0.004, rel=1e-6)


@pytest.mark.parametrize("measure", [overshoot, against, excursion])
@pytest.mark.parametrize("t_change, t_end, message", [
    (3e-9, 250e-9, "outside the record"),
    (50e-9, 400e-9, "outside the record"),
    (250e-9, 50e-9, "empty"),
])
def test_bad_window_fails(measure, t_change, t_end, message):
    t, v = step_record(0.10, 0.15, 0.004)
    with pytest.raises(MeasurementError, match=message):
        measure(t, v, t_change, t_end)


def test_overshoot_without_step_fails():
    t = jittered_grid(300e-9, 1e-9)
    with pytest.raises(MeasurementError, match="no step"):
        overshoot(t, np.full(t.shape, 0.1), 50e-9, 250e-9)


# moves against the step

def kick_record(initial, final, kick, t_change=50e-9, earlier=None, later=None):
    """A kick of `kick` 1 ns after t_change, then from 5 ns an exponential move to final."""
    t = np.union1d(jittered_grid(300e-9, 0.1e-9, seed=5), [t_change + 1e-9])
    spike = kick * np.exp(-0.5 * ((t - t_change - 1e-9) / 0.2e-9) ** 2)
    move = (final - initial) * (1 - np.exp(-np.maximum(t - t_change - 5e-9, 0) / 3e-9))
    v = initial + spike + move
    if earlier is not None:
        v = np.where(t < t_change - 10e-9, earlier, v)
    if later is not None:
        v = np.where(t > 260e-9, later, v)
    return t, v


@pytest.mark.parametrize("initial, final, kick, expected", [
    (0.10, 0.15, -0.003, 0.003),
    (0.10, 0.15, 0.003, 0.0),
    (0.15, 0.10, 0.0015, 0.0015),
    (0.15, 0.10, -0.0015, 0.0),
    (-0.03, -0.01, -0.0007, 0.0007),
])
def test_against(initial, final, kick, expected):
    t, v = kick_record(initial, final, kick)
    assert against(t, v, 50e-9, 250e-9) == pytest.approx(expected, abs=1e-9)


def test_against_is_not_overshoot():
    # dips 2 mV first, then passes the final value by 5 mV 40 ns after the change
    t, v = kick_record(0.10, 0.15, -0.002)
    v = v + 0.005 * np.exp(-0.5 * ((t - 90e-9) / 2e-9) ** 2)
    assert against(t, v, 50e-9, 250e-9) == pytest.approx(0.002, abs=1e-9)
    assert overshoot(t, v, 50e-9, 250e-9) == pytest.approx(0.005, abs=1e-5)


def test_against_measures_from_just_before_change():
    t, v = kick_record(0.10, 0.15, -0.003, earlier=0.09, later=0.0)
    assert against(t, v, 50e-9, 250e-9) == pytest.approx(0.003, abs=1e-9)


def test_against_without_step_fails():
    t = jittered_grid(300e-9, 1e-9)
    with pytest.raises(MeasurementError, match="no step"):
        against(t, np.full(t.shape, 0.1), 50e-9, 250e-9)


# excursion

@pytest.mark.parametrize("spike, tail, expected", [
    (0.012, -0.004, 0.012),
    (-0.007, 0.003, 0.007),
    (0.002, -0.005, 0.005),
    (-0.002, 0.0045, 0.0045),
])
def test_excursion(spike, tail, expected):
    t = np.union1d(jittered_grid(300e-9, 0.1e-9, seed=6), [51e-9, 52e-9])
    after = t - 50e-9
    v = 0.45 + spike * np.exp(-0.5 * ((after - 1e-9) / 0.2e-9) ** 2)
    v = v + tail * (after > 1.99e-9) * np.exp(-np.maximum(after - 2e-9, 0) / 10e-9)
    assert excursion(t, v, 50e-9, 250e-9) == pytest.approx(expected, abs=1e-7)


def test_excursion_measures_from_just_before_change():
    # 10 mV off until 10 ns before the change, and 30 mV off after the window
    t, v = kick_record(0.45, 0.45, 0.006, earlier=0.46, later=0.48)
    assert excursion(t, v, 50e-9, 250e-9) == pytest.approx(0.006, abs=1e-9)
    # over 20 ns the mean is 0.455 V, and the flat level after the kick is 5 mV from it
    assert excursion(t, v, 50e-9, 250e-9, initial_span=20e-9) == pytest.approx(0.005, abs=1e-5)


def test_excursion_bad_record_fails():
    t, v = kick_record(0.45, 0.45, 0.006)
    v[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        excursion(t, v, 50e-9, 250e-9)
    with pytest.raises(MeasurementError, match="shape"):
        excursion(t, v[:-1], 50e-9, 250e-9)


# settling

TAU = 100e-9
T_FROM = 1e-6


def settling_record(excursion, target=0.45):
    t = jittered_grid(3e-6, 1e-9, seed=5)
    target = target(t) if callable(target) else np.full(t.shape, target)
    v = target + excursion * np.exp(-np.maximum(t - T_FROM, 0) / TAU)
    return t, v, target


@pytest.mark.parametrize("excursion", [0.1, -0.1])
def test_settle_time(excursion):
    t, v, target = settling_record(excursion)
    expected = T_FROM + TAU * math.log(0.1 / 1e-3)
    assert settle_time(t, v, 0.45, 1e-3, T_FROM) == pytest.approx(expected, rel=1e-4)
    assert settle_time(t, v, target, 1e-3, T_FROM) == pytest.approx(expected, rel=1e-4)


def test_settle_time_follows_moving_target():
    t, v, target = settling_record(0.1, target=lambda t: 0.4 + 0.02 * t / 3e-6)
    expected = T_FROM + TAU * math.log(0.1 / 1e-3)
    assert settle_time(t, v, target, 1e-3, T_FROM) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(MeasurementError, match="end of the record"):
        settle_time(t, v, 0.4, 1e-3, T_FROM)


def test_settle_time_takes_last_exit():
    t, v, _ = settling_record(0.1)
    bump = 0.01 * np.exp(-((t - 2e-6) / 20e-9) ** 2)
    v = v - bump
    # back inside 1 mV once the Gaussian bump falls below it
    expected = 2e-6 + 20e-9 * math.sqrt(math.log(10))
    assert settle_time(t, v, 0.45, 1e-3, T_FROM) == pytest.approx(expected, rel=1e-4)


def test_settle_time_already_settled():
    t, v, _ = settling_record(0.1)
    assert settle_time(t, v, 0.45, 1e-3, 2e-6) == 2e-6


@pytest.mark.parametrize("target, tol, t_from, message", [
    (0.45, 0.0, T_FROM, "positive"),
    (0.45, -1e-3, T_FROM, "positive"),
    (0.45, 1e-3, 4e-6, "outside the record"),
    (0.45, 1e-3, -1e-6, "outside the record"),
    (math.nan, 1e-3, T_FROM, "not finite"),
    (np.zeros(3), 1e-3, T_FROM, "does not match"),
])
def test_settle_time_bad_input_fails(target, tol, t_from, message):
    t, v, _ = settling_record(0.1)
    with pytest.raises(MeasurementError, match=message):
        settle_time(t, v, target, tol, t_from)


# phase margin

def two_pole_loop(gain, pole1, pole2, points_per_decade=100):
    f = np.logspace(2, 10, 8 * points_per_decade + 1)
    s = 2j * np.pi * f
    return f, gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def two_pole_margin(gain, pole1, pole2):
    # |T| = 1 is a quadratic in u = f^2
    a = 1 / (pole1 ** 2 * pole2 ** 2)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    return margin, unity


@pytest.mark.parametrize("gain, pole1, pole2", [
    (1000, 10e3, 10e6),
    (2000, 10e3, 10e6),
    (1000, 10e3, 3e6),
    (31.6, 1e6, 200e6),
])
def test_phase_margin_two_poles(gain, pole1, pole2):
    f, T = two_pole_loop(gain, pole1, pole2)
    margin, unity = two_pole_margin(gain, pole1, pole2)
    measured_margin, measured_unity = phase_margin(f, T)
    assert measured_margin == pytest.approx(margin, abs=0.05)
    assert measured_unity == pytest.approx(unity, rel=1e-3)


def test_phase_margin_unwraps_past_minus_180():
    f = np.logspace(2, 10, 801)
    s = 2j * np.pi * f / (2 * np.pi * 1e4)
    T = 1000 / (1 + s) ** 3
    unity = 1e4 * math.sqrt(1000 ** (2 / 3) - 1)
    margin, measured_unity = phase_margin(f, T)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(unity / 1e4)), abs=0.05)
    assert margin < -70
    assert measured_unity == pytest.approx(unity, rel=1e-3)


def test_phase_margin_takes_first_crossing():
    f = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    T = np.array([10.0, 2.0, 0.5, 2.0, 0.1]) * np.exp(-1j * np.radians([0, 30, 90, 120, 170]))
    margin, unity = phase_margin(f, T)
    assert unity == pytest.approx(math.sqrt(1000))
    assert margin == pytest.approx(180 - 60)


@pytest.mark.parametrize("gain, message", [
    (0.5, "not above 1"),
    (1e12, "never falls below 1"),
    (-1000, "not a negative feedback loop"),
])
def test_phase_margin_bad_loop_fails(gain, message):
    f, T = two_pole_loop(gain, 10e3, 10e6)
    with pytest.raises(MeasurementError, match=message):
        phase_margin(f, T)


def test_phase_margin_bad_record_fails():
    f, T = two_pole_loop(1000, 10e3, 10e6)
    with pytest.raises(MeasurementError, match="does not increase"):
        phase_margin(f[::-1], T[::-1])
    T[10] = complex(math.nan, 0)
    with pytest.raises(MeasurementError, match="not finite"):
        phase_margin(f, T)
    with pytest.raises(MeasurementError, match="positive"):
        phase_margin(np.linspace(0, 1e9, 11), np.linspace(100, 0.1, 11))


# bandwidth

def test_bandwidth_one_pole():
    f = np.logspace(6, 10, 201)
    H = 3.162 / (1 + 1j * f / 120e6)
    corner, peaking_db = bandwidth(f, H)
    assert corner == pytest.approx(120e6, rel=1e-3)
    assert peaking_db == pytest.approx(0, abs=1e-9)
    corner, _ = bandwidth(f, -H)
    assert corner == pytest.approx(120e6, rel=1e-3)


def test_bandwidth_peaked_second_order():
    # Q = 1: |H|^2 = 1/2 at (f/f0)^2 = golden ratio, peak Q/sqrt(1 - 1/(4 Q^2)).
    f = np.logspace(6, 10, 4001)
    x = 1j * f / 100e6
    corner, peaking_db = bandwidth(f, 1 / (1 + x + x ** 2))
    assert corner == pytest.approx(100e6 * math.sqrt((1 + math.sqrt(5)) / 2), rel=1e-3)
    assert peaking_db == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=1e-3)


def test_bandwidth_reference_is_lowest_frequency():
    f = np.logspace(6, 10, 401)
    H = (1 + 1j * f / 50e6) / ((1 + 1j * f / 20e6) * (1 + 1j * f / 2e9))
    corner, peaking_db = bandwidth(f, H)
    magnitude = abs((1 + 1j * corner / 50e6) / ((1 + 1j * corner / 20e6) * (1 + 1j * corner / 2e9)))
    assert magnitude == pytest.approx(abs(H[0]) / math.sqrt(2), rel=1e-3)
    assert corner < 50e6
    assert peaking_db == pytest.approx(0, abs=1e-9)


def test_bandwidth_high_pass_fails():
    f = np.logspace(6, 10, 201)
    with pytest.raises(MeasurementError, match="never falls"):
        bandwidth(f, 1j * f / 1e8 / (1 + 1j * f / 1e8))


def test_bandwidth_bad_record_fails():
    f = np.logspace(6, 10, 201)
    H = 1 / (1 + 1j * f / 120e6)
    with pytest.raises(MeasurementError, match="zero"):
        bandwidth(f, H * (f > 1e6))
    H[3] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        bandwidth(f, H)
    with pytest.raises(MeasurementError, match="shape"):
        bandwidth(f[:-1], H)


# time average

def test_time_average():
    t = np.array([0.0, 0.1, 0.5, 1.0])
    assert time_average(t, t, 0.2, 0.6) == pytest.approx(0.4)
    assert time_average(t, 1 - t, 0.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(MeasurementError, match="outside the record"):
        time_average(t, t, 0.5, 1.5)


# settling after a gain change

def exponential_steps(tau, levels, changes, stop, step=20e-12):
    """A record that moves to each level at its change time with time constant tau."""
    t = np.arange(0, stop + step / 2, step)
    v = np.full_like(t, levels[0])
    for change, before, after in zip(changes, levels, levels[1:]):
        later = t > change
        v[later] += (after - before) * (1 - np.exp(-(t[later] - change) / tau))
    return t, v


def test_settling_of_an_exponential():
    t, v = exponential_steps(1e-9, [0.05, 0.08], [20e-9], 40e-9)
    # 1 % of the step is reached after tau ln 100
    assert settling_time(t, v, 20e-9, 40e-9, 0.01) == pytest.approx(1e-9 * math.log(100), rel=2e-3)


def test_settling_scales_with_tau():
    t, v = exponential_steps(2e-9, [0.05, 0.08], [20e-9], 60e-9)
    assert settling_time(t, v, 20e-9, 60e-9, 0.01) == pytest.approx(2e-9 * math.log(100), rel=2e-3)


def test_settling_of_a_falling_step():
    t, v = exponential_steps(1e-9, [0.08, 0.05], [20e-9], 40e-9)
    assert settling_time(t, v, 20e-9, 40e-9, 0.01) == pytest.approx(1e-9 * math.log(100), rel=2e-3)


def test_settling_ignores_the_next_change():
    t, v = exponential_steps(1e-9, [0.05, 0.08, 0.03], [20e-9, 40e-9], 60e-9)
    assert settling_time(t, v, 20e-9, 40e-9, 0.01) == pytest.approx(1e-9 * math.log(100), rel=2e-3)
    assert settling_time(t, v, 40e-9, 60e-9, 0.01) == pytest.approx(1e-9 * math.log(100), rel=2e-3)


def test_settling_counts_ringing():
    t, v = exponential_steps(1e-9, [0.05, 0.08], [20e-9], 40e-9)
    # a 0.6 mV bump 10 ns after the change is above the 0.3 mV band until 0.3 ns sqrt(ln 2) later
    v = v + 0.6e-3 * np.exp(-((t - 30e-9) / 0.3e-9) ** 2)
    expected = 10e-9 + 0.3e-9 * math.sqrt(math.log(2))
    assert settling_time(t, v, 20e-9, 40e-9, 0.01) == pytest.approx(expected, abs=0.02e-9)


def test_settling_fails_without_a_step():
    t = np.linspace(0, 40e-9, 2001)
    with pytest.raises(MeasurementError, match="no step"):
        settling_time(t, np.full_like(t, 0.05), 20e-9, 40e-9, 0.01)


def test_settling_fails_when_still_moving():
    t, v = exponential_steps(1e-9, [0.05, 0.08], [20e-9], 40e-9)
    v = v + np.where(t > 39.5e-9, 1e-3, 0.0)
    with pytest.raises(MeasurementError, match="end of the record"):
        settling_time(t, v, 20e-9, 40e-9, 0.01)


def test_settling_fails_on_nan():
    t, v = exponential_steps(1e-9, [0.05, 0.08], [20e-9], 40e-9)
    v[500] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        settling_time(t, v, 20e-9, 40e-9, 0.01)
