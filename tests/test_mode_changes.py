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
