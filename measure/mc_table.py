# ======================================================================
#  mc_table.py  -  calibration under mismatch, one row a sample
# ======================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasureError
from .figures import CODES, RANGE_WINNERS, range_margin, winner_range

RUN_NAME = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)_reference_(?P<reference>[0-9.]+)_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
CALIB_FIGURES = ("cycles", "winners", "found_code", "final_code")
CYCLE_LIMIT = 40
MIN_MARGIN = 1


# ----------------------------------------------------------------------
#  Run folders
# ----------------------------------------------------------------------

def read_figures(folder):
    """Figures that a post script printed, or None for a run that failed."""
    log = folder / "post.log"
    if not log.is_file():
        return None
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures or None


def sampled_runs(bench_folder):
    runs = {}
    if not bench_folder.is_dir():
        raise MeasureError(f"{bench_folder}: no such run folder")
    for folder in sorted(bench_folder.iterdir()):
        match = RUN_NAME.match(folder.name)
        if match:
            key = (match["corner"], float(match["reference"]), int(match["sample"]))
            runs[key] = folder
    if not runs:
        raise MeasureError(f"{bench_folder}: no sampled runs with a reference")
    return runs


# ----------------------------------------------------------------------
#  One sample
# ----------------------------------------------------------------------

@dataclass
class Sample:
    corner: str
    reference: float
    sample: int
    cycles: int = None
    winners: int = None
    found: int = None
    final: int = None
    counts: list = None
    low: int = None
    high: int = None
    margin: int = None
    note: str = ""

    @property
    def calibrated(self):
        low_count, high_count = RANGE_WINNERS
        return self.winners is not None and low_count <= self.winners <= high_count

    @property
    def inside(self):
        return self.margin is not None and self.margin >= MIN_MARGIN

    @property
    def passed(self):
        return self.calibrated and self.inside


def judge(key, calib_folder, sweep_folder):
    sample = Sample(*key)
    notes = []

    calib = read_figures(calib_folder) if calib_folder else None
    if calib is None or any(name not in calib for name in CALIB_FIGURES):
        notes.append("calib run failed")
    else:
        sample.cycles = int(calib["cycles"])
        sample.winners = int(calib["winners"])
        sample.found = int(calib["found_code"])
        sample.final = int(calib["final_code"])

    sweep = read_figures(sweep_folder) if sweep_folder else None
    names = [f"winners_code{code}" for code in range(CODES)]
    if sweep is None or any(name not in sweep for name in names):
        notes.append("codesweep run failed")
    else:
        sample.counts = [int(sweep[name]) for name in names]

    if sample.final is not None and sample.counts is not None:
        winners = dict(enumerate(sample.counts))
        edges = winner_range(winners, sample.final)
        if edges is not None:
            sample.low, sample.high = edges
        sample.margin = range_margin(winners, sample.final)
    sample.note = "; ".join(notes)
    return sample


def collect(calib_runs, sweep_runs):
    calib = sampled_runs(calib_runs)
    sweep = sampled_runs(sweep_runs)
    keys = sorted(set(calib) | set(sweep))
    return [judge(key, calib.get(key), sweep.get(key)) for key in keys]


# ----------------------------------------------------------------------
#  Table
# ----------------------------------------------------------------------

def text(value):
    return "" if value is None else str(value)


def summary(samples):
    lines = []
    groups = sorted({(sample.corner, sample.reference) for sample in samples})
    for corner, reference in groups:
        group = [s for s in samples if (s.corner, s.reference) == (corner, reference)]
        finals = " ".join(text(s.final) if s.final is not None else "-" for s in group)
        late = sum(s.cycles is not None and s.cycles > CYCLE_LIMIT for s in group)
        lines.append(
            f"{corner} reference {reference:g} px: {sum(s.calibrated for s in group)} of {len(group)}"
            f" with 2 to 4 winners, {sum(s.inside for s in group)} of {len(group)} with the final"
            f" code at least {MIN_MARGIN} code inside, {late} with winners still moving after"
            f" {CYCLE_LIMIT} cycles; final codes {finals}"
        )
    passed = sum(sample.passed for sample in samples)
    lines.append(f"{passed} of {len(samples)} samples meet both")
    return lines


def write_csv(path, samples, command):
    header = [
        f"# generated by {command}; do not edit",
        "# calib and codesweep benches of one mismatch sample each (signoff draws sample k with seed k),"
        " extracted core and schematic periphery; the margin is the calib bench's final code against that sample's codesweep counts",
    ]
    header += [f"# {line}" for line in summary(samples)]
    columns = ["corner", "reference_px", "sample", "cycles", "winners", "found_code", "final_code",
               "sweep_counts", "range_low", "range_high", "margin", "passed", "note"]
    rows = [",".join(columns)]
    for s in samples:
        counts = " ".join(map(str, s.counts)) if s.counts is not None else ""
        rows.append(",".join([s.corner, f"{s.reference:g}", str(s.sample), text(s.cycles), text(s.winners),
                              text(s.found), text(s.final), counts, text(s.low), text(s.high),
                              text(s.margin), str(int(s.passed)), s.note]))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header + rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mc_table")
    parser.add_argument("calib", type=Path, help="run folders of the calib bench")
    parser.add_argument("sweep", type=Path, help="run folders of the codesweep bench")
    parser.add_argument("out", type=Path, help="CSV to write")
    parser.add_argument("--command", default="make mc (python3 -m measure.mc_table)")
    args = parser.parse_args(argv)

    try:
        samples = collect(args.calib, args.sweep)
    except MeasureError as error:
        print(f"mc_table: FAIL: {error}", file=sys.stderr)
        return 1
    write_csv(args.out, samples, args.command)
    print("\n".join(summary(samples)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
