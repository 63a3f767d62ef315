# ------------------------------------------------------------------
# test_retdff.py    RETDFF_1 schematic: stand-in and supply domains
# ------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = "ivsleep_retdff_1"
RAILS = {"KVDD", "VDD", "VGND", "VPWR"}
INPUTS = {"CLK", "D", "RETN"}

# The write gate is the one path from the slave into the balloon, and
# RETN = 0 holds it off.
WRITE_GATE = {"XMPW", "XMNW"}


def devices(text, cell=CELL):
    """Devices of one subcircuit: name -> (drain, gate, source, body, model, width)."""
    found = {}
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = fields[1] == cell
            continue
        if fields[0] == ".ends":
            inside = False
            continue
        if inside and fields[0].upper().startswith("X"):
            widths = [f for f in fields if f.upper().startswith("W=")]
            if len(fields) < 6 or len(widths) != 1:
                raise ValueError(f"cannot read device line: {line}")
            found[fields[0]] = tuple(fields[1:6]) + (float(widths[0][2:]),)
    if not found:
        raise ValueError(f"no devices of {cell}")
    return found


def domain_faults(found, cut=WRITE_GATE):
    """Gates on KVDD whose input is a node driven from VPWR.

    Nodes joined through drains and sources (the write gate left out)
    form groups. A group that reaches KVDD is always on, and each gate
    input of its devices must be an input pin or a node of such a group.
    """
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for name, (drain, gate, source, body, model, width) in found.items():
        root(gate)
        if name in cut or drain in RAILS or source in RAILS:
            root(drain)
            root(source)
            continue
        parent[root(drain)] = root(source)

    supplies = {}
    for name, (drain, gate, source, body, model, width) in found.items():
        for a, b in ((drain, source), (source, drain)):
            if a in RAILS and b not in RAILS:
                supplies.setdefault(root(b), set()).add(a)

    faults = []
    for name, (drain, gate, source, body, model, width) in found.items():
        side = drain if drain not in RAILS else source
        if "KVDD" not in supplies.get(root(side), set()):
            continue
        if gate in RAILS or gate in INPUTS:
            continue
        if "KVDD" not in supplies.get(root(gate), set()):
            faults.append((name, gate))
    return sorted(faults)


def schematic():
    path = ROOT / "build" / "spice" / f"{CELL}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make views first")
    return devices(path.read_text())


def stand_in():
    return devices((ROOT / "tests" / "cases" / "spec" / "cells.inc").read_text())


# ---- stand-in of the schematic decks -----------------------------

def test_stand_in_equals_schematic():
    assert stand_in() == schematic()


def test_stand_in_difference_is_seen():
    changed = dict(stand_in())
    drain, gate, source, body, model, width = changed["XMNB1"]
    changed["XMNB1"] = (drain, "s1", source, body, model, width)
    assert changed != schematic()


# ---- supply domains ----------------------------------------------

def test_balloon_takes_no_vpwr_node():
    assert domain_faults(schematic()) == []


def test_balloon_fed_from_slave_is_caught():
    changed = dict(schematic())
    drain, gate, source, body, model, width = changed["XMPB1"]
    changed["XMPB1"] = (drain, "s1", source, body, model, width)
    assert domain_faults(changed) == [("XMPB1", "s1")]


def test_balloon_fed_from_output_pin_is_caught():
    changed = dict(schematic())
    drain, gate, source, body, model, width = changed["XMNB3"]
    changed["XMNB3"] = (drain, "Q", source, body, model, width)
    assert domain_faults(changed) == [("XMNB3", "Q")]


def test_every_pmos_body_is_vdd_and_nmos_body_vgnd():
    for name, (drain, gate, source, body, model, width) in schematic().items():
        expected = "VDD" if "pfet" in model else "VGND"
        assert body == expected, name


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        devices(".subckt ivsleep_retdff_1 A\nXM1 a b sky130_fd_pr__pfet_01v8 L=0.15\n.ends\n")
    with pytest.raises(ValueError):
        devices(".subckt other A\n.ends\n")
