# ------------------------------------------------------------------
# test_liberty_views.py    committed Liberty and Verilog against second runs
# ------------------------------------------------------------------
"""Max capacitance, the setup definition, the cycle energy and the Verilog delays, each checked once."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from ivsleep import celldesc, characterise, kitcompare, libparse, spice
from ivsleep.libparse import numbers

LIB = {corner: Path(f"lib/ivsleep__{corner}.lib") for corner in ("tt_025C_1v80", "ss_100C_1v60")}
EXTRACTED = Path("build/extracted/ivsleep_retdff_1.spice")
ENERGY_DECK = Path("tests/cases/char/retdff_energy.sp")
TYPICAL = Path("tests/cases/spec/tt_025C_1v80.inc")


def cell_group(corner, name):
    library = libparse.read(LIB[corner])
    return library.find("cell", name)


def timing_table(pin, kind, related=None):
    for timing in pin.all("timing"):
        if related is None or timing.get("related_pin").strip('"') == related:
            group = timing.find(kind)
            rows = [numbers(row) for row in group.complex("values")]
            return numbers(group.complex("index_1")[0]), numbers(group.complex("index_2")[0]), rows
    raise AssertionError(f"no {kind} table")


# ---- max capacitance ---------------------------------------------------------
# The last load of each table is the max capacitance, and the table there was
# simulated again, so its slowest slew at the middle input slew must be the
# library's max transition.
@pytest.mark.parametrize("corner", sorted(LIB))
@pytest.mark.parametrize("cell, output", [("ivsleep_aobuf_8", "X"), ("ivsleep_ssinv_8", "Y"),
                                          ("ivsleep_retdff_1", "Q")])
def test_max_capacitance_gives_max_transition(corner, cell, output):
    pin = cell_group(corner, cell).find("pin", output)
    limit = float(pin.get("max_capacitance"))
    slowest = 0.0
    for timing in pin.all("timing"):
        for kind in ("rise_transition", "fall_transition"):
            group = timing.find(kind)
            loads = numbers(group.complex("index_2")[0])
            assert loads[-1] == pytest.approx(limit, rel=1e-4)
            slowest = max(slowest, numbers(group.complex("values")[2])[-1])
    assert slowest == pytest.approx(characterise.MAX_TRANSITION * 1e9, rel=0.05)


# ---- which table entry each Verilog delay is -----------------------------------------
def test_verilog_delay_is_middle_table_entry():
    pin = cell_group("tt_025C_1v80", "ivsleep_aobuf_8").find("pin", "X")
    rise = timing_table(pin, "cell_rise")[2][2][2]
    fall = timing_table(pin, "cell_fall")[2][2][2]
    text = Path("verilog/ivsleep_aobuf_8.v").read_text()
    found = re.search(r"\(A => X\) = \(([\d.]+), ([\d.]+)\)", text)
    assert found, "no A to X delay in the model"
    assert float(found.group(1)) == pytest.approx(rise, rel=1e-3)
    assert float(found.group(2)) == pytest.approx(fall, rel=1e-3)
    assert float(found.group(1)) != pytest.approx(fall, rel=1e-3)


def test_verilog_setup_is_middle_constraint_entry():
    pin = cell_group("tt_025C_1v80", "ivsleep_retdff_1").find("pin", "D")
    for timing in pin.all("timing"):
        if timing.get("timing_type") == "setup_rising":
            rise = numbers(timing.find("rise_constraint").complex("values")[1])[1]
    text = Path("verilog/ivsleep_retdff_1.v").read_text()
    found = re.search(r"\$setup\(posedge D, posedge CLK &&& awake, ([-\d.]+), notifier\)", text)
    assert found, "no setup of rising D in the model"
    assert float(found.group(1)) == pytest.approx(max(rise, 0.0), abs=1e-4)


# ---- setup to the library's own definition -------------------------------------------
# A second set of trials at one table point: the flop must take D with at most
# PUSHOUT more clock-to-output delay at the table's setup, and not 3 ps earlier.
def test_setup_entry_is_the_pushout_boundary(tmp_path):
    pin = cell_group("tt_025C_1v80", "ivsleep_retdff_1").find("pin", "D")
    timing = next(t for t in pin.all("timing") if t.get("timing_type") == "setup_rising")
    setup = numbers(timing.find("rise_constraint").complex("values")[1])[1] * 1e-9
    cell = celldesc.load("cells/ivsleep_retdff_1/ivsleep_retdff_1.yaml")
    corner = spice.load_corner("signoff/ivsleep.limits.toml", "tt_025C_1v80")
    bench = characterise.Bench(cell, EXTRACTED, corner, tmp_path)
    case = characterise.constraint_cases(cell, "D", "setup", 1)[0]
    load = float(cell_group("tt_025C_1v80", "ivsleep_retdff_1").find("pin", "Q").get("max_capacitance")) \
        * characterise.LOAD_SHARES[0] * 1e-12
    slew = characterise.CONSTRAINT_SLEWS[1]
    offsets = [1e-9, setup, setup - 3e-12]
    plans = [characterise.constraint_run(bench, "D", "setup", 1, case, slew, slew, offset, load)
             for offset in offsets]
    waves = bench.run("trials", [run for run, _ in plans], characterise.CONSTRAINT_RELTOL)
    far = characterise.judge(bench, waves[0], plans[0][1], case, None)
    assert far[0]
    at = characterise.judge(bench, waves[1], plans[1][1], case, far[1])
    early = characterise.judge(bench, waves[2], plans[2][1], case, far[1])
    assert at[0], f"fails at the table's setup {setup * 1e12:.1f} ps"
    assert not early[0], f"still passes 3 ps before the table's setup {setup * 1e12:.1f} ps"


# ---- cycle energy against a second simulation -------------------------------------
# The deck clocks the extracted flop with D toggling and takes the same parts
# off as the characteriser. 10% catches a factor of 2, and a sum that leaves
# out the D edge (16% at tt) or the falling clock edge (28%).
def test_cycle_energy_matches_a_clocked_run(tmp_path):
    assert EXTRACTED.exists(), "run signoff extract first (make extract)"
    deck = ENERGY_DECK.read_text().replace("build/extracted/", f"{EXTRACTED.parent.resolve()}/")
    (tmp_path / ENERGY_DECK.name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", ENERGY_DECK.name, str(TYPICAL.resolve())], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"(?m)^(toggles|e_cycle_fj) = (\S+)$", result.stdout))
    assert result.returncode == 0 and len(found) == 2, result.stdout[-3000:] + result.stderr[-3000:]
    assert float(found["toggles"]) == 4, "Q did not take D in every measured cycle"

    name, _, clock, data, output, load = kitcompare.FLOPS[0]
    assert name == "ivsleep_retdff_1" and load == pytest.approx(5e-3)
    liberty = kitcompare.flop_figures(cell_group("tt_025C_1v80", name), clock, data, output, load)
    assert float(found["e_cycle_fj"]) == pytest.approx(liberty["energy"], rel=0.10)


# ---- kit flops' cycle energy against a second simulation ---------------------------
# Both kit flops are extracted afresh by kit/extract.tcl and clocked in one
# deck, each on its own supplies, and set beside the committed Liberty that
# make kit wrote.
KIT_DECK = Path("tests/cases/char/kitflop_energy.sp")
KIT_LIB = Path("kit/kit_flops__tt_025C_1v80.lib")


def extract_kit(cell, folder):
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path("tech/ivsleep.magicrc").resolve()),
                             str(Path("kit/extract.tcl").resolve())], cwd=folder, env={**os.environ, "CELL": cell},
                            capture_output=True, text=True, timeout=120)
    netlist = folder / f"{cell}.spice"
    assert "EXTRACTED" in result.stdout and netlist.exists(), result.stdout[-2000:] + result.stderr[-2000:]
    return netlist


def test_kit_cycle_energy_matches_a_clocked_run(tmp_path):
    deck = KIT_DECK.read_text()
    name, kit_names, clock, data, output, load = kitcompare.FLOPS[0]
    for cell in kit_names:
        deck = deck.replace(f"build/kit/extracted/{cell}.spice", str(extract_kit(cell, tmp_path)))
    (tmp_path / KIT_DECK.name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", KIT_DECK.name, str(TYPICAL.resolve())], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"(?m)^(toggles_[12]|e_cycle_[12]_fj) = (\S+)$", result.stdout))
    assert result.returncode == 0 and len(found) == 4, result.stdout[-3000:] + result.stderr[-3000:]

    library = libparse.read(KIT_LIB)
    for number, cell in enumerate(kit_names, 1):
        assert float(found[f"toggles_{number}"]) == 4, f"Q of {cell} did not take D in every measured cycle"
        liberty = kitcompare.flop_figures(library.find("cell", cell), clock, data, output, load)
        assert float(found[f"e_cycle_{number}_fj"]) == pytest.approx(liberty["energy"], rel=0.10), cell


# ---- header leakage against a single-device run ------------------------------------
# HEADER_8 with SLEEP high is its eight pfet fingers off into a grounded
# VPWR. The deck holds them alone, with no junction areas; 10% catches a
# factor of 2 and a state read with VPWR at vdd.
LEAK_DECK = Path("tests/cases/char/header_leak_device.sp")


def leakage_of(cell, when):
    groups = [group for group in cell.all("leakage_power") if group.get("when").strip('"') == when]
    assert len(groups) == 1, f"{len(groups)} leakage_power groups with when {when}"
    return float(groups[0].get("value"))


def test_header_sleep_leakage_matches_its_device_alone():
    result = subprocess.run(["ngspice", "-b", str(LEAK_DECK), str(TYPICAL)], capture_output=True,
                            text=True, timeout=300)
    found = re.search(r"(?m)^header_8_leak_nw = (\S+)$", result.stdout)
    assert result.returncode == 0 and found, result.stdout[-3000:] + result.stderr[-3000:]
    cell = cell_group("tt_025C_1v80", "ivsleep_header_8")
    asleep = leakage_of(cell, "SLEEP")
    assert asleep == pytest.approx(float(found.group(1)), rel=0.10)
    assert abs(leakage_of(cell, "!SLEEP")) < 0.01 * asleep
    assert float(cell.get("cell_leakage_power")) == pytest.approx(asleep)


@pytest.mark.parametrize("corner", sorted(LIB))
def test_hvt_header_leaks_far_less(corner):
    # about 100 times less off-current, by the plan's device table
    plain = leakage_of(cell_group(corner, "ivsleep_header_8"), "SLEEP")
    hvt = leakage_of(cell_group(corner, "ivsleep_headerhvt_8"), "SLEEP")
    assert 0 < 10 * hvt < plain


# ---- RETN hold beside the retention bench ---------------------------------------------
# The bench runs on the extracted cell at tt with KVDD at vdd, both edges
# at the table's middle slew (a 250 ps ramp) and Q into the table's least
# load, and only its reference and RETN-falling-after-the-edge jobs. Its
# pass rule reads Q and both balloon nodes after the next falling CLK.
# 5% is 31 ps at tt, so the RETQ latch's own hold (about 0.28 ns on the
# schematic) in place of the balloon's fails.
RETENTION = Path("benches/retention.sp")
HOLD_EDITS = [(r"(?m)^\.param t_slew  = 100p$", ".param t_slew  = {t_slew_ps}p"),
              (r"(?m)^\.param c_q     = 10f$", ".param c_q     = {c_q_ff}f"),
              (r"(?m)^set jobs = \( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 \)$", "set jobs = ( 0 1 12 13 )"),
              (r"(?m)^\* ---- restore -+\n(?:.*\n)*?(?=\* ---- figures)", "")]


def retn_hold_deck(text, slew, load):
    for pattern, line in HOLD_EDITS:
        line = line.format(t_slew_ps=f"{characterise.ramp(slew) * 1e12:.6g}", c_q_ff=f"{load * 1e15:.6g}")
        text, count = re.subn(pattern, line, text)
        assert count == 1, f"the bench no longer has the lines that the test edits: {pattern}"
    return text


def test_retn_hold_matches_the_retention_bench(tmp_path):
    assert EXTRACTED.exists(), "run signoff extract first (make extract)"
    pin = cell_group("tt_025C_1v80", "ivsleep_retdff_1").find("pin", "RETN")
    timing = next(t for t in pin.all("timing") if t.get("timing_type") == "hold_rising")
    group = timing.find("fall_constraint")
    clock_slews, pin_slews = (numbers(group.complex(key)[0]) for key in ("index_1", "index_2"))
    middle = characterise.CONSTRAINT_SLEWS[1]
    assert clock_slews[1] * 1e-9 == pytest.approx(middle) and pin_slews[1] * 1e-9 == pytest.approx(middle)
    table_ps = numbers(group.complex("values")[1])[1] * 1e3

    q_pin = cell_group("tt_025C_1v80", "ivsleep_retdff_1").find("pin", "Q")
    load = float(q_pin.get("max_capacitance")) * characterise.LOAD_SHARES[0] * 1e-12
    (tmp_path / "retention.sp").write_text(retn_hold_deck(RETENTION.read_text(), middle, load))
    (tmp_path / "corner.inc").write_text(
        TYPICAL.resolve().read_text() + ".param kvdd_ratio = 1.0\n"
        + "".join(f'.include "{Path(f"build/extracted/{cell}.spice").resolve()}"\n'
                  for cell in ("ivsleep_header_8", "ivsleep_retdff_1")))
    result = subprocess.run(["ngspice", "-b", "retention.sp", "corner.inc"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    found = re.search(r"(?m)^retn_hold_ps = (\S+)$", result.stdout)
    assert result.returncode == 0 and found, result.stdout[-3000:] + result.stderr[-3000:]
    bench_ps = float(found.group(1))
    assert bench_ps > 100, f"the bench's search gave {bench_ps} ps"
    assert table_ps == pytest.approx(bench_ps, rel=0.05)


def test_retn_hold_deck_edits_fail_on_a_changed_bench():
    changed = RETENTION.read_text().replace(".param t_slew  = 100p", ".param t_slew  = 80p")
    with pytest.raises(AssertionError, match="no longer has"):
        retn_hold_deck(changed, characterise.CONSTRAINT_SLEWS[1], 1.81e-15)


# ---- pulse width to the library's own definition ------------------------------------
# At the fastest clock slew, the flop must take D at each table entry for
# every state that a pulse moves, and at 3 ps less it must fail in one.
@pytest.mark.parametrize("high, key", [(True, "rise_constraint"), (False, "fall_constraint")])
def test_pulse_width_entry_is_the_threshold(tmp_path, high, key):
    cell_lib = cell_group("tt_025C_1v80", "ivsleep_retdff_1")
    timing = next(t for t in cell_lib.find("pin", "CLK").all("timing")
                  if t.get("timing_type") == "min_pulse_width")
    group = timing.find(key)
    slew = numbers(group.complex("index_1")[0])[0] * 1e-9
    assert slew == pytest.approx(characterise.CONSTRAINT_SLEWS[0])
    width = numbers(group.complex("values")[0])[0] * 1e-9
    cell = celldesc.load("cells/ivsleep_retdff_1/ivsleep_retdff_1.yaml")
    corner = spice.load_corner("signoff/ivsleep.limits.toml", "tt_025C_1v80")
    bench = characterise.Bench(cell, EXTRACTED, corner, tmp_path)
    load = float(cell_lib.find("pin", "Q").get("max_capacitance")) * characterise.LOAD_SHARES[0] * 1e-12
    cases = characterise.pulse_cases(cell)
    trials = [(case, trial_width) for case in cases for trial_width in (width, width - 3e-12)]
    plans = [characterise.pulse_run(bench, high, case, slew, trial_width, load, characterise.PULSE_SETTLE + 1e-9)
             for case, trial_width in trials]
    waves = bench.run("trials", [run for run, _ in plans], characterise.CONSTRAINT_RELTOL)
    verdicts = [characterise.pulse_judge(bench, wave, case, before)
                for wave, (case, _), (_, before) in zip(waves, trials, plans)]
    assert all(verdicts[0::2]), f"fails at the table's {width * 1e12:.1f} ps"
    assert not all(verdicts[1::2]), f"still passes 3 ps under the table's {width * 1e12:.1f} ps"
