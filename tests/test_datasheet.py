import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
from datasheet import InputError, clock_duty, compression_sweep, duty_range, noise

CASES = Path(__file__).parent / "cases" / "datasheet"
NOISE = [41.2, 38.7, 36.5, 54.8]


def test_duty_span_interpolates_and_skips_failed_runs():
    points, failed, command, source = clock_duty(CASES / "duty_known.md")
    assert failed == ["51.5"]
    assert command.startswith("signoff sim")
    assert source.startswith("extracted core")
    (low, low_bounded), (high, high_bounded) = duty_range(points, 28)
    assert low == pytest.approx(49.5 - 0.5 * 12 / 14) and low_bounded
    assert high == pytest.approx(51.2) and high_bounded
    (low, _), (high, _) = duty_range(points, 35)
    assert (low, high) == pytest.approx((49.5 - 0.5 * 5 / 14, 50.75))


def test_duty_span_open_at_the_end_of_the_sweep():
    points = np.array([[48, 30], [50, 90], [52, 10]])
    (low, low_bounded), (high, high_bounded) = duty_range(points, 28)
    assert (low, low_bounded) == (48, False)
    assert high == pytest.approx(50 + 2 * 62 / 80) and high_bounded
    assert duty_range(points, 95) is None


def test_noise_from_a_table_leaves_out_contributors():
    figures, command = noise(CASES / "noise_table.md")
    assert [value for _, value, _, _ in figures] == NOISE
    assert all(source.startswith("extracted core") for _, _, _, source in figures)
    assert command == "signoff sim signoff/awaiq.toml noise --corner tt"


def test_noise_from_name_value_lines():
    figures, _ = noise(CASES / "noise_lines.md")
    assert [value for _, value, _, _ in figures] == NOISE
    assert all(source == "schematic" for _, _, _, source in figures)


def test_noise_missing_or_doubled_figure_fails(tmp_path):
    text = (CASES / "noise_table.md").read_text()
    short = tmp_path / "short.md"
    short.write_text(text.replace("| Output noise density at 1025 MHz | 38.7 | nV/sqrt(Hz) |\n", ""))
    with pytest.raises(InputError, match="1025 MHz"):
        noise(short)
    doubled = tmp_path / "doubled.md"
    doubled.write_text(text + "\noutput_density_25mhz_nv = 40.0\n")
    with pytest.raises(InputError, match="several values"):
        noise(doubled)


def test_missing_documents_fail(tmp_path):
    with pytest.raises(InputError, match="missing input"):
        clock_duty(tmp_path / "clock_duty.md")
    with pytest.raises(InputError, match="missing input"):
        noise(tmp_path / "noise.md")



def swept_document(tmp_path, capsys, corners):
    """A compression document written by doc/compression.py from the sweep records in tests/cases."""
    import compression
    command = f"signoff sim signoff/awaiq.toml ssb --corner {corners} --at bbamp=0.1,0.2,0.3"
    assert compression.main(["compression.py", str(CASES.parent / "compression"), command, "0.1,0.2,0.3", corners]) == 0
    path = tmp_path / "compression.md"
    path.write_text(capsys.readouterr().out)
    return path


def test_compression_sweep_points_and_curves(tmp_path, capsys):
    command, source, points, curves = compression_sweep(swept_document(tmp_path, capsys, "tt"))
    assert command.startswith("signoff sim signoff/awaiq.toml ssb")
    assert source.startswith("extracted core")
    assert points == {"tt": (250.0, False)}
    assert curves["tt"].tolist() == [[100, 1.0, -50.0], [200, 0.5, -44.0], [300, -0.5, -36.0]]


def test_compression_sweep_with_a_gap_fails(tmp_path, capsys):
    with pytest.raises(InputError, match="no compression point at slow"):
        compression_sweep(swept_document(tmp_path, capsys, "tt,slow"))
