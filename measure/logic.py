# ======================================================================
#  logic.py  -  logic levels, edges and winner vectors
# ======================================================================

import numpy as np

from .waves import WINNERS


# ----------------------------------------------------------------------
#  Levels and edges
# ----------------------------------------------------------------------

def level(waves, name):
    return waves[name] > 0.5 * waves["v(vdd)"]


def crossings(waves, name, direction=None):
    """Interpolated times where a node crosses half the supply.

    direction is +1 for rising, -1 for falling, None for both.
    """
    offset = waves[name] - 0.5 * waves["v(vdd)"]
    high = offset > 0.0
    after = np.flatnonzero(high[1:] != high[:-1]) + 1
    if direction is not None:
        after = after[high[after] == (direction > 0)]

    before = after - 1
    fraction = offset[before] / (offset[before] - offset[after])
    time = waves.time
    return time[before] + fraction * (time[after] - time[before])


def falling_edges(waves, name):
    return crossings(waves, name, -1)


def rising_edges(waves, name):
    return crossings(waves, name, +1)


def first_rise(waves, name, after=-np.inf):
    edges = rising_edges(waves, name)
    edges = edges[edges >= after]
    return float(edges[0]) if edges.size else None


# ----------------------------------------------------------------------
#  Winner vector
# ----------------------------------------------------------------------

def winner_levels(waves):
    return np.column_stack([level(waves, name) for name in WINNERS])


def winner_changes(waves):
    """Sorted times of every winner output toggle."""
    times = [crossings(waves, name) for name in WINNERS]
    return np.sort(np.concatenate(times))


def vector_string(vector):
    return "".join("1" if bit else "0" for bit in vector)


# ----------------------------------------------------------------------
#  DAC code
# ----------------------------------------------------------------------

CODE_NODES = tuple(f"v(code{bit})" for bit in range(4))


def code_at(waves, times):
    """DAC code read from its bit nodes at the given times."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    half = 0.5 * np.interp(times, waves.time, waves["v(vdd)"])
    code = np.zeros(times.shape, dtype=int)
    for bit, name in enumerate(CODE_NODES):
        code += (np.interp(times, waves.time, waves[name]) > half).astype(int) << bit
    return code
