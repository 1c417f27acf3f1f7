# ======================================================================
#  test_datasheet_xy.py  -  tests of the detector's datasheet section
# ======================================================================

import itertools
import json
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "doc") not in sys.path:
    sys.path.insert(0, str(ROOT / "doc"))

import datasheet_xy
from measure.benches import describe_position

datasheet = sys.modules["datasheet"]
SheetError = datasheet_xy.SheetError
CONFIG = datasheet_xy.load_config(ROOT / "signoff" / "speckcentroid_xy_sweeps.toml")
CORNERS = [corner["name"] for corner in CONFIG["corner"]]
BENCHES = {bench["name"]: bench for bench in CONFIG["bench"]}
CHANNEL_CASE = ROOT / "tests" / "cases" / "datasheet"

# spots of the position bench and the read positions of each axis
SPOTS = [(7.25, 7.75), (10.3, 4.6), (13.0, 2.0), (13.0, 13.0), (5.5, 11.2), (2.0, 13.0), (2.0, 2.0)]
READS = [(7.0, 8.0), (10.0, 5.0), (13.0, 2.0), (13.0, 13.0), (5.5, 11.0), (2.0, 13.0), (2.0, 2.0)]


# ----------------------------------------------------------------------
#  Synthetic run folder
# ----------------------------------------------------------------------

def vector(centroid):
    """Winner bits around a centroid, two winners at a half pixel."""
    pixels = [int(centroid - 0.5), int(centroid + 0.5)] if centroid % 1 else [int(centroid) + k for k in (-1, 0, 1)]
    return "".join("1" if pixel in pixels else "0" for pixel in range(16))


def hold_line(axis, spot, read, peak_pa):
    bits = vector(read)
    hold = SimpleNamespace(spot=spot, ipk=peak_pa, winners=bits.count("1"), bits=bits)
    position = SimpleNamespace(centroid=read, error=abs(read - spot), signed=read - spot)
    return f"* {axis}: {describe_position(hold, position)}"


def position_log(peak_pa):
    lines, comments = [], []
    for axis, index in (("x", 0), ("y", 1)):
        errors = [abs(read[index] - spot[index]) for spot, read in zip(SPOTS, READS)]
        counts = [vector(read[index]).count("1") for read in READS]
        lines += [f"error_{axis}_px = {max(errors):.6g}", f"winners_{axis}_min = {min(counts)}",
                  f"winners_{axis}_max = {max(counts)}"]
        comments += [hold_line(axis, spot[index], read[index], peak_pa) for spot, read in zip(SPOTS, READS)]
    worst = max(abs(read[k] - spot[k]) for spot, read in zip(SPOTS, READS) for k in (0, 1))
    lines += [f"error_px = {worst:.6g}", f"hold_count = {len(SPOTS)}", "supply_ua = 1.1"]
    return lines + comments


def typ_log(corner):
    supply = {"tt": 1.2, "ss_cold": 1.1, "ff_hot": 1.3}[corner]
    return ["winners_x = 3", "error_x_px = 0.1", "winners_y = 2", "error_y_px = 0.2", "within_half_px = 1",
            f"supply_ua = {supply}", "supply_meas_ua = 0.95", "frame_errors = 0", "reads = 2",
            "* x: hold spot=7.40 ipk=100 winners=3 vector=0000001110000000 centroid=7.000 error=-0.400"]


DECK = """\
xy_typ: test deck
ibench   vdd   ibias  50n
vclock   clock_src  0  pulse(0 {vdd} 250u 100n 100n 49.9u 100u {clock_pulses})
.param sclk_period=1u sclk_edges=130
.param ipeak=100p reference_x=7.0 reference_y=8.0
.param reference_x=7.5
"""

FLOW = ["flow: make finish drc took 100 s", "flow: router 0, re-check 0, KLayout 0, antenna nets 0",
        "setup_slack_ns = 5.5", "hold_slack_ns = 0.15", "violations = 0", "cells = 400", "area_um2 = 4000",
        "leakage_nw = 2.5", "logic_power_nw = 540", "logic_ua = 0.3", "logic_power_free_nw = 4860"]

READOUT = ["* reset test: sdo 0 after reset", "failures = 0", "checks = 300", "reads = 40", "unknown_outputs = 0"]


def logs():
    """Log lines of every run, as {(bench, run): lines}."""
    found = {}
    for corner in CORNERS:
        found[("xy_typ", corner)] = typ_log(corner)
        found[("xy_position", corner)] = position_log(100)
        found[("xy_settle", corner)] = ["settle_x_ms = 1.2", "settle_y_ms = 1.4", "settle_ms = 1.4",
                                         "other_changes = 0", "hold_count = 5"]
        for run in (corner, f"{corner}_reference_x_7.25_reference_y_7.75"):
            found[("xy_calib", run)] = ["cycles = 32", "winners_x = 2", "found_code_x = 14", "final_code_x = 8",
                                        "winners_y = 3", "found_code_y = 12", "final_code_y = 7",
                                        "* release=0.5005ms done=3.65012ms"]
    for peak, picoamps in (("10p", 10), ("30p", 30), ("300p", 300), ("1n", 1000)):
        found[("xy_position", f"tt_ipeak_{peak}")] = position_log(picoamps)
    for number, within in ((1, 1), (2, 0)):
        found[("xy_typ", f"tt_reads_0_sample_{number}")] = [
            "post xy typ: reads=0: no read made, frame figures not printed", f"within_half_px = {within}"]
    for corner in CORNERS:
        found[("xy_readout", corner)] = READOUT
        found[("xy_flow", corner)] = FLOW
    return found


def figure_value(lines, name):
    return float(next(line.split(" = ")[1] for line in lines if line.startswith(f"{name} = ")))


def build(folder, found=None):
    """A run folder as signoff writes it, with values.csv taken from the logs."""
    found = found or logs()
    spec = folder / "spec"
    for (bench, run), lines in found.items():
        run_folder = spec / bench / run
        run_folder.mkdir(parents=True)
        name = "command.log" if "command" in BENCHES[bench] else "post.log"
        (run_folder / name).write_text("\n".join(lines) + "\n")
        if "deck" in BENCHES[bench]:
            (run_folder / "run.sp").write_text(DECK)

    rows = ["row,where,value,unit,netlist"]
    figures, values_of = {}, {}
    for row in CONFIG["spec"]:
        bench, _, name = row["figure"].partition(".")
        corners = row.get("corners", CORNERS)
        settings = row.get("at", {})
        for corner in corners:
            for choice in itertools.product(*settings.values()):
                at = " ".join(f"{key}={value}" for key, value in zip(settings, choice))
                run = "_".join([corner] + [part for pair in zip(settings, choice) for part in pair])
                where = f"{corner} {at}".strip()
                if "samples" in row:
                    values = [figure_value(lines, name) for (found_bench, found_run), lines in found.items()
                              if found_bench == bench and found_run.startswith(f"{run}_sample_")]
                    value = sum(values) / len(values)
                    where = f"\"{where}, mean of {len(values)} samples\""
                else:
                    value = figure_value(found[(bench, run)], name)
                rows.append(f"{row['name']},{where},{value},{row.get('unit', '')},configured")
                values_of.setdefault(row["name"], []).append(value)
        worst = min if "min" in row and "max" not in row else max
        figures[f"spec.{row['name']}"] = worst(values_of[row["name"]])
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    figures["xy_supply_ua"] = figures["spec.xy_supply_analog"] + figures["spec.xy_supply_logic"]
    report = {"name": "speckcentroid_xy", "verdict": "PASS", "figures": figures,
              "checks": {"spec": {"status": "pass", "items": [{"name": "xy_winners_x", "status": "pass"}]}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


@pytest.fixture
def runs(tmp_path):
    return build(tmp_path / "xy")


def section(folder):
    return datasheet_xy.detector_section(folder, "datasheet", 7)


def table_rows(text, header):
    """Cells of the markdown table whose header starts with HEADER."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"| {header} "))
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    return rows


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------------
#  Tables
# ----------------------------------------------------------------------

def test_every_row_of_the_configuration(runs):
    text, _ = section(runs)
    rows = {row[0]: row for row in table_rows(text, "Row")}
    assert list(rows) == [spec["name"] for spec in CONFIG["spec"]]
    assert rows["xy_winners_x"][2:] == ["3", "3", "3", "winners", "2 to 4", "drawn leaves, estimated top wiring"]
    assert rows["xy_error_y"][2:5] == ["0.20", "0.20", "0.20"]
    assert rows["xy_mismatch"][2:5] == ["0.50", "", ""]
    assert rows["xy_mismatch"][1].endswith("(reads 0, mean of 2 samples)")
    assert rows["xy_position_range"][2:5] == ["0.40", "", ""]
    assert "worst shown" in rows["xy_position_range"][1]
    assert rows["xy_calib_reference_x"][1].endswith("(reference_x 7.25, reference_y 7.75)")
    assert rows["xy_readout_bench"][2:] == ["0", "", "", "", "at most 0", "RTL"]
    assert rows["xy_logic_hold_slack"][2:] == ["0.150", "", "", "ns", "at least 0", "routed"]
    assert "once per corner of their rows" not in text
    assert "The run failed" not in text


def test_failed_run_is_named(runs):
    path = runs / "report.json"
    report = json.loads(path.read_text())
    report["verdict"] = "FAIL"
    report["checks"]["spec"] = {"status": "fail", "items": [
        {"name": "xy_winners_x", "status": "pass"}, {"name": "xy_logic_route", "status": "fail"}]}
    path.write_text(json.dumps(report))
    text, _ = section(runs)
    assert "(verdict FAIL). The run failed on xy_logic_route." in text


def test_supply_split(runs):
    text, _ = section(runs)
    rows = {row[0]: row[1:3] for row in table_rows(text, "Part")}
    assert rows["Analog, largest 1 ms window"] == ["1.200", "1.5"]
    assert rows["Logic at the read activity"] == ["0.300", "1.5"]
    assert rows["Detector"] == ["1.500", "1.5"]
    assert rows["Analog while measuring"] == ["0.950", ""]
    assert rows["Logic with sclk running freely"] == ["2.700", ""]


def test_frame_and_pins(runs):
    text, _ = section(runs)
    assert [row[:2] for row in table_rows(text, "Bits")] == [
        ["41..26", "win_x[15:0]"], ["25..10", "win_y[15:0]"], ["9..6", "code_x[3:0]"],
        ["5..2", "code_y[3:0]"], ["1", "done_x"], ["0", "done_y"]]
    pins = {row[0]: row for row in table_rows(text, "Port")}
    assert pins["ibias"][2] == "Bias current input, 50 nA into the pin from vdd"
    assert pins["clk"][2] == "Calibration clock, 10 kHz"
    assert pins["code_x[3:0], code_y[3:0]"][1] == "internal"
    assert "subaperture of 16 x 16 pixels at a pitch of 25 um" in text


def test_position_table_and_plot(runs, tmp_path):
    text, plots = section(runs)
    rows = table_rows(text, "Run")
    assert [row[0] for row in rows] == CORNERS + ["tt_ipeak_10p", "tt_ipeak_30p", "tt_ipeak_300p", "tt_ipeak_1n"]
    assert rows[3][1:] == ["10 pA", "0.30", "0.40", "2 to 3", "3 to 3", "xy_position_range"]
    assert "Figure 7." in text and "Every reading had a winner." in text
    assert "reference beam at (7.5, 8.0) px" in text
    plot, data = plots["xy_error.png"]
    plot(tmp_path / "xy_error.png", data)
    assert (tmp_path / "xy_error.png").stat().st_size > 1000


# ----------------------------------------------------------------------
#  Unreadable runs
# ----------------------------------------------------------------------

def test_missing_post_log(runs):
    (runs / "spec" / "xy_settle" / "ss_cold" / "post.log").unlink()
    with pytest.raises(SheetError, match="missing .*xy_settle/ss_cold/post.log"):
        section(runs)


def test_unparsed_line(runs):
    path = runs / "spec" / "xy_flow" / "tt" / "command.log"
    path.write_text(path.read_text() + "flow: FAIL: openroad at typ failed\n")
    with pytest.raises(SheetError, match="unparsed line"):
        section(runs)


def test_log_disagrees_with_values(runs):
    replace(runs / "spec" / "xy_typ" / "ff_hot" / "post.log", "error_y_px = 0.2\n", "error_y_px = 0.3\n")
    with pytest.raises(SheetError, match="disagrees with row xy_error_y"):
        section(runs)


def test_hold_line_against_its_vector(runs):
    replace(runs / "spec" / "xy_position" / "tt_ipeak_30p" / "post.log", "centroid=10.000", "centroid=10.500")
    with pytest.raises(SheetError, match="disagrees with vector"):
        section(runs)


def test_missing_hold_line(runs):
    path = runs / "spec" / "xy_position" / "tt" / "post.log"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if "y: hold spot=2.00" not in line) + "\n")
    with pytest.raises(SheetError, match="hold_count"):
        section(runs)


def test_supply_from_the_typical_flow_run(tmp_path):
    # The logic rows run at tt alone, so flow logs left at other corners
    # must not enter the supply split.
    found = logs()
    for corner, logic, free in (("ss_cold", "0.31", "5400"), ("ff_hot", "0.29", "5000")):
        found[("xy_flow", corner)] = [
            line.replace("logic_ua = 0.3", f"logic_ua = {logic}").replace("free_nw = 4860", f"free_nw = {free}")
            for line in FLOW]
    text, _ = section(build(tmp_path / "xy", found))
    rows = {row[0]: row[1] for row in table_rows(text, "Part")}
    assert rows["Logic at the read activity"] == "0.300"
    assert "The runs' figures differ, as the table shows." not in text


def test_supply_sum(runs):
    path = runs / "report.json"
    report = json.loads(path.read_text())
    report["figures"]["xy_supply_ua"] = 1.2
    path.write_text(json.dumps(report))
    with pytest.raises(SheetError, match="not xy_supply_analog"):
        section(runs)


# ----------------------------------------------------------------------
#  Whole sheet
# ----------------------------------------------------------------------

def test_sheet_with_detector(runs, tmp_path):
    case = tmp_path / "case"
    shutil.copytree(CHANNEL_CASE, case)
    (case / "out").mkdir()
    (case / "out" / "channel_layout.png").write_bytes(b"")
    (case / "sweep" / "position_error.png").write_bytes(b"")
    arguments = ["--runs", str(case / "runs"), "--drawn", str(case / "drawn"), "--sweep", str(case / "sweep"),
                 "--mc", str(case / "mc"), "--out", str(case / "out")]

    (runs / "spec" / "xy_calib" / "tt" / "post.log").unlink()
    assert datasheet.main(arguments + ["--xy", str(runs)]) == 1
    assert not (case / "out" / "datasheet.md").exists()

    build(tmp_path / "whole")
    assert datasheet.main(arguments + ["--xy", str(tmp_path / "whole")]) == 0
    text = (case / "out" / "datasheet.md").read_text()
    assert "\n## 10. Model\n" in text and "\n## 11. Two-dimensional detector\n" in text
    assert "![Position error over the subaperture](datasheet/xy_error.png)" in text
    assert "Figure 7. Position error over the subaperture" in text
    assert (case / "out" / "datasheet" / "xy_error.png").stat().st_size > 1000
