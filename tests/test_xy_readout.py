# ======================================================================
#  test_xy_readout.py  -  the read-out bench, clean and with its fault
# ======================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bench.xy_readout.run import BenchError, parse

ROOT  = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "readout_captures_early.patch"
LINE  = re.compile(r"^([a-z_]+) = (\d+)$")


def run_bench(folder, *options, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    result = subprocess.run([sys.executable, "-m", "bench.xy_readout.run", *options],
                            cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            figures[match[1]] = int(match[2])
    return result, figures


# ----------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------

def test_clean_design_passes(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["reads"] >= 600 and figures["checks"] > 0


def test_early_capture_fails(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path,
                           stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr

    result, figures = run_bench(tmp_path / "run", "--rtl", str(tmp_path / "rtl"))
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0
    assert "read after idle" in result.stdout


def test_missing_simulator_fails(tmp_path):
    result, figures = run_bench(tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert not figures


# ----------------------------------------------------------------------
#  Results
# ----------------------------------------------------------------------

WANTED = ("failures", "checks", "reads")
CLEAN  = "* note\nfailures = 0\nchecks = 12\nreads = 3\n"


def test_clean_output_parses():
    notes, figures = parse("readout", CLEAN, WANTED)
    assert notes == ["* note"]
    assert figures == {"failures": 0, "checks": 12, "reads": 3}


@pytest.mark.parametrize("text", [
    CLEAN.replace("reads = 3\n", ""),
    CLEAN.replace("checks = 12", "checks = x"),
    CLEAN.replace("checks = 12", "checks = -1"),
    CLEAN + "reads = 3\n",
    CLEAN + "VCD info: dumpfile opened\n",
    CLEAN + "mystery = 1\n",
    CLEAN.replace("checks = 12", "checks = 0"),
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(BenchError):
        parse("readout", text, WANTED)
