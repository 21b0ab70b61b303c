"""Writes doc/mismatch.md from two mismatch runs of ssb: python3 doc/mismatch.py RUN COMMAND LOWER_RUN LOWER_COMMAND.

RUN is the --out folder of `signoff sim ... ssb --samples N`, which runs every mismatch row of the
configuration; LOWER_RUN is the --out folder of the same command pinned to band 1 and the lower
sideband, which no row covers. Each COMMAND is the command line that made its folder, quoted in the text.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import source
BASEBAND_MV = 200.0
SIGNED_OFF = 16
SAMPLE = re.compile(r"(\S+(?: \S+=\S+)*) sample (\d+)")
MODES = [(0, 0), (0, 1), (1, 0), (1, 1)]
MODE_NAMES = {(0, 0): ("0", "upper"), (0, 1): ("0", "lower"), (1, 0): ("1", "upper"), (1, 1): ("1", "lower")}
NEEDED = ("image_rejection_db", "carrier_dbc", "lo_phase_deg")


class RunError(Exception):
    """A run folder cannot give its figures."""


def sample_rows():
    rows = tomllib.loads((ROOT / "signoff/awaiq.limits.toml").read_text())["spec"]
    rows += tomllib.loads((ROOT / "signoff/awaiq.toml").read_text()).get("spec", [])
    return [row for row in rows if row.get("samples")]


def values(folder):
    found = {}
    with open(folder / "spec/values.csv", newline="") as stream:
        for entry in csv.DictReader(stream):
            match = SAMPLE.fullmatch(entry["where"])
            if match:
                found.setdefault(entry["row"], {})[int(match[2])] = (float(entry["value"]), entry)
    return found


def mode(where):
    """(band, lsb) of a run point, from its name=value pairs."""
    pairs = dict(word.split("=") for word in where.split()[1:])
    return int(float(pairs.get("band", 0))), int(float(pairs.get("lsb", 0)))


def printed(folder, where):
    """The figures that the ssb post script printed for one run point."""
    path = folder / "spec/ssb" / re.sub(r"[ =]", "_", where) / "post.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    missing = [name for name in NEEDED if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise RunError(f"{path} prints no {', '.join(missing)}")
    return figures


def samples_by_mode(folder, found):
    """{(band, lsb): {sample: figures}} for every sampled point that the run's values name."""
    points = {entry["where"] for samples in found.values() for _, entry in samples.values()}
    result = {}
    for where in sorted(points):
        match = SAMPLE.fullmatch(where)
        result.setdefault(mode(match[1]), {})[int(match[2])] = printed(folder, where)
    return result


def gain_error(image_db, phase_error_deg):
    """I/Q gain error that, with the LO's phase error, gives the image; None where the phase alone gives more image."""
    ratio = 10 ** (-image_db / 20)
    cosine = math.cos(math.radians(phase_error_deg))
    discriminant = (cosine * (1 + ratio ** 2)) ** 2 - (1 - ratio ** 2) ** 2
    if discriminant <= 0:
        return None
    return (cosine * (1 + ratio ** 2) + math.sqrt(discriminant)) / (1 - ratio ** 2) - 1


def misses(row, numbers):
    return [number for number, value in numbers if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])]


def fit(samples, lsb):
    """Offset sigma, phase mean and sigma, rms gain error and the count of samples that the phase over-explains."""
    carrier = np.array([figures["carrier_dbc"] for figures in samples.values()])
    phase = np.array([figures["lo_phase_deg"] for figures in samples.values()])
    ideal = 270.0 if lsb else 90.0
    gains = [gain_error(figures["image_rejection_db"], figures["lo_phase_deg"] - ideal) for figures in samples.values()]
    over = sum(gain is None for gain in gains)
    gain_rms = 100 * math.sqrt(np.mean([(gain or 0.0) ** 2 for gain in gains]))
    offset = BASEBAND_MV * math.sqrt(np.mean(10 ** (carrier / 10)) / 2)
    return offset, phase.mean() - ideal, phase.std(ddof=1), gain_rms, over


def main(argv):
    if len(argv) != 5:
        print("usage: mismatch.py RUN COMMAND LOWER_RUN LOWER_COMMAND", file=sys.stderr)
        return 2
    folder, command, lower_folder, lower_command = Path(argv[1]), argv[2], Path(argv[3]), argv[4]
    try:
        found = values(folder)
        lower_found = values(lower_folder)
        modes = samples_by_mode(folder, found)
        lower_modes = samples_by_mode(lower_folder, lower_found)
    except (OSError, RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    rows = sample_rows()
    counts = {len(found.get(row["name"], {})) for row in rows}
    if not found or len(counts) != 1:
        print(f"error: the run holds {sorted(counts)} samples per mismatch row; every row needs the same count", file=sys.stderr)
        return 1
    total = counts.pop()
    if set(lower_modes) != {(1, 1)}:
        print(f"error: {lower_folder} holds the modes {sorted(lower_modes)}, not band 1 in the lower sideband alone", file=sys.stderr)
        return 1
    modes[(1, 1)] = lower_modes[(1, 1)]
    wrong = {MODE_NAMES[key]: len(modes.get(key, {})) for key in MODES if len(modes.get(key, {})) != total}
    if wrong:
        print(f"error: the runs hold {wrong} samples for these band and sideband modes, not {total}", file=sys.stderr)
        return 1

    # run B borrows the limits of the band-0 rows
    figures = {row["name"]: row for row in rows}
    table = [(row, found[row["name"]], "A") for row in rows]
    for name, label in (("image_suppression_mismatch_lsb", "image"), ("carrier_feedthrough_mismatch", "carrier")):
        row = dict(figures[name], name=f"{label}, band 1, lower sideband", stretch=False)
        table.append((row, lower_found[name], "B"))
    netlists = {source(folder, figures[name], entry) for name, samples in found.items() if name in figures
                for _, entry in samples.values()}
    lines = [
        f"Generated by `make mismatch` (doc/mismatch.py) from two runs, {total} fixed seeds at tt each, "
        f"on the {' and '.join(sorted(netlists))}. Run A is `{command}`, which runs every mismatch row of the "
        f"configuration. Run B is `{lower_command}`, band 1 in the lower sideband, which no row covers, so its image and "
        "carrier are judged here against the limits of `image_suppression_mismatch_lsb` and "
        f"`carrier_feedthrough_mismatch`. Samples 1 to {SIGNED_OFF} are the seeds "
        "of the signed-off mismatch rows. The kit draws mismatch in instance order, so a seed gives the same part in "
        "every mode of one netlist.",
        "",
        "| Row | Run | Limit | Worst | Worst 10 % | Median | Best 10 % | Best | Samples missing | Of 1 to 16 missing |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row, samples, run in table:
        numbers = sorted(samples.items())
        data = np.array([value for _, (value, _) in numbers])
        worse = "min" in row
        order = np.sort(data) if worse else np.sort(data)[::-1]
        limit = f"at least {row['min']:g}" if worse else f"at most {row['max']:g}"
        missed = misses(row, [(number, value) for number, (value, _) in numbers])
        early = [number for number in missed if number <= SIGNED_OFF]
        quantile = lambda share: np.quantile(data, share if worse else 1 - share)
        stretch = " (stretch)" if row.get("stretch") else ""
        name = f"`{row['name']}`" if run == "A" else row["name"]
        lines.append(
            f"| {name}{stretch} | {run} | {limit} {row.get('unit', '')} | {order[0]:.2f} | {quantile(0.1):.2f} | "
            f"{np.median(data):.2f} | {quantile(0.9):.2f} | {order[-1]:.2f} | {len(missed)} of {total} | "
            f"{len(early)} of {min(total, SIGNED_OFF)} |")

    lines += [
        "",
        "Each mode's spread is fitted from the figures that the ssb bench prints for every sample. The input offset "
        f"sigma per channel takes the carrier as the root-sum of the I and Q offsets over the {BASEBAND_MV:.0f} mV "
        "baseband. The I/Q phase is the mean lag of the Q LO's zero crossings behind the I LO's, rising and falling, "
        "in the ssb window (`lo_phase_deg`, as the divider bench measures it), less 90 degrees in the upper sideband "
        "and 270 degrees in the lower one. The gain error of each sample is the "
        "one that, with that phase error, gives the sample's image suppression, and its root-mean-square holds any "
        "phase error that arises outside the LO. Where the LO's phase error alone gives more image than was measured, "
        "the sample's gain error counts as zero. The plan allows 0.5 degree and 0.5 % sigma.",
        "",
        "| Band | Sideband | Run | Input offset sigma (mV) | I/Q phase mean (deg) | I/Q phase sigma (deg) | "
        "I/Q gain error, rms (%) | Samples with the phase alone over the image |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for key in MODES:
        offset, mean, sigma, gain, over = fit(modes[key], key[1])
        band, side = MODE_NAMES[key]
        lines.append(f"| {band} | {side} | {'B' if key == (1, 1) else 'A'} | {offset:.2f} | {mean:+.3f} | {sigma:.3f} | "
                     f"{gain:.3f} | {over} of {total} |")

    lines += [
        "",
        "| Sample | " + " | ".join(f"`{row['name']}`" if run == "A" else f"{row['name']} (B)" for row, _, run in table)
        + " | " + " | ".join(f"LO phase, band {MODE_NAMES[key][0]}, {MODE_NAMES[key][1]} ({'B' if key == (1, 1) else 'A'})"
                             for key in MODES) + " |",
        "|---|" + "---|" * (len(table) + len(MODES)),
    ]
    for number in range(1, total + 1):
        cells = []
        for row, samples, _ in table:
            value = samples.get(number)
            mark = " (missed)" if value and misses(row, [(number, value[0])]) else ""
            cells.append(f"{value[0]:.2f}{mark}" if value else "no value")
        for key in MODES:
            entry = modes[key].get(number)
            cells.append(f"{entry['lo_phase_deg']:.3f}" if entry else "no value")
        lines.append(f"| {number} | " + " | ".join(cells) + " |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
