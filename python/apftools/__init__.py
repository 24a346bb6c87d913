from .rawfile import Plot, RawFileError, read_raw, vector
from .report import figure_line, show
from .response import (MeasurementError, f0_from_response, flatness_db, gain_db_at,
                       nearest_code, noise_at, worst)
from .tone import Window, gain_lag, harmonic_table, settle_time, thd_pct, tone_phasor

__all__ = [
    "MeasurementError", "Plot", "RawFileError", "Window", "f0_from_response",
    "figure_line", "flatness_db", "gain_db_at", "gain_lag", "harmonic_table", "nearest_code",
    "noise_at", "read_raw", "settle_time", "show", "thd_pct", "tone_phasor", "vector", "worst",
]
