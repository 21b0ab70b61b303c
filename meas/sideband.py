"""Sideband, image, carrier, CIM3 and spur figures of the modulator's output."""

import math

import numpy as np

from .record import RecordError, db, mean, tones

LO = 1.0e9
TONE = 25.0e6
BAND = (0.5e9, 1.5e9)


def grid(step, low=BAND[0], high=BAND[1]):
    """Every frequency of the step's grid in the band, ends included."""
    first, last = math.ceil(low / step - 1e-9), math.floor(high / step + 1e-9)
    return np.arange(first, last + 1) * step


def ssb(record, start, stop):
    """Figures of one coherent window of an ssb record.

    record holds time, out (differential output), bbi (differential I input at the pins)
    and idd (supply current, positive into the circuit).
    """
    time = record["time"]
    bins = grid(TONE)
    output = tones(time, record["out"], start, stop, bins)
    wanted_index = int(np.argmin(abs(bins - (LO + TONE))))
    wanted = output[wanted_index]

    def level(frequency):
        return abs(output[int(np.argmin(abs(bins - frequency)))])

    drive = abs(tones(time, record["bbi"], start, stop, [TONE])[0])
    if drive <= 0:
        raise RecordError("the baseband input has no tone at 25 MHz")
    others = np.delete(abs(output), wanted_index)
    return {
        "gain_db": db(abs(wanted) / drive),
        "image_rejection_db": db(abs(wanted) / level(LO - TONE)),
        "carrier_dbc": db(level(LO) / abs(wanted)),
        "cim3_dbc": db(level(LO - 3 * TONE) / abs(wanted)),
        "wanted_margin_db": db(abs(wanted) / max(others)),
        "idd_ma": 1e3 * mean(time, record["idd"], start, stop),
    }


def ripple(record, clean, rippled, step=12.5e6, phase_limit_deg=10.0):
    """Spur caused by supply ripple: the complex difference of two windows of one run.

    clean and rippled are (start, stop) pairs. The wanted tone's phase must agree between
    the windows, else the two windows do not share one divider state and the figure is void.
    """
    time = record["time"]
    bins = grid(step)
    before = tones(time, record["out"], *clean, bins)
    after = tones(time, record["out"], *rippled, bins)
    wanted_index = int(np.argmin(abs(bins - (LO + TONE))))
    wanted = before[wanted_index]
    if abs(wanted) == 0 or abs(after[wanted_index]) == 0:
        raise RecordError("no wanted tone in a window")
    moved = abs(math.degrees(np.angle(after[wanted_index] / wanted)))
    if moved > phase_limit_deg:
        raise RecordError(f"the wanted tone moved {moved:.1f} degrees between the windows, more than {phase_limit_deg:g}")
    difference = np.delete(abs(after - before), wanted_index)
    image_index = int(np.argmin(abs(bins - (LO - TONE))))
    return {
        "spur_dbc": db(max(difference) / abs(wanted)),
        "spur_mhz": float(np.delete(bins, wanted_index)[int(np.argmax(difference))] / 1e6),
        "wanted_phase_shift_deg": moved,
        "image_rejection_db": db(abs(after[wanted_index]) / abs(after[image_index])),
    }


def worst(values, smaller_is_worse):
    """The worst of a mismatch run's results."""
    numbers = [float(value) for value in values]
    if not numbers or not all(map(math.isfinite, numbers)):
        raise RecordError("no finite results to pick the worst from")
    return min(numbers) if smaller_is_worse else max(numbers)
