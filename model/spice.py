# ======================================================================
#  spice.py  -  ngspice runs of the model's decks
# ======================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "speckcentroid.osdi"

# ngspice reports a failed analysis in its log and still exits with 0
FAILURES = re.compile(
    r"(^Error|error:|timestep too small|simulation\(s\) aborted|failed to load"
    r"|no convergence|doAnalyses: .*failed|cannot recover|unknown subckt)",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"{', '.join(missing)} not set: run through signoff")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]))


def run(folder, name, deck, timeout_lines=None):
    """Writes DECK as FOLDER/NAME.sp, runs ngspice on one thread and returns
    the log. Any error in the log fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "-o", str(log), path.name],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exit {result.returncode}\n{tail(text)}")
    found = FAILURES.search(text)
    if found:
        raise SpiceError(f"{path}: {found.group(0)}\n{tail(text)}")
    return text


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])


def read_table(path, columns):
    """Reads a wrdata table (singlescale, with names) and checks its columns."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    missing = [column for column in columns if column not in names]
    if missing:
        raise SpiceError(f"{path}: column {', '.join(missing)} missing")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise SpiceError(f"{path}: no rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SpiceError(f"{path}: unparsed row ({error})") from None
    return {name: data[:, names.index(name)] for name in names}


def osdi_lines():
    if not OSDI.exists():
        raise SpiceError(f"{OSDI} missing: make build/speckcentroid.osdi")
    return f".control\npre_osdi {OSDI}\n.endc\n"
