"""Sideband, image, carrier, CIM3 and spur figures of the modulator's output."""

import math

import numpy as np

from .record import RecordError, check, db, mean, tones

LO = 1.0e9
TONE = 25.0e6
BAND = (0.5e9, 1.5e9)
MODE_COLUMNS = ["band_pin", "lsb_pin"]

# ripple record layout
SETTLE = 40e-9
RESETTLE = 20e-9
SHORTEST = 80e-9
LONGEST = 400e-9
RIPPLE_COLUMNS = ["out", "ripple_hz", "ripple_on", *MODE_COLUMNS]


def grid(step, low=BAND[0], high=BAND[1]):
    """Every frequency of the step's grid in the band, ends included."""
    first, last = math.ceil(low / step - 1e-9), math.floor(high / step + 1e-9)
    return np.arange(first, last + 1) * step


def constant(record, name):
    """A column that must hold one value over the whole record."""
    values = record[name]
    if not np.all(np.isfinite(values)) or np.ptp(values) > 1e-9 * max(1.0, abs(values[0])):
        raise RecordError(f"the column {name} is not constant over the record")
    return float(values[0])


def pin(record, name):
    value = constant(record, name)
    if value not in (0.0, 1.0):
        raise RecordError(f"the mode pin {name} reads {value:g}, neither 0 nor 1")
    return int(value)


class Plan:
    """The tones of one mode: band 1 halves the LO, lsb moves the wanted tone below it."""

    def __init__(self, band, lsb):
        self.band, self.lsb = band, lsb
        self.lo = LO / 2 ** band
        side = -1 if lsb else 1
        self.wanted = self.lo + side * TONE
        self.image = self.lo - side * TONE
        self.cim3 = self.lo - 3 * side * TONE
        self.span = (self.lo / 2, 1.5 * self.lo)

    @classmethod
    def of(cls, record):
        return cls(pin(record, "band_pin"), pin(record, "lsb_pin"))

    def bins(self, step):
        return grid(step, *self.span)


def nearest(bins, frequency):
    return int(np.argmin(abs(bins - frequency)))


def ssb(record, start, stop):
    """Figures of one coherent window of an ssb record.

    record holds time, out (differential output), bbi (differential I input at the pins),
    idd (supply current, positive into the circuit) and the band and lsb pins.
    """
    time = record["time"]
    plan = Plan.of(record)
    bins = plan.bins(TONE)
    output = tones(time, record["out"], start, stop, bins)
    wanted_index = nearest(bins, plan.wanted)
    wanted = output[wanted_index]

    def level(frequency):
        return abs(output[nearest(bins, frequency)])

    drive = abs(tones(time, record["bbi"], start, stop, [TONE])[0])
    if drive <= 0:
        raise RecordError("the baseband input has no tone at 25 MHz")
    others = np.delete(abs(output), wanted_index)
    return {
        "gain_db": db(abs(wanted) / drive),
        "image_rejection_db": db(abs(wanted) / level(plan.image)),
        "carrier_dbc": db(level(plan.lo) / abs(wanted)),
        "cim3_dbc": db(level(plan.cim3) / abs(wanted)),
        "wanted_margin_db": db(abs(wanted) / max(others)),
        "idd_ma": 1e3 * mean(time, record["idd"], start, stop),
    }


def zero_crossings(time, values, rising):
    """Times at which values crosses zero upwards (rising) or downwards, by linear interpolation."""
    sign = values >= 0
    index = np.flatnonzero(sign[1:] & ~sign[:-1] if rising else ~sign[1:] & sign[:-1])
    return time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def lo_phase(record, start, stop):
    """Lag of the Q LO behind the I LO, in degrees of the LO period from 0 to 360.

    record holds time, lo_i and lo_q (the differential LO lines) and the mode pins. Each I zero
    crossing from start to one LO period before stop is paired with the next Q crossing of the same
    direction, and rising and falling pairs are averaged, so an offset on either line cancels.
    Each line must cross zero once in each direction in every LO period of the window, else it is
    missing, ringing or at another frequency than the band pin gives, and the figure is void.
    """
    time = record["time"]
    plan = Plan.of(record)
    period = 1 / plan.lo
    check(time, [record["lo_i"], record["lo_q"]], start, stop)
    expected = int(round((stop - start) / period))
    lags = []
    for rising in (True, False):
        found = {}
        for name in ("lo_i", "lo_q"):
            times = zero_crossings(time, record[name], rising)
            found[name] = times[(times >= start) & (times < stop)]
            if len(found[name]) != expected:
                raise RecordError(f"the column {name} crosses zero {len(found[name])} times {'up' if rising else 'down'} in the window, "
                                  f"where an LO at {plan.lo / 1e6:g} MHz crosses {expected} times")
        for crossing in found["lo_i"][found["lo_i"] < stop - period]:
            later = found["lo_q"][found["lo_q"] > crossing]
            lags.append(later[0] - crossing)
    return {"lo_phase_deg": 360 * float(np.mean(lags)) / period}


def common_period(frequency):
    """Shortest time that holds whole periods of the tone and of the ripple, or None up to LONGEST."""
    if not frequency > 0:
        return None
    for count in range(1, int(round(LONGEST * TONE)) + 1):
        length = count / TONE
        periods = length * frequency
        if abs(periods - round(periods)) < 1e-6:
            return length
    return None


def ripple_windows(record):
    """The clean and rippled windows of a ripple record, each coherent with the tone and the ripple.

    Each is the shortest run of the common period that is at least 80 ns long. The clean window
    ends where the ripple starts and must begin after the 40 ns settling; the rippled window
    starts 20 ns after the ripple and must end within the record. Returns both and the grid step.
    """
    frequency = constant(record, "ripple_hz")
    on = constant(record, "ripple_on")
    period = common_period(frequency)
    if period is None:
        raise RecordError(f"ripple at {frequency / 1e6:g} MHz shares no period with the 25 MHz tone up to {LONGEST * 1e9:g} ns, so no window is coherent")
    length = period * math.ceil(SHORTEST / period - 1e-9)
    clean = (on - length, on)
    rippled = (on + RESETTLE, on + RESETTLE + length)
    if clean[0] < SETTLE - 1e-12:
        raise RecordError(f"ripple at {frequency / 1e6:g} MHz needs a coherent window of {length * 1e9:g} ns, "
                          f"but the record holds only {(on - SETTLE) * 1e9:g} ns of settled signal before the ripple starts")
    end = record["time"][-1]
    if end < rippled[1] * (1 - 1e-9):
        raise RecordError(f"ripple at {frequency / 1e6:g} MHz needs a coherent window of {length * 1e9:g} ns, "
                          f"but the record ends {(end - rippled[0]) * 1e9:g} ns after the rippled window starts")
    return clean, rippled, 1 / period


def ripple(record, phase_limit_deg=10.0):
    """Spur caused by supply ripple: the complex difference of the clean and rippled windows of one run.

    The wanted tone's phase must agree between the windows, else the two windows do not
    share one divider state and the figure is void.
    """
    time = record["time"]
    plan = Plan.of(record)
    clean, rippled, step = ripple_windows(record)
    bins = plan.bins(step)
    before = tones(time, record["out"], *clean, bins)
    after = tones(time, record["out"], *rippled, bins)
    wanted_index = nearest(bins, plan.wanted)
    wanted = before[wanted_index]
    if abs(wanted) == 0 or abs(after[wanted_index]) == 0:
        raise RecordError("no wanted tone in a window")
    moved = abs(math.degrees(np.angle(after[wanted_index] / wanted)))
    if moved > phase_limit_deg:
        raise RecordError(f"the wanted tone moved {moved:.1f} degrees between the windows, more than {phase_limit_deg:g}")
    difference = np.delete(abs(after - before), wanted_index)
    return {
        "spur_dbc": db(max(difference) / abs(wanted)),
        "spur_mhz": float(np.delete(bins, wanted_index)[int(np.argmax(difference))] / 1e6),
        "wanted_phase_shift_deg": moved,
        "image_rejection_db": db(abs(after[wanted_index]) / abs(after[nearest(bins, plan.image)])),
    }


def worst(values, smaller_is_worse):
    """The worst of a mismatch run's results."""
    numbers = [float(value) for value in values]
    if not numbers or not all(map(math.isfinite, numbers)):
        raise RecordError("no finite results to pick the worst from")
    return min(numbers) if smaller_is_worse else max(numbers)
