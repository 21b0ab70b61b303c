import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import compression

CASES = Path(__file__).parent / "cases" / "compression"


def test_compression_point_by_interpolation():
    assert compression.compression_point([0.1, 0.2, 0.3], [1.0, 0.5, -0.5]) == pytest.approx(0.25)
    assert compression.compression_point([0.1, 0.2, 0.3], [1.0, 0.9, 0.6]) is None


def test_crossing_needs_a_rise_through_the_level():
    assert compression.crossing([0.1, 0.2, 0.3], [-50.0, -44.0, -36.0], -40.0) == pytest.approx(0.25)
    assert compression.crossing([0.1, 0.2], [-36.0, -38.0], -40.0) is None


def test_known_sweep_and_a_gap(capsys):
    assert compression.main(["compression.py", str(CASES), "sweep it", "0.1,0.2,0.3", "tt,slow"]) == 0
    text = capsys.readouterr().out
    assert "| tt | 250 | 250 |" in text
    assert "| slow | no value, the sweep has a gap | no value |" in text
    assert "| 300 | -0.500 | -1.500 | 55.00 | -36.00 |" in text
    assert "lacks image_rejection_db, cim3_dbc" in text
    assert "`sweep it`" in text


def test_corner_without_runs_is_listed(capsys):
    assert compression.main(["compression.py", str(CASES), "c", "0.1,0.2", "fast"]) == 0
    text = capsys.readouterr().out
    assert "| fast | no value, the sweep has a gap | no value |" in text
    assert "fast, 0.1 V: 0 runs at fast with 0.1 V, not one" in text


def test_garbled_amplitudes_are_refused():
    assert compression.main(["compression.py", str(CASES), "c", "0.1,x", "tt"]) == 2
