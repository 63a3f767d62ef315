# ------------------------------------------------------------------
# test_kitcompare.py    table reading of the kit comparison
# ------------------------------------------------------------------
"""Table reading and figures against hand values, worst picks, and the failures of the comparison."""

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
def flop(delay=(0.36, 0.43), setup=(0.04, 0.08), drop=(), units=UNITS, **index):
    """A flop whose every table is flat, so any point inside reads its value."""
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
    text = f"""library (flops) {{ {units}
  cell (dff) {{
    area : 20.5;
    cell_leakage_power : 3.5;
    pin (CLK) {{ direction : input; {kept["clk_power"]} }}
    pin (D) {{ direction : input; {kept["d_power"]} {kept["setup"]} {kept["hold"]} }}
    pin (Q) {{ direction : output; {kept["q_timing"]} {kept["q_power"]} }}
  }}
}}"""
    return libparse.parse(text)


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


# ---- the committed Liberty beside the kit's ----------------------
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_committed_tables_print(corner, capsys):
    assert kitcompare.main(["--corner", corner]) == 0
    text = capsys.readouterr().out
    assert "CLK to Q ps" in text and "hd dfxtp_1" in text
    assert "ivsleep_aobuf_8" in text.split("\n\n")[0]
    assert "ivsleep_retdff_1" in text.split("\n\n")[1]
