import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/merge"


def merge(fingers, schematic=CASE / "pair.sp", cell="pair"):
    return subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(fingers), str(schematic), cell],
                          capture_output=True, text=True)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            found[(words[2], words[5])] = dict(word.split("=") for word in words[6:]) | {"nodes": words[1:5]}
    return found


def test_fingers_merge_with_their_count_and_areas():
    done = merge(CASE / "fingers.spice")
    assert done.returncode == 0, done.stderr
    merged = devices(done.stdout)
    assert len(merged) == 2
    pair = merged[("in", "sky130_fd_pr__nfet_01v8_lvt")]
    assert pair["nf"] == "3" and float(pair["w"]) == pytest.approx(6.0)
    drain, _, source, _ = pair["nodes"]
    areas = {drain: float(pair["ad"]), source: float(pair["as"])}
    assert areas == {"out": pytest.approx(1.5), "tail": pytest.approx(0.75)}


def test_dummy_dropped_and_every_capacitor_kept():
    done = merge(CASE / "fingers.spice")
    lines = done.stdout.splitlines()
    assert not any(line.split()[1:4] == ["vss", "vss", "vss"] for line in lines if line.startswith("XM"))
    capacitors = sorted(line.split()[3] for line in lines if line.startswith("C"))
    assert capacitors == ["0.75f", "12.5f", "3.1f"]
    assert any("res_high_po" in line for line in lines)


def test_port_order_is_the_schematic_order():
    done = merge(CASE / "fingers.spice")
    assert ".subckt pair vss in out bias" in done.stdout


def test_missing_port_fails(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text((CASE / "fingers.spice").read_text().replace(".subckt pair out in bias vss", ".subckt pair out in vss"))
    done = merge(short)
    assert done.returncode != 0 and "bias" in done.stderr
