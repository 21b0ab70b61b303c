"""Figures of the ripple bench: python3 -m meas.ripple [RECORD], RECORD defaulting to $SIGNOFF_DIR/ripple.txt."""

import sys

from .command import run
from .record import read
from .sideband import RIPPLE_COLUMNS, ripple


def main(argv):
    return run(argv, "ripple", lambda path: ripple(read(path, RIPPLE_COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
