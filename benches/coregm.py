"""Open the clamping loop of the extracted core and run benches/coregm.sp on it.

Every MOSFET gate on a sink-gate net (gatep, gaten) moves to a net of its own (gatep_gates,
gaten_gates). The net keeps its name, its level shifter, its shifter sink, its bypass
capacitor and all of its extracted capacitance, so the wiring loads the shifter's side.
"""

import os
import re
import shutil
import subprocess
import sys

CELL = "awaiq_branch"
BROKEN = ("gatep", "gaten")


def opened(netlist):
    """The core's subcircuit as awaiq_branch_open, with the broken nets' two sides as extra ports."""
    match = re.search(rf"(?ims)^\.subckt\s+{CELL}\s+(.*?)$(.*?)^\.ends", netlist)
    if not match:
        raise SystemExit(f"coregm: $SIGNOFF_NETLIST holds no .subckt {CELL}")
    ports, body = match[1].split(), match[2]
    lines, moved = [], {net: 0 for net in BROKEN}
    for line in body.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "XxMm" and re.search(r"__[np]fet_", line) and words[2] in BROKEN:
            moved[words[2]] += 1
            words[2] += "_gates"
            line = " ".join(words)
        lines.append(line)
    if not all(moved.values()):
        raise SystemExit(f"coregm: no MOSFET gate found on {' or '.join(net for net, count in moved.items() if not count)}")
    extra = [word for net in BROKEN for word in (net, f"{net}_gates")]
    print(f"coregm: gates moved off the sink-gate nets: {', '.join(f'{net} {count}' for net, count in moved.items())}")
    return "\n".join([f".subckt {CELL}_open {' '.join(ports + extra)}", *lines, f".ends {CELL}_open", ""])


def main():
    root, folder = os.getcwd(), os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as stream:
        core = opened(stream.read())
    with open(os.path.join(folder, "core.spice"), "w") as stream:
        stream.write(core)
    for name in ("awaiq_bias.sp", "awaiq_load.sp"):
        shutil.copy(os.path.join(root, "cells", name), folder)
    shutil.copy(os.path.join(root, "benches", "coregm.sp"), folder)
    if os.path.abspath(os.environ["SIGNOFF_HEADER"]) != os.path.join(os.path.abspath(folder), "header.spice"):
        shutil.copy(os.environ["SIGNOFF_HEADER"], os.path.join(folder, "header.spice"))

    done = subprocess.run(["ngspice", "-b", "coregm.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "coregm.log"), "w") as stream:
        stream.write(log)
    errors = [found[0] for found in re.finditer(r"(?im)^.*\b(?:error|could not find|no such vector|singular matrix|timestep too small)\b.*$", log)]
    figures = re.findall(r"(?m)^phase_margin_deg = (\S+)", log)
    for line in re.findall(r"(?m)^case .*$", log):
        print(line)
    if done.returncode or errors or len(figures) != 1:
        print(f"coregm: the simulation failed (exit {done.returncode}); see {folder}/coregm.log", file=sys.stderr)
        for line in errors[:5]:
            print(line, file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {float(figures[0]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
