"""Waveform measurements for the hammock-gain testbenches."""

from hgmeas.wrdata import MeasurementError, read_wrdata
from hgmeas.noise import device_group, group_noise, read_noise_summary
from hgmeas.figures import (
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

__all__ = [
    "MeasurementError",
    "against",
    "bandwidth",
    "device_group",
    "excursion",
    "group_noise",
    "overshoot",
    "phase_margin",
    "read_noise_summary",
    "read_wrdata",
    "settle_time",
    "settling_time",
    "step_error_db",
    "step_levels",
    "time_average",
    "tone_amplitude",
]
