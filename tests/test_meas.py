import math
from pathlib import Path

import pytest

from meas.record import RecordError, read
from meas.sideband import RIPPLE_COLUMNS, lo_phase, ripple, ssb, worst
from meas.ssb import COLUMNS, LO_COLUMNS

CASES = Path(__file__).parent / "cases"
WINDOW = (40e-9, 80e-9)


def ssb_of(name):
    return ssb(read(CASES / name, COLUMNS), *WINDOW)


def lo_phase_of(name):
    return lo_phase(read(CASES / name, [*LO_COLUMNS, "band_pin", "lsb_pin"]), *WINDOW)["lo_phase_deg"]


def ripple_of(name):
    return ripple(read(CASES / name, RIPPLE_COLUMNS))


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


def test_band1_known_image_ratio():
    figures = ssb_of("ssb_band1_known.txt")
    assert figures["image_rejection_db"] == pytest.approx(30.0, abs=0.05)
    assert figures["carrier_dbc"] == pytest.approx(-35.0, abs=0.05)
    assert figures["cim3_dbc"] == pytest.approx(-50.0, abs=0.2)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.22 / 0.2), abs=0.02)


def test_band1_swapped_iq_flips_image_sign():
    figures = ssb_of("ssb_band1_swapped.txt")
    assert figures["image_rejection_db"] == pytest.approx(-30.0, abs=0.05)
    assert figures["wanted_margin_db"] < 0


def test_band0_record_read_as_band1_fails_its_figures():
    record = read(CASES / "ssb_known.txt", COLUMNS)
    record["band_pin"][:] = 1
    figures = ssb(record, *WINDOW)
    assert figures["wanted_margin_db"] < 0


def test_lower_sideband_known_image_ratio():
    figures = ssb_of("ssb_lsb_known.txt")
    assert figures["image_rejection_db"] == pytest.approx(30.0, abs=0.05)
    assert figures["cim3_dbc"] == pytest.approx(-50.0, abs=0.2)
    assert figures["wanted_margin_db"] == pytest.approx(30.0, abs=0.05)


def test_mode_pin_must_be_a_level(tmp_path):
    record = read(CASES / "ssb_known.txt", COLUMNS)
    record["band_pin"][:] = 0.5
    with pytest.raises(RecordError):
        ssb(record, *WINDOW)


@pytest.mark.parametrize("name, lag", [("ssb_known.txt", 91.0), ("ssb_band1_known.txt", 91.0),
                                       ("ssb_lsb_known.txt", 269.0), ("ssb_band1_lsb_known.txt", 268.5)])
def test_lo_phase_known(name, lag):
    assert lo_phase_of(name) == pytest.approx(lag, abs=0.01)


def test_lo_phase_fails_without_a_q_lo():
    with pytest.raises(RecordError, match="lo_q crosses zero 0 times"):
        lo_phase_of("ssb_lo_missing.txt")


def test_lo_phase_fails_at_the_other_band():
    record = read(CASES / "ssb_known.txt", [*LO_COLUMNS, "band_pin", "lsb_pin"])
    record["band_pin"][:] = 1
    with pytest.raises(RecordError, match="crosses zero 40 times up .* at 500 MHz crosses 20 times"):
        lo_phase(record, *WINDOW)


def test_lo_phase_fails_on_a_short_record():
    with pytest.raises(RecordError):
        lo_phase_of("ssb_truncated.txt")


def test_ripple_spur_known():
    figures = ripple_of("ripple_known.txt")
    assert figures["spur_dbc"] == pytest.approx(-45.0, abs=0.1)
    assert figures["spur_mhz"] in (962.5, 1087.5)
    assert figures["wanted_phase_shift_deg"] < 1


def test_ripple_spur_known_at_250_mhz():
    figures = ripple_of("ripple_250mhz_known.txt")
    assert figures["spur_dbc"] == pytest.approx(-43.0, abs=0.1)
    assert figures["spur_mhz"] in (775.0, 1275.0)


def test_ripple_spur_known_at_band1():
    figures = ripple_of("ripple_band1_known.txt")
    assert figures["spur_dbc"] == pytest.approx(-47.0, abs=0.1)
    assert figures["spur_mhz"] in (400.0, 650.0)


def test_ripple_inverted_second_window_fails():
    with pytest.raises(RecordError):
        ripple_of("ripple_inverted.txt")


def test_ripple_window_longer_than_the_record_fails():
    with pytest.raises(RecordError, match="needs a coherent window of 200 ns"):
        ripple_of("ripple_10mhz_short.txt")


def test_ripple_without_a_common_period_fails():
    with pytest.raises(RecordError, match="no window is coherent"):
        ripple_of("ripple_incoherent.txt")


@pytest.mark.parametrize("frequency, window", [(10e6, 200e-9), (31.25e6, 160e-9), (62.5e6, 80e-9), (125e6, 80e-9), (250e6, 80e-9)])
def test_ripple_window_lengths(frequency, window):
    from meas.sideband import SHORTEST, common_period

    period = common_period(frequency)
    assert period * math.ceil(SHORTEST / period - 1e-9) == pytest.approx(window)


def test_ssb_command_prints_every_figure(capsys):
    from meas import ssb as command

    assert command.main(["ssb", str(CASES / "ssb_known.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"gain_db", "image_rejection_db", "carrier_dbc", "cim3_dbc", "wanted_margin_db", "idd_ma", "lo_phase_deg"}


def test_ssb_command_fails_without_the_mode_pins(tmp_path):
    from meas import ssb as command

    lines = (CASES / "ssb_known.txt").read_text().splitlines()
    keep = [index for index, name in enumerate(lines[0].split()) if not name.endswith("_pin")]
    path = tmp_path / "no_mode.txt"
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    assert command.main(["ssb", str(path)]) != 0


def test_ssb_command_fails_without_the_lo_lines(tmp_path):
    from meas import ssb as command

    lines = (CASES / "ssb_known.txt").read_text().splitlines()
    keep = [index for index, name in enumerate(lines[0].split()) if not name.startswith("lo_")]
    path = tmp_path / "no_lo.txt"
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    assert command.main(["ssb", str(path)]) != 0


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


def test_powerup_compares_with_its_reference():
    from meas.powerup import powerup

    figures = powerup(CASES / "powerup")
    assert figures["gain_change_db"] == pytest.approx(-0.5, abs=0.02)
    assert figures["image_rejection_db"] == pytest.approx(32.0, abs=0.05)
    assert figures["reference_gain_db"] == pytest.approx(20 * math.log10(0.22 / 0.2), abs=0.02)


def test_powerup_fails_without_its_window(tmp_path):
    from meas.powerup import powerup

    (tmp_path / "reference.txt").write_text((CASES / "powerup/reference.txt").read_text())
    lines = (CASES / "powerup/powerup.txt").read_text().splitlines()
    (tmp_path / "powerup.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(RecordError):
        powerup(tmp_path)
