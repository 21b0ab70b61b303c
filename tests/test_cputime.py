import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import cputime

CASES = Path(__file__).parent / "cases" / "cputime"


def test_sum_leaves_out_script_logs(capsys):
    assert cputime.main(["cputime.py", str(CASES / "good/spec/ssb/tt"), str(CASES / "good")]) == 0
    text = capsys.readouterr().out
    assert "| good | 2 | 48 | 3 |" in text
    assert "| all | 2 | 48 | 3 |" in text
    assert "16.0 s each" in text


def test_run_without_analysis_time_fails(capsys):
    assert cputime.main(["cputime.py", str(CASES / "good/spec/ssb/tt"), str(CASES / "bad")]) == 1
    assert "no ngspice log" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys):
    assert cputime.main(["cputime.py", str(CASES / "good/spec/ssb/tt"), str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().err
