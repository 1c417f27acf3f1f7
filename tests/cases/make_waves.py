#!/usr/bin/env python3
# ======================================================================
#  make_waves.py  -  writes the synthetic waves.txt test cases
# ======================================================================
"""Builds synthetic ngspice wrdata tables for the measure tests.

Running this script rewrites the committed cases below this folder
(one waves.txt per case folder).  The tests import the builders to
make further cases on the fly.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

PIXELS = 16
EDGE = 1e-6
RAMP = 10e-6
GRID = 50e-6

COLUMNS = (
    ["v(vdd)", "v(tend)", "v(rst_n)", "v(clk)", "v(done)", "v(spot)", "v(ipk)"]
    + [f"v(win{k})" for k in range(PIXELS)]
    + ["i(vsup)"]
)


# ----------------------------------------------------------------------
#  Piecewise-linear table builder
# ----------------------------------------------------------------------

class Table:
    def __init__(self, end=3e-3, vdd=1.8, planned=None):
        self.end = end
        self.vdd = vdd
        self.signals = {}
        self.set("v(vdd)", [(0.0, vdd)])
        self.set("v(tend)", [(0.0, (end if planned is None else planned) * 1e3)])
        for name in COLUMNS:
            self.signals.setdefault(name, [(0.0, 0.0)])

    def set(self, name, points):
        self.signals[name] = sorted(points)

    def logic(self, name, edges, initial=0):
        """Logic node with EDGE transitions; edges are (time, level)."""
        points = [(0.0, initial * self.vdd)]
        state = initial
        for time, value in sorted(edges):
            if value == state:
                continue
            points += [(time, state * self.vdd), (time + EDGE, value * self.vdd)]
            state = value
        self.set(name, points)

    def clock(self, period=100e-6, first_rise=50e-6):
        edges = []
        time = first_rise
        while time < self.end:
            edges += [(time, 1), (time + period / 2, 0)]
            time += period
        self.logic("v(clk)", edges)

    def stimulus(self, name, initial, steps):
        """Piecewise-constant value with RAMP ramps; steps are (time, value)."""
        points = [(0.0, initial)]
        value = initial
        for time, new in sorted(steps):
            points += [(time, value), (time + RAMP, new)]
            value = new
        self.set(name, points)

    def winners(self, changes, initial="0" * PIXELS):
        """Winner outputs; changes are (time, vector) with pixel 0 first."""
        for pixel in range(PIXELS):
            edges = [(time, int(vector[pixel])) for time, vector in changes]
            self.logic(f"v(win{pixel})", edges, int(initial[pixel]))

    def supply(self, microamps):
        self.set("i(vsup)", [(0.0, -microamps * 1e-6)])

    def grid(self):
        times = [np.arange(0.0, self.end, GRID), [self.end]]
        times += [[time for time, _ in points] for points in self.signals.values()]
        times = np.unique(np.round(np.concatenate(times), 12))
        return times[(times >= 0.0) & (times <= self.end)]

    def columns(self):
        time = self.grid()
        names = COLUMNS + [name for name in self.signals if name not in COLUMNS]
        values = {"time": time}
        for name in names:
            points = self.signals[name]
            values[name] = np.interp(time, [t for t, _ in points], [v for _, v in points])
        return values

    def text(self, drop=()):
        values = {name: data for name, data in self.columns().items() if name not in drop}
        names = list(values)
        rows = np.column_stack([values[name] for name in names])
        lines = [" " + "".join(f"{name:<16s}" for name in names)]
        lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
        return "\n".join(lines) + "\n"

    def write(self, folder, drop=()):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "waves.txt"
        path.write_text(self.text(drop))
        return path


# ----------------------------------------------------------------------
#  Standard run
# ----------------------------------------------------------------------

RELEASE = 0.2e-3
DONE = 1.0e-3
STEP = 1.2e-3
SPOT_BEFORE = 7.0
SPOT = 7.4
SETTLED = 1.352e-3
VECTOR = "0000000111000000"
SUPPLY_UA = 50.0


def standard(end=3e-3, planned=None, vector=VECTOR, late_changes=()):
    """Reset release, calibration, done, then one spot step and a long hold."""
    table = Table(end=end, planned=planned)
    table.logic("v(rst_n)", [(RELEASE, 1)])
    table.clock()
    table.logic("v(done)", [(DONE, 1)])
    table.stimulus("v(spot)", SPOT_BEFORE, [(STEP, SPOT)])
    table.stimulus("v(ipk)", 100.0, [])
    # Winner changes sit 2 us after a clock rise, as a flop output would,
    # so no change lands exactly on a counted clock edge.
    table.winners(
        [
            (0.352e-3, "0000001111110000"),
            (0.752e-3, "0000001110000000"),
            (SETTLED, vector),
        ]
        + list(late_changes)
    )
    table.supply(SUPPLY_UA)
    return table


# ----------------------------------------------------------------------
#  Committed cases
# ----------------------------------------------------------------------

def garble(text, line, field, token):
    lines = text.splitlines()
    fields = lines[line - 1].split()
    fields[field] = token
    lines[line - 1] = " " + " ".join(fields)
    return "\n".join(lines) + "\n"


def write_cases(root=HERE):
    root = Path(root)
    standard().write(root / "typ_good")
    standard(end=2.9e-3, planned=3e-3).write(root / "truncated")
    standard().write(root / "missing_column", drop=("v(win5)",))

    path = root / "garbled" / "waves.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(garble(standard().text(), 12, 9, "1.2.3e-4"))
    return root


if __name__ == "__main__":
    print(f"wrote cases in {write_cases()}")
