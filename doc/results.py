"""Writes the README's results table from the last signoff runs: python3 doc/results.py [OUT_FOLDER ...].

Each OUT_FOLDER is a configuration's run folder (default build/signoff/awaiq,
build/signoff/awaiq_branch and build/signoff/awaiq_hot). The table replaces the lines between the two results markers in
README.md. A figure's source is the extracted core where its run simulated the extraction of
the drawn core, which the heading of awaiq_branch in the run folder's cells.spice shows.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.sideband import worst

CORNERS = ("tt", "slow", "fast")
BEGIN, END = "<!-- results: written by doc/results.py -->", "<!-- end of results -->"


CONFIGURATIONS = {"awaiq": ("signoff/awaiq.limits.toml", "signoff/awaiq.toml"),
                  "awaiq_branch": ("signoff/awaiq_branch.limits.toml", "signoff/awaiq_branch.toml"),
                  "awaiq_hot": (None, "signoff/awaiq_hot.toml")}
EXTRACTED = re.compile(r"(?m)^\* awaiq_branch, extracted")


def rows(name):
    limits, config = CONFIGURATIONS[name]
    found = tomllib.loads((ROOT / limits).read_text())["spec"] if limits else []
    return found + tomllib.loads((ROOT / config).read_text()).get("spec", [])


def corners(name):
    """The corners of a configuration that has its own, else the specification's three."""
    own = [corner["name"] for corner in tomllib.loads((ROOT / CONFIGURATIONS[name][1]).read_text()).get("corner", [])]
    return tuple(own) or CORNERS


def source(folder, row, entry):
    if entry["netlist"] == "layout":
        return "extracted core"
    run = folder / "spec" / row["figure"].split(".")[0] / re.sub(r"[ =]", "_", entry["where"]) / "cells.spice"
    try:
        merged = bool(EXTRACTED.search(run.read_text()))
    except OSError:
        return entry["netlist"]
    origin = "extracted core, other blocks schematic" if merged else entry["netlist"]
    return f"model, fitted on the {origin}" if row["figure"].startswith("model.") else origin


def run_failure(run):
    """The first error line of a run folder's logs, for a point that has no value."""
    if run is None:
        return "no run folder"
    for name in ("post.log", "run.log"):
        try:
            text = (run / name).read_text(errors="replace")
        except OSError:
            continue
        match = re.search(r"(?mi)^.*\berror\b.*$", text)
        if match:
            return match[0].strip().replace("|", "/")
    return "no error in its logs, but no value in spec/values.csv"


def farthest(row, values):
    """The worst value: the smallest or largest against a one-sided limit, the farthest from the middle of a window."""
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    return worst(values, "min" in row)


def table(folders):
    """One table for the configurations at the specification's corners, and one for each other set of corners."""
    groups = {}
    for folder in folders:
        groups.setdefault(corners(folder.name), []).append(folder)
    tables = []
    for names, members in groups.items():
        lines = ["| Row | Limit | " + " | ".join(names) + " | Source | Run |", "|---|---|" + "---|" * len(names) + "---|---|"]
        for folder in members:
            found = {}
            with open(folder / "spec/values.csv", newline="") as stream:
                for entry in csv.DictReader(stream):
                    found.setdefault(entry["row"], []).append(entry)
            lines += body(folder, found, names)
        tables.append("\n".join(lines))
    return "\n\n".join(tables)


def body(folder, found, names=CORNERS):
    lines = []
    for row in rows(folder.name):
        limit = " and ".join(f"{word} {row[key]:g} {row.get('unit', '')}".strip() for word, key in (("at least", "min"), ("at most", "max")) if key in row)
        name = f"`{row['name']}`" + (f", {row['about']}" if "about" in row else "")
        entries = found.get(row["name"], [])
        cells = []
        for corner in names:
            values = [float(entry["value"]) for entry in entries if entry["where"].split()[0] == corner]
            cells.append(f"{farthest(row, values):.4g}" if values else "")
        if row.get("samples") and entries:
            cells[0] += f" (worst of {row['samples']} samples)"
        origin = source(folder, row, entries[0]) if entries else "not built"
        run = f"`signoff run signoff/{folder.name}.toml`" if entries else ""
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {origin} | {run} |")
    return lines


def main(argv):
    folders = [Path(word) for word in argv[1:]] or [ROOT / "build/signoff" / name for name in CONFIGURATIONS]
    readme = (ROOT / "README.md").read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(readme):
        print("error: README.md has no results markers", file=sys.stderr)
        return 1
    (ROOT / "README.md").write_text(pattern.sub(lambda _: f"{BEGIN}\n{table(folders)}\n{END}", readme))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
