# ------------------------------------------------------------------
# kitcompare.py    library cells beside their nearest kit cells
# ------------------------------------------------------------------
"""Prints area, delay, slew, energy and leakage of each cell beside a sky130_fd_sc_hd cell."""

import argparse
import os
import sys
from pathlib import Path

import numpy

from ivsleep import libparse
from ivsleep.libparse import numbers

KIT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
SLEW = 0.15

# ours, arc condition, kit cell, input, output, load in pF
PAIRS = [
    ("ivsleep_aobuf_8",  None,              "sky130_fd_sc_hd__buf_8",   "A",   "X", 0.05),
    ("ivsleep_ssinv_8",  "!SLEEP&SLEEP_B",  "sky130_fd_sc_hd__inv_8",   "A",   "Y", 0.05),
    ("ivsleep_retdff_1", None,              "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q", 0.005),
]


class CompareError(ValueError):
    pass


def lookup(group, slew, load):
    """Bilinear reading of a 2-D table at (slew, load)."""
    index_1 = numbers(group.complex("index_1")[0])
    index_2 = numbers(group.complex("index_2")[0])
    values = numpy.array([numbers(row) for row in group.complex("values")])
    if not (index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]):
        raise CompareError(f"{group.kind}: ({slew}, {load}) lies outside the table")
    across = [numpy.interp(load, index_2, row) for row in values]
    return float(numpy.interp(slew, index_1, across))


def arc(cell, related, output, condition):
    pin = cell.find("pin", output)
    timing = [t for t in pin.all("timing") if t.get("related_pin") == related
              and (condition is None or t.get("when") == condition)]
    power = [p for p in pin.all("internal_power") if p.get("related_pin") == related
             and (condition is None or p.get("when") in (None, condition))]
    if not timing or not power:
        raise CompareError(f"{cell.name}: no arc {related} to {output}")
    return timing[0], power[0]


def figures(cell, related, output, condition, load):
    timing, power = arc(cell, related, output, condition)
    read = {kind: lookup(timing.find(kind), SLEW, load) * 1e3
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    energy = sum(lookup(power.find(kind), SLEW, load) for kind in ("rise_power", "fall_power")) * 1e3
    return {"area": float(cell.get("area")),
            "delay": max(read["cell_rise"], read["cell_fall"]),
            "slew": max(read["rise_transition"], read["fall_transition"]),
            "energy": energy / 2,
            "leakage": float(cell.get("cell_leakage_power")),
            "input": float(cell.find("pin", related).get("capacitance")) * 1e3}


def table(corner, ours_path, kit_path):
    ours = libparse.read(ours_path)
    kit = libparse.read(kit_path)
    rows = []
    for name, condition, kit_name, related, output, load in PAIRS:
        mine = ours.find("cell", name)
        theirs = kit.find("cell", kit_name)
        if mine is None or theirs is None:
            raise CompareError(f"{name if mine is None else kit_name} is not in its Liberty")
        rows.append((name, kit_name, load, figures(mine, related, output, condition, load),
                     figures(theirs, related, output, None, load)))
    return rows


def render(corner, rows):
    head = ["Cell", "Load fF", "Area um2", "Delay ps", "Slew ps", "Energy fJ", "Leakage nW", "Input fF"]
    lines = []
    for name, kit_name, load, mine, theirs in rows:
        for label, entry in ((name, mine), (kit_name.replace("sky130_fd_sc_hd__", "hd "), theirs)):
            lines.append([label, f"{load * 1e3:g}", f"{entry['area']:.2f}", f"{entry['delay']:.1f}",
                          f"{entry['slew']:.1f}", f"{entry['energy']:.1f}", f"{entry['leakage']:.3g}",
                          f"{entry['input']:.2f}"])
    widths = [max(len(row[i]) for row in lines + [head]) for i in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(h.ljust(w) for h, w in zip(head, widths)), rule]
    text += ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip() for row in lines]
    return "\n".join(text + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivsleep.kitcompare", description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--lib", default="lib/ivsleep__{corner}.lib")
    args = parser.parse_args(argv)
    root = os.environ.get("PDK_ROOT")
    try:
        if not root:
            raise CompareError("PDK_ROOT is not set")
        rows = table(args.corner, args.lib.format(corner=args.corner),
                     Path(root) / KIT.format(corner=args.corner))
    except (CompareError, libparse.LibertyError) as error:
        print(f"kitcompare: {error}", file=sys.stderr)
        return 1
    print(render(args.corner, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
