Hand checks
===========

1. HEADER_8 on-resistance
-------------------------

The on-resistance of HEADER_8 is taken from the netlist that ``signoff
extract`` writes (build/extracted/ivsleep_header_8.spice), with SLEEP at 0 V,
VDD at 1.8 V and VPWR held 50 mV below VDD, at tt and 27 C. The deck is
tests/cases/header_ron.sp, and tests/test_header_ron.py runs it on every
``make check``.

The hand figure uses the plan's 3.7 kohm um for a pfet_01v8 of 0.15 um length
over the header's 16 um of total width. The following table compares the two.

========================  ==========  ==================================
Figure                    Value       Source
========================  ==========  ==================================
Hand calculation          231 ohm     3700 ohm um / 16 um
Extracted netlist, tt     221.8 ohm   ngspice on tests/cases/header_ron.sp
Difference                -4.1 %
========================  ==========  ==================================

The test accepts 0.75 to 1.25 times the hand figure, which catches a factor of
2 and a header drawn with half or double its fingers.
