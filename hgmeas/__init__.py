"""Waveform measurements for the hammock-gain testbenches."""

from hgmeas.wrdata import MeasurementError, read_wrdata
from hgmeas.figures import (
    bandwidth,
    overshoot,
    phase_margin,
    settle_time,
    step_error_db,
    step_levels,
    time_average,
    tone_amplitude,
)

__all__ = [
    "MeasurementError",
    "bandwidth",
    "overshoot",
    "phase_margin",
    "read_wrdata",
    "settle_time",
    "step_error_db",
    "step_levels",
    "time_average",
    "tone_amplitude",
]
