# ======================================================================
#  figures.py  -  centroid, settling, calibration and supply figures
# ======================================================================

from dataclasses import dataclass

import numpy as np
from scipy.integrate import cumulative_trapezoid, trapezoid

from .errors import MeasureError
from .waves import PIXELS

NO_WINNER_ERROR = float(PIXELS)
SUPPLY_WINDOW = 1e-3


# ----------------------------------------------------------------------
#  Centroid and position error
# ----------------------------------------------------------------------

def centroid(vector):
    """Mean pixel index of the winners, or None without a winner."""
    indices = np.flatnonzero(np.asarray(vector, dtype=bool))
    if indices.size == 0:
        return None
    return float(indices.mean())


@dataclass
class Position:
    centroid: float
    signed: float
    error: float
    within_1px: int
    within_half_px: int


def position_error(vector, spot):
    center = centroid(vector)
    if center is None:
        return Position(None, None, NO_WINNER_ERROR, 0, 0)

    signed = center - spot
    error = abs(signed)
    return Position(center, signed, error, int(error <= 1.0), int(error <= 0.5))


# ----------------------------------------------------------------------
#  Transfer across one pixel
# ----------------------------------------------------------------------

ZONE_WINNERS = 3
HALF_PIXEL = 0.5
STEP_TOLERANCE = 1e-4


def staircase_centres(spots):
    """The two pixel centres that an upward staircase passes."""
    spots = np.asarray(spots, dtype=float)
    if spots.size < 2 or np.any(np.diff(spots) <= 0.0):
        raise MeasureError(f"spot positions {list(spots)} do not rise")
    low = float(np.ceil(spots[0] - STEP_TOLERANCE))
    high = low + 1.0
    if spots[-1] < high - STEP_TOLERANCE:
        raise MeasureError(
            f"staircase from {spots[0]:g} to {spots[-1]:g} px does not reach two pixel centres"
        )
    return low, high


def zone_edge(spots, counts, centre, direction):
    """Distance from centre to the first step, going away from it by
    direction (+1 or -1), that does not give three winners; 0 when the
    centre itself does not, and half a pixel when no step within half a
    pixel leaves the three-winner zone."""
    distances = [direction * (spot - centre) for spot in spots]
    inside = sorted(
        (distance, count) for distance, count in zip(distances, counts)
        if -STEP_TOLERANCE <= distance <= HALF_PIXEL + STEP_TOLERANCE
    )
    if not inside or inside[0][0] > STEP_TOLERANCE:
        raise MeasureError(f"no step at the pixel centre {centre:g} px")
    for distance, count in inside:
        if count != ZONE_WINNERS:
            return distance if distance > 0.0 else 0.0
    return HALF_PIXEL


# ----------------------------------------------------------------------
#  Settling after a spot step
# ----------------------------------------------------------------------

def settle_time(previous, following, changes):
    """Time from the start of the ramp out of previous to the last winner
    change before the end of following."""
    step = previous.end
    if np.array_equal(previous.vector, following.vector):
        raise MeasureError(
            f"spot step at {step * 1e3:.6g} ms moved nothing,"
            f" winners stuck at {following.bits}"
        )

    window = changes[(changes > step) & (changes <= following.end)]
    if window.size == 0:
        raise MeasureError(f"spot step at {step * 1e3:.6g} ms: no winner change found")
    return float(window[-1] - step)


# ----------------------------------------------------------------------
#  Calibration cycles
# ----------------------------------------------------------------------

def clock_period(rises):
    if len(rises) < 2:
        raise MeasureError("fewer than two clock rising edges")
    return float(np.median(np.diff(rises)))


def calibration_cycles(clock_rises, release, done, changes, period, end):
    """Clock rising edges from reset release until done, extended to two
    periods past the last winner change after done."""
    late = changes[changes > done]
    final = done
    if late.size:
        final = max(done, float(late[-1]) + 2.0 * period)
    if final > end:
        raise MeasureError(
            f"winners changed at {late[-1] * 1e3:.6g} ms,"
            f" less than two clock periods before the end of the run"
        )

    counted = (clock_rises > release) & (clock_rises <= final)
    return int(np.count_nonzero(counted))


# ----------------------------------------------------------------------
#  DAC code search
# ----------------------------------------------------------------------

CODE_BITS = 4
TRIALS = 3
CODES = 1 << CODE_BITS
WINDOW_WINNERS = 3
KEEP_WINNERS = 2
RANGE_WINNERS = (2, 4)
LOWER_EDGE = 2


def trial_bits():
    """Bits that the search tries, most significant first (bit 0 never)."""
    return [1 << (CODE_BITS - 1 - index) for index in range(TRIALS)]


def applied_code(found):
    """Code that the logic applies after a search that ended on found."""
    return (found + LOWER_EDGE) >> 1


def search_from_counts(winners, keep=KEEP_WINNERS):
    """Found and applied code of the search, replayed on a count table.

    The table comes from a sweep, so a count that depends on the path to
    its code may differ from what the search sees on its own path.
    """
    code = 0
    for bit in trial_bits():
        trial = code | bit
        if trial not in winners:
            raise MeasureError(f"no winner count at code {trial} for the search")
        if winners[trial] >= keep:
            code = trial
    return code, applied_code(code)


def winner_range(winners, code, bounds=RANGE_WINNERS):
    """Run of consecutive codes around code whose counts lie within bounds,
    as (low, high), or None when code itself lies outside."""
    low_count, high_count = bounds

    def inside(trial):
        return trial in winners and low_count <= winners[trial] <= high_count

    if not inside(code):
        return None
    low = high = code
    while inside(low - 1):
        low -= 1
    while inside(high + 1):
        high += 1
    return low, high


def range_margin(winners, code, bounds=RANGE_WINNERS):
    """Codes between code and the nearer edge of its run, -1 outside."""
    edges = winner_range(winners, code, bounds)
    if edges is None:
        return -1
    low, high = edges
    return min(code - low, high - code)


def three_winner_window(winners):
    """Lowest and highest code with exactly three winners, or None."""
    inside = [code for code, count in winners.items() if count == WINDOW_WINNERS]
    if not inside:
        return None
    return min(inside), max(inside)


def window_margin(low, high, final):
    """Codes between the applied code and the nearer edge of the window."""
    return min(final - low, high - final)


def search_result(codes, final):
    """Found and applied code from the codes seen during the search.

    codes are the code values in order from reset release to done, one
    per clock cycle. The trials set bits 3 to 1 from the most significant
    down, so trial k has its own bit set, the lower bits clear and the upper
    bits as found so far. The applied code shows whether the last trial
    kept its bit.
    """
    sequence = [int(code) for code in codes]
    runs = [code for index, code in enumerate(sequence) if index == 0 or code != sequence[index - 1]]
    while runs and runs[0] == 0:
        runs.pop(0)

    # A found code of 2 applies 2, which merges with the last trial.
    trials = runs[:-1] if len(runs) == TRIALS + 1 else runs
    if len(trials) != TRIALS or runs[-1] != final:
        raise MeasureError(
            f"codes {runs} after reset release are not a {TRIALS}-trial search ending on {final}"
        )

    previous = 0
    for code, bit in zip(trials, trial_bits()):
        upper = code & ~(2 * bit - 1)
        if not code & bit or code & (bit - 1) or upper not in (previous, previous & ~(2 * bit)):
            raise MeasureError(f"code {code} is not a trial of bit {bit} (codes {runs})")
        previous = code

    last = trial_bits()[-1]
    upper = trials[-1] & ~last
    for found in (upper | last, upper):
        if applied_code(found) == final:
            return found, final
    raise MeasureError(f"applied code {final} does not follow the last trial {trials[-1]}")


# ----------------------------------------------------------------------
#  Recovery after calibration
# ----------------------------------------------------------------------

def recovery_time(done, hold, changes):
    """Time from done until the winners of hold last changed, or until the
    hold began where they had already reached their final vector."""
    window = changes[(changes > hold.start) & (changes <= hold.end)]
    first_valid = float(window[-1]) if window.size else hold.start
    if first_valid < done:
        raise MeasureError(f"{hold.describe()} starts before done at {done * 1e3:.6g} ms")
    return first_valid - done


# ----------------------------------------------------------------------
#  Supply current window
# ----------------------------------------------------------------------

def settled_supply(time, current, hold):
    """Mean current over the settled last quarter of a hold."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    start = hold.end - 0.25 * hold.duration
    inside = (time >= start) & (time <= hold.end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples in the last quarter of {hold.describe()}")
    return float(trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

def _charge(time, current, cumulative, at):
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    start = time[index]
    slope = (current[index + 1] - current[index]) / (time[index + 1] - start)
    offset = at - start
    return cumulative[index] + current[index] * offset + 0.5 * slope * offset * offset


def supply_peak(time, current, start, window=SUPPLY_WINDOW):
    """Largest mean of current over any window lying in [start, end]."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    last = time[-1] - window
    if last < start:
        raise MeasureError(
            f"only {(time[-1] - start) * 1e3:.6g} ms after reset release,"
            f" {window * 1e3:g} ms needed for the supply window"
        )

    cumulative = cumulative_trapezoid(current, time, initial=0.0)

    # Window starts where either edge meets a sample
    starts = np.concatenate(([start, last], time, time - window))
    starts = np.unique(starts[(starts >= start) & (starts <= last)])

    # Between those starts the window mean is quadratic, so add the
    # interior maxima where the current entering equals the current leaving.
    balance = np.interp(starts + window, time, current) - np.interp(starts, time, current)
    turning = (balance[:-1] > 0.0) & (balance[1:] < 0.0)
    left = starts[:-1][turning]
    right = starts[1:][turning]
    fraction = balance[:-1][turning] / (balance[:-1][turning] - balance[1:][turning])
    starts = np.concatenate((starts, left + fraction * (right - left)))

    charge = _charge(time, current, cumulative, starts + window) - _charge(
        time, current, cumulative, starts
    )
    return float(np.max(charge) / window)
