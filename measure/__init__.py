from .waveform import MeasureError, Waveforms, read_wrdata
from .figures import (average, burst_lengths, edges, peak_to_peak, rising_crossing, settle_time, whole_periods,
                      window_averages)

__all__ = ["MeasureError", "Waveforms", "read_wrdata", "average", "burst_lengths", "edges", "peak_to_peak",
           "rising_crossing", "settle_time", "whole_periods", "window_averages"]
