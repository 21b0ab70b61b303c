"""Runs a loop deck on a copy of the bench's netlist with a loop opened at a gate net.

python3 benches/openloop.py DECK SUBCKT NET [NET ...] [--with FILE ...]

Inside subcircuit SUBCKT of $SIGNOFF_NETLIST, the gate of every kit MOSFET on NET moves to
NET_open, and both nets become ports at the end of the port list, in the order given. Every
other element on NET, capacitors and resistors included, stays there, so the net's own load
stays on the driving side. DECK is copied into $SIGNOFF_DIR beside header.spice and
opened.spice, with the files given after --with, and run in ngspice. Its lines that read 'figure NAME = VALUE' are printed as
'NAME = VALUE', with the deck's CPU time as cpu_s.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.cputime import seconds

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def model_of(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if names else ""


def open_gates(text, subckt, nets):
    """The netlist with the gates on each net of nets moved to NET_open inside subckt."""
    out, inside, found, moved = [], False, False, {net: 0 for net in nets}
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside, found = True, True
            line = " ".join(words + [item for net in nets for item in (net, f"{net}_open")])
        elif head == ".ends":
            inside = False
        elif inside and head[:1] in ("x", "m") and MOSFET.match(model_of(words)):
            nodes = words[1:5]
            if len(nodes) == 4 and nodes[1] in moved:
                moved[nodes[1]] += 1
                words[2] = f"{nodes[1]}_open"
                line = " ".join(words)
        out.append(line)
    if not found:
        raise NetlistError(f"no subcircuit {subckt} in the netlist")
    empty = [net for net, count in moved.items() if count == 0]
    if empty:
        raise NetlistError(f"no MOSFET gate on {', '.join(empty)} in {subckt}")
    return "\n".join(out) + "\n", moved


def main(argv):
    words, extra = (argv[:argv.index("--with")], argv[argv.index("--with") + 1:]) if "--with" in argv else (argv, [])
    if len(words) < 4:
        print("usage: openloop.py DECK SUBCKT NET [NET ...] [--with FILE ...]", file=sys.stderr)
        return 2
    deck, subckt, nets = Path(words[1]), words[2], words[3:]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        header = Path(os.environ["SIGNOFF_HEADER"])
    except (KeyError, OSError) as error:
        print(f"error: openloop needs the bench's netlist and header: {error}", file=sys.stderr)
        return 1
    try:
        opened, moved = open_gates(netlist, subckt, nets)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (folder / "opened.spice").write_text(opened)
    if header.resolve() != (folder / "header.spice").resolve():
        shutil.copy(header, folder / "header.spice")
    shutil.copy(deck, folder / "run.sp")
    for name in extra:
        shutil.copy(name, folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    figures = re.findall(r"(?m)^figure (\w+) = (\S+)\s*$", log)
    # a failed measure is caught by the deck's own sentinels; any other error voids the run
    if done.returncode or not figures or re.search(r"(?mi)^error(?!: measure)", log):
        print(f"error: ngspice ended with {done.returncode} and {len(figures)} figures; see {folder / 'run.log'}", file=sys.stderr)
        return 1
    for net, count in moved.items():
        print(f"gates_moved_{net} = {count}")
    for name, value in figures:
        print(f"{name} = {value}")
    try:
        print(f"cpu_s = {seconds(log):.4g}")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
