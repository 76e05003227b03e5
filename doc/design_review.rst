Design review
=============

The plan was reviewed before any circuit was drawn, in three independent passes that each
received only the specification and the plan. A second set of cases came later from a reading
of the plan and the specification, with nothing simulated. The tables below keep what each
case showed, how the design answers it, and the run or test that covers it. Every figure quoted
here comes from the schematic.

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
     - Sleep falls at edge 0; clamp falls and ready rises at edge 1, so the first search is
       sampled at edge 2 and answered at edge 3. The gated rail reaches 95% in 1.56 ns at
       ss_cold.
     - ``wakeup`` bench at every corner; ``vddv_wake`` row; ``tests/test_sequencer.py``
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
     - Fill with sg13g2_fill only and sum over every placed instance. The flow is not built
       yet, so this stays open.
     - pending: ``flow``, ``sequencer_leakage``
   * - R5
     - major
     - The fast Liberty is characterised at -40 C and hides the rise of flip-flop leakage
       toward 85 C.
     - The binding figure keeps the Liberty sum. The routed sequencer simulated at ff_hot is
       not built yet.
     - ``leakage`` bench (Liberty part); pending: ``sequencer_leakage``
   * - R6
     - major
     - The flow buffers every input port, and the buffer then sees a floating match net in
       sleep.
     - Every match input goes through its own kept sg13g2_and2_1 in the RTL; DONT_BUFFER_PORTS
       comes with the flow.
     - synthesis keeps the 16 isolation cells; pending: ``flow``
   * - R7
     - major
     - A search arrives on the edge that samples enable low, and sleep asserted on that edge
       answers it as a miss.
     - Only ready falls on that edge; sleep, clamp and isolation rise one edge later.
     - ``wakeup`` bench (a stored key searched on the sleep-entry edge);
       ``tests/test_sequencer.py``
   * - R8
     - major
     - A 60 mV droop target needs a header whose off-current breaks the leakage split.
     - 24 slices of 4 um at L = 0.3 um (96 um) with MOS decoupling behind them; droop is held to
       100 mV. The delay bench reads 39 mV at ss_cold.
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
     - The datasheet requires clk to stop low in sleep after at least two rising edges with
       enable low, and to restart for wake-up. The logic never needs the clock in sleep, and the
       leakage bench holds every sequencer output static.
     - ``tests/test_sequencer.py`` (clock stopped and restarted); ``leakage`` bench; pending:
       ``logic`` and ``sequencer_leakage`` for the routed netlist in that state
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
     - The bench reports the answer edge of the first search accepted after wake-up, and the
       run fails if that answer or any later accepted answer is wrong. It wakes twice, first
       with a stored key and then with a key one bit away from it.
     - ``wakeup`` bench at every corner
