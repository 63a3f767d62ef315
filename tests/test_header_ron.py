# ------------------------------------------------------------------
# test_header_ron.py    HEADER_8 on-resistance against a hand figure
# ------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "header_ron.sp"

# 3.7 kohm um for pfet_01v8 at tt and 27 C, over 16 um of width
HAND_OHM = 3700.0 / 16.0


def test_extracted_header_on_resistance(tmp_path):
    netlist = ROOT / "build" / "extracted" / "ivsleep_header_8.spice"
    assert netlist.exists(), "run signoff extract first (make extract)"
    deck = DECK.read_text().replace("build/extracted/", str(netlist.parent) + "/")
    path = tmp_path / "header_ron.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            timeout=300, cwd=tmp_path)
    assert "ron_ohm" in result.stdout, result.stdout + result.stderr
    match = re.search(r"^ron_ohm = ([0-9.eE+-]+)$", result.stdout, re.M)
    assert result.returncode == 0 and match, result.stdout + result.stderr
    ron = float(match.group(1))
    assert 0.75 * HAND_OHM < ron < 1.25 * HAND_OHM, ron
