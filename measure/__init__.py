# ======================================================================
#  __init__.py  -  waveform measurements for the speckcentroid benches
# ======================================================================

from .errors import MeasureError
from .waves import Waves, read_waves, parse_table
from .logic import (
    level,
    crossings,
    rising_edges,
    falling_edges,
    code_at,
    winner_levels,
    winner_changes,
    vector_string,
)
from .holds import Hold, find_holds, split_holds, check_settled
from .figures import (
    centroid,
    position_error,
    settle_time,
    clock_period,
    calibration_cycles,
    supply_peak,
    applied_code,
    three_winner_window,
    window_margin,
    search_result,
    search_from_counts,
    winner_range,
    range_margin,
    recovery_time,
    settled_supply,
)
from .benches import BENCHES, Report, measure_bench

__all__ = [
    "MeasureError",
    "Waves",
    "read_waves",
    "parse_table",
    "level",
    "crossings",
    "rising_edges",
    "falling_edges",
    "code_at",
    "winner_levels",
    "winner_changes",
    "vector_string",
    "Hold",
    "find_holds",
    "split_holds",
    "check_settled",
    "centroid",
    "position_error",
    "settle_time",
    "clock_period",
    "calibration_cycles",
    "supply_peak",
    "applied_code",
    "three_winner_window",
    "window_margin",
    "search_result",
    "search_from_counts",
    "winner_range",
    "range_margin",
    "recovery_time",
    "settled_supply",
    "BENCHES",
    "Report",
    "measure_bench",
]
