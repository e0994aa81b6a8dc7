# Measurement package

from .errors import MeasureError, NotSettled
from .figures import (
    box_tc_ppm,
    deviation_pct,
    line_sensitivity_pct_per_v,
    trim_steps,
)
from .loop import loop_margins, self_bias_margins
from .noise import device_contributions, integrated_rms, read_ascii_raw
from .waveform import (
    calibration_cycles,
    code_from_bits,
    highest_while_low,
    last_rise,
    ramp_end,
    rising_crossings,
    settle_time,
    swing_before,
    undershoot_pct,
    time_true,
    window_mean,
)
from .wrdata import read_named_row, read_wrdata

__all__ = [
    "MeasureError",
    "NotSettled",
    "box_tc_ppm",
    "calibration_cycles",
    "code_from_bits",
    "deviation_pct",
    "device_contributions",
    "highest_while_low",
    "integrated_rms",
    "last_rise",
    "ramp_end",
    "line_sensitivity_pct_per_v",
    "loop_margins",
    "read_ascii_raw",
    "read_named_row",
    "read_wrdata",
    "self_bias_margins",
    "rising_crossings",
    "settle_time",
    "swing_before",
    "time_true",
    "trim_steps",
    "undershoot_pct",
    "window_mean",
]
