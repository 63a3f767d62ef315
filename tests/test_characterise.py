# ------------------------------------------------------------------
# test_characterise.py    characteriser, measures and Liberty writer
# ------------------------------------------------------------------
"""Hand-known figures of an ideal cell and a weak NAND, picks of worst values, and failures."""

import json
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import Future
from pathlib import Path

import numpy
import pytest

from ivsleep import celldesc, characterise, liberty, measure, spice
from ivsleep.boolean import Function, FunctionError

CASES = Path(__file__).parent / "cases" / "char"
CORNERS = "signoff/ivsleep.limits.toml"
RESISTANCE = 1e3
VDD = 1.8


# ---- the ideal switch buffer -----------------------------------------------
def characterised(factory, cell):
    """Figures of a test cell in tests/cases/char at tt."""
    out = factory.mktemp(cell) / f"{cell}.json"
    code = characterise.main(["--cell", cell, "--netlist", str(CASES / f"{cell}.spice"),
                              "--describe", str(CASES / f"{cell}.yaml"),
                              "--corner", "tt_025C_1v80", "--out", str(out), "-j", "2"])
    assert code == 0
    return json.loads(out.read_text())


@pytest.fixture(scope="module")
def switchbuf(tmp_path_factory):
    return characterised(tmp_path_factory, "switchbuf")


def test_max_capacitance_is_max_transition_over_r_ln4(switchbuf):
    hand = characterise.MAX_TRANSITION / (RESISTANCE * math.log(4))
    assert switchbuf["outputs"]["Y"]["max_capacitance"] == pytest.approx(hand, rel=0.01)


# An ideal switch flips at the first time step past its threshold, so a
# slow input ramp, taken in long steps, moves the edge by up to a step.
@pytest.mark.parametrize("slew, load", [(0, 4), (2, 2), (4, 4), (4, 1)])
def test_delay_is_rc_ln2_and_slew_rc_ln4(switchbuf, slew, load):
    arc = switchbuf["outputs"]["Y"]["arcs"][0]
    tau = RESISTANCE * arc["index_2"][load]
    for sense in ("rise", "fall"):
        assert arc[f"cell_{sense}"][slew][load] == pytest.approx(tau * math.log(2), rel=0.05)
        assert arc[f"{sense}_transition"][slew][load] == pytest.approx(tau * math.log(4), rel=0.05)


def test_energy_is_all_in_the_load(switchbuf):
    arc = switchbuf["outputs"]["Y"]["arcs"][0]
    swing = arc["index_2"][4] * VDD ** 2
    assert abs(arc["rise_power"][2][4]) < 0.02 * swing
    assert abs(arc["fall_power"][2][4]) < 0.02 * swing


def test_capacitance_and_leakage(switchbuf):
    assert switchbuf["pins"]["A"]["capacitance"] == pytest.approx(5e-15, rel=0.01)
    for state in switchbuf["leakage"]:
        assert state["value"] == pytest.approx(VDD ** 2 / 1e9, rel=0.01)


def test_arc_is_positive_unate(switchbuf):
    assert switchbuf["outputs"]["Y"]["arcs"][0]["sense"] == "positive_unate"


# ---- tied and open pins -----------------------------------------------------
@pytest.fixture(scope="module")
def gatedbuf(tmp_path_factory):
    return characterised(tmp_path_factory, "gatedbuf")


# EN tied high adds a second 1 kohm switch to the pull-up alone
def test_tied_pin_doubles_only_the_rising_delay(gatedbuf):
    arc = gatedbuf["outputs"]["Y"]["arcs"][0]
    tau = RESISTANCE * arc["index_2"][4]
    assert arc["cell_rise"][2][4] == pytest.approx(2 * tau * math.log(2), rel=0.05)
    assert arc["cell_fall"][2][4] == pytest.approx(tau * math.log(2), rel=0.05)
    assert set(gatedbuf["pins"]) == {"A"} and set(gatedbuf["outputs"]) == {"Y"}


def test_tied_pin_is_wired_to_its_rail(tmp_path):
    cell = celldesc.load(CASES / "gatedbuf.yaml")
    corner = spice.load_corner(CORNERS, "tt_025C_1v80")
    bench = characterise.Bench(cell, CASES / "gatedbuf.spice", corner, tmp_path)
    assert bench.session(1e-4).ports == ["A", "VPWR", "VGND", "VPWR", "Y", "YB"]


def test_pin_tied_to_the_wrong_rail_fails(tmp_path, capsys):
    describe = tmp_path / "gatedbuf.yaml"
    describe.write_text((CASES / "gatedbuf.yaml").read_text().replace("{EN: VPWR}", "{EN: VGND}"))
    assert run_main(tmp_path, CASES / "gatedbuf.spice", describe, "gatedbuf") == 1
    assert "probe, A to Y with no other input, load 10 fF: no whole output edge" in capsys.readouterr().err


@pytest.mark.parametrize("change, found", [
    (("{EN: VPWR}", "{EN: VDDX}"),          "tied must map each pin to a pg pin"),
    (("{EN: VPWR}", "[EN]"),                "tied must map each pin to a pg pin"),
    (("{EN: VPWR}", "{EN: VPWR, A: VGND}"), "pin A is described twice"),
    (("[YB]", "[YB, Y]"),                   "pin Y is described twice"),
    (("[YB]", "[YB, EN]"),                  "pin EN is described twice"),
    (("[YB]", "YB"),                        "open must list pin names"),
])
def test_tied_and_open_description_errors(tmp_path, change, found):
    path = tmp_path / "gatedbuf.yaml"
    path.write_text((CASES / "gatedbuf.yaml").read_text().replace(*change))
    with pytest.raises(celldesc.DescriptionError, match=found):
        celldesc.load(path)


@pytest.mark.parametrize("change, found", [
    (("open: [YB]\n", ""),                  "netlist pin YB is not described"),
    (("{EN: VPWR}", "{EN: VPWR, EX: VPWR}"), "the netlist has no pin EX"),
])
def test_tied_and_open_pins_must_match_the_netlist(tmp_path, change, found):
    path = tmp_path / "gatedbuf.yaml"
    path.write_text((CASES / "gatedbuf.yaml").read_text().replace(*change))
    cell = celldesc.load(path)
    with pytest.raises(celldesc.DescriptionError, match=found):
        celldesc.check_ports(cell, spice.subckt_ports(CASES / "gatedbuf.spice", "gatedbuf"))


# ---- the weak NAND -----------------------------------------------------------
# DC current out of Y at full gate drive, in A by output volts, printed by
# tests/cases/char/weaknand2_drive.sp at tt: the stack of both nfets, and
# the pfet on A.
STACK  = {0.36: 63.765e-6, 0.90: 98.530e-6, 1.35: 104.354e-6, 1.44: 105.297e-6, 1.80: 108.800e-6}
PULLUP = {0.00: 156.634e-6, 0.36: 144.705e-6, 0.45: 141.513e-6, 0.90: 122.204e-6, 1.44: 68.677e-6}
EDGES  = {"fall": (STACK, (0.90, 1.80)), "rise": (PULLUP, (0.00, 0.90))}


def simpson(current, low, high):
    """Integral of dV / I from LOW to HIGH volts, by Simpson's rule on three currents."""
    middle = round((low + high) / 2, 2)
    return (high - low) / 6 * (1 / current[low] + 4 / current[middle] + 1 / current[high])


def test_drive_deck_prints_the_hand_currents():
    result = subprocess.run(["ngspice", "-b", str(CASES / "weaknand2_drive.sp"),
                             "tests/cases/spec/tt_025C_1v80.inc"], capture_output=True, text=True)
    printed = {(name, float(f"{whole}.{part}")): abs(float(value)) for name, whole, part, value
               in re.findall(r"^(fall|rise)_(\d)v(\d\d)\s*=\s*(\S+)", result.stdout, re.MULTILINE)}
    wanted = {("fall", volts): amps for volts, amps in STACK.items()}
    wanted.update({("rise", volts): amps for volts, amps in PULLUP.items()})
    assert set(printed) == set(wanted)
    for key, amps in wanted.items():
        assert printed[key] == pytest.approx(amps, rel=1e-3), key


@pytest.fixture(scope="module")
def weaknand(tmp_path_factory):
    return characterised(tmp_path_factory, "weaknand2")


def test_weak_nand_max_capacitance_is_max_transition_through_the_stack(weaknand):
    hand = characterise.MAX_TRANSITION / simpson(STACK, 0.36, 1.44)
    assert weaknand["outputs"]["Y"]["max_capacitance"] == pytest.approx(hand, rel=0.05)


# The load alone is charged, at the 10 ps input slew where the devices
# are fully on from the start of the edge.
@pytest.mark.parametrize("sense", sorted(EDGES))
def test_weak_nand_delay_and_slew_are_c_dv_over_i(weaknand, sense):
    current, half_swing = EDGES[sense]
    arc = weaknand["outputs"]["Y"]["arcs"][0]
    load = arc["index_2"][4]
    assert arc["related"] == "A"
    assert arc[f"cell_{sense}"][0][4] == pytest.approx(load * simpson(current, *half_swing), rel=0.1)
    assert arc[f"{sense}_transition"][0][4] == pytest.approx(load * simpson(current, 0.36, 1.44), rel=0.1)


# A toggles with B low, so Y stays high. Its charge is the pfet's gate
# over the channel from |vth0| to vdd, and the overlap and fringe of both
# devices on both sides (tt bins of the kit's models for the two sizes);
# the nfet's source follows A and forms no channel.
def test_weak_nand_input_capacitance_is_gate_charge_over_swing(weaknand):
    oxide = 3.9 * 8.854e-12
    pfet_channel = oxide / 4.23e-9 * 0.84e-6 * 0.156e-6 * (1 - 0.504 / VDD)
    pfet_edges = 2 * 0.84e-6 * (5.249e-11 + 9.548e-12 + 1.2e-11)
    nfet_edges = 2 * 0.42e-6 * (2.449e-10 + 1.4067e-12)
    hand = pfet_channel + pfet_edges + nfet_edges
    assert weaknand["pins"]["A"]["capacitance"] == pytest.approx(hand, rel=0.2)


# ---- legal states ---------------------------------------------------------------
SSINV = Path("cells/ivsleep_ssinv_8/ivsleep_ssinv_8.yaml")


def test_ssinv_a_is_toggled_in_the_active_mode():
    cell = celldesc.load(SSINV)
    bases = characterise.pin_bases(cell, "A")
    assert bases[0].values == {"SLEEP": 0, "SLEEP_B": 1, "A": 0}
    for base in bases:
        assert cell.is_legal(base.values) and cell.is_legal({**base.values, "A": 1})
        assert base.partners == ()


@pytest.mark.parametrize("pin, partner", [("SLEEP", "SLEEP_B"), ("SLEEP_B", "SLEEP")])
def test_ssinv_sleep_pins_flip_together(pin, partner):
    cell = celldesc.load(SSINV)
    for base in characterise.pin_bases(cell, pin):
        assert base.partners == (partner,)
        assert not base.quiet
        high = {**base.values, pin: 1, partner: 1 - base.values[partner]}
        assert cell.is_legal(base.values) and cell.is_legal(high)


# From B=0 C=1, A moves alone in the first and needs B in the second, so
# the base without a partner lies first in one and later in the other.
@pytest.mark.parametrize("legal", ["(A ^ B) | C", "(A ^ C) | B"])
def test_base_with_fewest_partners_comes_first(tmp_path, legal):
    path = tmp_path / "three.yaml"
    path.write_text("kind: logic\npg_pins: {VGND: primary_ground, VPWR: primary_power}\n"
                    "inputs: {A: VPWR, B: VPWR, C: VPWR}\n"
                    f"outputs: {{Y: {{function: \"A&B&C\", power: VPWR}}}}\nlegal: \"{legal}\"\n")
    cell = celldesc.load(path)
    bases = characterise.pin_bases(cell, "A")
    assert bases[0].partners == ()
    assert any(base.partners for base in bases)


def test_pin_that_the_legal_condition_holds_still_fails(tmp_path):
    path = tmp_path / "held.yaml"
    path.write_text((CASES / "weaknand2.yaml").read_text() + 'legal: "A"\n')
    cell = celldesc.load(path)
    assert characterise.pin_bases(cell, "B")
    with pytest.raises(characterise.StageError, match="pins, A, no load: no legal state"):
        characterise.pin_bases(cell, "A")


def test_garbled_legal_condition_fails(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text((CASES / "weaknand2.yaml").read_text() + 'legal: "A &"\n')
    with pytest.raises(celldesc.DescriptionError, match="legal"):
        celldesc.load(path)


def test_signoff_legal_conditions_match_the_descriptions():
    entries = tomllib.loads(Path("signoff/ivsleep.toml").read_text()).get("cell", [])
    copies = {entry["name"]: entry["legal"] for entry in entries if "legal" in entry}
    for folder in sorted(Path("cells").iterdir()):
        if folder.is_dir():
            cell = celldesc.load(folder / f"{folder.name}.yaml", folder.name)
            described = cell.legal.text if cell.legal else None
            assert copies.get(folder.name) == described, folder.name


# ---- probe duration -------------------------------------------------------------
def edges(delays, slews):
    return {sense: {"delay": delay, "transition": slew, "energy": 0.0}
            for sense, delay, slew in zip(("rise", "fall"), delays, slews)}


@pytest.mark.parametrize("delays, slews", [((90e-12, 60e-12), (100e-12, 40e-12)),
                                           ((60e-12, 90e-12), (40e-12, 100e-12))])
def test_probe_settle_takes_the_slower_edge_in_both_orders(delays, slews):
    first = {"result": edges(delays, slews), "load": 10e-15}
    settle = characterise.probe_settle(first, 128e-15)
    hand = characterise.PROBE_FLOOR + 90e-12 + characterise.PROBE_MARGIN * 100e-12 / 10e-15 * 128e-15
    assert settle == pytest.approx(hand)


def attempts_until(good):
    """A first run that settles from try GOOD on, counting from 1."""
    tries = []

    def attempt(settle, number):
        tries.append(settle)
        if number + 1 < good:
            raise characterise.Unsettled("the output rise ends past its window's end")
        return "settled"
    return attempt, tries


def test_first_run_at_the_last_try_passes():
    attempt, tries = attempts_until(characterise.DRIVE_TRIES)
    result, settle = characterise.first_drive(attempt, "A to Y with B=1, load 10 fF")
    assert result == "settled"
    assert settle == pytest.approx(characterise.PROBE_FLOOR
                                   * characterise.DRIVE_GROWTH ** (characterise.DRIVE_TRIES - 1))
    assert len(tries) == characterise.DRIVE_TRIES


def test_first_run_one_try_past_the_limit_fails():
    attempt, tries = attempts_until(characterise.DRIVE_TRIES + 1)
    with pytest.raises(characterise.StageError, match="probe, A to Y with B=1, load 10 fF: no whole"):
        characterise.first_drive(attempt, "A to Y with B=1, load 10 fF")
    assert len(tries) == characterise.DRIVE_TRIES


class StepBench:
    """Levels and power of a bench, for measures of drawn waveforms."""
    cell = None

    def level(self, pin):
        return 1.0

    def power(self, waves):
        return numpy.zeros_like(waves["time"])


def step_waves():
    """A rises at 0.1 ns and falls at 2.1 ns, Y inverts it in 0.9 ns ramps; and when Y's fall ends at 20%."""
    time = numpy.linspace(0, 4e-9, 4001)
    a = numpy.interp(time, [0, 0.1e-9, 0.11e-9, 2.1e-9, 2.11e-9, 4e-9], [0, 0, 1, 1, 0, 0])
    ramp = 0.9e-9
    fall = numpy.interp(time, [0.105e-9, 0.105e-9 + ramp], [1, 0])
    rise = numpy.interp(time, [2.105e-9, 2.105e-9 + ramp], [0, 1])
    y = numpy.where(time < 2.105e-9, fall, rise)
    return {"time": time, "A": a, "Y": y}, 0.105e-9 + 0.8 * ramp


ARC = {"related": "A", "output": "Y", "type": "combinational", "when": None}


def test_edge_ending_just_inside_its_window_passes():
    waves, end = step_waves()
    windows = [(0.1e-9, True, end + 2e-12), (2.1e-9, False, 4e-9)]
    found = characterise.measure_edges(StepBench(), ARC, waves, windows, 1e-15)
    assert found["fall"]["transition"] == pytest.approx(0.6 * 0.9e-9, rel=1e-3)


def test_edge_ending_just_past_its_window_fails():
    waves, end = step_waves()
    windows = [(0.1e-9, True, end - 2e-12), (2.1e-9, False, 4e-9)]
    with pytest.raises(characterise.Unsettled, match="past its window's end"):
        characterise.measure_edges(StepBench(), ARC, waves, windows, 1e-15)


# ---- errors name the stage, arc and load -----------------------------------------
def test_output_that_never_falls_names_probe_arc_and_load(tmp_path, capsys):
    stuck = tmp_path / "switchbuf.spice"
    stuck.write_text((CASES / "switchbuf.spice").read_text().replace("SDOWN Y    VGND VPWR A ideal_switch\n", ""))
    assert run_main(tmp_path, stuck) == 1
    error = capsys.readouterr().err
    assert "probe, A to Y with no other input, load 10 fF: no whole output edge in 3 runs" in error


def test_table_error_names_tables_arc_and_load(tmp_path, capsys, monkeypatch):
    measure_edges = characterise.measure_edges

    def failing(bench, arc, waves, windows, load):
        if 0.3e-12 < load < 0.5e-12:
            raise measure.MeasureError("no fall through 0.9 V after 1e-09 s")
        return measure_edges(bench, arc, waves, windows, load)
    monkeypatch.setattr(characterise, "measure_edges", failing)
    assert run_main(tmp_path, CASES / "switchbuf.spice") == 1
    error = capsys.readouterr().err
    assert "tables, A to Y with no other input, load 432 fF, input slew 10 ps: no fall" in error


def test_pin_error_names_pins_pin_and_load(tmp_path, capsys, monkeypatch):
    def failing(bench, pin, base, name):
        raise spice.SpiceError("ngspice failed in pin.A.0: exit 1")
    monkeypatch.setattr(characterise, "pin_runs", failing)
    assert run_main(tmp_path, CASES / "switchbuf.spice") == 1
    assert "pins, A with no other input, no load: ngspice failed" in capsys.readouterr().err


def test_leakage_error_names_leakage_states_and_load(tmp_path, capsys, monkeypatch):
    def failing(bench, states):
        raise spice.SpiceError("ngspice failed in leakage: exit 1")
    monkeypatch.setattr(characterise, "leakage_runs", failing)
    assert run_main(tmp_path, CASES / "switchbuf.spice") == 1
    assert "leakage, states !A, A, no load: ngspice failed" in capsys.readouterr().err


def test_constraint_error_names_constraints_arc_and_load(tmp_path, monkeypatch):
    cell = celldesc.load("cells/ivsleep_retdff_1/ivsleep_retdff_1.yaml")
    corner = spice.load_corner(CORNERS, "tt_025C_1v80")
    bench = characterise.Bench(cell, "build/spice/ivsleep_retdff_1.spice", corner, tmp_path)

    def failing(name, runs, reltol=1e-4):
        raise spice.SpiceError(f"ngspice failed in {name}: exit 1")
    monkeypatch.setattr(bench, "run", failing)
    case = characterise.constraint_cases(cell, "D", "setup", 1)[0]
    with pytest.raises(characterise.StageError) as error:
        characterise.constraint_search(bench, "D", "setup", 1, case, 1.81e-15, "setup.D.rise.0")
    assert str(error.value).startswith("constraints, D setup rising against CLK with RETN=1 IQ=0, load 1.81 fF: ")


# ---- data lead before a clock edge -------------------------------------------
KIT_DFF = Path("kit/sky130_fd_sc_hd__dfxtp_1.yaml")


def kit_bench(tmp_path, lead):
    netlist = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    corner = spice.load_corner(CORNERS, "tt_025C_1v80")
    return characterise.Bench(celldesc.load(KIT_DFF), netlist, corner, tmp_path, lead)


# The clock starts its ramp LEAD after D's ramp ends, at the loading pulse
# and at both measured edges.
@pytest.mark.parametrize("lead", [characterise.DATA_LEAD, 2e-9])
def test_clock_edges_follow_the_data_by_the_lead(tmp_path, lead):
    bench = kit_bench(tmp_path, lead)
    arc = characterise.flop_arcs(bench.cell)[0]
    run, windows = characterise.flop_run(bench, arc, arc["sides"][0], 150e-12, 5e-15, 1e-9)
    data = clock_crossings(run.pwl["D"], VDD / 2)
    clock = clock_crossings(run.pwl["CLK"], VDD / 2)
    fast = characterise.ramp(characterise.FAST)
    measured = [start for start, _, _ in windows]
    assert len(measured) == 2
    for start in measured:
        last_data = max(time for time in data if time < start)
        assert start - last_data == pytest.approx(fast / 2 + lead, abs=1e-15)
    loading = clock[0] - fast / 2
    assert loading == pytest.approx(0.1e-9 + lead, abs=1e-15)


def test_lead_just_under_the_default_fails(tmp_path, capsys):
    code = characterise.main(["--cell", "switchbuf", "--netlist", str(CASES / "switchbuf.spice"),
                              "--describe", str(CASES / "switchbuf.yaml"), "--corner", "tt_025C_1v80",
                              "--out", str(tmp_path / "out.json"), "--lead", "4.99e-10"])
    assert code == 1
    assert "--lead must be at least 5e-10 s" in capsys.readouterr().err


@pytest.mark.parametrize("search", [("--search-low=-0.999e-9", "--search-high=1.5e-9"),
                                    ("--search-low=-1e-9", "--search-high=1.499e-9"),
                                    ("--search-low=1.5e-9", "--search-high=-1e-9")])
def test_search_narrower_than_the_default_fails(tmp_path, capsys, search):
    code = characterise.main(["--cell", "switchbuf", "--netlist", str(CASES / "switchbuf.spice"),
                              "--describe", str(CASES / "switchbuf.yaml"), "--corner", "tt_025C_1v80",
                              "--out", str(tmp_path / "out.json"), *search])
    assert code == 1
    assert "the search must hold -1e-09 s to 1.5e-09 s" in capsys.readouterr().err


# The ends of a wider search are tried first, at every point of the table.
def test_constraint_search_starts_at_the_bench_s_ends(tmp_path, monkeypatch):
    bench = kit_bench(tmp_path, 2e-9)
    bench.search = (-3e-9, 3e-9)
    offsets = []

    def stop_after_the_ends(name, runs, reltol=1e-4):
        offsets.append({float(run.label.split("offset ")[1]) for run in runs})
        raise spice.SpiceError(f"stand-in stops at {name}")
    monkeypatch.setattr(bench, "run", stop_after_the_ends)
    case = characterise.constraint_cases(bench.cell, "D", "hold", 0)[0]
    with pytest.raises(characterise.StageError, match="stand-in stops at hold.D.fall.0.high"):
        characterise.constraint_search(bench, "D", "hold", 0, case, 1e-15, "hold.D.fall.0")
    assert offsets == [{3e-9}]


# ---- inputs that must fail ---------------------------------------------------
def run_main(tmp_path, netlist, describe=CASES / "switchbuf.yaml", cell="switchbuf"):
    return characterise.main(["--cell", cell, "--netlist", str(netlist), "--describe", str(describe),
                              "--corner", "tt_025C_1v80", "--out", str(tmp_path / "out.json")])


def test_missing_netlist_fails(tmp_path, capsys):
    assert run_main(tmp_path, tmp_path / "none.spice") == 1
    assert "no netlist" in capsys.readouterr().err


def test_missing_pin_fails(tmp_path, capsys):
    describe = tmp_path / "switchbuf.yaml"
    describe.write_text((CASES / "switchbuf.yaml").read_text().replace("{A: VPWR}", "{A: VPWR, B: VPWR}"))
    assert run_main(tmp_path, CASES / "switchbuf.spice", describe) == 1
    assert "the netlist has no pin B" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    code = characterise.main(["--cell", "switchbuf", "--netlist", str(CASES / "switchbuf.spice"),
                              "--describe", str(CASES / "switchbuf.yaml"), "--corner", "nokit_corner",
                              "--out", str(tmp_path / "out.json")])
    assert code == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


def test_run_without_measurement_fails(tmp_path, capsys):
    broken = tmp_path / "switchbuf.spice"
    broken.write_text((CASES / "switchbuf.spice").read_text().replace("ideal_switch\n", "missing_model\n", 1))
    assert run_main(tmp_path, broken) == 1
    assert "ngspice" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no waveform"):
        spice.read_waveforms(tmp_path / "run0.txt", ["A"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 garbled\n 2e-9 1\n")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.read_waveforms(path, ["A"])


def test_short_or_narrow_waveform_fails(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 1\n")
    with pytest.raises(spice.SpiceError, match="rows"):
        spice.read_waveforms(path, ["A"])
    path.write_text(" time v(a)\n 0 0\n 1e-9 1\n 2e-9 1\n")
    with pytest.raises(spice.SpiceError, match="columns"):
        spice.read_waveforms(path, ["A", "Y"])


def test_not_a_number_fails(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 nan\n 2e-9 1\n")
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.read_waveforms(path, ["A"])


# ---- measures ------------------------------------------------------------------
def ramp_wave():
    time = numpy.array([0, 1e-9, 2e-9, 3e-9])
    return time, numpy.array([0.0, 0.0, 1.0, 1.0])


def test_crossing_and_slew_of_a_ramp():
    time, wave = ramp_wave()
    assert measure.crossing(time, wave, 0.5, True) == pytest.approx(1.5e-9)
    assert measure.slew(time, wave, 1.0, True) == pytest.approx(0.6e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, wave, 0.5, False)


def test_integral_and_window():
    time, wave = ramp_wave()
    assert measure.integral(time, wave, 0, 3e-9) == pytest.approx(1.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.integral(time, wave, 0, 3.1e-9)


# ---- picks of the worst ---------------------------------------------------------
def test_slowest_side_state_in_both_orders():
    fast = {"delay": 1e-10, "transition": 5e-11, "energy": 1e-15}
    slow = {"delay": 2e-10, "transition": 3e-11, "energy": 2e-15}
    assert characterise.slowest([fast, slow]) is slow
    assert characterise.slowest([slow, fast]) is slow
    with pytest.raises(characterise.CharacteriseError):
        characterise.slowest([])


def test_worst_constraint_in_both_orders():
    assert characterise.worst([-3e-11, 4e-11]) == 4e-11
    assert characterise.worst([4e-11, -3e-11]) == 4e-11
    with pytest.raises(characterise.CharacteriseError):
        characterise.worst([])


def test_weakest_drive_in_both_orders():
    strong, weak = (2e-12, 1e-11, 700.0), (1e-12, 1e-11, 1400.0)
    assert characterise.weakest([strong, weak])["max_capacitance"] == 1e-12
    assert characterise.weakest([weak, strong])["max_capacitance"] == 1e-12


def leakage_result(values):
    return {"leakage": [{"when": "!A", "value": values[0]}, {"when": "A", "value": values[1]}],
            "pins": {"A": {"capacitance": 1e-15, "rise_capacitance": 1e-15, "fall_capacitance": 1e-15}},
            "outputs": {"Y": {"max_capacitance": 1e-12, "arcs": []}}}


def test_cell_leakage_is_worst_state_in_both_orders():
    cell = celldesc.load(CASES / "switchbuf.yaml", "switchbuf")
    for values in ((1e-9, 3e-9), (3e-9, 1e-9)):
        view = liberty.cell_view(cell, leakage_result(values), 1.0)
        assert "cell_leakage_power : 3;" in view["attributes"]


# ---- cells with input pins only --------------------------------------------------
@pytest.fixture
def pulldown(tmp_path):
    path = tmp_path / "pulldown.yaml"
    path.write_text("kind: pulldown\n"
                    "pg_pins: {KVDD: backup_power, VDD: nwell, VGND: primary_ground, VPWR: primary_power}\n"
                    "inputs: {SLEEP: KVDD}\n"
                    "pulldown: {pin: SLEEP, rail: VPWR}\n")
    return celldesc.load(path)


def test_pulldown_pin_takes_no_energy(pulldown):
    edge = {"capacitance": 5e-15, "energy": 1e-15}
    job = Future()
    job.set_result([{"rise": edge, "fall": edge}] * len(characterise.SLEWS))
    found = characterise.pin_tables(pulldown, {"SLEEP": (True, [job])})
    assert set(found["SLEEP"]) == {"capacitance", "rise_capacitance", "fall_capacitance"}


def test_pulldown_is_no_switch_in_liberty(pulldown):
    pins = {"SLEEP": {"capacitance": 5e-15, "rise_capacitance": 5e-15, "fall_capacitance": 5e-15}}
    view = liberty.cell_view(pulldown, {"pins": pins}, 17.5168)
    assert view["attributes"] == ["dont_touch : true;"]
    assert {pg["name"]: pg["type"] for pg in view["pg_pins"]}["VPWR"] == "primary_power"
    assert not any(pg["extra"] for pg in view["pg_pins"])
    sleep = view["pins"][0]
    assert sleep["name"] == "SLEEP" and sleep["groups"] == []
    assert "capacitance         : 0.005;" in sleep["attributes"]
    assert "related_power_pin   : KVDD;" in sleep["attributes"]
    assert not any("switch" in line for line in sleep["attributes"])


# ---- index limits ------------------------------------------------------------------
SLEWS = [1e-11, 4e-11, 1.5e-10, 5e-10, 1.5e-9]
LOADS = [1e-14, 4e-14, 1.3e-13, 4e-13, 1e-12]
VALUES = [[1e-10] * 5] * 5


def test_index_at_its_limits_passes():
    liberty.table("cell_rise", "delay_5x5", SLEWS, LOADS, VALUES, liberty.NS, limit_2=1e-12)


def test_slew_index_just_past_max_transition_fails():
    with pytest.raises(liberty.LibertyWriteError, match="max transition"):
        liberty.table("cell_rise", "delay_5x5", SLEWS[:4] + [1.5015e-9], LOADS, VALUES, liberty.NS)


def test_load_index_just_past_max_capacitance_fails():
    with pytest.raises(liberty.LibertyWriteError, match="max capacitance"):
        liberty.table("cell_rise", "delay_5x5", SLEWS, LOADS[:4] + [1.001e-12], VALUES, liberty.NS,
                      limit_2=1e-12)


def test_values_off_the_index_fail():
    with pytest.raises(liberty.LibertyWriteError, match="do not fit"):
        liberty.table("cell_rise", "delay_5x5", SLEWS, LOADS, VALUES[:4], liberty.NS)


# ---- descriptions and functions ---------------------------------------------------
def test_function_evaluates_liberty_syntax():
    next_state = Function("(D&RETN)|(IQ&!RETN)")
    assert next_state({"D": 1, "RETN": 0, "IQ": 0}) == 0
    assert next_state({"D": 1, "RETN": 1, "IQ": 0}) == 1
    assert Function("A B")({"A": 1, "B": 0}) == 0
    assert Function("A'")({"A": 0}) == 1
    # ^ binds tighter than &, as in Liberty
    assert Function("A^B&C")({"A": 1, "B": 0, "C": 0}) == 0
    assert Function("A&B^C")({"A": 0, "B": 0, "C": 1}) == 0


@pytest.mark.parametrize("text", ["A ~ B", "(A", "", "A &"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_description_errors(tmp_path):
    path = tmp_path / "cell.yaml"
    path.write_text("kind: logic\npg_pins: {VGND: primary_ground, VPWR: mystery}\n")
    with pytest.raises(celldesc.DescriptionError, match="unknown type"):
        celldesc.load(path)
    path.write_text("kind: logic\npg_pins: {VGND: primary_ground}\ninputs: {A: VPWR}\n")
    with pytest.raises(celldesc.DescriptionError, match="no pg pin"):
        celldesc.load(path)
    path.write_text("kind: [\n")
    with pytest.raises(celldesc.DescriptionError, match="cannot read"):
        celldesc.load(path)


@pytest.mark.parametrize("entry, found", [
    ("",                                      "a pulldown needs pin and rail"),
    ("pulldown: {pin: WAKE, rail: VPWR}",     "a pulldown needs pin and rail"),
    ("pulldown: {pin: SLEEP, rail: VDDX}",    "a pulldown needs pin and rail"),
    ("pulldown: {pin: SLEEP, rail: VPWR, active: 'SLEEP &'}", "found 'the end'"),
])
def test_pulldown_description_errors(tmp_path, entry, found):
    path = tmp_path / "cell.yaml"
    path.write_text("kind: pulldown\npg_pins: {VGND: primary_ground, VPWR: primary_power}\n"
                    f"inputs: {{SLEEP: VPWR}}\n{entry}\n")
    with pytest.raises(celldesc.DescriptionError, match=found):
        celldesc.load(path)


def test_bare_yaml_boolean_key_fails(tmp_path):
    path = tmp_path / "cell.yaml"
    path.write_text("kind: switch\npg_pins: {VGND: primary_ground, VDD: primary_power, VPWR: internal_power}\n"
                    "inputs: {SLEEP: VDD}\nswitch: {pin: SLEEP, output: VPWR, off: '!SLEEP', source: VDD}\n")
    with pytest.raises(celldesc.DescriptionError, match="switch has a key that YAML reads as False; quote it"):
        celldesc.load(path)


def test_every_library_cell_is_described():
    for folder in Path("cells").iterdir():
        if folder.is_dir():
            cell = celldesc.load(folder / f"{folder.name}.yaml", folder.name)
            ports = spice.subckt_ports(f"build/spice/{folder.name}.spice", folder.name)
            celldesc.check_ports(cell, ports)


# ---- pulse width ------------------------------------------------------------------
RETDFF = Path("cells/ivsleep_retdff_1/ivsleep_retdff_1.yaml")


def clock_crossings(points, half):
    """Times at which a PWL text crosses HALF, in order."""
    values = [float(word) for word in points.split()]
    times, volts = values[0::2], values[1::2]
    found = []
    for k in range(len(times) - 1):
        low, high = sorted((volts[k], volts[k + 1]))
        if low < half <= high and volts[k] != volts[k + 1]:
            found.append(times[k] + (half - volts[k]) / (volts[k + 1] - volts[k]) * (times[k + 1] - times[k]))
    return found


class PulseBench(characterise.Bench):
    """RETDFF_1's stimulus, with a stand-in for ngspice: Q takes D only from a pulse of LIMITS[slew] on."""

    def __init__(self, tmp_path, limits, final=None):
        corner = spice.load_corner(CORNERS, "tt_025C_1v80")
        super().__init__(celldesc.load(RETDFF), "build/spice/ivsleep_retdff_1.spice", corner, tmp_path)
        self.limits, self.final, self.widths = limits, final, []

    def run(self, name, runs, reltol=1e-4, supplies=None):
        waves = []
        for run in runs:
            slew = float(re.search(r"slew (\S+)$", run.label).group(1))
            first, second = clock_crossings(run.pwl["CLK"], VDD / 2)[-2:]
            width = second - first
            self.widths.append(width)
            data = float(run.pwl["D"].split()[-1]) > VDD / 2
            old, new = (1 - data) * VDD, data * VDD
            final = self.final if self.final is not None else new if width >= self.limits[slew] else old
            time = numpy.array([0, first, first + 0.3e-9, run.stop])
            waves.append({"time": time, "Q": numpy.array([old, old, final, final])})
        return waves


LIMITS = {slew: limit for slew, limit in zip(characterise.CONSTRAINT_SLEWS, (123.4e-12, 301.7e-12, 0.9e-9))}


@pytest.mark.parametrize("high", [True, False])
def test_pulse_search_ends_just_above_each_limit(tmp_path, high):
    bench = PulseBench(tmp_path, LIMITS)
    case = characterise.pulse_cases(bench.cell)[0]
    found = characterise.pulse_search(bench, high, case, 1.81e-15, 2e-9, "pulse")
    resolution = characterise.PULSE_SPAN / 2 ** characterise.STEPS
    for slew, width in zip(characterise.CONSTRAINT_SLEWS, found):
        floor = characterise.ramp(slew)
        limit = max(LIMITS[slew], floor)
        assert limit <= width <= limit + resolution, (slew, width)
    # the slowest slew's full ramp already passes, so it is the floor
    assert found[2] == characterise.ramp(characterise.CONSTRAINT_SLEWS[2])


def test_pulse_just_under_the_found_width_fails(tmp_path):
    bench = PulseBench(tmp_path, LIMITS)
    case = characterise.pulse_cases(bench.cell)[1]
    found = characterise.pulse_search(bench, True, case, 1.81e-15, 2e-9, "pulse")
    slew = characterise.CONSTRAINT_SLEWS[0]
    verdicts = []
    for width in (found[0], found[0] - 1e-12):
        run, before = characterise.pulse_run(bench, True, case, slew, width, 1.81e-15, 2e-9)
        verdicts.append(characterise.pulse_judge(bench, bench.run("trial", [run])[0], case, before))
    assert verdicts == [True, False]
    assert bench.widths[-2] == pytest.approx(found[0], abs=1e-15)


def test_pulse_cases_load_each_new_state():
    cell = celldesc.load(RETDFF)
    cases = characterise.pulse_cases(cell)
    assert sorted((data["D"], data["RETN"], held) for data, held in cases) == [(0, 1, 1), (1, 1, 0)]


def test_pulse_that_fails_even_at_the_top_raises(tmp_path):
    bench = PulseBench(tmp_path, {slew: 1.0 for slew in characterise.CONSTRAINT_SLEWS})
    case = characterise.pulse_cases(bench.cell)[0]
    with pytest.raises(characterise.StageError, match="pulse width, CLK low pulse with D=0 RETN=1 IQ=1, "
                                                      "load 1.81 fF: fails even at"):
        characterise.pulse_search(bench, False, case, 1.81e-15, 2e-9, "pulse")


def test_pulse_output_that_never_crosses_raises(tmp_path):
    # Q stuck half way is no pass at any width
    bench = PulseBench(tmp_path, LIMITS, final=VDD / 2)
    case = characterise.pulse_cases(bench.cell)[0]
    with pytest.raises(characterise.StageError, match="fails even at"):
        characterise.pulse_search(bench, True, case, 1.81e-15, 2e-9, "pulse")


def test_pulse_output_off_its_old_state_raises(tmp_path):
    bench = PulseBench(tmp_path, LIMITS)
    case = characterise.pulse_cases(bench.cell)[0]
    run, before = characterise.pulse_run(bench, True, case, 10e-12, 0.5e-9, 1.81e-15, 2e-9)
    wave = bench.run("trial", [run])[0]
    wave["Q"] = VDD - wave["Q"]
    with pytest.raises(characterise.CharacteriseError, match="before the pulse"):
        characterise.pulse_judge(bench, wave, case, before)


def test_pulse_missing_output_wave_raises(tmp_path):
    bench = PulseBench(tmp_path, LIMITS)
    case = characterise.pulse_cases(bench.cell)[0]
    run, before = characterise.pulse_run(bench, True, case, 10e-12, 0.5e-9, 1.81e-15, 2e-9)
    wave = bench.run("trial", [run])[0]
    del wave["Q"]
    with pytest.raises(characterise.CharacteriseError, match="no waveform of Q"):
        characterise.pulse_judge(bench, wave, case, before)


def done(value):
    job = Future()
    job.set_result(value)
    return job


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_table_takes_the_worst_state_and_keeps_high_and_low_apart(order):
    loads_one, loads_zero = [300e-12, 200e-12, 2.5e-9], [250e-12, 320e-12, 2.5e-9]
    entry = {"pin": "CLK", "related": "CLK", "type": "min_pulse_width",
             "index_1": characterise.CONSTRAINT_SLEWS,
             "rise_constraint": [done(loads_one), done(loads_zero)][::order],
             "fall_constraint": [done([160e-12, 250e-12, 2.5e-9]), done([150e-12, 260e-12, 2.5e-9])][::order]}
    found = characterise.pulse_table(entry)
    assert found["rise_constraint"] == [300e-12, 320e-12, 2.5e-9]
    assert found["fall_constraint"] == [160e-12, 260e-12, 2.5e-9]


def test_pulse_table_without_a_state_fails():
    entry = {"index_1": characterise.CONSTRAINT_SLEWS, "rise_constraint": [], "fall_constraint": []}
    with pytest.raises(characterise.CharacteriseError):
        characterise.pulse_table(entry)


def test_pulse_width_is_written_as_a_clock_timing_group():
    cell = celldesc.load(RETDFF)
    pins = {pin: {"capacitance": 2e-15, "rise_capacitance": 2e-15, "fall_capacitance": 2e-15}
            for pin in cell.inputs}
    pulse = {"pin": "CLK", "related": "CLK", "type": "min_pulse_width", "index_1": characterise.CONSTRAINT_SLEWS,
             "rise_constraint": [323e-12, 318e-12, 2.5e-9], "fall_constraint": [162e-12, 250e-12, 2.5e-9]}
    result = {"pins": pins, "constraints": [pulse],
              "outputs": {"Q": {"max_capacitance": 1.81e-13, "arcs": []}}}
    clock = next(pin for pin in liberty.cell_view(cell, result, 137.6)["pins"] if pin["name"] == "CLK")
    group, = clock["groups"]
    assert group["attributes"] == ['related_pin : "CLK";', "timing_type : min_pulse_width;"]
    rise, fall = group["tables"]
    assert (rise["kind"], rise["template"], rise["index_2"]) == ("rise_constraint", "pulse_3", None)
    assert rise["rows"] == ["0.323, 0.318, 2.5"] and fall["rows"] == ["0.162, 0.25, 2.5"]


# ---- power down and header leakage in Liberty --------------------------------------
@pytest.mark.parametrize("name, expected", [
    ("ivsleep_retdff_1", {"CLK": "VPWR", "D": "VPWR", "RETN": "KVDD", "Q": "VPWR"}),
    ("ivsleep_aobuf_8", {"A": "KVDD", "X": "KVDD"}),
    ("ivsleep_header_8", {"SLEEP": "KVDD"}),
    ("ivsleep_ssinv_8", {"A": "VPWR", "SLEEP": "KVDD", "SLEEP_B": "KVDD", "Y": "VPWR"})])
def test_power_down_function_follows_each_pin_s_related_power(name, expected):
    cell = celldesc.load(f"cells/{name}/{name}.yaml", name)
    pins = {pin: {"capacitance": 1e-15, "rise_capacitance": 1e-15, "fall_capacitance": 1e-15}
            for pin in cell.inputs}
    outputs = {output.name: {"max_capacitance": 1e-13, "arcs": []} for output in cell.outputs}
    view = liberty.cell_view(cell, {"pins": pins, "outputs": outputs}, 10.0)
    found = {}
    for pin in view["pins"]:
        lines = [line for line in pin["attributes"] if line.startswith("power_down_function")]
        assert len(lines) == 1, pin["name"]
        found[pin["name"]] = re.fullmatch(r'power_down_function : "\(!(\w+) \+ VGND\)";', lines[0]).group(1)
    assert found == expected


@pytest.mark.parametrize("values", [(5.36e-9, 1e-15), (1e-15, 5.36e-9)])
def test_header_leakage_groups_and_worst_state(values):
    cell = celldesc.load("cells/ivsleep_header_8/ivsleep_header_8.yaml", "ivsleep_header_8")
    pins = {"SLEEP": {"capacitance": 1e-14, "rise_capacitance": 1e-14, "fall_capacitance": 1e-14}}
    leaks = [{"when": "!SLEEP", "value": values[0]}, {"when": "SLEEP", "value": values[1]}]
    view = liberty.cell_view(cell, {"pins": pins, "leakage": leaks}, 17.5)
    assert "cell_leakage_power : 5.36;" in view["attributes"]
    assert [leak["when"] for leak in view["leakage"]] == ["!SLEEP", "SLEEP"]
