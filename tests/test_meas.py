import math
from pathlib import Path

import pytest

from meas.record import RecordError, read
from meas.sideband import ripple, ssb, worst

CASES = Path(__file__).parent / "cases"
WINDOW = (40e-9, 80e-9)


def ssb_of(name):
    return ssb(read(CASES / name, ["out", "bbi", "idd"]), *WINDOW)


def test_known_image_ratio():
    figures = ssb_of("ssb_known.txt")
    assert figures["image_rejection_db"] == pytest.approx(30.0, abs=0.05)
    assert figures["carrier_dbc"] == pytest.approx(-35.0, abs=0.05)
    assert figures["cim3_dbc"] == pytest.approx(-50.0, abs=0.2)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.22 / 0.2), abs=0.02)
    assert figures["wanted_margin_db"] == pytest.approx(30.0, abs=0.05)
    assert figures["idd_ma"] == pytest.approx(9.5, abs=0.01)


def test_swapped_iq_flips_image_sign():
    figures = ssb_of("ssb_swapped.txt")
    assert figures["image_rejection_db"] == pytest.approx(-30.0, abs=0.05)
    assert figures["wanted_margin_db"] < 0


@pytest.mark.parametrize("values", [[31.2, 28.4, 35.0], [35.0, 28.4, 31.2]])
def test_worst_image_in_either_order(values):
    assert worst(values, smaller_is_worse=True) == 28.4


@pytest.mark.parametrize("values", [[-31.0, -27.5, -40.0], [-40.0, -27.5, -31.0]])
def test_worst_carrier_in_either_order(values):
    assert worst(values, smaller_is_worse=False) == -27.5


def test_worst_needs_finite_values():
    with pytest.raises(RecordError):
        worst([30.0, float("nan")], smaller_is_worse=True)


@pytest.mark.parametrize("name", ["ssb_truncated.txt", "ssb_nan.txt", "ssb_backwards.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(RecordError):
        ssb_of(name)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("time out\n0 0\n1e-9 1\n")
    with pytest.raises(RecordError):
        read(path, ["out", "bbi"])


def test_ripple_spur_known():
    figures = ripple(read(CASES / "ripple_known.txt", ["out"]), (40e-9, 120e-9), (140e-9, 220e-9))
    assert figures["spur_dbc"] == pytest.approx(-45.0, abs=0.1)
    assert figures["spur_mhz"] in (962.5, 1087.5)
    assert figures["wanted_phase_shift_deg"] < 1


def test_ripple_inverted_second_window_fails():
    with pytest.raises(RecordError):
        ripple(read(CASES / "ripple_inverted.txt", ["out"]), (40e-9, 120e-9), (140e-9, 220e-9))


def test_ssb_command_prints_every_figure(capsys):
    from meas import ssb as command

    assert command.main(["ssb", str(CASES / "ssb_known.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"gain_db", "image_rejection_db", "carrier_dbc", "cim3_dbc", "wanted_margin_db", "idd_ma"}


def test_ssb_command_fails_on_a_short_record(capsys):
    from meas import ssb as command

    assert command.main(["ssb", str(CASES / "ssb_truncated.txt")]) != 0
    assert capsys.readouterr().out == ""


def test_cpu_time_sums_every_analysis():
    from meas.cputime import seconds

    log = "Total analysis time (seconds) = 1.5\nother\nTotal analysis time (seconds) = 0.25\n"
    assert seconds(log) == pytest.approx(1.75)


def test_cpu_time_needs_the_report():
    from meas.cputime import seconds

    with pytest.raises(ValueError):
        seconds("No. of Data Rows : 508\n")
