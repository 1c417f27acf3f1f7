# ======================================================================
#  test_datasheet.py  -  tests of the datasheet generator
# ======================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


@pytest.fixture
def tree(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    case = tmp_path / "case"
    (case / "out").mkdir()
    (case / "out" / "channel_layout.png").write_bytes(b"")
    (case / "sweep" / "position_error.png").write_bytes(b"")
    return case


def generate(case):
    return datasheet.main([
        "--runs", str(case / "runs"), "--drawn", str(case / "drawn"),
        "--sweep", str(case / "sweep"), "--mc", str(case / "mc"), "--out", str(case / "out"),
    ])


def record(case):
    _, corners = datasheet.read_configs()
    return datasheet.read_transfer_record(case / "mc" / "transfer.csv", datasheet.corner_names(corners))


def parameters(case):
    limits, corners = datasheet.read_configs()
    runs = datasheet.Runs(case / "runs")
    drawn = {config: datasheet.Runs(case / "drawn" / config) for config, *_ in datasheet.DRAWN}
    rows = datasheet.key_parameters(runs, drawn, limits, corners, record(case))
    return {row.name: row.cells() for row in rows}


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def edit_sample(path, corner, number, **cells):
    """Set cells of one sample's row in a transfer record."""
    lines = path.read_text().splitlines()
    header = next(line for line in lines if line.startswith("corner,")).split(",")
    for index, line in enumerate(lines):
        fields = line.split(",")
        if fields[:2] == [corner, str(number)]:
            for name, value in cells.items():
                fields[header.index(name)] = value
            lines[index] = ",".join(fields)
            break
    else:
        raise AssertionError(f"no {corner} sample {number}")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
#  Known run
# ----------------------------------------------------------------------

def test_winner_row(tree):
    assert parameters(tree)["Winners, spot at 7.4 px"] == [
        "Winners, spot at 7.4 px", "2", "3", "4", "winners", "2 to 4",
        "100 pA peak, FWHM 3 px, after calibration at 7.50 px", "extracted channel",
        "signoff run, tt/ss_cold/ff_hot",
    ]


def test_worst_is_largest_error_and_smallest_margin(tree):
    rows = parameters(tree)
    assert rows["Position error on the 7-position grid, 100 pA"][1:4] == ["", "0.25", "0.30"]
    assert rows["Loop phase margin"][1:4] == ["76.5", "77.8", ""]


def test_supply_with_leakage(tree):
    # 180 nW at 1.8 V is 100 nA on top of 0.600 uA
    row = parameters(tree)["Supply current including logic leakage"]
    assert row[2] == "0.700"
    assert row[4] == "uA"


def test_recovery_is_measured(tree):
    _, corners = datasheet.read_configs()
    rows, wait = datasheet.recovery_rows(datasheet.Runs(tree / "runs"), corners)
    assert wait == (8.0, 1.2)
    assert [row[4:] for row in rows] == [
        ["1.53", "20"], ["2.12", "20"], ["2.31", "20"],
        ["95.5", "128"], ["61.2", "128"], ["70.4", "128"],
    ]
    assert rows[3][3] == "mismatch_10pA, tt ipeak=10p, worst of 3 samples"
    assert rows[5][3] == "position_error_range, tt ipeak=10p"


@pytest.mark.parametrize("order", [(40.0, 61.2, 95.5), (95.5, 61.2, 40.0)])
def test_worst_recovery_in_either_order(tree, order):
    for number, (old, new) in enumerate(zip((61.2, 95.5, 40.0), order), 1):
        replace(tree / f"runs/spec/typ/tt_ipeak_10p_sample_{number}/post.log",
                f"recovery_ms = {old}\n", f"recovery_ms = {new}\n")
    recovery = datasheet.sampled_recovery(datasheet.Runs(tree / "runs"), "mismatch_10pA", "tt", "tt_ipeak_10p")
    assert (recovery.worst, recovery.median, recovery.count) == (95.5, 61.2, 3)


def test_supply_beside_worst_window(tree):
    _, corners = datasheet.read_configs()
    runs = datasheet.Runs(tree / "runs")
    assert [row[4:6] for row in datasheet.corner_rows(runs, corners)] == [
        ["0.600", "0.550"], ["0.550", "0.450"], ["0.700", "0.620"]]
    assert datasheet.intensity_rows(runs)[0][3:] == ["0.600", "0.500", "70.4"]
    assert parameters(tree)["Supply current while measuring"][2] == "0.550"


def test_reference_table(tree):
    limits, corners = datasheet.read_configs()
    rows = datasheet.reference_rows(datasheet.Runs(tree / "runs"), corners, limits)
    assert len(rows) == 12
    assert rows[10] == ["ff_hot", "7.75", "3", "13", "7", "7", "1 to 13", "6"]
    assert rows[11] == ["ff_hot", "8.00", "3", "10", "5", "6", "2 to 11", "4"]


def test_mismatch_codes(tree):
    _, corners = datasheet.read_configs()
    columns, rows = datasheet.mismatch_calibration(datasheet.Runs(tree / "runs"), corners)
    assert list(columns) == ["tt", "ff_hot"]
    assert rows == [["1", "8", "2", "7", "2"], ["2", "6", "3", "2", "1"]]


def test_whole_sheet(tree):
    assert generate(tree) == 0
    text = (tree / "out" / "datasheet.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by make datasheet")
    assert "| Winners, spot at 7.4 px " in text
    assert "differ by up to 0.50 px" in text
    for name in ("codesweep.png", "settle.png", "supply.png", "transfer.png"):
        assert (tree / "out" / "datasheet" / name).stat().st_size > 1000


def test_model_table_per_peak(tree):
    assert generate(tree) == 0
    text = (tree / "out" / "datasheet.md").read_text()
    rows = [line for line in text.splitlines() if line.startswith("| 30 pA ") and "of 7" in line]
    assert len(rows) == 1 and "6 of 7" in rows[0]


# ----------------------------------------------------------------------
#  Transfer across one pixel
# ----------------------------------------------------------------------

def test_transfer_rows(tree):
    rows = parameters(tree)
    assert rows["Position error over one pixel, 100 pA"] == [
        "Position error over one pixel, 100 pA", "0.30", "0.35", "0.40", "px", "at most 0.5",
        "spot stepped from 6.9 to 8.1 px in 0.05 px steps, after calibration at 7.50 px",
        "extracted channel", "signoff run, tt/ss_cold/ff_hot",
    ]
    assert rows["Position error over one pixel, 100 pA, stretch"][1:6] == [
        "", "", "0.40", "px", "at most 0.3 (stretch)"]
    share = rows["Share within 0.5 px over one pixel, mismatch"]
    assert share[1:6] == ["0.50", "0.50", "1.00", "", ""]
    assert share[8] == "make mc, tt and ff_hot, 2 samples"


@pytest.mark.parametrize("errors", [(0.45, 0.35, 0.3), (0.3, 0.35, 0.45)])
def test_worst_transfer_in_either_order(tree, errors):
    for corner, (old, new) in zip(("tt", "ss_cold", "ff_hot"), zip((0.35, 0.3, 0.4), errors)):
        replace(tree / "runs/spec/values.csv", f"transfer_error,{corner},{old},", f"transfer_error,{corner},{new},")
    row = parameters(tree)["Position error over one pixel, 100 pA"]
    assert row[1:4] == ["0.30", f"{errors[0]:.2f}", "0.45"]


def test_transfer_corner_table(tree):
    _, corners = datasheet.read_configs()
    rows, curves = datasheet.transfer_rows(datasheet.Runs(tree / "runs"), corners)
    assert rows == [
        ["tt", "8", "2 to 3", "0.15", "0.15", "0.35", "7.15"],
        ["ss_cold", "8", "2 to 3", "0.20", "0.20", "0.30", "7.20"],
        ["ff_hot", "7", "2 to 3", "0.10", "0.15", "0.40", "7.10"],
    ]
    spots, reads = curves["ff_hot"]
    assert len(spots) == 25 and reads[3:5] == [7.0, 7.5]


@pytest.mark.parametrize("reverse", [False, True])
def test_mismatch_transfer_in_either_order(tree, reverse):
    path = tree / "mc/transfer.csv"
    lines = path.read_text().splitlines()
    body = [line for line in lines if line[:1] not in ("#", "c")]
    if reverse:
        path.write_text("\n".join(lines[:-len(body)] + body[::-1]) + "\n")
    assert datasheet.mismatch_transfer_rows(record(tree)) == [
        ["tt", "2", "0", "1 (0.50)", "0.55", "0.20", "0.15", "3 (1), 8 (1)"],
        ["ff_hot", "2", "0", "2 (1.00)", "0.45", "0.35", "0.28", "7 (1), 8 (1)"],
    ]


def test_reading_without_winner_leaves_band(tree):
    path = tree / "mc/transfer.csv"
    reads = record(tree)["tt"][0].read
    assert reads[0] == 7.0
    edit_sample(path, "tt", 1, worst_px="16.000", within_half_px="0",
                read_px=" ".join(["none"] + [f"{read:.3f}" for read in reads[1:]]))
    replace(path, "# tt: 1 of 2 within", "# tt: 0 of 2 within")
    spreads, blank, total = datasheet.transfer_spread(record(tree))
    assert (blank, total) == (1, 100)
    assert spreads["tt"][1][0] == spreads["tt"][2][0] == 7.0
    assert datasheet.mismatch_transfer_rows(record(tree))[0][3:5] == ["0 (0.00)", "no winner"]
    assert generate(tree) == 0
    assert "1 of the samples' 100 readings had no winner" in (tree / "out/datasheet.md").read_text()


def test_missing_model_figure_fails(tree, capsys):
    replace(tree / "runs/spec/model/tt/command.log", "agreement_300p_px = 0\n", "")
    assert generate(tree) == 1
    assert "no figure agreement_300p_px" in capsys.readouterr().err


# ----------------------------------------------------------------------
#  Missing or garbled input
# ----------------------------------------------------------------------

def test_missing_figure_fails(tree, capsys):
    replace(tree / "runs/spec/settle/ss_cold/post.log", "settle_down_ms = 1.1\n", "")
    assert generate(tree) == 1
    assert "no figure settle_down_ms" in capsys.readouterr().err
    assert not (tree / "out" / "datasheet.md").exists()


def test_missing_run_folder_fails(tree, capsys):
    shutil.rmtree(tree / "runs/spec/calib/ff_hot")
    assert generate(tree) == 1
    assert "missing run folder" in capsys.readouterr().err


def test_garbled_line_fails(tree, capsys):
    replace(tree / "runs/spec/typ/tt/post.log", "supply_ua = 0.6\n", "supply_ua = 0.6 uA\n")
    assert generate(tree) == 1
    assert "unparsed line: supply_ua = 0.6 uA" in capsys.readouterr().err


def test_garbled_value_fails(tree, capsys):
    replace(tree / "runs/spec/values.csv", "supply_current,tt,0.6,", "supply_current,tt,,")
    assert generate(tree) == 1
    assert "is not a number" in capsys.readouterr().err


def test_sweep_count_mismatch_fails(tree, capsys):
    replace(tree / "sweep/model_against_transistors.csv", "# 1 of 3 points differ", "# 0 of 3 points differ")
    assert generate(tree) == 1
    assert "header says 0 of 3 differ" in capsys.readouterr().err


def test_lost_simulator_print_fails(tree, capsys):
    replace(tree / "runs/spec/loop/ss_cold/run.log", "phase_margin_deg = 7.950000e+01\n", "")
    assert generate(tree) == 1
    assert "disagrees with row loop_stability at ss_cold" in capsys.readouterr().err


@pytest.mark.parametrize("log, line", [
    ("typ/tt_ipeak_10p_sample_2", "recovery_ms = 95.5\n"),
    ("typ/ss_cold", "recovery_ms = 2.12\n"),
    ("position/tt_ipeak_10p", "recovery_ms = 70.4\n"),
    ("typ/ff_hot", "supply_meas_ua = 0.62\n"),
    ("position/tt_ipeak_30p", "supply_meas_ua = 0.51\n"),
])
def test_missing_measured_figure_fails(tree, capsys, log, line):
    replace(tree / f"runs/spec/{log}/post.log", line, "")
    assert generate(tree) == 1
    assert f"no figure {line.split(' = ')[0]}" in capsys.readouterr().err
    assert not (tree / "out" / "datasheet.md").exists()


def test_missing_sample_fails(tree, capsys):
    shutil.rmtree(tree / "runs/spec/typ/tt_ipeak_10p_sample_3")
    assert generate(tree) == 1
    assert "row mismatch_10pA at tt holds [3] samples" in capsys.readouterr().err


def test_share_against_samples_fails(tree, capsys):
    replace(tree / "runs/spec/values.csv", 'calib_mismatch,"ff_hot, mean of 2 samples",0.5,',
            'calib_mismatch,"ff_hot, mean of 2 samples",1.0,')
    assert generate(tree) == 1
    assert "its samples' reference_in_range average 0.5" in capsys.readouterr().err


def test_missing_transfer_record_fails(tree, capsys):
    (tree / "mc/transfer.csv").unlink()
    assert generate(tree) == 1
    assert "missing" in capsys.readouterr().err.split("transfer.csv")[0]
    assert not (tree / "out" / "datasheet.md").exists()


@pytest.mark.parametrize("cells, message", [
    ({"worst_px": "0.35x"}, "data row 3 unreadable"),
    ({"read_px": "7.000 7.500"}, "25 spots and 2 readings"),
    ({"within_half_px": "0"}, "within_half_px = 0 disagrees"),
    ({"worst_px": "0.250"}, "worst_px = 0.25 disagrees with its steps"),
    ({"applied_code": ""}, "some figures are empty"),
    ({"note": "rerun,twice"}, "wrong number of columns"),
])
def test_garbled_transfer_row_fails(tree, capsys, cells, message):
    edit_sample(tree / "mc/transfer.csv", "tt", 1, **cells)
    assert generate(tree) == 1
    assert message in capsys.readouterr().err
    assert not (tree / "out" / "datasheet.md").exists()


def test_transfer_header_count_fails(tree, capsys):
    replace(tree / "mc/transfer.csv", "# ff_hot: 2 of 2 within", "# ff_hot: 1 of 2 within")
    assert generate(tree) == 1
    assert "header counts" in capsys.readouterr().err


def test_missing_transfer_run_fails(tree, capsys):
    shutil.rmtree(tree / "runs/spec/transfer/ss_cold")
    assert generate(tree) == 1
    assert "missing run folder" in capsys.readouterr().err


def test_missing_transfer_figure_fails(tree, capsys):
    replace(tree / "runs/spec/transfer/ff_hot/post.log", "t_high_px = 0.15\n", "")
    assert generate(tree) == 1
    assert "no figure t_high_px" in capsys.readouterr().err
    assert not (tree / "out" / "datasheet.md").exists()


def test_transfer_log_against_row_fails(tree, capsys):
    replace(tree / "runs/spec/values.csv", "transfer_error,ff_hot,0.4,", "transfer_error,ff_hot,0.45,")
    assert generate(tree) == 1
    assert "worst_px = 0.4 disagrees with row transfer_error at ff_hot" in capsys.readouterr().err
