# ------------------------------------------------------------------
# kitcompare.py    library cells beside their nearest kit cells
# ------------------------------------------------------------------
"""Prints each cell's figures beside those of its nearest sky130_fd_sc_hd cell."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy

from ivsleep import libparse
from ivsleep.libparse import numbers

KIT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SLEW = 0.15
SITE = 0.46

# ours, arc condition, kit cell, input, output, load in pF
PAIRS = [
    ("ivsleep_aobuf_8",  None,              "sky130_fd_sc_hd__buf_8",   "A",   "X", 0.05),
    ("ivsleep_ssinv_8",  "!SLEEP&SLEEP_B",  "sky130_fd_sc_hd__inv_8",   "A",   "Y", 0.05),
    ("ivsleep_retdff_1", None,              "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q", 0.005),
]

# ours, kit cells, clock, data, output, load in pF
FLOPS = [
    ("ivsleep_retdff_1", ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__sdfbbp_1"), "CLK", "D", "Q", 0.005),
]

# Figures are read as ns, pF, pJ and nW, so other units are refused.
UNITS = {"time_unit":            (1.0, "ns"),
         "voltage_unit":         (1.0, "v"),
         "capacitive_load_unit": (1.0, "pf"),
         "leakage_power_unit":   (1.0, "nw")}


class CompareError(ValueError):
    pass


# ---- tables and attributes ---------------------------------------

def lookup(group, slew, load=None):
    """Reading of a table at SLEW, bilinear at (SLEW, LOAD) where it has two indexes."""
    point = [slew] if load is None else [slew, load]
    axes = [axis(group, key) for key in ("index_1", "index_2")[:len(point)]]
    if load is None and group.complex("index_2") is not None:
        raise CompareError(f"{group.kind}: a 2-D table read at one point")
    rows = [numbers(row) for row in group.complex("values") or ()]
    if load is None:
        full = len(rows) == 1 and len(rows[0]) == len(axes[0])
    else:
        full = len(rows) == len(axes[0]) and all(len(row) == len(axes[1]) for row in rows)
    if not full:
        raise CompareError(f"{group.kind}: its values do not fill its index")
    values = numpy.array(rows[0] if load is None else rows)
    for where, found in zip(point, axes):
        if not found[0] <= where <= found[-1]:
            raise CompareError(f"{group.kind}: {tuple(point)} lies outside the table")
    if load is None:
        return float(numpy.interp(slew, axes[0], values))
    across = [numpy.interp(load, axes[1], row) for row in values]
    return float(numpy.interp(slew, axes[0], across))


def axis(group, key):
    found = group.complex(key)
    if not found:
        raise CompareError(f"{group.kind}: no {key}")
    points = numbers(found[0])
    if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise CompareError(f"{group.kind}: {key} does not rise")
    return points


def number(group, key):
    value = group.get(key)
    if value is None:
        raise CompareError(f"{group.name}: no {key}")
    try:
        return float(value)
    except ValueError:
        raise CompareError(f"{group.name}: {key} {value!r} is not a number") from None


def check_units(library):
    for key, (scale, unit) in UNITS.items():
        found = library.complex(key) or (library.get(key) or "",)
        text = ",".join(found)
        match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*,?\s*([A-Za-z]+)\s*", text)
        if not match or float(match.group(1)) != scale or match.group(2).lower() != unit:
            raise CompareError(f"{library.name}: {key} is {text or 'missing'}, not {scale:g}{unit}")


def only(groups, what):
    """The one group of GROUPS; none or several is an error."""
    if len(groups) != 1:
        raise CompareError(f"{what}: {'no' if not groups else len(groups)} groups")
    return groups[0]


def part(group, kind):
    found = group.find(kind)
    if found is None:
        related = group.get("related_pin")
        raise CompareError(f"{group.kind}{' of ' + related if related else ''}: no {kind}")
    return found


def pin_of(cell, name):
    pin = cell.find("pin", name)
    if pin is None:
        raise CompareError(f"{cell.name}: no pin {name}")
    return pin


# ---- combinational cells -----------------------------------------

def arc(cell, related, output, condition):
    pin = pin_of(cell, output)
    timing = [t for t in pin.all("timing") if t.get("related_pin") == related
              and (condition is None or t.get("when") == condition)]
    power = [p for p in pin.all("internal_power") if p.get("related_pin") == related
             and (condition is None or p.get("when") in (None, condition))]
    if not timing or not power:
        raise CompareError(f"{cell.name}: no arc {related} to {output}")
    return timing[0], power[0]


def figures(cell, related, output, condition, load):
    timing, power = arc(cell, related, output, condition)
    read = {kind: lookup(part(timing, kind), SLEW, load) * 1e3
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    energy = sum(lookup(part(power, kind), SLEW, load) for kind in ("rise_power", "fall_power")) * 1e3
    return {"area": number(cell, "area"),
            "delay": max(read["cell_rise"], read["cell_fall"]),
            "slew": max(read["rise_transition"], read["fall_transition"]),
            "energy": energy / 2,
            "leakage": number(cell, "cell_leakage_power"),
            "input": number(pin_of(cell, related), "capacitance") * 1e3}


# ---- flip-flops --------------------------------------------------

def flop_figures(cell, clock, data, output, load):
    """Area, clock to output, setup, energy of a cycle with the data toggling, and leakage.

    The cycle's energy is the mean of the output's rising and falling
    clock-edge energy, the clock's falling edge, which never moves the
    output, and one data edge, the mean of its rise and fall.
    """
    out = pin_of(cell, output)
    edge = only([t for t in out.all("timing") if t.get("related_pin") == clock
                 and t.get("timing_type") == "rising_edge"], f"{cell.name}: {clock} to {output} timing")
    delay = max(lookup(part(edge, kind), SLEW, load) for kind in ("cell_rise", "cell_fall"))

    # both slews are SLEW, so the order of the two indexes does not matter
    constraint = only([t for t in pin_of(cell, data).all("timing") if t.get("related_pin") == clock
                       and t.get("timing_type") == "setup_rising"], f"{cell.name}: {data} setup_rising")
    setup = max(lookup(part(constraint, kind), SLEW, SLEW) for kind in ("rise_constraint", "fall_constraint"))

    moving = only([p for p in out.all("internal_power") if p.get("related_pin") == clock],
                  f"{cell.name}: {output} internal_power of {clock}")
    quiet = only(pin_of(cell, clock).all("internal_power"), f"{cell.name}: {clock} internal_power")
    toggle = only(pin_of(cell, data).all("internal_power"), f"{cell.name}: {data} internal_power")
    energy = (sum(lookup(part(moving, kind), SLEW, load) for kind in ("rise_power", "fall_power")) / 2
              + lookup(part(quiet, "fall_power"), SLEW)
              + sum(lookup(part(toggle, kind), SLEW) for kind in ("rise_power", "fall_power")) / 2)

    return {"area": number(cell, "area"),
            "delay": delay * 1e3,
            "setup": setup * 1e3,
            "energy": energy * 1e3,
            "leakage": number(cell, "cell_leakage_power")}


# ---- width and devices -------------------------------------------

def sites(lef_text, cell):
    """Width of CELL's LEF macro in placement sites."""
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", lef_text, re.S | re.M)
    match = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro.group(1), re.M)
    if not match:
        raise CompareError(f"{cell}: no SIZE in its LEF")
    count = float(match.group(1)) / SITE
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise CompareError(f"{cell}: width {match.group(1)} um is no whole number of {SITE} um sites")
    return round(count)


def devices(spice_text, cell):
    """Transistor instances of .subckt CELL, one for each line."""
    text = re.sub(r"\n\+", " ", spice_text)
    match = re.search(rf"^\.subckt {re.escape(cell)}\s(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise CompareError(f"{cell}: no .subckt in its netlist")
    count = sum(1 for line in match.group(1).splitlines()
                if line[:1] in "XxMm" and re.search(r"\ssky130_fd_pr__\w*fet\w*(\s|$)", line))
    if count == 0:
        raise CompareError(f"{cell}: no transistor in its netlist")
    return count


def density(lef_path, spice_path, cell):
    """Sites per device of CELL, from the LEF and the netlist that hold it."""
    texts = []
    for path in (lef_path, spice_path):
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise CompareError(f"{cell}: cannot read {path}: {error.strerror}") from None
    return sites(texts[0], cell) / devices(texts[1], cell)


# ---- libraries ---------------------------------------------------

def cells(ours, kit, name, kit_name):
    mine = ours.find("cell", name)
    theirs = kit.find("cell", kit_name)
    if mine is None or theirs is None:
        raise CompareError(f"{name if mine is None else kit_name} is not in its Liberty")
    return mine, theirs


def table(ours_path, kit_path, flops_path, layout):
    """Rows of the combinational cells and rows of the flip-flops.

    The flops of the kit are read from FLOPS_PATH, the Liberty that this
    project's characteriser wrote for them. LAYOUT gives a cell's sites per
    device.
    """
    ours = libparse.read(ours_path)
    kit = libparse.read(kit_path)
    harness = libparse.read(flops_path)
    for library in (ours, kit, harness):
        check_units(library)
    rows, flops = [], []
    for name, condition, kit_name, related, output, load in PAIRS:
        mine, theirs = cells(ours, kit, name, kit_name)
        rows.append((name, load, figures(mine, related, output, condition, load)))
        rows.append((short(kit_name), load, figures(theirs, related, output, None, load)))
    for name, kit_names, clock, data, output, load in FLOPS:
        for cell_name, library in [(name, ours)] + [(kit_name, harness) for kit_name in kit_names]:
            cell = library.find("cell", cell_name)
            if cell is None:
                raise CompareError(f"{cell_name} is not in its Liberty")
            found = flop_figures(cell, clock, data, output, load)
            found["density"] = layout(cell_name)
            flops.append((short(cell_name), load, found))
    return rows, flops


def short(name):
    return name.replace("sky130_fd_sc_hd__", "hd ")


# ---- text --------------------------------------------------------

COMBINATIONAL = [("Area um2", "area", ".2f"), ("Delay ps", "delay", ".1f"), ("Slew ps", "slew", ".1f"),
                 ("Energy fJ", "energy", ".1f"), ("Leakage nW", "leakage", ".3g"),
                 ("Input fF", "input", ".2f")]
SEQUENTIAL    = [("Area um2", "area", ".2f"), ("CLK to Q ps", "delay", ".1f"),
                 ("D setup ps", "setup", ".1f"), ("Cycle fJ", "energy", ".1f"),
                 ("Leakage nW", "leakage", ".3g"), ("Sites per device", "density", ".3f")]


def render(rows, columns=COMBINATIONAL):
    head = ["Cell", "Load fF"] + [title for title, _, _ in columns]
    lines = [[label, f"{load * 1e3:g}"] + [format(entry[key], form) for _, key, form in columns]
             for label, load, entry in rows]
    widths = [max(len(row[i]) for row in lines + [head]) for i in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(h.ljust(w) for h, w in zip(head, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip() for row in lines]
    return "\n".join(text + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivsleep.kitcompare", description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--lib", default="lib/ivsleep__{corner}.lib")
    parser.add_argument("--flops", default="kit/kit_flops__{corner}.lib",
                        help="Liberty of the kit's flops from make kit")
    parser.add_argument("--lef", default="lef/{cell}.lef")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice",
                        help="netlist whose transistors are counted (make extract)")
    parser.add_argument("--table", choices=("both", "logic", "flops"), default="both")
    args = parser.parse_args(argv)
    root = os.environ.get("PDK_ROOT")

    # kit cells are counted in the kit's own LEF and netlist
    def layout(cell):
        if cell.startswith("sky130_fd_sc_hd__"):
            return density(Path(root) / KIT_LEF, Path(root) / KIT_SPICE, cell)
        return density(args.lef.format(cell=cell), args.netlist.format(cell=cell), cell)

    try:
        if not root:
            raise CompareError("PDK_ROOT is not set")
        rows, flops = table(args.lib.format(corner=args.corner), Path(root) / KIT.format(corner=args.corner),
                            args.flops.format(corner=args.corner), layout)
    except (CompareError, libparse.LibertyError) as error:
        print(f"kitcompare: {error}", file=sys.stderr)
        return 1
    printed = {"logic": [render(rows)], "flops": [render(flops, SEQUENTIAL)]}
    printed["both"] = printed["logic"] + printed["flops"]
    print("\n\n".join(printed[args.table]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
