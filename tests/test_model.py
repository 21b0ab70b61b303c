import cmath
import math

import pytest

from model.simulate import PARAMETERS, ModelError, icarus, parse, simulate, values_of

# negative and exponent values on purpose, to show that both simulators take them
GIVEN = {
    "GM": 8.5e-05,
    "ZC": 5800.0,
    "C3": -0.8,
    "GAIN_ERROR": 0.02,
    "PHASE_ERROR_DEG": -1.5,
    "OFFSET_I": 0.0025,
    "OFFSET_Q": -0.00175,
    "AM": 0.35,
    "PM": -0.8,
}
NOMINAL = 0.2


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, simulate(GIVEN, folder)


def tones(amplitude, gain_error=GIVEN["GAIN_ERROR"], phase_error_deg=GIVEN["PHASE_ERROR_DEG"], c3=GIVEN["C3"]):
    """Wanted, image, carrier and -3w phasors of the envelope, from the Fourier series of the cubic."""
    scale = GIVEN["GM"] * GIVEN["ZC"]
    rotation = (1 + gain_error) * cmath.exp(-1j * math.radians(phase_error_deg))

    def fundamental(offset):
        return amplitude * (1 + c3 * (0.75 * amplitude**2 + 3 * offset**2))

    def mean(offset):
        return offset + c3 * (offset**3 + 1.5 * offset * amplitude**2)

    fundamental_i, fundamental_q = fundamental(GIVEN["OFFSET_I"]), fundamental(GIVEN["OFFSET_Q"])
    return (
        scale * (fundamental_i + rotation * fundamental_q),
        scale * (fundamental_i - rotation * fundamental_q),
        2 * scale * (mean(GIVEN["OFFSET_I"]) + 1j * rotation * mean(GIVEN["OFFSET_Q"])),
        scale * c3 * amplitude**3 / 4 * (1 + rotation),
    )


def db(ratio):
    return 20 * math.log10(ratio)


def textbook_image_rejection_db(gain_error, phase_error_deg):
    rotation = (1 + gain_error) * cmath.exp(-1j * math.radians(phase_error_deg))
    return 10 * math.log10(abs(1 + rotation) ** 2 / abs(1 - rotation) ** 2)


def table(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by model/simulate.py")
    return lines[1].split(","), [[float(word) for word in line.split(",")] for line in lines[2:]]


def test_nominal_figures(run):
    _, figures = run
    wanted, image, carrier, cim3 = tones(NOMINAL)
    assert figures["gain_db"] == pytest.approx(db(abs(wanted) / NOMINAL), abs=1e-6)
    assert figures["image_rejection_db"] == pytest.approx(db(abs(wanted) / abs(image)), abs=1e-6)
    assert figures["carrier_dbc"] == pytest.approx(db(abs(carrier) / abs(wanted)), abs=1e-6)
    assert figures["cim3_dbc"] == pytest.approx(db(abs(cim3) / abs(wanted)), abs=1e-6)


def test_carrier_follows_phase_sign():
    # with both offsets on, the carrier tells exp(-j phi) from exp(+j phi)
    _, _, carrier, _ = tones(NOMINAL)
    _, _, mirrored, _ = tones(NOMINAL, phase_error_deg=-GIVEN["PHASE_ERROR_DEG"])
    assert abs(db(abs(carrier) / abs(mirrored))) > 0.1


def test_compression_sweep(run):
    folder, figures = run
    header, rows = table(folder / "compression.csv")
    assert header == ["amplitude_mv", "gain_db", "cim3_dbc"]
    assert [row[0] for row in rows] == list(range(50, 801, 25))
    for amplitude_mv, gain_db, cim3_dbc in rows:
        wanted, _, _, cim3 = tones(amplitude_mv / 1000)
        assert gain_db == pytest.approx(db(abs(wanted) / (amplitude_mv / 1000)), abs=1e-6)
        assert cim3_dbc == pytest.approx(db(abs(cim3) / abs(wanted)), abs=1e-6)


def test_ip1db_of_the_cubic(run):
    folder, figures = run
    _, rows = table(folder / "compression.csv")
    small = db(abs(tones(0.001)[0]) / 0.001)
    previous = (1.0, small)
    for amplitude_mv, gain_db, _ in rows:
        if gain_db <= small - 1:
            break
        previous = (amplitude_mv, gain_db)
    interpolated = previous[0] + (amplitude_mv - previous[0]) * (small - 1 - previous[1]) / (gain_db - previous[1])
    assert figures["ip1db_beyond_sweep"] == 0
    assert figures["small_signal_gain_db"] == pytest.approx(small, abs=1e-6)
    assert figures["ip1db_mv"] == pytest.approx(interpolated, abs=1e-6)
    assert figures["ip1db_mv"] == pytest.approx(1000 * math.sqrt(0.145 / abs(GIVEN["C3"])), abs=1.0)


def test_ip1db_beyond_sweep(tmp_path):
    # C3 = -0.1 puts the 1 dB point near 1.2 V, past the sweep
    result = icarus(values_of(dict(GIVEN, C3=-0.1)), tmp_path / "icarus")
    assert result["figure"]["ip1db_beyond_sweep"] == 1
    assert result["figure"]["ip1db_mv"] == 800


def test_image_grid(run):
    folder, _ = run
    header, rows = table(folder / "image.csv")
    assert header == ["gain_error_pct", "phase_error_deg", "image_rejection_db"]
    assert len(rows) == 121
    for gain_error_pct, phase_error_deg, image_rejection_db in rows:
        wanted, image, _, _ = tones(NOMINAL, gain_error_pct / 100, phase_error_deg)
        assert image_rejection_db == pytest.approx(db(abs(wanted) / abs(image)), abs=1e-6)
        if (gain_error_pct, phase_error_deg) != (0, 0):
            # offsets and compression move the textbook figure by less than 0.01 dB
            textbook = textbook_image_rejection_db(gain_error_pct / 100, phase_error_deg)
            assert image_rejection_db == pytest.approx(textbook, abs=0.01)


def test_image_against_phase(run):
    folder, _ = run
    header, rows = table(folder / "image_phase.csv")
    assert header == ["phase_error_deg", "image_rejection_db"]
    assert [row[0] for row in rows] == [0.25 * step for step in range(-20, 21)]
    for phase_error_deg, image_rejection_db in rows:
        wanted, image, _, _ = tones(NOMINAL, 0.0, phase_error_deg)
        assert image_rejection_db == pytest.approx(db(abs(wanted) / abs(image)), abs=1e-6)
    assert rows[-1][1] == pytest.approx(db(1 / math.tan(math.radians(2.5))), abs=0.01)


def test_ripple_spur(run):
    _, figures = run

    # the 20 mV square switches the envelope between two levels, 100 ps edges
    def level(dvdd):
        return (1 + GIVEN["AM"] * dvdd) * cmath.exp(1j * GIVEN["PM"] * dvdd)

    edges = math.sin(math.pi * 100 / 16000) / (math.pi * 100 / 16000)
    first_harmonic = abs(level(0.01) - level(-0.01)) / math.pi * edges
    assert figures["ripple_spur_dbc"] == pytest.approx(db(first_harmonic), abs=0.005)
    assert figures["ripple_spur_mhz"] in (-37.5, 87.5)


def test_simulators_agree(run):
    _, figures = run
    assert 0 <= figures["simulators_max_difference_db"] < 1e-9


def test_parameters_reach_both_simulators(run):
    folder, _ = run
    for simulator in ("verilator", "icarus"):
        log = folder / simulator / "run.log"
        assert parse(log.read_text(), log)["parameter"] == GIVEN


@pytest.mark.parametrize("name", PARAMETERS)
def test_missing_parameter_fails(name, tmp_path):
    given = dict(GIVEN)
    del given[name]
    with pytest.raises(ModelError, match=name):
        simulate(given, tmp_path)


@pytest.mark.parametrize("change", [{"AM": float("nan")}, {"PM": float("inf")}, {"ZC": "ten"}, {"GAIN": 0.01}])
def test_bad_parameter_fails(change, tmp_path):
    with pytest.raises(ModelError):
        simulate(dict(GIVEN, **change), tmp_path)


def garble(text, how):
    lines = text.splitlines()
    if how == "truncated":
        lines = lines[: len(lines) // 2]
    elif how == "no end":
        lines = [line for line in lines if line != "awaiq_model_tb end"]
    elif how == "missing point":
        lines.remove(next(line for line in lines if line.startswith("compression 425 ")))
    elif how == "missing figure":
        lines = [line for line in lines if not line.startswith("figure carrier_dbc ")]
    elif how == "twice":
        lines.insert(-1, next(line for line in lines if line.startswith("figure gain_db ")))
    elif how == "nan":
        lines = ["figure cim3_dbc nan" if line.startswith("figure cim3_dbc ") else line for line in lines]
    elif how == "stray":
        lines.insert(3, "warning: something else")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["truncated", "no end", "missing point", "missing figure", "twice", "nan", "stray"])
def test_garbled_output_fails(run, how):
    folder, _ = run
    log = folder / "icarus" / "run.log"
    text = log.read_text()
    parse(text, log)
    with pytest.raises(ModelError, match="run.log"):
        parse(garble(text, how), log)
