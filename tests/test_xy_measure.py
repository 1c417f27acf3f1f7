# ======================================================================
#  test_xy_measure.py  -  the detector's figures on synthetic tables
# ======================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, Waves, read_waves
from measure.benches import Run
from measure import xy

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.8
EDGE = 100e-9
RAMP = 10e-6
GRID = 50e-6
PERIOD = 1e-6
SCLK_EDGES = 130

# wrdata column order of bench/xy/xy_typ.sp
NAMES = (
    ["v(vdd)", "v(tend)", "v(rst_n)", "v(clk)", "v(done)", "v(done_x)", "v(done_y)",
     "v(spot_x)", "v(spot_y)", "v(ipk)"]
    + [f"v(win_x{pixel})" for pixel in range(16)]
    + [f"v(win_y{pixel})" for pixel in range(16)]
    + ["i(vsup)"]
    + [f"v(code_x{bit})" for bit in range(4)]
    + [f"v(code_y{bit})" for bit in range(4)]
    + ["v(sclk)", "v(load)", "v(sdo)"]
)
STIMULI = ("v(spot_x)", "v(spot_y)", "v(ipk)")
ANALOG = STIMULI + ("v(vdd)", "v(tend)", "i(vsup)")


# ----------------------------------------------------------------------
#  Table builder
# ----------------------------------------------------------------------

def build(events, end, initial=None):
    """Waveform table from (time, {node: value}) events.

    A node holds each value until its next event, then ramps linearly to
    the new one, over RAMP for the spot and intensity and over EDGE for
    everything else. Logic nodes are given as 0 or 1 and come out in volts.
    """
    initial = dict(initial or {})
    initial.setdefault("v(vdd)", VDD)
    initial.setdefault("v(tend)", end * 1e3)
    points = {name: [(0.0, initial.get(name, 0.0))] for name in NAMES}

    for time, values in sorted(events, key=lambda event: event[0]):
        for name, value in values.items():
            ramp = RAMP if name in STIMULI else EDGE
            scale = 1.0 if name in ANALOG else VDD
            points[name] += [(time, points[name][-1][1]), (time + ramp, value * scale)]

    breaks = [time for node in points.values() for time, _ in node]
    time = np.unique(np.round(np.concatenate([np.arange(0.0, end, GRID), [end], breaks]), 11))
    time = time[time <= end]
    columns = [time]
    for name in NAMES:
        node = np.array(points[name])
        columns.append(np.interp(time, node[:, 0], node[:, 1]))
    return Waves(["time"] + NAMES, np.column_stack(columns), "synthetic")


def write(waves, folder, until=None):
    """waves.txt as wrdata writes it with wr_singlescale and wr_vecnames."""
    rows = waves.data if until is None else waves.data[waves.time <= until]
    lines = [" " + "".join(f"{name:<18s}" for name in waves.names)]
    lines += [" " + "  ".join(f"{value: .10e}" for value in row) for row in rows]
    path = Path(folder) / "waves.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def vector(axis, bits):
    return {f"v(win_{axis}{pixel})": int(bit) for pixel, bit in enumerate(bits)}


def code(axis, value):
    return {f"v(code_{axis}{bit})": (value >> bit) & 1 for bit in range(4)}


# ----------------------------------------------------------------------
#  Frames and reads
# ----------------------------------------------------------------------

def frame(win_x, win_y, code_x, code_y, done_x=1, done_y=1):
    """Frame bits, most significant first, from vectors written pixel 0 first."""
    text = win_x[::-1] + win_y[::-1] + f"{code_x:04b}{code_y:04b}{done_x}{done_y}"
    return [int(bit) for bit in text]


def word_frame(win_x, win_y, code_x, code_y, done_x, done_y):
    text = f"{win_x:016b}{win_y:016b}{code_x:04b}{code_y:04b}{done_x}{done_y}"
    return [int(bit) for bit in text]


NEAR = word_frame(0x01C0, 0x0380, 8, 7, 1, 1)
MIDDLE = word_frame(0x0E00, 0x0070, 5, 9, 1, 0)


def read(start, far, edges=SCLK_EDGES, early=0, flip=()):
    """One host read at start. load stays high for three periods, and sdo
    moves on each falling edge from the third on, so that the host finds
    the chain's next bit just before each rising edge from the fourth.
    early moves the stream that many edges ahead, and the bits at the
    indices in flip are sent inverted."""
    stream = NEAR + MIDDLE + list(far)
    stream = [bit ^ (index in flip) for index, bit in enumerate(stream)]
    stream = stream[early:] + [0] * (early + 1)
    events = [(start, {"v(load)": 1}), (start + 3 * PERIOD, {"v(load)": 0})]
    for edge in range(edges):
        rise = start + (edge + 0.5) * PERIOD
        events += [(rise, {"v(sclk)": 1}), (rise + PERIOD / 2, {"v(sclk)": 0})]
    for index, bit in enumerate(stream):
        events.append((start + (index + 3) * PERIOD, {"v(sdo)": bit}))
    return events


# ----------------------------------------------------------------------
#  Typical run
# ----------------------------------------------------------------------

RELEASE = 0.5e-3
DONE = 3.0e-3
FIRST_READ = 4.4e-3
MEASURE = 5.0e-3
END = 8.0e-3
LAST_READ = END - 0.3e-3

CODE_X, CODE_Y = 5, 6
REFERENCE_X = "0000000110000000"
REFERENCE_Y = "0000000111000000"
SPOT_X = "0000001110000000"
SPOT_Y = "0000000011100000"
SUPPLY_UA = 1.3

REFERENCE_FRAME = frame(REFERENCE_X, REFERENCE_Y, CODE_X, CODE_Y)
SPOT_FRAME = frame(SPOT_X, SPOT_Y, CODE_X, CODE_Y)
TYP_START = {"v(spot_x)": 7.5, "v(spot_y)": 8.0, "v(ipk)": 1000.0, "i(vsup)": -SUPPLY_UA * 1e-6}


def calibration():
    """Reset release, a 10 kHz clock, a search that leaves both codes, and done."""
    events = [(RELEASE, {"v(rst_n)": 1})]
    for pulse in range(30):
        rise = 0.25e-3 + pulse * 100e-6
        events += [(rise, {"v(clk)": 1}), (rise + 50e-6, {"v(clk)": 0})]
    events += [
        (0.852e-3, vector("x", "1" * 16) | vector("y", "1" * 16)),
        (1.552e-3, code("x", CODE_X) | code("y", CODE_Y)),
        (2.052e-3, vector("x", REFERENCE_X) | vector("y", REFERENCE_Y)),
        (DONE, {"v(done)": 1, "v(done_x)": 1, "v(done_y)": 1}),
    ]
    return events


def typical(reads=((FIRST_READ, REFERENCE_FRAME), (LAST_READ, SPOT_FRAME)), extra=(), **options):
    """typ: reference at (7.5, 8.0) px, then the spot at (7.4, 9.1) px,
    with a read in each hold."""
    events = calibration() + list(extra)
    events += [(MEASURE, {"v(spot_x)": 7.4, "v(spot_y)": 9.1, "v(ipk)": 100.0}),
               (MEASURE + 0.602e-3, vector("x", SPOT_X) | vector("y", SPOT_Y))]
    for start, far in reads:
        events += read(start, far, **options)
    return build(events, END, TYP_START)


def typ_report(folder, waves):
    """bench_typ on the table as the post reads it back from waves.txt."""
    path = write(waves, folder)
    return xy.bench_typ(read_waves(path, xy.BENCHES["typ"][1]))


def measure_typ(folder, waves):
    return dict(typ_report(folder, waves).figures)


@pytest.fixture
def reads_on(monkeypatch):
    monkeypatch.delenv("SIGNOFF_READS", raising=False)


# ----------------------------------------------------------------------
#  Axis view
# ----------------------------------------------------------------------

def test_axis_view_takes_channel_names(tmp_path):
    waves = read_waves(write(typical(), tmp_path), xy.BENCHES["typ"][1])
    for axis, other in (("x", "y"), ("y", "x")):
        view = xy.axis_waves(waves, axis)
        for pixel in range(16):
            assert np.array_equal(view[f"v(win{pixel})"], waves[f"v(win_{axis}{pixel})"])
        for bit in range(4):
            assert np.array_equal(view[f"v(code{bit})"], waves[f"v(code_{axis}{bit})"])
        assert np.array_equal(view["v(spot)"], waves[f"v(spot_{axis})"])
        assert np.array_equal(view["v(spot_other)"], waves[f"v(spot_{other})"])
        for name in xy.COMMON:
            assert np.array_equal(view[name], waves[name])
        assert not [name for name in view.names if "_x" in name or "_y" in name]
        assert "v(sclk)" not in view and "v(sdo)" not in view


def test_step_on_other_axis_ends_hold():
    events = calibration()
    events += [(MEASURE, {"v(spot_y)": 9.0}),
               (MEASURE + 0.502e-3, vector("y", "0000000011100000"))]
    waves = build(events, END, TYP_START)

    runs = xy.axis_runs(waves)
    assert [round(hold.spot, 3) for hold in runs["x"].holds] == [7.5, 7.5]
    assert [round(hold.spot, 3) for hold in runs["y"].holds] == [8.0, 9.0]
    assert runs["x"].holds[0].end == pytest.approx(MEASURE, abs=1e-9)

    # the channel's own signals alone see one hold on x
    channel = Run(xy.axis_waves(waves, "x"), ("v(spot)", "v(ipk)"))
    assert len(channel.holds) == 1


# ----------------------------------------------------------------------
#  Typical run and its frames
# ----------------------------------------------------------------------

def test_fixed_frames_match_chain():
    source = (ROOT / "bench" / "xy" / "xy_chain_cosim.sv").read_text()
    pattern = r"{name}\s*=\s*\{{16'h(\w+), 16'h(\w+), 4'd(\d+), 4'd(\d+), 1'b(\d), 1'b(\d)\}}"
    for name, key in (("NEAR_FRAME", "near"), ("MIDDLE_FRAME", "middle")):
        match = re.search(pattern.format(name=name), source)
        assert match, f"{name} not found in xy_chain_cosim.sv"
        fields = [int(match[1], 16), int(match[2], 16)] + [int(field) for field in match.groups()[2:]]
        assert tuple(fields) == xy.FIXED_FRAMES[key]
        assert list(xy.frame_bits(*fields)) == word_frame(*fields)


def test_typical_run(tmp_path, reads_on):
    figures = measure_typ(tmp_path, typical())

    assert figures["winners_x"] == 3 and figures["winners_y"] == 3
    assert figures["centroid_x_px"] == pytest.approx(7.0)
    assert figures["centroid_y_px"] == pytest.approx(9.0)
    assert figures["error_x_px"] == pytest.approx(0.4)
    assert figures["error_y_px"] == pytest.approx(0.1)
    assert figures["within_half_px"] == 1
    assert figures["recovery_x_ms"] == pytest.approx(2.602, abs=1e-6)
    assert figures["reference_winners_x"] == 2 and figures["reference_winners_y"] == 3
    assert figures["applied_code_x"] == CODE_X and figures["applied_code_y"] == CODE_Y
    assert figures["supply_ua"] == pytest.approx(SUPPLY_UA)
    assert figures["frame_errors"] == 0
    assert figures["frame_errors_last"] == 0
    assert figures["reads"] == 2


# The last read returns the first read's frame, as a capture one edge
# early does after sclk has been idle.
def test_stale_frame_is_counted(tmp_path, reads_on):
    stale = ((FIRST_READ, REFERENCE_FRAME), (LAST_READ, REFERENCE_FRAME))
    figures = measure_typ(tmp_path, typical(stale))

    differ = sum(a != b for a, b in zip(REFERENCE_FRAME, SPOT_FRAME))
    assert differ > 0
    assert figures["frame_errors"] == differ
    assert figures["frame_errors_last"] == differ


def test_stream_out_of_step_is_counted(tmp_path, reads_on):
    figures = measure_typ(tmp_path, typical(early=1))
    assert figures["frame_errors"] > 0
    assert figures["frame_errors_last"] > 0


def test_every_detector_of_the_chain_is_checked(tmp_path, reads_on):
    figures = measure_typ(tmp_path, typical(flip=(0, 50)))
    assert figures["frame_errors"] == 4
    assert figures["frame_errors_last"] == 2


# The synchronisers' first stage is clocked from the second sclk edge of a
# read on, so the frame holds the pins of that edge. x pixel 9 turns on one
# or two periods after load.
MOVED_X = "0000000111000000"
MOVED_FRAME = frame(MOVED_X, REFERENCE_Y, CODE_X, CODE_Y)


@pytest.mark.parametrize("periods, taken, missed", [
    (1.0, MOVED_FRAME, REFERENCE_FRAME),
    (2.0, REFERENCE_FRAME, MOVED_FRAME),
])
def test_frame_holds_pins_of_second_edge(tmp_path, reads_on, periods, taken, missed):
    moved = [(FIRST_READ + periods * PERIOD, vector("x", MOVED_X))]
    for far, errors in ((taken, 0), (missed, 1)):
        report = typ_report(tmp_path, typical(((FIRST_READ, far), (LAST_READ, SPOT_FRAME)), moved))
        figures = dict(report.figures)
        assert figures["frame_errors"] == errors
        assert figures["frame_errors_last"] == 0
        assert any("v(win_x9) moved while the frame was taken" in note for note in report.notes)


# ----------------------------------------------------------------------
#  Missing or short reads
# ----------------------------------------------------------------------

SHORT_READ = typical(edges=xy.READ_EDGES - 1)
NO_READ = typical(reads=())


@pytest.mark.parametrize("waves, message", [
    (SHORT_READ, "has 128 sclk edges, 129 needed"),
    (NO_READ, "no read: load never rises"),
])
def test_read_missing_fails(tmp_path, reads_on, waves, message):
    with pytest.raises(MeasureError, match=message):
        measure_typ(tmp_path, waves)


@pytest.mark.parametrize("waves", [SHORT_READ, NO_READ])
def test_reads_off_prints_no_frame_figure(tmp_path, monkeypatch, waves):
    monkeypatch.setenv("SIGNOFF_READS", "0")
    figures = measure_typ(tmp_path, waves)
    assert figures["winners_x"] == 3
    assert not {"frame_errors", "frame_errors_last", "reads"} & set(figures)


# ----------------------------------------------------------------------
#  Steps on one axis
# ----------------------------------------------------------------------

STEP_X = 6.0e-3
STEP_Y = 8.0e-3
SETTLE_END = 10.0e-3
SETTLE_DELAY = 0.5e-3


def settling(other_flicker=False, both=False):
    """Reference, then (7, 8) px, a step to (8, 8) px, and one to (8, 9) px."""
    events = calibration()
    events += [
        (MEASURE, {"v(spot_x)": 7.0, "v(ipk)": 100.0}),
        (MEASURE + 0.302e-3, vector("x", "0000001110000000")),
        (STEP_X, {"v(spot_x)": 8.0} | ({"v(spot_y)": 8.5} if both else {})),
        (STEP_X + SETTLE_DELAY, vector("x", "0000000111000000")),
        (STEP_Y, {"v(spot_y)": 9.0}),
        (STEP_Y + SETTLE_DELAY, vector("y", "0000000011100000")),
    ]
    if other_flicker:
        events += [(STEP_X + 0.2e-3, {"v(win_y10)": 1}), (STEP_X + 0.3e-3, {"v(win_y10)": 0})]
    return build(events, SETTLE_END, TYP_START)


def measure_settle(folder, waves):
    path = write(waves, folder)
    return dict(xy.bench_settle(read_waves(path, xy.BENCHES["settle"][1])).figures)


def test_settle_one_axis_at_a_time(tmp_path):
    figures = measure_settle(tmp_path, settling())
    assert figures["settle_x_ms"] == pytest.approx(0.50005, abs=1e-6)
    assert figures["settle_y_ms"] == pytest.approx(0.50005, abs=1e-6)
    assert figures["settle_ms"] == pytest.approx(0.50005, abs=1e-6)
    assert figures["other_changes"] == 0
    assert figures["hold_count"] == 3


def test_settle_counts_other_axis_changes(tmp_path):
    figures = measure_settle(tmp_path, settling(other_flicker=True))
    assert figures["other_changes"] == 2
    assert figures["settle_x_ms"] == pytest.approx(0.50005, abs=1e-6)


def test_settle_step_on_both_axes_fails(tmp_path):
    with pytest.raises(MeasureError, match="moves 2 axes, 1 expected"):
        measure_settle(tmp_path, settling(both=True))


# ----------------------------------------------------------------------
#  Post script as signoff runs it
# ----------------------------------------------------------------------

LINE = re.compile(r"^[a-z0-9_]+ = -?[0-9.e+-]+$")


def run_post(folder):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_READS"}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure.xy", "typ"], cwd=ROOT,
                          env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    write(typical(), tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "frame_errors = 0" in lines
    assert all(LINE.match(line) or line.startswith("* ") for line in lines)


def test_post_fails_on_truncated_table(tmp_path):
    write(typical(), tmp_path, until=6.0e-3)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "truncated at 6 ms of 8 ms" in result.stderr
