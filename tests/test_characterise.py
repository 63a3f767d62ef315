# ------------------------------------------------------------------
# test_characterise.py    characteriser, measures and Liberty writer
# ------------------------------------------------------------------
"""Hand-known figures of an ideal cell, picks of worst values, and failures."""

import json
import math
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
@pytest.fixture(scope="module")
def switchbuf(tmp_path_factory):
    out = tmp_path_factory.mktemp("switchbuf") / "switchbuf.json"
    code = characterise.main(["--cell", "switchbuf", "--netlist", str(CASES / "switchbuf.spice"),
                              "--describe", str(CASES / "switchbuf.yaml"),
                              "--corner", "tt_025C_1v80", "--out", str(out), "-j", "2"])
    assert code == 0
    return json.loads(out.read_text())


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
                    "inputs: {SLEEP: KVDD}\n")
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
    assert "capacitance        : 0.005;" in sleep["attributes"]
    assert "related_power_pin  : KVDD;" in sleep["attributes"]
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


def test_every_library_cell_is_described():
    for folder in Path("cells").iterdir():
        if folder.is_dir():
            cell = celldesc.load(folder / f"{folder.name}.yaml", folder.name)
            ports = spice.subckt_ports(f"build/spice/{folder.name}.spice", folder.name)
            celldesc.check_ports(cell, ports)
