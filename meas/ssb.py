"""Figures of the ssb bench: python3 -m meas.ssb [RECORD], RECORD defaulting to $SIGNOFF_DIR/ssb.txt."""

import sys

from .command import run
from .record import read
from .sideband import ssb

SETTLE = 40e-9
WINDOW = 40e-9


def main(argv):
    return run(argv, "ssb", lambda path: ssb(read(path, ["out", "bbi", "idd"]), SETTLE, SETTLE + WINDOW))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
