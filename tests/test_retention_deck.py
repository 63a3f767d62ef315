# ------------------------------------------------------------------
# test_retention_deck.py    RETDFF_1 schematic deck, sound and broken
# ------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spec"
DECK = CASES / "retention.sp"
CORNER = CASES / "tt_025C_1v80.inc"

# Three delays of Q's own stage, 0.69 x 3.7 kohm um / 1.0 um x 10 fF = 26 ps each, floor 77 ps; ceiling 1 ns, inside CLK's 1.1 ns high.
CLK_TO_Q_FLOOR_PS = 77
CLK_TO_Q_CEILING_PS = 1000

# Brackets of the searches in the deck
X_LOW_PS = -300
X_SETUP_HIGH_PS = 400
X_HOLD_HIGH_PS = 900

FIGURES = ("clk_to_q_ps", "d_setup_ps", "d_hold_ps", "retn_setup_ps", "retn_hold_ps",
           "retn_hold_errors", "restore_ns", "vpwr_wake_ratio")


# ---- running the deck --------------------------------------------

def reduced(text):
    """The deck with 5 bisection steps and one kvdd_ratio, so that a run takes about 20 s."""
    text, steps = re.subn(r"(?m)^let steps( +)= 9$", r"let steps\g<1>= 5", text)
    text, ratios = re.subn(r"(?m)^( +)set ratios = \( 0\.95 1\.05 \)$", r"\1set ratios = ( 1.05 )", text)
    assert steps == 1 and ratios == 1, "the deck no longer has the lines that the test shortens"
    return text


def without_write_gate(cells):
    kept = [line for line in cells.split("\n") if not re.match(r"XMPW |XMNW ", line)]
    assert len(kept) == len(cells.split("\n")) - 2, "cells.inc no longer has the write gate XMPW and XMNW"
    return "\n".join(kept)


def start(folder, cells):
    folder.mkdir()
    (folder / "cells.inc").write_text(cells)
    (folder / "retention.sp").write_text(reduced(DECK.read_text()))
    return subprocess.Popen(["ngspice", "-b", "retention.sp", str(CORNER)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def figures(output):
    found = {}
    for name, number in re.findall(r"(?m)^(\w+) = (\S+)\s*$", output):
        found.setdefault(name, []).append(float(number))
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Both decks at tt, side by side, each on one thread."""
    folder = tmp_path_factory.mktemp("retention")
    cells = (CASES / "cells.inc").read_text()
    started = {"sound": start(folder / "sound", cells),
               "broken": start(folder / "broken", without_write_gate(cells))}
    return {name: process.communicate(timeout=300)[0] for name, process in started.items()}


# ---- the sound stand-in ------------------------------------------

def test_every_figure_is_printed_once(runs):
    found = figures(runs["sound"])
    assert not re.search(r"(?m)^\s*Error|failed", runs["sound"]), runs["sound"][-3000:]
    for name in FIGURES:
        assert len(found.get(name, [])) == 1, (name, runs["sound"][-3000:])


def test_clock_to_q_within_hand_bound(runs):
    value = figures(runs["sound"])["clk_to_q_ps"][0]
    assert CLK_TO_Q_FLOOR_PS < value < CLK_TO_Q_CEILING_PS


def test_searches_end_inside_their_brackets(runs):
    found = {name: values[0] for name, values in figures(runs["sound"]).items()}
    for name in ("d_setup_ps", "retn_setup_ps"):
        assert X_LOW_PS + 30 < found[name] < X_SETUP_HIGH_PS - 30, (name, found[name])
    for name in ("d_hold_ps", "retn_hold_ps"):
        assert X_LOW_PS + 40 < found[name] < X_HOLD_HIGH_PS - 40, (name, found[name])
    assert found["d_setup_ps"] + found["d_hold_ps"] > 0
    assert found["retn_setup_ps"] + found["retn_hold_ps"] > 0


def test_balloon_needs_time_after_the_edge(runs):
    # b1 is written from s2, which moves only after the edge
    found = figures(runs["sound"])
    assert found["retn_hold_ps"][0] > 0
    assert found["retn_hold_errors"] == [0.0]


def test_restore_after_a_full_decay(runs):
    found = figures(runs["sound"])
    assert found["vpwr_wake_ratio"][0] < 0.1
    assert 0 <= found["restore_ns"][0] < 5


# ---- a stand-in without its balloon write gate -------------------

def test_missing_write_gate_gives_hold_errors(runs):
    found = figures(runs["broken"])
    assert found.get("retn_hold_errors", [0])[0] > 0, runs["broken"][-3000:]


def test_missing_write_gate_loses_a_stored_bit(runs):
    found = figures(runs["broken"])
    assert found.get("restore_ns", [0])[0] > 5, runs["broken"][-3000:]
