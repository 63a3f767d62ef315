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
       every built cell by tests/test_frame.py. The block is not built:
       pending row ``ivsleep:routed``.
   * - R2
     - VPWR never decays to 10% of VDD by itself, because header off-current
       exceeds what the reverse-biased logic takes.
     - high
     - A fixed sleep window, a stated 1 Mohm stand-in, vpwr_float_v in the
       datasheet, and no always-on gate fed from a floating VPWR node.
     - tests/cases/study/rail_float.sp (schematic level, section 2). The
       power_cycle bench is not built: pending rows
       ``library:bench:power_cycle`` and ``ivsleep:spec:rail_decay``.
   * - R3
     - q_errors is 0 even for a balloon latch on VPWR, because stranded
       nodes restore correctly.
     - high
     - Labelled balloon nodes and the locked balloon_level row, which the
       balloon-on-VPWR fault must fail.
     - Not built: pending rows ``library:cell:ivsleep_retdff_1``,
       ``ivsleep:spec:balloon_level`` and ``library:fault:balloon_on_vpwr``.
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
       count follows this target. The real bench is pending
       (``ivsleep:spec:vpwr_edge``).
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
     - Not built: pending row ``library:cell:ivsleep_retdff_1``. The RETN
       setup and hold searches of tests/cases/spec/retention.sp judge the
       schematic stand-in against this next_state, with D opposite to Q.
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
     - ``make check`` prints the time of each stage (build/stages.txt).
       Characterisation is not built yet, so the budget is not yet tested.

2. Cases from the second review
-------------------------------

A second reading of the plan and the specification gave three cases, listed
below. Each is kept as a row of spec.yaml, so that it is judged once its bench
exists, and stands in signoff/pending until then.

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
     - RETDFF_1 has a schematic stand-in only. Its RETN hold search in
       tests/cases/spec/retention.sp judges Q and both balloon nodes after the
       next falling CLK.
     - ``retn_hold_next_fall`` and ``retdff_1_retn_hold``, whose bases in
       spec.yaml give the schematic figures. tests/test_retention_deck.py
       checks that the deck gives errors on a stand-in without the balloon's
       write gate. The extracted bench benches/retention.sp is pending.
   * - S2
     - q_errors and balloon_level both pass on a flop whose restore driver
       cannot flip the slave, because the slave powers up to its old value by
       itself.
     - power_cycle is not built. It must force each slave's storage nodes to
       the opposite value late in the sleep window and release them before
       wake, and q_errors_forced is judged on that run.
     - ``retained_bits_forced`` (power_cycle bench), pending.
   * - S3
     - The locked rail_decay row passes only because of the 1 Mohm stand-in.
       A block has no such resistor, and its VPWR floats far above 0.1 of vdd.
     - Confirmed at schematic level. The rail floats at 0.57 to 0.72 of vdd
       behind HEADER_8, and at 0.50 of vdd (tt) and 0.075 of vdd (ss) behind
       HEADERHVT_8. With the stand-in it falls to at most 0.033 of vdd. A cell that pulls VPWR down
       in sleep is needed to meet the row on a real block. It is not in the
       plan's cell list.
     - ``rail_decay_floating`` (power_cycle bench), pending.
       tests/cases/study/rail_float.sp holds the runs.
