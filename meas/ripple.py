"""Figures of the ripple bench: python3 -m meas.ripple [RECORD], RECORD defaulting to $SIGNOFF_DIR/ripple.txt."""

import os
import sys

from .record import RecordError, read
from .sideband import ripple

CLEAN = (40e-9, 120e-9)
RIPPLED = (140e-9, 220e-9)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ripple.txt")
    try:
        figures = ripple(read(path, ["out"]), CLEAN, RIPPLED)
    except RecordError as error:
        print(f"error: ripple record: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
