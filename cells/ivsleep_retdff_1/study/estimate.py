#!/usr/bin/env python3
# ------------------------------------------------------------------
# estimate.py    RETDFF_1 timing with scaled wiring and junctions
# ------------------------------------------------------------------
"""Runs the schematic retention deck on an extracted RETDFF_1 whose wiring and junctions are scaled.

    python3 cells/ivsleep_retdff_1/study/estimate.py EXTRACTED.spice OUTDIR
        [--wire K] [--junction J] [--scale GATE:NET,...:FACTOR ...] [--net NET:FACTOR ...]
        [--part d|retn] [--corner ss_100C_1v60]

Every wiring capacitor is multiplied by K, and one that touches NET by
FACTOR as well, every junction area and
perimeter by J, and the width of each device whose gate is GATE (and
whose drain or source is one of the NETs, where any are given) by
FACTOR. The D part prints clk_to_q_ps, d_setup_ps and d_hold_ps, the
RETN part retn_setup_ps and retn_hold_ps at kvdd_ratio 0.95 and 1.05.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
DECK = ROOT / "tests" / "cases" / "spec" / "retention.sp"
CELLS = ROOT / "tests" / "cases" / "spec" / "cells.inc"
PHASES = {"d": "foreach phase 0", "retn": "foreach phase 1"}


class EstimateError(ValueError):
    pass


# ---- netlist -----------------------------------------------------

def parse_scale(text):
    """GATE:NET,NET:FACTOR or GATE::FACTOR."""
    parts = text.split(":")
    if len(parts) != 3 or not parts[0]:
        raise EstimateError(f"cannot read scale '{text}'")
    try:
        factor = float(parts[2])
    except ValueError:
        raise EstimateError(f"cannot read the factor of '{text}'") from None
    if factor <= 0:
        raise EstimateError(f"factor of '{text}' is not positive")
    nets = {net for net in parts[1].split(",") if net}
    return parts[0], nets, factor


def parse_net(text):
    """NET:FACTOR."""
    net, _, factor = text.partition(":")
    try:
        value = float(factor)
    except ValueError:
        raise EstimateError(f"cannot read net factor '{text}'") from None
    if not net or value < 0:
        raise EstimateError(f"cannot read net factor '{text}'")
    return net, value


def scaled(netlist, wire, junction, scales=(), nets=()):
    """The extracted subcircuit with its capacitors and devices scaled."""
    nets = dict(nets)
    out = []
    devices = 0
    for line in netlist.splitlines():
        fields = line.split()
        if line.startswith("C"):
            if len(fields) < 4:
                raise EstimateError(f"cannot read capacitor line: {line}")
            try:
                value = float(fields[3]) * wire
            except ValueError:
                raise EstimateError(f"cannot read capacitor line: {line}") from None
            for net in fields[1:3]:
                value *= nets.get(net, 1.0)
            fields[3] = f"{value:g}"
            line = " ".join(fields)
        elif line.startswith("X") and "=" in line:
            if len(fields) < 6:
                raise EstimateError(f"cannot read device line: {line}")
            drain, gate, source = fields[1:4]
            factor = 1.0
            for scale_gate, scale_nets, scale in scales:
                if gate == scale_gate and (not scale_nets or {drain, source} & scale_nets):
                    factor *= scale

            def rescale(match):
                key, value = match.group(1), float(match.group(2))
                value *= factor * (junction if key in ("ad", "as", "pd", "ps") else 1.0)
                return f"{key}={value:g}"

            line = re.sub(r"\b(ad|as|pd|ps|w)=([-+0-9.eE]+)", rescale, line)
            devices += 1
        out.append(line)
    if devices == 0 or ".subckt ivsleep_retdff_1 " not in netlist:
        raise EstimateError("no ivsleep_retdff_1 devices in the netlist")
    return "\n".join(out) + "\n"


def stand_ins(extracted):
    """cells.inc with its RETDFF_1 replaced by the given subcircuit."""
    text, count = re.subn(r"\.subckt ivsleep_retdff_1 .*?\.ends\n", "", CELLS.read_text(), flags=re.S)
    if count != 1:
        raise EstimateError("cells.inc has no RETDFF_1 stand-in to replace")
    return text + "\n" + extracted


def deck(part):
    """The schematic deck cut to one part, without its restore runs."""
    text = DECK.read_text()
    start = text.find("      foreach stored 0 1")
    end = text.find("      let restore_ns")
    if start < 0 or end < start or "foreach phase 0 1" not in text:
        raise EstimateError("the retention deck no longer has the parts this study cuts")
    text = text[:start] + text[end:]
    return text.replace("foreach phase 0 1", PHASES[part])


# ---- run ---------------------------------------------------------

def figures(output):
    found = re.findall(r"(?m)^(\w+_ps) = (\S+)\s*$", output)
    if not found or re.search(r"(?m)^\s*Error", output):
        raise EstimateError("ngspice printed no figures:\n" + output[-2000:])
    return [(name, float(value)) for name, value in found]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("outdir")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--junction", type=float, default=1.0)
    parser.add_argument("--scale", action="append", default=[])
    parser.add_argument("--net", action="append", default=[])
    parser.add_argument("--part", choices=sorted(PHASES), default="d")
    parser.add_argument("--corner", default="ss_100C_1v60")
    args = parser.parse_args(argv)

    scales = [parse_scale(item) for item in args.scale]
    outdir = Path(args.outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    netlist = Path(args.extracted).read_text()
    nets = [parse_net(item) for item in args.net]
    (outdir / "cells.inc").write_text(stand_ins(scaled(netlist, args.wire, args.junction, scales, nets)))
    (outdir / "deck.sp").write_text(deck(args.part))
    corner = ROOT / "tests" / "cases" / "spec" / f"{args.corner}.inc"
    if not corner.exists():
        raise EstimateError(f"no corner file {corner}")
    run = subprocess.run(["ngspice", "-b", "deck.sp", str(corner)], cwd=outdir,
                         capture_output=True, text=True, check=False)
    for name, value in figures(run.stdout + run.stderr):
        print(f"{name:16s} {value:10.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EstimateError as error:
        sys.exit(f"estimate: {error}")
