Design review
=============

The plan was reviewed before any circuit was drawn, in three independent passes that each
received only the specification and the plan. A second set of cases came later from a reading
of the plan and the specification, with nothing simulated. The first whole circuit and the
change that put the sequencer on its own gated rail were reviewed once more. The tables below
keep what each case showed, how the design answers it, and the run or test that covers it.
Where a fix was later replaced, the row says by what. Every figure quoted here comes from the
schematic, in the ``signoff run`` of ``.ci/run`` on a clean clone on 2026-12-22 unless the row
names another run.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - critical
     - Entry 0 is written with 0000 and entry 1 with FFFF on the next edge. The edge that
       closes wl_en also loads the new address and data, so the new bitline levels arrive while
       the old wordline is still falling and entry 0 is partly overwritten at ff_hot.
     - Ready falls at the edge that accepts a write and rises one edge later, so a request on
       the next edge is refused and addr and data never change where wl_en closes.
     - ``search`` bench at every corner (neighbouring entries written with complementary words
       on consecutive accepted writes); ``tests/test_sequencer.py`` (write presented on the edge
       after a write)
   * - R2
     - critical
     - With ready rising at edge 3 after the edge that samples enable, the first search is
       answered at edge 5, past the four-cycle limit.
     - Replaced by R14. Ready rises at the edge that captures pg, the first search is sampled
       at the next edge and answered at the one after. Both gated rails reach 95% within 3.4 ns
       of enable at ss_cold.
     - ``wakeup`` bench at every corner; ``vddv_ramp`` and ``vddl_ramp`` rows;
       ``tests/test_sequencer.py``
   * - R3
     - critical
     - A single mismatched bit at fs_cold: a slow PMOS branch against a fast NMOS keeper stalls
       the match line below the sense trip, giving a false hit.
     - The keeper is long (0.15/2.5 um), aimed near the noise limit, and carries 0.04 to 0.09 of
       one branch's current at the trip.
     - ``keeper_ratio`` row at fs_cold and ss_cold; ``row_delay_mismatch`` row; ``search`` bench
       at fs_cold
   * - R4
     - critical
     - The stock fill uses decap cells, whose gate-oxide leakage alone can use most of the
       sleep budget, and the final netlist drops fill cells from any sum.
     - The sequencer's cells, fill among them, now sit behind the VDDL headers and draw no
       current in sleep (R12). The flow still fills with sg13g2_fill only, because decap
       cells break rule M1.b and would add to the awake current. The leakage bench sums the
       Liberty leakage over every placed instance of the routed database.
     - ``flow`` bench: ``flow_decap`` row (0 decap cells); ``leakage`` bench
   * - R5
     - major
     - The fast Liberty is characterised at -40 C and hides the rise of flip-flop leakage
       toward 85 C.
     - Replaced by R12 and R16. The routed sequencer is simulated at ff_hot at transistor
       level, asleep behind its headers and awake, and the Liberty sum is printed beside it.
     - ``leakage`` bench on the routed netlist
   * - R6
     - major
     - The flow buffers every input port, and the buffer then sees a floating match net in
       sleep.
     - Replaced by R12. The sequencer is unpowered whenever the match lines float, so the
       isolation cells are gone and the flow may buffer the match inputs.
     - ``leakage`` bench (the routed sequencer at transistor level beside the sleeping array)
   * - R7
     - major
     - A search arrives on the edge that samples enable low, and sleep asserted on that edge
       answers it as a miss.
     - Replaced by the sleep-entry rule of R15. Enable may fall only after the edge that
       follows the one registering the last answer, so no search is in flight when it falls.
     - ``wakeup`` bench (enable dropped 0.5 ns after the host takes an answer)
   * - R8
     - major
     - A 60 mV droop target needs a header whose off-current breaks the leakage split.
     - 24 slices of 4 um at L = 0.3 um (96 um) with MOS decoupling behind them; droop is held to
       100 mV. The delay bench reads 39.4 mV at ss_cold.
     - ``vddv_droop`` row; ``leakage`` bench
   * - R9
     - major
     - At the end of a search the discharge device turns on while up to 128 branches are still
       open, costing about 1 pJ.
     - The discharge gate is NOR(eval, delayed eval), so it falls with eval and rises only
       after a four-stage delay. The margin is 0.24 to 0.30 ns over the five corners.
     - ``discharge_release`` row at every corner; ``energy`` bench
   * - R10
     - critical
     - Five corners of the whole-macro search deck plus a fault that reruns it exceed the CI
       time.
     - Only named nodes are saved, the maximum step is 2 ns, KLU solves the matrix, and the
       truncation tolerance of the XSPICE bridges is restored to 7. The search deck takes about
       8 CPU-minutes a corner and the whole CI run 71 to 76 core-minutes. Circuit faults will aim at
       the row and keeper benches.
     - CI log, simulation time of each bench
   * - R11
     - minor
     - The plan argued that PMOS leaks less than NMOS, which is untrue in this kit.
     - The keeper and the cell are sized from simulated off-currents of this kit.
     - ``keeper`` bench; ``cell_leakage`` row

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 1
     - major
     - A clock left running in sleep draws microamperes in the register clock pins, and a
       clock stopped right after the edge that samples enable low never reaches the sleep edge.
     - Fixed by R12. The sequencer is unpowered in sleep, so no register is clocked from VDD
       and the clock may run or stop at any level while enable is low. With the clock running
       at 50 MHz in sleep the macro draws 307.8 nA at ff_hot against 295.5 nA with it stopped.
     - ``leakage`` bench (both figures); ``logic`` bench (clock stopped low and stopped high
       while asleep, then restarted before or with enable); ``tests/test_sequencer.py``
   * - 2
     - major
     - With ready low only in the cycle after the write, a write presented at the edge where
       wl_en closes is accepted and changes addr and data there.
     - Ready falls at the edge that accepts the write and rises at the next, so a request at
       n+1 is refused and the next is accepted at n+2.
     - ``tests/test_sequencer.py``; ``search`` bench
   * - 3
     - major
     - No bench searched under mismatch, and a weak branch against a strong keeper could make a
       late match line read as a hit.
     - A one-row bench with one mismatched bit runs 20 fixed-seed mismatch samples at ss_cold
       and fs_cold and is held to 6 ns. The worst sample is 2.90 ns at ss_cold.
     - ``row_delay_mismatch`` row
   * - 4
     - major
     - The wake-up figure counted cycles to the first correct answer, so a wrong first answer
       followed by a right one still passed.
     - The bench wakes twice from discharged rails, with enable 5 ns and 0.1 ns before an
       edge, first searching a stored key and then a key one bit away from one. A host register
       takes each answer at the edge after it, and the run fails if any answer taken while enable
       was high is wrong. The figure is the time from enable to the edge that registers the first
       accepted answer.
     - ``wakeup`` bench at every corner

Review of the power-gating change
---------------------------------

The first whole circuit was read and its CI run once on a clean clone, and the change of plan
that answers the first case below was read by a reviewer who had no part in it. The figures in
the failing cases are the review's own (single operating points of the kit's cell netlists).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R12
     - critical
     - Sleep at ff 1.32 V 85 C with the sequencer on the always-on rail. The leakage row added
       72.3 nA from the fast Liberty, which is characterised at -40 C, while the synthesised
       sequencer simulated whole at ff_hot draws 1.74 uA, so the macro drew about 2.0 uA.
     - The sequencer sits on its own gated rail VDDL behind ten header slices (40 um) with
       1.2 pF of PMOS decoupling and is unpowered in sleep. ninta_power makes sleep, pg and
       clamp from a level enable and clamps the outputs. The isolation cells are gone. The macro
       draws 295.5 nA asleep at ff_hot, 13.1 nA of it through the sequencer's headers.
     - ``leakage`` bench (``sleep_leakage`` row)
   * - R13
     - major
     - CI installed pytest with the system pip, which a distribution's externally managed
       python3 refuses, so CI stopped at its first step.
     - The Makefile keeps pytest in a virtual environment under build/, and .ci/run installs
       python3-venv when a trial environment cannot be made.
     - ``.ci/run`` on a clean clone with /usr/bin/python3 (3.13) first on PATH and an empty
       HOME
   * - R14
     - critical
     - Enable rises 5 ns before an edge and pg 3 ns after it. With two synchronising stages,
       or with ready one register behind one stage, the first answer comes 85 ns after enable,
       past four cycles.
     - One flip-flop, cleared at once by pg or rst_n low, synchronises pg and is the reset of
       every other register; ready is taken from it. The first answer is registered 3.00 to
       3.25 cycles after enable over the five corners.
     - ``wakeup`` bench at every corner (``wakeup`` row); ``tests/test_sequencer.py`` (pg rising
       at several phases of the clock)
   * - R15
     - major
     - A search answered at one edge and enable dropped 1 ns later. The output clamps clear
       hit and index, so a host register at the next edge reads a miss.
     - Enable may fall only after the rising edge that follows the one registering the last
       answer, and only after the last write window has closed. The datasheet states the rule.
     - ``wakeup`` bench (each answer taken by a host register, enable dropped 0.5 ns after it)
   * - R16
     - major
     - The sleep row named the sequencer's Liberty leakage without saying why it applies while
       the sequencer is unpowered.
     - The binding figure is the current drawn asleep, with the routed sequencer at
       transistor level behind its off headers. The awake sequencer's leakage is printed beside
       it, 104.3 nA from the fast Liberty and 2511 nA from the same netlist at ff_hot, and the
       datasheet gives the awake idle current of the whole macro.
     - ``leakage`` bench
   * - R17
     - minor
     - VDDV was allowed 10 ns to reach 95% while pg had to rise within 8 ns and after both
       rails, and VDDL had no ramp rule. At fs_cold the headers are as slow as at ss_cold while a
       plain delay chain is fast.
     - Both rails reach 95% within 6 ns of enable at ss_cold and fs_cold, and pg rises at least
       1 ns after the later rail and within 8 ns of enable at every corner. Pg waits for rail
       detectors on both rails and then for a delay whose charging device has the header's
       channel length.
     - ``rail`` bench: ``vddv_ramp``, ``vddl_ramp``, ``pg_margin`` and ``pg_delay`` rows; the
       crossings in doc/crossings.md
   * - R18
     - minor
     - VDD ramps with enable high. Pg follows VDD, so the sequencer is never reset and clash
       may start set.
     - Rst_n, or enable, must be low while VDD ramps, as the datasheet states.
     - ``logic`` bench: ``logic_reset`` row (every flip-flop and rst_n start unknown, rst_n
       falls and is held low with requests present, on the RTL and on the gate netlist)

Review of the gated, drawn and routed macro
-------------------------------------------

The macro with its drawn row and routed sequencer was read once more, with its CI run, and
the cases below were checked by single runs of the benches. The figures in the failing cases
are the review's own. Those in the other columns come from the ``.ci/run`` on a clean clone
on 2026-12-23 at commit 3d711ab unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R19
     - major
     - Sleep entered from the awake state. Each rail detector in ninta_power conducts through
       both halves while its gated rail floats through mid-supply, and ninta_power alone drew
       36.3 uA at 0.92 V and 4.09 uA at 0.52 V at ff_hot. The leakage bench started asleep
       with both rails at 0 V by .ic, so it never saw the way into sleep.
     - Two NMOS devices gated by sleep pull VDDV and VDDL to VSS, and the enable, okb and
       clamp pull-downs are stacked. The leakage bench enters sleep just after the host takes
       a search answer, with no .ic on the rails, prints the charge drawn from VDD between
       enable falling and the sleep window, and takes the binding figure from 3 to 4 us after
       entry, where the current falls by 0.22% across the window. The mean current from
       50 to 300 ns after entry is 432.3 nA at ff_hot and 84.4 nA at tt. With both
       rails at half the supply in sleep, ninta_power draws 14.5 nA at ff_hot.
     - ``leakage`` bench: ``sleep_leakage``, ``sleep_settled`` and ``sleep_entry`` rows;
       ``power`` bench: ``power_midrail`` row
   * - R20
     - major
     - Every second delay on a port lacked -add_delay, so none of the 38 outputs to the array
       had a setup check, and neither the clock-to-eval delay nor the key's hold against eval
       falling was timed.
     - Every second delay has -add_delay, and eval is a generated clock on its port. The match
       inputs arrive at most 3.0 ns after eval rises and no sooner than 0.9 ns after it falls,
       and the key may not change before eval falls. The worst setup path is match[5] to the
       hit register, 5.535 ns at the slow corner, and the worst hold is the sl_key[8] register's
       enable loop, 0.099 ns at the fast corner. The match hold slack is 0.94 ns and the key's
       hold against eval falling 0.46 ns, both at the fast corner, from report_checks on the
       run's routed database with flow/sta.tcl's settings.
     - ``flow`` bench: ``flow_setup`` and ``flow_hold``; ``flow_key_hold``,
       ``flow_match_delay`` and ``flow_match_hold`` hold the block figures that the
       constraints rest on
   * - R21
     - moderate
     - The transistor netlist of the routed sequencer left out its wire capacitance, and the
       VDDL droop was judged at ss_cold alone while it was 10.28% at tt and 11.37% at ff_hot.
     - OpenROAD's write_cdl writes the routed netlist after global_connect, and flow/netlist.py
       adds the SPEF's ground capacitance (1.046 pF on 295 nets). VDDL has 15 header slices
       and 22 decoupling cells, and the droop row holds at every corner, from 6.87% at ss_cold to 9.23% at ff_hot.
     - ``rail`` bench at every corner: ``vddl_droop`` row
   * - R22
     - moderate
     - The pg margin was 1.10 ns at the ff_cold crossing with the routed sequencer, and the
       crossings had been run on the schematic row and the synthesised sequencer.
     - ``make crossings`` was run again on the extracted row and the routed sequencer. Pg came
       8.36 ns after enable at the ss_hot crossing (a run of the power and rail benches at the crossings on 2026-12-22 at commit df26f38), so the margin delay now charges through a
       poly resistor, and pg comes 4.57 to 7.27 ns after enable and 1.57 to 2.72 ns after the
       later rail over the corners and crossings. The match output restored in 0.97 ns at the
       ff_cold crossing, under the 1.2 ns that the sequencer's constraints then assumed, so the
       constraint is 0.9 ns and its row also runs at ff 1.32 V -40 C.
     - doc/crossings.md; ``pg_margin``, ``pg_delay`` and ``flow_match_hold`` rows
   * - R23
     - minor
     - The slowest wake, pg landing just after an edge from discharged rails, was not
       simulated.
     - The wakeup bench first times pg from discharged rails at its corner, then leads the
       first of three wakes so that pg lands just after an edge, and fails unless it lands
       within 0.6 ns after one. The first answer is registered 3.23 to 3.31 cycles after enable,
       worst at ss_cold.
     - ``wakeup`` bench at every corner
   * - R24
     - minor
     - The model's restore time was typed in, and the model was 10.9% fast at ff_hot, where it
       took the rail droop from a DC run.
     - Every parameter comes from block runs of a slice of two extracted rows at the corner,
       the droop from its transient. The model agrees with the transistors within 1.29% at tt to 3.83% at ss_cold, and by 1.58% at ff_hot.
     - ``model`` bench at every corner: ``model_agreement`` row
   * - R32
     - major
     - CI took 172.5 core-minutes, too close to what a 2-core machine can run in 120 minutes
       once the ternary cell adds about 40% to every macro deck.
     - Not met. Three ``.ci/run``\ s with the same figures took 171.0, 194.6
       and 181.9 core-minutes on an 8-core machine, the last at commit 02e1376, and the CI machine's last run before these repairs
       took 224.7. The search deck alone takes 14.7 to 17.3 CPU-minutes a corner, 74.7 and
       85.2 in all.
       Its steps are set by the clock edges, not by the truncation error, and about 70% of
       its time is the evaluation of the kit's PSP transistors, so the options that were
       tried either changed little or stopped the run. The attempts are recorded in
       doc/failures.md. The rail deck's operating point was cut from 47 to 18 CPU-seconds.
     - ``.ci/run`` prints each bench's CPU time and the run's core-minutes

Review of the ternary plan and the redrawn row
----------------------------------------------

The redrawn row and the ternary plan were read once more, and the cases below were checked
by single runs of the benches. The figures in the failing cases are the review's own. Each
figure in the other columns names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R25
     - major
     - The binary row was 95.07 um long, 29.09 um of it header slice, mostly a 4u/4u NMOS
       decoupling drawn in the NMOS band under an empty n-well band.
     - The ternary row is 76.56 um by 6.64 um (508.36 um2, ``signoff run
       signoff/ninta_row.toml --only drc,lvs,pex`` at commit 05d66bb), with 61.76 um of
       cells. A PMOS decoupling in the row's VDD well stopped the rail deck (see
       doc/failures.md), so the gated rail's decoupling left the row for 24 ninta_decap cells
       in the periphery. vddv_droop is 43.1 mV at ss_cold against 100 mV (``signoff sim
       signoff/ninta.toml delay --corner ss_cold`` on commit 785651c with the contents held
       by .ic).
     - ``ninta_row.area_um2`` in the row's configuration; ``vddv_droop`` row
   * - R26
     - moderate
     - The kit's KLayout LVS deck read no ports, because labels were written on the pin
       purpose only.
     - Every label is written on the text purpose too. ``make klayout-lvs`` runs the kit's
       KLayout LVS deck on the row and on the array, and ``.ci/run`` runs it. The sign-off
       command does not run that deck, so signoff/pending lists it under a 'tool:' reason.
     - ``make klayout-lvs``; signoff lvs
   * - R27
     - moderate
     - The layout code was 1,201 lines with a planner, a strip grammar and a block class.
     - The cell, the periphery slices and the row are drawn from tables of coordinates in
       577 lines in four files, over the 400 that the review aimed at.
     - reading
   * - R28
     - minor
     - The planted layout fault was caught by DRC as well as LVS.
     - tests/faults/row_keeper_short.patch draws the keeper 2.0 um long, which passes the
       kit's DRC and fails LVS on its length.
     - faults of signoff/ninta_row.toml
   * - R29
     - major
     - A copy of a shorter prefix at a lower index hides a longer one, and unused entries had
       no way to match nothing.
     - ninta_write drives X = data XOR mask and Y = NOT data, so data = mask = 1 on a bit
       stores X = Y = 0, an entry that never matches. The row bench writes such a retired
       word and checks that it matches no key. The short ternary deck and the logic bench's
       ternary cases come with the sequencer's mask port, in the next change.
     - row bench of signoff/ninta_row.toml
   * - R30
     - major
     - Two write windows on one bitline pair do not fit one write.
     - One wordline writes both latches from two bitline pairs, four bitlines a column. The
       write bench on the schematic cell gave cell_write of at most 1.55 ns, wl_rise
       0.849 ns at ss_cold, wl_clamp 76.7 mV and wl_disturb 12.5 mV at ff_hot (``signoff sim``
       of the write bench at each of its corners at commit 05d66bb).
     - ``write`` bench: ``cell_write``, ``wl_rise``, ``wl_clamp``, ``wl_disturb``
   * - R31
     - major
     - The ternary sleep budget left out the sequencer's Liberty leakage and took too little
       for a cell.
     - The cell bench gave 0.80 nA a cell at ff_hot, worst stored state 0.804 nA, with
       stacked 0.18 um pull-downs and 0.15/0.8 um pull-ups. The leakage bench read 304.3 nA
       drawn in sleep at ff_hot (``signoff sim signoff/ninta.toml leakage --corner ff_hot``
       on commit 785651c with the contents held by .ic), and it prints the reading with the
       sequencer's Liberty leakage beside it. The 350 nA stretch is met by the drawn current.
     - ``cell`` bench; ``leakage`` bench
   * - R32
     - major
     - The ternary cell adds about 40% to every macro deck.
     - Not met. The ``.ci/run`` on a clean clone at commit 07c20a7 took 331.2 core-minutes
       on 8 cores here, the search deck 1831 to 2011 CPU-seconds a corner. doc/failures.md
       records the attempts on the search deck; signoff/pending holds the ci_time row.
     - ``.ci/run`` prints each bench's CPU time and the run's core-minutes
   * - R33
     - minor
     - The mask path never wrote a ternary word in the whole circuit at sf_cold or ff_hot.
     - The drawn row's bench writes ternary words through ninta_write at every corner:
       prefixes of 0, 4, 12 and 15 cared bits and a retired word, with keys inside each
       prefix, with the last cared bit flipped and with a don't-care bit set both ways. The
       short whole-macro ternary deck comes with the sequencer's mask port, in the next change.
     - row bench of signoff/ninta_row.toml at every corner
