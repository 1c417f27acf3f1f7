# ======================================================================
#  test_measure.py  -  tests of the waveform measurement package
# ======================================================================

import filecmp
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_waves
from make_waves import EDGE, Table, standard
from measure import (
    Hold,
    MeasureError,
    calibration_cycles,
    centroid,
    find_holds,
    level,
    parse_table,
    position_error,
    range_margin,
    read_waves,
    recovery_time,
    search_from_counts,
    search_result,
    settled_supply,
    split_holds,
    supply_peak,
    three_winner_window,
    vector_string,
    window_margin,
    winner_levels,
    winner_range,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------

def fails(result, text):
    assert result.code != 0
    assert result.out == ""
    assert len(result.err.strip().splitlines()) == 1
    assert text in result.err


def crossing(time):
    """Time at which a generated logic edge starting at time crosses vdd/2."""
    return time + EDGE / 2


# ----------------------------------------------------------------------
#  Reading the table
# ----------------------------------------------------------------------

def test_committed_cases_are_current(tmp_path):
    make_waves.write_cases(tmp_path)
    for case in ("typ_good", "truncated", "missing_column", "garbled"):
        assert filecmp.cmp(tmp_path / case / "waves.txt", CASES / case / "waves.txt", shallow=False), (
            f"tests/cases/{case} is stale, rerun tests/cases/make_waves.py"
        )


def test_missing_file_fails(post, tmp_path):
    fails(post("typ", tmp_path), "file not found")


def test_missing_column_fails(post):
    fails(post("typ", CASES / "missing_column"), "v(win5) missing")


def test_garbled_line_fails(post):
    fails(post("typ", CASES / "garbled"), "line 12: unparsable number")


def test_truncated_run_fails(post):
    fails(post("typ", CASES / "truncated"), "truncated at 2.9 ms of 3 ms")


def test_end_tolerance(post, tmp_path):
    standard(end=3e-3 * (1 - 1e-7), planned=3e-3).write(tmp_path / "close")
    standard(end=3e-3 * (1 - 1e-5), planned=3e-3).write(tmp_path / "short")
    assert post("typ", tmp_path / "close").code == 0
    fails(post("typ", tmp_path / "short"), "truncated")


def test_short_row_fails():
    text = standard().text()
    lines = text.splitlines()
    lines[30] = " ".join(lines[30].split()[:-1])
    with pytest.raises(MeasureError, match="line 31: 24 fields, header has 25"):
        parse_table("\n".join(lines))


def test_nan_fails():
    text = make_waves.garble(standard().text(), 40, 6, "nan")
    with pytest.raises(MeasureError, match=r"line 40: v\(spot\) is nan"):
        parse_table(text)


def test_too_few_rows_fails():
    lines = standard().text().splitlines()[:10]
    with pytest.raises(MeasureError, match="only 9 rows"):
        parse_table("\n".join(lines))


def test_time_must_increase():
    lines = standard().text().splitlines()
    lines[50] = lines[49]
    with pytest.raises(MeasureError, match="line 51: time does not increase"):
        parse_table("\n".join(lines))


def test_branch_name_alias():
    text = standard().text().replace("i(vsup)", "vsup#branch")
    waves = parse_table(text)
    assert waves["i(vsup)"][0] == pytest.approx(-50e-6)


# ----------------------------------------------------------------------
#  Logic levels
# ----------------------------------------------------------------------

def test_level_threshold_follows_supply():
    table = Table(vdd=1.62)
    table.set("v(clk)", [(0.0, 0.85)])
    waves = parse_table(table.text())
    assert level(waves, "v(clk)").all()

    table = Table(vdd=1.98)
    table.set("v(clk)", [(0.0, 0.95)])
    waves = parse_table(table.text())
    assert not level(waves, "v(clk)").any()


def test_vector_string_puts_pixel_zero_first():
    waves = parse_table(standard().text())
    levels = winner_levels(waves)
    assert vector_string(levels[-1]) == "0000000111000000"
    assert np.flatnonzero(levels[-1]).tolist() == [7, 8, 9]


# ----------------------------------------------------------------------
#  Centroid and typ
# ----------------------------------------------------------------------

def test_centroid_of_known_vector():
    vector = [int(bit) for bit in "0001100001000000"]
    assert centroid(vector) == pytest.approx(16 / 3, abs=1e-12)
    assert centroid([0] * 15 + [1]) == 15.0
    assert centroid([0] * 16) is None


def test_position_error_sign_and_flags():
    vector = [int(bit) for bit in "0001100001000000"]

    low = position_error(vector, 5.0)
    assert low.signed == pytest.approx(1 / 3)
    assert (low.within_1px, low.within_half_px) == (1, 1)

    high = position_error(vector, 6.0)
    assert high.signed == pytest.approx(-2 / 3)
    assert high.error == pytest.approx(2 / 3)
    assert (high.within_1px, high.within_half_px) == (1, 0)

    far = position_error(vector, 6.4)
    assert far.error == pytest.approx(6.4 - 16 / 3)
    assert (far.within_1px, far.within_half_px) == (0, 0)


def test_typ_figures(post):
    result = post("typ", CASES / "typ_good")
    assert result.code == 0, result.err
    assert result.figures == pytest.approx(
        {
            "winners": 3,
            "centroid_px": 8.0,
            "error_signed_px": 0.6,
            "error_px": 0.6,
            "within_1px": 1,
            "within_half_px": 0,
            "supply_ua": 50.0,
            "supply_meas_ua": 50.0,
            "hold_count": 1,
            "reference_winners": 3,
            "reference_in_range": 1,
            "recovery_ms": (crossing(make_waves.SETTLED) - crossing(make_waves.DONE)) * 1e3,
        }
    )
    assert "vector=0000000111000000" in result.out
    assert "reference vector=0000001110000000" in result.out
    assert "no code columns" in result.err


@pytest.mark.parametrize("vector, inside", [("0000001000000000", 0), ("0000001100000000", 1),
                                             ("0000011110000000", 1), ("0000111110000000", 0)])
def test_reference_in_range(post, tmp_path, vector, inside):
    table = standard()
    table.winners([(0.352e-3, "0000001111110000"), (0.752e-3, vector), (make_waves.SETTLED, make_waves.VECTOR)])
    table.write(tmp_path)
    result = post("typ", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["reference_winners"] == vector.count("1")
    assert result.figures["reference_in_range"] == inside


def test_typ_applied_code(post, tmp_path):
    table = standard()
    for bit in range(4):
        table.logic(f"v(code{bit})", [(0.9e-3, (6 >> bit) & 1)])
    table.write(tmp_path)
    result = post("typ", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["applied_code"] == 6


def test_recovery_from_hold_start_without_change(post, tmp_path):
    # the spot's vector is already there when its hold begins
    table = standard()
    table.winners([(0.352e-3, "0000001111110000"), (0.752e-3, make_waves.VECTOR)])
    table.write(tmp_path)
    result = post("typ", tmp_path)
    assert result.code == 0, result.err
    start = make_waves.STEP + 10e-6
    assert result.figures["recovery_ms"] == pytest.approx((start - crossing(make_waves.DONE)) * 1e3)


def test_recovery_takes_last_change():
    hold = Hold(0, 1, 1.0e-3, 3.0e-3, 7.4, 100.0, None, np.zeros(16))
    changes = np.array([0.5e-3, 1.2e-3, 1.9e-3, 1.4e-3, 3.5e-3])
    assert recovery_time(0.8e-3, hold, np.sort(changes)) == pytest.approx(1.1e-3)


def test_recovery_hold_before_done_fails():
    hold = Hold(0, 1, 1.0e-3, 3.0e-3, 7.4, 100.0, None, np.zeros(16))
    with pytest.raises(MeasureError, match="before done"):
        recovery_time(1.5e-3, hold, np.array([]))


def test_settled_supply_takes_last_quarter():
    # 80 uA for the first three quarters, 20 uA in the last one
    hold = Hold(0, 1, 1.0e-3, 5.0e-3, 7.4, 100.0, None, np.zeros(16))
    time = np.linspace(0.0, 5e-3, 501)
    current = np.where(time < 4.0e-3, 80e-6, 20e-6)
    assert settled_supply(time, current, hold) == pytest.approx(20e-6, rel=1e-3)


def test_settled_supply_too_few_samples():
    hold = Hold(0, 1, 1.0e-3, 5.0e-3, 7.4, 100.0, None, np.zeros(16))
    with pytest.raises(MeasureError, match="fewer than two"):
        settled_supply(np.array([0.0, 1e-3, 6e-3]), np.array([1.0, 1.0, 1.0]), hold)


def test_zero_winners(post, tmp_path):
    standard(vector="0" * 16).write(tmp_path)
    result = post("typ", tmp_path)
    assert result.code == 0
    assert result.figures["winners"] == 0
    assert result.figures["error_px"] == 16.0
    assert result.figures["within_1px"] == 0
    assert result.figures["within_half_px"] == 0
    assert "centroid_px" not in result.figures
    assert "error_signed_px" not in result.figures
    assert "no winner" in result.err


def test_module_runs_from_project_root():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "typ_good"))
    result = subprocess.run(
        [sys.executable, "-m", "measure.post", "typ"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "error_px = 0.6" in result.stdout.splitlines()


# ----------------------------------------------------------------------
#  Holds
# ----------------------------------------------------------------------

def test_holds_split_at_done():
    waves = parse_table(standard().text())
    holds = find_holds(waves, winner_levels(waves))
    calibration, measurement = split_holds(holds, crossing(make_waves.DONE))
    assert [hold.start for hold in calibration] == [0.0]
    assert [hold.start for hold in measurement] == pytest.approx([make_waves.STEP + 10e-6])
    assert measurement[0].end == pytest.approx(3e-3)
    assert measurement[0].spot == pytest.approx(7.4)


def test_unsettled_hold_fails(post, tmp_path):
    # the measurement hold runs 1.21 to 3 ms, so its last quarter starts at 2.5525 ms
    standard(late_changes=[(2.6e-3, "0000000110000000")]).write(tmp_path)
    fails(post("typ", tmp_path), "unsettled")


def test_change_before_last_quarter_is_settled(post, tmp_path):
    standard(late_changes=[(2.5e-3, "0000000110000000")]).write(tmp_path)
    result = post("typ", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["winners"] == 2
    assert result.figures["centroid_px"] == 7.5


def test_done_never_rises_fails(post, tmp_path):
    table = standard()
    table.logic("v(done)", [])
    table.write(tmp_path)
    fails(post("typ", tmp_path), "done never rises")


def test_no_measurement_hold_fails(post, tmp_path):
    table = standard()
    table.stimulus("v(spot)", 7.4, [])
    table.write(tmp_path)
    fails(post("typ", tmp_path), "0 measurement hold(s)")


# ----------------------------------------------------------------------
#  Position
# ----------------------------------------------------------------------

def three_holds():
    table = standard()
    table.stimulus("v(spot)", 6.0, [(1.2e-3, 7.0), (1.8e-3, 7.4), (2.4e-3, 7.8)])
    table.winners(
        [
            (1.252e-3, "0000001110000000"),
            (1.852e-3, "0000000111000000"),
            (2.452e-3, "0000001100000000"),
        ]
    )
    return table


def test_typ_takes_last_hold(post, tmp_path):
    three_holds().write(tmp_path)
    result = post("typ", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["winners"] == 2
    assert result.figures["error_signed_px"] == pytest.approx(-1.3)
    assert result.figures["hold_count"] == 3


def test_position_takes_worst_absolute_error(post, tmp_path):
    three_holds().write(tmp_path)
    result = post("position", tmp_path)
    assert result.code == 0, result.err
    assert result.figures == pytest.approx(
        {
            "error_px": 1.3,
            "winners_min": 2,
            "winners_max": 3,
            "supply_ua": 50.0,
            "supply_meas_ua": 50.0,
            "recovery_ms": (crossing(1.252e-3) - crossing(make_waves.DONE)) * 1e3,
            "hold_count": 3,
        }
    )
    holds = [line for line in result.out.splitlines() if line.startswith("* hold")]
    assert len(holds) == 3
    assert "vector=0000001100000000 centroid=6.500 error=-1.300" in holds[2]


# ----------------------------------------------------------------------
#  Settling
# ----------------------------------------------------------------------

AT_SEVEN = "0000001110000000"
AT_EIGHT = "0000000111000000"
FAST = 0.2e-3
SLOW = 0.45e-3


def settle_table(spots, settles, stuck=False):
    """Spot moves after done to spots[0], then to spots[1] and spots[2]."""
    table = standard()
    table.logic("v(done)", [(0.8e-3, 1)])
    steps = [0.9e-3, 1.5e-3, 2.2e-3]
    table.stimulus("v(spot)", 6.0, list(zip(steps, spots)))

    vectors = {7.0: AT_SEVEN, 8.0: AT_EIGHT}
    changes = [(0.952e-3, vectors[spots[0]])]
    for step, spot, settle in zip(steps[1:], spots[1:], settles):
        if stuck:
            continue
        changes.append((step + 0.05e-3, "0000001111000000"))
        changes.append((step + settle, vectors[spot]))
    table.winners(changes)
    return table


@pytest.mark.parametrize(
    "spots, settles",
    [((7.0, 8.0, 7.0), (FAST, SLOW)), ((8.0, 7.0, 8.0), (SLOW, FAST))],
    ids=["slow_last", "slow_first"],
)
def test_settle_worst_of_both_directions(post, tmp_path, spots, settles):
    settle_table(spots, settles).write(tmp_path)
    result = post("settle", tmp_path)
    assert result.code == 0, result.err

    up = crossing(FAST) * 1e3
    down = crossing(SLOW) * 1e3
    assert result.figures["settle_ms"] == pytest.approx(down, abs=1e-6)
    assert result.figures["settle_up_ms"] == pytest.approx(up, abs=1e-6)
    assert result.figures["settle_down_ms"] == pytest.approx(down, abs=1e-6)
    assert result.figures["hold_count"] == 3
    assert result.out.count("* step") == 2


def test_stuck_step_fails(post, tmp_path):
    settle_table((7.0, 8.0, 7.0), (FAST, SLOW), stuck=True).write(tmp_path)
    fails(post("settle", tmp_path), "moved nothing")


# ----------------------------------------------------------------------
#  Supply window
# ----------------------------------------------------------------------

def pulse(base, height, start, width, rise=1e-6):
    return [
        (start, base),
        (start + rise, base + height),
        (start + width, base + height),
        (start + width + rise, base),
    ]


def test_supply_peak_known_window():
    # 500 uA before the release at 0.2 ms must be left out of the window
    points = [(0.0, 500e-6), (0.1e-3, 500e-6), (0.101e-3, 10e-6)]
    points += pulse(10e-6, 40e-6, 1.5e-3, 0.5e-3) + [(3e-3, 10e-6)]
    time = np.unique(np.concatenate([np.linspace(0, 3e-3, 37), [t for t, _ in points]]))
    current = np.interp(time, *zip(*points))

    assert supply_peak(time, current, 0.2e-3) == pytest.approx(30e-6, rel=1e-9)


def test_supply_peak_between_samples():
    # the best window [1.5, 2.5] ms has no sample at either end
    time = np.array([0.0, 1e-3, 2e-3, 3e-3, 4e-3])
    current = np.array([0.0, 0.0, 100e-6, 0.0, 0.0])
    assert supply_peak(time, current, 0.0) == pytest.approx(75e-6, rel=1e-9)


def test_supply_run_too_short():
    with pytest.raises(MeasureError, match="supply window"):
        supply_peak(np.array([0.0, 1e-3]), np.array([1.0, 1.0]), 0.2e-3)


def test_supply_sign_from_source_current(post, tmp_path):
    # the 500 uA before reset release must not enter the window
    points = [(0.0, 500e-6), (0.1e-3, 500e-6), (0.101e-3, 10e-6)]
    points += pulse(10e-6, 40e-6, 1.5e-3, 0.5e-3)
    table = standard()
    table.set("i(vsup)", [(t, -value) for t, value in points])
    table.write(tmp_path)
    result = post("typ", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["supply_ua"] == pytest.approx(30.0, rel=1e-6)


# ----------------------------------------------------------------------
#  Calibration cycles
# ----------------------------------------------------------------------

SEARCH_START = 0.85e-3
TRIAL = 0.5e-3


def search_steps(high):
    """Code steps of the logic's search when codes up to high keep two."""
    steps, code, bit, time = [], 8, 8, SEARCH_START
    while bit > 1:
        steps.append((time, code))
        time += TRIAL
        kept = code if code <= high else code & ~bit
        bit >>= 1
        code = kept | bit if bit > 1 else (kept + 2) >> 1
    steps.append((time, code))
    return steps, time + TRIAL


def calib_table(high=11):
    # Edges sit 2 us after a clock rise, as a flop output would.
    steps, done = search_steps(high)
    table = Table(end=done + 1e-3)
    table.logic("v(rst_n)", [(0.26e-3, 1)])
    table.clock()
    table.logic("v(done)", [(done + 2e-6, 1)])
    for bit in range(4):
        table.logic(f"v(code{bit})", [(time + 2e-6, (code >> bit) & 1) for time, code in steps])
    table.stimulus("v(ipk)", 100.0, [])
    table.stimulus("v(spot)", 5.2, [])
    table.winners([(0.352e-3, "0000111110000000"), (0.622e-3, "0000011100000000")])
    table.supply(50.0)
    return table


def test_calibration_cycles(post, tmp_path):
    # done at 2.852 ms, rises counted from 0.3505 to 2.8505 ms
    calib_table().write(tmp_path)
    result = post("calib", tmp_path)
    assert result.code == 0, result.err
    assert result.figures == {
        "cycles": 26,
        "winners": 3,
        "found_code": 10,
        "final_code": 6,
        "hold_count": 0,
    }


@pytest.mark.parametrize("high, found, final", [(0, 0, 1), (1, 0, 1), (2, 2, 2), (3, 2, 2), (8, 8, 5),
                                               (11, 10, 6), (14, 14, 8), (15, 14, 8)])
def test_calibration_codes(post, tmp_path, high, found, final):
    calib_table(high).write(tmp_path)
    result = post("calib", tmp_path)
    assert result.code == 0, result.err
    assert (result.figures["found_code"], result.figures["final_code"]) == (found, final)


def test_calibration_needs_code_columns(post, tmp_path):
    calib_table().write(tmp_path, drop=("v(code2)",))
    fails(post("calib", tmp_path), "v(code2) missing")


@pytest.mark.parametrize(
    "codes, final",
    [
        ([0, 4, 2, 1], 1),
        ([8, 12, 10, 4], 4),
        ([8, 12, 6, 4], 4),
        ([8, 4, 6, 2], 2),
        ([8, 12], 6),
        ([8, 12, 10, 11, 6], 6),
    ],
)
def test_search_result_rejects_garbled_sequence(codes, final):
    with pytest.raises(MeasureError):
        search_result(codes, final)


def test_search_result_merged_last_trial():
    assert search_result([0, 0, 8, 8, 4, 4, 2, 2, 2, 2], 2) == (2, 2)
    assert search_result([0, 8, 4, 2, 1], 1) == (0, 1)
    assert search_result([0, 8, 12, 10, 6], 6) == (10, 6)
    assert search_result([0, 8, 12, 10, 5], 5) == (8, 5)


def test_calibration_cycles_without_late_change():
    rises = crossing(np.arange(0.05e-3, 2e-3, 0.1e-3))
    changes = np.array([crossing(0.352e-3)])
    count = calibration_cycles(rises, crossing(0.26e-3), crossing(0.6e-3), changes, 1e-4, 2e-3)
    assert count == 3


def test_calibration_change_near_end_fails():
    rises = crossing(np.arange(0.05e-3, 2e-3, 0.1e-3))
    changes = np.array([1.85e-3])
    with pytest.raises(MeasureError, match="two clock periods"):
        calibration_cycles(rises, 0.26e-3, 0.6e-3, changes, 1e-4, 2e-3)


# ----------------------------------------------------------------------
#  Code sweep
# ----------------------------------------------------------------------

def sweep_table(counts):
    table = standard(end=round(0.4e-3 + 0.3e-3 * len(counts), 9))
    table.logic("v(done)", [(0.3e-3, 1)])
    table.stimulus("v(spot)", 7.4, [])
    starts = [0.4e-3 + 0.3e-3 * code for code in range(len(counts))]
    table.stimulus("v(code)", 15.0, list(zip(starts, range(len(counts)))))
    table.winners(
        [(start + 0.052e-3, "1" * count + "0" * (16 - count)) for start, count in zip(starts, counts)]
    )
    return table


def padded(counts, fill=1):
    return list(counts) + [fill] * (16 - len(counts))


def test_codesweep_monotonic(post, tmp_path):
    sweep_table(padded([5, 4, 3, 3, 2, 1])).write(tmp_path)
    result = post("codesweep", tmp_path)
    assert result.code == 0, result.err
    expected = {f"winners_code{code}": count for code, count in enumerate(padded([5, 4, 3, 3, 2, 1]))}
    expected.update(
        {
            "code0_winners": 5,
            "monotonic": 1,
            "window_codes": 2,
            "search_found": 4,
            "search_final": 3,
            "window_low": 2,
            "window_high": 3,
            "window_final": 3,
            "window_margin": 0,
            "range_low": 1,
            "range_high": 4,
            "range_margin": 1,
            "hold_count": 16,
        }
    )
    assert result.figures == expected


def test_codesweep_window_edges(post, tmp_path):
    sweep_table(padded([16, 5, 3, 3, 3, 3, 3, 1, 1])).write(tmp_path)
    result = post("codesweep", tmp_path)
    assert result.code == 0, result.err
    names = ("window_low", "window_high", "window_final", "window_margin", "range_low", "range_high")
    figures = {name: result.figures[name] for name in names}
    assert figures == {"window_low": 2, "window_high": 6, "window_final": 4, "window_margin": 2,
                       "range_low": 2, "range_high": 6}


def test_codesweep_reference_between_pixels(post, tmp_path):
    # four winners, then two, never three
    sweep_table(padded([16, 4, 4, 4], fill=2)).write(tmp_path)
    result = post("codesweep", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["window_codes"] == 0
    assert (result.figures["search_found"], result.figures["search_final"]) == (14, 8)
    assert (result.figures["range_low"], result.figures["range_high"]) == (1, 15)
    assert result.figures["range_margin"] == 7
    assert "no code gives 3 winners" in result.err


@pytest.mark.parametrize(
    "counts, keep, found, final",
    [
        (padded([16, 4, 3, 2, 1]), 2, 2, 2),
        (padded([16, 4, 3, 2, 1]), 3, 2, 2),
        (padded([16, 4, 4, 4, 2, 1]), 3, 2, 2),
        (padded([16, 4, 4, 4, 2, 1]), 2, 4, 3),
        (padded([16, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3], fill=2), 2, 14, 8),
        (padded([16, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3], fill=2), 3, 12, 7),
        (padded([1]), 2, 0, 1),
    ],
)
def test_search_from_counts(counts, keep, found, final):
    winners = dict(enumerate(counts))
    assert search_from_counts(winners, keep) == (found, final)


def test_search_from_counts_needs_every_trial():
    with pytest.raises(MeasureError, match="code 8"):
        search_from_counts(dict(enumerate([16, 4, 3, 2, 1])))


@pytest.mark.parametrize(
    "counts, code, edges, margin",
    [
        ([16, 5, 3, 3, 3, 2, 1, 1], 3, (2, 5), 1),
        ([16, 5, 3, 3, 3, 2, 1, 1], 5, (2, 5), 0),
        ([16, 5, 3, 3, 3, 2, 1, 1], 1, None, -1),
        ([16, 4, 4, 2, 2, 2, 2, 2], 4, (1, 7), 3),
        ([16, 4, 4, 2, 2, 2, 2, 2], 6, (1, 7), 1),
    ],
)
def test_winner_range_and_margin(counts, code, edges, margin):
    winners = dict(enumerate(counts))
    assert winner_range(winners, code) == edges
    assert range_margin(winners, code) == margin


@pytest.mark.parametrize("winners", [{1: 3, 2: 4, 3: 3, 4: 1}, {4: 1, 3: 3, 2: 4, 1: 3}])
def test_window_edges_in_either_order(winners):
    assert three_winner_window(winners) == (1, 3)


def test_window_without_three_winners():
    assert three_winner_window({0: 5, 1: 1}) is None


@pytest.mark.parametrize("low, high, final, margin", [(4, 12, 7, 3), (0, 5, 3, 2), (1, 11, 6, 5),
                                                      (2, 2, 2, 0), (2, 6, 1, -1)])
def test_window_margin_takes_nearer_edge(low, high, final, margin):
    assert window_margin(low, high, final) == margin


def test_codesweep_without_window(post, tmp_path):
    sweep_table(padded([5, 5, 1, 1])).write(tmp_path)
    result = post("codesweep", tmp_path)
    assert result.code == 0, result.err
    assert "window_high" not in result.figures
    assert "window_low" not in result.figures
    assert "range_low" not in result.figures
    assert result.figures["search_final"] == 1
    assert result.figures["range_margin"] == -1
    assert "no code gives 3 winners" in result.err
    assert "code 1 gives 5 winners, outside 2 to 4" in result.err


def test_codesweep_not_monotonic(post, tmp_path):
    sweep_table(padded([5, 4, 3, 4, 2, 1])).write(tmp_path)
    result = post("codesweep", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["monotonic"] == 0
    assert result.figures["window_codes"] == 1


def test_codesweep_needs_code_column(post):
    fails(post("codesweep", CASES / "typ_good"), "v(code) missing")
