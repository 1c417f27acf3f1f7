# ======================================================================
#  run.py  -  self-checking benches of the serial read-out
# ======================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
BENCH = ROOT / "bench" / "xy_readout"
RTL   = ROOT / "rtl"

# bench, its source and the figures it must print
BENCHES = [
    ("readout", "readout_tb.sv", ("failures", "checks", "reads")),
    ("reset",   "reset_tb.sv",   ("failures", "checks", "reads", "unknown_outputs")),
]

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")


class BenchError(Exception):
    pass


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "xy_readout"


# ----------------------------------------------------------------------
#  Results
# ----------------------------------------------------------------------

def parse(name, text, wanted):
    """Notes and figures of one bench. Every other line, a figure printed
    twice and a figure missing are errors."""
    notes, figures = [], {}
    for line in text.splitlines():
        if line.startswith("* "):
            notes.append(line)
            continue
        match = FIGURE.match(line)
        if not match or match[1] not in wanted:
            raise BenchError(f"{name}: unparsed line {line!r}")
        if match[1] in figures:
            raise BenchError(f"{name}: {match[1]} printed twice")
        figures[match[1]] = int(match[2])

    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)}, so the bench did not reach its end")
    if figures["checks"] == 0 or figures["reads"] == 0:
        raise BenchError(f"{name}: nothing was checked")
    return notes, figures


# ----------------------------------------------------------------------
#  Icarus
# ----------------------------------------------------------------------

def tool(command, folder, log):
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exit {result.returncode}\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def simulate(name, source, wanted, rtl, folder):
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"

    # The read-out has no delays, so its missing timescale is harmless.
    tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(BENCH),
          "-o", str(image), str(rtl / "clock_gate.sv"), str(rtl / "xy_readout.sv"),
           str(BENCH / source)],
         folder, "iverilog.log")
    output = tool(["vvp", "-n", str(image)], folder, "vvp.log")
    return parse(name, output, wanted)


# ----------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bench.xy_readout.run")
    parser.add_argument("--rtl", type=Path, default=RTL,
                        help="folder holding xy_readout.sv (default rtl/)")
    options = parser.parse_args(argv)

    results = {}
    try:
        folder = work_folder()
        for name, source, wanted in BENCHES:
            notes, results[name] = simulate(name, source, wanted, options.rtl.resolve(), folder)
            print("\n".join(notes), flush=True)
    except (BenchError, OSError) as error:
        print(f"read-out bench: {error}", file=sys.stderr)
        return 1

    for figure in ("failures", "checks", "reads"):
        print(f"{figure} = {sum(figures[figure] for figures in results.values())}")
    print(f"unknown_outputs = {results['reset']['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
