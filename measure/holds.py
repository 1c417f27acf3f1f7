# ======================================================================
#  holds.py  -  stimulus holds and their winner vectors
# ======================================================================

from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .logic import vector_string

# ----------------------------------------------------------------------
#  Limits
# ----------------------------------------------------------------------

# A stimulus counts as still while its sample-to-sample change stays
# below this fraction of its full swing (or of 1 unit for a flat one).
STILL_FRACTION = 1e-6

# Flat stretches shorter than this are taken as part of a ramp, because
# the stimulus ramps last about 10 us and real holds are far longer.
MIN_HOLD = 50e-6

SETTLED_FRACTION = 0.25


# ----------------------------------------------------------------------
#  Hold record
# ----------------------------------------------------------------------

@dataclass
class Hold:
    first: int
    last: int
    start: float
    end: float
    spot: float
    ipk: float
    code: float
    vector: np.ndarray

    @property
    def duration(self):
        return self.end - self.start

    @property
    def winners(self):
        return int(np.count_nonzero(self.vector))

    @property
    def bits(self):
        return vector_string(self.vector)

    def describe(self):
        return f"hold at {self.start * 1e3:.6g} to {self.end * 1e3:.6g} ms"


# ----------------------------------------------------------------------
#  Hold detection
# ----------------------------------------------------------------------

def still_intervals(values):
    span = float(np.ptp(values))
    tolerance = STILL_FRACTION * max(span, 1.0)
    return np.abs(np.diff(values)) <= tolerance


def find_holds(waves, levels, signals=("v(spot)", "v(ipk)"), min_duration=MIN_HOLD):
    still = np.ones(len(waves) - 1, dtype=bool)
    for name in signals:
        still &= still_intervals(waves[name])

    # runs of still intervals, as sample index pairs
    padded = np.concatenate(([False], still, [False]))
    edges = np.flatnonzero(padded[1:] != padded[:-1])
    runs = zip(edges[0::2], edges[1::2])

    time = waves.time
    spot = waves["v(spot)"]
    ipk = waves["v(ipk)"]
    code = waves["v(code)"] if "v(code)" in waves else None

    holds = []
    for first, last in runs:
        if time[last] - time[first] < min_duration:
            continue
        holds.append(
            Hold(
                first=int(first),
                last=int(last),
                start=float(time[first]),
                end=float(time[last]),
                spot=float(spot[last]),
                ipk=float(ipk[last]),
                code=float(code[last]) if code is not None else None,
                vector=levels[last].copy(),
            )
        )
    return holds


def split_holds(holds, done):
    calibration = [hold for hold in holds if hold.start < done]
    measurement = [hold for hold in holds if hold.start >= done]
    return calibration, measurement


def check_settled(hold, changes):
    quarter = hold.end - SETTLED_FRACTION * hold.duration
    late = changes[(changes > quarter) & (changes <= hold.end)]
    if late.size:
        raise MeasureError(
            f"unsettled {hold.describe()}: winners changed at {late[-1] * 1e3:.6g} ms,"
            f" within the last quarter"
        )
