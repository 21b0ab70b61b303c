"""Figures of the ssb bench: python3 -m meas.ssb [RECORD], RECORD defaulting to $SIGNOFF_DIR/ssb.txt."""

import sys

from .command import run
from .record import read
from .sideband import MODE_COLUMNS, ssb

SETTLE = 40e-9
WINDOW = 40e-9
COLUMNS = ["out", "bbi", "idd", *MODE_COLUMNS]


def main(argv):
    return run(argv, "ssb", lambda path: ssb(read(path, COLUMNS), SETTLE, SETTLE + WINDOW))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
