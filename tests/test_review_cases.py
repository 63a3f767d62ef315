# ------------------------------------------------------------------
# test_review_cases.py    review cases F1 and F4 on the stand-in
# ------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path("tests") / "cases" / "retention"
CORNERS = Path("tests") / "cases" / "spec"
LATE_FALL = DECKS / "retn_late_fall.sp"
GLITCH = DECKS / "retn_glitch.sp"

# retn_hold_ps of tests/cases/spec/retention.sp, worse kvdd_ratio, rounded up
RETN_HOLD_PS = {"tt_025C_1v80": 282, "ss_100C_1v60": 408}

GLITCH_CORNER = "tt_025C_1v80"
GLITCH_RATIO = "0.95"


# ---- running the decks -------------------------------------------

def start(deck, corner, options=()):
    """One ngspice process from the repository root, on one thread."""
    command = ["ngspice", "-b", *options, str(deck), str(CORNERS / f"{corner}.inc")]
    return subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def records(output, keys):
    """Figures grouped under the key lines that precede them, such as kvdd_ratio and offset_ps."""
    found = {}
    current = {}
    for name, number in re.findall(r"(?m)^(\w+) = (\S+)\s*$", output):
        if name in keys:
            current[name] = number
            continue
        found.setdefault(tuple(current.get(key) for key in keys), {})[name] = float(number)
    return found


def one_ratio(text, ratio):
    text, count = re.subn(r"(?m)^foreach ratio 0\.95 1\.05$", f"foreach ratio {ratio}", text)
    assert count == 1, "the deck no longer has the kvdd_ratio loop that the test shortens"
    return text


@pytest.fixture(scope="module")
def late_fall():
    """F1 at both corners side by side, each with its own RETN hold as an extra offset."""
    started = {corner: start(LATE_FALL, corner, ("-D", f"hold_ps={hold}"))
               for corner, hold in RETN_HOLD_PS.items()}
    outputs = {corner: process.communicate(timeout=300)[0] for corner, process in started.items()}
    for corner, output in outputs.items():
        assert not re.search(r"(?m)^\s*Error", output), (corner, output[-3000:])
    return {corner: records(output, ("kvdd_ratio", "offset_ps")) for corner, output in outputs.items()}


@pytest.fixture(scope="module")
def glitch(tmp_path_factory):
    """F4 at one corner and kvdd_ratio, about 20 s."""
    folder = tmp_path_factory.mktemp("glitch")
    deck = folder / GLITCH.name
    text = one_ratio((ROOT / GLITCH).read_text(), GLITCH_RATIO)
    deck.write_text(text.replace("../spec/cells.inc", str(ROOT / CORNERS / "cells.inc")))
    process = subprocess.Popen(["ngspice", "-b", str(deck), str(ROOT / CORNERS / f"{GLITCH_CORNER}.inc")],
                               cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.communicate(timeout=300)[0]
    assert not re.search(r"(?m)^\s*Error", output), output[-3000:]
    return records(output, ("kvdd_ratio", "start_ps", "width_ps"))


# ---- F1, RETN falling after the edge -----------------------------

@pytest.mark.parametrize("ratio", ["0.95", "1.05"])
def test_late_fall_at_300ps_is_an_error_at_ss(late_fall, ratio):
    # 300 ps is inside the 408 ps RETN hold at ss
    assert late_fall["ss_100C_1v60"][(ratio, "300")]["q_wrong_bits"] > 0


@pytest.mark.xfail(strict=False, reason="the schematic was sped up after the review: its RETN hold at tt "
                                        "is 282 ps, so a fall at 300 ps no longer gives an error")
@pytest.mark.parametrize("ratio", ["0.95", "1.05"])
def test_late_fall_at_300ps_is_an_error_at_tt(late_fall, ratio):
    assert late_fall["tt_025C_1v80"][(ratio, "300")]["q_wrong_bits"] > 0


@pytest.mark.parametrize("corner", sorted(RETN_HOLD_PS))
def test_late_fall_at_the_retn_hold_keeps_the_new_bit(late_fall, corner):
    # the hold search judges Q and both balloon nodes after the falling CLK
    hold = str(RETN_HOLD_PS[corner])
    for ratio in ("0.95", "1.05"):
        figures = late_fall[corner][(ratio, hold)]
        assert figures["q_wrong_bits"] == 0, (ratio, figures)
        assert figures["balloon_new_bits"] == 2, (ratio, figures)


@pytest.mark.parametrize("corner", sorted(RETN_HOLD_PS))
def test_late_fall_wrong_q_comes_from_the_balloon(late_fall, corner):
    # with RETQ = 0 after the falling CLK the slave is driven from b1
    for key, figures in late_fall[corner].items():
        assert figures["q_wrong_bits"] == figures["balloon_old_bits"], (key, figures)


@pytest.mark.parametrize("corner", sorted(RETN_HOLD_PS))
def test_late_fall_errors_end_before_the_hold(late_fall, corner):
    for ratio in ("0.95", "1.05"):
        wrong = sorted((int(offset), figures["q_wrong_bits"])
                       for (key_ratio, offset), figures in late_fall[corner].items() if key_ratio == ratio)
        last_error = max((offset for offset, count in wrong if count > 0), default=0)
        assert last_error < RETN_HOLD_PS[corner], (ratio, wrong)
        assert wrong[0][1] > 0, (ratio, wrong)


# ---- F4, low RETN glitch after the edge --------------------------

def test_glitch_every_case_is_run(glitch):
    assert len(glitch) == 25, sorted(glitch)


def test_glitch_then_a_normal_edge_recovers(glitch):
    # CLK low reopens the RETQ latch, which samples RETN = 1
    for key, figures in glitch.items():
        assert figures["q_wrong_next"] == 0 and figures["balloon_wrong_next"] == 0, (key, figures)


def test_glitch_after_the_retn_hold_is_harmless(glitch):
    for (ratio, start, width), figures in glitch.items():
        if int(start) >= RETN_HOLD_PS[GLITCH_CORNER]:
            assert figures["q_wrong_fall"] == 0 and figures["balloon_wrong_fall"] == 0, (start, width, figures)


def test_glitch_of_50ps_is_harmless(glitch):
    # too short to clear the RETQ latch through RETN's PMOS on rqb
    for (ratio, start, width), figures in glitch.items():
        if width == "50":
            assert figures["q_wrong_fall"] == 0, (start, figures)


@pytest.mark.parametrize("width", ["200", "500", "1000"])
def test_early_glitch_keeps_the_old_bit(glitch, width):
    # the glitch clears RETQ, and the latch, closed while CLK is high, holds
    # RETQ = 0 after RETN is back, so the slave follows the balloon that
    # closed on the old bit
    figures = glitch[(GLITCH_RATIO, "100", width)]
    assert figures["q_wrong_fall"] == 2 and figures["balloon_wrong_fall"] == 2, figures


@pytest.mark.xfail(strict=False, reason="the review expected a glitch that ends before the balloon would take the "
                                        "new bit to recover; RETQ stays cleared until CLK falls, so it does not")
def test_glitch_ending_early_recovers(glitch):
    # 100 ps to 200 ps after the edge, well before the 282 ps RETN hold
    assert glitch[(GLITCH_RATIO, "100", "100")]["q_wrong_fall"] == 0
