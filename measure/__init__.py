"""Waveform measurements for the rotor-follower testbenches."""

from .edges import crossings, peak_to_peak, period_average, whole_periods, window_mean
from .figures import figure_line, worst, worst_by
from .thd import harmonics, thd_pct
from .step import gbw_from_rise, overshoot_pct, rise_time, settling_time, window_shortfall
from .waveform import load_wrdata

__all__ = [
    "crossings",
    "figure_line",
    "gbw_from_rise",
    "harmonics",
    "load_wrdata",
    "overshoot_pct",
    "peak_to_peak",
    "period_average",
    "rise_time",
    "settling_time",
    "thd_pct",
    "whole_periods",
    "window_mean",
    "window_shortfall",
    "worst",
    "worst_by",
]
