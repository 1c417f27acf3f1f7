#!/usr/bin/env python3
# ======================================================================
#  datasheet.py  -  datasheet of speckcentroid from sign-off runs
# ======================================================================

import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.transfer_table import Sample as TransferSample
CONFIGS = (
    ROOT / "signoff" / "speckcentroid.limits.toml",
    ROOT / "signoff" / "speckcentroid.toml",
    ROOT / "signoff" / "ring_core.limits.toml",
    ROOT / "signoff" / "ccomp.limits.toml",
    ROOT / "signoff" / "cal_dac.limits.toml",
    ROOT / "signoff" / "bias_gen.limits.toml",
    ROOT / "signoff" / "channel.limits.toml",
)

# drawn blocks: configuration, cell, locked row, what the row judges, the
# scale and decimals of its printed value
DRAWN = (
    ("ring_core", "ring_core", "core_winners", "winners, 100 pA at 7.4 px, code 6", 1, 0),
    ("ccomp", "ccomp", "ccomp_threshold", "rising threshold (nA), vth from a 10 nA diode", 1e9, 2),
    ("cal_dac", "cal_dac", "dac_follower_gain", "follower gain, sum 3.2 to 0.32 nA, code 6", 1, 3),
    ("bias_gen", "bias_gen", "bias_sink", "unit sink current (nA), 50 nA input", 1e9, 2),
    ("channel", "speckcentroid", "channel_winners", "winners after calibration, 100 pA at 7.4 px", 1, 0),
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})$")
NOTE = re.compile(r"^(flow|post \w+|model bench|logic bench): (.*)$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")
WHERE = re.compile(r"^(\w+)(?: ([^,]+))?(?:, mean of (\d+) samples)?$")
RECOVERY = re.compile(rf"^\.param trecover=\{{({NUMBER})m \+ ({NUMBER})n/ipeak\*1m\}}$", re.MULTILINE)
DONE = re.compile(rf"\bdone=({NUMBER})ms\b")
PERIOD = re.compile(rf"\bperiod=({NUMBER})us\b")
SWEEP_MISSES = re.compile(r"^# miss = 1 where .*; (\d+) of (\d+) rows$")
SWEEP_CALIBRATION = re.compile(r"final code (\d+), (\d+) cycles, (\d+) winners")
SWEEP_DIFFER = re.compile(r"^# (\d+) of (\d+) points differ$")
HOLD = re.compile(rf"^hold spot=({NUMBER}) ipk=({NUMBER}) winners=(\d+) vector=(\S+) centroid=({NUMBER}|none)"
                  rf" error=\S+$")
TRANSFER_SUMMARY = re.compile(r"^# (\w+): (\d+) of (\d+) within ")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PIXELS = 16
VDD = 1.8
BENCH_BIAS_NA = 50
FLOW_CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95", "typical": "tt_025C_1v80"}
INTENSITIES = ("10p", "30p", "100p", "300p", "1n")
RANGE_WINNERS = (2, 4)
HALF_PIXEL = 0.5
TRANSFER_RECORD = "transfer.csv"
TRANSFER_COLUMNS = ["corner", "sample", "applied_code", "t_low_px", "t_high_px", "worst_px",
                    "within_half_px", "spots_px", "read_px", "note"]
TRANSFER_FIGURES = ["applied_code", "t_low_px", "t_high_px", "worst_px"]

# netlists as each row was run
EXTRACTED = "extracted channel"
CHANNEL_ROWS = ("locate_corners", "calibration_winners", "calib_reference", "code_margin_reference",
                "calib_mismatch", "mismatch_10pA", "position_error_range", "supply_current",
                "transfer_error", "transfer_error_fine")
LOOP_NETLIST = "schematic cells, extracted wiring"
MODEL_AGAINST = "model against extracted channel"
MODEL_FIT = "model, fitted from schematics"
RTL = "RTL"
ROUTED = "routed"
LAYOUT = "layout"

PLOT_SIZE = (7.0, 4.0)
PLOT_DPI = 100


class SheetError(Exception):
    pass


# ----------------------------------------------------------------------
#  Readers
# ----------------------------------------------------------------------

@dataclass
class Log:
    path: Path
    figures: dict = field(default_factory=dict)
    comments: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def values(self, name):
        if name not in self.figures:
            raise SheetError(f"{self.path}: no figure {name}")
        return self.figures[name]

    def value(self, name):
        values = self.values(name)
        if len(values) != 1:
            raise SheetError(f"{self.path}: {len(values)} values of {name}, one expected")
        return values[0]


def read_log(path, strict=True):
    """Figures of one bench log. ngspice's own run.log is read with
    strict=False, because the simulator's chatter shares it."""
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
        elif not strict:
            continue
        elif text.startswith("* "):
            log.comments.append(text[2:])
        elif note and "FAIL" not in note[2]:
            log.notes.append(text)
        elif text:
            raise SheetError(f"{path}:{number}: unparsed line: {text}")
    return log


@dataclass
class Value:
    corner: str
    at: str
    samples: int
    value: float
    netlist: str


def read_values(path):
    if not path.is_file():
        raise SheetError(f"missing {path}")
    values = {}
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise SheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_HEADER):
            raise SheetError(f"{path}:{number}: {len(row)} columns, {len(VALUES_HEADER)} expected")
        name, where, value, _, netlist = row
        place = WHERE.match(where)
        if not place:
            raise SheetError(f"{path}:{number}: unread place {where!r} of {name}")
        try:
            number_value = float(value)
        except ValueError:
            raise SheetError(f"{path}:{number}: value {value!r} of {name} is not a number") from None
        if not math.isfinite(number_value):
            raise SheetError(f"{path}:{number}: value of {name} is not finite")
        values.setdefault(name, []).append(
            Value(place[1], place[2] or "", int(place[3] or 0), number_value, netlist))
    return values


def read_report(path):
    if not path.is_file():
        raise SheetError(f"missing {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SheetError(f"{path}: {error}") from None
    for key in ("name", "verdict", "figures", "checks"):
        if key not in report:
            raise SheetError(f"{path}: no {key}")
    return report


def read_configs():
    limits, corners = {}, []
    for path in CONFIGS:
        if not path.is_file():
            raise SheetError(f"missing {path}")
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            limits[spec["name"]] = spec
        if not corners:
            corners = data.get("corner", [])
    if not corners:
        raise SheetError(f"no [[corner]] in {CONFIGS[0]}")
    return limits, corners


# ----------------------------------------------------------------------
#  Run folders
# ----------------------------------------------------------------------

def drawn_figure(runs, name):
    value = runs.report["figures"].get(name)
    if value is None:
        raise SheetError(f"{runs.folder / 'report.json'}: no figure {name}")
    return value


def drawn_rows(drawn):
    """One line a drawn block: area, wiring, checks and its locked row."""
    rows = []
    for config, cell, row, about, scale, decimals in DRAWN:
        runs = drawn[config]
        checks = []
        for check in ("drc", "lvs"):
            entry = runs.report["checks"].get(check, {})
            if entry.get("status") not in ("pass", "fail") or not entry.get("items"):
                raise SheetError(f"{runs.folder / 'report.json'}: no {check} result")
            checks.append(entry["status"])
        values = ", ".join(f"{fixed(value.value * scale, decimals)} at {value.corner}"
                           for value in runs.row(row))
        rows.append([cell, f"{drawn_figure(runs, cell + '.area_um2'):.0f}",
                     f"{drawn_figure(runs, cell + '.wiring_fF'):.0f}", checks[0], checks[1],
                     f"{row}: {about}", values, runs.report["verdict"]])
    return rows


class Runs:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        if not self.spec.is_dir():
            raise SheetError(f"missing run folder {self.spec}")
        self.report = read_report(self.folder / "report.json")
        self.values = read_values(self.spec / "values.csv")
        self.logs = {}

    def row(self, name):
        if name not in self.values:
            raise SheetError(f"{self.spec / 'values.csv'}: no row {name}")
        return self.values[name]

    def run_folder(self, bench, run):
        folder = self.spec / bench / run
        if not folder.is_dir():
            raise SheetError(f"missing run folder {folder}")
        return folder

    def log(self, bench, run):
        key = (bench, run)
        if key not in self.logs:
            folder = self.run_folder(bench, run)
            for name, strict in (("post.log", True), ("command.log", True), ("run.log", False)):
                if (folder / name).is_file():
                    self.logs[key] = read_log(folder / name, strict)
                    break
            else:
                raise SheetError(f"{folder}: no post.log, command.log or run.log")
        return self.logs[key]

    def figure(self, bench, run, name):
        return self.log(bench, run).value(name)

    def only_run(self, bench):
        folder = self.spec / bench
        runs = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if len(runs) != 1:
            raise SheetError(f"{folder}: {len(runs)} run folders, one expected")
        return runs[0]

    def sample_runs(self, bench, run):
        """Sample folders of one run, as {number: folder name}."""
        folder = self.spec / bench
        found = {}
        if folder.is_dir():
            for path in folder.iterdir():
                match = SAMPLE.match(path.name)
                if match and match[1] == run and path.is_dir():
                    found[int(match[2])] = path.name
        if not found:
            raise SheetError(f"{folder}: no sample folders {run}_sample_N")
        return dict(sorted(found.items()))

    def samples(self, bench, run):
        return len(self.sample_runs(bench, run))

    def sampled_row(self, row, corner, bench, run):
        """The one value of a sampled row at a corner, checked against the
        sample folders that it was taken over."""
        found = [value for value in self.row(row) if value.corner == corner]
        folders = self.sample_runs(bench, run)
        if len(found) != 1 or found[0].samples != len(folders):
            raise SheetError(f"row {row} at {corner} holds {[value.samples for value in found]} samples,"
                             f" {self.spec / bench} has {len(folders)} folders {run}_sample_N")
        return found[0], folders

    def netlist(self, row):
        labels = sorted({value.netlist for value in self.row(row)})
        if len(labels) != 1 or not labels[0]:
            raise SheetError(f"{self.spec / 'values.csv'}: row {row} has netlist labels {labels}, one expected")
        return labels[0]

    def deck_value(self, bench, run, name, scale=""):
        """A .param of a run's own deck. signoff writes its --at values as
        .param lines after the deck's own, so the last line counts."""
        deck = self.run_folder(bench, run) / "run.sp"
        if not deck.is_file():
            raise SheetError(f"missing {deck}")
        pattern = re.compile(rf"^\.param {name}=({NUMBER}){scale}\s*$", re.MULTILINE)
        found = pattern.findall(deck.read_text())
        if not found:
            raise SheetError(f"{deck}: no .param {name}=N{scale} line")
        return float(found[-1]) * {"": 1, "m": 1e-3}[scale]

    def deck_reference(self, bench, run):
        return self.deck_value(bench, run, "reference")


def signoff_label(runs, rows):
    """signoff's one netlist label for the given rows."""
    labels = {runs.netlist(row) for row in rows}
    if len(labels) != 1:
        raise SheetError(f"rows {', '.join(rows)} carry netlist labels {sorted(labels)}, one expected")
    return labels.pop()


# ----------------------------------------------------------------------
#  Formatting
# ----------------------------------------------------------------------

def fixed(value, decimals):
    if value is None:
        return ""
    text = f"{value:.{decimals}f}"
    return "0" + text[2:] if text.startswith("-0") and float(text) == 0 else text


def corner_list(values):
    return "/".join(dict.fromkeys(value.corner for value in values))


def limit_text(spec):
    if spec is None:
        return ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        return ""
    return text + " (stretch)" if spec.get("stretch") else text


def table(header, rows, align=None):
    align = align or ["l"] * len(header)
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rules = ["-" * max(width, 3) for width in widths]
    rules = [rule[:-1] + ":" if side == "r" else rule for rule, side in zip(rules, align)]
    widths = [len(rule) for rule in rules]

    def line(cells):
        padded = [str(cell).rjust(width) if side == "r" else str(cell).ljust(width)
                  for cell, width, side in zip(cells, widths, align)]
        return "| " + " | ".join(padded) + " |"

    return "\n".join([line(header), "| " + " | ".join(rules) + " |"] + [line(row) for row in rows])


def vector_centroid(vector):
    if len(vector) != PIXELS or set(vector) - {"0", "1"}:
        raise SheetError(f"winner vector {vector!r} is not {PIXELS} bits")
    winners = [pixel for pixel, bit in enumerate(vector) if bit == "1"]
    if not winners:
        return None
    return sum(winners) / len(winners)


def amps(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def current_label(value):
    if value >= 1e-9:
        return f"{value * 1e9:g} nA"
    return f"{value * 1e12:g} pA"


# ----------------------------------------------------------------------
#  Key parameters
# ----------------------------------------------------------------------

@dataclass
class Parameter:
    name: str
    low: str
    typical: str
    high: str
    unit: str
    limit: str
    conditions: str
    netlist: str
    run: str

    def cells(self):
        return [self.name, self.low, self.typical, self.high, self.unit, self.limit,
                self.conditions, self.netlist, self.run]


PARAMETER_HEADER = ["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Conditions", "Netlist", "Run"]
PARAMETER_ALIGN = ["l", "r", "r", "r", "l", "l", "l", "l", "l"]


def worst(values, spec):
    """The worst of several values at one corner, by the row's limit."""
    if len(values) == 1:
        return values[0]
    low, high = (spec or {}).get("min"), (spec or {}).get("max")
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    raise SheetError(f"{len(values)} values at one corner and no one-sided limit to pick the worst")


def tt_value(runs, limits, row):
    values = [value.value for value in runs.row(row) if value.corner == "tt"]
    if not values:
        raise SheetError(f"row {row} has no value at tt")
    return worst(values, limits.get(row))


def row_parameter(runs, limits, label, row, unit, decimals, conditions, netlist,
                  show=("min", "typ", "max"), run=None):
    found = runs.row(row)
    values = [value.value for value in found]
    typical = tt_value(runs, limits, row) if "typ" in show else None
    columns = {
        "min": fixed(min(values), decimals) if "min" in show else "",
        "typ": fixed(typical, decimals) if "typ" in show else "",
        "max": fixed(max(values), decimals) if "max" in show else "",
    }
    return Parameter(label, columns["min"], columns["typ"], columns["max"], unit,
                     limit_text(limits.get(row)), conditions, netlist,
                     run or f"signoff run, {corner_list(found)}")


def sampled_parameter(runs, limits, label, row, corner, run, conditions="spot at 7.4 px"):
    value, _ = runs.sampled_row(row, corner, "typ", run)
    return Parameter(label, "", fixed(value.value, 2), "", "", limit_text(limits.get(row)),
                     f"{value.samples} mismatch samples at {value.corner}, {conditions}", EXTRACTED,
                     f"signoff run, {value.corner}, {value.samples} samples")


def key_parameters(runs, drawn, limits, corners, record):
    flow = runs.only_run("flow")
    logic = runs.only_run("logic")
    leakage_nw = runs.figure("flow", flow, "leakage_nw")
    supply_ua = tt_value(runs, limits, "supply_current")
    positions = int(runs.figure("position", "tt", "hold_count"))
    cases = int(runs.figure("logic", logic, "cases"))
    checks = int(runs.figure("logic", logic, "checks"))
    core = drawn["ring_core"]
    channel = drawn["channel"]
    area = drawn_figure(channel, "speckcentroid.area_um2")
    supply_meas_ua = runs.figure("typ", "tt", "supply_meas_ua")
    references = between_references(limits)
    low_count, high_count = RANGE_WINNERS
    typ_reference = runs.deck_reference("typ", "tt")
    default_reference = runs.deck_reference("calib", "tt")
    recovery_100p = {corner: runs.figure("typ", corner, "recovery_ms")
                     for corner in dict.fromkeys(value.corner for value in runs.row("locate_corners"))}
    if "tt" not in recovery_100p:
        raise SheetError("row locate_corners has no value at tt")
    recovery_10p = sampled_recovery(runs, "mismatch_10pA", "tt", "tt_ipeak_10p")
    transfer = transfer_conditions(runs, corners)
    transfer_label = f"Position error over one pixel, {current_label(transfer.peak)}"
    shares = {corner: share(samples) for corner, samples in record.items()}

    rows = [
        row_parameter(runs, limits, "Winners, spot at 7.4 px", "locate_corners", "winners", 0,
                      f"100 pA peak, FWHM 3 px, after calibration at {typ_reference:.2f} px", EXTRACTED),
        row_parameter(runs, limits, transfer_label, "transfer_error", "px", 2,
                      transfer.text(), EXTRACTED),
        row_parameter(runs, limits, f"{transfer_label}, stretch", "transfer_error_fine", "px", 2,
                      "as above", EXTRACTED, show=("max",)),
        Parameter(f"Share within {HALF_PIXEL:g} px over one pixel, mismatch", fixed(min(shares.values()), 2),
                  fixed(shares["tt"], 2), fixed(max(shares.values()), 2), "", "",
                  "as above, worst error of each mismatch sample, a failed run counted outside", EXTRACTED,
                  f"make mc, {in_words(record)}, {sample_counts(record)} samples"),
        row_parameter(runs, limits, f"Position error on the {positions}-position grid, 100 pA", "position_error",
                      "px", 2, f"{positions} positions from 2.0 to 13.0 px", EXTRACTED, show=("typ", "max")),
        row_parameter(runs, limits, f"Position error on the {positions}-position grid, 10 pA to 1 nA",
                      "position_error_range", "px", 2,
                      f"{positions} positions at each of 10, 30, 100, 300 pA and 1 nA peak", EXTRACTED,
                      show=("max",)),
        sampled_parameter(runs, limits, "Share within 1 px, 10 pA", "mismatch_10pA", "tt", "tt_ipeak_10p"),
        sampled_parameter(runs, limits, "Share within 0.5 px, 100 pA", "mismatch_100pA", "tt", "tt"),
        sampled_parameter(runs, limits, "Share within 0.5 px, 100 pA, 70 C", "dark_mismatch_hot",
                          "ff_hot", "ff_hot"),
        row_parameter(runs, limits, "Settling time, 100 pA", "settling", "ms", 2,
                      "one-pixel step between 7.0 and 8.0 px, worse direction", EXTRACTED,
                      show=("typ", "max")),
        row_parameter(runs, limits, "Settling time, 10 pA", "settling_10pA", "ms", 1,
                      "one-pixel step between 7.0 and 8.0 px, worse direction", EXTRACTED, show=("typ",)),
        row_parameter(runs, limits, "Calibration cycles", "calibration_cycles", "cycles", 0,
                      f"reset release to done, 10 kHz clock, reference 1 nA at {default_reference:.2f} px",
                      EXTRACTED + ", logic in d_cosim"),
        row_parameter(runs, limits, "Winners after calibration", "calibration_winners", "winners", 0,
                      f"reference beam, 1 nA at {default_reference:.2f} px", EXTRACTED + ", logic in d_cosim"),
        row_parameter(runs, limits, "Winners after calibration, reference between pixels",
                      "calib_reference", "winners", 0,
                      f"reference beam, 1 nA at {in_words(references)} px", EXTRACTED + ", logic in d_cosim",
                      show=("min", "max")),
        row_parameter(runs, limits, "Code margin, reference between pixels", "code_margin_reference",
                      "codes", 0, f"to the nearer edge of the {low_count}-to-{high_count}-winner run, "
                      f"search replayed on the codesweep counts, 1 nA at {in_words(references)} px",
                      EXTRACTED, show=("min",)),
        sampled_parameter(runs, limits, "Share calibrated under mismatch", "calib_mismatch", "tt", "tt",
                          f"{low_count} to {high_count} winners at done, reference at {typ_reference:.2f} px"),
        sampled_parameter(runs, limits, "Share calibrated under mismatch, 70 C", "calib_mismatch",
                          "ff_hot", "ff_hot",
                          f"{low_count} to {high_count} winners at done, reference at {typ_reference:.2f} px"),
        Parameter("Recovery after calibration, 100 pA", milliseconds(min(recovery_100p.values())),
                  milliseconds(recovery_100p["tt"]), milliseconds(max(recovery_100p.values())), "ms", "",
                  "done to the first winner vector that stays, spot at 7.4 px (section 6.4)", EXTRACTED,
                  f"signoff run, bench typ, {'/'.join(recovery_100p)}"),
        Parameter("Recovery after calibration, 10 pA", "", milliseconds(recovery_10p.median),
                  milliseconds(recovery_10p.worst), "ms", "",
                  f"as above, median and worst of {recovery_10p.count} mismatch samples", EXTRACTED,
                  f"signoff run, bench typ, tt, {recovery_10p.count} samples"),
        row_parameter(runs, limits, "Calibration cycles after a supply ramp", "ramp_cycles", "cycles", 0,
                      "100 us ramp from 0 V, reference beam on once the supply is up",
                      EXTRACTED + ", logic in d_cosim"),
        row_parameter(runs, limits, "Winners after a supply ramp", "ramp_winners", "winners", 0,
                      "as above", EXTRACTED + ", logic in d_cosim"),
        row_parameter(runs, limits, "Winners after a lit supply ramp", "ramp_lit_winners", "winners", 0,
                      "100 us ramp from 0 V, reference beam switched on with the supply",
                      EXTRACTED + ", logic in d_cosim"),
        row_parameter(runs, limits, "Level tracking, 1 nA to 100 pA", "level_tracking", "", 3,
                      "level shift over the winning cell's shift", EXTRACTED),
        row_parameter(runs, limits, "Supply current", "supply_current", "uA", 3,
                      f"27 C, 1.8 V, {BENCH_BIAS_NA} nA bias included, largest window average", EXTRACTED,
                      show=("typ",)),
        Parameter("Supply current including logic leakage", "",
                  fixed(supply_ua + leakage_nw / VDD / 1000, 3), "", "uA", "",
                  f"as above, plus wta_cal leakage of {leakage_nw:.3g} nW at "
                  f"{FLOW_CORNERS['typical']} ({leakage_nw / VDD:.3g} nA)",
                  EXTRACTED + ", routed logic", "signoff run, tt, and flow bench"),
        Parameter("Supply current while measuring", "", fixed(supply_meas_ua, 3), "", "uA", "",
                  f"27 C, 1.8 V, {BENCH_BIAS_NA} nA bias included, mean over the settled last quarter "
                  f"of the 100 pA hold at 7.4 px", EXTRACTED, "signoff run, bench typ, tt"),
        row_parameter(runs, limits, "Loop phase margin", "loop_stability", "deg", 1,
                      "winning cell and level follower, 10 pA and 1 nA, every code", LOOP_NETLIST,
                      show=("min", "typ")),
        row_parameter(runs, limits, "Model agreement", "model_agreement", "px", 2,
                      f"largest difference of signed position errors, {positions} positions at each "
                      f"of 10, 30, 100, 300 pA and 1 nA peak",
                      MODEL_AGAINST, show=("max",), run="signoff run, model bench, tt"),
        row_parameter(runs, limits, "Ring over replica specific current", "replica_ratio", "", 2,
                      "fitted, eight ring resistors drawn in the replica", MODEL_FIT, show=("typ",),
                      run="signoff run, model bench, tt"),
        row_parameter(runs, limits, "Logic bench failures", "logic_bench", "checks", 0,
                      f"{cases} cases, {checks} checks, around the channel model", RTL + " in d_cosim",
                      show=("typ",), run="signoff run, logic bench"),
        row_parameter(runs, limits, "Unknown outputs after reset", "logic_reset", "outputs", 0,
                      "reset test in Icarus", RTL, show=("typ",), run="signoff run, logic bench"),
        row_parameter(runs, limits, "Setup slack", "logic_setup_slack", "ns", 1,
                      f"{FLOW_CORNERS['slow']}, 5% derate", ROUTED, show=("typ",),
                      run="signoff run, flow bench"),
        row_parameter(runs, limits, "Hold slack", "logic_hold_slack", "ns", 3,
                      f"{FLOW_CORNERS['fast']}, 5% derate", ROUTED, show=("typ",),
                      run="signoff run, flow bench"),
        row_parameter(runs, limits, "Route and DRC violations", "logic_route", "", 0,
                      "router, its final check, KLayout and antenna", ROUTED, show=("typ",),
                      run="signoff run, flow bench"),
        Parameter("Logic cells", "", fixed(runs.figure("flow", flow, "cells"), 0), "", "cells", "",
                  f"{FLOW_CORNERS['typical']}", ROUTED, "signoff run, flow bench"),
        Parameter("Logic area", "", fixed(runs.figure("flow", flow, "area_um2"), 0), "", "um2", "",
                  "standard cells", ROUTED, "signoff run, flow bench"),
        Parameter("Channel area", "", fixed(area, 0), "", "um2", "",
                  "ring_core, 16 ccomp, cal_dac and bias_gen with their wiring", LAYOUT,
                  "signoff run (channel)"),
        row_parameter(core, limits, "Core winners, spot at 7.4 px", "core_winners", "winners", 0,
                      "ring core alone, 100 pA peak, code 6", LAYOUT + ", extracted",
                      run=f"signoff run (ring_core), {corner_list(core.row('core_winners'))}"),
    ]
    return rows


# ----------------------------------------------------------------------
#  Figures by corner
# ----------------------------------------------------------------------

def corner_names(corners):
    return [corner["name"] for corner in corners]


def codesweep_counts(runs, corner):
    log = runs.log("codesweep", corner)
    return [int(log.value(f"winners_code{code}")) for code in range(PIXELS)]


def calibration_rows(runs, corners):
    rows = []
    for corner in corner_names(corners):
        calib = runs.log("calib", corner)
        sweep = runs.log("codesweep", corner)
        periods = [float(match[1]) for comment in calib.comments if (match := PERIOD.search(comment))]
        if len(periods) != 1:
            raise SheetError(f"{calib.path}: {len(periods)} clock periods in its comments, one expected")
        cycles = calib.value("cycles")
        rows.append([
            corner, fixed(cycles, 0), fixed(cycles * periods[0] / 1000, 1),
            fixed(calib.value("winners"), 0), fixed(calib.value("found_code"), 0),
            fixed(calib.value("final_code"), 0),
            f"{sweep.value('window_low'):.0f} to {sweep.value('window_high'):.0f}",
            fixed(sweep.value("window_margin"), 0),
        ])
    return rows


def range_text(log):
    """Run of codes with 2 to 4 winners around the replayed applied code."""
    if log.value("range_margin") < 0:
        code = int(log.value("search_final"))
        return f"none, {log.value(f'winners_code{code}'):.0f} winners at code {code}"
    return f"{log.value('range_low'):.0f} to {log.value('range_high'):.0f}"


def in_words(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def done_at(log):
    times = [float(match[1]) for comment in log.comments if (match := DONE.search(comment))]
    if len(times) != 1:
        raise SheetError(f"{log.path}: {len(times)} done times in its comments, one expected")
    return times[0]


def between_references(limits):
    lists = []
    for row in ("calib_reference", "code_margin_reference"):
        found = (limits.get(row) or {}).get("at", {}).get("reference")
        if not found:
            raise SheetError(f"row {row} has no reference list")
        lists.append([str(reference) for reference in found])
    if lists[0] != lists[1]:
        raise SheetError(f"rows calib_reference and code_margin_reference name different references,"
                         f" {lists[0]} and {lists[1]}")
    return lists[0]


def place_value(runs, row, corner, at, log, name):
    """The row's value at one place, which must equal the figure in the
    log, so that the table and the verdict come from the same run."""
    found = [value for value in runs.row(row) if value.corner == corner and value.at == at]
    if len(found) != 1:
        raise SheetError(f"row {row} has {len(found)} values at {corner} {at}".rstrip() + ", one expected")
    figure = log.value(name)
    if not math.isclose(found[0].value, figure, rel_tol=1e-4, abs_tol=1e-9):
        raise SheetError(f"{log.path}: {name} = {figure:g} disagrees with row {row} at {corner} {at}".rstrip())
    return figure


def reference_rows(runs, corners, limits):
    references = between_references(limits)
    rows = []
    for corner in corner_names(corners):
        default = runs.deck_reference("calib", corner)
        if runs.deck_reference("codesweep", corner) != default:
            raise SheetError(f"calib and codesweep at {corner} run at different default references")
        places = [(float(reference), f"{corner}_reference_{reference}", f"reference={reference}")
                  for reference in references]
        places.append((default, corner, ""))
        for reference, run, at in sorted(places):
            calib = runs.log("calib", run)
            sweep = runs.log("codesweep", run)
            if at:
                winners = place_value(runs, "calib_reference", corner, at, calib, "winners")
                place_value(runs, "code_margin_reference", corner, at, sweep, "range_margin")
            else:
                winners = place_value(runs, "calibration_winners", corner, at, calib, "winners")
            rows.append([
                corner, fixed(reference, 2), fixed(winners, 0), fixed(calib.value("found_code"), 0),
                fixed(calib.value("final_code"), 0), fixed(sweep.value("search_final"), 0),
                range_text(sweep), fixed(sweep.value("range_margin"), 0),
            ])
    return rows


def mismatch_calibration(runs, corners):
    """Applied code and reference winners of every sample of calib_mismatch."""
    places = {value.corner for value in runs.row("calib_mismatch")}
    columns = {}
    for corner in [name for name in corner_names(corners) if name in places]:
        value, folders = runs.sampled_row("calib_mismatch", corner, "typ", corner)
        entries = {}
        for number, folder in folders.items():
            log = runs.log("typ", folder)
            entries[number] = (log.value("applied_code"), log.value("reference_winners"),
                               log.value("reference_in_range"))
        share = sum(entry[2] for entry in entries.values()) / len(entries)
        if not math.isclose(share, value.value, abs_tol=1e-6):
            raise SheetError(f"row calib_mismatch at {corner} is {value.value:g}, its samples'"
                             f" reference_in_range average {share:g}")
        columns[corner] = (value, entries)

    numbers = [sorted(entries) for _, entries in columns.values()]
    if any(found != numbers[0] for found in numbers):
        raise SheetError("calib_mismatch corners hold different sample numbers")
    rows = [[str(number)] + [cell for _, entries in columns.values()
                             for cell in (fixed(entries[number][0], 0), fixed(entries[number][1], 0))]
            for number in numbers[0]]
    return columns, rows


# ----------------------------------------------------------------------
#  Recovery after calibration
# ----------------------------------------------------------------------

@dataclass
class SampledRecovery:
    worst: float
    median: float
    count: int
    at: str


def bench_wait(runs):
    """The position bench's wait after the reference beam goes off, as
    base_ms + charge_nc/ipeak ms, read from its 10 pA run's deck."""
    deck = runs.run_folder("position", "tt_ipeak_10p") / "run.sp"
    if not deck.is_file():
        raise SheetError(f"missing {deck}")
    found = RECOVERY.findall(deck.read_text())
    if len(found) != 1:
        raise SheetError(f"{deck}: {len(found)} trecover lines of the form 8m + 1.2n/ipeak*1m")
    base_ms, charge_nc = (float(value) for value in found[0])
    return base_ms, charge_nc


def milliseconds(value):
    return fixed(value, 2 if value < 10 else 1)


def wait_ms(wait, peak):
    base_ms, charge_nc = wait
    return base_ms + charge_nc * 1e-9 / amps(peak)


def sampled_recovery(runs, row, corner, run):
    value, folders = runs.sampled_row(row, corner, "typ", run)
    times = [runs.figure("typ", folder, "recovery_ms") for folder in folders.values()]
    return SampledRecovery(max(times), statistics.median(times), len(times), value.at)


def recovery_rows(runs, corners):
    wait = bench_wait(runs)
    rows = []
    for corner in corner_names(corners):
        if not any(value.corner == corner for value in runs.row("locate_corners")):
            raise SheetError(f"row locate_corners has no value at {corner}")
        rows.append([corner, "100 pA", "typ, 7.4 px", f"locate_corners, {corner}",
                     milliseconds(runs.figure("typ", corner, "recovery_ms")), fixed(wait_ms(wait, "100p"), 0)])

    sampled = sampled_recovery(runs, "mismatch_10pA", "tt", "tt_ipeak_10p")
    for label, measured in (("worst", sampled.worst), ("median", sampled.median)):
        rows.append(["tt", "10 pA", "typ, 7.4 px",
                     f"mismatch_10pA, tt {sampled.at}, {label} of {sampled.count} samples",
                     milliseconds(measured), fixed(wait_ms(wait, "10p"), 0)])

    if not any(value.corner == "tt" and value.at == "ipeak=10p" for value in runs.row("position_error_range")):
        raise SheetError("row position_error_range has no value at tt ipeak=10p")
    rows.append(["tt", "10 pA", "position, 7.0 px", "position_error_range, tt ipeak=10p",
                 milliseconds(runs.figure("position", "tt_ipeak_10p", "recovery_ms")),
                 fixed(wait_ms(wait, "10p"), 0)])
    return rows, wait


def settle_rows(runs, corners):
    rows = []
    for corner in corner_names(corners):
        log = runs.log("settle", corner)
        rows.append([corner, "100 pA", fixed(log.value("settle_up_ms"), 2),
                     fixed(log.value("settle_down_ms"), 2)])
    log = runs.log("settle", "tt_ipeak_10p")
    rows.append(["tt", "10 pA", fixed(log.value("settle_up_ms"), 1), fixed(log.value("settle_down_ms"), 1)])
    return rows


def judged(runs, row, corner, log, name):
    """ngspice's run.log is read leniently, so its figures must equal the
    values that signoff judged, which catches a print lost in the chatter."""
    values = log.values(name)
    found = sorted(value.value for value in runs.row(row) if value.corner == corner)
    if len(found) != len(values) or not all(
            math.isclose(a, b, rel_tol=1e-4, abs_tol=1e-9) for a, b in zip(found, sorted(values))):
        raise SheetError(f"{log.path}: {name} ({len(values)} values) disagrees with row {row}"
                         f" at {corner} ({len(found)} values)")
    return values


def corner_rows(runs, corners):
    rows = []
    for corner in corner_names(corners):
        loop = runs.log("loop", corner)
        level = runs.log("level", corner)
        margin = min(judged(runs, "loop_stability", corner, loop, "phase_margin_deg"))
        tracking = level.value("tracking_100p")
        judged(runs, "level_tracking", corner, level, "tracking_100p")
        rows.append([
            corner,
            fixed(runs.figure("typ", corner, "winners"), 0),
            fixed(runs.figure("typ", corner, "error_px"), 2),
            fixed(runs.figure("position", corner, "error_px"), 2),
            fixed(runs.figure("typ", corner, "supply_ua"), 3),
            fixed(runs.figure("typ", corner, "supply_meas_ua"), 3),
            fixed(margin, 1),
            fixed(tracking, 3),
            fixed(level.value("tracking_10p"), 3),
        ])
    return rows


def intensity_rows(runs):
    rows = []
    for peak in INTENSITIES:
        log = runs.log("position", f"tt_ipeak_{peak}")
        rows.append([current_label(amps(peak)), fixed(log.value("error_px"), 2),
                     f"{log.value('winners_min'):.0f} to {log.value('winners_max'):.0f}",
                     fixed(log.value("supply_ua"), 3), fixed(log.value("supply_meas_ua"), 3),
                     milliseconds(log.value("recovery_ms"))])
    return rows


def supply_by_corner(runs, corners):
    return {corner: (runs.figure("typ", corner, "supply_ua"), runs.figure("typ", corner, "supply_meas_ua"))
            for corner in corner_names(corners)}


def settle_by_corner(runs, corners):
    return {corner: (runs.figure("settle", corner, "settle_up_ms"),
                     runs.figure("settle", corner, "settle_down_ms"))
            for corner in corner_names(corners)}


# ----------------------------------------------------------------------
#  Model sweep records
# ----------------------------------------------------------------------

def read_records(path):
    if not path.is_file():
        raise SheetError(f"missing {path}")
    comments, rows = [], []
    with path.open(newline="") as handle:
        for line in handle:
            if line.startswith("#"):
                comments.append(line.rstrip("\n"))
            elif line.strip():
                rows.append(line.rstrip("\n"))
    if not rows:
        raise SheetError(f"{path}: no rows")
    table_rows = list(csv.DictReader(rows))
    if not table_rows:
        raise SheetError(f"{path}: header but no rows")
    return comments, table_rows


def sweep_summary(sweep):
    comments, rows = read_records(sweep / "position_sweep.csv")
    misses = [SWEEP_MISSES.match(comment) for comment in comments]
    misses = [match for match in misses if match]
    if len(misses) != 1:
        raise SheetError(f"{sweep / 'position_sweep.csv'}: no miss count in its header")
    stated, total = int(misses[0][1]), int(misses[0][2])
    try:
        counted = sum(int(row["miss"]) for row in rows)
        by_peak = {}
        for row in rows:
            peak = float(row["ipeak_a"])
            entry = by_peak.setdefault(peak, {"error": 0.0, "low": PIXELS, "high": 0, "rows": 0, "misses": 0})
            entry["error"] = max(entry["error"], abs(float(row["error_px"])))
            entry["low"] = min(entry["low"], int(row["winners"]))
            entry["high"] = max(entry["high"], int(row["winners"]))
            entry["rows"] += 1
            entry["misses"] += int(row["miss"])
    except (KeyError, ValueError, TypeError) as error:
        raise SheetError(f"{sweep / 'position_sweep.csv'}: unreadable row ({error})") from None
    if counted != stated or len(rows) != total:
        raise SheetError(f"{sweep / 'position_sweep.csv'}: header says {stated} misses in {total} rows,"
                         f" the rows hold {counted} in {len(rows)}")
    calibration = [match for comment in comments if (match := SWEEP_CALIBRATION.search(comment))]
    if len(calibration) != 1:
        raise SheetError(f"{sweep / 'position_sweep.csv'}: no calibration line in its header")
    return {"misses": counted, "rows": len(rows), "by_peak": by_peak,
            "code": int(calibration[0][1]), "cycles": int(calibration[0][2]),
            "winners": int(calibration[0][3])}


MODEL_PEAKS = (("10 pA", "10p"), ("30 pA", "30p"), ("100 pA", "100p"), ("300 pA", "300p"),
               ("1 nA", "1n"))


def sweep_disagreements(sweep):
    path = sweep / "model_against_transistors.csv"
    comments, rows = read_records(path)
    counts = [match for comment in comments if (match := SWEEP_DIFFER.match(comment))]
    if len(counts) != 1:
        raise SheetError(f"{path}: no count of differing points in its header")
    differ = []
    try:
        for row in rows:
            same = int(row["same"])
            if same not in (0, 1) or same != (row["transistors"] == row["model"]):
                raise SheetError(f"{path}: same = {row['same']} disagrees with the vectors at"
                                 f" {row['ipeak_a']} A, {row['spot_px']} px")
            if not same:
                differ.append(row)
        points = [(float(row["ipeak_a"]), float(row["spot_px"])) for row in rows]
    except (KeyError, ValueError) as error:
        raise SheetError(f"{path}: unreadable row ({error})") from None
    if int(counts[0][1]) != len(differ) or int(counts[0][2]) != len(rows):
        raise SheetError(f"{path}: header says {counts[0][1]} of {counts[0][2]} differ,"
                         f" the rows hold {len(differ)} of {len(rows)}")

    details = []
    for row in differ:
        spot = float(row["spot_px"])
        transistors, model = vector_centroid(row["transistors"]), vector_centroid(row["model"])
        if transistors is None or model is None:
            raise SheetError(f"{path}: no winner at {row['ipeak_a']} A, {spot} px")
        details.append([current_label(float(row["ipeak_a"])), f"{spot:.2f}", row["transistors"],
                        f"{transistors - spot:+.2f}", row["model"], f"{model - spot:+.2f}",
                        f"{abs(transistors - model):.2f}"])
    return {"points": len(points), "peaks": sorted({peak for peak, _ in points}), "details": details}


# ----------------------------------------------------------------------
#  Transfer across one pixel
# ----------------------------------------------------------------------

@dataclass
class Staircase:
    spots: list
    reads: list
    peak: float


def step_error(spot, read):
    # post reports a step without a winner as an error of 16 px
    return PIXELS if read is None else abs(read - spot)


def check_worst(where, spots, reads, stated):
    """The stated worst error must be the largest of the steps' errors, to
    the rounding of the printed positions."""
    found = max(step_error(spot, read) for spot, read in zip(spots, reads))
    if not math.isclose(found, stated, abs_tol=0.01):
        raise SheetError(f"{where}: worst_px = {stated:g} disagrees with its steps ({found:.3f})")


def staircase(log):
    spots, reads, peaks = [], [], set()
    for comment in log.comments:
        if not comment.startswith("hold "):
            continue
        match = HOLD.match(comment)
        if not match:
            raise SheetError(f"{log.path}: unread hold line: {comment}")
        read = vector_centroid(match[4])
        printed = None if match[5] == "none" else float(match[5])
        if (read is None) != (printed is None) or (read is not None and abs(read - printed) > 1e-3):
            raise SheetError(f"{log.path}: centroid={match[5]} disagrees with vector {match[4]}")
        if int(match[3]) != match[4].count("1"):
            raise SheetError(f"{log.path}: winners={match[3]} disagrees with vector {match[4]}")
        spots.append(float(match[1]))
        reads.append(read)
        peaks.add(float(match[2]) * 1e-12)

    if len(spots) != log.value("hold_count"):
        raise SheetError(f"{log.path}: {len(spots)} hold lines, hold_count = {log.value('hold_count'):g}")
    if len(peaks) != 1:
        raise SheetError(f"{log.path}: hold lines at {len(peaks)} peak currents, one expected")
    check_worst(log.path, spots, reads, log.value("worst_px"))
    return Staircase(spots, reads, peaks.pop())


@dataclass
class TransferConditions:
    spots: list
    step: float
    peak: float
    reference: float

    def text(self):
        return (f"spot stepped from {self.spots[0]:.1f} to {self.spots[-1]:.1f} px in {self.step:.2f} px "
                f"steps, after calibration at {self.reference:.2f} px")


def transfer_conditions(runs, corners):
    """Staircase and reference of the transfer bench, which must be the
    same at every corner."""
    found = {}
    for corner in corner_names(corners):
        log = runs.log("transfer", corner)
        steps = staircase(log)
        found[corner] = TransferConditions([round(spot, 2) for spot in steps.spots],
                                           round(log.value("step_px"), 3), steps.peak,
                                           runs.deck_reference("transfer", corner))
    if len({repr(entry) for entry in found.values()}) != 1:
        raise SheetError(f"transfer runs at {in_words(found)} differ in steps, peak or reference")
    return found[corner_names(corners)[0]]


def upper_limit(limits, row):
    high = (limits.get(row) or {}).get("max")
    if high is None:
        raise SheetError(f"row {row} has no max")
    return high


def transfer_rows(runs, corners):
    rows, curves = [], {}
    for corner in corner_names(corners):
        log = runs.log("transfer", corner)
        steps = staircase(log)
        worst = place_value(runs, "transfer_error", corner, "", log, "worst_px")
        place_value(runs, "transfer_error_fine", corner, "", log, "worst_px")
        rows.append([corner, fixed(log.value("applied_code"), 0),
                     f"{log.value('winners_min'):.0f} to {log.value('winners_max'):.0f}",
                     fixed(log.value("t_low_px"), 2), fixed(log.value("t_high_px"), 2),
                     fixed(worst, 2), fixed(log.value("worst_spot_px"), 2)])
        curves[corner] = (steps.spots, steps.reads)
    return rows, curves


# ----------------------------------------------------------------------
#  Transfer under mismatch
# ----------------------------------------------------------------------

def finite(text, name):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def transfer_sample(row, names):
    if None in row or None in row.values():
        raise ValueError("wrong number of columns")
    if row["corner"] not in names:
        raise ValueError(f"unknown corner {row['corner']!r}")
    sample = TransferSample(row["corner"], int(row["sample"]), note=row["note"])
    filled = [bool(row[name]) for name in TRANSFER_FIGURES]

    # A failed run keeps its row with a note and nothing else.
    if not any(filled):
        if not row["note"] or row["spots_px"] or row["read_px"] or row["within_half_px"] != "0":
            raise ValueError("a row without figures must hold a note and nothing else")
        return sample
    if not all(filled):
        raise ValueError("some figures are empty")

    sample.code = int(row["applied_code"])
    sample.t_low = finite(row["t_low_px"], "t_low_px")
    sample.t_high = finite(row["t_high_px"], "t_high_px")
    sample.worst = finite(row["worst_px"], "worst_px")
    sample.spots = [finite(spot, "spots_px") for spot in row["spots_px"].split()]
    sample.read = [None if read == "none" else finite(read, "read_px") for read in row["read_px"].split()]
    if not sample.spots or len(sample.spots) != len(sample.read):
        raise ValueError(f"{len(sample.spots)} spots and {len(sample.read)} readings")
    if row["within_half_px"] not in ("0", "1") or int(row["within_half_px"]) != sample.within:
        raise ValueError(f"within_half_px = {row['within_half_px']} disagrees with worst_px")
    return sample


def read_transfer_record(path, names):
    """Samples of make mc's transfer record by corner, in corner order."""
    comments, rows = read_records(path)
    missing = [name for name in TRANSFER_COLUMNS if name not in rows[0]]
    if missing:
        raise SheetError(f"{path}: no column {', '.join(missing)}")

    samples = {}
    for index, row in enumerate(rows, 1):
        try:
            sample = transfer_sample(row, names)
        except ValueError as error:
            raise SheetError(f"{path}: data row {index} unreadable ({error})") from None
        if sample.measured:
            check_worst(f"{path}: {sample.corner} sample {sample.sample}", sample.spots, sample.read,
                        sample.worst)
        group = samples.setdefault(sample.corner, {})
        if sample.sample in group:
            raise SheetError(f"{path}: {sample.corner} sample {sample.sample} twice")
        group[sample.sample] = sample

    # The header's count per corner must agree with the rows.
    stated = {match[1]: (int(match[2]), int(match[3]))
              for comment in comments if (match := TRANSFER_SUMMARY.match(comment))}
    counted = {corner: (sum(sample.within for sample in group.values()), len(group))
               for corner, group in samples.items()}
    if stated != counted:
        raise SheetError(f"{path}: header counts {stated} samples within {HALF_PIXEL} px,"
                         f" the rows {counted}")
    if "tt" not in samples:
        raise SheetError(f"{path}: no samples at tt")
    return {corner: [group[number] for number in sorted(group)]
            for corner in names if (group := samples.get(corner))}


def sample_counts(record):
    counts = list(dict.fromkeys(len(samples) for samples in record.values()))
    return " and ".join(str(count) for count in counts)


def share(samples):
    return sum(sample.within for sample in samples) / len(samples)


def code_list(samples):
    counts = {}
    for sample in samples:
        if sample.measured:
            counts[sample.code] = counts.get(sample.code, 0) + 1
    return ", ".join(f"{code} ({count})" for code, count in sorted(counts.items()))


def error_text(value):
    return "no winner" if value >= PIXELS else fixed(value, 2)


def mismatch_transfer_rows(record):
    rows = []
    for corner, samples in record.items():
        measured = [sample for sample in samples if sample.measured]
        if not measured:
            raise SheetError(f"transfer record: every run at {corner} failed")
        within = sum(sample.within for sample in samples)
        rows.append([corner, str(len(samples)), str(len(samples) - len(measured)),
                     f"{within} ({within / len(samples):.2f})",
                     error_text(max(sample.worst for sample in measured)),
                     fixed(statistics.median(sample.t_low for sample in measured), 2),
                     fixed(statistics.median(sample.t_high for sample in measured), 2),
                     code_list(samples)])
    return rows


def transfer_spread(record):
    """Lowest and highest reading at each spot over a corner's samples,
    and the count of readings without a winner, which the band leaves out."""
    spreads, blank, total = {}, 0, 0
    for corner, samples in record.items():
        readings = {}
        for sample in samples:
            for spot, read in zip(sample.spots, sample.read):
                total += 1
                if read is None:
                    blank += 1
                else:
                    readings.setdefault(round(spot, 2), []).append(read)
        spots = sorted(readings)
        spreads[corner] = (spots, [min(readings[spot]) for spot in spots],
                           [max(readings[spot]) for spot in spots])
    return spreads, blank, total


# ----------------------------------------------------------------------
#  Plots
# ----------------------------------------------------------------------

def new_plot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    axes.grid(True, alpha=0.3)
    return pyplot, figure, axes


def save_plot(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    pyplot.close(figure)


def plot_codesweep(path, counts):
    pyplot, figure, axes = new_plot()
    codes = list(range(PIXELS))

    # Equal counts would hide one another, so each corner's markers stand
    # a little to one side of the code.
    markers = "os^Dv"
    spread = 0.15
    for index, (corner, winners) in enumerate(counts.items()):
        shift = (index - (len(counts) - 1) / 2) * spread
        axes.plot([code + shift for code in codes], winners, marker=markers[index % len(markers)],
                  linewidth=1, label=corner)
    low_count, high_count = RANGE_WINNERS
    axes.axhspan(low_count, high_count, color="grey", alpha=0.15, linewidth=0)
    axes.axhline(3, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("winners")
    axes.set_xticks(codes)
    axes.set_ylim(0, PIXELS + 1)
    axes.legend()
    save_plot(pyplot, figure, path)


def plot_transfer(path, data):
    curves, spreads = data
    pyplot, figure, axes = new_plot()
    colours = {corner: f"C{index}" for index, corner in enumerate(curves)}

    for corner, (spots, low, high) in spreads.items():
        axes.fill_between(spots, low, high, step="mid", color=colours.get(corner, "grey"), alpha=0.15,
                          linewidth=0, label=f"{corner}, mismatch samples")

    # Corners often read alike, so the markers are hollow and of different
    # shapes to keep each one visible.
    markers = "os^Dv"
    for index, (corner, (spots, reads)) in enumerate(curves.items()):
        axes.step(spots, [math.nan if read is None else read for read in reads], where="mid",
                  marker=markers[index % len(markers)], markersize=5, markerfacecolor="none",
                  linewidth=1, color=colours[corner], label=corner)

    spots = [spot for steps, _ in curves.values() for spot in steps]
    ends = [min(spots) - 0.05, max(spots) + 0.05]
    axes.plot(ends, ends, color="black", linestyle="--", linewidth=1, label="ideal")
    for offset in (-HALF_PIXEL, HALF_PIXEL):
        axes.plot(ends, [end + offset for end in ends], color="red", linestyle="--", linewidth=1,
                  label=f"ideal ±{HALF_PIXEL:g} px" if offset > 0 else None)
    axes.set_xlim(ends)
    axes.set_xlabel("spot position (px)")
    axes.set_ylabel("read position (px)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize="small")
    save_plot(pyplot, figure, path)


def paired_bars(axes, values, labels):
    """Two bars per corner from VALUES ({corner: (first, second)})."""
    names = list(values)
    places = range(len(names))
    width = 0.35
    for side, label in zip((-1, 1), labels):
        index = 0 if side < 0 else 1
        axes.bar([place + side * width / 2 for place in places],
                 [values[name][index] for name in names], width, label=label)
    axes.set_xticks(list(places), names)


def plot_settle(path, data):
    settle, limit = data
    pyplot, figure, axes = new_plot()
    paired_bars(axes, settle, ("7.0 to 8.0 px", "8.0 to 7.0 px"))
    axes.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} ms")
    axes.set_ylabel("settling time (ms)")
    axes.legend()
    save_plot(pyplot, figure, path)


def plot_supply(path, data):
    supply, limit = data
    pyplot, figure, axes = new_plot()
    paired_bars(axes, supply, ("largest 1 ms window", "while measuring"))
    axes.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} uA at tt")
    axes.set_ylabel("supply current (uA)")
    axes.set_ylim(0, limit * 1.15)
    axes.legend()
    save_plot(pyplot, figure, path)


# ----------------------------------------------------------------------
#  Document
# ----------------------------------------------------------------------

BLOCK_DIAGRAM = """\
 photodiode k ──► cascode ──► PMOS mirror ──► sense node v_k ──► flow MF_k ──► ccomp_k ──► win_k
  (bench, 1 pF)   (vcas)        │  └──► sum             │ sense MS_k (gate c_k)
       ▲                        │                        c_k ──[MR, gate vres]── c_k+1   (ring, 15 → 0)
       └── dark copy (vdark)    │                        sink MK_k (vsink)
 covered photodiode ──► bias_gen ──► vdark (one pfet copy into every photodiode node)
 ibias (bench) ──────► bias_gen ──► vcas, vsink, vth, vdac
 sum ──► level diode (less one dark copy) ──► follower ──► replica source ◄── DAC(code) ──► vres
 win[15:0] ──► wta_cal (SystemVerilog, 10 kHz) ──► code[3:0], done"""

CHANNEL_PINS = [
    ["pd0..pd15", "in", "analog", "Photodiode node of pixel k (cathode, 1 pF), held by the pixel's cascode"],
    ["pdark", "in", "analog", "Covered reference photodiode, source of the dark-current copies"],
    ["ibias", "in", "analog", f"Bias current input, {BENCH_BIAS_NA} nA into the pin from vdd"],
    ["code0..code3", "in", "digital", "DAC code from wta_cal, code0 is the least significant bit"],
    ["win0..win15", "out", "digital", "Winner bit of cell k, high when the cell wins"],
    ["vdd", "supply", "", "Supply, 1.8 V"],
    ["vss", "supply", "", "Ground"],
]

LOGIC_PINS = [
    ["clk", "in", "digital", "Calibration clock, 10 kHz"],
    ["rst_n", "in", "digital",
     "Reset, active low, asserted asynchronously and released through two flip-flops"],
    ["win[15:0]", "in", "digital", "Winner bits from win0..win15, each through two flip-flops"],
    ["code[3:0]", "out", "digital", "DAC code to code0..code3"],
    ["done", "out", "digital", "Asserted once the final code is applied, held until reset"],
]


def relative(path):
    path = Path(path)
    try:
        return os.path.relpath(path.resolve(), Path.cwd().resolve()) if path.is_absolute() else str(path)
    except ValueError:
        return str(path)


def corner_table(corners):
    rows = []
    for corner in corners:
        rc = corner.get("res", "typical")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                     rc if corner.get("cap", rc) == rc else f"R {rc}, C {corner.get('cap')}"])
    return table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Wiring R and C"], rows,
                 ["l", "l", "r", "r", "l"])


def build_document(runs, drawn, sweep, figures_folder, out, limits, corners, args):
    channel = relative(args.runs)
    drawn_folder = relative(args.drawn)
    sweep_folder = relative(args.sweep)
    mc_folder = relative(args.mc)
    names = corner_names(corners)
    every = "/".join(names)
    figure_link = os.path.relpath(figures_folder, out)
    sweep_link = os.path.relpath(sweep, out)

    record = read_transfer_record(Path(args.mc) / TRANSFER_RECORD, names)
    parameters = key_parameters(runs, drawn, limits, corners, record)
    block_rows = drawn_rows(drawn)
    transfer_table, transfer_curves = transfer_rows(runs, corners)
    transfer = transfer_conditions(runs, corners)
    spreads, blank_readings, sample_readings = transfer_spread(record)
    calibration = calibration_rows(runs, corners)
    references = between_references(limits)
    references_table = reference_rows(runs, corners, limits)
    mismatch, mismatch_rows = mismatch_calibration(runs, corners)
    recovery_table, wait = recovery_rows(runs, corners)
    low_count, high_count = RANGE_WINNERS
    default_reference = runs.deck_reference("calib", "tt")
    typ_reference = runs.deck_reference("typ", "tt")
    position_reference = runs.deck_reference("position", "tt_ipeak_10p")
    label = signoff_label(runs, CHANNEL_ROWS)

    def source(detail):
        return (f"`signoff run signoff/speckcentroid.toml`, {detail}, {EXTRACTED} with the logic in "
                f"d_cosim, which signoff labels \"{label}\"")

    tmeas_ms = runs.deck_value("typ", "tt", "tmeas", "m") * 1e3
    done_ms = done_at(runs.log("typ", "tt"))
    supply_meas_ua = runs.figure("typ", "tt", "supply_meas_ua")
    summary = sweep_summary(sweep)
    disagreement = sweep_disagreements(sweep)
    flow = runs.only_run("flow")
    leakage_nw = runs.figure("flow", flow, "leakage_nw")
    supply_ua = tt_value(runs, limits, "supply_current")
    cycles_tt = runs.figure("calib", "tt", "cycles")
    calib_ms_tt = float(calibration[names.index("tt")][2])
    lines = []
    add = lines.append

    add(f"<!-- Generated by make datasheet (python3 doc/datasheet.py) from the sign-off runs in"
        f" {channel} and {drawn_folder} and the records in {sweep_folder} and {mc_folder}."
        f" Do not edit by hand. -->")
    add("")
    add("# speckcentroid datasheet")
    add("")
    add("## 1. Description")
    add("")
    add("speckcentroid locates the lenslet spot of a Hartmann-Shack wavefront sensor on a line of "
        "16 pixels. It is a resistive winner-take-all ring drawn at transistor level in the SKY130 "
        "PDK. The photocurrents of the 16 pixels go in and a vector of winner bits comes out, whose "
        "centroid places the spot within half a pixel from 100 pA of peak photocurrent. At power-up "
        "the calibration logic wta_cal searches a 4-bit DAC against the instrument's 1 nA reference "
        "beam, so that two to four winners span the spot's FWHM of 3 px. At 1.8 V and 27 C the "
        f"channel draws at most {supply_ua:.2f} uA in any 1 ms window from reset release on, against "
        f"the specification's 1.5 uA, and {supply_meas_ua:.2f} uA while it measures.")
    add("")
    add("## 2. Block diagram")
    add("")
    add("The channel and its calibration logic are drawn below for one of the 16 pixel paths. "
        "The drawn core (ring_core) holds the ring cells with their cascodes, mirrors, sinks and "
        "active resistors. bias_gen, cal_dac and the 16 comparators (ccomp) stand beside it.")
    add("")
    add("```")
    add(BLOCK_DIAGRAM)
    add("```")
    add("")
    add("## 3. Pins")
    add("")
    add("### 3.1 Channel speckcentroid")
    add("")
    add("The channel's pins are listed in the following table. Every signal is referred to the "
        "1.8 V supply vdd and to vss.")
    add("")
    add(table(["Pin", "Direction", "Domain", "Description"], CHANNEL_PINS))
    add("")
    add("### 3.2 Calibration logic wta_cal")
    add("")
    add("The logic's pins are listed in the following table. The logic runs from the same vdd.")
    add("")
    add(table(["Pin", "Direction", "Domain", "Description"], LOGIC_PINS))
    add("")
    add("## 4. Operating conditions")
    add("")
    add("Every figure is given at the corners of the following table. The process corner sets the "
        "transistor models and the wiring corner the kit's resistors and capacitors.")
    add("")
    add(corner_table(corners))
    add("")
    add("## 5. Key parameters")
    add("")
    add(f"The following table gives the key figures. Min and max are the extremes over the corners "
        f"or intensities named in the Run and Conditions columns, and typ is the tt value. Limits are "
        f"the specification's. The channel figures come from `signoff run "
        f"signoff/speckcentroid.toml` ({channel}, verdict {runs.report['verdict']}), the drawn "
        f"blocks' from their own configurations in {drawn_folder} (section 9).")
    add("")
    add(table(PARAMETER_HEADER, [parameter.cells() for parameter in parameters], PARAMETER_ALIGN))
    add("")
    add("The netlists are named as follows. \"Extracted channel\" is the whole drawn macro (ring_core, "
        "the 16 comparators, cal_dac, bias_gen and the wiring between them) as Magic extracts it flat, "
        f"capacitance only. Note that signoff's value table labels these rows "
        f"\"{signoff_label(runs, CHANNEL_ROWS)}\". The loop bench "
        "builds the channel from the schematic blocks and cells, so that it can open the loop inside "
        "cell 8, and puts on each net the total wiring capacitance that it reads from the channel's "
        "extraction at run time. The model rows come from the Verilog-A model fitted from block "
        "simulations of the schematics. The logic rows come from the RTL and from the netlist routed "
        "by the kit's stock OpenROAD flow.")
    add("")
    add(f"The supply current includes the {BENCH_BIAS_NA} nA bench bias, which a chip draws from the "
        f"same supply. The row supply_current judges the largest 1 ms window average from reset release "
        f"to the end of the run, which covers the calibration. The second supply line adds the leakage "
        f"power of the routed logic ({leakage_nw:.3g} nW at {FLOW_CORNERS['typical']}) divided by "
        f"1.8 V. The third gives the mean over the settled last quarter of the measurement hold, "
        f"without the logic.")
    add("")
    add("The position, mismatch, settling and recovery figures at 10 pA hold at tt. At 70 C a 10 pA "
        "spot fails, because the residual dark current spreads the winners over about half the ring.")
    add("")
    add("## 6. Calibration and recovery")
    add("")
    add("### 6.1 Power-up search")
    add("")
    add(f"The calibration starts at reset release with every photodiode node discharged, as after the "
        f"supply comes up, and the reference beam (1 nA peak) on. The logic waits for the photodiode "
        f"nodes to settle and searches the code from the most significant bit down. A trial keeps its "
        f"bit while at least two cells win, because a reference between two pixels gives two or four "
        f"winners and never three. Bit 0 is never tried. The search therefore ends on the last even "
        f"code that kept two winners, and the logic applies found/2 + 1, midway between that code and "
        f"code 2, where the codes that give {low_count} to {high_count} winners begin at the latest, "
        f"before it asserts done. At tt this takes "
        f"{cycles_tt:.0f} cycles of the 10 kHz clock, that is {calib_ms_tt:.1f} ms from reset release.")
    add("")
    add(f"The following table gives the calibration at every corner with the reference at "
        f"{default_reference:.1f} px, the default of the calib and codesweep benches. Beside it stands "
        f"the three-winner window of the codesweep bench (winner count at each code with the reference "
        f"beam) and the margin to its nearer edge of the code that the search, replayed on those counts, "
        f"applies ({source(f'benches calib and codesweep, rows calibration_cycles, calibration_winners and code_final_margin, {every}')}).")
    add("")
    add(table(["Corner", "Cycles", "Time (ms)", "Winners", "Found code", "Applied code", "Window",
               "Margin (codes)"], calibration, ["l", "r", "r", "r", "r", "r", "l", "r"]))
    add("")
    add("### 6.2 Reference between pixels")
    add("")
    add(f"The reference beam need not land on a pixel. A reference between two pixels gives two or four "
        f"winners, so the benches also calibrate against {in_words(references)} px (rows "
        f"calib_reference and code_margin_reference), and the typ bench calibrates at "
        f"{typ_reference:.2f} px before every measurement. The following table gives, for every corner "
        f"and reference, the calib bench's winners at done with its found and applied code, and the "
        f"codesweep bench's run of codes with {low_count} to {high_count} winners around the code that "
        f"the search, replayed on the sweep's counts, applies, with that code's margin to the nearer "
        f"edge of the run. The {default_reference:.2f} px lines are the default runs of section 6.1 "
        f"({source(f'benches calib and codesweep, {every}')}).")
    add("")
    add(table(["Corner", "Reference (px)", "Winners", "Found code", "Applied code", "Replayed code",
               f"{low_count} to {high_count} winners (codes)", "Margin (codes)"],
              references_table, ["l", "r", "r", "r", "r", "r", "l", "r"]))
    add("")
    add("### 6.3 Calibration under mismatch")
    add("")
    sample_runs = ", ".join(f"{corner}_sample_N" for corner in mismatch)
    shares = " and ".join(f"{value.value:.2f} at {corner}" for corner, (value, _) in mismatch.items())
    add(f"Each mismatch sample of the typ bench is calibrated afresh against the reference at "
        f"{typ_reference:.2f} px before it measures. The following table gives, for each of the "
        f"{len(mismatch_rows)} samples at {' and '.join(mismatch)}, the code applied at done and the "
        f"winners for the reference at that moment ({source(f'bench typ, runs {sample_runs}, row calib_mismatch')}). "
        f"The share of samples with {low_count} to {high_count} winners is {shares}, "
        f"against a limit of {limit_text(limits.get('calib_mismatch'))}.")
    add("")
    add(table(["Sample"] + [heading for corner in mismatch
                            for heading in (f"Code, {corner}", f"Winners, {corner}")],
              mismatch_rows, ["r"] * (1 + 2 * len(mismatch))))
    add("")
    add("### 6.4 Recovery")
    add("")
    base_ms, charge_nc = wait
    add(f"After done the reference beam is switched off and the spot under test comes on, in the typ "
        f"bench at {tmeas_ms:.1f} ms, {tmeas_ms - done_ms:.2f} ms after done at tt. Pixels that held the reference decay as C·nUT/t, and dark pixels that the "
        f"spot now reaches must charge up, so a reading is valid only some time after done. The benches "
        f"measure this recovery time from done to the first winner vector that then stays for the rest "
        f"of the hold, the typ bench for a spot at 7.4 px after the reference at {typ_reference:.2f} px, "
        f"the position bench in its first hold, a spot at 7.0 px after the reference at "
        f"{position_reference:.2f} px. The following table gives the measured time at 100 pA at every "
        f"corner and at 10 pA at tt. The 10 pA samples of the typ bench are given as their worst and "
        f"their median. The last column is no measurement. It is the wait of the position bench, the "
        f"length of its first hold, {base_ms:g} ms + {charge_nc:g} nA/ipeak ms from the moment the "
        f"reference goes off ({source('benches typ and position, each line with its row and run')}).")
    add("")
    add(table(["Corner", "Peak", "Bench, spot", "Row and run", "Recovery (ms)", "Bench wait (ms)"],
              recovery_table, ["l", "l", "l", "l", "r", "r"]))
    add("")
    add("## 7. Characteristics")
    add("")
    add(f"The following table gives the main figures at every corner, for a spot at 7.4 px and "
        f"100 pA unless stated (signoff run, benches typ, position, loop and level, {EXTRACTED}, "
        f"with the loop bench as in section 5).")
    add("")
    add(table(["Corner", "Winners", "Error (px)", "Sweep error (px)", "Supply, worst window (uA)",
               "Supply, measuring (uA)", "Phase margin (deg)", "Tracking 100 pA", "Tracking 10 pA"],
              corner_rows(runs, corners), ["l", "r", "r", "r", "r", "r", "r", "r", "r"]))
    add("")
    add(f"The following table gives the settling time after a one-pixel step in each direction "
        f"(signoff run, bench settle, {EXTRACTED}).")
    add("")
    add(table(["Corner", "Peak", "7.0 to 8.0 px (ms)", "8.0 to 7.0 px (ms)"], settle_rows(runs, corners),
              ["l", "l", "r", "r"]))
    add("")
    add(f"A step that ends beside a change of the winner count settles more slowly, because the "
        f"marginal comparator then decides with little overdrive. A step that ends very near such a "
        f"change can take longer than {limits['settling']['max']:g} ms, while the readings before and "
        f"after the late change both lie within 0.5 px.")
    add("")
    add(f"The following table gives the position sweep at tt from 10 pA to 1 nA (signoff run, bench "
        f"position, {EXTRACTED}). The supply is given as the largest 1 ms window over calibration and "
        f"measurement, and as the largest mean over the settled last quarter of a measurement hold. "
        f"The recovery is the time from done to the settled winners of the first hold (7.0 px), as in "
        f"section 6.4.")
    add("")
    add(table(["Peak", "Worst error (px)", "Winners", "Supply, worst window (uA)",
               "Supply, measuring (uA)", "Recovery (ms)"], intensity_rows(runs),
              ["l", "r", "l", "r", "r", "r"]))
    add("")

    settle_limit = limits["settling"]["max"]
    supply_limit = limits["supply_current"]["max"]
    add(f"![Winner count against DAC code]({figure_link}/codesweep.png)")
    add("")
    add(f"Figure 1. Winner count against the DAC code with the reference beam, 1 nA at "
        f"{default_reference:.1f} px "
        f"(`signoff run signoff/speckcentroid.toml`, bench codesweep, {every}, {EXTRACTED}). "
        f"The dotted line marks three winners, the shaded band {RANGE_WINNERS[0]} to "
        f"{RANGE_WINNERS[1]} winners, and the corners' markers are set slightly apart.")
    add("")
    add(f"![Settling time per corner]({figure_link}/settle.png)")
    add("")
    add(f"Figure 2. Settling time after a one-pixel step at 100 pA, each direction "
        f"(`signoff run signoff/speckcentroid.toml`, bench settle, {every}, {EXTRACTED}).")
    add("")
    add(f"![Supply current per corner]({figure_link}/supply.png)")
    add("")
    add(f"Figure 3. Supply current with the {BENCH_BIAS_NA} nA bias, as the largest 1 ms window average "
        f"over calibration and a 100 pA spot at 7.4 px and as the mean over the settled last quarter of "
        f"the spot's hold (`signoff run signoff/speckcentroid.toml`, bench typ, {every}, {EXTRACTED}). "
        f"The limit holds at tt.")
    add("")
    add("### 7.1 Transfer across one pixel")
    add("")
    peak_text = current_label(transfer.peak)
    first, last = transfer.spots[0], transfer.spots[-1]
    centres = (math.ceil(first), math.ceil(first) + 1)
    add(f"The transfer bench calibrates the channel against the reference beam at "
        f"{transfer.reference:.2f} px and then steps a {peak_text} spot up from {first:.2f} to "
        f"{last:.2f} px in {transfer.step:.2f} px steps, reading the winners' centroid at each of the "
        f"{len(transfer.spots)} steps. "
        f"t_low is the distance from {centres[0]:.1f} px to the first step above it that does not give "
        f"three winners, and t_high the distance from {centres[1]:.1f} px to the first step below it "
        f"that does not. Either is 0 where the pixel centre itself gives other than three winners and "
        f"{HALF_PIXEL:g} where every step within half a pixel gives three.")
    add("")
    add(f"The following table gives the transfer at every corner, with the worst error and the spot "
        f"at which it occurs, against the limit of {upper_limit(limits, 'transfer_error'):g} px and the "
        f"stretch bound of {upper_limit(limits, 'transfer_error_fine'):g} px "
        f"({source(f'bench transfer, rows transfer_error and transfer_error_fine, {every}')}).")
    add("")
    add(table(["Corner", "Applied code", "Winners", "t_low (px)", "t_high (px)", "Worst error (px)",
               "At spot (px)"], transfer_table, ["l", "r", "l", "r", "r", "r", "r"]))
    add("")
    add(f"`make mc` runs the same bench on {sample_counts(record)} mismatch samples per corner at "
        f"{in_words(record)} and writes {mc_folder}/{TRANSFER_RECORD}. The record is kept in the "
        f"repository and is not rerun in CI. The following table gives, per corner, the samples whose "
        f"worst error is within {HALF_PIXEL:g} px with their share, the worst error, the medians of "
        f"t_low and t_high and the applied codes with the number of samples at each. A failed run "
        f"counts outside {HALF_PIXEL:g} px and is left out of the other columns.")
    add("")
    add(table(["Corner", "Samples", "Failed runs", f"Within {HALF_PIXEL:g} px (share)", "Worst error (px)",
               "Median t_low (px)", "Median t_high (px)", "Applied codes"],
              mismatch_transfer_rows(record), ["l", "r", "r", "r", "r", "r", "r", "l"]))
    add("")
    failed_runs = sum(not sample.measured for samples in record.values() for sample in samples)
    if blank_readings:
        blank_text = (f"{blank_readings} of the samples' {sample_readings} readings had no winner and "
                      f"are left out of the bands.")
    else:
        blank_text = f"Every one of the samples' {sample_readings} readings had a winner."
    if failed_runs:
        blank_text += f" The {failed_runs} failed runs add no readings."
    add(f"![Read position against spot position]({figure_link}/transfer.png)")
    add("")
    add(f"Figure 4. Read position against spot position for a {peak_text} spot after calibration at "
        f"{transfer.reference:.2f} px (`signoff run signoff/speckcentroid.toml`, bench transfer, "
        f"{every}, {EXTRACTED}). The dashed lines mark the ideal reading and {HALF_PIXEL:g} px either "
        f"side of it. The shaded bands span the lowest to the highest reading of the mismatch samples "
        f"at each step (`make mc`, {in_words(record)}). {blank_text}")
    add("")
    add("## 8. Calibration logic")
    add("")
    add(f"wta_cal is routed by the kit's stock OpenROAD flow in the sky130_fd_sc_hd library (signoff "
        f"run, bench flow) and checked by its own bench in d_cosim around the channel model and by a "
        f"reset test in Icarus (bench logic). Section 5 gives the figures. Its leakage power is "
        f"{leakage_nw:.3g} nW at {FLOW_CORNERS['typical']}. After done the logic is idle and holds "
        f"code and done, so the clock can be stopped.")
    add("")
    add("## 9. Layout")
    add("")
    add("The channel is one drawn macro. The ring core is a row of 18 identical cells (16 ring cells "
        "and a dummy at each end) with the return wire from cell 15 to cell 0 along the row. The 16 "
        "comparators stand below it at the same pitch of 12.4 um, so that each flow line drops "
        "straight down, and the photodiode lines pass between them to the pins on the lower edge. "
        "bias_gen and cal_dac stand at the left end, and their pins face a channel of vertical "
        "metal 4 tracks, one a net, which carries the bias lines, sum and vres to the core and the "
        "comparators. Every block is one Magic script that places the kit's device generators and "
        "wires them on metal. The following table gives each drawn block's checks and its locked row "
        f"(`signoff run signoff/BLOCK.toml`, {drawn_folder}), with Magic's extraction taken as "
        "capacitance only.")
    add("")
    add(table(["Cell", "Area (um2)", "Wiring (fF)", "DRC", "LVS", "Locked row", "Value", "Verdict"],
              block_rows, ["l", "r", "r", "l", "l", "l", "l", "l"]))
    add("")
    add("The channel's wiring figure holds the wiring inside every block as well as between them. "
        "Magic writes the channel's LEF beside its GDS for a chip's floorplan, and the channel's "
        "configuration checks it.")
    add("")
    add("![Layout of the channel](channel_layout.png)")
    add("")
    add("Figure 5. Layout of the channel, bias_gen and cal_dac at the left end (`make layout-png`, "
        "drawn by KLayout from the GDS that layout/speckcentroid.tcl writes in Magic).")
    add("")
    add("## 10. Model")
    add("")
    model_run = runs.only_run("model")
    positions = int(runs.figure("position", "tt", "hold_count"))
    model_rows = []
    for label, key in MODEL_PEAKS:
        model_rows.append([label, fixed(runs.figure("model", model_run, f"agreement_{key}_px"), 2),
                           f"{runs.figure('model', model_run, f'same_winner_sets_{key}'):.0f} of "
                           f"{positions}"])
    add(f"The model bench fits the Verilog-A model from block simulations at tt, then runs the "
        f"position bench on the model and on the transistors at each peak current. The following "
        f"table gives the largest difference of their signed position errors and the positions "
        f"whose winner sets are equal (`signoff run signoff/speckcentroid.toml`, bench model, tt, "
        f"model against {EXTRACTED}).")
    add("")
    add(table(["Peak", "Agreement (px)", "Equal winner sets"], model_rows, ["l", "r", "r"]))
    add("")
    add("### 10.1 Sweep records")
    add("")
    peaks = sorted(summary["by_peak"])
    add(f"`make sweep` runs the Verilog-A model at tt, fitted from the blocks' schematics and "
        f"calibrated by the calib bench on the model (applied code {summary['code']}, "
        f"{summary['cycles']} cycles, {summary['winners']} winners). Each record is a DC operating "
        f"point with the code held, swept up from 2.0 px and down from 13.0 px in 0.05 px steps at "
        f"{len(peaks)} peak currents from {current_label(peaks[0])} to {current_label(peaks[-1])}. "
        f"A miss is a point with no winner, an error over 0.5 px or a winner count outside 2 to 4. "
        f"The records in {sweep_folder} hold {summary['misses']} misses in {summary['rows']} "
        f"points. The following table gives the worst error at each peak current over both "
        f"directions.")
    add("")
    sweep_rows = [[current_label(peak), fixed(entry["error"], 2), f"{entry['low']} to {entry['high']}",
                   str(entry["misses"])] for peak, entry in sorted(summary["by_peak"].items())]
    add(table(["Peak", "Worst error (px)", "Winners", "Misses"], sweep_rows, ["l", "r", "l", "r"]))
    add("")
    details = disagreement["details"]
    add(f"The same records compare the model with the position bench on transistors at tt "
        f"({EXTRACTED}) at {disagreement['points']} points, "
        f"{disagreement['points'] // len(disagreement['peaks'])} positions at each of "
        f"{len(disagreement['peaks'])} peak currents. The winner sets differ at {len(details)} of "
        f"them" + (", listed in the following table with the signed error of each." if details else "."))
    add("")
    if details:
        add(table(["Peak", "Spot (px)", "Transistors", "Error (px)", "Model", "Error (px)",
                   "Difference (px)"], details, ["l", "r", "l", "r", "l", "r", "r"]))
        add("")
        largest = max(float(row[-1]) for row in details)
        add(f"At the points above the signed errors differ by up to {largest:.2f} px, although each "
            f"lies within 0.5 px. Each record is a DC operating point of the model swept up from "
            f"2.0 px with the code held, while the transistors' figures come from the transient "
            f"holds of the position bench, so the two reach a side cell near its threshold from "
            f"different states. The model bench (section 5) runs both views through the same "
            f"transient deck at the same five peak currents.")
        add("")
    add(f"![Position error against position]({sweep_link}/position_error.png)")
    add("")
    add(f"Figure 6. Position error against spot position at each peak current (`make sweep`, "
        f"python3 -m model.sweep, tt, model).")
    add("")

    plots = {
        "codesweep.png": (plot_codesweep, {corner: codesweep_counts(runs, corner) for corner in names}),
        "settle.png": (plot_settle, (settle_by_corner(runs, corners), settle_limit)),
        "supply.png": (plot_supply, (supply_by_corner(runs, corners), supply_limit)),
        "transfer.png": (plot_transfer, (transfer_curves, spreads)),
    }
    return "\n".join(lines), plots


# ----------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from sign-off runs")
    parser.add_argument("--runs", required=True, help="signoff run folder of signoff/speckcentroid.toml")
    parser.add_argument("--drawn", required=True,
                        help="folder of the signoff runs of every drawn block's configuration")
    parser.add_argument("--sweep", required=True, help="records of make sweep")
    parser.add_argument("--mc", required=True, help=f"records of make mc, holding {TRANSFER_RECORD}")
    parser.add_argument("--out", required=True, help="folder of datasheet.md")
    parser.add_argument("--xy", help="signoff run folder of signoff/speckcentroid_xy.toml, for section 11")
    args = parser.parse_args(argv)

    try:
        limits, corners = read_configs()
        runs = Runs(args.runs)
        drawn = {config: Runs(Path(args.drawn) / config) for config, *_ in DRAWN}
        sweep = Path(args.sweep)
        for name in ("position_error.png",):
            if not (sweep / name).is_file():
                raise SheetError(f"missing {sweep / name}")
        out = Path(args.out)
        if not (out / "channel_layout.png").is_file():
            raise SheetError(f"missing {out / 'channel_layout.png'}")
        figures_folder = out / "datasheet"

        # Every figure is read before anything is written, so a failing run
        # never leaves a part of the datasheet behind.
        document, plots = build_document(runs, drawn, sweep, figures_folder, out, limits, corners, args)
        if args.xy:
            # datasheet_xy imports this file as datasheet. Run as a script it
            # is __main__, and a second copy would raise a SheetError that the
            # handler below does not catch.
            sys.modules["datasheet"] = sys.modules[__name__]
            from datasheet_xy import detector_section
            figures = len(re.findall(r"^Figure \d+\.", document, re.MULTILINE))
            section, xy_plots = detector_section(args.xy, os.path.relpath(figures_folder, out), figures + 1)
            document += "\n" + section
            plots.update(xy_plots)
    except SheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    figures_folder.mkdir(parents=True, exist_ok=True)
    for name, (plot, data) in plots.items():
        plot(figures_folder / name, data)
    (out / "datasheet.md").write_text(document + "\n")
    print(f"datasheet: wrote {out / 'datasheet.md'} and {len(list(figures_folder.glob('*.png')))} plots"
          f" in {figures_folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
