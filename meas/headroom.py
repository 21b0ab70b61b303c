"""V_DS - V_dsat of every MOSFET under the bench's xdut, over a window of a transient.

python3 -m meas.headroom RUN_FOLDER [--window START STOP] [--under NAME ...]

RUN_FOLDER is a run folder that `signoff sim` left (run.sp and cells.spice). The deck is
run once more in RUN_FOLDER/headroom with a save and a measure for each device added,
and the table goes to standard output as markdown. A device counts only while it carries
at least a tenth of its largest current and at least 1 uA, so a switch that is off, a mode
switch on a gate line and a block that the mode turns off are not reported as crushed. A
device whose V_DS stays under 20 mV over the window is listed as a closed switch.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# ngspice reports vds and vdsat of a pmos as positive magnitudes, and an nmos may conduct in reverse,
# so the margin is taken on magnitudes
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")

# below this current a device counts as off, so the mode switches, which never carry current,
# and the blocks that a mode turns off are not reported
FLOOR = 1e-6

# a device whose V_DS never exceeds this is a closed switch, where V_DS - V_dsat has no meaning
SWITCH = 0.02


def subcircuits(text):
    """{name: [instance lines]} and the lines outside any subcircuit."""
    found, top, current = {}, [], None
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            current = found[words[1].lower()] = []
        elif first == ".ends":
            current = None
        elif first.startswith("x"):
            (top if current is None else current).append(words)
    return found, top


def devices(text, root="xdut"):
    """(path, model) of every kit MOSFET below the instance root."""
    found, top = subcircuits(text)
    result = []

    def walk(words, path):
        name = [word for word in words if "=" not in word][-1].lower()
        if name in DEVICES:
            result.append((f"m.{path}.m{name}", name))
        for inner in found.get(name, []):
            walk(inner, f"{path}.{inner[0].lower()}")

    for words in top:
        if words[0].lower() == root:
            walk(words, root)
    return result


def deck(text, chosen, start, stop):
    lines = [f"save @{path}[vds] @{path}[vdsat] @{path}[id]" for path, _ in chosen]
    measures = ["tran"]
    for index, (path, model) in enumerate(chosen):
        measures += [
            f"let current{index} = abs(@{path}[id])",
            f"let margin{index} = abs(@{path}[vds]) - abs(@{path}[vdsat]) + 10 * (current{index} lt 0.1 * vecmax(current{index}))"
            f" + 10 * (current{index} lt {FLOOR})",
            f"meas tran headroom{index} min margin{index} from={start} to={stop}",
            f"let drop{index} = abs(@{path}[vds])",
            f"meas tran drop{index} max drop{index} from={start} to={stop}",
        ]
    text = re.sub(r"(?im)^(save\s.*)$", lambda match: match[1] + "\n" + "\n".join(lines), text, count=1)
    return re.sub(r"(?im)^(tran\s.*)$", lambda match: match[1] + "\n" + "\n".join(measures[1:]), text, count=1)


def main(argv):
    parser = argparse.ArgumentParser(prog="meas.headroom", description="V_DS - V_dsat of every MOSFET of a bench run")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--window", nargs=2, default=["40n", "80n"], metavar=("START", "STOP"))
    parser.add_argument("--under", nargs="*", default=[], help="instances below xdut to report, such as xdivider")
    args = parser.parse_args(argv[1:])
    folder, (start, stop) = args.folder, args.window
    text = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    chosen = [(path, model) for path, model in devices(text + "\n" + cells)
              if not args.under or any(path.startswith(f"m.xdut.{name}.") for name in args.under)]
    if not chosen:
        print("error: no kit MOSFET found under xdut", file=sys.stderr)
        return 1
    work = folder / "headroom"
    work.mkdir(exist_ok=True)
    (work / "cells.spice").write_text(cells)
    (work / "run.sp").write_text(deck(text, chosen, start, stop))
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(work)})
    (work / "run.log").write_text(done.stdout + done.stderr)
    values = {int(index): float(value) for index, value in re.findall(r"(?m)^headroom(\d+)\s*=\s*(\S+)", done.stdout)}
    drops = {int(index): float(value) for index, value in re.findall(r"(?m)^drop(\d+)\s*=\s*(\S+)", done.stdout)}
    if done.returncode or len(values) != len(chosen) or len(drops) != len(chosen):
        print(f"error: ngspice gave {len(values)} of {len(chosen)} margins; see {work / 'run.log'}", file=sys.stderr)
        return 1
    print("| Device | Model | V_DS - V_dsat (mV) | 50 mV |")
    print("|---|---|---|---|")
    for index, (path, model) in sorted(enumerate(chosen), key=lambda pair: (drops[pair[0]] < SWITCH, values[pair[0]])):
        margin = values[index]
        device = path[2:].rsplit(".", 1)[0].removeprefix("xdut.")
        if drops[index] < SWITCH:
            margin, word = 10, "closed switch, V_DS under 20 mV"
        else:
            word = "off in the window" if margin > 5 else "met" if margin >= 0.05 else "missed"
        print(f"| {device} | {model.removeprefix('sky130_fd_pr__')} | {1000 * margin:.0f} | {word} |" if margin <= 5 else
              f"| {device} | {model.removeprefix('sky130_fd_pr__')} | - | {word} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
