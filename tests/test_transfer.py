# ======================================================================
#  test_transfer.py  -  tests of the transfer bench and its mc table
# ======================================================================

import numpy as np
import pytest

from make_waves import Table
from measure import MeasureError
from measure.figures import staircase_centres, zone_edge
from measure.post import main
from measure.transfer_table import main as table_main


RELEASE = 0.2e-3
DONE = 1.0e-3
FIRST_STEP = 1.2e-3
HOLD = 0.3e-3
SPOTS = [round(6.9 + 0.05 * step, 4) for step in range(25)]


# ----------------------------------------------------------------------
#  Synthetic staircase
# ----------------------------------------------------------------------

def vector_for(spot, t_low, t_high):
    """Winners of an ideal ring whose three-winner zones reach t_low past
    7.0 px and t_high below 8.0 px."""
    bits = ["0"] * 16
    if spot - 7.0 < t_low - 1e-9:
        cells = (6, 7, 8)
    elif 8.0 - spot < t_high - 1e-9:
        cells = (7, 8, 9)
    else:
        cells = (7, 8)
    for cell in cells:
        bits[cell] = "1"
    return "".join(bits)


def transfer_table(t_low=0.15, t_high=0.15, spots=SPOTS, finished=True, late=None, vectors=None):
    steps = [FIRST_STEP + HOLD * index for index in range(len(spots))]
    end = steps[-1] + HOLD
    table = Table(end=end)
    table.logic("v(rst_n)", [(RELEASE, 1)])
    table.clock()
    table.logic("v(done)", [(DONE, 1)])
    table.logic("v(code3)", [(0.5e-3, 1)])
    for bit in range(3):
        table.logic(f"v(code{bit})", [])
    table.logic("v(finished)", [(end - 0.1e-3, 1)] if finished else [])
    table.stimulus("v(spot)", 7.5, list(zip(steps, spots)))
    table.stimulus("v(ipk)", 1000.0, [(steps[0], 100.0)])
    vectors = vectors or [vector_for(spot, t_low, t_high) for spot in spots]
    changes = [(0.6e-3, "0000000110000000")]
    changes += [(step + 20e-6, vector) for step, vector in zip(steps, vectors)]
    if late is not None:
        index, vector = late
        changes.append((steps[index] + 0.9 * HOLD, vector))
    table.winners(sorted(changes))
    table.supply(0.6)
    return table


@pytest.fixture
def staircase(post, tmp_path):
    def run(table):
        table.write(tmp_path, drop=("v(tend)",))
        result = post("transfer", tmp_path)
        return result.code, result.out, result.err, result.figures

    return run


def fails(result, text):
    code, out, err, _ = result
    assert code != 0
    assert out == ""
    assert text in err


# ----------------------------------------------------------------------
#  Post figures
# ----------------------------------------------------------------------

def test_symmetric_zones(staircase):
    code, out, err, figures = staircase(transfer_table(0.15, 0.15))
    assert code == 0, err
    assert figures["worst_px"] == pytest.approx(0.35)
    assert figures["t_low_px"] == pytest.approx(0.15)
    assert figures["t_high_px"] == pytest.approx(0.15)
    assert figures["winners_min"] == 2
    assert figures["winners_max"] == 3
    assert figures["step_px"] == pytest.approx(0.05)
    assert figures["applied_code"] == 8
    assert figures["hold_count"] == 25
    assert out.count("* hold") == 25


@pytest.mark.parametrize(
    "t_low, t_high, worst, worst_spot",
    [(0.25, 0.10, 0.40, 7.90), (0.10, 0.25, 0.40, 7.10)],
    ids=["narrow_high", "narrow_low"],
)
def test_unequal_zones_both_orders(staircase, t_low, t_high, worst, worst_spot):
    code, _, err, figures = staircase(transfer_table(t_low, t_high))
    assert code == 0, err
    assert figures["t_low_px"] == pytest.approx(t_low)
    assert figures["t_high_px"] == pytest.approx(t_high)
    assert figures["worst_px"] == pytest.approx(worst)
    assert figures["worst_spot_px"] == pytest.approx(worst_spot)


def test_quarter_pixel_zones(staircase):
    # three winners up to 0.20 px from each centre, two from 0.25 px on
    code, _, err, figures = staircase(transfer_table(0.25, 0.25))
    assert code == 0, err
    assert figures["worst_px"] == pytest.approx(0.25)


def test_centre_without_three_winners(staircase):
    vectors = [vector_for(spot, 0.15, 0.15) for spot in SPOTS]
    vectors[2] = "0000000110000000"
    code, _, err, figures = staircase(transfer_table(vectors=vectors))
    assert code == 0, err
    assert figures["t_low_px"] == 0.0
    assert figures["worst_px"] == pytest.approx(0.5)


def test_step_without_winner(staircase):
    vectors = [vector_for(spot, 0.15, 0.15) for spot in SPOTS]
    vectors[10] = "0" * 16
    code, _, err, figures = staircase(transfer_table(vectors=vectors))
    assert code == 0, err
    assert figures["worst_px"] == 16.0
    assert "no winner" in err


def test_never_finished_fails(staircase):
    fails(staircase(transfer_table(finished=False)), "never rose")


def test_missing_step_fails(staircase):
    fails(staircase(transfer_table(spots=SPOTS[:-1])), "24 step hold(s)")


def test_uneven_staircase_fails(staircase):
    spots = list(SPOTS)
    spots[5] += 0.01
    fails(staircase(transfer_table(spots=spots)), "not an even upward staircase")


def test_change_in_last_quarter_fails(staircase):
    fails(staircase(transfer_table(late=(12, "0000001110000000"))), "unsettled")


def test_missing_finished_column_fails(monkeypatch, capsys, tmp_path):
    transfer_table().write(tmp_path, drop=("v(tend)", "v(finished)"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["transfer"]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert "v(finished) missing" in err


# ----------------------------------------------------------------------
#  Zone edges
# ----------------------------------------------------------------------

def test_zone_edge_whole_half_pixel():
    spots = np.round(np.arange(7.0, 7.55, 0.05), 4)
    assert zone_edge(spots, [3] * len(spots), 7.0, +1) == 0.5


def test_zone_edge_needs_the_centre():
    with pytest.raises(MeasureError, match="no step at the pixel centre"):
        zone_edge([7.05, 7.1], [3, 2], 7.0, +1)


def test_staircase_needs_two_centres():
    with pytest.raises(MeasureError, match="does not reach two pixel centres"):
        staircase_centres([7.1, 7.5, 7.9])
    assert staircase_centres([6.9, 7.5, 8.1]) == (7.0, 8.0)


# ----------------------------------------------------------------------
#  Mismatch table
# ----------------------------------------------------------------------

def post_log(worst, t_low, t_high, code=8):
    lines = [f"worst_px = {worst}", f"t_low_px = {t_low}", f"t_high_px = {t_high}",
             f"applied_code = {code}", "decide_max_ms = 1.5"]
    lines += [f"* hold spot={spot:.2f} ipk=100 winners=2 vector=0000000110000000"
              f" centroid=7.500 error={7.5 - spot:+.3f}" for spot in SPOTS]
    return "\n".join(lines) + "\n"


def test_table_share_and_misses(tmp_path, capsys):
    runs = tmp_path / "runs"
    for sample, worst in ((1, 0.35), (2, 0.55), (3, 0.30)):
        folder = runs / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(post_log(worst, 0.15, 0.2, code=8 - sample))
    (runs / "tt_sample_4").mkdir()
    out = tmp_path / "transfer.csv"
    assert table_main([str(runs), "--out", str(out)]) == 0
    text = out.read_text()
    assert "tt: 2 of 4 within 0.5 px over the pixel (share 0.50), worst 0.55 px, slowest decision 1.50 ms," \
           " 1 failed runs; applied codes 7 6 5 -" in text
    rows = [line.split(",") for line in text.splitlines() if line.startswith("tt,")]
    assert [row[5] for row in rows] == ["0.350", "0.550", "0.300", ""]
    assert rows[3][-1] == "transfer run failed"
    assert rows[0][9].split()[0] == "7.500"
    capsys.readouterr()


def test_table_partial_log_is_a_miss(tmp_path, capsys):
    folder = tmp_path / "runs" / "ff_hot_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("worst_px = 0.3\n")
    out = tmp_path / "transfer.csv"
    assert table_main([str(tmp_path / "runs"), "--out", str(out)]) == 0
    assert "missing t_low_px, t_high_px, applied_code, decide_max_ms" in out.read_text()
    capsys.readouterr()


def test_table_without_runs_fails(tmp_path, capsys):
    (tmp_path / "runs").mkdir()
    assert table_main([str(tmp_path / "runs"), "--out", str(tmp_path / "t.csv")]) == 1
    assert "no sampled transfer runs" in capsys.readouterr().err
