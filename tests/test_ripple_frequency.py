import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
from ripple_frequency import InputError, main, sweep, table

KNOWN = Path(__file__).parent / "cases" / "ripple_frequency" / "known"
FREQUENCIES = [62.5e6, 250e6]
CORNERS = ["tt", "slow"]


def copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(KNOWN, folder)
    return folder


def test_known_sweep_with_a_failed_run():
    points, failed, origins = sweep(KNOWN, FREQUENCIES, CORNERS)
    assert points == {("tt", 62.5e6): {"spur_dbc": -51.6, "spur_mhz": 962.5},
                      ("tt", 250e6): {"spur_dbc": -39.5, "spur_mhz": 1275.0},
                      ("slow", 62.5e6): {"spur_dbc": -47.74, "spur_mhz": 1087.5}}
    assert failed == {("slow", 250e6): "Error: no such vector out"}
    assert origins == {"extracted core, other blocks schematic"}
    text = table(points, failed, origins, "signoff sim signoff/awaiq.toml ripple", FREQUENCIES, CORNERS)
    assert "`signoff sim signoff/awaiq.toml ripple`" in text.splitlines()[0]
    assert "| 62.5 | -51.60 | 962.5 | -47.74 | 1087.5 |" in text
    assert "| 250 | -39.50 (over -40) | 1275 | failed |  |" in text
    assert "- slow at 250 MHz: Error: no such vector out" in text


def test_run_missing_from_the_sweep_is_listed(capsys):
    assert main(["ripple_frequency.py", str(KNOWN), "command", "62.5e6,10e6", "tt"]) == 0
    assert "- tt at 10 MHz: no run folder" in capsys.readouterr().out


def test_garbled_value_fails(tmp_path):
    folder = copy(tmp_path)
    values = folder / "spec/values.csv"
    values.write_text(values.read_text().replace("-47.74", "-47.7.4"))
    with pytest.raises(InputError, match="not a number"):
        sweep(folder, FREQUENCIES, CORNERS)
    assert main(["ripple_frequency.py", str(folder), "command", "62.5e6,250e6", "tt,slow"]) == 1


def test_missing_or_disagreeing_post_log_fails(tmp_path):
    folder = copy(tmp_path)
    log = folder / "spec/ripple/tt_ripfreq_250000000.0/post.log"
    log.write_text(log.read_text().replace("spur_dbc = -39.5", "spur_dbc = -41.5"))
    with pytest.raises(InputError, match="against -39.5"):
        sweep(folder, FREQUENCIES, CORNERS)
    log.unlink()
    with pytest.raises(InputError, match="missing input"):
        sweep(folder, FREQUENCIES, CORNERS)


def test_missing_values_fail(tmp_path):
    with pytest.raises(InputError, match="missing input"):
        sweep(tmp_path, FREQUENCIES, CORNERS)
