"""Writes doc/noise.md from the noise bench: python3 doc/noise.py EXTRACTED SCHEMATIC SSB COMMAND SSB_COMMAND.

EXTRACTED and SCHEMATIC are the --out folders of `COMMAND` and of `COMMAND --schematic`, both at tt, and SSB
that of `SSB_COMMAND`, an ssb run at tt whose conversion gain scales the running estimate. The figures come
from the extracted run, beside the schematic's for comparison; the device names of the largest contributors
come from the schematic run, because the extraction renumbers the core's devices.
"""

import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import rows, source

FIGURES = [
    ("noise_out_25mhz_nv", "Output noise density at 25 MHz", "nV/sqrt(Hz)"),
    ("noise_out_1025mhz_nv", "Output noise density at 1025 MHz", "nV/sqrt(Hz)"),
    ("noise_in_25mhz_nv", "Input-referred noise density at 25 MHz, differential I input", "nV/sqrt(Hz)"),
    ("noise_channel_1025mhz_uv", "Output noise in a 2 MHz channel at 1025 MHz", "uV rms"),
    ("gain_held_db", "Gain from the I input to the output at 25 MHz, switches held", "dB"),
]
STATE = ["lo_high_v", "lo_low_v", "lo_i_held_v", "lo_q_held_v", "off_switch_vgs_i_v", "off_switch_vgs_q_v",
         "divider_master_v", "divider_slave_v", "output_cm_v"]
LO_HELD_V = 0.3
DIVIDER_LATCHED_V = 0.1
FAILED_OP = re.compile(r"(?mi)^.*(transient op|gmin stepping failed|source stepping failed|singular matrix|"
                       r"timestep too small|no convergence|^error\b).*$")
PARTS = re.compile(r"[._](id|1overf|rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|igs|igd|igb|thermal)$")
FLICKER = re.compile(r"[._]1overf$")
SPECTRUM_MHZ = (1, 10, 25, 100, 1000, 2000)
BLOCKS = {"xbias": "bias", "xdivider": "divider and LO buffers", "xbranchi": "I branch", "xbranchq": "Q branch",
          "xload": "load"}


class RunError(Exception):
    pass


def run_folder(folder):
    run = folder / "spec/noise/tt"
    try:
        log = (run / "run.log").read_text(errors="replace")
    except OSError as error:
        raise RunError(f"no noise run in {folder}: {error}")
    failed = FAILED_OP.search(log)
    if failed:
        raise RunError(f"{run / 'run.log'}: {failed[0].strip()}")
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log)}
    missing = [name for name, _, _ in FIGURES if name not in values] + [name for name in STATE if name not in values]
    if missing:
        raise RunError(f"{run / 'run.log'} lacks {', '.join(missing)}")
    for side in ("i", "q"):
        if abs(values[f"lo_{side}_held_v"]) < LO_HELD_V:
            raise RunError(f"the {side.upper()} LO is not held: {values[f'lo_{side}_held_v']:.3f} V between its lines, "
                           f"under the {LO_HELD_V} V that a held buffer gives")
    return run, values


def device_of(name):
    """Device path and model of a noise summary name, its part suffix removed."""
    name = re.sub(r"^onoise[._]", "", PARTS.sub("", name))
    words = name.split(".")
    if words[0] in ("m", "r") and len(words) > 2:
        return ".".join(words[1:-1]), words[-1][1:] if words[0] == "m" else "sky130_fd_pr__res_high_po"
    return name, "bench resistor"


def contributions(path):
    """Output noise power of every device, its parts summed, and the flicker part, from ngspice's noise summary."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(onoise\S+) = (\S+)\s*$", path.read_text()):
        if name == "onoise_spectrum" or (PARTS.search(name) and not FLICKER.search(name)):
            continue
        device, model = device_of(name)
        power, flicker, _ = found.get(device, (0.0, 0.0, model))
        if FLICKER.search(name):
            flicker += float(value) ** 2
        else:
            power += float(value) ** 2
        found[device] = (power, flicker, model)
    if not found:
        raise RunError(f"{path} holds no noise contributions")
    return found


def conversion_gain(folder):
    """ssb conversion gain at tt and the netlist that gave it."""
    rows_by_name = {row["name"]: row for row in rows("awaiq")}
    with open(folder / "spec/values.csv", newline="") as stream:
        for entry in csv.DictReader(stream):
            if entry["row"] == "conversion_gain" and entry["where"] == "tt":
                return float(entry["value"]), source(folder, rows_by_name["conversion_gain"], entry)
    raise RunError(f"{folder / 'spec/values.csv'} has no conversion gain at tt")


def block(device):
    words = device.split(".")
    if words[0] != "xdut":
        return "bench source resistors"
    return BLOCKS.get(words[1], words[1]) if len(words) > 2 else "top-level routes"


def shares(found):
    total = sum(power for power, _, _ in found.values())
    grouped = {}
    for device, (power, _, _) in found.items():
        grouped[block(device)] = grouped.get(block(device), 0.0) + power / total
    return grouped


def spectrum(run):
    rows = []
    for line in (run / "noise_spectrum.txt").read_text().splitlines():
        words = line.split()
        if len(words) >= 4:
            rows.append((float(words[0]), float(words[1]), float(words[3])))
    if not rows:
        raise RunError(f"{run / 'noise_spectrum.txt'} is empty")
    return [min(rows, key=lambda row: abs(math.log(row[0] / (mhz * 1e6)))) for mhz in SPECTRUM_MHZ]


def main(argv):
    if len(argv) != 6:
        print("usage: noise.py EXTRACTED SCHEMATIC SSB COMMAND SSB_COMMAND", file=sys.stderr)
        return 2
    command, ssb_command = argv[4], argv[5]
    try:
        extracted, values = run_folder(Path(argv[1]))
        schematic, reference = run_folder(Path(argv[2]))
        gain_db, gain_source = conversion_gain(Path(argv[3]))
        found = {frequency: contributions(extracted / f"noise_contributions_{frequency}.txt") for frequency in ("25mhz", "1025mhz")}
        named = contributions(schematic / "noise_contributions_25mhz.txt")
        points = spectrum(extracted)
    except (RunError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    total = values["noise_out_25mhz_nv"] ** 2
    listed = sum(power for power, _, _ in found["25mhz"].values()) * 1e18
    if not 0.99 < listed / total < 1.01:
        print(f"error: the contributions at 25 MHz add up to {100 * listed / total:.1f} % of the output noise", file=sys.stderr)
        return 1

    # I and Q add at the wanted sideband in the ssb run, so one channel carries half its gain
    channel_db = gain_db - 20 * math.log10(2)
    running = values["noise_in_25mhz_nv"] * 10 ** (channel_db / 20)
    above = 20 * math.log10(running / values["noise_out_1025mhz_nv"])
    folding = 10 * math.log10(math.pi ** 2 / 8)
    divider = max(abs(values["divider_master_v"]), abs(values["divider_slave_v"]))
    divider_share = max(shares(found[frequency]).get(BLOCKS["xdivider"], 0.0) for frequency in found)

    lines = [
        f"Generated by `make noise` (doc/noise.py) from the runs `{command}` (extracted core, other blocks schematic) "
        f"and `{command} --schematic` (every block schematic), with ngspice's .noise analysis from v(rfp,rfn) "
        "to the I input source vbbip.",
        "",
        "The figures are an estimate with the switches held, not a periodic noise analysis, because ngspice has none. "
        "The noise folded from the LO harmonics is not included.",
        "",
        (f"The held output figures at 1025 MHz are about {above:.1f} to {above + folding:.1f} dB low, " if above >= 0 else
         f"The held output figures at 1025 MHz differ from the running estimate by {above:+.1f} to {above + folding:+.1f} dB, ")
        + "because with the LO running the transconductors' noise near 25 MHz reaches "
        "the wanted sideband with the signal's own conversion gain, and the square-wave switching folds the white part "
        f"of that noise from the odd LO harmonics too, which adds up to pi^2/8 ({folding:.1f} dB) in power and can raise "
        "the input-referred density by as much. "
        f"The running density at 1025 MHz is taken as the input-referred density at 25 MHz times the conversion gain of "
        f"one channel, which gives {running:.1f} nV/sqrt(Hz). That gain is the {gain_db:.2f} dB of `{ssb_command}` "
        f"({gain_source}) less 6.02 dB, because I and Q add at the wanted sideband.",
        "",
        "## Held state",
        "",
        "The clock is static with ckp high, but the clock input is AC-coupled, so the divider sees a balanced clock. "
        + (f"The operating point leaves it at its symmetric point ({divider:.1g} V across the latch nodes), "
           if divider < DIVIDER_LATCHED_V else
           f"The operating point leaves it latched ({divider:.3f} V across the latch nodes), ")
        + f"and the divider with its LO buffers makes at most {100 * divider_share:.2g} % of the output noise power "
        "at 25 and 1025 MHz. "
        "The LO buffers are AC-coupled from the divider, so the bench holds the LO lines with DC currents of half "
        "each buffer's tail, moved from one load resistor to the other, which gives the levels of a fully switched buffer. "
        "loip and loqp are high, so in each quad the switches on lop (srcp to outp and srcn to outn) are on and those "
        "on lon are off. The Q quad's outputs are crossed, so its on switches join srcp to rfn and srcn to rfp.",
        "",
        "| Quantity | Extracted core | Schematic |",
        "|---|---|---|",
        f"| LO high level (V) | {values['lo_high_v']:.3f} | {reference['lo_high_v']:.3f} |",
        f"| LO low level (V) | {values['lo_low_v']:.3f} | {reference['lo_low_v']:.3f} |",
        f"| Held I and Q LO, between lines (V) | {values['lo_i_held_v']:.3f} and {values['lo_q_held_v']:.3f} | "
        f"{reference['lo_i_held_v']:.3f} and {reference['lo_q_held_v']:.3f} |",
        f"| V_GS of the off switches, I and Q (V) | {values['off_switch_vgs_i_v']:.3f} and {values['off_switch_vgs_q_v']:.3f} | "
        f"{reference['off_switch_vgs_i_v']:.3f} and {reference['off_switch_vgs_q_v']:.3f} |",
        f"| Output common mode (V) | {values['output_cm_v']:.3f} | {reference['output_cm_v']:.3f} |",
        "",
        "## Figures",
        "",
        "The input-referred density is the output density over the gain from the I input with the switches held, "
        "and both branches' noise is in it.",
        "",
        "| Figure | Extracted core | Schematic | Unit |",
        "|---|---|---|---|",
    ]
    lines += [f"| {about} | {values[name]:.4g} | {reference[name]:.4g} | {unit} |" for name, about, unit in FIGURES]
    lines += [
        "",
        "| Frequency (MHz) | Output (nV/sqrt(Hz)) | Input-referred (nV/sqrt(Hz)) |",
        "|---|---|---|",
    ]
    lines += [f"| {frequency / 1e6:.4g} | {1e9 * output:.3g} | {1e9 * referred:.3g} |" for frequency, output, referred in points]
    lines += [
        "",
        "The spectrum is from the extracted core, at the points of the 20-per-decade sweep nearest each frequency.",
        "",
        "## Contributors",
        "",
        "Share of the output noise power by block, extracted core:",
        "",
        "| Block | At 25 MHz (%) | At 1025 MHz (%) |",
        "|---|---|---|",
    ]
    low, high = shares(found["25mhz"]), shares(found["1025mhz"])
    for name in sorted(set(low) | set(high), key=lambda name: -low.get(name, 0.0)):
        lines.append(f"| {name} | {100 * low.get(name, 0.0):.2f} | {100 * high.get(name, 0.0):.2f} |")
    total_named = sum(power for power, _, _ in named.values())
    lines += [
        "",
        "Largest contributors at 25 MHz, schematic, with device names as in `cells/`. "
        "Each device's noise sources are summed in power, and the flicker column gives the 1/f part of its own noise.",
        "",
        "| Device | Model | Output density (nV/sqrt(Hz)) | Share of output noise power (%) | Flicker part (%) |",
        "|---|---|---|---|---|",
    ]
    for device, (power, flicker, model) in sorted(named.items(), key=lambda item: -item[1][0])[:12]:
        lines.append(f"| `{device}` | {model} | {1e9 * math.sqrt(power):.2f} | {100 * power / total_named:.2f} | "
                     f"{100 * flicker / power:.0f} |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
