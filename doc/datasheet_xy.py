# ======================================================================
#  datasheet_xy.py  -  datasheet section of the two-dimensional detector
# ======================================================================

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

DOC = Path(__file__).resolve().parent
ROOT = DOC.parent
for folder in (ROOT, DOC):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from datasheet import (
    FIGURE,
    NUMBER,
    PIXELS,
    PLOT_DPI,
    PLOT_SIZE,
    ROUTED,
    RTL,
    Log,
    Runs,
    SheetError,
    current_label,
    fixed,
    in_words,
    limit_text,
    relative,
    table,
    vector_centroid,
)
from measure.figures import SUPPLY_WINDOW
from measure.xy import CHAIN, FRAME_BITS, LOAD_EDGES, READ_EDGES, SAMPLE_EDGE, frame_bits

CONFIG = ROOT / "signoff" / "speckcentroid_xy_sweeps.toml"
ARRAY = ROOT / "bench" / "pixel_array.spice"
PLOT_NAME = "xy_error.png"

DRAWN_LEAVES = "drawn leaves, estimated top wiring"
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}
COMMAND_NETLISTS = {"xy_readout": RTL, "xy_flow": ROUTED}

NOTE = re.compile(r"^(post xy \w+|flow): (.*)$")
HOLD = re.compile(rf"^([xy]): hold spot=({NUMBER}) ipk=({NUMBER}) winners=(\d+) vector=(\S+)"
                  rf" centroid=({NUMBER}|none) error=({NUMBER})$")
PARAMETER = re.compile(rf"\b(\w+)\s*=\s*({NUMBER}[a-zA-Z]*)(?=\s|$)")
PITCH = re.compile(rf"\(({NUMBER}) um pitch\)")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

DECIMALS = {"winners": 0, "px": 2, "ms": 2, "uA": 3, "ns": 3, "cycles": 0, "bits": 0, "changes": 0}
AXES = ("x", "y")
SPOT_TOLERANCE = 0.01

FRAME_FIELDS = (
    ("win_x", 16, "Winner bits of the x ring, pixel 15 first"),
    ("win_y", 16, "Winner bits of the y ring, pixel 15 first"),
    ("code_x", 4, "DAC code of the x ring"),
    ("code_y", 4, "DAC code of the y ring"),
    ("done_x", 1, "Calibration of the x ring done"),
    ("done_y", 1, "Calibration of the y ring done"),
)


# ----------------------------------------------------------------------
#  Readers
# ----------------------------------------------------------------------

def read_log(path):
    """Figures of one post or command log. The detector's post scripts
    sign their notes as post xy BENCH, which the channel's reader does not
    take, so the detector has its own."""
    if not path.is_file():
        raise SheetError(f"missing {path}")
    log = Log(path)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        figure = FIGURE.match(text)
        note = NOTE.match(text)
        if figure:
            value = float(figure[2])
            if not math.isfinite(value):
                raise SheetError(f"{path}:{number}: {figure[1]} is not finite")
            log.figures.setdefault(figure[1], []).append(value)
        elif text.startswith("* "):
            log.comments.append(text[2:])
        elif note and "FAIL" not in note[2]:
            log.notes.append(text)
        elif text:
            raise SheetError(f"{path}:{number}: unparsed line: {text}")
    return log


def load_config(path):
    """A configuration with the file it includes: tables are merged and
    lists of tables follow the included file's."""
    if not path.is_file():
        raise SheetError(f"missing {path}")
    config = tomllib.loads(path.read_text())
    included = config.pop("include", None)
    if included is None:
        return config
    merged = load_config(ROOT / included)
    for key, value in config.items():
        if isinstance(value, list):
            merged[key] = merged.get(key, []) + value
        elif isinstance(value, dict):
            merged[key] = {**merged.get(key, {}), **value}
        else:
            merged[key] = value
    return merged


def read_config():
    config = load_config(CONFIG)
    for key in ("corner", "bench", "spec", "goal"):
        if not config.get(key):
            raise SheetError(f"{CONFIG}: no [[{key}]]")
    return config


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1)


class Deck:
    """Values of one run's run.sp. signoff writes its own .param lines
    after the deck's, so the last assignment of a name counts."""

    def __init__(self, path):
        if not path.is_file():
            raise SheetError(f"missing {path}")
        self.path = path
        self.text = path.read_text()

    def param(self, name):
        found = []
        for line in self.text.splitlines():
            if line.lower().startswith(".param"):
                found += [value for key, value in PARAMETER.findall(line) if key == name]
        if not found:
            raise SheetError(f"{self.path}: no .param {name}")
        try:
            return spice_number(found[-1])
        except ValueError:
            raise SheetError(f"{self.path}: .param {name}={found[-1]} is not a number") from None

    def element(self, name):
        """Fields of the element line NAME."""
        lines = [line.split() for line in self.text.splitlines() if line.split()[:1] == [name]]
        if len(lines) != 1:
            raise SheetError(f"{self.path}: {len(lines)} lines of element {name}, one expected")
        return lines[0]

    def current(self, name):
        fields = self.element(name)
        try:
            return spice_number(fields[3])
        except (IndexError, ValueError):
            raise SheetError(f"{self.path}: unread current of {name}") from None

    def pulse_period(self, name):
        match = re.search(r"pulse\(([^)]*)\)", " ".join(self.element(name)))
        fields = match[1].split() if match else []
        try:
            return spice_number(fields[6])
        except (IndexError, ValueError):
            raise SheetError(f"{self.path}: unread pulse period of {name}") from None


def array_pitch():
    if not ARRAY.is_file():
        raise SheetError(f"missing {ARRAY}")
    found = PITCH.findall(ARRAY.read_text())
    if len(found) != 1:
        raise SheetError(f"{ARRAY}: {len(found)} pixel pitches, one expected")
    return float(found[0])


# ----------------------------------------------------------------------
#  Run folder
# ----------------------------------------------------------------------

def run_name(value):
    """signoff's run folder of one place, tt ipeak=10p as tt_ipeak_10p."""
    parts = [value.corner]
    for assignment in value.at.split():
        key, _, setting = assignment.partition("=")
        parts += [key, setting]
    return "_".join(parts)


def places(value):
    return dict(assignment.partition("=")[::2] for assignment in value.at.split())


class Detector(Runs):
    def __init__(self, folder, config):
        super().__init__(folder)
        self.config = config
        self.benches = {bench["name"]: bench for bench in config["bench"]}

    def log(self, bench, run):
        key = (bench, run)
        if key not in self.logs:
            if bench not in self.benches:
                raise SheetError(f"{CONFIG}: no bench {bench}")
            name = "command.log" if "command" in self.benches[bench] else "post.log"
            self.logs[key] = read_log(self.run_folder(bench, run) / name)
        return self.logs[key]

    def deck(self, bench, run):
        return Deck(self.run_folder(bench, run) / "run.sp")


# ----------------------------------------------------------------------
#  Rows
# ----------------------------------------------------------------------

@dataclass
class Row:
    spec: dict
    bench: str
    figure: str
    values: list
    netlist: str


def same(first, second):
    return math.isclose(first, second, rel_tol=1e-4, abs_tol=1e-9)


def check_value(runs, row, value):
    """Each value must equal its figure in the run's log, or the mean over
    the sample folders, so that the table and the verdict agree."""
    run = run_name(value)
    if value.samples:
        folders = runs.sample_runs(row.bench, run)
        if len(folders) != value.samples:
            raise SheetError(f"row {row.spec['name']} at {run} is a mean of {value.samples} samples,"
                             f" {runs.spec / row.bench} has {len(folders)} folders {run}_sample_N")
        figures = [runs.figure(row.bench, folder, row.figure) for folder in folders.values()]
        found = sum(figures) / len(figures)
    else:
        found = runs.figure(row.bench, run, row.figure)
    if not same(found, value.value):
        raise SheetError(f"{runs.spec / row.bench / run}: {row.figure} = {found:g} disagrees with"
                         f" row {row.spec['name']} ({value.value:g})")


def read_rows(runs, config):
    rows = []
    for spec in config["spec"]:
        bench, _, figure = spec["figure"].partition(".")
        if bench not in runs.benches:
            raise SheetError(f"{CONFIG}: row {spec['name']} names no bench of the configuration")
        netlist = COMMAND_NETLISTS.get(bench) if "command" in runs.benches[bench] else DRAWN_LEAVES
        if netlist is None:
            raise SheetError(f"no netlist label for command bench {bench}")
        runs.netlist(spec["name"])
        row = Row(spec, bench, figure, runs.row(spec["name"]), netlist)
        for value in row.values:
            check_value(runs, row, value)
        rows.append(row)
    return rows


def decimals(row):
    if any(value.samples for value in row.values):
        return 2
    unit = row.spec.get("unit", "")
    if unit in DECIMALS:
        return DECIMALS[unit]
    return 0 if all(value.value == int(value.value) for value in row.values) else 2


def corner_cell(row, corner):
    """Value at one corner, the worst by the limit where the row was run
    at several places there."""
    found = [value.value for value in row.values if value.corner == corner]
    digits = decimals(row)
    if not found:
        return ""
    if len(found) == 1:
        return fixed(found[0], digits)
    low, high = row.spec.get("min"), row.spec.get("max")
    if high is not None and low is None:
        return fixed(max(found), digits)
    if low is not None and high is None:
        return fixed(min(found), digits)
    return f"{fixed(min(found), digits)} to {fixed(max(found), digits)}"


def place_text(row):
    """Conditions beyond the row's own text: its settings and samples."""
    settings = {}
    for value in row.values:
        for key, setting in places(value).items():
            settings.setdefault(key, [])
            if setting not in settings[key]:
                settings[key].append(setting)
    parts = [f"{key} {in_words(found)}" for key, found in settings.items()]
    samples = sorted({value.samples for value in row.values if value.samples})
    if samples:
        parts.append(f"mean of {in_words(str(count) for count in samples)} samples")
    corners = [value.corner for value in row.values]
    if len(corners) != len(set(corners)):
        two_sided = "min" in row.spec and "max" in row.spec
        parts.append("range shown" if two_sided else "worst shown")
    return f" ({', '.join(parts)})" if parts else ""


def parameter_rows(rows, corners):
    cells = []
    for row in rows:
        cells.append([row.spec["name"], row.spec.get("about", "") + place_text(row)]
                     + [corner_cell(row, corner) for corner in corners]
                     + [row.spec.get("unit", ""), limit_text(row.spec), row.netlist])
    return cells


# ----------------------------------------------------------------------
#  Supply
# ----------------------------------------------------------------------

@dataclass
class Supply:
    analog: float
    logic: float
    total: float
    limit: float
    measuring: float
    free: float
    leakage: float


def supply_split(runs, rows, config, vdd):
    """The goal's terms as signoff reported them, each checked against its
    row's values, with the flow's other power figures from the run that
    gave the logic term."""
    by_name = {row.spec["name"]: row for row in rows}
    goal = next((goal for goal in config["goal"] if goal.get("figure") == "xy_supply_ua"), None)
    if goal is None or "max" not in goal:
        raise SheetError(f"{CONFIG}: no [[goal]] xy_supply_ua with a max")
    terms = re.findall(r"spec\.(\w+)", goal.get("value", ""))
    if sorted(terms) != ["xy_supply_analog", "xy_supply_logic"]:
        raise SheetError(f"{CONFIG}: goal xy_supply_ua is {goal.get('value')!r}, not analog plus logic")

    figures = runs.report["figures"]
    found = {}
    for name in ["xy_supply_ua"] + [f"spec.{term}" for term in terms]:
        if name not in figures:
            raise SheetError(f"{runs.folder / 'report.json'}: no figure {name}")
        found[name] = figures[name]
    for term in terms:
        if term not in by_name:
            raise SheetError(f"{CONFIG}: no row {term}")
        if not any(same(value.value, found[f"spec.{term}"]) for value in by_name[term].values):
            raise SheetError(f"spec.{term} = {found[f'spec.{term}']:g} is none of the row's values")
    analog, logic = found["spec.xy_supply_analog"], found["spec.xy_supply_logic"]
    if not math.isclose(found["xy_supply_ua"], analog + logic, abs_tol=1e-6):
        raise SheetError(f"xy_supply_ua = {found['xy_supply_ua']:g} is not xy_supply_analog + xy_supply_logic"
                         f" ({analog:g} + {logic:g})")

    if len(by_name["xy_supply_analog"].values) != 1 or by_name["xy_supply_analog"].values[0].corner != "tt":
        raise SheetError("row xy_supply_analog must hold one value, at tt")
    source = next(value for value in by_name["xy_supply_logic"].values if same(value.value, logic))
    flow = runs.log("xy_flow", run_name(source))
    return Supply(analog, logic, found["xy_supply_ua"], goal["max"], runs.figure("xy_typ", "tt", "supply_meas_ua"),
                  flow.value("logic_power_free_nw") / vdd / 1000, flow.value("leakage_nw"))


# ----------------------------------------------------------------------
#  Position over the subaperture
# ----------------------------------------------------------------------

@dataclass
class Reading:
    spot: float
    read: float
    error: float


@dataclass
class PositionRun:
    label: str
    row: str
    run: str
    peak: float
    readings: dict
    log: Log

    def spots(self):
        return [(x.spot, y.spot) for x, y in zip(self.readings["x"], self.readings["y"])]


def hold_readings(log, axis):
    readings, peaks = [], set()
    for comment in log.comments:
        if not comment.startswith(f"{axis}: hold "):
            continue
        match = HOLD.match(comment)
        if not match:
            raise SheetError(f"{log.path}: unread hold line: {comment}")
        spot, vector, printed = float(match[2]), match[5], match[6]
        read = vector_centroid(vector)
        if (read is None) != (printed == "none") or (read is not None and abs(read - float(printed)) > 1e-3):
            raise SheetError(f"{log.path}: centroid={printed} disagrees with vector {vector}")
        if int(match[4]) != vector.count("1"):
            raise SheetError(f"{log.path}: winners={match[4]} disagrees with vector {vector}")
        error = float(match[7])
        if read is not None and abs(read - spot - error) > SPOT_TOLERANCE:
            raise SheetError(f"{log.path}: error={match[7]} disagrees with spot {match[2]} and centroid {printed}")
        readings.append(Reading(spot, read, error if read is not None else math.nan))
        peaks.add(float(match[3]) * 1e-12)
    if len(peaks) != 1:
        raise SheetError(f"{log.path}: {axis} hold lines at {len(peaks)} peak currents, one expected")
    return readings, peaks.pop()


def worst_error(readings):
    # post counts a hold without a winner as an error of 16 px
    return max(PIXELS if math.isnan(reading.error) else abs(reading.error) for reading in readings)


def position_run(runs, row, value):
    run = run_name(value)
    log = runs.log("xy_position", run)
    readings, peaks = {}, set()
    for axis in AXES:
        readings[axis], peak = hold_readings(log, axis)
        peaks.add(peak)
        stated = log.value(f"error_{axis}_px")
        if not math.isclose(worst_error(readings[axis]), stated, abs_tol=SPOT_TOLERANCE):
            raise SheetError(f"{log.path}: error_{axis}_px = {stated:g} disagrees with its hold lines")
    count = log.value("hold_count")
    if len(peaks) != 1 or any(len(found) != count for found in readings.values()):
        raise SheetError(f"{log.path}: hold lines per axis {[len(found) for found in readings.values()]},"
                         f" hold_count = {count:g}, at one peak")
    peak = peaks.pop()
    return PositionRun(f"{value.corner}, {current_label(peak)}", row, run, peak, readings, log)


def position_runs(runs, rows):
    found = []
    for name in ("xy_position", "xy_position_range"):
        row = next((row for row in rows if row.spec["name"] == name), None)
        if row is None or row.bench != "xy_position":
            raise SheetError(f"{CONFIG}: no row {name} on bench xy_position")
        found += [position_run(runs, name, value) for value in row.values]
    spots = {tuple(run.spots()) for run in found}
    if len(spots) != 1:
        raise SheetError(f"the position runs {in_words([run.run for run in found])} hold different spots")
    return found


def position_rows(found):
    cells = []
    for run in found:
        counts = {axis: f"{run.log.value(f'winners_{axis}_min'):.0f} to {run.log.value(f'winners_{axis}_max'):.0f}"
                  for axis in AXES}
        cells.append([run.run, current_label(run.peak), fixed(run.log.value("error_x_px"), 2),
                      fixed(run.log.value("error_y_px"), 2), counts["x"], counts["y"], run.row])
    return cells


def plot_errors(path, data):
    found, limit = data
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure = pyplot.figure(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    grid = figure.add_gridspec(2, 2, width_ratios=(1, 1.25))
    area = figure.add_subplot(grid[:, 0])
    top = figure.add_subplot(grid[0, 1])
    panels = {"x": top, "y": figure.add_subplot(grid[1, 1], sharex=top)}
    markers = "os^Dv<>"
    spots = found[0].spots()

    # subaperture, y growing downwards as in the array
    area.set_xlim(-0.5, PIXELS - 0.5)
    area.set_ylim(PIXELS - 0.5, -0.5)
    area.set_aspect("equal")
    area.set_xticks(range(0, PIXELS, 3))
    area.set_yticks(range(0, PIXELS, 3))
    area.set_xticks([pixel - 0.5 for pixel in range(PIXELS + 1)], minor=True)
    area.set_yticks([pixel - 0.5 for pixel in range(PIXELS + 1)], minor=True)
    area.grid(True, which="minor", alpha=0.25)
    area.tick_params(which="minor", length=0)
    area.set_xlabel("x (px)")
    area.set_ylabel("y (px)")
    for index, run in enumerate(found):
        for x, y in zip(run.readings["x"], run.readings["y"]):
            if x.read is None or y.read is None:
                continue
            area.plot([x.spot, x.read], [y.spot, y.read], color=f"C{index}", linewidth=0.8)
            area.plot(x.read, y.read, marker=markers[index % len(markers)], markersize=4,
                      markerfacecolor="none", color=f"C{index}")
    for number, (x, y) in enumerate(spots, 1):
        area.plot(x, y, marker="+", color="black", markersize=7)
        area.annotate(str(number), (x, y), textcoords="offset points", xytext=(4, 3), fontsize="x-small")

    # signed error per point, runs set slightly apart
    spread = 0.1
    for axis, axes in panels.items():
        for index, run in enumerate(found):
            shift = (index - (len(found) - 1) / 2) * spread
            axes.plot([number + shift for number in range(1, len(spots) + 1)],
                      [reading.error for reading in run.readings[axis]], linestyle="none",
                      marker=markers[index % len(markers)], markersize=4, markerfacecolor="none",
                      color=f"C{index}", label=run.label)
        for bound in (-limit, limit):
            axes.axhline(bound, color="red", linestyle="--", linewidth=1)
        axes.set_ylim(-1.4 * limit, 1.4 * limit)
        axes.set_ylabel(f"{axis} error (px)")
        axes.grid(True, alpha=0.3)
    panels["x"].tick_params(labelbottom=False)
    panels["y"].set_xticks(range(1, len(spots) + 1))
    panels["y"].set_xlabel("point")
    handles, labels = panels["x"].get_legend_handles_labels()

    # The legend sits below the panels, so the layout leaves it a strip
    # and the figure is saved here rather than through save_plot, whose
    # own layout pass would take the strip back.
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize="x-small", frameon=False)
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    pyplot.close(figure)


# ----------------------------------------------------------------------
#  Pins and frame
# ----------------------------------------------------------------------

def pin_rows(bias, clock, sclk, vdd):
    return [
        ["x0..x15", "in", "Column line j (cathodes of the column photodiodes), held by the x ring's cascodes"],
        ["y0..y15", "in", "Row line i (cathodes of the row photodiodes), held by the y ring's cascodes"],
        ["pdark", "in", "Covered line, source of the dark-current copies of both rings"],
        ["ibias", "in", f"Bias current input, {bias * 1e9:g} nA into the pin from vdd"],
        ["clk", "in", f"Calibration clock, {frequency(clock)}"],
        ["rst_n", "in", "Reset, active low, starts both calibrations when released"],
        ["load", "in", f"Read request, held high for {LOAD_EDGES} rising edges of sclk"],
        ["sclk", "in", f"Serial clock, run only during a read ({frequency(sclk)} in the benches)"],
        ["sdi", "in", "Serial data from the sdo of the detector farther along the chain"],
        ["sdo", "out", "Serial data, most significant bit first, changes on the falling edge of sclk"],
        ["done", "out", "Asserted once both calibrations are done"],
        ["vdd", "supply", f"Supply, {vdd:g} V"],
        ["vss", "supply", "Ground"],
        ["win_x[15:0], win_y[15:0]", "internal", "Winner bits of the two rings, into wta_cal and xy_readout"],
        ["code_x[3:0], code_y[3:0]", "internal", "DAC codes from the two wta_cal to the rings' cal_dac"],
    ]


def position_text(value):
    text = f"{value:.2f}"
    return text[:-1] if text.endswith("0") else text


def frequency(period):
    rate = 1 / period
    return f"{rate / 1e6:g} MHz" if rate >= 1e6 else f"{rate / 1e3:g} kHz"


def frame_rows():
    """The frame table, checked bit by bit against the post script's own
    frame layout."""
    widths = [width for _, width, _ in FRAME_FIELDS]
    if sum(widths) != FRAME_BITS:
        raise SheetError(f"frame fields hold {sum(widths)} bits, measure.xy has {FRAME_BITS}")
    rows, top = [], FRAME_BITS - 1
    for index, (name, width, about) in enumerate(FRAME_FIELDS):
        ones = [(1 << width) - 1 if field == index else 0 for field in range(len(FRAME_FIELDS))]
        set_bits = [FRAME_BITS - 1 - place for place, bit in enumerate(frame_bits(*ones)) if bit]
        if set_bits != list(range(top, top - width, -1)):
            raise SheetError(f"measure.xy places {name} at bits {set_bits}, not {top} down")
        bits = f"{top}..{top - width + 1}" if width > 1 else str(top)
        rows.append([bits, f"{name}[{width - 1}:0]" if width > 1 else name, about])
        top -= width
    return rows


def failed_items(report):
    """Names of the failed rows, or of a failed check that has none."""
    names = []
    for check, entry in report["checks"].items():
        items = [item.get("name", check) for item in entry.get("items", []) if item.get("status") == "fail"]
        names += items or ([check] if entry.get("status") == "fail" else [])
    return names


# ----------------------------------------------------------------------
#  Section
# ----------------------------------------------------------------------

def detector_section(runs_folder, link, figure):
    """Markdown of section 11 and its plots as {name: (plot, data)}."""
    config = read_config()
    runs = Detector(runs_folder, config)
    folder = relative(runs_folder)
    corners = [corner["name"] for corner in config["corner"]]
    tt = next((corner for corner in config["corner"] if corner["name"] == "tt"), None)
    if tt is None:
        raise SheetError(f"{CONFIG}: no corner tt")
    leaves = config.get("library", {}).get("cells", [])
    parasitics = PARASITICS.get(config.get("library", {}).get("parasitics"))
    if not leaves or not parasitics:
        raise SheetError(f"{CONFIG}: no [library] cells with parasitics {' or '.join(PARASITICS)}")

    rows = read_rows(runs, config)
    supply = supply_split(runs, rows, config, tt["vdd"])
    found = position_runs(runs, rows)
    typ = runs.deck("xy_typ", "tt")
    position = runs.deck("xy_position", found[0].run)
    bias = typ.current("ibench")
    clock = typ.pulse_period("vclock")
    sclk = typ.param("sclk_period")
    pitch = array_pitch()
    reference = (position.param("reference_x"), position.param("reference_y"))
    labels = sorted({value.netlist for row in rows for value in row.values})
    limit = next(row for row in rows if row.spec["name"] == "xy_position").spec.get("max")
    if limit is None:
        raise SheetError(f"{CONFIG}: row xy_position has no max")
    no_corners = [name for name, bench in runs.benches.items() if "no_corners" in bench]
    repeated = [row for row in rows if row.bench in no_corners and len(row.values) > 1]
    blank = sum(reading.read is None for run in found for axis in AXES for reading in run.readings[axis])
    at_peak = [run.run for run in found if run.row == "xy_position"]
    ranged = [current_label(run.peak) for run in found if run.row == "xy_position_range"]
    window = f"{SUPPLY_WINDOW * 1e3:g} ms"
    source = f"`signoff run signoff/speckcentroid_xy_sweeps.toml --out {folder}`"
    failed = failed_items(runs.report)

    lines = []
    add = lines.append
    add("## 11. Two-dimensional detector")
    add("")
    add(f"speckcentroid_xy locates one lenslet spot on a subaperture of {PIXELS} x {PIXELS} pixels at a "
        f"pitch of {pitch:g} um. Each pixel holds a row and a column photodiode. The row lines feed one "
        f"ring (y) and the column lines another (x), each a channel built from the drawn "
        f"{in_words(cell for cell in leaves if cell != 'bias_gen')}, and one bias_gen serves both. "
        f"Two instances of wta_cal calibrate the rings from one clock and reset, and xy_readout shifts "
        f"both winner vectors, both codes and both done bits out as one {FRAME_BITS}-bit serial frame. "
        f"The figures of this section come from {source} (verdict {runs.report['verdict']})."
        + (f" The run failed on {in_words(failed)}." if failed else ""))
    add("")
    add("### 11.1 Pins")
    add("")
    add("The detector's pins are listed in the following table, together with the signals between its "
        "analog part and its logic, which stay inside the detector.")
    add("")
    add(table(["Port", "Direction", "Description"], pin_rows(bias, clock, sclk, tt["vdd"])))
    add("")
    add("### 11.2 Read-out frame")
    add("")
    add(f"The following table gives the {FRAME_BITS}-bit frame in the order in which it leaves sdo.")
    add("")
    add(table(["Bits", "Field", "Description"], frame_rows()))
    add("")
    add(f"A read begins when the host raises load and holds it for {LOAD_EDGES} rising edges of sclk. "
        f"The winner bits, codes and done bits are sampled on edge {SAMPLE_EDGE + 1} and the frame is "
        f"captured into the shift register on edge {LOAD_EDGES}, so that a read after a spell of idle "
        f"sclk returns the present winners. The frame then shifts out most significant bit first while "
        f"sdi shifts in behind it. sdo changes on the falling edge of sclk, so that the detector nearer "
        f"the host, which takes sdo on its sdi, has half a period of hold. The benches read a chain of {len(CHAIN)} detectors in "
        f"{READ_EDGES} sclk cycles.")
    add("")
    add("### 11.3 Key parameters")
    add("")
    add(f"The following table gives every row of signoff/speckcentroid_xy_sweeps.toml at each corner at which it "
        f"ran ({source}). A row run at several places of one corner shows its worst value there, and a "
        f"sampled row the mean over its samples. The limits are the project's own and ease none of the "
        f"specification's.")
    add("")
    add(table(["Row", "Conditions"] + corners + ["Unit", "Limit", "Netlist"], parameter_rows(rows, corners),
              ["l", "l"] + ["r"] * len(corners) + ["l", "l", "l"]))
    add("")
    add(f"\"Drawn leaves, estimated top wiring\" is the detector netlist design/speckcentroid_xy.spice with "
        f"{in_words(leaves)} each simulated as its own extraction ({parasitics}). The detector's top "
        f"is not drawn yet, so the netlist holds estimated wire loads between the leaves, and the pixel "
        f"array is the bench model of one kit photodiode per line. Both wta_cal and xy_readout run as RTL "
        f"in d_cosim in these benches. The read-out bench runs the RTL in Icarus, and the flow rows come "
        f"from the logic routed by the kit's stock OpenROAD flow. Note that signoff's value table labels "
        f"every row \"{in_words(labels)}\".")
    if repeated:
        alike = all(len({value.value for value in row.values}) == 1 for row in repeated)
        add("")
        add(f"The benches {in_words(no_corners)} simulate no analog corner. signoff ran each of them once "
            f"per corner of their rows. "
            + ("Every run gave the same figures." if alike else "The runs' figures differ, as the table shows."))
    add("")
    add("### 11.4 Supply current")
    add("")
    add(f"The detector's supply figure is the simulated analog current plus the switching and leakage "
        f"current of the routed logic at the benches' read activity, against {supply.limit:g} uA for the "
        f"whole detector. The following table gives the split (goal xy_supply_ua of {source}).")
    add("")
    add(table(["Part", "Current (uA)", "Limit (uA)", "Conditions", "Source"], [
        [f"Analog, largest {window} window", fixed(supply.analog, 3), f"{supply.limit:g}",
         f"both channels, the shared bias_gen and the {bias * 1e9:g} nA bench bias, tt, from reset release",
         "row xy_supply_analog, bench xy_typ"],
        ["Logic at the read activity", fixed(supply.logic, 3), f"{supply.limit:g}",
         f"routed logic at the benches' read activity, leakage of {supply.leakage:.3g} nW included",
         "row xy_supply_logic, bench xy_flow"],
        ["Detector", fixed(supply.total, 3), f"{supply.limit:g}", "sum of the two above",
         "goal xy_supply_ua"],
        ["Analog while measuring", fixed(supply.measuring, 3), "",
         "mean over the settled last quarter of the spot's hold, tt", "bench xy_typ, supply_meas_ua"],
        ["Logic with sclk running freely", fixed(supply.free, 3), "",
         f"as the logic row with sclk at {frequency(sclk)} all the time", "bench xy_flow, logic_power_free_nw"],
    ], ["l", "r", "r", "l", "l"]))
    add("")
    add(f"The logic's figures are the flow's power report at its typical corner divided by the supply of "
        f"{tt['vdd']:g} V. The last row shows why sclk runs only during a read.")
    add("")
    add("### 11.5 Position over the subaperture")
    add("")
    add(f"The position bench calibrates both rings against the reference beam at "
        f"({position_text(reference[0])}, {position_text(reference[1])}) px and then holds the spot at {len(found[0].spots())} points "
        f"of the subaperture. The following table gives the worst error on each axis and the range of "
        f"winner counts of every run ({source}, bench xy_position, {DRAWN_LEAVES}).")
    add("")
    add(table(["Run", "Peak", "Worst x error (px)", "Worst y error (px)", "x winners", "y winners", "Row"],
              position_rows(found), ["l", "l", "r", "r", "l", "l", "l"]))
    add("")
    add(f"![Position error over the subaperture]({link}/{PLOT_NAME})")
    add("")
    if blank:
        blank_text = f"{blank} readings had no winner and are left out."
    else:
        blank_text = "Every reading had a winner."
    add(f"Figure {figure}. Position error over the subaperture ({source}, bench xy_position, runs "
        f"{in_words(at_peak)} at {current_label(found[0].peak)} and tt at {in_words(ranged)}, "
        f"{DRAWN_LEAVES}). The left panel marks each numbered spot and joins it to the read position of "
        f"every run, x from the x ring's hold and y from the y ring's. The right panels give the signed "
        f"error of each point on each axis, with the limit of {limit:g} px dashed. {blank_text}")
    return "\n".join(lines), {PLOT_NAME: (plot_errors, (found, limit))}
