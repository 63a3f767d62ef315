#!/usr/bin/env python3
# ------------------------------------------------------------------
# circuit.py    RETDFF_1 schematic of a study floor plan
# ------------------------------------------------------------------
"""Writes a copy of the RETDFF_1 schematic with the circuit that a study floor plan draws.

    python3 cells/ivsleep_retdff_1/study/circuit.py PLAN OUT.sch

PLAN is 42 or 40, after floorplan_42.tcl and floorplan_40.tcl.
"""
import re
import sys
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[1] / "ivsleep_retdff_1.sch"

# ---- changes -----------------------------------------------------
# width of each resized device
WIDTHS = {
    "MPC1": 1.5,  "MNC1": 1.0,  "MPC2": 1.5,  "MNC2": 1.0,
    "MPD":  0.96, "MND":  0.64, "MPM":  0.96, "MNM":  0.64,
    "MPQ":  0.96, "MNQ":  0.64,
    "MPRI": 1.26, "MNRI": 0.96, "MPRT": 1.26, "MNRT": 0.96, "MPRQ": 1.26, "MNRQ": 0.96,
}

# device: (one diffusion net, gate, other diffusion net)
REWIRED = {
    # RETQ pull-down from VGND: ckp, RETN, rq
    "MNL2": ("VGND", "ckp", "lb"), "MNLR": ("lb", "RETN", "la"), "MNL1": ("la", "rq", "rqb"),
    # balloon keeper from b1: b2, then RETN or retnb at the supply
    "MPB2": ("b1", "b2", "bp"), "MPB3": ("bp", "RETN", "KVDD"),
    "MNB2": ("b1", "b2", "bn"), "MNB3": ("bn", "retnb", "VGND"),
}

# one RETQ device for each slave branch in place of the shared one
SPLIT = {
    "MPS2": ("sp1", "ckn", "spi"), "MPSR": ("spi", "rqb", "s1"), "MPS4": ("sp2", "ckp", "spk"),
    "MNS2": ("sn1", "ckp", "sni"), "MNSR": ("sni", "rq", "s1"), "MNS4": ("sn2", "ckn", "snk"),
}

# new device: (copied from, diffusion, gate, diffusion, width)
ADDED = {
    "42": {"MPD2": ("MPD", "VPWR", "D", "db", 0.96), "MND2": ("MND", "db", "D", "VGND", 0.64),
           "MPSR2": ("MPSR", "spk", "rqb", "s1", 0.42), "MNSR2": ("MNSR", "snk", "rq", "s1", 0.42)},
    "40": {"MPD2": ("MPD", "VPWR", "D", "db", 0.96), "MND2": ("MND", "db", "D", "VGND", 0.64)},
}


# ---- schematic ---------------------------------------------------

class Schematic:
    """Device blocks of an xschem sheet, each followed by its four pin labels."""

    def __init__(self, text):
        self.lines = text.split("\n")
        self.blocks = {}
        self.added = []
        self.label = max(int(number) for number in re.findall(r"name=l(\d+) ", text))
        index = 0
        while index < len(self.lines):
            found = re.match(r"C \{sky130_fd_pr/[^}]+\} (-?\d+) (-?\d+) 0 0 \{name=(\w+)$", self.lines[index])
            if not found:
                index += 1
                continue
            end = self.lines.index("}", index)
            labels = list(range(end + 1, end + 5))
            if not all("lab_pin" in self.lines[k] for k in labels):
                raise ValueError(f"{found.group(3)} is not followed by four pin labels")
            self.blocks[found.group(3)] = (index, end, labels, int(found.group(1)), int(found.group(2)))
            index = end + 5

    def width(self, name, value):
        start, end = self.blocks[name][:2]
        for k in range(start, end):
            if self.lines[k].startswith("W="):
                self.lines[k] = f"W={value}"
                return
        raise ValueError(f"{name} has no W")

    def wire(self, name, nets):
        for k, net in zip(self.blocks[name][2], nets):
            self.lines[k] = re.sub(r"lab=\S+\}", f"lab={net}}}", self.lines[k])

    def copy(self, source, name, nets, width, shift=120):
        start, end, labels, x, y = self.blocks[source]
        out = [self.lines[start].replace(f"{x} {y} 0 0 {{name={source}", f"{x + shift} {y} 0 0 {{name={name}")]
        out += [f"W={width}" if line.startswith("W=") else line for line in self.lines[start + 1:end + 1]]
        for k, net in zip(labels, (*nets, None)):
            self.label += 1
            found = re.match(r"C \{devices/lab_pin.sym\} (-?\d+) (-?\d+) (.*)$", self.lines[k])
            line = f"C {{devices/lab_pin.sym}} {int(found.group(1)) + shift} {found.group(2)} {found.group(3)}"
            line = re.sub(r"name=l\d+ ", f"name=l{self.label} ", line)
            if net is not None:
                line = re.sub(r"lab=\S+\}", f"lab={net}}}", line)
            out.append(line)
        self.added.append("\n".join(out))

    def text(self):
        return "\n".join(self.lines).rstrip("\n") + "\n" + "".join(block + "\n" for block in self.added)


def main(plan, out):
    if plan not in ADDED:
        sys.exit(f"circuit.py: no plan {plan}")
    sheet = Schematic(SOURCE.read_text())
    for name, value in WIDTHS.items():
        sheet.width(name, value)
    for name, nets in REWIRED.items():
        sheet.wire(name, nets)
    if plan == "42":
        for name, nets in SPLIT.items():
            sheet.wire(name, nets)
    for name, (source, *nets, width) in ADDED[plan].items():
        sheet.copy(source, name, nets, width)
    Path(out).write_text(sheet.text())


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: circuit.py PLAN OUT.sch")
    main(*sys.argv[1:])
