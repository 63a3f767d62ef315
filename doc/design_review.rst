Design review
=============

The plan was reviewed once before design work began. Its findings, the fix
that the plan took, and the test or run that covers each in this repository
are given below. Where the covering part is not built yet, the row names the
pending row that holds it open.

1. Findings of the first review
-------------------------------

The following table lists the nine findings.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Rows share VPWR rails in pairs and only VDD, KVDD and VGND had met4
       straps, so a 6-row block has three separate VPWR nets.
     - high
     - met4 straps for VPWR with via stacks in a met2-free band, and header
       columns in every row pair.
     - The met2-free band above 4.97 um is in the template and is checked on
       every built cell by tests/test_frame.py. ``make block`` builds the
       block on 8 rows (four pairs sharing a VPWR rail) with a header column
       in every pair, and check_power_grid in block/flow.tcl stops the flow
       when a supply net is not one piece. tests/test_block.py applies
       tests/faults/block_vpwr_split.patch, which deletes the VPWR stacks
       above the first pair, and the flow stops on VPWR. signoff's routed
       check passes on the block, and its LVS matches with the one port
       vpwr (doc/block.rst).
   * - R2
     - VPWR never decays to 10% of VDD by itself, because header off-current
       exceeds what the reverse-biased logic takes.
     - high
     - A fixed sleep window, a stated 1 Mohm stand-in, vpwr_float_v in the
       datasheet, and no always-on gate fed from a floating VPWR node.
     - tests/cases/study/rail_float.sp (schematic level, section 2).
       benches/power_cycle.sp holds a fixed 1 us window with no stand-in
       resistor. DISCHARGE_1 pulls VPWR down, and rail_decay gave at most
       0.024 of vdd (ss, kvdd_ratio 0.95) in ``signoff run``
       (doc/power_cycle.rst).
   * - R3
     - q_errors is 0 even for a balloon latch on VPWR, because stranded
       nodes restore correctly.
     - high
     - Labelled balloon nodes and the locked balloon_level row, which the
       balloon-on-VPWR fault must fail.
     - RETDFF_1's balloon nodes b1 and b2 are labelled in the top cell.
       benches/power_cycle.sp reads them over the sleep window of all eight
       bits, and balloon_level gave at least 0.990. The fault
       balloon_on_vpwr (tests/faults/balloon_on_vpwr.patch) drops it to
       0.32 to 0.37 and fails the row, while q_errors stays 0. The control
       register of the same bench, with RETN held high, lost no bit either
       (doc/power_cycle.rst).
   * - R4
     - Header ratings set at tt droop 6.5% to 7.7% at ss and 100 C.
     - medium
     - Ratings set at the slow corner (0.27, 0.22, 1.07 and 0.88 mA).
     - benches/header_load.sp on the extracted headers, judged by the
       header_8_droop and headerhvt_8_droop rows of spec.yaml at tt and ss.
       ``signoff run signoff/ivsleep.toml`` gave 78.6 mV and 77.4 mV at ss
       against 80 mV.
   * - R5
     - Nine BUF_16-sized stages draw 4.4 times the combined rating at a clock
       edge and VPWR falls 20% to 25%.
     - medium
     - Header count from charge per edge, and vpwr_edge_ratio with a target.
     - The vpwr_edge_ratio target (at least 0.85) in spec.yaml was set from
       tests/cases/spec/power_cycle.sp, a stand-in deck, and needs at least
       16 HEADER_8 (256 um of pfet_01v8) on one VPWR. That is more than the
       160 um of header that the plan's block holds, so the block's header
       count follows this target (case block_header_count in section 2).
       benches/power_cycle.sp judges it on the block, where every bit
       switches at the store edge, and gave at least 0.9915. The block has
       no BUF_16 yet, so that edge holds only the flip-flops and SSINV_8.
   * - R6
     - An ideal current sink drives VPWR negative once the header is off.
     - medium
     - A resistive load at the rated current, and leakage in its own bench
       with VPWR at 0 V.
     - benches/header_load.sp loads each header with a resistor and 1 pF,
       and benches/header_leak.sp holds VPWR at 0 V with a source. Both run
       in every ``signoff run``.
   * - R7
     - RETDFF_1's Liberty could not state RETN = 0 with a rising CLK.
     - medium
     - RETN sampled by a latch open while CLK is low, a synchronous hold
       enable with next_state "(D&RETN)|(IQ&!RETN)".
     - The RETN setup and hold searches of tests/cases/spec/retention.sp
       (schematic) and benches/retention.sp (extracted cell, run by
       ``signoff run``) judge the cell against this next_state, with D
       opposite to Q. lib/ carries the same next_state with setup and hold
       tables on RETN, and signoff's logic check steps the extracted cell
       through it at tt and ss, while its arcs check runs each RETN setup
       and hold at one table point.
   * - R8
     - Header leakage was only measured at KVDD = VDD.
     - medium
     - KVDD is its own source in every deck, and the locked rows run at
       kvdd_ratio 0.95 and 1.05.
     - benches/header_leak.sp takes KVDD from its own source, and the
       sleep-leakage rows are judged at kvdd_ratio 0.95 and 1.05. The worst
       case, HEADER_8 at ss and 0.95, gave 57.2 nA against 65 nA.
   * - R9
     - The CI budget did not hold on two cores.
     - high
     - 5 by 5 and 3 by 3 tables, a largest time step, and a budget in
       core-minutes reported per stage.
     - ``make check`` prints the time of each stage (build/stages.txt), and
       block/flow.tcl the core-minutes of each of its own stages.
       ``bash .ci/run`` on a clean clone at 9888cd0, run under ``taskset -c
       0,1`` so that it had two cores, took 300 s: views 22 s, extract 32 s,
       block 59 s, pytest 45 s and signoff 142 s. With characterisation
       added, the same run at 8a42899 took 18 min 51 s: views 16 s,
       extract 21 s, lib 678 s, block 49 s, pytest 47 s and signoff 309 s.
       The lib stage is at most 22.6 core-minutes on its two cores, within
       the 25 planned. With the power cycle bench and its three faults, the
       same run at 074b2a6 took 23 min 42 s: views 12 s, extract 20 s,
       lib 522 s, block 22 s, pytest 76 s and signoff 762 s, of which spec
       took 237 s and faults 524 s. Each power cycle run took 41 s to 64 s
       of transient analysis (``make cycle-times``).

2. Cases from the second review
-------------------------------

A second reading of the plan and the specification gave three cases, and the
project's own run of the vpwr_edge target a fourth. They are listed below.
S1 and S2 are kept as rows of spec.yaml, and S3 is judged by the locked
rail_decay row.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - No.
     - Case
     - Status
     - Row and evidence
   * - S1
     - A RETN hold time found from Q alone can end before the balloon has taken
       the new bit. When CLK then falls, RETQ goes low and the balloon drives
       the old bit into the slave, while Liberty predicts the new one.
     - The RETN hold search of tests/cases/spec/retention.sp and of
       benches/retention.sp judges Q and both balloon nodes after the next
       falling CLK. Both find no error at the hold time they report.
     - ``retn_hold_next_fall`` and ``retdff_1_retn_hold``. The first holds on
       the extracted cell at tt and ss. The second is missed on the
       extracted cell (see signoff/pending). tests/test_retention_deck.py
       checks that the deck gives errors on a stand-in without the balloon's
       write gate.
   * - S2
     - q_errors and balloon_level both pass on a flop whose restore driver
       cannot flip the slave, because the slave powers up to its old value by
       itself.
     - tests/cases/retention/retention_cycle.sp forces the slave nodes of
       two schematic flops in this way and finds Q restored at tt and ss. With
       the restore driver taken out of a copy of the stand-in, the same deck
       gave 2 errors at tt and 1 at ss. benches/power_cycle.sp forces every
       slave of the block and reads 0 errors at tt and ss.
     - ``retained_bits_forced``, met. The fault retdff_restore_disabled
       (tests/faults/retdff_restore_disabled.patch), whose restore driver
       has no supply, fails it with all 8 bits at tt and ss.
   * - S3
     - The locked rail_decay row passes only because of the 1 Mohm stand-in.
       A block has no such resistor, and its VPWR floats far above 0.1 of vdd.
     - Confirmed at schematic level. The rail floats at 0.57 to 0.72 of vdd
       behind HEADER_8, and at 0.50 of vdd (tt) and 0.075 of vdd (ss) behind
       HEADERHVT_8. With the stand-in it falls to at most 0.033 of vdd. A
       cell that pulls VPWR down in sleep is needed to meet the row on a real
       block. The plan now lists DISCHARGE_1 for it, and the block holds one.
     - The locked ``rail_decay`` row, judged in benches/power_cycle.sp on
       the block's own netlist with DISCHARGE_1 and no stand-in resistor,
       gave at most 0.024 of vdd. The separate rail_decay_floating row is
       dropped, because rail_decay now judges the same rail.
       tests/cases/study/rail_float.sp holds the schematic runs.
   * - block_header_count
     - The vpwr_edge target needs at least 256 um of pfet_01v8 header on one
       VPWR, more than the plan's block held.
     - The block holds 16 HEADER_8 (256 um of pfet_01v8) and 4 HEADERHVT_8
       (64 um of pfet_01v8_hvt), all on the one VPWR.
     - ivsleep/blockreport.py reads the routed DEF and the header schematics
       in ``make block``, and fails below the least width that
       block/block.yaml sets (256 um). doc/block.rst gives the run.

3. Review of the RETDFF_1 schematic
-----------------------------------

Before RETDFF_1 was drawn, its schematic was given for review together with
section 4.4 of the plan and the issue that asks for the cell, and nothing
else. The review hunted failing cases in the retention sequence and in the
interplay of CLK, RETN and power-up, with small ngspice runs of its own on the
kit's models. The findings, and what was done with each, are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 52

   * - No.
     - Failing case
     - Severity
     - Action
   * - F1
     - RETN falling 0.30 ns after a rising CLK (tt) stores the old bit: the
       RETQ latch has closed with RETQ = 1, the slave takes D, but the
       balloon closes before the new bit reaches it, and the slave is driven
       back to the old bit. The RETN hold is about as long as CLK to Q, far
       longer than the hold on D.
     - high
     - Kept as a timing rule, not a circuit change: the plan's balloon is
       closed by RETN directly. The RETN hold search passes only when Q and
       both balloon nodes hold the new bit after the next falling CLK (case
       S1), and Liberty will carry that hold. The extracted cell needs
       837 ps to 884 ps at ss, more than the 680 ps target (pending).
       tests/cases/retention/retn_late_fall.sp runs the case on the changed
       schematic. At ss a fall 0.30 ns after the edge leaves the old bit in
       the balloon and in Q after the next falling CLK, in 1 of the 2 flops
       at kvdd_ratio 0.95 and in both at 1.05. At tt the RETN hold of the
       changed schematic is 282 ps, so 0.30 ns gives no error and 0.25 ns
       gives 1. A fall at the hold that tests/cases/spec/retention.sp
       prints (282 ps at tt, 408 ps at ss) gives none.
       tests/test_review_cases.py checks both corners and keeps the 0.30 ns
       case at tt as an expected failure.
   * - F2
     - With CLK high at wake, the RETQ latch is closed and comes up in either
       state. With 1 fF more on rqb it came up with RETQ = 1, and a stored 1
       was lost once RETN rose.
     - high
     - Fixed. The RETQ latch is cleared while RETN is low (a PMOS from VPWR
       to rqb, and an NMOS in the latch's pull-down stack, both on RETN), so
       it comes up with RETQ = 0 whatever CLK does. The cycle deck gained
       two flops whose CLK stays high through wake and restore, with their
       latch nodes forced to the wrong state before wake. Without the two
       devices that case gave 4 errors at tt and at ss, at kvdd_ratio 0.95
       and 1.05; with them it gives none.
   * - F3
     - Out-of-order sequences lose a stored 1: SLEEP rising while RETN is
       high (the balloon follows the collapsing slave), RETN high for 60 ns
       or more during sleep, or RETN rising while VPWR is held below 0.4 of
       vdd.
     - medium
     - No circuit change. The plan's sequence forbids these orders. The
       datasheet and the Liberty retention attributes must state that
       SLEEP rises only after RETN is low and that RETN rises only once VPWR
       is within 5% of vdd. tests/cases/retention/out_of_order.sp gave the
       same counts at tt and ss. RETN falling 500 ns after SLEEP lost a
       stored 1 in the balloon and in Q, while 5 ns to 200 ns did not, on the
       deck's 200 fF rail with 1 Mohm. RETN high in the middle of sleep lost
       it for 10 ns or more, for 3 ns at kvdd_ratio 1.05 only, and not for
       1 ns. With RETN rising while VPWR was held at 0, 0.2 or 0.38 of vdd
       for 500 ns, b1 was pulled to the slave's level and b2 flipped, and Q
       came back from the slave alone: with the slave's s1 forced as for S2
       at 0 V, the 1 was lost. Held at 0.95 of vdd, nothing was lost. No
       sequence lost a stored 0.
   * - F4
     - A short low glitch on RETN just after a rising CLK was not run; by the
       mechanism of F1 it recovers when it ends before the balloon would
       have taken the new bit.
     - low
     - Run in tests/cases/retention/retn_glitch.sp, with starts of 0.1 ns to
       0.5 ns after the edge and widths of 0.05 ns to 1 ns. A glitch of
       0.1 ns or more that starts at 0.2 ns or less (tt) or 0.3 ns or less
       (ss) leaves the old bit in Q and in the balloon after the next
       falling CLK. The glitch clears RETQ through the devices of F2, the
       latch, closed while CLK is high, keeps RETQ = 0 after RETN is back,
       and the slave follows the balloon, which closed on the old bit. The
       recovery expected above therefore does not happen. Glitches of
       0.05 ns, and all that start at 0.3 ns (tt) or 0.4 ns (ss), gave no
       error, and the next normal edge gave the right bit in every case. The
       case falls under the RETN hold. tests/test_review_cases.py checks
       the tt table at kvdd_ratio 0.95 and keeps the early recovery as an
       expected failure.

The runs of the review that passed covered the nominal sequence at tt and ss
and at kvdd_ratio 0.95, 1.0 and 1.05, two CLK pulses with RETN low after wake,
VPWR floating at 0.6 of vdd for 100 ns with CLK and D at mid-rail, RETN high
glitches of 0.1 ns to 30 ns during sleep, and the KVDD current in sleep
(12 pA to 43 pA). No path between KVDD and VPWR or VDD was found.

The schematic was then changed for speed, after the extracted cell of the
schematic with the RETQ clear of F2 gave 887 ps of CLK to Q at tt in
benches/retention.sp: the slave takes its input
from the master's output inverter, Q is driven from the slave's first node,
the balloon is written from the slave's second node and restores into the
first, and the clock, master and RETQ drivers were widened. The review's
cases F2 and S2 are in tests/cases/retention/retention_cycle.sp and were run
again on the changed schematic. F1, F3 and F4 were then run on it with a deck
each in the same folder. All four decks take RETDFF_1 from
tests/cases/spec/cells.inc and run at kvdd_ratio 0.95 and 1.05. They were run
from the repository root with the following commands::

   for c in tt_025C_1v80 ss_100C_1v60; do
       ngspice -b tests/cases/retention/retention_cycle.sp tests/cases/spec/$c.inc
       ngspice -b tests/cases/retention/out_of_order.sp tests/cases/spec/$c.inc
       ngspice -b tests/cases/retention/retn_glitch.sp tests/cases/spec/$c.inc
   done
   ngspice -b -D hold_ps=282 tests/cases/retention/retn_late_fall.sp tests/cases/spec/tt_025C_1v80.inc
   ngspice -b -D hold_ps=408 tests/cases/retention/retn_late_fall.sp tests/cases/spec/ss_100C_1v60.inc

The hold_ps values are the retn_hold_ps that tests/cases/spec/retention.sp
printed on the same schematic, 281.3 ps and 274.2 ps at tt and 407.8 ps and
398.4 ps at ss, taken at the worse ratio and rounded up. The results are
given in the following table as wrong or lost bits. Each deck has one flop for
each bit value, and retention_cycle.sp has two for each case.

.. list-table::
   :header-rows: 1
   :widths: 8 34 22 9 9 9 9

   * - Case
     - Run
     - Figure
     - tt 0.95
     - tt 1.05
     - ss 0.95
     - ss 1.05
   * - F2
     - CLK high through wake and restore
     - q_errors_clk_high
     - 0
     - 0
     - 0
     - 0
   * - S2
     - slave nodes forced late in sleep
     - q_errors_woken, q_errors_rest
     - 0
     - 0
     - 0
     - 0
   * - F1
     - RETN falling 0.25 ns after the edge
     - q_wrong_bits
     - 1
     - 1
     - 2
     - 2
   * - F1
     - RETN falling 0.30 ns after the edge
     - q_wrong_bits
     - 0
     - 0
     - 1
     - 2
   * - F1
     - RETN falling at the RETN hold
     - q_wrong_bits
     - 0
     - 0
     - 0
     - 0
   * - F1
     - latest of the deck's offsets with an error
     - q_wrong_bits
     - 250 ps
     - 250 ps
     - 400 ps
     - 350 ps
   * - F3
     - sleep_first_5 to sleep_first_200
     - q_lost_one
     - 0
     - 0
     - 0
     - 0
   * - F3
     - sleep_first_500
     - q_lost_one
     - 1
     - 1
     - 1
     - 1
   * - F3
     - retn_pulse_1
     - q_lost_one
     - 0
     - 0
     - 0
     - 0
   * - F3
     - retn_pulse_3
     - q_lost_one
     - 0
     - 1
     - 0
     - 1
   * - F3
     - retn_pulse_10 to retn_pulse_60
     - q_lost_one
     - 1
     - 1
     - 1
     - 1
   * - F3
     - early_restore_0, 0.2 and 0.38
     - balloon_lost_one, q_lost_one
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
   * - F3
     - early_restore_0_forced
     - balloon_lost_one, q_lost_one
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - F3
     - early_restore_0.95
     - balloon_lost_one, q_lost_one
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - F4
     - glitch 0.05 ns wide, any start
     - q_wrong_fall
     - 0
     - 0
     - 0
     - 0
   * - F4
     - start 0.1 ns, 0.1 ns to 1 ns wide
     - q_wrong_fall
     - 1 to 2
     - 1 to 2
     - 2
     - 2
   * - F4
     - start 0.2 ns, 0.1 ns to 1 ns wide
     - q_wrong_fall
     - 1 to 2
     - 1 to 2
     - 1 to 2
     - 1 to 2
   * - F4
     - start 0.3 ns, 0.1 ns to 1 ns wide
     - q_wrong_fall
     - 0
     - 0
     - 1 to 2
     - 1 to 2
   * - F4
     - start 0.4 ns and 0.5 ns
     - q_wrong_fall
     - 0
     - 0
     - 0
     - 0
   * - F4
     - every glitch, after the next normal edge
     - q_wrong_next, balloon_wrong_next
     - 0
     - 0
     - 0
     - 0

In every F1 and F4 run the balloon held the same wrong bit as Q. The review's
passing run of RETN high glitches of up to 30 ns during sleep does not hold
on the changed schematic, where 3 ns to 10 ns lose a stored 1 (F3). Each F3
run lasts about 1.6 us of transient and the deck takes about 140 s for each
corner, so it is not run by pytest. tests/test_review_cases.py runs
retn_late_fall.sp at both corners in two processes, in about 15 s, and
retn_glitch.sp at tt and kvdd_ratio 0.95, in about 20 s.

4. RETDFF_1 on two strips a side
--------------------------------

The plan's section 4.4 asks for RETDFF_1 on two P strips and two N strips in
the 16-track height, in about 28 sites. A generator for that floor plan was
written and run (branch retdff-redraw, not merged), and the rules it met are
given here, because they bound the width more tightly than the plan assumed.

The kit's Magic rules that decide the vertical budget are given in the
following table. They were read from sky130A.tech.

==============================================  ========  ============
Rule                                            Distance  Source
==============================================  ========  ============
Poly contact to P diffusion                     0.235 um  licon.9 with psdm.5a
Poly contact to N diffusion                     0.19 um   licon.14
Poly contact to poly of another gate            0.21 um   poly.2
li1 past a contact, on two opposite edges       0.08 um   li.5
Diffusion to diffusion                          0.27 um   difftap.3
==============================================  ========  ============

A gate contact between two P strips therefore needs a gap of 0.64 um
(0.17 um of contact and 0.235 um a side), one between the inner P and inner N
strips 0.595 um, and one between two N strips 0.55 um. P diffusion must lie
between 2.90 um (the N-well edge and its 0.18 um enclosure) and 4.90 um, and N
diffusion between 0.56 um and 2.38 um. With the inner strips at the 0.42 um
that the schematic's small devices use, the outer P strip can be at most
0.94 um wide and the outer N strip 0.64 um. The five 1.0 um PMOS of the
schematic (the clock, D and master inverters and the Q driver) do not fit
without a resize, and no band is left for the contact of a second gate net in
the same column.

Each column of the floor plan thus carries one gate net on the P side and
one on the N side. Of the 12 inner PMOS, six share a gate net with an outer
PMOS that they can sit under (the master's feedback, the keepers' clock
devices and RETN); of the 13 inner NMOS, seven. The rest need columns of
their own, so the cell has at least 21 gate columns.

The generator places its columns from the rules as well. Two columns sit
0.23 um apart unless a node's li1 crosses a band in which the neighbouring
gate has its contact (0.345 um, for every output that joins a P and an N
strip and for every supply that reaches a rail through the other strip), a
poly passes a strip in which the neighbouring node has a contact (0.275 um),
or one strip's diffusion stops and starts again (0.52 um). A table that keeps
the schematic's circuit, with the 1.0 um PMOS at 0.94 um and the 0.65 um
NMOS at 0.64 um, needs 26 gate columns. The generator placed its last column
17.90 um from the left edge, which is 40 sites, with 24 of its 58 steps at
0.345 um and four at 0.52 um. Were every step 0.23 um, the same columns would
still need 33 sites. An earlier table that put gates of three nets in one
column, which the rules above do not allow, came to 30 sites. Routing is a
further limit. ckp, ckn, rq, rqb and RETN each reach from one end of the
cell to the other, because the slave's keeper, the RETQ latch, the restore
driver and the balloon each use a clock or RETQ net, and a route search over
the 30-site table's rows left conflicts in the columns around the slave's
input and the restore driver.

None of these tables was drawn clean in DRC and LVS, and the committed
RETDFF_1 is still the 55-site layout. The generator and the tables are kept
on the branch retdff-redraw. The three RETDFF_1 timing rows stay in
signoff/pending, and so does the floor plan itself.

5. Third review
---------------

The plan's changes for the two-strip RETDFF_1, the power-aware models, the
platform connections, the characteriser's probe windows, block timing and
the block size were given, with the specification and the whole plan, to one
reviewer who had no part in them. Four of its rows concern the views and are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - No.
     - Case
     - Status
     - Test or run that covers it
   * - T1
     - A RETN hold search whose run ends before the next falling CLK finds
       the RETQ latch's hold instead of the balloon's (case S1), and probe
       windows sized from the drive could shorten it.
     - The characteriser's RETN trials run on through the next falling CLK
       and pass only when Q and both balloon nodes hold the new bit. The
       windows sized from the drive apply to the delay probes only.
     - tests/test_liberty_views.py::test_retn_hold_matches_the_retention_bench
       runs a copy of benches/retention.sp at the table point of the tt
       Liberty's middle RETN hold entry and allows 5%. On its run the bench
       gave 618.8 ps and the Liberty 621.1 ps for Q falling, and 513.3 ps
       against 513.7 ps for Q rising. The RETQ latch's own hold (about
       0.28 ns) would fail it. In the characteriser's trials on the
       extracted cell at tt, a RETN fall 450 ps after the edge took Q to the
       new bit by 0.45 ns and back to the old one by 0.8 ns, while CLK was
       still high, where the plan's control table has the slave take the
       balloon's bit only once CLK falls and RETQ drops. Why is not found
       yet (signoff/pending).
   * - T2
     - A model that restores at wake whatever CLK does. With CLK high
       through wake the RETQ latch of the reviewed schematic came up in
       either state.
     - The model makes the state unknown when VPWR returns with CLK not at
       0, and the balloon too if RETN then rises before CLK has fallen.
     - The clk_high case of tests/test_power_aware.py (q unknown on all 8
       bits of the block) and the clock_high_wake, clock_falls_after and
       retn_rises_first steps of tests/test_verilog.py.
   * - T3
     - A RETN hold violation that makes only the state unknown, so that the
       balloon keeps the new bit and the restore looks clean.
     - RETN's setup and hold checks have their own notifier, which makes
       the state and the balloon unknown. Every check is armed only while
       VPWR is up.
     - tests/test_verilog.py toggles each notifier in a RETDFF_1 bench and
       reads the state and the balloon. The retn_in_hold case of
       tests/test_power_aware.py is a listed miss, because Icarus Verilog 13
       does not run timing checks (doc/using.rst section 3).
   * - T6
     - ff_n40C_1v95 is a -40 C corner, while the -40 C corners were left to
       the next release.
     - The plan now runs the kit's fast corner from ``make corners`` and
       leaves tt and ss at -40 C and 125 C to the next release.
     - Not built. ``make corners`` is held open by the pending row
       library:corner:ff_n40C_1v95, and the next-release corners by
       library:corner:n40C and library:corner:125C.

6. Fourth review: RETDFF_1 at the kit's density
-----------------------------------------------

The plan's fourth review gave finding V2 on RETDFF_1. The following table
gives it with the run that covers it here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V2
     - RETDFF_1 redrawn at 36 to 40 sites with today's wiring per site
       still misses D setup and RETN setup at ss.
     - serious
     - Each floor plan is judged by simulation with its wiring before it
       is drawn, and the circuit changes first where wiring alone cannot
       close a row.
     - doc/retdff_floorplan.rst: with no wiring the 55-site cell's
       junctions alone give 71.9 ps of D setup against 60 ps; the 42-site
       plan with the circuit changes gives 91.0 ps, 92.4 ps and 768.8 ps
       on its extracted cell. The rows retdff_1_d_setup, retdff_1_retn_setup
       and retdff_1_retn_hold stay in signoff/pending.

RETN falling while CLK is high is described in doc/retn_early_return.rst.

