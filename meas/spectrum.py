"""Output spectrum of an ssb record: python3 -m meas.spectrum RECORD OUTPUT."""

import sys

import numpy as np

from .record import RecordError, read
from .sideband import MODE_COLUMNS, TONE, Plan, nearest, tones
from .ssb import SETTLE, WINDOW


def spectrum(record, start, stop):
    """Every 25 MHz bin of the mode's span and its level in dB relative to the wanted sideband."""
    plan = Plan.of(record)
    bins = plan.bins(TONE)
    levels = np.abs(tones(record["time"], record["out"], start, stop, bins))
    wanted = levels[nearest(bins, plan.wanted)]
    if not wanted > 0:
        raise RecordError("no wanted tone in the window")
    return bins, 20 * np.log10(np.maximum(levels, 1e-30 * wanted) / wanted)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m meas.spectrum RECORD OUTPUT", file=sys.stderr)
        return 2
    try:
        bins, levels = spectrum(read(argv[1], ["out", *MODE_COLUMNS]), SETTLE, SETTLE + WINDOW)
    except RecordError as error:
        print(f"error: spectrum: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as stream:
        stream.write("frequency_mhz level_dbc\n")
        for frequency, level in zip(bins, levels):
            stream.write(f"{frequency / 1e6:.6g} {level:.3f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
