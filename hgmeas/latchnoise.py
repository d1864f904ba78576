"""Decision noise of the latch, estimated from .noise at the start of its evaluation."""

import math

import numpy as np

from hgmeas.wrdata import MeasurementError

LATCH_INSTANCE = "xlatch"
SHARE_TOLERANCE = 0.01
WHITE_TOLERANCE = 0.25
LOWEST_WHITE_HZ = 10e6
# the window's sinc^2 keeps 1 % of its power above 10/T_int
HIGHEST_NEEDED = 10.0


def integration_time(start, end):
    """Seconds from the tail's turn-on to the start of regeneration."""
    if not (math.isfinite(start) and math.isfinite(end)) or start < 0:
        raise MeasurementError(f"integration window {start:g} s to {end:g} s is not a time")
    if end <= start:
        raise MeasurementError(f"regeneration starts at {end:g} s, not after the clock at {start:g} s")
    return end - start


def instance_of(name):
    """First instance on the path of onoise_<letter>.<path>.<device>, or the top-level name."""
    path = name.lower().removeprefix("onoise_").split(".")
    return path[1] if len(path) > 1 else path[0]


def latch_density(output_density, devices, transconductance):
    """Input-referred density of the latch's own devices in V/rtHz.

    The output is the differential current into the pins, in A/rtHz, and the
    transconductance takes the latch's input pins to that current. The feed's
    devices are left out, and every device must be accounted for.
    """
    if not transconductance > 0:
        raise MeasurementError(f"transconductance {transconductance:g} A/V is not positive")
    own = sum(density ** 2 for name, density in devices.items()
              if instance_of(name) == LATCH_INSTANCE)
    total = sum(density ** 2 for density in devices.values())
    if own == 0:
        raise MeasurementError(f"no device of {LATCH_INSTANCE} makes noise")
    if abs(total / output_density ** 2 - 1) > SHARE_TOLERANCE:
        raise MeasurementError(f"devices add to {total / output_density ** 2:.4g} of the output power")
    return math.sqrt(own) / transconductance


def white_spread(frequency, density, reference, t_int):
    """Largest departure of the power density from its value at reference, in the band from
    LOWEST_WHITE_HZ to 1/(2 T_int), as a fraction."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (frequency >= LOWEST_WHITE_HZ) & (frequency <= 1 / (2 * t_int))
    if band.sum() < 2 or not frequency[0] <= reference <= frequency[-1]:
        raise MeasurementError("the latch's spectrum does not cover its integration band")
    at_reference = np.interp(np.log(reference), np.log(frequency), density)
    return float(np.max(np.abs((density[band] / at_reference) ** 2 - 1)))


def white_window_noise(density, t_int):
    """Rms of white noise of one-sided density `density` averaged over t_int: S/(2 T)."""
    return density / math.sqrt(2 * t_int)


def window_noise(frequency, density, t_int, lowest):
    """Rms of noise of one-sided density `density` averaged over t_int, from `lowest` up.

    The average over T has |H(f)|^2 = sinc^2(f T), which the spectrum must cover to
    HIGHEST_NEEDED / T.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasurementError("spectrum is not one row of frequencies and densities")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("spectrum frequencies do not rise")
    if np.any(density < 0):
        raise MeasurementError("spectrum has a negative density")
    if not frequency[0] <= lowest < frequency[-1]:
        raise MeasurementError(f"{lowest:g} Hz is outside the spectrum")
    if frequency[-1] < HIGHEST_NEEDED / t_int:
        raise MeasurementError(f"spectrum ends at {frequency[-1]:g} Hz, below {HIGHEST_NEEDED / t_int:g} Hz")
    # The spectrum is swept by decades, too coarse for the window's sinc^2 lobes, so we add a
    # linear grid of 50 points a lobe and interpolate the density between its points.
    upper = frequency[-1]
    grid = np.union1d(frequency[frequency >= lowest],
                      np.arange(lowest, upper, 1 / (50 * t_int)))
    grid = np.union1d(grid, [lowest, upper])
    level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    power = level ** 2 * np.sinc(grid * t_int) ** 2
    return math.sqrt(np.trapezoid(power, grid))
