# ------------------------------------------------------------------
# test_retdff_estimate.py    RETDFF_1 wiring study: netlist scaling
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location(
    "estimate", ROOT / "cells" / "ivsleep_retdff_1" / "study" / "estimate.py")
estimate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(estimate)

NETLIST = """.subckt ivsleep_retdff_1 CLK D RETN KVDD VDD VGND VPWR Q
X0 db D VPWR VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.0 as=0.4 ps=2.0 w=1 l=0.15
X1 m1 ckp db VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.84 l=0.15
Cw0 db VGND 2e-15
.ends
"""


# ---- scaling -----------------------------------------------------

def test_wire_and_junction_scale_apart():
    text = estimate.scaled(NETLIST, 0.5, 0.25)
    assert "Cw0 db VGND 1e-15" in text
    assert "ad=0.05 pd=0.25 as=0.1 ps=0.5 w=1 " in text


def test_a_device_scales_by_gate_and_net():
    text = estimate.scaled(NETLIST, 1.0, 1.0, [estimate.parse_scale("ckp:db:1.5")])
    assert "X1 m1 ckp db VDD sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.5 as=0.15 ps=1.5 w=1.26 " in text
    assert "w=1 l=0.15" in text


def test_a_gate_on_other_nets_keeps_its_width():
    text = estimate.scaled(NETLIST, 1.0, 1.0, [estimate.parse_scale("ckp:m2:2")])
    assert "w=0.84 " in text


@pytest.mark.parametrize("text", ["ckp:db", "ckp:db:x", ":db:2", "ckp:db:0", "ckp:db:-1"])
def test_a_garbled_scale_is_refused(text):
    with pytest.raises(estimate.EstimateError):
        estimate.parse_scale(text)


def test_one_net_scales_its_own_capacitors():
    text = estimate.scaled(NETLIST, 1.0, 1.0, nets=[estimate.parse_net("db:0")])
    assert "Cw0 db VGND 0\n" in text
    assert "Cw0 db VGND 2e-15" in estimate.scaled(NETLIST, 1.0, 1.0, nets=[estimate.parse_net("m1:0")])


def test_device_and_net_factors_apply_together():
    text = estimate.scaled(NETLIST, 1.0, 1.0, [estimate.parse_scale("D::2")], [estimate.parse_net("db:0.5")])
    assert "w=2 l=0.15" in text and "Cw0 db VGND 1e-15" in text


@pytest.mark.parametrize("text", ["db", "db:x", ":0.5", "db:-1"])
def test_a_garbled_net_factor_is_refused(text):
    with pytest.raises(estimate.EstimateError):
        estimate.parse_net(text)


def test_a_garbled_capacitor_is_refused():
    with pytest.raises(estimate.EstimateError):
        estimate.scaled(NETLIST.replace("2e-15", "two"), 1.0, 1.0)


def test_a_netlist_without_the_cell_is_refused():
    with pytest.raises(estimate.EstimateError):
        estimate.scaled(NETLIST.replace("ivsleep_retdff_1", "nokit_dff"), 1.0, 1.0)


# ---- deck and output ---------------------------------------------

def test_the_deck_is_cut_to_one_part_without_restore():
    text = estimate.deck("retn")
    assert "foreach phase 1\n" in text and "foreach stored" not in text


def test_the_stand_in_is_replaced():
    text = estimate.stand_ins(NETLIST)
    assert text.count(".subckt ivsleep_retdff_1 ") == 1 and "X1 m1 ckp db" in text


def test_output_without_figures_fails():
    with pytest.raises(estimate.EstimateError):
        estimate.figures("Error: no such model\n")
    assert estimate.figures("d_setup_ps = 9.1e+01\n") == [("d_setup_ps", 91.0)]
