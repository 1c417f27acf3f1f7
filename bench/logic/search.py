# ======================================================================
#  search.py  -  expected search result and logic levels
# ======================================================================

import numpy as np

CODES = 16
CODE_BITS = 4
TRIAL_BITS = (8, 4, 2)
LOWER_EDGE = 2
PIXELS = 16
MIN_WINNERS = 2
WINDOW_WINNERS = 3

# logic levels, as a share of the supply
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8


class SearchError(RuntimeError):
    """A table or waveform that the bench cannot read."""


# ----------------------------------------------------------------------
#  Winner table and the search it gives
# ----------------------------------------------------------------------

def search_path(code):
    """Codes that the logic applies before and up to CODE.

    A trial code (bit 0 clear) is reached by its own trials, whose upper
    bits hold every earlier decision, so it has exactly one path. An odd
    code is reached as the applied code of the search that found
    2 * code - 2, after that search's last trial, and the odd codes that no
    search applies (9 to 15) are read one step after the trial below them.
    """
    if not 0 < code < CODES:
        raise SearchError(f"code {code} is no code of a {CODE_BITS}-bit search")
    if code & 1:
        found = 2 * code - LOWER_EDGE
        last = found | TRIAL_BITS[-1] if found < CODES else code - 1
        return search_path(last) + [code]
    path = []
    upper = 0
    for bit in TRIAL_BITS:
        trial = upper | bit
        path.append(trial)
        if trial == code:
            return path
        upper |= code & bit
    raise SearchError(f"code {code} has no search path")


def winner_table(counts):
    """Checked winner counts for codes 0 to 15."""
    counts = list(counts)
    if len(counts) != CODES:
        raise SearchError(f"{len(counts)} winner counts, {CODES} expected")
    table = []
    for code, count in enumerate(counts):
        try:
            value = float(count)
        except (TypeError, ValueError):
            raise SearchError(f"code {code}: winner count {count!r} is not a number") from None
        if not value.is_integer() or not 0 <= value <= PIXELS:
            raise SearchError(f"code {code}: winner count {count!r} is not 0 to {PIXELS}")
        table.append(int(value))
    return table


def applied_code(found):
    return (found + LOWER_EDGE) >> 1


def expected_search(table):
    """Found and applied code of a search over TABLE, bits 3 to 1, most
    significant first, a bit kept when at least two cells win."""
    table = winner_table(table)
    found = 0
    for bit in TRIAL_BITS:
        trial = found | bit
        if table[trial] >= MIN_WINNERS:
            found = trial
    return found, applied_code(found)


def window(table):
    """Codes with exactly three winners."""
    return [code for code, count in enumerate(winner_table(table)) if count == WINDOW_WINNERS]


# ----------------------------------------------------------------------
#  Logic levels from the waveform
# ----------------------------------------------------------------------

def crossings(time, signal, supply):
    """Interpolated times where SIGNAL crosses half the supply, and the
    level after each."""
    offset = signal - 0.5 * supply
    high = offset > 0.0
    after = np.flatnonzero(high[:-1] != high[1:]) + 1
    before = after - 1
    fraction = offset[before] / (offset[before] - offset[after])
    return time[before] + fraction * (time[after] - time[before]), high[after].astype(int)


def rising_edges(time, signal, supply):
    times, levels = crossings(time, signal, supply)
    return times[levels == 1]


def sample(time, signal, at):
    """Values of SIGNAL at times AT, by linear interpolation."""
    at = np.atleast_1d(at)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise SearchError(f"sample at {at.max() * 1e3:.6g} ms lies outside the run")
    return np.interp(at, time, signal)


def held(time, signal, at):
    """Values of a stepped SIGNAL (a count) at the last time point up to AT."""
    at = np.atleast_1d(at)
    index = np.searchsorted(time, at, side="right") - 1
    if at.size and (index.min() < 0 or at.max() > time[-1]):
        raise SearchError(f"sample at {at.max() * 1e3:.6g} ms lies outside the run")
    return signal[index]


def bits(values, supply, name):
    """Logic levels of VALUES, which must lie near a rail."""
    share = np.asarray(values, dtype=float) / supply
    middle = ~np.isfinite(share) | ((share > LOW_LEVEL) & (share < HIGH_LEVEL))
    if np.any(middle):
        raise SearchError(f"{name} at {share[middle][0]:.3g} of the supply, no logic level")
    return (share >= HIGH_LEVEL).astype(int)
