"""Wiring capacitance of an extracted netlist, net by net and between chosen nets.

usage: python3 layout/wiring.py NETLIST.spice [NET ...] [--pair A B ...]

Every capacitor card counts toward both of its nets, so a net's figure is all the wiring
capacitance on it, to ground and to every other net. Devices are counted by kind.
"""

import sys
from collections import Counter, defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import cards, number


def read(path):
    devices, on_net, between = Counter(), defaultdict(float), defaultdict(float)
    for line in cards(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head.startswith("c"):
            a, b, value = words[1], words[2], number(words[3])
            on_net[a] += value
            on_net[b] += value
            between[frozenset((a, b))] += value
        elif head.startswith("x") or head.startswith("m"):
            model = next(word for word in reversed(words) if "=" not in word)
            devices[model.removeprefix("sky130_fd_pr__")] += 1
    return devices, on_net, between


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    words = argv[2:]
    pairs = words[words.index("--pair") + 1:] if "--pair" in words else []
    nets = words[:words.index("--pair")] if "--pair" in words else words
    if len(pairs) % 2:
        raise SystemExit("--pair takes nets two by two")
    devices, on_net, between = read(argv[1])
    if not devices:
        raise SystemExit(f"{argv[1]} holds no device")
    for model, count in sorted(devices.items()):
        print(f"devices {model} = {count}")
    print(f"devices = {sum(devices.values())}")
    print(f"wiring_total_ff = {sum(between.values()) * 1e15:.1f}")
    for net in nets:
        if net not in on_net:
            raise SystemExit(f"no net {net} in {argv[1]}")
        print(f"wiring_{net}_ff = {on_net[net] * 1e15:.2f}")
    for a, b in zip(pairs[::2], pairs[1::2]):
        print(f"coupling_{a}_{b}_ff = {between.get(frozenset((a, b)), 0.0) * 1e15:.3f}")


if __name__ == "__main__":
    main(sys.argv)
