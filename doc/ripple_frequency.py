"""Writes doc/ripple_frequency.md from a ripple sweep: python3 doc/ripple_frequency.py RUN_FOLDER COMMAND FREQUENCIES CORNERS.

RUN_FOLDER is the --out folder of `signoff sim signoff/awaiq.toml ripple --at ripfreq=FREQUENCIES`,
COMMAND the command line that made it, FREQUENCIES the swept ripple frequencies in Hz and CORNERS
the corners, each with commas between them. A point with no value in spec/values.csv is listed as
failed, with the first error of its logs. Anything else missing or unreadable stops the script.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import run_failure, source

ROW = "ripple_spur"
FIGURES = ("spur_dbc", "spur_mhz")


class InputError(Exception):
    """An input of the table is missing or cannot be read."""


def limit():
    rows = tomllib.loads((ROOT / "signoff/awaiq.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == ROW)


def frequency(where):
    """Corner and ripple frequency of a values.csv location such as 'slow ripfreq=250000000.0'."""
    words = where.split()
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if not words or "ripfreq" not in values:
        raise InputError(f"spec/values.csv: the location {where!r} names no ripple frequency")
    try:
        return words[0], float(values["ripfreq"])
    except ValueError:
        raise InputError(f"spec/values.csv: the ripple frequency in {where!r} is not a number") from None


def matches(value, wanted):
    return math.isclose(value, wanted, rel_tol=1e-9)


def entries(folder, frequencies, corners):
    """The values.csv entry of each swept point that has one."""
    path = folder / "spec/values.csv"
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise InputError(f"missing input: {error}") from None
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise InputError(f"{path}: no row, where and value columns")
    found = {}
    for entry in table:
        if entry["row"] != ROW:
            continue
        corner, hertz = frequency(entry["where"])
        point = next(((corner, wanted) for wanted in frequencies if matches(hertz, wanted)), None)
        if corner not in corners or point is None:
            continue
        try:
            float(entry["value"])
        except (TypeError, ValueError):
            raise InputError(f"{path}: the value {entry['value']!r} at {entry['where']} is not a number") from None
        if point in found:
            raise InputError(f"{path}: two values for {entry['where']}")
        found[point] = entry
    return found


def run_folder(folder, corner, hertz):
    for run in sorted((folder / "spec/ripple").glob(f"{corner}_ripfreq_*")):
        try:
            if matches(float(run.name.split("_", 2)[2]), hertz):
                return run
        except ValueError:
            continue
    return None


def figures(run, entry):
    """spur_dbc and spur_mhz from the run's post.log, which must agree with values.csv."""
    path = run / "post.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"missing input: {error}") from None
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(values) != 1:
            raise InputError(f"{path}: {len(values)} values of {name}, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise InputError(f"{path}: {name} = {values[0]} is not a number") from None
    if not math.isclose(found["spur_dbc"], float(entry["value"]), abs_tol=1e-3):
        raise InputError(f"{path}: spur_dbc = {found['spur_dbc']:g} against {entry['value']} in spec/values.csv")
    return found


def sweep(folder, frequencies, corners):
    """Figures of every point, a failure reason for each point without a value, and the netlists simulated."""
    found = entries(folder, frequencies, corners)
    points, failed, origins = {}, {}, set()
    for corner in corners:
        for hertz in frequencies:
            run = run_folder(folder, corner, hertz)
            entry = found.get((corner, hertz))
            if entry is None:
                failed[corner, hertz] = run_failure(run)
                continue
            if run is None:
                raise InputError(f"missing input: no run folder for {entry['where']} under {folder / 'spec/ripple'}")
            points[corner, hertz] = figures(run, entry)
            origins.add(source(folder, {"figure": "ripple.spur_dbc"}, entry))
    return points, failed, origins


def megahertz(hertz):
    return f"{hertz / 1e6:g}"


def table(points, failed, origins, command, frequencies, corners):
    bound = limit()["max"]
    lines = [
        f"Generated by `make ripplesweep` (doc/ripple_frequency.py) from the run `{command}`, "
        f"on the {' and '.join(sorted(origins)) or 'no netlist'}. "
        "The ripple is a 20 mV peak-to-peak square with 100 ps edges, centred on vdd. "
        "The spur is the largest bin from 0.5 to 1.5 GHz, the wanted sideband aside, of the difference between the rippled "
        f"and the clean window, relative to the wanted sideband. Values above the specification's {bound:g} dBc are marked.",
        "",
        "| Ripple (MHz) | " + " | ".join(f"Spur at {corner} (dBc) | Spur frequency at {corner} (MHz)" for corner in corners) + " |",
        "|---|" + "---|---|" * len(corners),
    ]
    for hertz in frequencies:
        cells = []
        for corner in corners:
            point = points.get((corner, hertz))
            if point is None:
                cells += ["failed", ""]
                continue
            mark = f" (over {bound:g})" if point["spur_dbc"] > bound else ""
            cells += [f"{point['spur_dbc']:.2f}{mark}", f"{point['spur_mhz']:g}"]
        lines.append(f"| {megahertz(hertz)} | " + " | ".join(cells) + " |")
    lines.append("")
    if failed:
        lines.append(f"Failed runs: {len(failed)}.")
        lines += [f"- {corner} at {megahertz(hertz)} MHz: {reason}" for (corner, hertz), reason in failed.items()]
    else:
        lines.append("Failed runs: none.")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 5:
        print("usage: ripple_frequency.py RUN_FOLDER COMMAND FREQUENCIES CORNERS", file=sys.stderr)
        return 2
    folder, command = Path(argv[1]), argv[2]
    try:
        frequencies = [float(word) for word in argv[3].split(",")]
        corners = [word for word in argv[4].split(",") if word]
        points, failed, origins = sweep(folder, frequencies, corners)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(points, failed, origins, command, frequencies, corners))
    return 0 if points else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
