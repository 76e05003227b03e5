# Design failures

Each entry gives what failed, its cause and its fix, in the order met.

## Whole-macro transient too slow
The first whole-macro deck took 5.4 CPU-minutes for 70 ns, which put the search deck near two hours a corner. ngspice kept every node of about 3,700 PSP devices and limited its step to the 10 ps print step. The decks now save only the nodes they use, give a maximum step of 2 ns, and use the KLU solver. The same 70 ns then took 18 s of transient analysis.

## XSPICE bridges tightened the truncation tolerance
With the d_cosim bridges in the deck, ngspice lowered trtol from 7 to 1 for the whole circuit, and the search deck took 12.6 CPU-minutes at tt. The option xtrtol=7 restores the transistor default. The answer log at tt was identical line for line, and the deck took 8.4 CPU-minutes.

## A latch flipped with its wordline low
With pull-ups of 0.15/0.3 um, the search deck at ss_cold lost entry 0: writing entry 8, and later entry 12, copied their words into entry 0 while wordline 0 stayed below 3 mV. The waveforms showed the trapezoidal rule ringing from step to step on wl_en after its edge, and the storage node of an untouched cell jumping by 0.9 V in one 0.48 ns step, which no circuit path can do. A maximum step of 0.5 ns did not help. Over the first 790 ns of the deck (the writes and the first searches), Gear integration with reltol 1e-4 gave the right answers in about 1.4 times the time, and a damped trapezoidal rule (xmu = 0.4) gave them in less time than the undamped rule. Every deck now runs with the damped rule. The same deck with the current pull-ups searched correctly at every corner even before the change, which shows how narrow the hazard is and why the damping stays.

## Keeper far stronger than the noise rule needs
A keeper of 0.15/0.5 um held the matched line at 36 mV under the noise rule at ff_hot, far below the 264 mV limit, which would only slow every mismatch. The resting search line at 0.8 VDD opens its PMOS so little that the noise current is tiny. The keeper was lengthened to 2.5 um, which gives 188 mV nominal and 211 mV in the worst of 30 mismatch samples, and a keeper-to-branch ratio under 0.1 at the trip.

## Cell leakage over 1 nA at ff_hot
One cell held at ff_hot with both bitlines grounded drew 1.34 nA. Minimum-length NMOS off-current is about 0.5 nA for each of the pull-down and the access device on the high side, and this kit's NMOS leaks more at longer channel lengths, so the NMOS cannot be lengthened. The pull-ups went from L = 0.3 um to 0.5 um. The rule is judged on a column of 16 cells on floating bitlines, as they are in sleep, which gives 0.86 nA a cell. The grounded-bitline case is still printed (1.23 nA).

## Row bench showed the discharge released before the search lines
The first row bench gave a release margin of -0.52 ns at tt. The bench fed 16 search-line drivers from a single row's header slice, so the gated rail sagged and the lines took 1.5 ns to rise. The bench now carries the eight periphery header slices of the macro, and the margin is 0.28 ns at tt.

## Control-section values lost between analyses
In the row bench, measures after the DC sweep failed, because vectors made after the operating point belong to its own plot. The supply and half-supply values are now kept in control variables.

## Block bench measures that could not run or could not fail
The search-line bench first printed nothing, because `.param vdd` is not visible inside `.control`; the supply is now read from v(vdd). A key stimulus of the wrong polarity was found through the resting-line dip figure. A maximum over a window past the end of a short run read 0 without an error, so both block benches now check the stop time and preset every figure to a failing value.

## Write bench too slow
The first write bench took 18 CPU-minutes at tt with all 256 cells and 5 ps output steps. Only the two written entries keep full cells now, and the bench takes about one minute.

## Power-good rose before the sequencer rail was up
The first cut of ninta_power raised pg 0.53 ns before VDDL reached 95% at tt. Its rail detectors tripped near half the supply and the delay behind them was short. A later cut with a longer delay still gave margins of 0.02 ns at ss_cold and -0.16 ns at ff_hot. A long PMOS (0.15/1 um) charging a MOS capacitor then gave at least 1.8 ns at every corner, but its current falls in the heat much faster than the header's, so pg came 8.00 ns after enable at ss 1.08 V 85 C, on the 8 ns limit, while the margin at ff 1.32 V -40 C was 1.28 ns. The detectors now trip at 57 to 70% of the supply and the charging PMOS has the header's channel length, which gives 7.49 ns and 1.28 ns at those two crossings.

## Sequencer rail drooped 10% at its clock edges
With eight header slices and only their own decoupling, VDDL dipped by 11.0% of the supply at tt and 10.15% at ss_cold, deepest at the falling clock edges. Ten slices and six PMOS capacitors of 0.2 pF (ninta_decap) hold it near 7% at ss_cold. PMOS capacitors were chosen because their gate current at ff_hot is a tenth of an NMOS capacitor's.

## Sleep current of ninta_power was mostly its loads' gate current
The 16 wordline clamp gates take about 6 nA of the block's 12 nA at ff_hot. Every device that is off in sleep is therefore small or stacked, and the sleep driver's pull-down is two stacked 4 um devices (2.2 nA against 7.5 nA for one).

## Transient stopped while the gated rails ramped
Every deck that wakes the macro stopped with a time step too small about 1.4 ns after enable at ss_cold and fs_cold, as both rails passed mid-supply, on the damped trapezoidal rule. The rail deck with the transistor sequencer also failed its operating point at -40 C with reltol 1e-4, on the floating nodes of the unpowered sequencer. The wake-up and rail decks now integrate with Gear, and the rail deck adds a shunt of 1 TOhm on each node (about 1 pA). Gear costs about 1.5 times the CPU time, so the search and energy decks start awake with both rails at VDD by .ic and keep the trapezoidal rule. Their operating point from the rails-off start had also failed at ss_cold.

## Wake-up measurement counted answers lost to sleep
The first wake-up post failed on answers that sleep had already cleared, because the reference compare reported them before the check of enable. An answer now counts only if enable stayed high from its request edge to the edge at which the host took it. Lost answers are printed and not checked.

## CI stopped on an externally managed Python
.ci/run installed pytest with the system pip, which the distribution's python3 refuses. The test packages now live in build/venv, made by `make venv`, and .ci/run installs python3-venv from the distribution when a trial virtual environment cannot be made.

## Row schematic failed LVS on its wire loads
The first LVS of the drawn row stopped because spice/ninta_row.spice still held the 68 capacitors that stood for the row's wire. A capacitor cannot be drawn, so the schematic cannot match any layout with them. They were removed. The extracted row now carries its own wire, and the benches that stand for other rows take their loads from it.

## Metal1 notch between the substrate tie and VSS
The first cell layouts failed M1.b, because the substrate tie's contact bar and the VSS rail left a notch under 0.18 um between them. The bar now runs down into the rail as one shape.

## Match-line pad short of the minimum area
The Metal1 pad on the shared ml contact failed M1.d (0.09 um2) once its centred edges were snapped to the 5 nm grid. Pad lengths are now rounded up to two grid steps, so a centred pad keeps its area.

## Macro benches stopped on the extracted latch names
With the extracted row in the macro, the delay deck stopped with an .ic syntax error. The extracted row is flat, so the latch node xrow0.xcell0.d is xrow0.xcell0_d there, and signoff renames a probe only for a row instance at the top of a deck, not for rows inside ninta_macro. ngspice skips an .ic on a missing node with a warning when the value is a number, but fails when the value is a parameter such as {vdd}. The pattern generator now writes the extracted names, which the sign-off simulates. A macro deck run on the schematic stops at these lines.

## Row post script missed an extracted probe
The row bench's post script stopped on the extracted row, because signoff renamed the probe v(xrow.xmlsa.dis) to v(xrow.xmlsa_dis) in the wrdata header. The waveform reader now also finds a schematic name in its flat form.


## Search, energy and rail decks stopped on the extracted rows
With the extracted rows in the macro, the search deck stopped with a too-small timestep at 1013 ns at ss_cold, after 50 correct answers, and the energy deck at 132 ns at tt, both in the second half of a search cycle. The extracted netlist has no floating net, and the delay, row and keeper decks ran through on the same rows. Both decks now integrate with Gear, as the wake-up and rail decks already did. The rail deck, already on Gear, then stopped the same way in the evaluation of a search at fs_cold and sf_cold. Run by hand at fs_cold, it went through with the extracted capacitors left out, with the devices' pre-layout parasitics restored, or with a maximum step of 0.2 ns instead of 0.5 ns, so the failure is a numerical one that any small change moves. The rail deck now takes a maximum step of 0.2 ns, which costs about a tenth more time.

## Delay bench read the search delay short
The delay deck limited its step to 0.5 ns, so ngspice crossed a match output's whole fall in one step and the interpolated crossing came about 0.3 ns early. The model bench, which runs the same case with a 50 ps step, found 1.344 ns at tt against the 1.05 ns that the delay bench had recorded, and a 20 ps step gave 1.345 ns. The delay deck now takes a 50 ps step, and the model bench runs that deck itself.

## Model rows fell all at once or never
The first model launched one delayed process for each mismatched row from a loop with fork and join_none, passing the row to a task. In Icarus no row fell, which read as a hit in entry 0 for every key, and automatic variables declared inside the fork, the usual way to give each process its own copy, are not supported there. Each row now has its own evaluate process, which waits for its delay or for eval to fall, whichever comes first.

## Model too fast at ff_hot
The first model took the branch and keeper currents at the sense trip and nothing else, and read 14.1% fast at ff_hot against the 15% limit (3.7 to 7.6% elsewhere). It left out the dip of about 70 mV that the falling search lines couple onto the match line through 2.27 fF of extracted wire, and the droop of the gated rail with 15 branches open. Both are now taken from the block runs, and the worst corner is ff_hot at 10.9%.

## Model fault in the sense inverter moved nothing
A planted fault that lengthened the sense NMOS from 0.13 to 1.3 um lowered the trip from 0.51 to 0.45 V at ss_cold, so the model's delay fell from 2.64 to 2.49 ns instead of rising, because the long device has a lower threshold in this kit. The extracted rows of the macro do not see a schematic change either. The model's fault now shortens the header PMOS, which raises the modelled sleep current about 2.5 times at ff_hot.

## Reset test saw unknown outputs on the RTL
The first reset test drove rst_n low from time zero. Icarus then saw no falling edge on the asynchronous clear, so every register of the RTL stayed unknown until the first clock edge, while the gate netlist, whose flip-flops clear on the level, was known at once. The test now starts rst_n unknown, as at power-up, and drives it low 0.5 ns later.

## Eval rose slowly from the routed sequencer
In a timing report of the first routed sequencer at the slow corner, made while the flow was set up, eval rose 1.77 ns after clk fell, with a 1.93 ns edge. Eval is the clock gated by logic, driven by one sg13g2_nor2_1 into about 150 fF, and neither repair_design nor the clock tree builder sizes such a gate. A set_max_transition did not help. flow/windows.tcl now puts an sg13g2_buf_8 on eval and on wl_en after the floorplan, and the same report then gave 0.64 ns from clk to eval with a 0.14 ns edge. At that time no check of the sign-off timed that path, because OpenSTA took eval as part of the clock network (see the erased output delays below). The first buffers inserted were removed again by remove_buffers before timing-driven placement, so they are now marked do-not-touch, and the script fails if they are missing.

## Routed netlist refused by the SPICE writer
The writer of the sequencer's transistor netlist stopped on the clock tree's dummy loads, whose outputs are unconnected, and the routed netlist lists its ports in alphabetical order, not in the order that the benches wire them. An unconnected pin that the Liberty marks as an output now gets a node of its own, any other unconnected pin still fails, and the port order is taken from the synthesised netlist. That writer has since been replaced by OpenROAD's write_cdl.

## Rail detectors conducted while a gated rail floated
Entered from the awake state, sleep left both gated rails floating near the supply, and they took microseconds at ff_hot and milliseconds at tt to leak away. Each rail detector in ninta_power is a 4 um PMOS against three stacked 0.15 um NMOS, all gated by the rail, so both halves conduct while the rail passes mid-supply. With both rails held at half the supply in sleep, ninta_power drew 12.1 uA at ff_hot and 2.9 uA at tt, and the whole macro drew 7.7 uA from 50 to 100 ns after enable fell, rising to 16.9 uA by 300 ns as the rails decayed. The leakage bench had not shown this, because it started asleep with both rails set to 0 V by .ic. Two NMOS devices gated by sleep (1.5 um on VDDV, 0.75 um on VDDL) now hold the rails at VSS, both below 1% of the supply within tens of nanoseconds of enable falling. Their gate current and the rails at 0 V added 3.4 nA to the block's 12.3 nA at ff_hot, so the enable, okb and clamp pull-downs, which are off in sleep, are now stacked and the output clamps are 0.15 um wide. The leakage bench now enters sleep just after the host takes a search answer, and the power bench enters sleep with both rails at half the supply.

## Sleep current still falling after the rails had settled
With the rails pulled down, the leakage bench first read 369.9 nA at ff_hot from 200 to 300 ns after enable fell, against 293.7 nA from the old deck that started with both rails at 0 V. Both rails were then within 0.1 mV of VSS, but the current fell by 15.5 nA across the window. A gate on VDDV whose output is high follows the falling rail only until its PMOS turns off, so the 32 search lines, the match outputs and the sequencer's internal nodes are left near 0.2 V and leak down over microseconds, and the current of the devices around them falls with them (366.8 nA at 0.3 us, 321.6 nA at 1 us and 311.4 nA at 3 us after entry, in one run of 4.9 us at ff_hot). The bench now takes the binding figure from 3 to 4 us after entry, with a step limit of 20 ns so that the long sleep costs few time points, and a row holds the fall of the current across that window to 2%. Pulling the search lines and match outputs down in sleep would shorten the tail. That is a change to ninta_sldrv and to the drawn ninta_mlsa and has not been made.

## Erased output delays of the sequencer
The constraints gave sl_key, addr, data, eval and wl_en a maximum output delay against the falling clock edge and then a minimum output delay against the rising edge without -add_delay. OpenSTA drops a port's earlier delay when a later one names another edge without -add_delay, so none of the 38 outputs to the array had a setup check, and `report_checks -path_delay max -to eval` printed "No paths found". The 0.10 ns hold figure was wl_en's clock insertion delay less the uncertainty, checked against a 0 ns placeholder, and neither the clock-to-eval delay nor the key's hold against eval was timed. Every second delay on a port now has -add_delay. Eval is a generated clock on its port, so its delay from clk enters each check made against it: the match inputs arrive at most 3.0 ns after eval rises and no sooner than 1.2 ns after it falls, and the key may not change before eval falls. Three rows hold the block figures that those numbers rest on. A first key-hold figure, taken as the search line back at 90% after eval falls (0.176 ns at ff_hot), made the flow add 48 hold buffers, which deepened the VDDL dip. The figure is now the longest that a key may lead eval falling at the driver with both search lines above 90% (0.059 ns), and the flow adds 32 hold buffers.

## Sequencer rail drooped over 10% with its wire loads
With the routed sequencer's wire capacitance in its transistor netlist (1.046 pF on 295 nets) and the host's requests changing 0.5 ns after each edge, so that the input hold buffers switch with the clock tree, ten header slices and six decoupling capacitors let VDDL dip by 13.4% at ff_hot. Fifteen slices (60 um) and 22 capacitors (4.4 pF) hold it to 9.2%, and the row now judges the droop at every corner.

## Model fast at ff_hot from schematic blocks
The model read 10.9% fast at ff_hot. Split at a 20 ps step, the macro took 0.136 ns from eval to the search line, 0.390 ns for the match line to reach the trip and 0.307 ns for the sense, where the model gave 0.137, 0.349 and 0.264 ns. Holding the rail at the macro's mean in evaluation (39 mV below the supply, against 28 mV from the DC run) explained under 2%. The rest came from the schematic blocks. The drawn row carries 2.3 fF of wire on the sense node and 1.3 fF on the buffer node, which the schematic lacks, and in a rising match line the compare nodes of the matched cells join once their data device turns on, so the line's slope halves near 0.5 V. A forced ramp on the drawn row's line gave 18.2 to 21.9 fF depending on its rate. The model now takes its timing from a slice of two extracted rows on an eighth of the gated rail, and its match-line capacitance is the one that the DC currents charge in the slice's rise time.

## Wake-up bench could not lead enable by the corner's pg delay
A deck sees its corner only through the models, and a second transient in one ngspice run loses the d_cosim co-simulation ("mismatched XSPICE/co-simulator input counts"). The wake-up bench is therefore a command bench. It times pg from discharged rails in a short probe, then leads the first wake by that time, so that pg lands just after a clock edge.

## Wake-up operating point took 28 CPU-seconds
Newton's direct try at the operating point of the sleeping macro always failed before gmin stepping found the solution, and it took 17 of the 28 s at ff_hot. The probe skips it (noopiter, 10.6 s), and the main run starts Newton from the probe's solution as nodesets and needs 2.5 s. With three wakes the first cut of the deck took 230 s at ss_cold (1353 time points). Searches are now presented only where an answer can be taken before enable falls, the clock stops after one edge in each sleep, and the run ends once the last answer is taken, which gives 147 s and 1128 points.

## Row bench cut the restore short at the slow hot crossing
At ss 1.08 V 85 C the row bench's post script failed, because the match output had not left its evaluated level when the 16 ns run ended, 2.79 ns after eval fell. The restore takes 2.80 ns there, the longest of any corner. The run now ends at 19 ns.

## Power-good late at the slow hot crossing
With the routed sequencer and its wire capacitance on VDDL, in a run of the power and rail benches at the crossings on 2026-12-22 at commit df26f38, pg came 8.36 ns after enable at ss 1.08 V 85 C, past the 8 ns limit, while the margin after the later rail was only 1.17 ns at ff 1.32 V -40 C. The margin delay in ninta_power charged its capacitor through a PMOS of the header's length, whose current moves with the MOS corner and the temperature, so the delay spread more over the corners than the rails did. A 69 kOhm poly resistor (rppd, 132 um by 0.5 um) fed from VDDL now charges a smaller capacitor, and it moves only with the passive corner (10% each way). Over the five sign-off corners and the five crossings pg now comes 4.57 to 7.27 ns after enable and 1.57 to 2.72 ns after the later rail.

## Rail deck stopped with no convergent step
With the resistor in the margin delay the rail deck stopped with "timestep too small" at tt (11.5 ns) and sf_cold (51.9 ns), and with the earlier delay it had stopped at the ff 1.08 V 85 C crossing (8.4 ns), each time naming the enable buffer's inner node. At tt every node was still moving smoothly at the last accepted point, where a bank of the sequencer's muxes switched together, and the run failed with or without the 10 uV voltage tolerance, with 40 Newton iterations a point, and with tighter pivot tolerances. A shunt of 10 GOhm on every node in place of 1 TOhm let it pass at every corner and crossing, and it draws about 0.1 nA a node. A tighter relative tolerance (5e-4) also passed, in 25% more time.

## Wake-up run with no convergent step at sf_cold
After the rail pull-downs went in, the wake-up bench's probe stopped at sf_cold 1.3 ns after enable rose, as the sense nodes of all 16 rows rose together while VDDV ramped. The accepted point before it had come after a step of 0.17 ns, and no step from it converged, also with a 10 uV voltage tolerance, a 1 TOhm shunt, a larger gmin or 50 Newton iterations a point. A step limit of 0.1 ns through the ramp passed, and so did a relative tolerance of 1e-4 or the trapezoidal rule. The bench now holds the step near 0.1 ns for 8.4 ns after each rise of enable with a cosine on an isolated node, as the rail deck does through its one wake.

## Match hold shorter than its constraint in the cold
The sequencer's constraints took the match inputs to change no sooner than 1.2 ns after eval falls, from the row bench's restore time at ff_hot (1.33 ns). At the ff 1.32 V -40 C crossing the match output restored 0.97 ns after eval fell, so the hold check at the sequencer assumed 0.23 ns more than the array gives. The constraint is now 0.9 ns, which lowers the fast corner's slack on that path to 0.94 ns (report_checks from the match ports on the routed database, with flow/sta.tcl's settings), and the row that holds the restore time to it runs at ff_hot both at 85 C and at -40 C.

## CI over its core-minute budget
The target is 140 core-minutes for the whole `.ci/run`. The CI machine's run before the sleep, timing and droop repairs took 224.7, and three `.ci/run`s of these repairs took 171.0, 194.6 and 181.9 on an 8-core machine here, with the same figures. In the first, the search deck took 74.7 (881 to 910 CPU-seconds a corner), the rail deck 22.5, the wake-up bench 19.4, the energy deck 9.8 and the leakage deck 9.6. The same search deck at the commit before the repairs took 818 s at tt here against 831 s now, and 554 to 591 s a corner on 2026-12-22, so the machine's speed moves the total by as much as the repairs did. Three kinds of attempt on the search deck at tt were recorded:
- Tolerances. ngspice takes the truncation-error factor of a deck with XSPICE devices only from the control variable xtrtol, which signoff sets to 7. Set there to 12 and 20, it cut the first 300 ns of the search deck at tt by 10% and 16%, but at 20 every search run, the energy run and four of the five wake-up runs then stopped with no convergent step, as an earlier run at 20 had, and at 12 three of the five search runs, the energy run and the wake-up run at fs_cold stopped the same way. Given through .options, 10 and 13 had no effect. A relative tolerance of 1.5e-3 stopped with no convergent step at 951 ns, as 2e-3 had stopped earlier. Earlier runs of the trapezoidal rule, another maximum integration order, more Newton iterations a point, a 5 ns step limit, voltage and current tolerances, skipping the direct Newton try and faster gmin stepping each changed the time by 2% or less or stopped the run.
- Edges. The steps follow the clock edges, about 50 time points in a cycle with no request and 110 in a search cycle, because ngspice restarts with a short step after each breakpoint of the host clock and of the d_cosim bridges. Bridge edges of 0.5 ns in place of 0.1 ns gave 12% fewer points by 720 ns and then stopped with no convergent step.
- Profile. perf showed 51% of the time in the PSP model's evaluation and another 20% in its math library calls and matrix stamps, so the cost is the macro's 3800 or so transistors times the time points. The pattern cannot be shortened, because a write holds ready low for the next cycle and the specification names every search.

In the other decks, skipping the direct Newton try cut the rail deck's operating point from 47 to 18 CPU-seconds, and a finer step only around the delay deck's edges saved 10 to 14 s a run but read the rail droop 1 mV low, so it was not kept. The run stays over its target.

## Ternary cell leaked twice the binary cell
The first cut of the ternary cell, the binary latch repeated, drew 1.70 nA a cell at ff_hot on floating bitlines. Each latch leaked 526 pA through its off pull-down, 160 pA from its high node into the bitline and 121 pA through its off pull-up. This kit's NMOS leaks more when it is longer and least near 0.19 um wide, so every NMOS is now 0.18 um wide and each pull-down is a stack of two, and the pull-ups are 0.15/0.8 um, where off-current and gate current together are nearly least. Wider NMOS with 1 um pull-ups gave 1.36 nA, and stacked pull-downs 0.79 nA. The kept sizes give 0.80 nA with 20 transistors a cell.

## Row supply lost past the 100th node
On the ternary row the keeper bench read 59 mV where the binary row read 189 mV. From the 100th node of an instance line on, ngspice replaces a node named like a parameter with the parameter's text, so the row's supply, its 101st node and named vdd, floated. A two-resistor deck shows the same with the 99th node good and the 100th lost, at the top level and inside a subcircuit. The row benches name the always-on rail supply, and ninta_macro names its own supply port so that no instance line inside it carries vdd past its 99th node.

## Wordline via too close to a search line
The first drawn ternary cell failed M2.b, because the Metal2 island under the wordline's via stack sat 0.19 um from the sl1 column. The island is now placed from the cell's middle, between the two search columns.

## Well and substrate ties at the row's edge
With a well tie 0.03 um inside the cell's side, the last cell of the row failed NW.e, because no well lay beyond it, and a substrate tie drawn to the cell's edge failed pSD.c1 on the single row, where no mirrored row lies beyond it. The cell now has one well tie 0.24 um in from its side, and the substrate tie's diffusion stops 0.105 um short of the edge, with only its pSD reaching the edge to merge with the next row's.

## Wide PMOS ending at its contact
The 0.6 um PMOS devices of the sense block failed Act.c, because their diffusion ended at the contact's centre, 0.19 um past the gate. Any diffusion wider than its contact pads now reaches 0.04 um further.

## Array rails apart in the kit's LVS
The kit's KLayout LVS deck reported a mismatch on the array, because each row's VDD and VDDV are separate pieces that the level above joins. `make klayout-lvs` joins vdd and vddv by name on the array only, as the sign-off's own LVS does.

## Rail deck stopped on the header's PMOS decoupling
With the header slice's decoupling drawn as a PMOS across the row's VDD well (gate on VSS, source and drain on VDDV, body on VDD), the rail deck stopped with a too-small timestep at ss_cold, at 1.8 ns on the schematic row and at 13 ns on the extracted one. The same schematic run went through with the old 4u/4u NMOS in that place, and went past the stop with the PMOS's body on VDDV. The decoupling left the row: the gated rail now has 24 ninta_decap cells in the macro's periphery, whose PMOS sits in a well on its own rail. The extracted rail deck at ss_cold still stops, later, at 93 ns.

## Contents lost in a gmin-stepped operating point
With every latch node of the contents given as a .nodeset, the leakage deck at ff_hot read a miss for key 7c85, which entries 5 and 11 hold. Its operating point needs dynamic gmin stepping, which dropped the guesses: every latch of row 5 came out with X = Y = 0, which matches nothing. The model's copy of the delay deck read a mismatched row that never fell, and its operating point at ss_cold did not converge. The contents now hold x and y by .ic and guess only xb and yb by .nodeset. The leakage deck at ff_hot then took 7c85 at entry 5 and read 304.3 nA asleep (`signoff sim signoff/ninta.toml leakage --corner ff_hot`, extracted row).

## Search and rail decks with no convergent step on the ternary macro
On the ternary macro with the extracted row, the search deck at tt stopped with no convergent step at 681.3 ns, while the latches of entry 15 flipped under its wordline, and the rail deck stopped at tt 1.5 ns after the first edge, as a bank of the sequencer's muxes switched, and at ss_cold in its last cycle, which writes entry 12. Each stop came at the same time with every step limit tried (1 ns and 0.25 ns), with the Sparse solver in place of KLU, with 50 Newton iterations a point, with a tenfold gmin and with the contents held by .ic on all four latch nodes. A conductance from every node to ground let each run through: 10 GOhm in the search deck (0 wrong answers at tt) and 1 GOhm in the rail deck, whose ramps and pg moved by at most 0.02 ns against a run with 0.1 ns steps throughout. The rail deck also holds its step near 0.1 ns through its last cycle, without which it still stopped at ss_cold. The node that loses its conductance was not found. The first `.ci/run` with the search deck's 10 GOhm shunt then stopped that deck at ss_cold, sf_cold and fs_cold, at 82.1, 241.8 and 401.7 ns, each 11.7 to 12.1 ns after the edge that accepted a write (entries 0, 4 and 8), with shunts of 100 MOhm and 1 GOhm and without one as well. The search deck now holds its step near 0.1 ns through the first 5 ns of each of its 16 write windows, with a cosine on an isolated node as the rail deck does, and single runs at all five corners went past those points. The `.ci/run` at commit 6e8fa8c then stopped the search deck at sf_cold at 1372.3 ns, 2.3 ns after edge 68, the edge after the absent key's search, with its 32 answers before right. A single run at sf_cold that also held the step from 1360 ns to the end went through with 0 wrong answers in 33, and the deck now does so. The hold in each write window was then cut to its first 2.5 ns, since the stops had come 1.7 to 2.1 ns into the windows, and single runs at sf_cold and fs_cold went through with 0 wrong answers in 33. The `.ci/run` on a clean clone at commit 07c20a7 then gave 0 wrong answers in 33 at all five corners.

## CI over its budget with the ternary cell
The ternary cell made every macro deck slower. The first `.ci/run` on a clean clone of the ternary macro (commit 9f088e8, 8 cores here) took 223.9 core-minutes and 39.4 minutes of wall time, with three of the five search runs stopped early: the search deck took 1630 and 1599 CPU-seconds at tt and ff_hot (about 1243 at tt on an idle machine), over the 18 CPU-minutes allowed for one deck, the rail deck 39.0 CPU-minutes over its five corners, the wake-up bench 33.0, the energy deck 16.5, the model bench 15.3 and the leakage deck 14.8. The attempts on the binary macro's decks, recorded above, found no option that cut the time without stopping a run, and on the ternary macro the search and rail decks needed a shunt to ground and shorter steps through the writes, which add time. The run stays over the 190 core-minutes of the plan and is listed in signoff/pending.

The `.ci/run` at commit 6e8fa8c took 357.5 core-minutes (57.2 minutes of wall time on 8 cores here), the search deck 176.0 of them (2049 to 2159 CPU-seconds a corner). Attempts on the search deck on 2026-12-23, each a single run beside up to seven others on 8 cores here:
- Profile. At tt the first 400 ns took 1573 accepted and 331 rejected points and 6138 Newton iterations, 3.9 for each accepted point, and one iteration evaluates the macro's 6400 or so PSP devices in about 55 ms. Each clock edge takes 10 to 30 points, as ngspice restarts with a short step after each breakpoint; each 5 ns write window held by the cosine took about 80, and the operating point about 100 s of gmin stepping.
- A smooth clock, tanh edges from a B source with no breakpoints, cut an idle 10 ns from 20 points to 8, but the steps then crossed the clock's edges in one go, so that the edges in the run fell up to 0.34 ns from their times. Not kept.
- The damped trapezoidal rule, with the shunt and the held windows, stopped with no convergent step between 752 and 812 ns at tt, ss_cold, sf_cold and fs_cold. Not kept.
- A cosine of twice the period (2.5 ns) through the write windows stopped at fs_cold and sf_cold at 241.8 and 401.7 ns, where the runs with no hold had stopped. Not kept.
- Going to gmin stepping at once (noopiter) took the operating point at tt from about 100 to 75 s, and holding only the first 2.5 ns of each write window leaves out, by the profile, about 400 of some 6000 points. Both are kept.

The cost is the macro's devices times its Newton iterations, and none of the options tried cuts the iterations by more than a tenth without stopping a run or moving the clock's edges. With the two kept, the `.ci/run` on a clean clone at commit 07c20a7 took 331.2 core-minutes and 51.0 minutes of wall time on 8 cores here, the search deck 159.7 of them (1831 to 2011 CPU-seconds a corner), the rail deck 39.6, the wake-up bench 37.0, the leakage deck 18.1 and the energy deck 16.4.
