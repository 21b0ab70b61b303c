"""Build and run the model's testbench in Verilator and Icarus Verilog and return its figures.

    python3 -m model.simulate FOLDER NAME=VALUE ...
"""

import math
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent
SOURCES = [MODEL / "awaiq_model.sv", MODEL / "awaiq_model_tb.sv"]
TOP = "awaiq_model_tb"
TIMEOUT_S = 600

PARAMETERS = ("GM", "ZC", "C3", "GAIN_ERROR", "PHASE_ERROR_DEG", "OFFSET_I", "OFFSET_Q", "AM", "PM")
DB_FIGURES = ("gain_db", "image_rejection_db", "carrier_dbc", "cim3_dbc", "small_signal_gain_db", "ripple_spur_dbc")
FIGURES = DB_FIGURES + ("ip1db_mv", "ip1db_beyond_sweep", "ripple_spur_mhz")
RETURNED = ("gain_db", "image_rejection_db", "carrier_dbc", "cim3_dbc", "ip1db_mv", "ip1db_beyond_sweep",
            "ripple_spur_dbc", "small_signal_gain_db", "ripple_spur_mhz")

SWEEP_MV = [float(mv) for mv in range(50, 801, 25)]
GRID = [(float(gain), float(phase)) for gain in range(-5, 6) for phase in range(-5, 6)]
CURVE_DEG = [0.25 * step for step in range(-20, 21)]
TABLES = ("compression.csv", "image.csv", "image_phase.csv")


class ModelError(Exception):
    """The model could not be built, run or read."""


def values_of(parameters):
    """The nine parameters as finite floats; any other name is refused."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"missing model parameter {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise ModelError(f"unknown model parameter {', '.join(unknown)}")
    values = {}
    for name in PARAMETERS:
        try:
            values[name] = float(parameters[name])
        except (TypeError, ValueError):
            raise ModelError(f"model parameter {name} is not a number: {parameters[name]!r}") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"model parameter {name} is not finite: {values[name]!r}")
    return values


def execute(command, log):
    """Run one command, keep its output in log and return it."""
    environment = dict(os.environ)

    # a make jobserver handed down from a caller would let Verilator's build run in parallel
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)

    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=environment, start_new_session=True)
    except OSError as error:
        raise ModelError(f"cannot start {command[0]}: {error}") from None
    try:
        output, _ = process.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log.write_text(output)
        raise ModelError(f"{Path(command[0]).name} ran longer than {TIMEOUT_S} s, see {log}") from None
    log.write_text(output)
    if process.returncode != 0:
        raise ModelError(f"{Path(command[0]).name} exited with {process.returncode}, see {log}")
    return output


def number(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


def parse(text, log):
    """Every result line between the testbench's begin and end lines; anything odd raises ModelError."""
    lines = text.splitlines()
    try:
        first = lines.index(f"{TOP} begin")
        last = lines.index(f"{TOP} end", first)
    except ValueError:
        raise ModelError(f"the testbench output is incomplete, see {log}") from None

    result = {"parameter": {}, "figure": {}, "compression": [], "image": [], "image_phase": []}
    for line_number, line in enumerate(lines[first + 1:last], first + 2):
        words = line.split()
        try:
            if len(words) == 3 and words[0] in ("parameter", "figure"):
                if words[1] in result[words[0]]:
                    raise ValueError(line)
                result[words[0]][words[1]] = number(words[2])
            elif len(words) == 4 and words[0] in ("compression", "image"):
                result[words[0]].append(tuple(number(word) for word in words[1:]))
            elif len(words) == 3 and words[0] == "image_phase":
                result["image_phase"].append(tuple(number(word) for word in words[1:]))
            else:
                raise ValueError(line)
        except ValueError:
            raise ModelError(f"line {line_number} of {log} is not a finite result: {line!r}") from None

    if sorted(result["parameter"]) != sorted(PARAMETERS):
        raise ModelError(f"the testbench did not print every parameter, see {log}")
    if sorted(result["figure"]) != sorted(FIGURES):
        raise ModelError(f"the testbench did not print every figure, see {log}")
    if result["figure"]["ip1db_beyond_sweep"] not in (0.0, 1.0) or result["figure"]["ip1db_mv"] <= 0:
        raise ModelError(f"the 1 dB compression point is garbled, see {log}")
    sweeps = [
        ("compression", [point[0] for point in result["compression"]], SWEEP_MV),
        ("image", [point[:2] for point in result["image"]], GRID),
        ("image_phase", [point[0] for point in result["image_phase"]], CURVE_DEG),
    ]
    for name, found, expected in sweeps:
        if len(found) != len(expected) or any(
                not math.isclose(a, b, abs_tol=1e-9) for a, b in zip(flat(found), flat(expected))):
            raise ModelError(f"the {name} sweep is not the expected set of points, see {log}")
    return result


def flat(points):
    for point in points:
        yield from point if isinstance(point, tuple) else (point,)


def check_parameters(result, values, log):
    """The simulator must have received every parameter as given."""
    for name, value in values.items():
        if not math.isclose(result["parameter"][name], value, rel_tol=1e-14):
            raise ModelError(f"{name} reached the testbench as {result['parameter'][name]!r}, not {value!r}, see {log}")


def verilator(values, directory):
    """Build and run the testbench in Verilator; parsed results."""
    shutil.rmtree(directory, ignore_errors=True)
    directory.mkdir(parents=True)
    build = directory / "build"
    command = ["verilator", "--binary", "-j", "1", "--top-module", TOP, "--Mdir", str(build), "-o", TOP]
    command += [f"-G{name}={value!r}" for name, value in values.items()]
    execute(command + [str(source) for source in SOURCES], directory / "build.log")
    log = directory / "run.log"
    result = parse(execute([str(build / TOP), "+verilator+quiet"], log), log)
    check_parameters(result, values, log)
    return result


def icarus(values, directory):
    """Compile and run the testbench in Icarus Verilog; parsed results."""
    shutil.rmtree(directory, ignore_errors=True)
    directory.mkdir(parents=True)
    compiled = directory / f"{TOP}.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(compiled)]
    command += [f"-P{TOP}.{name}={value!r}" for name, value in values.items()]
    execute(command + [str(source) for source in SOURCES], directory / "build.log")
    log = directory / "run.log"
    result = parse(execute(["vvp", "-n", str(compiled)], log), log)
    check_parameters(result, values, log)
    return result


def difference_db(first, second):
    """Largest difference between two runs over every dB figure and sweep point."""
    pairs = [(first["figure"][name], second["figure"][name]) for name in DB_FIGURES]
    pairs += [(20 * math.log10(first["figure"]["ip1db_mv"]), 20 * math.log10(second["figure"]["ip1db_mv"]))]
    for sweep, columns in (("compression", (1, 2)), ("image", (2,)), ("image_phase", (1,))):
        for one, other in zip(first[sweep], second[sweep]):
            pairs += [(one[column], other[column]) for column in columns]
    return max(abs(a - b) for a, b in pairs)


def write_tables(result, folder):
    tables = {
        "compression.csv": ("amplitude_mv,gain_db,cim3_dbc", result["compression"]),
        "image.csv": ("gain_error_pct,phase_error_deg,image_rejection_db", result["image"]),
        "image_phase.csv": ("phase_error_deg,image_rejection_db", result["image_phase"]),
    }
    for name, (header, rows) in tables.items():
        text = ["# written by model/simulate.py from the Verilator run", header]
        text += [",".join(f"{value:.12g}" for value in row) for row in rows]
        (folder / name).write_text("\n".join(text) + "\n")


def simulate(parameters, folder):
    """Figures of the model with the given parameters, from Verilator, checked against Icarus."""
    values = values_of(parameters)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in TABLES:
        (folder / name).unlink(missing_ok=True)

    first = verilator(values, folder / "verilator")
    second = icarus(values, folder / "icarus")
    write_tables(first, folder)

    figures = {name: first["figure"][name] for name in RETURNED}
    figures["ip1db_beyond_sweep"] = int(figures["ip1db_beyond_sweep"])
    figures["simulators_max_difference_db"] = difference_db(first, second)
    return figures


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m model.simulate FOLDER NAME=VALUE ...", file=sys.stderr)
        return 2
    parameters = {}
    for argument in argv[2:]:
        name, equals, value = argument.partition("=")
        if not equals:
            print(f"error: {argument!r} is not NAME=VALUE", file=sys.stderr)
            return 2
        if name in parameters:
            print(f"error: {name} is given twice", file=sys.stderr)
            return 2
        parameters[name] = value
    try:
        figures = simulate(parameters, Path(argv[1]))
    except ModelError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
