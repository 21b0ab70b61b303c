"""Figures of the ripple bench: python3 -m meas.ripple [RECORD], RECORD defaulting to $SIGNOFF_DIR/ripple.txt."""

import sys

from .command import run
from .record import read
from .sideband import ripple

CLEAN = (40e-9, 120e-9)
RIPPLED = (140e-9, 220e-9)


def main(argv):
    return run(argv, "ripple", lambda path: ripple(read(path, ["out"]), CLEAN, RIPPLED))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
