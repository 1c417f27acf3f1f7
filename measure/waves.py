# ======================================================================
#  waves.py  -  reader for ngspice wrdata tables
# ======================================================================

from pathlib import Path

import numpy as np

from .errors import MeasureError

# ----------------------------------------------------------------------
#  Table conventions
# ----------------------------------------------------------------------

PIXELS = 16
WINNERS = tuple(f"v(win{k})" for k in range(PIXELS))

COLUMNS = (
    ("v(vdd)", "v(tend)", "v(rst_n)", "v(clk)", "v(done)", "v(spot)", "v(ipk)")
    + WINNERS
    + ("i(vsup)",)
)

MIN_ROWS = 20
END_TOLERANCE = 1e-6

# Benches with a planned end print v(tend) in ms. A bench whose stimulus
# ends the run itself prints v(finished), high from its last hold on.
END_MARKER = "v(tend)"
FINISHED_MARKER = "v(finished)"

# Older ngspice releases name source currents after the branch.
ALIASES = {"vsup#branch": "i(vsup)"}


# ----------------------------------------------------------------------
#  Waveform table
# ----------------------------------------------------------------------

class Waves:
    def __init__(self, names, data, source="waves"):
        self.source = source
        self.names = list(names)
        self.data = data
        self.index = {name: column for column, name in enumerate(self.names)}

    def __contains__(self, name):
        return name in self.index

    def __getitem__(self, name):
        if name not in self.index:
            raise MeasureError(f"{self.source}: column {name} missing")
        return self.data[:, self.index[name]]

    def __len__(self):
        return self.data.shape[0]

    @property
    def time(self):
        return self.data[:, 0]

    @property
    def end(self):
        return float(self.data[-1, 0])

    def require(self, names):
        missing = [name for name in names if name not in self.index]
        if missing:
            raise MeasureError(f"{self.source}: column {', '.join(missing)} missing")

    def check_complete(self):
        marker = self["v(tend)"]
        planned_ms = float(marker[-1])
        if planned_ms <= 0.0:
            raise MeasureError(f"{self.source}: v(tend) is {planned_ms:g}, not a planned end time")
        if np.max(np.abs(marker - planned_ms)) > END_TOLERANCE * planned_ms:
            raise MeasureError(f"{self.source}: v(tend) is not constant")

        planned = planned_ms * 1e-3
        if self.end < planned * (1.0 - END_TOLERANCE):
            raise MeasureError(
                f"{self.source}: truncated at {self.end * 1e3:.6g} ms of {planned_ms:.6g} ms"
            )

    def check_finished(self):
        high = self[FINISHED_MARKER] > 0.5 * self["v(vdd)"]
        if not high[-1]:
            raise MeasureError(
                f"{self.source}: truncated at {self.end * 1e3:.6g} ms, {FINISHED_MARKER} never rose"
            )
        if np.count_nonzero(high[1:] != high[:-1]) != 1:
            raise MeasureError(f"{self.source}: {FINISHED_MARKER} does not rise exactly once")


# ----------------------------------------------------------------------
#  Parsing
# ----------------------------------------------------------------------

def parse_table(text, source="waves"):
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{source}: empty file")

    header_line, header = lines[0]
    names = [ALIASES.get(name.lower(), name.lower()) for name in header.split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{source}: line {header_line}: header does not start with time")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{source}: duplicate column {', '.join(duplicates)}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{source}: line {number}: {len(fields)} fields, header has {len(names)}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{source}: line {number}: unparsable number") from None

    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{source}: only {len(rows)} rows, at least {MIN_ROWS} needed")

    data = np.array(rows, dtype=float)

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(
            f"{source}: line {lines[row + 1][0]}: {names[column]} is {data[row, column]}"
        )

    steps = np.diff(data[:, 0])
    if (steps <= 0.0).any():
        row = int(np.argmax(steps <= 0.0)) + 1
        raise MeasureError(f"{source}: line {lines[row + 1][0]}: time does not increase")

    return Waves(names, data, source)


def read_waves(path, required=COLUMNS, marker=END_MARKER):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    waves = parse_table(text, str(path))
    waves.require(required)
    if marker == FINISHED_MARKER:
        waves.check_finished()
    elif marker == END_MARKER:
        waves.check_complete()
    else:
        raise MeasureError(f"{path}: unknown end marker {marker}")
    return waves
