"""Figures of the ssb bench: python3 -m meas.ssb [RECORD], RECORD defaulting to $SIGNOFF_DIR/ssb.txt."""

import os
import sys

from .record import RecordError, read
from .sideband import ssb

SETTLE = 40e-9
WINDOW = 40e-9


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ssb.txt")
    try:
        figures = ssb(read(path, ["out", "bbi", "idd"]), SETTLE, SETTLE + WINDOW)
    except RecordError as error:
        print(f"error: ssb record: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
