# ======================================================================
#  test_model.py  -  fit, deck and comparison code of the model
# ======================================================================

import math

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.holds import Hold
from model.bench import agreement_lines, compare, compare_peaks
from model.blocks import (
    crossing,
    echoed,
    ekv,
    fit_ekv,
    fit_level,
    fit_sense,
    sense_law,
    thermal_voltage,
)
from model.decks import channel_deck
from model.spice import SpiceError, read_table
from model.sweep import compare as compare_sweep
from model.sweep import transistor_points

UT = thermal_voltage(27.0)


# ----------------------------------------------------------------------
#  Log parsing
# ----------------------------------------------------------------------

def test_echoed_rows():
    log = "noise\nbias 0.5 1.2e-3\nbias 0.6 2E-3\n"
    rows = echoed(log, "bias", 2)
    assert rows.shape == (2, 2)
    assert rows[1, 1] == pytest.approx(2e-3)


def test_echoed_garbled_fails():
    with pytest.raises(SpiceError):
        echoed("bias 0.5 x\n", "bias", 2)


def test_echoed_short_row_fails():
    with pytest.raises(SpiceError):
        echoed("bias 0.5\n", "bias", 2)


def test_echoed_missing_tag_fails():
    with pytest.raises(SpiceError):
        echoed("other 1 2\n", "bias", 2)


def test_read_table_missing_column(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep i(vv)\n 0.1 1e-12\n")
    assert read_table(path, ["i(vv)"])["i(vv)"][0] == pytest.approx(1e-12)
    with pytest.raises(SpiceError):
        read_table(path, ["i(vc)"])


def test_read_table_garbled_row(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep i(vv)\n 0.1 nan?\n")
    with pytest.raises(SpiceError):
        read_table(path, ["i(vv)"])


# ----------------------------------------------------------------------
#  Device laws and fits
# ----------------------------------------------------------------------

def test_ekv_limits():
    assert ekv(-50.0) == pytest.approx(math.exp(-50.0))
    assert ekv(-20.0) == pytest.approx(math.exp(-20.0), rel=1e-4)
    assert ekv(40.0) == pytest.approx(400.0, rel=1e-6)


def test_sense_fit_recovers_known_law():
    truth = {"sense_i0": 3e-14, "sense_n": 1.3, "sense_k": 0.3, "sense_dibl": 0.007}
    gate = np.tile(np.linspace(0.1, 0.45, 60), 3)
    drain = np.repeat([0.6, 0.8, 1.0], 60)
    current = sense_law(truth, gate, drain, UT)
    i0, n, k, dibl, spread = fit_sense(gate, drain, current, UT)
    assert i0 == pytest.approx(3e-14, rel=1e-3)
    assert n == pytest.approx(1.3, rel=1e-4)
    assert k == pytest.approx(0.3, rel=1e-3)
    assert dibl == pytest.approx(0.007, rel=1e-3)
    assert spread < 1e-3


def test_ring_fit_recovers_known_law():
    ispec, vt0, n, m, step = 4e-7, 0.58, 1.4, 1.15, 0.005
    gate = np.tile(np.linspace(0.8, 1.1, 40), 3)
    source = np.repeat([0.25, 0.30, 0.35], 40)
    pinch = (gate - vt0) / n
    current = ispec * (ekv((pinch - source / m) / UT) - ekv((pinch - (source + step) / m) / UT))
    fitted = fit_ekv(gate, source, current, UT, step)
    assert fitted[0] == pytest.approx(ispec, rel=1e-3)
    assert fitted[1] == pytest.approx(vt0, abs=1e-4)
    assert fitted[2] == pytest.approx(n, rel=1e-3)
    assert fitted[3] == pytest.approx(m, rel=1e-3)


def test_level_fit_recovers_count_and_residual():
    params = {"sense_i0": 2.4e-14, "sense_n": 1.28, "sense_k": 0.34, "sense_dibl": 0.007}
    voltage = np.linspace(0.12, 0.37, 8)
    current = 2.98 * sense_law(params, voltage, voltage, UT) + 0.7e-12
    count, residual, spread = fit_level(params, current, voltage, UT)
    assert count == pytest.approx(2.98, rel=1e-4)
    assert residual == pytest.approx(0.7e-12, rel=1e-3)
    assert spread < 1e-4


def test_crossing_both_directions():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert crossing(x, np.array([0.0, 0.0, 1.8, 1.8]), 0.9) == pytest.approx(1.5)
    assert crossing(x, np.array([1.8, 1.8, 1.8, 0.0]), 0.9) == pytest.approx(2.5)
    with pytest.raises(SpiceError):
        crossing(x, np.zeros(4), 0.9)


# ----------------------------------------------------------------------
#  Model against transistors
# ----------------------------------------------------------------------

def hold(spot, bits):
    vector = np.array([bit == "1" for bit in bits])
    return Hold(0, 1, 0.0, 1.0, spot, 100.0, 0.0, vector)


def test_compare_same_sets():
    holds = [hold(7.0, "0000001110000000"), hold(7.25, "0000001110000000")]
    worst, same, lines = compare(holds, holds)
    assert worst == 0.0
    assert same == 2
    assert "same" in lines[1]


def test_compare_worst_in_both_orders():
    transistors = [hold(7.25, "0000001110000000"), hold(7.75, "0000000111000000")]
    model = [hold(7.25, "0000000110000000"), hold(7.75, "0000000111000000")]
    worst, same, _ = compare(transistors, model)
    assert worst == pytest.approx(0.5)
    assert same == 1
    worst_reversed, _, _ = compare(model[::-1], transistors[::-1])
    assert worst_reversed == pytest.approx(0.5)


def test_compare_signed_not_absolute():
    # 7.25 px: centroid 7.0 is -0.25, centroid 7.5 is +0.25; the same size
    # of error on the other side is a difference of 0.5 px
    worst, _, _ = compare([hold(7.25, "0000001110000000")], [hold(7.25, "0000000110000000")])
    assert worst == pytest.approx(0.5)


def test_compare_out_of_step_fails():
    with pytest.raises(MeasureError):
        compare([hold(7.0, "0000001110000000")], [hold(7.25, "0000001110000000")])
    with pytest.raises(MeasureError):
        compare([hold(7.0, "0000001110000000")], [])


def test_compare_no_winner_fails():
    with pytest.raises(MeasureError):
        compare([hold(7.0, "0" * 16)], [hold(7.0, "0000001110000000")])


# ----------------------------------------------------------------------
#  Intensities
# ----------------------------------------------------------------------

SPOTS = (7.25, 7.75)
TWO = {7.25: "0000000110000000", 7.75: "0000000110000000"}
THREE = {7.25: "0000001110000000", 7.75: "0000000111000000"}


def holds_at(sets):
    return [hold(spot, sets[spot]) for spot in SPOTS]


def test_peaks_known_answer():
    holds = {("transistors", "10p"): holds_at(TWO), ("model", "10p"): holds_at(THREE),
             ("transistors", "1n"): holds_at(THREE), ("model", "1n"): holds_at(THREE)}
    figures, comments = agreement_lines(compare_peaks(holds, ("10p", "1n")))
    values = dict(figures)
    assert values["agreement_px"] == pytest.approx(0.5)
    assert values["agreement_10p_px"] == pytest.approx(0.5)
    assert values["agreement_1n_px"] == 0.0
    assert values["same_winner_sets"] == 2
    assert values["same_winner_sets_10p"] == 0
    assert values["same_winner_sets_1n"] == 2
    assert values["positions"] == 4
    assert len(comments) == 4
    assert comments[0].startswith("ipeak=10p spot=7.25")


def test_peaks_worst_in_both_orders():
    holds = {("transistors", "10p"): holds_at(TWO), ("model", "10p"): holds_at(THREE),
             ("transistors", "1n"): holds_at(THREE), ("model", "1n"): holds_at(THREE)}
    for order in (("10p", "1n"), ("1n", "10p")):
        values = dict(agreement_lines(compare_peaks(holds, order))[0])
        assert values["agreement_px"] == pytest.approx(0.5)


def test_peaks_missing_run_fails():
    holds = {("transistors", "10p"): holds_at(TWO), ("model", "10p"): holds_at(TWO),
             ("transistors", "1n"): holds_at(THREE)}
    with pytest.raises(MeasureError):
        compare_peaks(holds, ("10p", "1n"))
    with pytest.raises(MeasureError):
        agreement_lines({})


# ----------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------

def test_model_deck_replaces_channel_and_inner_nets(tmp_path, monkeypatch):
    monkeypatch.setattr("model.decks.osdi_lines", lambda: "* osdi\n")
    deck = channel_deck("bench/calib.sp", tmp_path / "header.spice",
                        card=".model speckcentroid_model speckcentroid\n")
    assert ".lib" not in deck
    assert "nmodel" in deck
    assert "xdut.vdark" not in deck
    assert "$ROOT" not in deck
    assert ".param vdd=" not in deck


def test_deck_values_replace_params(tmp_path):
    deck = channel_deck("bench/position.sp", tmp_path / "header.spice",
                        netlist=tmp_path / "cells.spice", values={"ipeak": "30p"})
    assert ".param ipeak=30p" in deck
    assert ".param ipeak=100p" not in deck


def test_deck_runs_on_one_thread(tmp_path):
    deck = channel_deck("bench/position.sp", tmp_path / "header.spice",
                        netlist=tmp_path / "cells.spice")
    assert ".control\nset num_threads=1\n" in deck


def test_deck_copies_nested_bench_files(tmp_path):
    # typ.sp includes logic.spice, which includes clock.spice
    deck = channel_deck("bench/typ.sp", tmp_path / "header.spice",
                        netlist=tmp_path / "cells.spice")
    assert ".include" not in deck.replace(f".include {(tmp_path / 'header.spice').resolve()}", "") \
        .replace(f".include {(tmp_path / 'cells.spice').resolve()}", "")
    assert "vclock" in deck and "acal" in deck
    assert "$ROOT" not in deck


def test_deck_needs_one_view(tmp_path):
    with pytest.raises(ValueError):
        channel_deck("bench/position.sp", tmp_path / "h", netlist=tmp_path / "n", card="x")


# ----------------------------------------------------------------------
#  Sweep records
# ----------------------------------------------------------------------

def test_transistor_points_and_comparison(tmp_path):
    run = tmp_path / "tt_ipeak_100p"
    run.mkdir()
    (run / "post.log").write_text(
        "error_px = 0.25\n"
        "* hold spot=7.25 ipk=100 winners=3 vector=0000001110000000 centroid=7.000 error=-0.250\n"
    )
    points = transistor_points(tmp_path)
    assert points == {(1e-10, 7.25): "0000001110000000"}
    rows = [{"ipeak_a": 1e-10, "direction": "up", "spot_px": 7.25, "vector": "0000000110000000"},
            {"ipeak_a": 1e-10, "direction": "down", "spot_px": 7.25, "vector": "0000001110000000"}]
    compared = compare_sweep(rows, points)
    assert len(compared) == 1 and compared[0]["same"] == 0


def test_transistor_points_missing(tmp_path):
    with pytest.raises(SpiceError):
        transistor_points(tmp_path)
