"""Merge Magic's one-device-per-finger extraction into one device per set of parallel fingers.

Every capacitor is kept as Magic wrote it. Fingers join when they share model, length, finger
width, gate, body and the pair of source and drain nets; the merged device carries nf, so the
kit's models bin it by finger width as they do the schematic's device. Dummies, whose terminals
are all on one net, are dropped.

usage: python3 layout/merge_fingers.py FINGERS.spice SCHEMATIC.sp CELL > CELL.spice
"""

import re
import sys
from collections import defaultdict

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", word.lower())
    if not match:
        raise ValueError(f"not a number: {word}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def cards(text):
    """Logical lines, with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def ports(schematic, cell):
    for line in cards(open(schematic).read()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SystemExit(f"{schematic} has no .subckt {cell}")


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    fingers, schematic, cell = argv[1:]
    order = ports(schematic, cell)
    groups = defaultdict(list)
    others, capacitors, found_ports = [], [], None
    for line in cards(open(fingers).read()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            found_ports = words[2:]
        elif head.startswith("x") and re.search(r"__[np]fet_", line):
            nodes, model = words[1:5], words[5]
            values = dict(word.split("=", 1) for word in words[6:])
            drain, gate, source, body = nodes
            if drain == gate == source:
                continue
            key = (model, gate, body, frozenset((drain, source)), values["l"], values["w"])
            groups[key].append((drain, source, {name: number(value) for name, value in values.items()}))
        elif head.startswith("x"):
            others.append(words[1:])
        elif head.startswith("c"):
            capacitors.append(words[1:4])
    if found_ports is None or set(order) - set(found_ports):
        raise SystemExit(f"{fingers} lacks the ports {' '.join(sorted(set(order) - set(found_ports or [])))}")

    lines = [f"* {cell}, extracted by Magic, parallel fingers merged", f".subckt {cell} {' '.join(order)}"]
    for n, ((model, gate, body, pair, length, width), members) in enumerate(groups.items()):
        drain = members[0][0]
        source = next(iter(pair - {drain}), drain)
        area, perimeter = defaultdict(float), defaultdict(float)
        for one_drain, one_source, values in members:
            area[one_drain] += values["ad"]
            area[one_source] += values["as"]
            perimeter[one_drain] += values["pd"]
            perimeter[one_source] += values["ps"]
        count = len(members)
        lines.append(f"XM{n} {drain} {gate} {source} {body} {model} w={number(width) * count:.6g} l={length} nf={count} "
                     f"ad={area[drain]:.6g} as={area[source]:.6g} pd={perimeter[drain]:.6g} ps={perimeter[source]:.6g}")
    for n, words in enumerate(others):
        lines.append(f"XD{n} {' '.join(words)}")
    for n, (a, b, value) in enumerate(capacitors):
        if a != b:
            lines.append(f"C{n} {a} {b} {value}")
    lines.append(f".ends {cell}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
