# ======================================================================
#  post.py  -  sign-off figures from a bench waveform
# ======================================================================

import os
import sys
from pathlib import Path

from .benches import BENCHES, measure_bench
from .errors import MeasureError
from .waves import END_MARKER, FINISHED_MARKER, read_waves


def waves_path():
    return Path(os.environ.get("SIGNOFF_DIR") or ".") / "waves.txt"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    # Figures are printed only once the whole set is measured, so a
    # failing run never leaves part of its figures on stdout.
    try:
        required = BENCHES[bench][1]
        marker = FINISHED_MARKER if FINISHED_MARKER in required else END_MARKER
        waves = read_waves(waves_path(), required=required, marker=marker)
        report = measure_bench(bench, waves)
    except MeasureError as error:
        print(f"post {bench}: FAIL: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"post {bench}: FAIL: internal error {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for note in report.notes:
        print(f"post {bench}: {note}", file=sys.stderr)
    print("\n".join(report.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
