"""Figures of the power-up bench: python3 -m meas.powerup [FOLDER], FOLDER defaulting to $SIGNOFF_DIR.

The folder holds reference.txt, the final mode on a steady supply, and powerup.txt, the window
that opens 2 us after the supply ramp or the pin change. Each record names its window's start.
"""

import os
import sys

from .record import RecordError, read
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
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = powerup(folder)
    except RecordError as error:
        print(f"error: powerup record: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
