# ------------------------------------------------------------------
# test_review_cases.py    review cases F1, F4 and the early return
# ------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest

from ivsleep import characterise, libparse
from ivsleep.libparse import numbers

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path("tests") / "cases" / "retention"
CORNERS = Path("tests") / "cases" / "spec"
LATE_FALL = DECKS / "retn_late_fall.sp"
GLITCH = DECKS / "retn_glitch.sp"

# retn_hold_ps of tests/cases/spec/retention.sp, worse kvdd_ratio, rounded up
RETN_HOLD_PS = {"tt_025C_1v80": 282, "ss_100C_1v60": 408}

GLITCH_CORNER = "tt_025C_1v80"
GLITCH_RATIO = "0.95"

EARLY         = DECKS / "retn_early_return.sp"
EARLY_SAMPLE  = DECKS / "retn_early_return_sample.txt"
EARLY_OFFSETS = ("300", "450")
EARLY_RATIOS  = ("0.95", "1.05")
EARLY_KEYS    = ("kvdd_ratio", "offset_ps", "flop")
EARLY_FIGURES = ("q_new", "q_returned", "q_peak", "rq_after_retn_ps", "rq_after_clk_ps", "b1_at_retn",
                 "b2_at_retn", "b1_at_rq", "q_end", "b1_end", "b2_end", "q_new_end", "balloon_new_end")
EARLY_FLAGS   = ("q_new", "q_returned", "q_new_end", "balloon_new_end")
LIBERTY       = {corner: Path("lib") / f"ivsleep__{corner}.lib" for corner in RETN_HOLD_PS}
NETLISTS      = {"stand_in": CORNERS / "cells.inc",
                 "extracted": Path("build") / "extracted" / "ivsleep_retdff_1.spice"}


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


# ---- early return, RETN falling while CLK is high ----------------

class HoldMiss(AssertionError):
    """A RETN fall at or past Liberty's hold that returns Q or ends on the old bit."""


def liberty_retn_hold_ps(path):
    """Middle entry of RETDFF_1's hold for a falling RETN, in ps."""
    cell = libparse.read(path).find("cell", "ivsleep_retdff_1")
    assert cell is not None, f"{path} has no ivsleep_retdff_1"
    pin = cell.find("pin", "RETN")
    assert pin is not None, f"{path} has no RETN pin"
    timing = next((t for t in pin.all("timing") if t.get("timing_type") == "hold_rising"), None)
    assert timing is not None, f"{path} has no RETN hold"
    group = timing.find("fall_constraint")
    assert group is not None, f"{path} has no hold for a falling RETN"
    clock_slews, pin_slews = (numbers(group.complex(key)[0]) for key in ("index_1", "index_2"))
    rows = [numbers(row) for row in group.complex("values")]
    assert len(clock_slews) == len(pin_slews) == len(rows) == 3 and all(len(row) == 3 for row in rows), \
        f"{path}: the RETN hold is not a 3 by 3 table"
    middle = characterise.CONSTRAINT_SLEWS[1] * 1e9
    assert clock_slews[1] == pytest.approx(middle) and pin_slews[1] == pytest.approx(middle), \
        f"{path}: the middle RETN hold entry is not at {middle} ns"
    return rows[1][1] * 1e3


def deck_offsets(text):
    found = re.findall(r"(?m)^set offsets = \( ([\d ]+) \)$", text)
    assert len(found) == 1, "the deck no longer has one offset list"
    return tuple(found[0].split())


def some_offsets(text, offsets):
    text, count = re.subn(r"(?m)^set offsets = \(.*\)$", f"set offsets = ( {' '.join(offsets)} )", text)
    assert count == 1, "the deck no longer has the offset list that the test shortens"
    return text


def early_figures(output, offsets):
    """Figures of each kvdd_ratio, offset and flop, every run present and whole."""
    assert not re.search(r"(?m)^\s*Error", output), output[-3000:]
    found = records(output, EARLY_KEYS)
    expected = {(ratio, offset, flop) for ratio in EARLY_RATIOS for offset in offsets for flop in "01"}
    assert set(found) == expected, f"runs missing or extra: {sorted(set(found) ^ expected, key=str)}"
    for key, figures in found.items():
        names = set(EARLY_FIGURES)
        if figures.get("q_returned") == 1:
            names.add("q_back_after_rq_ps")
        assert set(figures) == names, (key, sorted(set(figures) ^ names))
        assert all(math.isfinite(value) for value in figures.values()), (key, figures)
        assert all(figures[flag] in (0, 1) for flag in EARLY_FLAGS), (key, figures)
    return found


def hold_misses(found, hold_ps):
    """Runs with RETN falling at or past HOLD_PS whose Q returns or ends on the old bit."""
    return sorted(key for key, figures in found.items()
                  if float(key[1]) >= hold_ps
                  and (figures["q_returned"] or not figures["q_new_end"] or not figures["balloon_new_end"]))


def latest_return_ps(found):
    return max((float(offset) for (_, offset, _), figures in found.items() if figures["q_returned"]),
               default=None)


class EarlyRuns:
    """The deck on every netlist there is, at both corners, all started at once."""

    def __init__(self, folder):
        deck = folder / EARLY.name
        deck.write_text(some_offsets((ROOT / EARLY).read_text(), EARLY_OFFSETS))
        self.holds = {corner: liberty_retn_hold_ps(ROOT / path) for corner, path in LIBERTY.items()}
        self.found = {}
        self.started = {}
        for source, netlist in NETLISTS.items():
            if not (ROOT / netlist).exists():
                continue
            for corner, hold in self.holds.items():
                command = ["ngspice", "-b", "-D", f"hold_ps={math.ceil(hold)}", str(deck),
                           str(CORNERS / f"{corner}.inc"), str(netlist)]
                self.started[source, corner] = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                                                stderr=subprocess.STDOUT, text=True)

    def __getitem__(self, key):
        source, corner = key
        assert (ROOT / NETLISTS[source]).exists(), f"no {NETLISTS[source]}: run signoff extract first (make extract)"
        if key not in self.found:
            output = self.started[key].communicate(timeout=300)[0]
            offsets = (*EARLY_OFFSETS, str(math.ceil(self.holds[corner])))
            self.found[key] = early_figures(output, offsets)
        return self.found[key]

    def close(self):
        for process in self.started.values():
            if process.poll() is None:
                process.kill()
            process.communicate()


@pytest.fixture(scope="module")
def early(tmp_path_factory):
    """Falls at 300 ps, 450 ps and the Liberty hold rounded up, about 10 s."""
    runs = EarlyRuns(tmp_path_factory.mktemp("early"))
    yield runs
    runs.close()


def hold_miss(corner, figures):
    return pytest.mark.xfail(
        strict=True, raises=HoldMiss,
        reason=f"Liberty's RETN hold is taken at kvdd_ratio 1.0, and at 0.95 the extracted cell at {corner} "
               f"misses it: {figures}")


NETLIST_CORNERS = [
    pytest.param("stand_in", "tt_025C_1v80", id="stand_in-tt"),
    pytest.param("stand_in", "ss_100C_1v60", id="stand_in-ss"),
    pytest.param("extracted", "tt_025C_1v80", id="extracted-tt", marks=hold_miss(
        "tt", "Q still returns to the old bit for a fall at 628 ps, against 621.1 ps")),
    pytest.param("extracted", "ss_100C_1v60", id="extracted-ss", marks=hold_miss(
        "ss", "Q returns up to 924 ps and the new bit is kept only from 937 ps, against 911.6 ps")),
]


# the cause holds where the hold is missed as well
@pytest.mark.parametrize("source, corner", [param.values for param in NETLIST_CORNERS],
                         ids=[param.id for param in NETLIST_CORNERS])
def test_early_return_follows_the_retq_clear(early, source, corner):
    # RETQ clears while CLK is high, so the restore driver puts the
    # balloon's old bit on s1 before CLK falls
    returned = {key: figures for key, figures in early[source, corner].items() if figures["q_returned"]}
    assert returned, "no fall returned Q, so the cause is not shown"
    for key, figures in returned.items():
        assert figures["rq_after_clk_ps"] < 0, (key, figures)
        assert figures["q_back_after_rq_ps"] > 0, (key, figures)
        assert figures["q_new_end"] == 0 and figures["balloon_new_end"] == 0, (key, figures)


@pytest.mark.parametrize("source, corner", NETLIST_CORNERS)
def test_early_fall_at_the_liberty_hold_keeps_the_new_bit(early, source, corner):
    misses = hold_misses(early[source, corner], early.holds[corner])
    if misses:
        raise HoldMiss(f"falls at or past {early.holds[corner]:.1f} ps: {misses}")


@pytest.mark.parametrize("source, corner", NETLIST_CORNERS)
def test_early_returns_lie_inside_the_liberty_hold(early, source, corner):
    latest = latest_return_ps(early[source, corner])
    assert latest is not None, "no fall returned Q"
    if latest >= early.holds[corner]:
        raise HoldMiss(f"a fall at {latest:.0f} ps returns Q, Liberty's hold is {early.holds[corner]:.1f} ps")


def test_early_deck_ramps_as_the_middle_liberty_entry():
    found = re.findall(r"(?m)^\.param t_ramp\s+= (\d+)p$", (ROOT / EARLY).read_text())
    assert len(found) == 1, "the deck no longer sets t_ramp in ps"
    assert float(found[0]) * 1e-12 == pytest.approx(characterise.ramp(characterise.CONSTRAINT_SLEWS[1]))


# ---- early return, the checks themselves -------------------------

def sample():
    output = (ROOT / EARLY_SAMPLE).read_text()
    offsets = (*deck_offsets((ROOT / EARLY).read_text()), "622")
    return output, offsets


def figures_of(returned, new_end=1):
    figures = dict.fromkeys(EARLY_FIGURES, 0.5)
    figures.update(q_returned=returned, q_new_end=new_end, balloon_new_end=new_end)
    return figures


def test_early_figures_read_the_sample():
    output, offsets = sample()
    found = early_figures(output, offsets)
    assert len(found) == 2 * 2 * len(offsets)
    assert latest_return_ps(found) == 300
    assert hold_misses(found, 621.1) == []


@pytest.mark.parametrize("damage", ["last_flop", "return_time", "garbled", "nan", "flag", "error", "empty"])
def test_early_figures_fail_on_damaged_output(damage):
    output, offsets = sample()
    if damage == "last_flop":
        output = output[:output.rindex("flop = 1")]
    if damage == "return_time":
        output = re.sub(r"(?m)^q_back_after_rq_ps = \S+\n", "", output, count=1)
    if damage == "garbled":
        output = re.sub(r"(?m)^(q_peak = \S+)$", r"\1x", output, count=1)
    if damage == "nan":
        output = re.sub(r"(?m)^b1_at_rq = \S+$", "b1_at_rq = nan", output, count=1)
    if damage == "flag":
        output = re.sub(r"(?m)^q_new_end = \S+$", "q_new_end = 0.5", output, count=1)
    if damage == "error":
        output += "Error: no such vector t_rq\n"
    if damage == "empty":
        output = ""
    with pytest.raises((AssertionError, ValueError)):
        early_figures(output, offsets)


def test_early_figures_fail_on_a_missing_offset():
    output, offsets = sample()
    with pytest.raises(AssertionError, match="missing or extra"):
        early_figures(output, (*offsets, "1400"))


@pytest.mark.parametrize("offset, returned, new_end, missed", [
    ("621", 1, 0, False),     # 0.1 ps inside the hold
    ("622", 1, 0, True),      # 0.9 ps past it
    ("622", 0, 0, True),      # no return, old bit after CLK falls
    ("622", 0, 1, False),
])
def test_hold_misses_at_the_limit(offset, returned, new_end, missed):
    found = {("0.95", offset, "1"): figures_of(returned, new_end)}
    assert bool(hold_misses(found, 621.1)) == missed


def test_hold_misses_count_a_fall_exactly_at_the_hold():
    assert hold_misses({("0.95", "622", "0"): figures_of(1)}, 622.0) == [("0.95", "622", "0")]


@pytest.mark.parametrize("order", [("300", "450"), ("450", "300")])
def test_latest_return_in_either_order(order):
    returned = {"300": 1, "450": 1}
    assert latest_return_ps({("1.05", offset, "0"): figures_of(returned[offset]) for offset in order}) == 450
    returned = {"300": 1, "450": 0}
    assert latest_return_ps({("1.05", offset, "0"): figures_of(returned[offset]) for offset in order}) == 300


def test_latest_return_of_no_return_is_none():
    assert latest_return_ps({("1.05", "450", "0"): figures_of(0)}) is None


def test_liberty_retn_hold_reads_the_middle_entry():
    assert liberty_retn_hold_ps(ROOT / LIBERTY["tt_025C_1v80"]) == pytest.approx(621.094)
    assert liberty_retn_hold_ps(ROOT / LIBERTY["ss_100C_1v60"]) == pytest.approx(911.621)


@pytest.mark.parametrize("name, error", [
    ("missing.lib", libparse.LibertyError),
    ("garbled_brace.lib", libparse.LibertyError),
    ("sample_tt.lib", AssertionError),        # 2 by 2, no 150 ps entry
])
def test_liberty_retn_hold_fails_on_a_bad_library(name, error):
    with pytest.raises(error):
        liberty_retn_hold_ps(ROOT / "tests" / "cases" / "liberty" / name)
