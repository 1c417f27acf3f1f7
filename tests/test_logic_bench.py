# ======================================================================
#  test_logic_bench.py  -  tests of the logic bench's expectations
# ======================================================================

import numpy as np
import pytest

from bench.logic.run import Case, Search, judge, read_counts
from bench.logic.search import (
    SearchError,
    bits,
    expected_search,
    search_path,
    winner_table,
    window,
)
from model.spice import SpiceError

# model tables along the search paths, 1 nA peak
REFERENCE  = [11, 5, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 1, 1, 1]
TWO_WIDE   = [12, 4, 4, 3, 3, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2]
HALF_PIXEL = [12, 4, 4, 4, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2]


def write_counts(path, rows, names=None):
    names = names or ["time"] + [f"table{code}" for code in range(16)]
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))


# ----------------------------------------------------------------------
#  Expected search
# ----------------------------------------------------------------------

def test_search_paths():
    assert search_path(8) == [8]
    assert search_path(14) == [8, 12, 14]
    assert search_path(6) == [8, 4, 6]
    assert search_path(2) == [8, 4, 2]
    with pytest.raises(SearchError):
        search_path(0)


def test_applied_odd_codes_follow_their_search():
    # code 5 is applied after a search that found 8, code 1 after one that found 0
    assert search_path(5) == [8, 12, 10, 5]
    assert search_path(1) == [8, 4, 2, 1]
    assert search_path(13) == [8, 12, 13]


def test_reference_table():
    assert expected_search(REFERENCE) == (12, 7)
    assert window(REFERENCE) == list(range(2, 13))


def test_two_wide_window():
    # the count never falls below two, so every bit is kept
    assert expected_search(TWO_WIDE) == (14, 8)
    assert window(TWO_WIDE) == [3, 4]


def test_bit_kept_at_exactly_two():
    table = [16] * 3 + [3] * 6 + [2] * 3 + [1] * 4
    assert expected_search(table) == (10, 6)


def test_bit_cleared_at_one():
    # a bit kept at three winners or more alone would stop at 8
    table = [16, 4, 3, 2, 1] + [1] * 11
    assert expected_search(table) == (2, 2)


def test_no_window():
    assert expected_search(HALF_PIXEL) == (14, 8)
    assert window(HALF_PIXEL) == []


@pytest.mark.parametrize("counts", [
    REFERENCE[:15],
    REFERENCE + [1],
    REFERENCE[:4] + [2.5] + REFERENCE[5:],
    REFERENCE[:4] + [17] + REFERENCE[5:],
    REFERENCE[:4] + ["x"] + REFERENCE[5:],
    REFERENCE[:4] + [float("nan")] + REFERENCE[5:],
])
def test_garbled_table(counts):
    with pytest.raises(SearchError):
        expected_search(counts)


# ----------------------------------------------------------------------
#  Results
# ----------------------------------------------------------------------

def test_counts_read_at_instants(tmp_path):
    path = tmp_path / "table.txt"
    write_counts(path, [[0.0] + [5] * 16, [1e-3] + REFERENCE, [2e-3] + [0] * 16])
    assert read_counts(path, [1.5e-3] * 16) == REFERENCE


def test_garbled_counts(tmp_path):
    path = tmp_path / "table.txt"
    write_counts(path, [[0.0] + [5] * 16, [1e-3] + REFERENCE[:8] + ["x"] + REFERENCE[9:]])
    with pytest.raises(SpiceError):
        read_counts(path, [1.5e-3] * 16)

    write_counts(path, [[0.0] + [5] * 15], names=["time"] + [f"table{code}" for code in range(15)])
    with pytest.raises(SpiceError):
        read_counts(path, [0.0] * 16)

    write_counts(path, [[0.0] + [5] * 16])
    with pytest.raises(SearchError):
        read_counts(path, [1.0] * 16)


def test_levels_between_rails():
    assert list(bits([0.0, 1.8, 0.1], 1.8, "done")) == [0, 1, 0]
    for garbled in ([0.0, 0.9], [0.0, float("nan")]):
        with pytest.raises(SearchError):
            bits(garbled, 1.8, "done")


def cycles(found, done_at, total, late=None):
    codes = np.array([0] * 12 + [8] * 15 + [found] * (total - 27))
    done = np.array([0] * (done_at - 1) + [1] * (total - done_at + 1))
    if late is not None:
        codes[late:] = found + 1
    return Search(release=0.0, codes=codes, done=done, winners=np.full(total, 3), history=[])


def test_judge_passes_a_clean_search():
    result = judge(Case("reference"), cycles(7, 32, 52), REFERENCE)
    assert result.failures == 0 and result.cycles == 32 and result.final == 7


def test_judge_catches_late_done_and_moving_code():
    assert judge(Case("reference"), cycles(7, 41, 52), REFERENCE).failures == 1
    assert judge(Case("reference"), cycles(7, 32, 52, late=45), REFERENCE).failures == 1
    assert judge(Case("reference"), cycles(7, 32, 40), REFERENCE).failures == 1
    assert judge(Case("reference"), cycles(6, 32, 52), REFERENCE).failures == 1
    assert judge(Case("window", window=2), cycles(7, 32, 52), REFERENCE).failures == 1


def test_judge_catches_final_code_on_range_edge():
    # the search is right, but code 1 gives five winners, so the applied
    # code 2 sits on the lower edge of the 2-to-4 range
    table = [16, 5, 3, 1] + [1] * 12
    result = judge(Case("edge"), cycles(2, 32, 52), table)
    assert result.expected == 2
    assert result.failures == 1
    assert any("inside" in name and not passed for name, passed in result.checks)
