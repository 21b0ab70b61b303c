"""Figures of the power-up bench: python3 -m meas.powerup [RECORD], RECORD defaulting to $SIGNOFF_DIR/powerup.txt.

The record's folder holds reference.txt, the final mode on a steady supply, and powerup.txt, the window
that opens 2 us after the supply ramp or the pin change. Each record names its window's start.
"""

import os
import sys

from .command import run
from .record import read
from .sideband import constant, ssb
from .ssb import COLUMNS, WINDOW


def window_figures(path):
    record = read(path, [*COLUMNS, "opens"])
    start = constant(record, "opens")
    return ssb(record, start, start + WINDOW)


def powerup(folder):
    reference = window_figures(os.path.join(folder, "reference.txt"))
    after = window_figures(os.path.join(folder, "powerup.txt"))
    return {
        "reference_gain_db": reference["gain_db"],
        "gain_db": after["gain_db"],
        "gain_change_db": after["gain_db"] - reference["gain_db"],
        "image_rejection_db": after["image_rejection_db"],
        "wanted_margin_db": after["wanted_margin_db"],
        "idd_ma": after["idd_ma"],
    }


def main(argv):
    return run(argv, "powerup", lambda path: powerup(os.path.dirname(path) or "."))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
