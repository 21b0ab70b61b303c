"""Writes the README's results table from a signoff run: python3 doc/results.py [VALUES_CSV].

VALUES_CSV defaults to build/signoff/awaiq/spec/values.csv. The table replaces the lines
between the two results markers in README.md.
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


def rows():
    limits = tomllib.loads((ROOT / "signoff/awaiq.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff/awaiq.toml").read_text()).get("spec", [])
    return limits + own


def table(path):
    found = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            found.setdefault(entry["row"], []).append(entry)
    lines = ["| Row | Limit | tt | slow | fast | Source |", "|---|---|---|---|---|---|"]
    for row in rows():
        limit = " and ".join(f"{word} {row[key]:g} {row.get('unit', '')}".strip() for word, key in (("at least", "min"), ("at most", "max")) if key in row)
        name = f"`{row['name']}`" + (f", {row['about']}" if "about" in row else "")
        entries = found.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            values = [float(entry["value"]) for entry in entries if entry["where"].split()[0] == corner]
            cells.append(f"{worst(values, 'min' in row):.4g}" if values else "")
        if row.get("samples") and entries:
            cells[0] += f" (worst of {row['samples']} samples)"
        source = entries[0]["netlist"] if entries else "not built"
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def main(argv):
    path = argv[1] if len(argv) > 1 else ROOT / "build/signoff/awaiq/spec/values.csv"
    readme = (ROOT / "README.md").read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(readme):
        print("error: README.md has no results markers", file=sys.stderr)
        return 1
    (ROOT / "README.md").write_text(pattern.sub(lambda _: f"{BEGIN}\n{table(path)}\n{END}", readme))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
