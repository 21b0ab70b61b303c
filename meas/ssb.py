"""Figures of the ssb bench: python3 -m meas.ssb [RECORD], RECORD defaulting to $SIGNOFF_DIR/ssb.txt."""

import sys

from .command import run
from .record import read
from .sideband import MODE_COLUMNS, lo_phase, ssb

SETTLE = 40e-9
WINDOW = 40e-9
COLUMNS = ["out", "bbi", "idd", *MODE_COLUMNS]
LO_COLUMNS = ["lo_i", "lo_q"]


def figures(path):
    record = read(path, [*COLUMNS, *LO_COLUMNS])
    return {**ssb(record, SETTLE, SETTLE + WINDOW), **lo_phase(record, SETTLE, SETTLE + WINDOW)}


def main(argv):
    return run(argv, "ssb", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
