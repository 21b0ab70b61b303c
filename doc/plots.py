"""Datasheet plots from the records of a signoff run: python3 doc/plots.py [RUN_FOLDER].

RUN_FOLDER defaults to build/signoff/awaiq/spec; the PNG files are written into doc/.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.record import read, tones
from meas.sideband import LO, TONE, grid
from meas.ssb import SETTLE, WINDOW

HERE = Path(__file__).parent


def spectrum(folder, corner):
    record = read(folder / "ssb" / corner / "ssb.txt", ["out"])
    bins = grid(TONE)
    levels = np.abs(tones(record["time"], record["out"], SETTLE, SETTLE + WINDOW, bins))
    wanted = levels[int(np.argmin(abs(bins - (LO + TONE))))]
    return bins, 20 * np.log10(np.maximum(levels, 1e-30) / wanted)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/awaiq/spec")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=90)
    for corner, colour in (("tt", "k"), ("slow", "tab:blue"), ("fast", "tab:red")):
        bins, dbc = spectrum(folder, corner)
        axes.plot(bins / 1e6, dbc, "o", markersize=3, color=colour, label=corner)
    axes.axhline(-40, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-120, 5)
    axes.set_title("Output spectrum, 200 mV baseband, extracted core", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "ssb_spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
