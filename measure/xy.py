# ======================================================================
#  xy.py  -  sign-off figures of the two-dimensional detector
# ======================================================================

import os
import sys
from pathlib import Path

import numpy as np

from .benches import Report, Run, describe_position, no_winner_note
from .errors import MeasureError
from .holds import SETTLED_FRACTION
from .figures import (
    RANGE_WINNERS,
    calibration_cycles,
    clock_period,
    position_error,
    recovery_time,
    search_result,
    settle_time,
)
from .logic import code_at, crossings, falling_edges, level, rising_edges, vector_string
from .waves import END_MARKER, PIXELS, Waves, read_waves

AXES = ("x", "y")
SPOT_TOLERANCE = 1e-6

# ----------------------------------------------------------------------
#  Column sets
# ----------------------------------------------------------------------

COMMON = ("v(vdd)", "v(tend)", "v(rst_n)", "v(clk)", "v(done)", "v(ipk)", "i(vsup)")


def axis_columns(axis):
    return (
        (f"v(spot_{axis})", f"v(done_{axis})")
        + tuple(f"v(win_{axis}{k})" for k in range(PIXELS))
        + tuple(f"v(code_{axis}{bit})" for bit in range(4))
    )


READ_COLUMNS = ("v(sclk)", "v(load)", "v(sdo)")
COLUMNS = COMMON + axis_columns("x") + axis_columns("y")


# ----------------------------------------------------------------------
#  One axis seen as a channel
# ----------------------------------------------------------------------

def axis_waves(waves, axis):
    """The table with one axis's columns under the channel's names, so
    that the channel's hold and winner analysis runs on it unchanged. The
    other axis's spot stays in as v(spot_other), so a step on either axis
    ends a hold."""
    other = "y" if axis == "x" else "x"
    rename = {f"v(spot_{axis})": "v(spot)", f"v(spot_{other})": "v(spot_other)"}
    rename.update({f"v(win_{axis}{k})": f"v(win{k})" for k in range(PIXELS)})
    rename.update({f"v(code_{axis}{bit})": f"v(code{bit})" for bit in range(4)})

    keep = [name for name in waves.names
            if name == "time" or name in COMMON or name in rename]
    columns = [waves.names.index(name) for name in keep]
    names = [rename.get(name, name) for name in keep]
    return Waves(names, waves.data[:, columns], f"{waves.source} ({axis} axis)")


def axis_runs(waves):
    signals = ("v(spot)", "v(spot_other)", "v(ipk)")
    return {axis: Run(axis_waves(waves, axis), signals) for axis in AXES}


# ----------------------------------------------------------------------
#  Read-out chain
# ----------------------------------------------------------------------

# The host reads the chain nearest detector first. The two detectors in
# front of the one under test are read-out logic with fixed frames, the
# same constants as bench/xy/xy_chain_cosim.sv.
FRAME_BITS = 42
LOAD_EDGES = 3
SAMPLE_EDGE = 1
CHAIN = ("near", "middle", "under test")
FIXED_FRAMES = {
    "near": (0x01C0, 0x0380, 8, 7, 1, 1),
    "middle": (0x0E00, 0x0070, 5, 9, 1, 0),
}
READ_EDGES = LOAD_EDGES + FRAME_BITS * len(CHAIN)

# The host samples sdo just ahead of each rising edge; sdo moved on the
# falling edge half a period earlier.
SAMPLE_AHEAD = 100e-9


def frame_bits(win_x, win_y, code_x, code_y, done_x, done_y):
    fields = ((win_x, 16), (win_y, 16), (code_x, 4), (code_y, 4), (done_x, 1), (done_y, 1))
    bits = []
    for value, width in fields:
        bits += [(int(value) >> shift) & 1 for shift in range(width - 1, -1, -1)]
    return np.array(bits, dtype=int)


def vector_word(vector):
    """Winner vector as a word with pixel 15 in its most significant bit."""
    return sum(int(bool(bit)) << pixel for pixel, bit in enumerate(vector))


def sample_levels(waves, name, times):
    half = 0.5 * np.interp(times, waves.time, waves["v(vdd)"])
    return (np.interp(times, waves.time, waves[name]) > half).astype(int)


def pin_frame(waves, time):
    """The detector's frame as its pins show it at one time."""
    def vector(axis):
        return [sample_levels(waves, f"v(win_{axis}{k})", [time])[0] for k in range(PIXELS)]

    def code(axis):
        return sum(sample_levels(waves, f"v(code_{axis}{bit})", [time])[0] << bit for bit in range(4))

    return frame_bits(
        vector_word(vector("x")), vector_word(vector("y")), code("x"), code("y"),
        sample_levels(waves, "v(done_x)", [time])[0], sample_levels(waves, "v(done_y)", [time])[0],
    )


def pins_moved(waves, start, end):
    names = [f"v(win_{axis}{k})" for axis in AXES for k in range(PIXELS)]
    names += [f"v(code_{axis}{bit})" for axis in AXES for bit in range(4)]
    names += ["v(done_x)", "v(done_y)"]
    for name in names:
        times = crossings(waves, name)
        if np.any((times > start) & (times < end)):
            return name
    return None


def read_frames(waves):
    """Every read of the chain: its time, the bits the host shifted in, and
    the frames they should be."""
    loads = rising_edges(waves, "v(load)")
    clocks = rising_edges(waves, "v(sclk)")
    if loads.size == 0:
        raise MeasureError("no read: load never rises")

    reads = []
    for index, start in enumerate(loads):
        end = loads[index + 1] if index + 1 < loads.size else np.inf
        edges = clocks[(clocks > start) & (clocks < end)]
        if edges.size < READ_EDGES:
            raise MeasureError(
                f"read at {start * 1e3:.6g} ms has {edges.size} sclk edges, {READ_EDGES} needed"
            )
        samples = edges[LOAD_EDGES:READ_EDGES] - SAMPLE_AHEAD
        shifted = sample_levels(waves, "v(sdo)", samples)

        # The first synchroniser stage takes the frame on the second edge,
        # and the shift register takes it from there on the third.
        moved = pins_moved(waves, edges[0] - 2e-6, edges[LOAD_EDGES - 1])
        expected = [frame_bits(*FIXED_FRAMES["near"]), frame_bits(*FIXED_FRAMES["middle"]),
                    pin_frame(waves, edges[SAMPLE_EDGE])]
        reads.append((float(start), shifted, np.concatenate(expected), moved))
    return reads


def check_last_read(waves, hold, start):
    """The last read must fall in the settled last quarter of the last
    hold, with sclk idle from the start of that hold until its load."""
    settled = hold.end - SETTLED_FRACTION * hold.duration
    if not settled <= start <= hold.end:
        raise MeasureError(
            f"last read at {start * 1e3:.6g} ms lies outside the settled last quarter"
            f" of {hold.describe()}"
        )
    clocks = rising_edges(waves, "v(sclk)")
    early = clocks[(clocks > hold.start) & (clocks < start)]
    if early.size:
        raise MeasureError(
            f"sclk ran at {early[0] * 1e3:.6g} ms in {hold.describe()}, before its read"
        )


def frame_figures(waves, report, hold):
    reads = read_frames(waves)
    check_last_read(waves, hold, reads[-1][0])
    total = 0
    for start, shifted, expected, moved in reads:
        errors = int(np.count_nonzero(shifted != expected))
        total += errors
        far = slice(2 * FRAME_BITS, 3 * FRAME_BITS)
        report.comments.append(
            f"read at {start * 1e3:.6g} ms: {errors} frame bit(s) differ;"
            f" detector under test {''.join(map(str, shifted[far]))}"
            f" pins {''.join(map(str, expected[far]))}"
        )
        if moved:
            report.notes.append(f"read at {start * 1e3:.6g} ms: {moved} moved while the frame was taken")
    report.add("frame_errors", total)
    report.add("frame_errors_last", int(np.count_nonzero(reads[-1][1] != reads[-1][2])))
    report.add("reads", len(reads))


# ----------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------

def reference_figures(runs, report):
    low, high = RANGE_WINNERS
    for axis, run in runs.items():
        reference = run.levels_at(run.done)
        count = int(np.count_nonzero(reference))
        report.add(f"reference_winners_{axis}", count)
        report.add(f"reference_in_range_{axis}", int(low <= count <= high))
        report.add(f"applied_code_{axis}", int(code_at(run.waves, run.done)[0]))
        report.comments.append(
            f"{axis}: done={run.done * 1e3:.6g}ms reference vector={vector_string(reference)}"
        )


def bench_typ(waves):
    runs = axis_runs(waves)
    report = Report()
    within = []
    for axis, run in runs.items():
        run.need_holds(1)
        hold = run.measurement[-1]
        position = position_error(hold.vector, hold.spot)
        report.add(f"winners_{axis}", hold.winners)
        if position.centroid is not None:
            report.add(f"centroid_{axis}_px", position.centroid)
        else:
            report.notes.append(f"{axis}: {no_winner_note(hold)}")
        report.add(f"error_{axis}_px", position.error)
        report.add(f"recovery_{axis}_ms",
                   recovery_time(run.done, run.measurement[0], run.changes) * 1e3)
        within.append(position.within_half_px)
        report.comments.append(f"{axis}: {describe_position(hold, position)}")

    report.add("within_half_px", int(all(within)))
    reference_figures(runs, report)
    run = runs["x"]
    report.add("supply_ua", run.supply_ua())
    report.add("supply_meas_ua", run.settled_supply_ua(run.measurement[-1]))

    # A run with reads=0 leaves sclk idle and prints no frame figures.
    if os.environ.get("SIGNOFF_READS", "1") == "0":
        report.notes.append("reads=0: no read made, frame figures not printed")
    else:
        frame_figures(waves, report, runs["x"].measurement[-1])
    return report


def bench_position(waves):
    runs = axis_runs(waves)
    report = Report()
    for axis, run in runs.items():
        run.need_holds(1)
        errors, counts = [], []
        for hold in run.measurement:
            position = position_error(hold.vector, hold.spot)
            errors.append(position.error)
            counts.append(hold.winners)
            if position.centroid is None:
                report.notes.append(f"{axis}: {no_winner_note(hold)}")
            report.comments.append(f"{axis}: {describe_position(hold, position)}")
        report.add(f"error_{axis}_px", max(errors))
        report.add(f"winners_{axis}_min", min(counts))
        report.add(f"winners_{axis}_max", max(counts))
    report.add("error_px", max(value for name, value in report.figures if name in ("error_x_px", "error_y_px")))
    report.add("hold_count", len(runs["x"].measurement))
    report.add("supply_ua", runs["x"].supply_ua())
    return report


def bench_settle(waves):
    runs = axis_runs(waves)
    holds = runs["x"].measurement
    if len(holds) < 3:
        raise MeasureError(f"{len(holds)} measurement hold(s), a step on each axis needs 3")

    report = Report()
    settles = {axis: [] for axis in AXES}
    other_changes = 0
    for index in range(1, len(holds)):
        moving = [axis for axis in AXES
                  if abs(runs[axis].measurement[index].spot - runs[axis].measurement[index - 1].spot)
                  > SPOT_TOLERANCE]
        if len(moving) != 1:
            raise MeasureError(f"step before {holds[index].describe()} moves {len(moving)} axes, 1 expected")
        axis = moving[0]
        other = "y" if axis == "x" else "x"
        previous, following = runs[axis].measurement[index - 1], runs[axis].measurement[index]
        settle = settle_time(previous, following, runs[axis].changes)
        settles[axis].append(settle)

        still = runs[other].changes
        moved = int(np.count_nonzero((still > previous.end) & (still <= following.end)))
        other_changes += moved
        report.comments.append(
            f"{axis} step {previous.spot:.2f}->{following.spot:.2f} at {previous.end * 1e3:.6g}ms"
            f" settle={settle * 1e3:.6g}ms vector={previous.bits}->{following.bits};"
            f" {other} changes {moved}"
        )

    for axis in AXES:
        if not settles[axis]:
            raise MeasureError(f"no step on the {axis} axis")
        report.add(f"settle_{axis}_ms", max(settles[axis]) * 1e3)
    report.add("settle_ms", max(max(values) for values in settles.values()) * 1e3)
    report.add("other_changes", other_changes)
    report.add("hold_count", len(holds))
    return report


def bench_calib(waves):
    runs = axis_runs(waves)
    report = Report()
    clock = rising_edges(waves, "v(clk)")
    period = clock_period(clock)
    run = runs["x"]
    changes = np.sort(np.concatenate([runs[axis].changes for axis in AXES]))
    report.add("cycles", calibration_cycles(clock, run.release, run.done, changes, period, waves.end))

    falls = falling_edges(waves, "v(clk)")
    for axis, run in runs.items():
        final = run.levels[-1]
        trials = falls[(falls > run.release) & (falls < run.done)]
        found, applied = search_result(code_at(run.waves, trials),
                                       int(code_at(run.waves, run.done)[0]))
        report.add(f"winners_{axis}", int(np.count_nonzero(final)))
        report.add(f"found_code_{axis}", found)
        report.add(f"final_code_{axis}", applied)
        report.comments.append(f"{axis}: vector={vector_string(final)}")
    report.comments.append(f"release={run.release * 1e3:.6g}ms done={run.done * 1e3:.6g}ms")
    return report


BENCHES = {
    "typ": (bench_typ, COLUMNS + READ_COLUMNS),
    "position": (bench_position, COLUMNS),
    "settle": (bench_settle, COLUMNS),
    "calib": (bench_calib, COLUMNS),
}


# ----------------------------------------------------------------------
#  Entry
# ----------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure.xy {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    function, required = BENCHES[bench]

    # Figures are printed only once the whole set is measured.
    try:
        path = Path(os.environ.get("SIGNOFF_DIR") or ".") / "waves.txt"
        waves = read_waves(path, required=required, marker=END_MARKER)
        report = function(waves)
    except MeasureError as error:
        print(f"post xy {bench}: FAIL: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"post xy {bench}: FAIL: internal error {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for note in report.notes:
        print(f"post xy {bench}: {note}", file=sys.stderr)
    print("\n".join(report.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
