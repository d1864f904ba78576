"""Figures measured on transient records and frequency responses."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from hgmeas.wrdata import MeasurementError

NOMINAL_STEP_DB = 2.0
SAMPLES_PER_PERIOD = 64
MINIMUM_RECORD_SAMPLES_PER_PERIOD = 8
MAXIMUM_GRID_POINTS = 1 << 20
LEAST_STEP = 1e-9


def tone_amplitude(t, v, freq, t0, t1):
    """Peak amplitude of the tone at `freq` in [t0, t1], from a fit of DC, cosine and sine.

    The fit runs over the whole periods that fit in the window, on a uniform grid
    resampled from the record by a cubic spline, because ngspice's time steps vary.
    """
    t, v = _record(t, v)
    freq = _positive(freq, "tone frequency")
    _window(t, t0, t1)

    # whole periods only, so harmonics and DC stay orthogonal to the tone
    periods = math.floor((t1 - t0) * freq * (1 + 1e-9))
    if periods < 2:
        raise MeasurementError(
            f"window {t0:g} to {t1:g} s holds {(t1 - t0) * freq:.3g} periods, at least 2 needed")
    stop = t0 + periods / freq

    first = int(np.searchsorted(t, t0, side="right")) - 1
    last = int(np.searchsorted(t, stop, side="left"))
    largest_step = float(np.max(np.diff(t[first:last + 1])))
    if largest_step * freq > 1 / MINIMUM_RECORD_SAMPLES_PER_PERIOD:
        raise MeasurementError(
            f"record step of {largest_step:g} s is too coarse for a tone at {freq:g} Hz"
            f" (at most 1/{MINIMUM_RECORD_SAMPLES_PER_PERIOD} of a period)")

    # resample onto a uniform grid
    spline = CubicSpline(t[max(first - 2, 0):last + 3], v[max(first - 2, 0):last + 3])
    step = min(float(np.median(np.diff(t[first:last + 1]))), 1 / (SAMPLES_PER_PERIOD * freq))
    count = min(math.ceil((stop - t0) / step), MAXIMUM_GRID_POINTS)
    grid = t0 + (stop - t0) * np.arange(count) / count

    # least squares on DC, cosine and sine
    angle = 2 * np.pi * freq * (grid - t0)
    basis = np.column_stack([np.ones(count), np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, spline(grid), rcond=None)
    return float(math.hypot(coefficients[1], coefficients[2]))


def step_error_db(gains_db):
    """Largest deviation of an adjacent gain step from the nominal 2 dB."""
    try:
        gains = np.asarray(gains_db, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("gains are not numbers") from None
    if gains.ndim != 1 or gains.size < 2:
        raise MeasurementError("step error needs at least two gains")
    if not np.isfinite(gains).all():
        raise MeasurementError("a gain is not finite")
    return float(np.max(np.abs(np.diff(gains) - NOMINAL_STEP_DB)))


def step_levels(t, v, t_change, t_end, final_fraction=0.2, initial_span=5e-9):
    """Initial and final value of a step at `t_change`, as time averages.

    The initial value is the mean over `initial_span` before the change, and the final
    value the mean over the last `final_fraction` of [t_change, t_end].
    """
    t, v = _record(t, v)
    initial_span = _positive(initial_span, "initial span")
    final_fraction = _positive(final_fraction, "final fraction")
    if final_fraction > 1:
        raise MeasurementError(f"final fraction {final_fraction:g} is above 1")
    _window(t, t_change, t_end)
    _window(t, t_change - initial_span, t_change)

    initial = time_average(t, v, t_change - initial_span, t_change)
    final = time_average(t, v, t_end - final_fraction * (t_end - t_change), t_end)
    return initial, final


def overshoot(t, v, t_change, t_end, final_fraction=0.2, initial_span=5e-9):
    """Largest excursion past the final value in the direction of the step, in volts."""
    v, inside, initial, final, direction = _step(t, v, t_change, t_end, final_fraction, initial_span)
    return max(0.0, float(np.max((v[inside] - final) * direction)))


def against(t, v, t_change, t_end, final_fraction=0.2, initial_span=5e-9):
    """Largest move from the initial value against the direction of the step, in volts."""
    v, inside, initial, final, direction = _step(t, v, t_change, t_end, final_fraction, initial_span)
    return max(0.0, float(np.max((initial - v[inside]) * direction)))


def settling_time(t, v, t_change, t_end, fraction, final_fraction=0.2, initial_span=5e-9):
    """Time from `t_change` until v stays within `fraction` of the step of its final value to `t_end`.

    The step and the final value are those of step_levels. Only [t_change, t_end] is
    searched, so the next change in the record does not count as leaving the band.
    """
    t, v = _record(t, v)
    fraction = _positive(fraction, "band fraction")
    initial, final = step_levels(t, v, t_change, t_end, final_fraction, initial_span)
    if abs(final - initial) < LEAST_STEP:
        raise MeasurementError(f"no step at {t_change:g} s, so no band")

    inside = (t > t_change) & (t < t_end)
    times = np.concatenate([[t_change], t[inside], [t_end]])
    values = np.concatenate([[np.interp(t_change, t, v)], v[inside], [np.interp(t_end, t, v)]])
    band = fraction * abs(final - initial)
    return settle_time(times, values, final, band, t_change) - t_change


def excursion(t, v, t_change, t_end, initial_span=5e-9):
    """Largest distance, either way, from the mean over `initial_span` before `t_change`, in volts."""
    t, v = _record(t, v)
    initial_span = _positive(initial_span, "initial span")
    _window(t, t_change, t_end)
    _window(t, t_change - initial_span, t_change)
    initial = time_average(t, v, t_change - initial_span, t_change)
    inside = _inside(t, t_change, t_end)
    return float(np.max(np.abs(v[inside] - initial)))


def settle_time(t, v, target, tol, t_from):
    """First time at or after `t_from` from which |v - target| <= tol to the end of the record.

    `target` is a number or a waveform on the same time points. The instant is
    interpolated linearly between the last sample outside the band and the next one.
    """
    t, v = _record(t, v)
    target = _target(target, v.shape)
    tol = _positive(tol, "tolerance")
    t_from = _finite(t_from, "start time")
    if not t[0] <= t_from < t[-1]:
        raise MeasurementError(f"start time {t_from:g} s is outside the record")

    error = v - target
    if abs(error[-1]) > tol:
        raise MeasurementError(f"still {error[-1]:.3g} off the target at the end of the record")

    later = t > t_from
    times = np.concatenate([[t_from], t[later]])
    errors = np.concatenate([[np.interp(t_from, t, error)], error[later]])
    outside = np.nonzero(np.abs(errors) > tol)[0]
    if outside.size == 0:
        return float(t_from)

    k = outside[-1]
    bound = math.copysign(tol, errors[k])
    fraction = (errors[k] - bound) / (errors[k] - errors[k + 1])
    return float(times[k] + fraction * (times[k + 1] - times[k]))


def phase_margin(f, T):
    """Phase margin in degrees and unity-gain frequency of the return ratio T.

    T belongs to a negative feedback loop (closed loop A/(1+T)), so its phase starts
    near 0 and the margin is 180 degrees plus its unwrapped phase where |T| first
    falls through 1. Both are interpolated in log f.
    """
    f, T = _response(f, T)
    magnitude = np.abs(T)
    if magnitude[0] <= 1:
        raise MeasurementError(f"|T| starts at {magnitude[0]:.3g}, not above 1")
    if T[0].real <= 0:
        raise MeasurementError(
            f"T starts at {np.degrees(np.angle(T[0])):.1f} degrees, not a negative feedback loop")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("|T| never falls below 1")

    k = below[0] - 1
    log_f = np.log(f)
    log_magnitude = np.log(magnitude)
    fraction = -log_magnitude[k] / (log_magnitude[k + 1] - log_magnitude[k])
    unity_gain_frequency = math.exp(log_f[k] + fraction * (log_f[k + 1] - log_f[k]))

    phase = np.degrees(np.unwrap(np.angle(T)))
    phase_at_unity = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(180 + phase_at_unity), unity_gain_frequency


def bandwidth(f, H):
    """Half-power (-3.01 dB) frequency of H against its lowest frequency, and the peaking in dB.

    The frequency is interpolated in log f where |H| first falls below the reference,
    and the peaking is the largest |H| over |H| at the lowest frequency.
    """
    f, H = _response(f, H)
    magnitude = np.abs(H)
    reference = magnitude[0]
    if reference == 0:
        raise MeasurementError("|H| is zero at the lowest frequency")
    half_power = reference / math.sqrt(2)
    below = np.nonzero(magnitude < half_power)[0]
    if below.size == 0:
        raise MeasurementError(f"|H| never falls 3 dB below its value at {f[0]:g} Hz")

    k = below[0] - 1
    log_f = np.log(f)
    log_magnitude = np.log(magnitude[k:k + 2])
    fraction = (math.log(half_power) - log_magnitude[0]) / (log_magnitude[1] - log_magnitude[0])
    corner = math.exp(log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
    peaking_db = 20 * math.log10(np.max(magnitude) / reference)
    return corner, float(peaking_db)


def time_average(t, v, start, stop):
    """Mean of the piecewise-linear waveform over [start, stop]."""
    t, v = _record(t, v)
    _window(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


# input checks

def _record(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v)
        if v.dtype.kind not in "fc":
            v = v.astype(float)
    except (TypeError, ValueError):
        raise MeasurementError("record holds something that is not a number") from None
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("scale and values differ in shape")
    if t.size < 2:
        raise MeasurementError("a record needs at least two points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasurementError("record holds a value that is not finite")
    if not (np.diff(t) > 0).all():
        raise MeasurementError("scale does not increase")
    return t, v


def _response(f, H):
    f, H = _record(f, H)
    H = H.astype(complex)
    if f[0] <= 0:
        raise MeasurementError("frequencies must be positive")
    return f, H


def _window(t, start, stop):
    start = _finite(start, "window start")
    stop = _finite(stop, "window end")
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")


def _step(t, v, t_change, t_end, final_fraction, initial_span):
    t, v = _record(t, v)
    initial, final = step_levels(t, v, t_change, t_end, final_fraction, initial_span)
    if final == initial:
        raise MeasurementError(f"no step at {t_change:g} s, so no direction")
    return v, _inside(t, t_change, t_end), initial, final, math.copysign(1.0, final - initial)


def _inside(t, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples from {start:g} to {stop:g} s")
    return inside


def _target(target, shape):
    try:
        target = np.broadcast_to(np.asarray(target, dtype=float), shape)
    except ValueError:
        raise MeasurementError("target does not match the record") from None
    if not np.isfinite(target).all():
        raise MeasurementError("target is not finite")
    return target


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise MeasurementError(f"{name} must be positive, not {value:g}")
    return value
