RETDFF_1 floor plan study
=========================

RETDFF_1 is still drawn by its own generator at 55 sites. This study looks
for a layout of at most 40 sites that meets the cell's D setup, RETN setup
and RETN hold rows at ss. Its files are in cells/ivsleep_retdff_1/study/:
lanes.tcl draws a lane table, floorplan_55.tcl is the table of the cell as
drawn, floorplan_42.tcl and floorplan_40.tcl two one-strip plans, circuit.py
writes the schematic that each plan draws, estimate.py runs the schematic
retention deck on an extracted cell whose wiring, junctions and device
widths are scaled, and try.sh draws a plan, runs signoff's drc and lvs on it
and times its extracted netlist at ss. None of them is part of
``make views``.

1. Where the extracted cell loses its time
------------------------------------------

The following table gives the RETDFF_1 figures at ss_100C_1v60 with the
extracted 55-site cell's wiring capacitors multiplied by K and its junction
areas and perimeters by J. RETN figures are at kvdd_ratio 0.95. The rows were run on the extraction of
commit ef674ae with the scaling that estimate.py holds, as in
``python3 cells/ivsleep_retdff_1/study/estimate.py build/extracted/ivsleep_retdff_1.spice OUT --wire K --junction J --part d``
(and ``--part retn``). estimate.py itself was then run for the first row and
for the row "clock x1.5, D inverter x2" of section 2, and printed the same
figures.

=====  =====  ===========  ==========  ==========  ===========  ==========
K      J      CLK to Q ps  D setup ps  D hold ps   RETN setup   RETN hold
=====  =====  ===========  ==========  ==========  ===========  ==========
1.0    1.0    640.2        86.9        0.0         140.2        883.6
0.5    1.0    556.4        80.1        -14.1       102.0        703.1
0.0    1.0    468.6        71.9        -28.1       69.1         529.7
0.5    0.5    512.2        67.8        -9.4        89.6         628.1
0.3    0.5    478.0        65.0        -14.1       76.0         560.2
0.0    0.5    423.8        60.9        -23.4
0.0    0.0    386.6        54.1        -18.8
=====  =====  ===========  ==========  ==========  ===========  ==========

The first row is the extracted cell as signed off today. With no wiring at
all the junctions alone keep D setup at 71.9 ps, over its 60 ps target, so a
layout change by itself cannot meet that row.

2. Circuit changes
------------------

D setup and D hold trade against each other. A faster clock closes the master
earlier and lengthens setup, and a stronger D path shortens setup and
lengthens hold. The following table gives the D figures at K = 0.5 and
J = 0.5 with device widths scaled by ``--scale``. The clock entry scales both
clock inverters (``CLK::F`` and ``ckn:ckp:F``).

===============================  ==========  =========
Change                           D setup ps  D hold ps
===============================  ==========  =========
none                             67.8        -9.4
D inverter x1.5                  47.3        7.0
master transfer gate x1.5        70.5        -9.4
clock x1.5                       84.2        -30.5
clock x1.5, D inverter x1.25     70.5        -21.1
clock x1.5, D inverter x2        52.7        -7.0
===============================  ==========  =========

With the RETQ latch's input inverter, transfer gate and output inverter at
1.5 times their width, RETN setup at K = 0.5 and J = 0.5 falls from 89.6 ps to
66.4 ps at kvdd_ratio 0.95, and RETN hold stays at 637.5 ps.

floorplan_42.tcl draws these changes, which ``circuit.py 42`` writes into a
copy of the schematic:

* clock inverters at 1.5 um and 1.0 um;
* the D inverter in two fingers of 0.96 um and 0.64 um;
* the master, Q and RETQ devices at 0.96 um and 0.64 um where they were
  1.0 um and 0.65 um, so that their contacts fit one column;
* the RETQ input inverter, transfer gate and output inverter at 1.26 um and
  0.96 um;
* one RETQ device in each slave branch in place of the shared one, so that
  each branch is a plain series stack;
* the RETQ pull-down and the balloon keeper stacks reordered so that a P and
  an N gate of one net share a column.

3. The 42-site plan
-------------------

lanes.tcl places the lanes from the kit's rules: a contacted node sits
0.215 um from a gate (licon.11) and 0.345 um where its li1 meets the gate's
contact, series nodes keep gates 0.46 um apart, a narrower gate keeps poly.4
and poly.7 from a wider neighbour, and two diffusions sit 0.52 um apart.
The plan has 29 gate columns and 5 diffusion breaks in 42 sites
(105.1 um2). With its schematic in place of the cell's,
``signoff run signoff/ivsleep.toml --only drc,lvs,abutment,pex,lef,original``
passed all six checks in the working tree of this study, and
``sh cells/ivsleep_retdff_1/study/try.sh 42`` passes drc and lvs. Its
extracted figures at ss, from the same deck, are given in the following
table beside the 55-site cell.

================  ========  ========  ======
Figure            55 sites  42 sites  Target
================  ========  ========  ======
clk_to_q_ps       640.2     631.1     700
d_setup_ps        86.9      91.0      60
d_hold_ps         0.0       -23.4     0
retn_setup_ps     140.2     92.4      76
retn_hold_ps      883.6     768.8     680
capacitors fF        54.8      45.9
================  ========  ========  ======

The plan misses all three rows and is not the cell's layout. Its m2 runs from
the master at the left end across the clock buffers and the RETQ latch to the
slave and carries 4.57 fF of wiring (3.36 fF at 55 sites), so the slave
takes the master's bit late and D setup grows. RETN, ckn, rqb, ckp and rq
carry 4.1 fF to 5.3 fF each, and s1, s2 and b1 about 3 fF each.

4. Which nets matter
--------------------

The following table gives the figures at ss on the extracted 42-site plan
with the wiring of one net taken out (``--net NET:0``). RETN figures are at
kvdd_ratio 0.95.

=====  ==========  ===========  ==========  ===========
Net    D setup ps  CLK to Q ps  RETN setup  RETN hold
=====  ==========  ===========  ==========  ===========
none   91.0        631.1        92.4        768.8
m2     48.6        622.4        89.6        759.4
m1     67.8        630.8        92.4        768.8
db     80.1        630.0        92.4        768.8
rqb    93.8        621.6        54.1        752.3
s1     93.8        499.0        92.4        614.1
s2     93.8        603.1        91.0        693.8
b1     91.0        627.8        89.6        719.5
ckn    110.2       614.0        100.6       750.0
=====  ==========  ===========  ==========  ===========

The master's m2, m1 and db set D setup, rqb sets RETN setup, and the slave's
s1 and s2 set RETN hold and CLK to Q. A slower ckn delays the master's
closing, which shortens D setup and lengthens D hold.

5. The 40 plan
--------------

floorplan_40.tcl keeps the shared RETQ device of the slave (``circuit.py 40``)
and orders the cell RETQ latch, clock buffers, master, slave with its restore
driver and RETQ devices, then the Q and slave output inverters with the
balloon. m2 then stays beside the slave, and rqb and rq cross the clock
buffers, the master and the slave. ``try.sh 40`` passes drc and lvs at 42
sites and gives, at ss, CLK to Q 635.7 ps, D setup 81.4 ps, D hold -21.1 ps,
RETN setup 137.5 ps and RETN hold 773.4 ps at kvdd_ratio 0.95 (121.1 ps and
738.3 ps at 1.05). rqb carries 8.13 fF and rq 7.10 fF. The name gives the
target, not the width reached.

6. Device sizes
---------------

Wiring alone does not reach RETN hold in either plan: with no wiring on s1
it is still 614 ps. The following table gives the figures at ss on the
extracted 42-site plan with device widths scaled (``--scale``), junctions
scaled with them and wiring as extracted. The slave input is every device of
the slave's input branch, and RETQ is the latch's input inverter, transfer
gate and output inverter.

=============================================  =======  ======  =======  ==========  =========
Scaled                                         CLK->Q   D setup D hold   RETN setup  RETN hold
=============================================  =======  ======  =======  ==========  =========
none                                           631.1    91.0    -23.4    92.4        768.8
slave input x1.5                               516.4    103.3   -21.1    97.9        644.5
and slave output inverter x1.5                 543.1    100.6   -21.1    97.9        614.1
and master inverter x2, D x1.5, master
transfer gate x1.5, RETQ x1.5                  547.8    55.5    -4.7     74.6        614.1
=============================================  =======  ======  =======  ==========  =========

The last row meets all five targets on this estimate, with 1.4 ps to spare on
RETN setup and 4.7 ps on D hold. Its devices reach 1.92 um of PMOS and 1.44 um
of NMOS, and the N strip holds at most 1.30 um under the NSDM band, so the
RETQ devices need a second finger. A faster slave tightens D setup, because
the setup search allows Q only 10% more delay than CLK to Q. These runs
scale the junctions with the devices but keep the wiring of a layout drawn
for smaller devices, so a plan drawn for these sizes must be extracted and
timed again.
