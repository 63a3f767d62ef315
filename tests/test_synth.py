# ------------------------------------------------------------------
# test_synth.py    Yosys recipe onto ivsleep_retdff_1
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests/cases/synth"
RECIPE    = ROOT / "platform/synth.tcl"
KIT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
FLOP      = "ivsleep_retdff_1"
RETENTION = "retn"
SEED      = 2024
CYCLES    = 200
REGISTERS = ["reg8_load", "reg8"]

# Cycles that the bench holds RETN low
HELD = set(range(40, 46)) | set(range(120, 123))

INSTANCE = re.compile(r"^\s+([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(\s*$", re.MULTILINE)
PIN      = re.compile(r"\.(\w+)\(([^()]*)\)")


def synthesise(rtl, top, netlist, **settings):
    assert shutil.which("yosys"), "yosys is not on PATH"
    env = dict(os.environ, PDK_ROOT=str(KIT.parents[2]), SYNTH_RTL=str(rtl), SYNTH_TOP=top,
               SYNTH_RETENTION=RETENTION, SYNTH_NETLIST=str(netlist))
    env.update(settings)
    return subprocess.run(["yosys", "-q", "-c", str(RECIPE)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def instances(text):
    """Cells of a written netlist: name -> (type, {pin: net})."""
    found = {}
    for match in INSTANCE.finditer(text):
        kind, name = match.groups()
        if kind in ("module", "input", "output", "inout", "wire", "reg"):
            continue
        body = text[match.end():text.index(");", match.end())]
        found[name.strip()] = (kind, {pin: net.strip() for pin, net in PIN.findall(body)})
    return found


def simulate(case, netlist, folder):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    rtl = folder / f"{case}_rtl.v"
    text = (CASES / f"{case}.v").read_text()
    rtl.write_text(re.sub(rf"\bmodule\s+{case}\b", f"module {case}_rtl", text))
    defines = [f"-DSEED={SEED}", f"-DCYCLES={CYCLES}", f"-DRTL={case}_rtl", f"-DGATE={case}",
               "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    if case == "reg8_load":
        defines.append("-DLOAD")
    models = sorted((ROOT / "verilog").glob("*.v"))
    kit = [KIT / "verilog/primitives.v", KIT / "verilog/sky130_fd_sc_hd.v"]
    compiled = subprocess.run(["iverilog", "-g2005", *defines, "-o", str(folder / "bench.vvp"),
                               str(CASES / "bench.v"), str(rtl), str(netlist),
                               *map(str, models), *map(str, kit)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("cycle ")]
    return [(int(cycle), retn == "1", load == "1", data, q_rtl, q_gate)
            for cycle, retn, load, data, q_rtl, q_gate in rows]


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """Each register synthesised once: case -> (folder, netlist, result)."""
    found = {}
    for case in REGISTERS:
        folder = tmp_path_factory.mktemp(case)
        netlist = folder / f"{case}.v"
        result = synthesise(CASES / f"{case}.v", case, netlist)
        assert result.returncode == 0, result.stdout + result.stderr
        found[case] = folder, netlist, result
    return found


# ---- mapped registers --------------------------------------------

@pytest.mark.parametrize("case", REGISTERS)
def test_every_retn_is_on_the_retention_net(mapped, case):
    folder, netlist, result = mapped[case]
    cells = instances(netlist.read_text())
    flops = {name: pins for name, (kind, pins) in cells.items() if kind == FLOP}
    assert len(flops) == 8
    assert {pins["RETN"] for pins in flops.values()} == {RETENTION}
    assert all(pins["CLK"] == "clk" for pins in flops.values())
    assert f"synth: {case}: 8 of 8 RETN pins on {RETENTION}" in result.stdout


@pytest.mark.parametrize("case", REGISTERS)
def test_other_cells_come_from_the_kit(mapped, case):
    folder, netlist, result = mapped[case]
    kinds = Counter(kind for kind, pins in instances(netlist.read_text()).values())
    others = {kind for kind in kinds if kind != FLOP}
    assert kinds[FLOP] == 8
    assert all(kind.startswith("sky130_fd_sc_hd__") for kind in others)
    assert bool(others) == (case == "reg8_load")


def test_retention_net_may_come_through_an_aobuf(tmp_path):
    netlist = tmp_path / "reg8_aobuf.v"
    result = synthesise(CASES / "reg8_aobuf.v", "reg8_aobuf", netlist, SYNTH_RETENTION="retn_ao")
    assert result.returncode == 0, result.stderr
    cells = instances(netlist.read_text())
    flops = [pins for kind, pins in cells.values() if kind == FLOP]
    assert len(flops) == 8
    assert {pins["RETN"] for pins in flops} == {"retn_ao"}
    assert cells["retention_buffer"] == ("ivsleep_aobuf_8", {"A": "retn", "X": "retn_ao"})


def test_initial_values_are_dropped_with_a_warning(tmp_path):
    result = synthesise(CASES / "reg8_initial.v", "reg8_initial", tmp_path / "out.v")
    assert result.returncode == 0, result.stderr
    assert "synth: warning: initial values on q are dropped" in result.stderr


def test_load_enable_feeds_only_logic_in_front_of_d(mapped):
    folder, netlist, result = mapped["reg8_load"]
    cells = instances(netlist.read_text())
    readers = [kind for kind, pins in cells.values() for net in pins.values() if net == "load"]
    outputs = {pins[pin] for kind, pins in cells.values() if kind != FLOP
               for pin in ("X", "Y") if pin in pins}
    assert readers and FLOP not in readers
    assert {pins["D"] for kind, pins in cells.values() if kind == FLOP} <= outputs


@pytest.mark.parametrize("case", REGISTERS)
def test_mapped_register_matches_rtl(mapped, case):
    folder, netlist, result = mapped[case]
    rows = simulate(case, netlist, folder)
    assert [row[0] for row in rows] == list(range(CYCLES))
    for cycle, retn, load, data, q_rtl, q_gate in rows:
        assert set(q_gate) <= {"0", "1"}, f"cycle {cycle}: {q_gate}"
        assert q_gate == q_rtl, f"cycle {cycle}: RTL {q_rtl}, netlist {q_gate}"
    assert {row[0] for row in rows if not row[1]} == HELD
    held = [(rows[cycle - 1][5], rows[cycle][5], rows[cycle][2], rows[cycle][3])
            for cycle in sorted(HELD)]
    assert all(before == after for before, after, load, data in held)

    # With RETN on user logic the flip-flop would have taken D in one of these
    taken = [data != before for before, after, load, data in held
             if load or case == "reg8"]
    assert any(taken)


# ---- refused designs ---------------------------------------------

def test_asynchronous_reset_is_refused(tmp_path):
    result = synthesise(CASES / "reg8_reset.v", "reg8_reset", tmp_path / "out.v")
    assert result.returncode != 0
    assert "8 flip-flop bits with an asynchronous reset or set" in result.stderr
    assert not (tmp_path / "out.v").exists()


def test_latch_is_refused(tmp_path):
    result = synthesise(CASES / "latch.v", "latch", tmp_path / "out.v")
    assert result.returncode != 0
    assert "latch has 8 latch bits" in result.stderr


def test_retn_on_a_load_enable_is_refused(tmp_path):
    result = synthesise(CASES / "retn_on_load.v", "retn_on_load", tmp_path / "out.v")
    assert result.returncode != 0
    assert f"1 of 1 {FLOP} RETN pins are not on {RETENTION} (held)" in result.stderr


@pytest.mark.parametrize("case, net, message", [
    ("reg8",            "sleep",      "reg8 has no net sleep for the retention net"),
    ("reg8",            "d",          "retention net d of reg8 is wider than one bit"),
    ("retn_from_logic", "retn_gated", "retention net retn_gated of retn_from_logic is neither"
                                      " an input port nor the X of ivsleep_aobuf_8"),
])
def test_unfit_retention_net_is_refused(tmp_path, case, net, message):
    result = synthesise(CASES / f"{case}.v", case, tmp_path / "out.v", SYNTH_RETENTION=net)
    assert result.returncode != 0
    assert message in result.stderr


# ---- missing and garbled inputs ----------------------------------

def test_missing_rtl_fails(tmp_path):
    result = synthesise(tmp_path / "none.v", "none", tmp_path / "out.v")
    assert result.returncode != 0
    assert f"missing RTL file: {tmp_path / 'none.v'}" in result.stderr


def test_garbled_rtl_fails(tmp_path):
    result = synthesise(CASES / "garbled.v", "garbled", tmp_path / "out.v")
    assert result.returncode != 0
    assert "syntax error" in result.stderr
    assert not (tmp_path / "out.v").exists()


@pytest.mark.parametrize("setting", ["SYNTH_LIBERTY", "SYNTH_KIT_LIBERTY"])
def test_missing_liberty_fails(tmp_path, setting):
    absent = tmp_path / "absent.lib"
    result = synthesise(CASES / "reg8.v", "reg8", tmp_path / "out.v", **{setting: str(absent)})
    assert result.returncode != 0
    assert f"Liberty: {absent}" in result.stderr


@pytest.mark.parametrize("garbled, message", [
    ("garbled_brace.lib",     "Syntax error in liberty file"),
    ("garbled_semicolon.lib", f"has no {FLOP} with pin CLK"),
])
def test_garbled_liberty_fails(tmp_path, garbled, message):
    result = synthesise(CASES / "reg8.v", "reg8", tmp_path / "out.v",
                        SYNTH_LIBERTY=str(ROOT / "tests/cases/liberty" / garbled))
    assert result.returncode != 0
    assert message in result.stderr


def test_kit_liberty_without_tie_cells_fails(tmp_path):
    result = synthesise(CASES / "reg8.v", "reg8", tmp_path / "out.v",
                        SYNTH_KIT_LIBERTY=str(ROOT / "lib/ivsleep__tt_025C_1v80.lib"))
    assert result.returncode != 0
    assert "has no sky130_fd_sc_hd__conb_1 with pin HI" in result.stderr


def test_unset_retention_net_fails(tmp_path):
    result = synthesise(CASES / "reg8.v", "reg8", tmp_path / "out.v", SYNTH_RETENTION="")
    assert result.returncode != 0
    assert "SYNTH_RETENTION is not set" in result.stderr
