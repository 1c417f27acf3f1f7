# ======================================================================
#  conftest.py  -  import paths for the measure tests
# ======================================================================

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent

for folder in (TESTS.parent, TESTS / "cases"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


# ----------------------------------------------------------------------
#  Post script of a bench on a waves.txt
# ----------------------------------------------------------------------

LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


@dataclass
class Result:
    code: int
    out: str
    err: str
    figures: dict


@pytest.fixture
def post(monkeypatch, capsys):
    from measure.post import main

    def run(bench, folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code = main([bench])
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            if line.startswith("*"):
                continue
            match = LINE.match(line)
            assert match, f"stray stdout line {line!r}"
            figures[match[1]] = float(match[2])
        return Result(code, out, err, figures)

    return run
