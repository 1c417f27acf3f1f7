# ======================================================================
#  benches.py  -  figure sets for each sign-off bench
# ======================================================================

from dataclasses import dataclass, field

import numpy as np

from .errors import MeasureError
from .figures import (
    RANGE_WINNERS,
    WINDOW_WINNERS,
    calibration_cycles,
    clock_period,
    position_error,
    range_margin,
    recovery_time,
    search_from_counts,
    staircase_centres,
    zone_edge,
    search_result,
    settle_time,
    settled_supply,
    supply_peak,
    three_winner_window,
    winner_range,
    window_margin,
)
from .holds import check_settled, find_holds, split_holds
from .logic import (
    CODE_NODES,
    code_at,
    falling_edges,
    first_rise,
    rising_edges,
    vector_string,
    winner_changes,
    winner_levels,
)
from .waves import COLUMNS, END_MARKER, FINISHED_MARKER, PIXELS

CODE_TOLERANCE = 0.01
SPOT_TOLERANCE = 1e-6
TRANSFER_STEPS = 25
TRANSFER_COLUMNS = tuple(name for name in COLUMNS if name != END_MARKER) + (FINISHED_MARKER,)


# ----------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------

@dataclass
class Report:
    figures: list = field(default_factory=list)
    comments: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def add(self, name, value):
        if "." in name:
            raise ValueError(f"figure name {name} contains a dot")
        self.figures.append((name, value))

    def lines(self):
        out = [f"{name} = {format_number(value)}" for name, value in self.figures]
        out += [f"* {comment}" for comment in self.comments]
        return out


def format_number(value):
    if isinstance(value, (bool, int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


# ----------------------------------------------------------------------
#  Common analysis of one run
# ----------------------------------------------------------------------

class Run:
    def __init__(self, waves, signals=("v(spot)", "v(ipk)")):
        self.waves = waves
        self.levels = winner_levels(waves)
        self.changes = winner_changes(waves)

        self.release = first_rise(waves, "v(rst_n)")
        if self.release is None:
            raise MeasureError("reset never released (no rising edge on rst_n)")
        self.done = first_rise(waves, "v(done)", after=self.release)
        if self.done is None:
            raise MeasureError("done never rises after reset release")

        self.holds = find_holds(waves, self.levels, signals)
        self.calibration, self.measurement = split_holds(self.holds, self.done)
        for hold in self.measurement:
            check_settled(hold, self.changes)

    def need_holds(self, count):
        if len(self.measurement) < count:
            raise MeasureError(
                f"{len(self.measurement)} measurement hold(s) after done at"
                f" {self.done * 1e3:.6g} ms, at least {count} needed"
            )

    def supply_ua(self):
        current = -self.waves["i(vsup)"]
        return supply_peak(self.waves.time, current, self.release) * 1e6

    def settled_supply_ua(self, hold):
        return settled_supply(self.waves.time, -self.waves["i(vsup)"], hold) * 1e6

    def levels_at(self, time):
        index = min(int(np.searchsorted(self.waves.time, time)), len(self.waves) - 1)
        return self.levels[index]


def describe_position(hold, position):
    center = "none" if position.centroid is None else f"{position.centroid:.3f}"
    error = f"{position.error:.3f}" if position.signed is None else f"{position.signed:+.3f}"
    return (
        f"hold spot={hold.spot:.2f} ipk={hold.ipk:.4g} winners={hold.winners}"
        f" vector={hold.bits} centroid={center} error={error}"
    )


def no_winner_note(hold):
    return f"no winner in {hold.describe()}, centroid undefined, error_px reported as 16"


# ----------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------

def bench_typ(run):
    run.need_holds(1)
    hold = run.measurement[-1]
    position = position_error(hold.vector, hold.spot)

    report = Report()
    report.add("winners", hold.winners)
    if position.centroid is not None:
        report.add("centroid_px", position.centroid)
        report.add("error_signed_px", position.signed)
    else:
        report.notes.append(no_winner_note(hold))
    report.add("error_px", position.error)
    report.add("within_1px", position.within_1px)
    report.add("within_half_px", position.within_half_px)
    report.add("supply_ua", run.supply_ua())
    report.add("supply_meas_ua", run.settled_supply_ua(hold))
    report.add("hold_count", len(run.measurement))

    # calibration and the first reading after it
    reference = run.levels_at(run.done)
    count = int(np.count_nonzero(reference))
    low_count, high_count = RANGE_WINNERS
    report.add("reference_winners", count)
    report.add("reference_in_range", int(low_count <= count <= high_count))
    if all(name in run.waves for name in CODE_NODES):
        report.add("applied_code", int(code_at(run.waves, run.done)[0]))
    else:
        report.notes.append("no code columns, applied_code not printed")
    report.add("recovery_ms", recovery_time(run.done, run.measurement[0], run.changes) * 1e3)
    report.comments.append(describe_position(hold, position))
    report.comments.append(f"done={run.done * 1e3:.6g}ms reference vector={vector_string(reference)}")
    return report


def bench_position(run):
    run.need_holds(1)

    report = Report()
    errors = []
    for hold in run.measurement:
        position = position_error(hold.vector, hold.spot)
        errors.append(position.error)
        if position.centroid is None:
            report.notes.append(no_winner_note(hold))
        report.comments.append(describe_position(hold, position))

    counts = [hold.winners for hold in run.measurement]
    report.add("error_px", max(errors))
    report.add("winners_min", min(counts))
    report.add("winners_max", max(counts))
    report.add("supply_ua", run.supply_ua())
    report.add("supply_meas_ua", max(run.settled_supply_ua(hold) for hold in run.measurement))
    report.add("recovery_ms", recovery_time(run.done, run.measurement[0], run.changes) * 1e3)
    report.add("hold_count", len(run.measurement))
    return report


def bench_settle(run):
    run.need_holds(2)

    report = Report()
    settles, rising, falling = [], [], []
    for previous, following in zip(run.measurement[:-1], run.measurement[1:]):
        if abs(following.spot - previous.spot) < SPOT_TOLERANCE:
            continue
        settle = settle_time(previous, following, run.changes)
        settles.append(settle)
        (rising if following.spot > previous.spot else falling).append(settle)
        report.comments.append(
            f"step spot={previous.spot:.2f}->{following.spot:.2f}"
            f" at={previous.end * 1e3:.6g}ms settle={settle * 1e3:.6g}ms"
            f" vector={previous.bits}->{following.bits}"
        )

    if not rising or not falling:
        raise MeasureError(
            f"settle needs a spot step each way between measurement holds,"
            f" found {len(rising)} up and {len(falling)} down"
        )

    report.add("settle_ms", max(settles) * 1e3)
    report.add("settle_up_ms", max(rising) * 1e3)
    report.add("settle_down_ms", max(falling) * 1e3)
    report.add("hold_count", len(run.measurement))
    return report


def bench_transfer(run):
    holds = run.measurement
    if len(holds) != TRANSFER_STEPS:
        raise MeasureError(f"{len(holds)} step hold(s) after done, {TRANSFER_STEPS} expected")
    spots = np.array([hold.spot for hold in holds])
    steps = np.diff(spots)
    if np.any(steps <= 0.0) or np.ptp(steps) > SPOT_TOLERANCE * 1e3:
        raise MeasureError(f"spot positions {[round(spot, 4) for spot in spots]} are not an even upward staircase")

    report = Report()
    errors, counts = [], []
    for hold in holds:
        position = position_error(hold.vector, hold.spot)
        errors.append(position.error)
        counts.append(hold.winners)
        if position.centroid is None:
            report.notes.append(no_winner_note(hold))
        report.comments.append(describe_position(hold, position))

    low, high = staircase_centres(spots)
    report.add("worst_px", max(errors))
    report.add("worst_spot_px", float(spots[int(np.argmax(errors))]))
    report.add("t_low_px", zone_edge(spots, counts, low, +1))
    report.add("t_high_px", zone_edge(spots, counts, high, -1))
    report.add("winners_min", min(counts))
    report.add("winners_max", max(counts))
    report.add("step_px", float(np.mean(steps)))

    # the longest decision after a step, which sets the holds' length
    decisions = [recovery_time(previous.end, following, run.changes)
                 for previous, following in zip(holds[:-1], holds[1:])]
    report.add("decide_max_ms", max(decisions) * 1e3)

    reference = run.levels_at(run.done)
    report.add("reference_winners", int(np.count_nonzero(reference)))
    report.add("applied_code", int(code_at(run.waves, run.done)[0]))
    report.add("recovery_ms", recovery_time(run.done, holds[0], run.changes) * 1e3)
    report.add("hold_count", len(holds))
    report.comments.append(f"done={run.done * 1e3:.6g}ms reference vector={vector_string(reference)}")
    return report


def bench_calib(run):
    clock = rising_edges(run.waves, "v(clk)")
    period = clock_period(clock)
    cycles = calibration_cycles(
        clock, run.release, run.done, run.changes, period, run.waves.end
    )
    final = run.levels[-1]

    # The code moves on rising clock edges, so it is read mid-cycle.
    falls = falling_edges(run.waves, "v(clk)")
    falls = falls[(falls > run.release) & (falls < run.done)]
    applied = int(code_at(run.waves, run.done)[0])
    found, applied = search_result(code_at(run.waves, falls), applied)

    report = Report()
    report.add("cycles", cycles)
    report.add("winners", int(np.count_nonzero(final)))
    report.add("found_code", found)
    report.add("final_code", applied)
    report.add("hold_count", len(run.measurement))
    report.comments.append(
        f"release={run.release * 1e3:.6g}ms done={run.done * 1e3:.6g}ms"
        f" period={period * 1e6:.6g}us vector={vector_string(final)}"
    )
    return report


def bench_codesweep(run):
    run.need_holds(1)

    winners = {}
    lines = []
    for hold in run.measurement:
        code = int(round(hold.code))
        if abs(hold.code - code) > CODE_TOLERANCE or not 0 <= code < PIXELS:
            raise MeasureError(f"{hold.describe()}: v(code) = {hold.code:g} is not a code")
        winners[code] = hold.winners
        lines.append(f"code={code} winners={hold.winners} vector={hold.bits}")

    if 0 not in winners:
        raise MeasureError("code sweep has no measurement hold at code 0")

    codes = sorted(winners)
    counts = [winners[code] for code in codes]

    report = Report()
    for code in codes:
        report.add(f"winners_code{code}", winners[code])
    report.add("code0_winners", winners[0])
    report.add("monotonic", int(all(b <= a for a, b in zip(counts[:-1], counts[1:]))))
    report.add("window_codes", sum(count == WINDOW_WINNERS for count in counts))

    # the search replayed on this sweep's counts
    found, final = search_from_counts(winners)
    report.add("search_found", found)
    report.add("search_final", final)

    window = three_winner_window(winners)
    if window is None:
        report.notes.append(f"no code gives {WINDOW_WINNERS} winners, window edges not printed")
    else:
        low, high = window
        report.add("window_low", low)
        report.add("window_high", high)
        report.add("window_final", final)
        report.add("window_margin", window_margin(low, high, final))

    low_count, high_count = RANGE_WINNERS
    edges = winner_range(winners, final)
    if edges is None:
        report.notes.append(
            f"code {final} gives {winners[final]} winners, outside {low_count} to {high_count}"
        )
    else:
        report.add("range_low", edges[0])
        report.add("range_high", edges[1])
    report.add("range_margin", range_margin(winners, final))
    report.add("hold_count", len(run.measurement))
    report.comments.extend(lines)
    return report


# ----------------------------------------------------------------------
#  Dispatch
# ----------------------------------------------------------------------

BENCHES = {
    "typ": (bench_typ, COLUMNS, ("v(spot)", "v(ipk)")),
    "position": (bench_position, COLUMNS, ("v(spot)", "v(ipk)")),
    "settle": (bench_settle, COLUMNS, ("v(spot)", "v(ipk)")),
    "calib": (bench_calib, COLUMNS + CODE_NODES, ("v(spot)", "v(ipk)")),
    "transfer": (bench_transfer, TRANSFER_COLUMNS + CODE_NODES, ("v(spot)", "v(ipk)")),
    "codesweep": (bench_codesweep, COLUMNS + ("v(code)",), ("v(spot)", "v(ipk)", "v(code)")),
}


def measure_bench(bench, waves):
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench}, expected one of {', '.join(BENCHES)}")
    function, required, signals = BENCHES[bench]
    waves.require(required)
    return function(Run(waves, signals))
