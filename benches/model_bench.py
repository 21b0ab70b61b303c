"""Characterises the blocks at one corner, runs the real-number model and one transistor ssb.

python3 benches/model_bench.py

A command bench: every deck runs in $SIGNOFF_DIR beside $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
so the drawn core's extraction is what the model is fitted to. The model's parameters come from
  divider.sp            PHASE_ERROR_DEG, and the LO levels that the gm deck holds
  model_gm.sp           GM and GAIN_ERROR (AC at 25 MHz), OFFSET_I and OFFSET_Q (op), and the
                        transconductor's part of C3 (fundamental against amplitude at 25 MHz)
  model_conversion.sp   ZC and the conversion's part of C3 (current injected into the I quad),
                        AM and PM (sidebands of 62.5 MHz supply ripple)
and ssb.sp is the transistor run that the model's gain is compared with. Prints name = value figures.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.cputime import seconds
from meas.record import RecordError, read, tones
from meas.sideband import ssb
from meas.ssb import COLUMNS as SSB_COLUMNS
from model.simulate import ModelError, simulate
from openloop import logical_lines

LO = 1.0e9
TONE = 25.0e6
NOMINAL = 0.2
RIPPLE = 62.5e6
RIPPLE_V = 0.01
FIT_V = 0.4
AMPLITUDES_MV = (50, 100, 200, 300, 400, 600, 800)
CLEAN = (40e-9, 80e-9)
RIPPLED = (88e-9, 168e-9)
SSB_WINDOW = (40e-9, 80e-9)
TIMEOUT_S = 1800
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def without_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def with_ports(text, subckt, renamed, ports):
    """A copy of subcircuit subckt of text, named renamed, with ports added at the end."""
    out, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
            out.append(" ".join([".subckt", renamed] + words[2:] + ports))
        elif inside and head == ".ends":
            out.append(f".ends {renamed}")
            inside = False
        elif inside:
            out.append(line)
    if not out:
        raise BenchError(f"no subcircuit {subckt} in the netlist")
    return "\n".join(out) + "\n"


def probe_top(netlist):
    """awaiq as awaiq_probe, its I branch's srcp and srcn brought out as ports."""
    branch = with_ports(netlist, "awaiq_branch", "awaiq_branch_probe", ["srcp", "srcn"])
    top = without_includes((ROOT / "cells/awaiq.sp").read_text())
    lines, found = [], 0
    for line in logical_lines(top):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "awaiq":
            line = " ".join([".subckt", "awaiq_probe"] + words[2:] + ["srcpi", "srcni"])
        elif words and words[0].lower() == ".ends":
            line = ".ends awaiq_probe"
        elif words and words[0].lower() == "xbranchi":
            line = " ".join(words[:-1] + ["srcpi", "srcni", "awaiq_branch_probe"])
            found += 1
        lines.append(line)
    if found != 1:
        raise BenchError("cells/awaiq.sp has no single instance xbranchi")
    return branch + "\n".join(lines) + "\n"


def compose(folder, deck, name, levels):
    """The deck with its cell includes replaced by the corner's header, netlist and level copies."""
    body = [line for line in Path(deck).read_text().splitlines() if not line.lower().startswith(".include ../cells/")]
    includes = [".include header.spice", ".include cells.spice"] + [f".include {level}" for level in levels]
    stimulus = ".include stimulus.sp"
    if any(line.strip().lower() == stimulus for line in body):
        (folder / "stimulus.sp").write_text(without_includes((ROOT / "benches/stimulus.sp").read_text()))
    (folder / f"{name}.sp").write_text("\n".join(body[:1] + includes + body[1:]) + "\n")


def run(folder, name):
    """Runs name.sp in ngspice and returns its log and the name = value lines that it printed."""
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?mi)^error(?!: measure)", log) or re.search(r"(?m)measures? failed", log):
        raise BenchError(f"{name}: ngspice ended with {done.returncode} or an error; see {folder / (name + '.log')}")
    found = {key: float(value) for key, value in re.findall(rf"(?m)^(?:figure )?(\w+) = ({NUMBER})\s*$", log)}
    return log, found


def need(found, name, deck):
    if name not in found or not math.isfinite(found[name]):
        raise BenchError(f"{deck}: no figure {name}")
    return found[name]


def compression(folder):
    """Complex fundamental and third harmonic of the I transconductor's current at each amplitude."""
    found = {}
    for millivolts in AMPLITUDES_MV:
        record = read(folder / f"gm_{millivolts}", ["outi"])
        found[millivolts] = tones(record["time"], record["outi"], *CLEAN, [TONE, 3 * TONE], step=25e-12)
    return found


def cubic(found):
    """Relative third-order term from the fundamental's change with amplitude, up to FIT_V."""
    amplitudes = np.array([millivolts / 1e3 for millivolts in found if millivolts / 1e3 <= FIT_V + 1e-9])
    gains = np.array([abs(found[round(1e3 * amplitude)][0]) / amplitude for amplitude in amplitudes])
    if amplitudes.size < 3:
        raise BenchError("too few amplitudes for the cubic fit")
    linear, slope = np.polynomial.polynomial.polyfit(amplitudes ** 2, gains, 1)
    return slope / (0.75 * linear), linear


def crossings(time, value, start, stop):
    """Times at which value crosses zero inside the window, both directions, by linear interpolation."""
    inside = np.nonzero((time[:-1] >= start) & (time[1:] <= stop) & (np.sign(value[:-1]) != np.sign(value[1:])))[0]
    return time[inside] - value[inside] * (time[inside + 1] - time[inside]) / (value[inside + 1] - value[inside])


def lo_delay(time, lo, start, stop, onset):
    """Complex amplitude of the lo's edge delay per volt of a sine ripple that starts at onset.

    The edges are fitted as a straight grid, one offset each for rising and falling
    edges, plus a delay of a sin + b cos of the ripple's phase; a + jb is returned.
    """
    edges = crossings(time, lo, start, stop)
    if edges.size < 100:
        raise BenchError(f"only {edges.size} lo edges in the ripple window")
    rising = (np.interp(edges + 1e-12, time, lo) > 0).astype(float)
    count = np.round((edges - edges[0]) * 2 * LO)
    angle = 2 * math.pi * RIPPLE * (edges - onset)
    design = np.column_stack([np.ones_like(edges), rising, count, np.sin(angle), np.cos(angle)])
    coefficients, *_ = np.linalg.lstsq(design, edges - edges[0], rcond=None)
    return complex(coefficients[3], coefficients[4]) / RIPPLE_V


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        (folder / "header.spice").write_text(Path(os.environ["SIGNOFF_HEADER"]).read_text())
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as error:
        print(f"error: the model bench needs the corner's netlist and header: {error}", file=sys.stderr)
        return 1
    (folder / "cells.spice").write_text(netlist)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "awaiq_divider.sp").write_text(without_includes((ROOT / "cells/awaiq_divider.sp").read_text()))
    (folder / "awaiq.sp").write_text(without_includes((ROOT / "cells/awaiq.sp").read_text()))
    cpu = 0.0

    try:
        # divider alone: i/q phase and lo levels
        compose(folder, ROOT / "benches/divider.sp", "divider", ["awaiq_divider.sp"])
        log, found = run(folder, "divider")
        phase_error = need(found, "iq_phase_deg", "divider") - 90
        high, swing = need(found, "lo_high_v", "divider"), need(found, "lo_swing_v", "divider")

        # transconductors with the lo held at the divider's levels
        (folder / "levels.spice").write_text(f".param lohigh={high:.6g} lolow={high - swing:.6g}\n")
        compose(folder, ROOT / "benches/model_gm.sp", "gm", [])
        log, found = run(folder, "gm")
        cpu += seconds(log)
        gm_i, gm_q = need(found, "gm_i_25mhz", "gm"), need(found, "gm_q_25mhz", "gm")
        offset_i, offset_q = need(found, "gm_offset_i_a", "gm") / gm_i, need(found, "gm_offset_q_a", "gm") / gm_q
        tones_gm = compression(folder)
        c3_gm, _ = cubic(tones_gm)

        # one branch's conversion at the nominal current, then under supply ripple
        inject = gm_i * NOMINAL
        (folder / "levels.spice").write_text(f".param inject={inject:.6g}\n")
        (folder / "awaiq_probe.sp").write_text(probe_top(netlist))
        compose(folder, ROOT / "benches/model_conversion.sp", "conversion", ["awaiq_divider.sp", "awaiq_probe.sp"])
        log, found = run(folder, "conversion")
        cpu += seconds(log)
        record = read(folder / "conversion.txt", ["out", "lo"])
        wanted, third = tones(record["time"], record["out"], *CLEAN, [LO + TONE, LO + 3 * TONE])
        zc = abs(wanted) / inject
        c3_conversion = 4 * (third / wanted).real / inject ** 2 * gm_i ** 2
        rippled, upper, lower = tones(record["time"], record["out"], *RIPPLED,
                                      [LO + TONE, LO + TONE + RIPPLE, LO + TONE - RIPPLE])
        upper, lower = upper / rippled, lower / rippled
        am = (upper + lower.conjugate()) / RIPPLE_V
        pm_output = (upper - lower.conjugate()) / (1j * RIPPLE_V)
        delay = lo_delay(record["time"], record["lo"], *RIPPLED, RIPPLED[0] - 8e-9)

        # one transistor ssb of the whole circuit
        compose(folder, ROOT / "benches/ssb.sp", "ssb", ["awaiq_divider.sp", "awaiq.sp"])
        log, found = run(folder, "ssb")
        cpu += seconds(log)
        transistor = ssb(read(folder / "ssb.txt", SSB_COLUMNS), *SSB_WINDOW)
    except (BenchError, RecordError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    parameters = {
        "GM": gm_i,
        "ZC": zc,
        "C3": c3_gm + c3_conversion,
        "GAIN_ERROR": gm_q / gm_i - 1,
        "PHASE_ERROR_DEG": phase_error,
        "OFFSET_I": offset_i,
        "OFFSET_Q": offset_q,
        "AM": abs(am),
        "PM": abs(pm_output),
    }
    try:
        model = simulate(parameters, folder)
    except ModelError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    small = abs(tones_gm[AMPLITUDES_MV[0]][0]) / (AMPLITUDES_MV[0] / 1e3)
    figures = {
        "gm_ms": 1e3 * gm_i,
        "zc_ohm": zc,
        "c3_per_v2": parameters["C3"],
        "c3_gm_per_v2": c3_gm,
        "c3_conversion_per_v2": c3_conversion,
        "iq_gain_error_pct": 100 * parameters["GAIN_ERROR"],
        "iq_phase_error_deg": phase_error,
        "offset_i_mv": 1e3 * offset_i,
        "offset_q_mv": 1e3 * offset_q,
        "am_pct_per_v": 100 * parameters["AM"],
        "pm_mrad_per_v": 1e3 * parameters["PM"],
        "lo_delay_ps_per_mv": 1e9 * abs(delay),
        "lo_pm_mrad_per_v": 1e3 * 2 * math.pi * LO * abs(delay),
        **{f"gm_gain_change_db_{millivolts}mv": 20 * math.log10(abs(value[0]) / (millivolts / 1e3) / small)
           for millivolts, value in tones_gm.items()},
        **{f"gm_hd3_dbc_{millivolts}mv": 20 * math.log10(abs(value[1] / value[0])) for millivolts, value in tones_gm.items()},
        **model,
        "transistor_gain_db": transistor["gain_db"],
        "transistor_image_rejection_db": transistor["image_rejection_db"],
        "transistor_cim3_dbc": transistor["cim3_dbc"],
        "gain_error_db": abs(model["gain_db"] - transistor["gain_db"]),
        "cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
