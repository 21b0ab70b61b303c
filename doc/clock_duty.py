"""Writes doc/clock_duty.md from a clock-duty sweep: python3 doc/clock_duty.py RUN_FOLDER COMMAND DUTIES.

RUN_FOLDER is the --out folder of `signoff sim signoff/awaiq.toml ssb --corner tt --at ckduty=DUTIES`,
COMMAND the command line that made it and DUTIES the swept values, with commas between them.
A point with no figures is listed as failed, with the first error of its logs.
"""

import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import rows, source

COLUMNS = {"image": "image_suppression", "margin": "function", "gain": "conversion_gain"}
NOMINAL = {"ckswing": 0.2}
LIMITS = (28.0, 35.0)
PERIOD_PS = 500.0


def parameters(where):
    words = where.split()
    return words[0], {key: float(value) for key, value in (word.split("=", 1) for word in words[1:])}


def swept(values):
    """The duty of a run at the nominal clock swing, or None."""
    values = dict(values)
    duty = values.pop("ckduty", None)
    return duty if all(values[key] == NOMINAL.get(key) for key in values) else None


def folder_parameters(name):
    words = name.split("_")[1:]
    return {key: float(value) for key, value in zip(words[::2], words[1::2])}


def figures(folder, duties):
    found = {duty: {} for duty in duties}
    with open(folder / "spec/values.csv", newline="") as stream:
        for entry in csv.DictReader(stream):
            corner, values = parameters(entry["where"])
            duty = swept(values)
            if corner != "tt" or duty not in found:
                continue
            found[duty][entry["row"]] = entry
    return found


def failure(folder, duty):
    runs = [run for run in sorted((folder / "spec/ssb").glob("tt_*")) if swept(folder_parameters(run.name)) == duty]
    if not runs:
        return "no run folder"
    for name in ("post.log", "run.log"):
        try:
            text = (runs[0] / name).read_text(errors="replace")
        except OSError:
            continue
        match = re.search(r"(?mi)^.*\berror\b.*$", text)
        if match:
            return match[0].strip().replace("|", "/")
    return "no error in its logs, but no value in spec/values.csv"


def crossing(low, high, limit):
    (duty_low, image_low), (duty_high, image_high) = low, high
    return duty_low + (limit - image_low) * (duty_high - duty_low) / (image_high - image_low)


def span(points, limit):
    """Duty range around the best point where the image holds the limit, and whether each edge was found."""
    best = max(range(len(points)), key=lambda index: points[index][1])
    if points[best][1] < limit:
        return None
    edges = []
    for step in (-1, 1):
        index = best
        while 0 <= index + step < len(points) and points[index + step][1] >= limit:
            index += step
        if 0 <= index + step < len(points):
            edges.append((crossing(points[index + step], points[index], limit), True))
        else:
            edges.append((points[index][0], False))
    return edges


def describe(points, limit):
    edges = span(points, limit)
    if edges is None:
        return f"The image suppression reaches {limit:g} dB at no point of the sweep."
    (low, low_found), (high, high_found) = edges
    if not low_found and not high_found:
        return (f"The image suppression stays at or above {limit:g} dB over the whole sweep, "
                f"from {100 * low:.1f} % to {100 * high:.1f} %, so both edges lie outside it.")
    low_text = f"{100 * low:.2f} %" if low_found else f"below {100 * low:.1f} % (the end of the sweep)"
    high_text = f"{100 * high:.2f} %" if high_found else f"above {100 * high:.1f} % (the end of the sweep)"
    return f"The image suppression stays at or above {limit:g} dB from {low_text} to {high_text} of clock duty."


def phase(points):
    """I/Q phase error read from the image at the points 1 % either side of 50 %."""
    near = [(duty, image) for duty, image in points if math.isclose(abs(duty - 0.5), 0.01)]
    if not near:
        return "No point lies 1 % from 50 %, so the phase error per percent of duty is not given."
    errors = " and ".join(f"{math.degrees(2 * math.atan(10 ** (-image / 20))):.2f}" for _, image in near)
    duties = " and ".join(f"{100 * duty:g} %" for duty, _ in near)
    shift = 0.01 * PERIOD_PS
    return (f"At {duties} the image equals an I/Q phase error of {errors} degrees (twice the arctangent of the image ratio), "
            f"against the {360 * shift / (2 * PERIOD_PS):.1f} degrees that a {shift:g} ps shift of the falling clock edge gives at the LO.")


def main(argv):
    if len(argv) != 4:
        print("usage: clock_duty.py RUN_FOLDER COMMAND DUTIES", file=sys.stderr)
        return 2
    folder, command = Path(argv[1]), argv[2]
    try:
        duties = [float(word) for word in argv[3].split(",")]
        found = figures(folder, duties)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    specification = {row["name"]: row for row in rows("awaiq")}
    origins = {source(folder, specification[entry["row"]], entry) for entries in found.values()
               for entry in entries.values() if entry["row"] in specification}
    lines = [
        f"Generated by `make duty` (doc/clock_duty.py) from the run `{command}`, at tt, "
        f"on the {' and '.join(sorted(origins)) or 'no netlist'}. "
        "The clock duty is the share of the 500 ps clock period during which ckp is above ckn. "
        "Only the falling edge of ckp (and the rising edge of ckn) moves, and every edge keeps its 50 ps.",
        "",
        "| Clock duty (%) | Image suppression (dB) | Wanted margin (dB) | Gain (dB) |",
        "|---|---|---|---|",
    ]
    points = []
    for duty in duties:
        entries = found[duty]
        if not all(name in entries for name in COLUMNS.values()):
            lines.append(f"| {100 * duty:g} | failed: {failure(folder, duty)} | | |")
            continue
        image, margin, gain = (float(entries[COLUMNS[key]]["value"]) for key in ("image", "margin", "gain"))
        points.append((duty, image))
        lines.append(f"| {100 * duty:g} | {image:.2f} | {margin:.2f} | {gain:.3f} |")
    failed = len(duties) - len(points)
    lines.append("")
    if not points:
        lines.append("No point of the sweep gave figures, so the duty range is not known.")
    else:
        lines.append(" ".join(describe(points, limit) for limit in LIMITS)
                     + " Edges are interpolated linearly in dB between neighbouring points."
                     + (f" The {failed} failed point{'s are' if failed > 1 else ' is'} left out of the interpolation." if failed else "")
                     + " These ranges are the duty that the clock source must hold.")
        lines += ["", phase(points)]
    print("\n".join(lines))
    return 0 if points else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
