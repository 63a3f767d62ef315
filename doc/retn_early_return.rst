RETN falling while CLK is high
==============================

1. Mechanism
------------

When RETN falls while CLK is high, RETDFF_1 drives the slave from the balloon
before CLK falls. XMPRF, added for review case F2, pulls rqb to VPWR as soon
as RETN is low, so rq falls whatever CLK does. With rq low the slave's own
drive into s1 is cut and the restore driver drives s1 from b1. The write gate
from s2 to b1 is closed by RETN itself. If the new bit has not yet flipped the
balloon when RETN falls, b1 still holds the old bit and the restore driver
takes Q back to it while CLK is still high. The state RETN = 0 with RETQ = 1
of the plan's control table therefore lasts only from RETN's fall to rq's
fall, and the slave takes the balloon's bit at that point instead of at the
falling CLK.

The following figures confirm this on the extracted cell. In every run of the
first table in section 3, rq fell 184 ps to 204 ps after RETN's 50% point at
tt and 245 ps to 270 ps at ss (100 ps to 146 ps on the schematic stand-in). In
the runs where Q returned, rq fell 0.8 ns to 1.6 ns before CLK's falling 50%
point, and Q crossed 50% back to the old bit 21 ps to 653 ps after rq fell.
This time grows towards the last fall that returns, from 335 ps at 620 ps to
772 ps at 628 ps in the 1 ps scan at tt and kvdd_ratio 0.95 (section 2). When
RETN crossed 50% in a returning run, b1 was at most 0.67 of the way to the new
bit and b2 had not moved (at most 0.02 of the way). Every run that returned
ended with Q, b1 and b2 on the old bit after the next falling CLK.

The cause was checked by removing XMPRF and holding XMNLR on, which restores
the RETQ latch without the F2 clear. rq then fell 347 ps to 350 ps after
CLK's falling 50% point at tt and 495 ps to 502 ps at ss on the extracted
cell (172 ps to 176 ps on the stand-in at tt), and Q returned before CLK fell
for none of the 48 flops of each set of runs. The balloon's final bit, and
whether Q ended on the new bit 1 ns after CLK fell, were the same as on the
unchanged netlist for all of them. In these runs the F2 clear only moves the
return earlier, and it does not change which falls store the old bit.

Of the two flops, x1 (1 to 0) is the slow case. Its b1 falls, and b2 must
rise through XMPB1, an HVT PMOS on KVDD. At tt with kvdd_ratio 0.95 and a
fall at 622 ps, b1 of x1 was 0.67 of the way to the new bit with b2 at
-0.02, while x0 had b1 at 0.69 and b2 at 0.57 and kept the new bit.
kvdd_ratio 0.95 lengthens this case (section 3).

2. Runs
-------

tests/cases/retention/retn_early_return.sp loads the old bit with a first
CLK pulse, turns D to the opposite bit, and lets RETN fall at a set of
offsets after the next rising CLK, which stays high for 2 ns. CLK and RETN
ramp over 250 ps (150 ps from 20% to 80%, the middle index of the Liberty
constraint tables), and Q carries 10 fF. The deck takes the cell from the
netlist named after the corner file. The figures below come from the deck at
commit d9efea9 and from build/extracted/ivsleep_retdff_1.spice as written by
``make views && signoff extract signoff/ivsleep.toml`` at commit ef674ae
(sha256 starting 33a92b9ec7c47d17). The commands, run from the repository
root, were the following::

   D=tests/cases/retention/retn_early_return.sp
   X=build/extracted/ivsleep_retdff_1.spice
   S=tests/cases/spec/cells.inc
   ngspice -b -D hold_ps=622 $D tests/cases/spec/tt_025C_1v80.inc $X
   ngspice -b -D hold_ps=912 $D tests/cases/spec/ss_100C_1v60.inc $X
   ngspice -b -D hold_ps=622 $D tests/cases/spec/tt_025C_1v80.inc $S
   ngspice -b -D hold_ps=912 $D tests/cases/spec/ss_100C_1v60.inc $S

The boundaries in section 3 and the runs without the F2 clear in section 1
come from copies of the deck whose offset list, ratio loop and in two cases
load on Q were replaced, and from netlists with XMPRF removed and XMNLR held
on. They were run from the repository root as follows::

   edit() { sed "s/^set offsets = (.*)\$/set offsets = ( $1 )/;
                 s/^foreach ratio 0.95 1.05\$/foreach ratio $2/;
                 s/^.param c_q        = 10f/.param c_q        = ${3:-10f}/" $D; }
   TT=tests/cases/spec/tt_025C_1v80.inc
   SS=tests/cases/spec/ss_100C_1v60.inc
   W=$(mktemp -d)
   edit "$(seq -s ' ' 620 1 630)" "0.95"          > $W/tt_1ps.sp
   edit "$(seq -s ' ' 560 5 700)" "0.95 1.0 1.05" > $W/tt_5ps.sp
   edit "$(seq -s ' ' 921 1 939)" "0.95"          > $W/ss_1ps.sp
   edit "$(seq -s ' ' 886 2 900)" "1.0 1.05"      > $W/ss_2ps.sp
   edit "618 622 625 628 632" "0.95 1.0" 1.81f     > $W/tt_light.sp
   edit "630 635 640 645 650" "0.95" 1.81f         > $W/tt_light2.sp
   edit "300 400 450 500 550 600 650 700 800 900 1000 1100" "0.95 1.05" > $W/noclear.sp
   sed '/^X47 rqb RETN VPWR VDD/d; s/^X4 VGND RETN lb VGND/X4 VGND VPWR lb VGND/' $X > $W/x_noclear.spice
   sed '/^XMPRF /d; s/^XMNLR lb   RETN VGND/XMNLR lb   VPWR VGND/' $S > $W/s_noclear.inc
   for deck in tt_1ps tt_5ps tt_light tt_light2; do ngspice -b $W/$deck.sp $TT $X; done
   for deck in ss_1ps ss_2ps; do ngspice -b $W/$deck.sp $SS $X; done
   ngspice -b $W/noclear.sp $TT $W/x_noclear.spice
   ngspice -b $W/noclear.sp $SS $W/x_noclear.spice
   ngspice -b $W/noclear.sp $TT $W/s_noclear.inc

X47 and X4 are XMPRF and XMNLR in that extraction, and their numbers will
change with the layout.

3. Results
----------

The outcome of each fall on the extracted cell is given in the following
table, with one letter for x0 (0 to 1) and one for x1 (1 to 0). R means that
Q crossed 50% towards the new bit and went back before CLK fell, O that Q
stayed nearer the old bit, and N that Q, b1 and b2 were within 10% of the new
bit 1 ns after CLK fell. Every R and O run ended with Q and the balloon on
the old bit. 622 ps and 912 ps are the Liberty RETN holds rounded up.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - RETN fall (ps)
     - tt 0.95
     - tt 1.05
     - ss 0.95
     - ss 1.05
   * - 100
     - O O
     - O O
     - O O
     - O O
   * - 200
     - R O
     - R O
     - O O
     - O O
   * - 300
     - R O
     - R O
     - R O
     - R O
   * - 400, 450
     - R R
     - R R
     - R O
     - R O
   * - 500
     - N R
     - R R
     - R O
     - R R
   * - 550, 600
     - N R
     - N R
     - R R
     - R R
   * - 622
     - N R
     - N N
     - not run
     - not run
   * - 650, 700
     - N N
     - N N
     - R R
     - R R
   * - 800
     - N N
     - N N
     - N R
     - N R
   * - 900
     - N N
     - N N
     - N R
     - N N
   * - 912
     - not run
     - not run
     - N R
     - N N
   * - 1000 to 1300
     - N N
     - N N
     - N N
     - N N

On the schematic stand-in the same runs gave R in x0 or x1 up to 300 ps at
tt and up to 450 ps at ss, and N N from 400 ps (tt) and 500 ps (ss) on.

The last falls that go wrong were found with the finer scans of section 2,
and are given in the following table against the Liberty RETN hold. The
scans stepped by 1 ps at kvdd_ratio 0.95, by 5 ps at tt and by 2 ps at ss
for the other ratios, with 10 fF on Q.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Corner
     - kvdd_ratio
     - Last fall with R
     - First fall with N N
     - Liberty RETN hold
   * - tt
     - 0.95
     - 628 ps
     - 629 ps
     - 621.1 ps
   * - tt
     - 1.0, 1.05
     - 610 ps
     - 615 ps
     - 621.1 ps
   * - ss
     - 0.95
     - 924 ps
     - 937 ps
     - 911.6 ps
   * - ss
     - 1.0
     - 892 ps
     - 898 ps
     - 911.6 ps
   * - ss
     - 1.05
     - 892 ps
     - 896 ps
     - 911.6 ps

At ss and kvdd_ratio 0.95, falls of 925 ps to 933 ps did not return Q before
CLK fell but still left the old bit in Q and the balloon, and 934 ps to
936 ps left Q or the balloon short of 10% of the new bit 1 ns after CLK fell. With
the Liberty's own load of 1.81 fF at tt, Q returned for a fall at 618 ps and
not at 622 ps at kvdd_ratio 1.0, which brackets the 621.1 ps entry, and
returned up to 630 ps and not at 635 ps at 0.95.

4. Against the Liberty RETN hold
--------------------------------

The middle entries of the RETN hold for a falling RETN are 621.1 ps in
lib/ivsleep__tt_025C_1v80.lib and 911.6 ps in lib/ivsleep__ss_100C_1v60.lib.
At kvdd_ratio 1.0 and 1.05 every return lies inside the hold, and every fall
at or past it keeps the new bit, so the early return is a hold violation like
case F1. At kvdd_ratio 0.95 the hold is not met. Q still returns to the old
bit for falls of up to 628 ps at tt (7 ps past the hold). At ss it returns
for falls of up to 924 ps, and the new bit is kept only from 937 ps on (25 ps
past the hold). The characteriser holds
KVDD at kvdd_ratio 1.0 (signoff/ivsleep.limits.toml), so the Liberty hold
does not include the slower balloon at 0.95.

5. Tests
--------

tests/test_review_cases.py runs the deck at falls of 300 ps, 450 ps and the
Liberty hold rounded up, at both corners and both kvdd_ratio values, on the
stand-in and on build/extracted/ivsleep_retdff_1.spice. A missing extracted
netlist fails the extracted cases. The tests check that every return follows
an rq fall before CLK falls and ends on the old bit, that no fall at or past
the Liberty hold returns Q or ends on the old bit, and that the latest return
lies inside the hold. The last two are expected failures on the extracted
cell at both corners, for the kvdd_ratio 0.95 misses of section 4.
