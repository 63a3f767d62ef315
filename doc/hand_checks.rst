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

2. Header droop at the rated current
------------------------------------

The droop rows of spec.yaml are judged by benches/header_load.sp, in which a
resistor of 0.95 vdd over the rated current loads each header. At the slow
corner the header and the resistor form a divider, so the hand figure is
vdd times Ron over (Ron + Rload), with the plan's slow-corner on-resistance
(4.8 kohm um for pfet_01v8 and 5.8 kohm um for pfet_01v8_hvt, over 16 um).
The measured figures are the worst over tt and ss from ``signoff run
signoff/ivsleep.toml`` on the extracted cells, which both come from ss. The
following table compares them.

============  =========  ========  ===========  =========  ==========
Header        Ron        Rload     Hand droop   Measured   Difference
============  =========  ========  ===========  =========  ==========
HEADER_8      300 ohm    5630 ohm  80.9 mV      78.6 mV    -2.9 %
HEADERHVT_8   363 ohm    6909 ohm  79.8 mV      77.4 mV    -3.0 %
============  =========  ========  ===========  =========  ==========

A droop read with the wrong sense, from the wrong supply, or at a load of the
wrong size would differ by far more than these few percent.

3. AOBUF_8 delay against its schematic
--------------------------------------

The aobuf_8_delay row is judged by benches/aobuf_load.sp on the netlist that
``signoff extract`` writes. Its twin at schematic level,
tests/cases/spec/aobuf_load.sp, runs the stand-in of tests/cases/spec/cells.inc
with the same load, ramp and measures. The extracted figures come from
``signoff sim signoff/ivsleep.toml aobuf_load --at kvdd_ratio=0.95,1.05``, and
both sides are the rising output, the larger of the two. The following table
compares them at kvdd_ratio 0.95.

=============  ==========  ==========  ==========
Corner         Schematic   Extracted   Difference
=============  ==========  ==========  ==========
tt_025C_1v80   257.6 ps    269.7 ps    +4.7 %
ss_100C_1v60   340.0 ps    358.3 ps    +5.4 %
=============  ==========  ==========  ==========

Magic finds 6.9 fF of wiring in the cell (pex), 2.3 fF of it on a_b, the
node that the one-finger first stage drives. The falling output, which waits
on a_b rising through that stage, grows most: 202.3 ps to 221.3 ps at tt.

The figures were run again after a_b's met1 was narrowed between the strips,
with the P drains joined on li1, so that the block's router can drop a via on
A's pin column. The same command printed 269.7 ps (rising) and 221.4 ps
(falling) at tt, and 358.3 ps at ss.

4. RETDFF_1 timing against its schematic
----------------------------------------

The RETDFF_1 rows are judged by benches/retention.sp on the extracted cell.
Its twin, tests/cases/spec/retention.sp, runs the schematic stand-in with the
same waveforms, searches and pass rules. The following table gives both at
ss_100C_1v60, the worse corner, from ``make check`` (extracted) and from
``ngspice -b tests/cases/spec/retention.sp tests/cases/spec/ss_100C_1v60.inc``
(schematic). RETN figures are the worse of kvdd_ratio 0.95 and 1.05.

==============  ==========  ==========  ==========  ========
Figure          Schematic   Extracted   Difference  Target
==============  ==========  ==========  ==========  ========
clk_to_q_ps     386.6       640.3       +66 %       700
d_setup_ps      54.1        88.3        +63 %       60
retn_setup_ps   50.0        140.2       +180 %      76
retn_hold_ps    407.8       883.6       +117 %      680
restore_ns      1.242       1.323       +7 %        1.5
==============  ==========  ==========  ==========  ========

The schematic carries no wiring and no junction areas, because its netlist
gives no ad, as, pd or ps. The extracted cell has 54.8 fF of wiring (pex).
The largest nets are ckn and ckp (6.0 fF and 5.9 fF, from the clock
buffers to the master, slave and RETQ latch), s2 and b1 (5.6 fF and 5.5 fF,
between the slave and the balloon), and rqb and rq (4.7 fF and 3.8 fF, from
the RETQ latch to the slave's shared devices). On the layout drawn before
the speed changes, a CLK to Q deck at tt, which is not committed, gave
897 ps on the extracted netlist, 522 ps with its wiring capacitors taken
out, 786 ps with its junction areas taken out instead, and 413 ps on that
schematic.

The restore runs of both decks take a largest step of 0.25 ns. The table
above was taken at 5 ns. At 0.25 ns the schematic deck gives 1.218 ns at ss,
and ``signoff sim signoff/ivsleep.toml retention --at kvdd_ratio=0.95,1.05``
on the extracted cell gives 1.266 ns where it gave 1.323 ns at 5 ns; its
other figures are the same at either step.

The step was chosen on the schematic deck, run as above on copies whose
restore run had its largest step changed, two decks at a time with other
runs sharing the machine. Copies cut to the restore runs and the two
reference runs gave the same restore_ns as the whole deck at 5 ns and
0.25 ns, and gave the rows without times. The following table gives
restore_ns, the worse of kvdd_ratio 0.95 and 1.05.

=======================  ========  ========  ===========  ===========
Largest step             tt        ss        Time at tt   Time at ss
=======================  ========  ========  ===========  ===========
5 ns                     0.964 ns  1.242 ns  32.4 s       30.2 s
1 ns                     0.964 ns  1.242 ns
0.5 ns                   0.964 ns  1.243 ns
0.25 ns                  0.946 ns  1.218 ns  49.1 s       40.0 s
0.1 ns                   0.937 ns  1.192 ns  66.4 s       69.1 s
0.05 ns                  0.934 ns  1.196 ns
5 ns, reltol 1e-4        0.934 ns  1.199 ns
0.25 ns, reltol 1e-4     0.935 ns  1.197 ns
=======================  ========  ========  ===========  ===========

From 5 ns to 0.25 ns restore_ns falls by 1.9% at both corners, more than 1%,
so both decks were changed. At the deck's reltol of 1e-3 it still moves by
about 2% below 0.25 ns, while at reltol 1e-4 it agrees within 0.2% at 5 ns
and at 0.25 ns, so the spread follows the error tolerance more than the
largest step. The 5 ns and 0.25 ns runs read up to 4% and 2% slower than
the reltol 1e-4 figure, on the safe side of the 1.5 ns limit. One run of
the extracted bench at ss and kvdd_ratio 1.05 took 19.3 s at 5 ns and
29.2 s at 0.25 ns.

5. Block figures against hand counts
------------------------------------

ivsleep/blockreport.py reads the block's figures from the routed DEF, the
cells' LEF and the header schematics, and signoff does not recompute them.
Each is set beside a hand count or a second reading in the following table,
for the block of doc/block.rst.

===================  ===============  ============================================  =========
Figure               Report           Hand count or second reading                  Agreement
===================  ===============  ============================================  =========
Core area            3583.4368 um2    (3 x 59 x 0.46 + 0.92) um x 8 x 5.44 um       exact
Utilisation          0.5594           2004.4224 um2 / 3583.4368 um2                 exact
Header, pfet_01v8    256 um           16 HEADER_8 x 16 um (W of XMP1)               exact
Header, hvt          64 um            4 HEADERHVT_8 x 16 um                         exact
Signal wire length   1315.7 um        1313.3 um from OpenROAD's report_wire_length  +0.18 %
===================  ===============  ============================================  =========

tests/test_block.py compares the wire length with OpenROAD's own figure within
1 % on every ``make check``, and checks every figure on a hand-made DEF
(tests/cases/block/tiny.def), whose single routed net runs 2 um and then 3 um.
A header device counts only where its channel reaches VPWR, and that case
holds one device that does not.

6. Characterisation figures
---------------------------

signoff's arcs check simulates the Liberty tables again, but not the
definitions that the characteriser chose (doc/characterisation.rst). Each of
them is checked once below, and each row is a test in
tests/test_characterise.py or tests/test_liberty_views.py that runs on every
``make check``.

The first check runs the characteriser on a cell with hand-known figures,
tests/cases/char/switchbuf.spice. Two ideal switches, which flip at half of
vdd, pull Y to VPWR or VGND through 1 kohm, A carries 5 fF, and 1 Gohm joins
VPWR to VGND. Any delay is then R C ln 2 and any 20-80 slew R C ln 4, the max
capacitance is 1.5 ns over R ln 4, and the supplies give nothing beyond the
load's C V\ :sup:`2`. The following table compares the figures at tt, input
slew 0.15 ns and the largest load (1.08 pF).

======================  ==============  ==============  ==========
Figure                  Characteriser   Hand            Difference
======================  ==============  ==============  ==========
max_capacitance         1.08 pF         1.082 pF        -0.2 %
cell_rise               748.5 ps        748.6 ps        -0.01 %
cell_fall               742.8 ps        748.6 ps        -0.8 %
rise_transition         1497.0 ps       1497.2 ps       -0.01 %
rise_power              -5.8 fJ         0               0.17 % of C V\ :sup:`2`
A capacitance           5.000 fF        5 fF            0.00 %
Leakage, each state     3.243 nW        3.240 nW        +0.1 %
======================  ==============  ==============  ==========

A delay taken at 20% in place of 50%, or a slew at 10-90, misses R C ln 2 or
R C ln 4 by more than 40%, and energy that kept the load's C V\ :sup:`2`
would read 3.5 pJ. The tests allow 5% on delays and slews (an ideal switch
flips at the first time step past its threshold), 1% on max_capacitance,
capacitance and leakage, and 2% of C V\ :sup:`2` on energy.

The second check runs the characteriser on a weak cell on the kit's models,
tests/cases/char/weaknand2.spice: a two-input NAND whose nfets have the
kit's least width of 0.42 um and whose pfets are 0.84 um wide, so that the
falling output through the nfet stack sets its max capacitance. The hand
figures charge the load alone with the DC current out of Y at full gate
drive, through the stack for a fall and through A's pfet for a rise, so
that each time is C times the integral of dV / I, taken by Simpson's rule
on three currents. The currents come from ``ngspice -b
tests/cases/char/weaknand2_drive.sp tests/cases/spec/tt_025C_1v80.inc``
and are given in the following two tables.

==================  ========  ========  ========  ========  ========
Current out of Y    0.36 V    0.90 V    1.35 V    1.44 V    1.80 V
==================  ========  ========  ========  ========  ========
nfet stack          63.8 uA   98.5 uA   104.4 uA  105.3 uA  108.8 uA
==================  ========  ========  ========  ========  ========

==================  ========  ========  ========  ========  ========
Current into Y      0 V       0.36 V    0.45 V    0.90 V    1.44 V
==================  ========  ========  ========  ========  ========
pfet on A           156.6 uA  144.7 uA  141.5 uA  122.2 uA  68.7 uA
==================  ========  ========  ========  ========  ========

A toggles with B low, so Y stays high. Its hand capacitance is the pfet's
gate over its channel from \|vth0\| to vdd (0.77 fF: oxide of 4.23 nm,
0.84 um by 0.156 um, vth0 of -0.504 V) with the overlap and fringe of both
devices on both sides (0.12 fF on the pfet, 0.21 fF on the nfet), from the
tt bins of the kit's models for the two sizes. The nfet's source follows A
and forms no channel.

The following table compares the figures of ``python -m
ivsleep.characterise --cell weaknand2 --netlist
tests/cases/char/weaknand2.spice --describe tests/cases/char/weaknand2.yaml
--corner tt_025C_1v80 -j 2`` at input slew 10 ps and the largest load
(0.128 pF), arc A to Y.

======================  ==============  ====================  ==========
Figure                  Characteriser   Hand                  Difference
======================  ==============  ====================  ==========
max_capacitance         0.128 pF        0.1267 pF             +1.0 %
cell_fall               1130.5 ps       1107.3 ps             +2.1 %
fall_transition         1497.6 ps       1515.5 ps             -1.2 %
cell_rise               839.3 ps        822.4 ps              +2.1 %
rise_transition         1238.1 ps       1248.9 ps             -0.9 %
A capacitance           1.208 fF        1.101 fF              +9.7 %
======================  ==============  ====================  ==========

The hand figures leave out the input ramp and the cell's own drain
capacitance, which lengthen the delays, and the charge under the nfet's
gate. The tests allow 5% on
max_capacitance, 10% on delays and slews and 20% on the capacitance, so a
factor of 2 fails each of them. The whole run took 6.2 s on one core and
3.0 s on two.

The max capacitance of the library's cells is checked by the table itself.
Its last load was simulated again at every input slew, so at 0.15 ns the
slowest slew there must be 1.5 ns. The following table gives the slowest
slew at that point in the committed Liberty.

===========  ==========================  ================  ==============
Cell         Corner                      max_capacitance   Slowest slew
===========  ==========================  ================  ==============
AOBUF_8      tt_025C_1v80                1.49 pF           1505.2 ps
SSINV_8      tt_025C_1v80                0.369 pF          1502.1 ps
RETDFF_1     tt_025C_1v80                0.181 pF          1497.4 ps
AOBUF_8      ss_100C_1v60                1.17 pF           1505.9 ps
SSINV_8      ss_100C_1v60                0.282 pF          1501.0 ps
RETDFF_1     ss_100C_1v60                0.142 pF          1504.7 ps
===========  ==========================  ================  ==============

SSINV_8's limit comes from its sleep mode, whose pull-up is the bare stack.
The test allows 5%, so a limit set at half or twice the load fails.

The setup of RETDFF_1 follows the library's own definition, which signoff
does not repeat. A second set of trials at tt, with CLK and D both at 0.15 ns
and Q into 1.81 fF, takes the rise_constraint entry of row 2, column 2
(38.8 ps). The following table gives the trials.

==================  ===========  =====================  ============
D before CLK        Q takes D    CLK to Q               Against far
==================  ===========  =====================  ============
1000 ps             yes          335.1 ps               1.000
38.8 ps (table)     yes          362.4 ps               1.082
35.8 ps             no           not reached
18.8 ps             no           not reached
==================  ===========  =====================  ============

The test fails if the table's entry does not pass, or if 3 ps less still
passes, so a setup taken at the wrong edge of D or of CLK fails it.

Each Verilog delay is a named entry of the typical Liberty, row 3 and
column 3 of its cell_rise or cell_fall table. The test reads AOBUF_8's
``(A => X)`` delays back from verilog/ivsleep_aobuf_8.v and compares them
with those entries, rise with rise and fall with fall, and checks that the
two differ, so a swap of rise and fall fails. It checks RETDFF_1's
``$setup`` of rising D against row 2, column 2 of its rise_constraint in the
same way.

The cycle energy of the flip-flop table (doc/characterisation.rst, section
6) is a sum of Liberty entries that signoff never simulates as one figure.
tests/cases/char/retdff_energy.sp clocks the extracted RETDFF_1 for six
cycles of 8 ns with D toggling every cycle, 0.15 ns slews on CLK and D, RETN
high and 5 fF on Q, and integrates the current of VPWR, KVDD and VDD over
the last four. As in the characteriser, it takes off the static power of
the operating point and C V\ :sup:`2` of the load on each rising Q. It was
run from the project's root as ``ngspice -b tests/cases/char/retdff_energy.sp
tests/cases/spec/tt_025C_1v80.inc``, and with ss_100C_1v60.inc in its place.
The following table sets it beside ``python -m ivsleep.kitcompare``, per
cycle.

==========================  ==============  ==============
Figure                      tt_025C_1v80    ss_100C_1v60
==========================  ==============  ==============
VPWR                        179.39 fJ       143.45 fJ
KVDD                        5.94 fJ         4.72 fJ
VDD                         0.06 fJ         0.02 fJ
Static power                less 0.02 fJ    less 0.09 fJ
Load, half C V\ :sup:`2`    less 8.10 fJ    less 6.40 fJ
Clocked run                 177.27 fJ       141.70 fJ
kitcompare                  177.87 fJ       141.85 fJ
Difference                  -0.34 %         -0.11 %
==========================  ==============  ==============

The run also checks that Q takes D in each of the four cycles. The test in
tests/test_liberty_views.py runs the deck at tt on every ``make check`` and
allows 10%, so a factor of 2 fails, and so does a sum that leaves out the D
edge (16% at tt) or the falling clock edge (28%).

The kit's flops in the same table (kit/kit_flops__CORNER.lib, written by
``make kit``) are checked in the same way. tests/cases/char/kitflop_energy.sp
clocks the extracted dfxtp_1 and sdfbbp_1 side by side, each on its own VPWR
and VPB sources, with the clock, data, load and measured cycles of
retdff_energy.sp and the tied pins of kit/sky130_fd_sc_hd__sdfbbp_1.yaml. Q
is read 1 ns before each cycle ends, since sdfbbp_1 takes about 1 ns from
CLK to Q at ss. It was run from the project's root as ``ngspice -b
tests/cases/char/kitflop_energy.sp tests/cases/spec/tt_025C_1v80.inc`` after
``make kit``, and with ss_100C_1v60.inc in its place. The following table
sets it beside ``python -m ivsleep.kitcompare``, per cycle.

==========================  ===========  ===========  ===========  ===========
Figure                      tt dfxtp_1   tt sdfbbp_1  ss dfxtp_1   ss sdfbbp_1
==========================  ===========  ===========  ===========  ===========
VPWR                        86.05 fJ     109.53 fJ    68.59 fJ     87.24 fJ
VPB                         0.00 fJ      -0.01 fJ     -0.01 fJ     -0.02 fJ
Static power                less 0.00    less 0.00    less 0.00    less 0.00
Load, half C V\ :sup:`2`    less 8.10    less 8.10    less 6.40    less 6.40
Clocked run                 77.95 fJ     101.42 fJ    62.18 fJ     80.82 fJ
kitcompare                  77.61 fJ     100.82 fJ    61.84 fJ     78.55 fJ
Difference                  +0.45 %      +0.59 %      +0.55 %      +2.89 %
==========================  ===========  ===========  ===========  ===========

Q takes D in each of the four cycles of both flops at both corners. The kit's
own Liberty sums to 43.9 fJ for dfxtp_1 at tt, so the clocked run is 1.78
times the kit's figure. The test in tests/test_liberty_views.py extracts
both cells afresh with kit/extract.tcl, runs the deck at tt on every ``make
check`` and allows 10% on each flop, so a factor of 2 fails.

7. Power cycle against the rail's own figures
---------------------------------------------

discharge_ns and wake_ns of benches/power_cycle.sp are set beside figures
of the same domain taken without a transient. The study deck
tests/cases/study/vpwr_static.sp holds VPWR with a source on the extracted
cells of the block's domain and prints its capacitance, its net pull-down
current, the headers' on-resistance and a table of the headers' current
over gate and rail voltage. It was run as ``ngspice -b
tests/cases/study/vpwr_static.sp tests/cases/spec/ss_100C_1v60.inc`` at
kvdd_ratio 0.95, the case where both times are longest. The bench figures
come from ``signoff run signoff/ivsleep.toml`` on the same build.

The following table gives the inputs.

==========================  ==========  ==========================================
Input                       Value       Source
==========================  ==========  ==========================================
C of VPWR at vdd            0.988 pF    ac at 1 MHz, headers off
C of VPWR at 0.1 vdd        0.310 pF    the same
Charge, 0.02 to 0.9 vdd     0.959 pC    sum of C dV over 40 steps
DISCHARGE_1 on-resistance   38.5 kohm   50 mV over its current, SLEEP at KVDD
Headers' on-resistance      14.8 ohm    50 mV below vdd, all 20 headers, SLEEP 0
Plan's hand figure          15.5 ohm    4.8 kohm um / 256 um with 5.8 kohm um / 64 um
SLEEP net fall, 20-80 %     349 ps      sleep_fall_ps of the bench
==========================  ==========  ==========================================

For the discharge, DISCHARGE_1's on-resistance times the rail's capacitance
at vdd, over the fall from vdd to 0.1 vdd, gives 38.5 kohm x 0.988 pF x
ln 10 = 87.6 ns. The device starts in saturation, where its current is
below vdd over the on-resistance, while the capacitance falls to a third
near 0.1 vdd. Summing C dV over the net current at each of the 40 steps
takes both into account and gives 108.4 ns.

For the wake, the on-resistance and the mean capacitance (0.959 pC over
1.41 V, 0.682 pF) give 14.8 ohm x 0.682 pF x ln 9.8 = 23 ps, the time that
an ideal switch would take. The headers turn on only as their gates fall, so
tests/cases/study/wake_static.py integrates C dV/dt = I(gate, VPWR) with the
headers' current table and a straight gate ramp of the bench's 20-80 fall
(``python3 tests/cases/study/wake_static.py 1.6 1.52 349 0.9585 0.038``),
starting from the bench's VPWR at the end of the window.

=============  ==========  =====================  ==========
Figure         Bench       Hand or static         Difference
=============  ==========  =====================  ==========
discharge_ns   108.2 ns    87.6 ns (R C ln 10)    -19 %
discharge_ns   108.2 ns    108.4 ns (sum C dV/I)  +0.2 %
wake_ns        0.156 ns    0.023 ns (R C ln 9.8)  ideal switch, a bound
wake_ns        0.156 ns    0.129 ns (gate ramp)   -17 %
=============  ==========  =====================  ==========

The static sum catches a discharge read from the wrong edge or at the wrong
level by far more than a factor of 2. The ramp model leaves out the
coupling of the falling gates into VPWR and the rounding of the ramp's
foot, and it reads 17% fast. A wake_ns of twice or
half the bench's figure would still differ from it by a factor of 1.6 or
more.

8. Header leakage against its device alone
------------------------------------------

The Liberty gives each header a leakage_power group for SLEEP high and one
for SLEEP low. With SLEEP high the characteriser holds VPWR at 0 V, as
benches/header_leak.sp does, and takes the power that VDD and KVDD
deliver. With SLEEP low VPWR has no source and no load. The second
simulation, tests/cases/char/header_leak_device.sp, holds HEADER_8's eight
2 um fingers of pfet_01v8 alone, with gate, source and body at vdd, the
drain at 0 V and no junction areas. It was run as ``ngspice -b
tests/cases/char/header_leak_device.sp tests/cases/spec/tt_025C_1v80.inc``
and benches/header_leak.sp was run on the extracted headers at
tt_025C_1v80 with kvdd_ratio 1.0. The Liberty figure is from ``make lib``
on the same extraction. The following table compares them for SLEEP high.

==============================  ===========  ==========  ==========
Figure                          Current      Power       Difference
==============================  ===========  ==========  ==========
Liberty, leakage_power SLEEP    2.978 nA     5.360 nW
Device alone                    2.978 nA     5.360 nW    +0.003 %
header_leak.sp, extracted       2.978 nA     5.360 nW    0.000 %
Plan's 320 pA/um over 16 um     5.12 nA      9.22 nW     +72 %
==============================  ===========  ==========  ==========

The bare device and the extracted cell differ by less than 0.01%, so the
extracted drain junctions add nothing that shows. KVDD delivers nothing,
and the current from VDD equals the current into VPWR within 1 fA, so the
Liberty's power is the off-current times vdd. The
plan's figure comes from a single 1 um finger at 27 C. The same deck gives
282 pA for such a finger at 25 C, and the 2 um fingers of the header leak
186 pA/um, because the kit's models bin by width. The hand figure is
therefore no bound, and the test compares with the device deck.

With SLEEP low the Liberty gives -0.0009 pW for HEADER_8 and -0.0008 pW
for HEADERHVT_8, which is nothing at the simulator's current tolerance of
1 pA. HEADERHVT_8 leaks 0.0439 nW with SLEEP high, 122 times less than
HEADER_8.

tests/test_liberty_views.py runs the device deck on every ``make check`` and
allows 10% against the Liberty's SLEEP figure at tt. A factor of 2 fails,
and so does a state read with VPWR held at vdd, which leaks nothing.
