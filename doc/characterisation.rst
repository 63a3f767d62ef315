Characterisation
================

The Liberty files in lib/ and the Verilog models in verilog/ are written from
ngspice runs on the netlists that ``signoff extract`` writes. ``make lib``
runs the characteriser for every cell at tt_025C_1v80 and ss_100C_1v60,
writes one Liberty file a corner into build/lib, and writes the Verilog models
from the typical corner into build/verilog. ``make update`` copies both over
the committed files, and signoff's rebuilt check compares them with a fresh
build.

1. Method
---------

Each cell has a short description, cells/CELL/CELL.yaml, that gives its
supplies with their pg_type, the related power pin of each input, the
function of each output, and where needed the legal input states, the
conditions of separate arcs, the flip-flop group, the retention pin or the
switch. The characteriser reads the description and the netlist, checks that
their pins agree, and runs ngspice in batch on one thread a session. A session
loads the kit's combined models once and runs one transient after another,
each with its input waveforms and load set by ``alter``. ``-j`` sets the
number of sessions at once, and each session has its own folder under
build/char/CORNER/CELL. The corners are read from the [[corner]] entries of
signoff/ivsleep.limits.toml, and every supply of the cell is held at the
corner's vdd, times PIN_ratio where the corner gives one (kvdd_ratio).

The conditions of every figure are given in the following table.

=====================  ======================================================
Item                   Condition
=====================  ======================================================
Input waveform         straight ramp, full swing in slew / 0.6
Delay                  50% of the input swing to 50% of the output swing
Slew                   20% to 80% of the output swing
Input slews            0.01, 0.04, 0.15, 0.5 and 1.5 ns
Loads                  0.01, 0.04, 0.13, 0.4 and 1.0 times max_capacitance
Constraint slews       0.01, 0.15 and 1.5 ns, clock by constrained pin
max_capacitance        load at which the slowest output slew reaches 1.5 ns
                       at an input slew of 0.15 ns
Energy                 supply energy of one edge, less the state's leakage,
                       less C V\ :sup:`2` of the load on a rising output
Leakage                operating point of each legal state; a flip-flop is
                       set by clock pulses and read after 10 us; a switch
                       that is off drives VPWR held at 0 V, and one that is
                       on drives VPWR with no source and no load
Capacitance            input charge over swing at 0.15 ns, rise and fall,
                       in a legal state
Setup and hold         least offset at which the output takes the right
                       value with at most 10% more clock-to-output delay
Pulse width            least width of a high or a low clock pulse, between
                       its 50% points, after which the flop holds the new
                       state to the end of the run, at the three constraint
                       slews of the clock; never less than the clock's full
                       ramp
=====================  ======================================================

2. Choices within the method
----------------------------

Where an arc can be sensitised in more than one way, each side state is run,
and each table entry takes the slowest; its slew and energy go with it. A
cell description may instead list conditions, and each condition becomes an
arc of its own with ``when`` and ``sdf_cond``. SSINV_8 does this for its two
modes (SLEEP low and SLEEP_B high, and the reverse), so that STA can take the
active mode by case analysis, and signoff runs it with the legal states
``SLEEP ^ SLEEP_B``.

max_capacitance is found in two steps. The output slew is fitted as straight
in load between 10 fF and 100 fF, on every arc and side state, and the load
where the fit reaches 1.5 ns is run once more and scaled by the slew found
there. The weakest arc sets the output's limit.

Each probe run lasts as long as the cell's own drive needs at its load. A
first run at 10 fF allows 0.5 ns after each input edge for the output to
settle; where an output edge does not end inside its window, the run is
repeated with four times that time, three runs at most. The slowest output
slew of that run, divided by 10 fF, is taken as the cell's drive in seconds
a farad. The runs at 100 fF and at the estimated limit then allow 0.5 ns,
the first run's slowest delay, and four times the drive times the load. A
two-input NAND with minimum nfets (tests/cases/char/weaknand2.spice,
0.128 pF) is characterised in this way (doc/hand_checks.rst, section 6).
Each error of the characteriser names its stage (arcs, probe, tables, pins,
leakage or constraints), the arc with its related pin, output, condition
and side state, and the load.

An input's capacitance is taken only in a state that meets the cell's legal
condition at both levels of the input, and in one where no output moves if
there is such a state. SSINV_8's A is taken with SLEEP low and SLEEP_B high.
An input that the legal condition ties to others flips together with the
fewest of them, and only its own charge is counted: SLEEP and SLEEP_B of
SSINV_8 flip together, and neither has an internal power table. The legal
condition is read from the cell description; the ``legal`` of its [[cell]]
entry in signoff/ivsleep.toml is a copy for signoff, and a test fails where
the two differ.

A setup or hold is searched separately at each of the nine points of its
table, by 11 steps of bisection between -1.0 ns and 1.5 ns, so that the
result lies within 1.2 ps above the boundary. The search runs the output
into the least load of its tables, where a disturbed output swings furthest.
Where the flip-flop's next state is kept either way (RETN falling, or RETN
rising at hold), the trial passes when the output stays on its rail and never
crosses half the swing. Every state of the other inputs and of the flip-flop
that makes the constrained pin matter is searched, and each entry takes the
worst.

The trials of RETN run on through the next falling CLK, and pass only if Q
and both balloon nodes (b1 and b2, labelled in the layout and named in the
cell description) then end within 10% of their rails for the expected
state. A RETN that falls just after the rising edge can close the balloon
on the old bit, and the slave takes that bit back from the balloon. This
is the pass rule of benches/retention.sp (review case S1). On the
extracted cell at tt, Q already returns to the old bit before CLK falls
wherever the balloon holds it, so the rule leaves the tables as they were.
At ss it raises the hold entries of falling RETN by up to 11 ps.
tests/test_liberty_views.py runs the retention bench at the table's middle
point (0.15 ns on CLK and RETN, Q into the table's least load, KVDD at
vdd) and compares its RETN hold with the entry. The bench searches in steps
of 2.3 ps, judges 0.45 ns after a CLK fall that comes 1.1 ns after the
edge, and takes its own time steps of at most 20 ps, against 1.2 ps, 1.5 ns
after a fall that follows the last RETN edge, and 50 ps here. The
following table gives both at tt_025C_1v80.

====================  ==========  ==========  ==========
RETN hold, falling    Bench       Liberty     Difference
====================  ==========  ==========  ==========
Q rising, D = 1       513.3 ps    513.7 ps    +0.1 %
Q falling, D = 0      618.8 ps    621.1 ps    +0.4 %
Worse of the two      618.8 ps    621.1 ps    +0.4 %
====================  ==========  ==========  ==========

The test allows 5%, so the RETQ latch's own hold of about 0.28 ns on the
schematic, standing in for the balloon's, fails it.

A pulse width is searched at each of the three clock slews by 11 steps of
bisection over 2 ns above the clock's full ramp (slew / 0.6), which places
the result within 1 ps above the boundary. A high pulse follows a long low
clock with D already new, so the master holds D and the slave must keep it
once CLK falls. A low pulse follows a long high clock with D new, so the
master must take D inside the pulse and the rising edge must pass it on.
Each run goes on for 2 ns and the longest delay of the output probe after
the pulse, and passes if Q then lies within 10% of the new state. Where the
clock's full ramp already passes, that ramp is the entry, as in the kit's
own tables. Both states that a pulse moves (Q rising and Q falling) are
searched, and each entry takes the worse. A trial whose Q does not hold
the old state before the pulse, or whose waveform lacks Q, stops the run
with an error, and a search that fails at its widest pulse does too.

The following table gives RETDFF_1's pulse widths from ``make lib JOBS=4``
on the commit that added them. The entries at 1.5 ns are the clock's full
ramp.

==============  ============  ==========  ==========  ==========
Pulse           Corner        0.01 ns     0.15 ns     1.5 ns
==============  ============  ==========  ==========  ==========
High (rise)     tt_025C_1v80  323.3 ps    318.4 ps    2500 ps
Low (fall)      tt_025C_1v80  162.2 ps    250.0 ps    2500 ps
High (rise)     ss_100C_1v60  469.8 ps    472.7 ps    2500 ps
Low (fall)      ss_100C_1v60  229.6 ps    289.1 ps    2500 ps
==============  ============  ==========  ==========  ==========

signoff's arcs check simulates the 0.01 ns entries again. On that build,
``signoff run signoff/ivsleep.toml --only liberty,arcs,rebuilt`` found the
cell working at 339.5 ps (high) and 172.9 ps (low) at tt and disturbed at
226.3 ps and 113.5 ps, and working at 493.3 ps and 245.5 ps at ss and
disturbed at 328.9 ps and 160.7 ps.

Input pins whose edges move no output carry internal power tables of their
own (CLK with D equal to Q, and D and RETN while CLK is low), each entry the
worst over those states. The energy of a clock edge that moves Q is in Q's
table, from the rising clock to the falling one.

3. Liberty attributes of the power-management cells
---------------------------------------------------

Every cell has pg_pin groups for VPWR, VGND, VDD and KVDD, and every signal
pin names its related power and ground pins. Every signal pin also carries
a power_down_function made of the same two pins, "(!VPWR + VGND)" for a pin
on VPWR and "(!KVDD + VGND)" for one on KVDD, taken from the cell
description. The attributes that mark the power-management cells are given
in the following table.

=================  ===========================================================
Cell               Attributes
=================  ===========================================================
HEADER_8,          switch_cell_type coarse_grain; SLEEP is the switch_pin;
HEADERHVT_8        VPWR is internal_power with switch_function "SLEEP" and
                   pg_function "VDD"; VDD is primary_power
AOBUF_8            always_on; A and X are related to KVDD
RETDFF_1           retention_cell; retention_pin (save_restore, "1") on RETN;
                   KVDD is backup_power; next_state "(D&RETN)|(IQ&!RETN)"
DISCHARGE_1        dont_touch; SLEEP is related to KVDD; VPWR is primary_power,
                   and no switch attribute is written
TAP, FILL_1,       no signal pin; dont_use and dont_touch
FILL_4
=================  ===========================================================

The headers carry no timing. Their leakage is written for SLEEP high and
SLEEP low (section 1), and cell_leakage_power is the larger. Their
on-resistance, droop and sleep current are judged by benches/header_load.sp
and benches/header_leak.sp, and doc/hand_checks.rst, section 8, sets the
leakage beside a run of the header's device alone.

DISCHARGE_1 (description kind pulldown) is characterised as the headers are,
by the capacitance of SLEEP alone. It only pulls VPWR to VGND while SLEEP is
asserted and is not a power switch, so its Liberty carries no switch
attribute and STA does not treat it as one. Its fall time and wake current
are judged on the block by the power_cycle bench.

4. Verilog models
-----------------

ivsleep/verilog.py writes each model from the typical Liberty and the cell's
description (cells/CELL/CELL.yaml). A model has the ports of the Liberty
cell, with the power pins under ``USE_POWER_PINS``, a continuous assignment
or a flip-flop from the Liberty function, and a specify block. Each delay is
the middle entry (row 3, column 3) of its cell_rise or cell_fall table, each
setup or hold the middle entry (row 2, column 2) of its constraint table, and
each pulse width the middle entry of its min_pulse_width table. A negative
setup or hold is written as 0. The header of each file states the entry it
uses.

Without ``USE_POWER_PINS`` a model is functional. With it, a model follows
its supplies as given in the following table. A supply counts as up when it
is 1 and its ground is 0.

============  ===============================================================
Cell          Behaviour with USE_POWER_PINS
============  ===============================================================
every output  unknown while its related power pin is not up
SSINV_8       Y unknown while SLEEP equals SLEEP_B
AOBUF_8       X follows KVDD only, so it keeps driving with VPWR off
HEADER_8,     VPWR driven from VDD while SLEEP is 0, released (z) while
HEADERHVT_8   SLEEP is 1, unknown while SLEEP is unknown
DISCHARGE_1   VPWR pulled weakly to 0 while SLEEP is 1, so that a header
              that is on wins
RETDFF_1      see below
============  ===============================================================

RETDFF_1's state is unknown when VPWR falls, and starts unknown, since no
model starts loaded. The balloon follows the state while RETN is 1 and keeps
its bit while RETN is 0, as long as KVDD is up. It is lost when VPWR falls
with RETN at 1 and when KVDD falls. When VPWR returns with RETN at 0 and CLK
at 0, the state takes the balloon's bit, and it does so again whenever CLK
is 0 with RETN at 0 and VPWR up, as the restore driver does. When VPWR
returns with CLK at 1 the state is unknown, and if RETN then rises before
CLK has fallen, the balloon takes the unknown state too (review case F2).

The model is stricter than the drawn cell in two ways. With CLK high at wake
the cell restores, because its RETQ latch is cleared while RETN is low
(doc/design_review.rst section 3, F2), and the model's VPWR falls at once,
where the block's rail takes tens of ns, so a RETN that falls just after
SLEEP still keeps a bit in the cell (F3). Both orders lie outside the plan's
retention sequence, and the model shows them as unknown.

Every setup, hold and pulse-width check has a notifier, and the checks are
armed only while VPWR is up (``&&& awake``), so a correct power-down never
fires them. The notifier of D and CLK makes the state unknown. RETN's makes
the balloon unknown as well. Icarus Verilog 13, the simulator on this
machine, parses the checks but does not run them ("Timing checks are not
supported"), so in it a RETN edge inside the hold time goes unseen.

5. Running time
---------------

``make lib`` prints the seconds of each cell and corner, and ``make check``
the time of the whole stage. RETDFF_1 takes almost all of it, in its 12
setup and hold searches of 13 sessions each at every corner. The following
table gives the seconds of ``bash .ci/run`` at 8a42899 under ``taskset -c
0,1``, so with two workers on two cores.

===========  ============  ============
Cell         tt_025C_1v80  ss_100C_1v60
===========  ============  ============
HEADER_8     0.7 s         0.7 s
HEADERHVT_8  0.7 s         0.7 s
SSINV_8      6.4 s         6.6 s
AOBUF_8      3.5 s         3.3 s
RETDFF_1     329.9 s       315.0 s
===========  ============  ============

TAP, FILL_1 and FILL_4 need no simulation. The whole lib stage took 678 s.

The pulse width searches add four searches of 13 sessions each to
RETDFF_1. ``make lib JOBS=4``, on a machine shared with two other runs,
then took 151.3 s for RETDFF_1 at tt and 139.9 s at ss.

``make kit`` (section 6) is not part of ``make check``. ``/usr/bin/time
make kit JOBS=8``, on a machine shared with other runs, took 119 s and
611 s of user and system time, or 10.2 core-minutes, against the 3
core-minutes that a CI addition may take. The characteriser's own times are
given in the following table.

==========  ============  ============
Cell        tt_025C_1v80  ss_100C_1v60
==========  ============  ============
dfxtp_1     20.3 s        21.6 s
sdfbbp_1    38.7 s        34.4 s
==========  ============  ============

``make check`` instead runs the clocked energy deck of both kit flops
against the committed kit/ Liberty (doc/hand_checks.rst, section 6), which
takes about 12 s on one core with their extraction.

6. Beside the kit's cells
-------------------------

``python -m ivsleep.kitcompare --corner CORNER`` reads the committed Liberty
and the kit's sky130_fd_sc_hd Liberty of the same corner, and sets each cell
beside its nearest kit cell at an input slew of 0.15 ns. The flip-flop table
takes its kit rows from this project's own runs of the kit's flops instead
(below). Delay and slew are
the slower edge, energy the mean of the rising and falling edge, and input
capacitance that of the arc's input. SSINV_8 is read in its active mode. Both
tables were read from lib/ at the commit that took input capacitance in
legal states.

The following table gives tt_025C_1v80.

================  =======  ========  ========  =======  =========  ==========  ========
Cell              Load fF  Area um2  Delay ps  Slew ps  Energy fJ  Leakage nW  Input fF
================  =======  ========  ========  =======  =========  ==========  ========
ivsleep_aobuf_8   50       15.01     166.2     63.2     55.4       2.69        4.79
hd buf_8          50       15.01     193.4     91.6     54.2       0.00742     7.01
ivsleep_ssinv_8   50       22.52     184.1     171.1    10.9       1.34        17.30
hd inv_8          50       11.26     132.9     93.5     16.9       0.00605     17.65
ivsleep_retdff_1  5        137.63    425.7     82.2     99.6       3.69        2.82
hd dfxtp_1        5        20.02     351.6     61.2     19.0       0.00844     1.79
================  =======  ========  ========  =======  =========  ==========  ========

The following table gives ss_100C_1v60.

================  =======  ========  ========  =======  =========  ==========  ========
Cell              Load fF  Area um2  Delay ps  Slew ps  Energy fJ  Leakage nW  Input fF
================  =======  ========  ========  =======  =========  ==========  ========
ivsleep_aobuf_8   50       15.01     210.9     81.0     44.2       12.6        4.72
hd buf_8          50       15.01     297.0     143.7    45.6       12.2        6.86
ivsleep_ssinv_8   50       22.52     226.5     223.1    8.9        6.28        17.05
hd inv_8          50       11.26     179.6     135.6    14.8       9.55        17.61
ivsleep_retdff_1  5        137.63    628.6     113.0    79.8       20.1        2.79
hd dfxtp_1        5        20.02     686.0     100.9    16.1       14.7        1.66
================  =======  ========  ========  =======  =========  ==========  ========

AOBUF_8 takes the area of buf_8 and is faster into 50 fF, with two thirds
of its input capacitance. SSINV_8 pays twice the area of inv_8 and 39% more
delay at tt for its sleep devices.

The flip-flops are printed in a second table, at 0.15 ns on CLK and D and
5 fF on Q. Its kit rows are not read from the kit's Liberty. ``make kit``
extracts sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__sdfbbp_1 from the
kit's .mag files with kit/extract.tcl, which holds the Magic settings of
``signoff extract`` (capacitance only), and runs both through the
characteriser with the descriptions in kit/. ``make kit-update`` copies the
two Liberty files that it writes into kit/, and kitcompare reads them
through its ``--flops`` option (default kit/kit_flops__CORNER.lib). The
extracted netlists hold 24 and 48 transistors and 11.54 fF and 22.50 fF of
capacitance, the same as ``signoff extract signoff/ivsleep.toml
sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__sdfbbp_1 --to DIR`` gives.

The kit's flops are run under the conditions given in the following table.

=====================  ======================================================
Item                   Condition
=====================  ======================================================
dfxtp_1                CLK, D and Q; VPB at vdd and VNB at 0 V
sdfbbp_1               as dfxtp_1, with SCE and SCD tied to VGND, SET_B and
                       RESET_B tied to VPWR, and Q_N open
Data lead              D settles 2 ns before every clock edge that loads the
                       flop or is measured (``--lead 2e-9``), against 0.5 ns
                       for the library's cells
Constraint search      -3 ns to 3 ns (``--search-low``, ``--search-high``),
                       so a result lies within 2.9 ps above its boundary
=====================  ======================================================

A description's ``tied`` entry wires each named pin to the node of a supply
in every session, and its ``open`` entry leaves an output without a load or
a source. The longer lead and search are needed by sdfbbp_1 at ss, whose D
setup reaches 0.96 ns in the kit's Liberty. With 0.5 ns of lead its Q did
not fall in a table run at ss, and with the default search its hold of a
falling D at 1.5 ns on D lay below -1 ns.

CLK to Q is the slower edge, D setup the larger of the rise and fall
constraints of the setup_rising table, and leakage the Liberty's
cell_leakage_power. The cycle energy is that of one clock cycle in which D
toggles, so that Q moves once: the mean of Q's rise_power and fall_power
related to CLK, plus CLK's fall_power for the falling clock edge, which
never moves Q, plus the mean of D's rise_power and fall_power for one D
edge. Sites per device is the width of the cell's LEF macro in 0.46 um
sites over the transistors of its netlist. The kit's cells are counted in
the kit's LEF and SPICE netlist, RETDFF_1 in lef/ and in the netlist of
``signoff extract`` (55 sites, 54 transistors).

Each table is printed by ``python -m ivsleep.kitcompare --corner CORNER
--table flops``. RETDFF_1's row is read from lib/ at ef674ae, and the kit
rows from kit/ as ``make kit JOBS=8`` wrote them on the commit that added
them.

The following table gives the flip-flops at tt_025C_1v80.

================  =======  ========  ===========  ==========  ========  ==========  ================
Cell              Load fF  Area um2  CLK to Q ps  D setup ps  Cycle fJ  Leakage nW  Sites per device
================  =======  ========  ===========  ==========  ========  ==========  ================
ivsleep_retdff_1  5        137.63    425.7        80.3        177.9     3.69        1.019
hd dfxtp_1        5        20.02     359.4        134.8       77.6      0.065       0.667
hd sdfbbp_1       5        38.79     600.3        424.8       100.8     0.103       0.646
================  =======  ========  ===========  ==========  ========  ==========  ================

The following table gives the flip-flops at ss_100C_1v60.

================  =======  ========  ===========  ==========  ========  ==========  ================
Cell              Load fF  Area um2  CLK to Q ps  D setup ps  Cycle fJ  Leakage nW  Sites per device
================  =======  ========  ===========  ==========  ========  ==========  ================
ivsleep_retdff_1  5        137.63    628.6        98.6        141.8     20.1        1.019
hd dfxtp_1        5        20.02     579.2        213.9       61.8      0.0655      0.667
hd sdfbbp_1       5        38.79     969.6        788.1       78.5      0.115       0.646
================  =======  ========  ===========  ==========  ========  ==========  ================

The kit's own Liberty gives dfxtp_1 a cycle of 43.9 fJ at tt and 34.8 fJ
at ss, and sdfbbp_1 30.5 fJ and 21.6 fJ, against 77.6 fJ, 61.8 fJ,
100.8 fJ and 78.5 fJ here. A clocked run of both extracted flops
(doc/hand_checks.rst, section 6) agrees with the figures here within 3%.
The kit's Liberty gives dfxtp_1 a CLK to Q of 351.6 ps at tt and 686.0 ps
at ss, and a D setup of 131.9 ps and 280.6 ps.

The kit flops' leakage is almost the same at tt and ss, where the kit's
Liberty gives dfxtp_1 0.0084 nW and 14.7 nW. It lies near the floor that
ngspice's default gmin of 1e-12 S sets across every junction.
tests/cases/study/kitflop_leak.sp solves dfxtp_1 with CLK and D low at
that gmin and at 1e-15 S. It gave 0.056 nW and 0.012 nW at tt and
0.061 nW and 0.026 nW at ss, so this column does not rank the kit's flops.
RETDFF_1's 3.69 nW at tt lies far above the floor.

RETDFF_1, on the 16-track row and with its balloon latch, RETQ latch and
restore driver, takes almost seven times the area of dfxtp_1 and 3.5 times
that of sdfbbp_1. It takes 1.5 to 1.6 times the sites per transistor of
the kit's flops, on a row twice their height. Its cycle takes 2.3 times the energy of
dfxtp_1's at tt and 1.8 times that of sdfbbp_1. It is 18% slower than
dfxtp_1 from CLK to Q at tt and 8.5% slower at ss, and its D setup is 60%
of dfxtp_1's at tt and 46% at ss.
