# ------------------------------------------------------------------
# test_kitcompare.py    table reading of the kit comparison
# ------------------------------------------------------------------
"""Table reading and figures against hand values, worst picks, and the failures of the comparison."""

import os
from pathlib import Path

import pytest

from ivsleep import kitcompare, libparse

TABLE = """
cell_rise (t) {
  index_1 ("0.1, 0.3");
  index_2 ("0.01, 0.05");
  values ("1.0, 3.0", "2.0, 8.0");
}
"""


def test_lookup_is_bilinear():
    group = libparse.parse(TABLE)
    assert kitcompare.lookup(group, 0.1, 0.01) == pytest.approx(1.0)
    assert kitcompare.lookup(group, 0.3, 0.05) == pytest.approx(8.0)
    # half way on both: (1 + 3 + 2 + 8) / 4
    assert kitcompare.lookup(group, 0.2, 0.03) == pytest.approx(3.5)
    # slew runs along rows, load along columns
    assert kitcompare.lookup(group, 0.1, 0.05) == pytest.approx(3.0)
    assert kitcompare.lookup(group, 0.3, 0.01) == pytest.approx(2.0)


def test_lookup_outside_the_table_fails():
    group = libparse.parse(TABLE)
    with pytest.raises(kitcompare.CompareError, match="outside"):
        kitcompare.lookup(group, 0.31, 0.03)


def test_missing_kit_cell_fails(tmp_path, monkeypatch, capsys):
    lib = tmp_path / "nokit__tt_025C_1v80.lib"
    lib.write_text("library (nokit) {\n}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert kitcompare.main(["--lib", str(lib)]) == 1
    assert "kitcompare:" in capsys.readouterr().err


# ---- small libraries ---------------------------------------------
UNITS = """
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
"""


def grid(kind, value, index_1="0.01, 1.5", index_2="0.001, 0.1"):
    return (f'{kind} (t) {{ index_1 ("{index_1}"); index_2 ("{index_2}"); '
            f'values ("{value}, {value}", "{value}, {value}"); }}')


def line(kind, value, index_1="0.01, 1.5"):
    return f'{kind} (t) {{ index_1 ("{index_1}"); values ("{value}, {value}"); }}'


@pytest.mark.parametrize("rise, fall", [(0.12, 0.18), (0.18, 0.12)])
def test_buffer_delay_and_slew_are_the_slower_edge(rise, fall):
    tables = " ".join(grid(kind, value) for kind, value in (
        ("cell_rise", rise), ("cell_fall", fall), ("rise_transition", rise / 2), ("fall_transition", fall / 2)))
    cell = libparse.parse(f"""cell (buf) {{ area : 5; cell_leakage_power : 1;
      pin (A) {{ direction : input; capacitance : 0.002; }}
      pin (X) {{ direction : output;
        timing () {{ related_pin : "A"; {tables} }}
        internal_power () {{ related_pin : "A"; {grid("rise_power", 1)} {grid("fall_power", 3)} }} }} }}""")
    found = kitcompare.figures(cell, "A", "X", None, 0.05)
    assert found["delay"] == pytest.approx(180)
    assert found["slew"] == pytest.approx(90)
    assert found["energy"] == pytest.approx(2000)


# ---- flip-flops --------------------------------------------------
def flop(*args, **kwargs):
    return libparse.parse(flop_text(*args, **kwargs))


def flop_text(delay=(0.36, 0.43), setup=(0.04, 0.08), drop=(), units=UNITS, cells=None, **index):
    """A library of flops whose every table is flat, so any point inside reads its value.

    CELLS maps each cell's name to its area; the default is one cell dff.
    """
    q_load = index.get("q_load", "0.001, 0.1")
    setup_slew = index.get("setup_slew", "0.01, 1.5")
    d_slew = index.get("d_slew", "0.01, 1.5")
    groups = {
        "clk_power": f"internal_power () {{ {line('rise_power', 0.100)} "
                     + ("" if "clk_fall" in drop else line("fall_power", 0.004)) + " }",
        "d_power":   f"internal_power () {{ {line('rise_power', 0.002, d_slew)} "
                     f"{line('fall_power', 0.006, d_slew)} }}",
        "setup":     f'timing () {{ related_pin : "CLK"; timing_type : setup_rising; '
                     f'{grid("rise_constraint", setup[0], setup_slew, setup_slew)} '
                     f'{grid("fall_constraint", setup[1], setup_slew, setup_slew)} }}',
        "hold":      f'timing () {{ related_pin : "CLK"; timing_type : hold_rising; '
                     f'{grid("rise_constraint", 0.5)} {grid("fall_constraint", 0.5)} }}',
        "q_timing":  f'timing () {{ related_pin : "CLK"; timing_type : rising_edge; '
                     f'{grid("cell_rise", delay[0], index_2=q_load)} '
                     f'{grid("cell_fall", delay[1], index_2=q_load)} }}',
        "q_power":   f'internal_power () {{ related_pin : "CLK"; '
                     f'{grid("rise_power", 0.030, index_2=q_load)} '
                     f'{grid("fall_power", 0.020, index_2=q_load)} }}',
    }
    kept = {key: ("" if key in drop else text) for key, text in groups.items()}
    body = "".join(f"""
  cell ({name}) {{
    area : {area};
    cell_leakage_power : 3.5;
    pin (CLK) {{ direction : input; {kept["clk_power"]} }}
    pin (D) {{ direction : input; {kept["d_power"]} {kept["setup"]} {kept["hold"]} }}
    pin (Q) {{ direction : output; {kept["q_timing"]} {kept["q_power"]} }}
  }}""" for name, area in (cells or {"dff": 20.5}).items())
    return f"library (flops) {{ {units}{body}\n}}\n"


def flop_figures(library):
    return kitcompare.flop_figures(library.find("cell", "dff"), "CLK", "D", "Q", 0.005)


def test_flop_figures_by_hand():
    found = flop_figures(flop())
    assert found["area"] == pytest.approx(20.5)
    assert found["leakage"] == pytest.approx(3.5)
    # mean of Q's 30 and 20 fJ, CLK falling 4 fJ, mean of D's 2 and 6 fJ;
    # CLK's rising 100 fJ belongs to edges that move nothing
    assert found["energy"] == pytest.approx(25 + 4 + 4)


@pytest.mark.parametrize("delay", [(0.36, 0.43), (0.43, 0.36)])
def test_clock_to_q_is_the_slower_edge(delay):
    assert flop_figures(flop(delay=delay))["delay"] == pytest.approx(430)


@pytest.mark.parametrize("setup", [(0.04, 0.08), (0.08, 0.04)])
def test_setup_is_the_worse_constraint(setup):
    assert flop_figures(flop(setup=setup))["setup"] == pytest.approx(80)


@pytest.mark.parametrize("missing", ["setup", "q_timing", "q_power", "clk_power", "clk_fall", "d_power"])
def test_missing_flop_group_fails(missing):
    with pytest.raises(kitcompare.CompareError):
        flop_figures(flop(drop=(missing,)))


@pytest.mark.parametrize("index", [{"setup_slew": "0.151, 1.5"}, {"setup_slew": "0.01, 0.149"},
                                   {"q_load": "0.00501, 0.1"}, {"d_slew": "0.151, 1.5"}])
def test_point_just_outside_an_index_fails(index):
    with pytest.raises(kitcompare.CompareError, match="outside"):
        flop_figures(flop(**index))


def test_point_on_an_index_end_passes():
    found = flop_figures(flop(setup_slew="0.15, 1.5", q_load="0.005, 0.1", d_slew="0.01, 0.15"))
    assert found["setup"] == pytest.approx(80)


def test_linear_reading_of_one_index():
    group = libparse.parse('fall_power (t) { index_1 ("0.1, 0.3"); values ("2.0, 6.0"); }')
    assert kitcompare.lookup(group, 0.15) == pytest.approx(3.0)
    with pytest.raises(kitcompare.CompareError):
        kitcompare.lookup(libparse.parse(TABLE), 0.15)


@pytest.mark.parametrize("text", [
    'cell_rise (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.05"); values ("1.0, 3.0", "2.0"); }',
    'cell_rise (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.05"); values ("1.0, 3.0"); }',
    'cell_rise (t) { index_1 ("0.3, 0.1"); index_2 ("0.01, 0.05"); values ("1.0, 3.0", "2.0, 8.0"); }',
    'cell_rise (t) { index_2 ("0.01, 0.05"); values ("1.0, 3.0", "2.0, 8.0"); }',
])
def test_garbled_table_fails(text):
    with pytest.raises(kitcompare.CompareError):
        kitcompare.lookup(libparse.parse(text), 0.2, 0.03)


@pytest.mark.parametrize("units", [UNITS.replace('"1ns"', '"1ps"'),
                                   UNITS.replace("(1, pf)", "(1, ff)"),
                                   UNITS.replace('leakage_power_unit : "1nW";', "")])
def test_other_units_fail(units):
    with pytest.raises(kitcompare.CompareError):
        kitcompare.check_units(flop(units=units))
    kitcompare.check_units(flop())


# ---- sites per device --------------------------------------------
LEF = """MACRO wide_1
  CLASS CORE ;
  SIZE {width} BY 2.720 ;
END wide_1
"""

NETLIST = """.subckt wide_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND A sky130_fd_pr__diode_pw2nd_05v5 area=0.1 pj=1.2
C0 A VGND 0.5f
.ends
"""


@pytest.mark.parametrize("width, count", [("7.360", 16), ("0.460", 1), ("14.26", 31)])
def test_sites_of_a_whole_width(width, count):
    assert kitcompare.sites(LEF.format(width=width), "wide_1") == count


@pytest.mark.parametrize("width", ["7.361", "7.359", "0.000"])
def test_width_off_the_site_grid_fails(width):
    with pytest.raises(kitcompare.CompareError, match="no whole number"):
        kitcompare.sites(LEF.format(width=width), "wide_1")


def test_devices_are_transistors_only():
    # the diode and the capacitor are no devices, the continued pfet is one
    assert kitcompare.devices(NETLIST, "wide_1") == 2


@pytest.mark.parametrize("text, cell", [(NETLIST, "narrow_1"), (LEF.format(width="7.36"), "wide_1"),
                                        (NETLIST.replace("sky130_fd_pr__nfet_01v8", "nmos")
                                         .replace("sky130_fd_pr__pfet_01v8_hvt", "pmos"), "wide_1")])
def test_netlist_without_devices_fails(text, cell):
    with pytest.raises(kitcompare.CompareError):
        kitcompare.devices(text, cell)


@pytest.mark.parametrize("text, cell", [
    (LEF.format(width="7.36"), "wide"),
    (LEF.format(width="7.36").replace("wide_1", "bare_1").replace("  SIZE 7.36 BY 2.720 ;\n", "")
     + LEF.format(width="7.36"), "bare_1"),
])
def test_lef_without_the_macro_or_its_size_fails(text, cell):
    with pytest.raises(kitcompare.CompareError, match="no SIZE"):
        kitcompare.sites(text, cell)


def test_density_is_sites_over_devices(tmp_path):
    (tmp_path / "wide_1.lef").write_text(LEF.format(width="1.38"))
    (tmp_path / "wide_1.spice").write_text(NETLIST)
    assert kitcompare.density(tmp_path / "wide_1.lef", tmp_path / "wide_1.spice", "wide_1") == pytest.approx(1.5)
    with pytest.raises(kitcompare.CompareError, match="cannot read"):
        kitcompare.density(tmp_path / "wide_1.lef", tmp_path / "none.spice", "wide_1")


# Hand counts of the kit's LEF and netlist: 7.36 um and 14.26 um wide,
# 24 and 48 transistors.
@pytest.mark.parametrize("cell, hand", [("sky130_fd_sc_hd__dfxtp_1", 16 / 24),
                                        ("sky130_fd_sc_hd__sdfbbp_1", 31 / 48)])
def test_kit_flop_density_by_hand(cell, hand):
    root = Path(os.environ["PDK_ROOT"])
    found = kitcompare.density(root / kitcompare.KIT_LEF, root / kitcompare.KIT_SPICE, cell)
    assert found == pytest.approx(hand, rel=1e-9)


# ---- which Liberty each flop is read from ----------------------------
def test_kit_flops_come_from_the_harness_liberty(tmp_path, monkeypatch):
    monkeypatch.setattr(kitcompare, "PAIRS", [])
    ours = tmp_path / "ours.lib"
    kit = tmp_path / "kit.lib"
    harness = tmp_path / "harness.lib"
    ours.write_text(flop_text(cells={"ivsleep_retdff_1": 137.6}))
    kit.write_text(flop_text(cells={"sky130_fd_sc_hd__dfxtp_1": 1.0, "sky130_fd_sc_hd__sdfbbp_1": 2.0}))
    harness.write_text(flop_text(cells={"sky130_fd_sc_hd__dfxtp_1": 20.0, "sky130_fd_sc_hd__sdfbbp_1": 38.8}))
    layout = {"ivsleep_retdff_1": 1.5, "sky130_fd_sc_hd__dfxtp_1": 0.25, "sky130_fd_sc_hd__sdfbbp_1": 0.75}
    _, flops = kitcompare.table(ours, kit, harness, layout.get)
    assert [(label, found["area"], found["density"]) for label, _, found in flops] == [
        ("ivsleep_retdff_1", 137.6, 1.5), ("hd dfxtp_1", 20.0, 0.25), ("hd sdfbbp_1", 38.8, 0.75)]
    text = kitcompare.render(flops, kitcompare.SEQUENTIAL)
    row = next(line for line in text.splitlines() if line.startswith("hd sdfbbp_1"))
    assert "Sites per device" in text and row.split()[2:4] == ["5", "38.80"] and row.split()[-1] == "0.750"


@pytest.mark.parametrize("harness_cells, units", [
    ({"sky130_fd_sc_hd__dfxtp_1": 20.0}, UNITS),
    ({"sky130_fd_sc_hd__dfxtp_1": 20.0, "sky130_fd_sc_hd__sdfbbp_1": 38.8}, UNITS.replace('"1nW"', '"1pW"')),
])
def test_harness_liberty_short_of_a_flop_or_in_other_units_fails(tmp_path, monkeypatch, harness_cells, units):
    monkeypatch.setattr(kitcompare, "PAIRS", [])
    ours = tmp_path / "ours.lib"
    harness = tmp_path / "harness.lib"
    ours.write_text(flop_text(cells={"ivsleep_retdff_1": 137.6}))
    harness.write_text(flop_text(units=units, cells=harness_cells))
    with pytest.raises(kitcompare.CompareError):
        kitcompare.table(ours, ours, harness, lambda cell: 1.0)


def test_missing_harness_liberty_fails(capsys):
    assert kitcompare.main(["--flops", "build/nokit/kit_flops__{corner}.lib"]) == 1
    assert "kitcompare:" in capsys.readouterr().err


# ---- the committed Liberty beside the kit's ----------------------
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_committed_tables_print(corner, capsys):
    assert kitcompare.main(["--corner", corner]) == 0
    text = capsys.readouterr().out
    combinational, flops = text.split("\n\n")
    assert "ivsleep_aobuf_8" in combinational and "hd dfxtp_1" in combinational
    assert "CLK to Q ps" in flops and "Sites per device" in flops
    assert [line.split()[0] for line in flops.splitlines() if not line.startswith(("=", "Cell"))] == [
        "ivsleep_retdff_1", "hd", "hd"]
    assert "hd dfxtp_1" in flops and "hd sdfbbp_1" in flops


@pytest.mark.parametrize("choice, first", [("logic", "ivsleep_aobuf_8"), ("flops", "ivsleep_retdff_1")])
def test_one_table_alone(choice, first, capsys):
    assert kitcompare.main(["--table", choice]) == 0
    text = capsys.readouterr().out
    assert "\n\n" not in text.strip()
    assert text.splitlines()[3].split()[0] == first
