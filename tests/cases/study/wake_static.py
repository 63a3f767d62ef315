# ------------------------------------------------------------------
# wake_static.py    quasi-static wake of the block's VPWR
# ------------------------------------------------------------------
"""Integrates C dV/dt = I(gate, VPWR) over a straight SLEEP ramp, with I
from the headers' DC table that tests/cases/study/vpwr_static.sp writes.

    python3 tests/cases/study/wake_static.py VDD KVDD FALL_PS CHARGE_PC [V_START]

FALL_PS is the SLEEP net's 20% to 80% fall, CHARGE_PC the charge that
takes VPWR from 0.02 to 0.9 of VDD. Prints the time from SLEEP through
50% of KVDD to VPWR through 0.9 of VDD."""

import sys

import numpy


def main(argv):
    vdd, kvdd, fall_ps, charge_pc = (float(word) for word in argv[:4])
    start = float(argv[4]) if len(argv) > 4 else 0.02 * vdd
    table = numpy.loadtxt("build/study/header_iv.txt")
    rails = numpy.unique(numpy.round(table[:, 0], 6))
    current = table[:, 1].reshape(-1, len(rails))
    gates = numpy.linspace(0.0, kvdd, current.shape[0])
    capacitance = charge_pc * 1e-12 / (0.88 * vdd)
    slope = 0.6 * kvdd / (fall_ps * 1e-12)

    def flow(gate, rail):
        row = numpy.interp(gate, gates, numpy.arange(len(gates)))
        low = int(min(row, len(gates) - 2))
        share = row - low
        line = (1 - share) * current[low] + share * current[low + 1]
        return numpy.interp(rail, rails, line)

    step, time, rail = 1e-13, -0.5 * kvdd / slope, start
    while rail < 0.9 * vdd:
        gate = min(kvdd, max(0.0, 0.5 * kvdd - slope * time))
        rail += flow(gate, rail) / capacitance * step
        time += step
        if time > 1e-8:
            raise SystemExit("wake_static: VPWR never reached 0.9 of VDD")
    print(f"wake_ns = {time * 1e9:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
