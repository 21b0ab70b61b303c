import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import mode_changes

CASES = Path(__file__).parent / "cases" / "modes"


def test_known_case_is_tabled_and_met(capsys):
    assert mode_changes.main(["mode_changes.py", str(CASES), "band_0_to_1=make it"]) == 0
    text = capsys.readouterr().out
    assert "| band 0 to band 1 | 1.200 | 1.150 | -0.050 | 61.30 | 45.10 | yes |" in text
    assert "Missed: none." in text
    assert "`make it`" in text


def test_missing_figure_and_missing_run_are_listed(capsys):
    assert mode_changes.main(["mode_changes.py", str(CASES), "upper_to_lower=a", "band_1_to_0=b"]) == 0
    text = capsys.readouterr().out
    assert "lacks wanted_margin_db" in text
    assert "band 1 to band 0: " in text and "holds 0 tt runs" in text
    assert "| upper to lower sideband, band 0 | no run |" in text


def test_unknown_case_is_refused():
    assert mode_changes.main(["mode_changes.py", str(CASES), "sideways=c"]) == 2


def test_power_up_samples_are_tabled_and_a_miss_is_listed(capsys):
    assert mode_changes.main(["mode_changes.py", str(CASES), "band_0_to_1=a", "powerup_samples=b"]) == 0
    text = capsys.readouterr().out
    assert "| 1 | 1.030 | 1.010 | -0.020 | 41.70 | 41.70 | yes |" in text
    assert "| 2 | 1.030 | -0.470 | -1.500 | 22.40 | 22.40 | no |" in text
    assert "Missed: power-up, sample 2." in text
    assert "- power-up on mismatch samples: `b`" in text


def test_a_single_power_up_sample_is_not_enough(tmp_path, capsys):
    (tmp_path / "powerup_samples").symlink_to(CASES / "powerup_one_sample")
    assert mode_changes.main(["mode_changes.py", str(tmp_path), "powerup_samples=c"]) == 0
    text = capsys.readouterr().out
    assert "holds 1 sample runs, fewer than 2" in text
    assert "| no run | | | | | | no |" in text
