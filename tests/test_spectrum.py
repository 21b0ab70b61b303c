import pytest

from meas.record import RecordError, read
from meas.sideband import MODE_COLUMNS
from meas.spectrum import main, spectrum

from test_meas import CASES, WINDOW


def levels_of(name):
    bins, levels = spectrum(read(CASES / name, ["out", *MODE_COLUMNS]), *WINDOW)
    return dict(zip((bins / 1e6).round(3), levels))


def test_known_tones_relative_to_wanted():
    levels = levels_of("ssb_known.txt")
    assert min(levels) == 500 and max(levels) == 1500
    assert levels[1025] == pytest.approx(0.0, abs=1e-9)
    assert levels[975] == pytest.approx(-30.0, abs=0.05)
    assert levels[1000] == pytest.approx(-35.0, abs=0.05)
    assert levels[925] == pytest.approx(-50.0, abs=0.2)


def test_band1_span_and_wanted():
    levels = levels_of("ssb_band1_known.txt")
    assert min(levels) == 250 and max(levels) == 750
    assert levels[525] == pytest.approx(0.0, abs=1e-9)
    assert levels[475] == pytest.approx(-30.0, abs=0.05)


def test_swapped_record_puts_the_image_above_the_wanted_bin():
    levels = levels_of("ssb_swapped.txt")
    assert levels[975] == pytest.approx(30.0, abs=0.05)


def test_truncated_record_fails():
    with pytest.raises(RecordError):
        levels_of("ssb_truncated.txt")


def test_command_writes_a_table(tmp_path):
    output = tmp_path / "spectrum.txt"
    assert main(["spectrum", str(CASES / "ssb_known.txt"), str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[0] == "frequency_mhz level_dbc"
    assert len(lines) == 1 + 41
    assert main(["spectrum", str(CASES / "ssb_truncated.txt"), str(tmp_path / "bad.txt")]) == 1
