# Ninta

Ninta is a 16-entry by 16-bit ternary CAM hard macro on IHP SG13G2 (sg13_lv MOS, 1.2 V) that filters IEEE 802.15.4 short addresses in the receive path of a low-power radio. A key registered at one rising edge of the 50 MHz clock returns a hit flag and the lowest matching 4-bit index at the next rising edge. Each stored bit can be 0, 1 or don't care; the write block takes a mask beside the data, and the sequencer gains its mask port in the next change, so the macro's pins store binary words today. Entered from the awake state, sleep holds the contents at 304.3 nA at the fast corner in the heat (12.4 nA at typical), and the first search after enable is answered within 3.31 cycles of enable rising.

The match lines use P-domino evaluation. Each match line is held at VSS in the first half-cycle. In the second, series-PMOS compare branches pull a mismatched line up to the gated rail, while a long NMOS half-keeper holds a matched line low. Idle and sleeping match lines sit at VSS, and search lines that rest high turn every compare branch off.

Only the storage cells, the wordline clamps and a small power controller stay on the always-on supply. The search and write periphery sits on the gated rail VDDV and the sequencer on a second gated rail VDDL, each behind PMOS header slices that are off in sleep.

## Block diagram

```
 enable              clk rst_n search key write waddr wdata      hit index ready clash
   |                  |                                               ^ (clamped in sleep)
 +-v-------------+  +-v-----------------------------------------------+---------------+
 | ninta_power   |pg| ninta_seq (SystemVerilog on sg13g2_stdcell, gated rail VDDL)    |
 | always-on VDD |->| pg synchroniser, registers, eval and wl_en windows, ready and   |
 | sleep, clamp, |  | clash, priority encode                                          |
 | pg, clamps    |  +--+--------------+---------------+-----------------^------------+
 +--+-------+----+     | sl_key[15:0] | eval          | addr, data,     | match[15:0]
    | sleep | clamp    v              v               v wl_en           |
    |       |   +------------------+   +------------------------+   +--+-------------------+
    |       +-->| ninta_write      |   | ninta_sldrv x16        |   | ninta_row x16        |
    |           | NAND decoder, WL |   | both lines rest high   |   |  16 x ninta_cell     |
    |           | drivers, clamps, |   +-----------+------------+   |  ninta_mlsa          |
    |           | bitline drivers  |               | 16 SL pairs    |  ninta_header slice  |
    |           +--------+---------+               |                +----------------------+
    |                    | 16 WL, 16 BL pairs      |
    |                    +-------------------------+--------------------> array
    +--> ninta_header slices: VDD to VDDV and VDD to VDDL, with ninta_decap on both rails
```

| block | file | contents |
|---|---|---|
| ninta_cell | spice/ninta_cell.spice | ternary cell of 20 transistors: two latches X and Y on VDD, each with stacked pull-downs, and two PMOS compare branches on VDDV, X in the SL1 branch and Y in the SL0 branch; n-wells on VDD |
| ninta_mlsa | spice/ninta_mlsa.spice | discharge NMOS released late by a delayed eval, NMOS half-keeper, low-skewed sense inverter, output buffer |
| ninta_sldrv | spice/ninta_sldrv.spice | SL1 = NAND(key, eval) and SL0 = NAND(!key, eval), buffered |
| ninta_write | spice/ninta_write.spice | predecoded NAND/NOR wordline decoder gated by wl_en, always-on wordline clamps, an encoding stage X = data XOR mask and Y = NOT data, and four bitline drivers a column |
| ninta_header | spice/ninta_header.spice | PMOS header slice |
| ninta_decap | spice/ninta_decap.spice | PMOS gate-oxide decoupling of 0.2 pF, 24 on VDDV and 37 on VDDL |
| ninta_power | spice/ninta_power.spice | always-on: sleep = NOT enable, NMOS pull-downs that hold VDDV and VDDL at VSS in sleep, rail detectors and a poly-resistor delay for pg, clamp = NOT pg, NMOS clamps on hit, index, ready and clash |
| ninta_row | spice/ninta_row.spice | one entry: 16 cells, sense and header slice, drawn by layout/row.py |
| ninta_array | spice/ninta_array.spice | 16 rows abutted, odd rows mirrored, used only to check the drawn row's pitch and edges |
| ninta_macro | spice/ninta_macro.spice | 16 rows, 16 search-line drivers, the write block with its mask pins, ninta_power, 8 periphery slices and 24 decoupling cells on VDDV, 15 slices and 37 decoupling cells on VDDL |
| ninta_seq | rtl/ninta_seq.sv | the sequencer |

The ports, the cycle table, the power modes and the supply currents are in [doc/datasheet.md](doc/datasheet.md). In short, enable is a level, the clock may stop at any level while enable is low, enable may fall only after the rising edge that follows the one registering the last answer, and rst_n must be low while VDD ramps.

## Ternary cell

Each stored bit can be 0, 1 or don't care. The cell holds two latches, X and Y, and each drives the data device of one compare branch, with no device added in series: X sits in the branch that SL1 gates and Y in the branch that SL0 gates, so a branch conducts, and the match line rises, when its search line is low and its latch is 0.

| stored | X | Y | matches key bit |
|---|---|---|---|
| 0 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| don't care | 1 | 1 | 0 and 1 |
| retired | 0 | 0 | none |

One wordline writes both latches from four bitlines a column. ninta_write takes mask[15:0] beside data[15:0] and drives X = data XOR mask and Y = NOT data. A data bit under a mask is written as 0 (X = Y = 1, don't care), and a bit written with both data and mask set gives X = Y = 0, so that the entry never matches: that is how an entry is retired. The harness ties every mask pin to VSS, so the macro benches store binary words; the sequencer gains its wmask port in the next change.

The latches are sized for leakage, because the second latch doubles the storage that stays on in sleep. Every NMOS is 0.18 um wide, each pull-down a stack of two, and the pull-ups are 0.15/0.8 um. The cell bench, on the schematic cell with floating bitlines, gave 0.799 nA a cell at ff_hot in the `.ci/run` recorded below; single runs of the same bench while the cell was sized gave 0.795 to 0.804 nA over the four stored states at ff_hot, 0.031 nA at tt and 0.0038 nA at ss_cold, so the 256 cells take about 205 nA of the sleep budget at ff_hot. The sleep budget at ff_hot, with each block's share from the model bench's block runs at ff_hot in the `.ci/run` recorded below:

| share | current at ff_hot |
|---|---|
| 256 cells at 0.799 nA | 204.6 nA |
| 24 VDDV header slices at 1.86 nA | 44.5 nA |
| wordline clamps | 3.6 nA |
| 15 VDDL header slices at 1.86 nA, with the unpowered sequencer behind them | 27.8 nA |
| ninta_power | 13.9 nA |
| sum, the model's sleep current | 294.5 nA |
| leakage bench, the whole macro entered from awake | 304.3 nA |
| with the sequencer's fast Liberty sum of 127.5 nA added | 431.8 nA |

Both readings are under the specification's 600 nA. The leakage bench, entered from the awake state, read 304.3 nA drawn in sleep at ff_hot on the extracted row.

## Drawn row

One entry is drawn by `layout/row.py` from tables of coordinates, with the cell in `layout/cell.py`, the sense block and header slice in `layout/periphery.py` and a few drawing helpers in `layout/draw.py` (577 lines in all, where the binary row took 1,201 with a planner and a strip grammar). The header slice and the sense block sit at the left, then the 16 cells with bit 0 next to the sense. The cell is 3.86 um by 6.64 um. Its Y latch is the X latch turned half round, with the compare strip between them, so a row has VSS at both edges, two VDD rails, one VDDV rail and two wordline tracks, which the header slice joins with Metal2 straps. Six Metal2 columns cross each cell: four bitlines and two search lines. The match line runs along the row on Metal3.

The row is 76.56 um by 6.64 um (508.36 um2, from `signoff run signoff/ninta_row.toml --only drc,lvs,pex` at commit 05d66bb, where DRC, LVS and extraction pass). The cells take 61.76 um of its length, against 52.0 um of the binary row's 95.07 um. The header slice holds only the header's two fingers and the straps, because a PMOS decoupling drawn across the row's VDD well stopped the rail and search decks with a too-small timestep while VDDV ramped. The gated rail's decoupling is now 24 ninta_decap cells in the macro's periphery, 0.2 pF each, as much as the row and periphery slices carried before. `make layout` writes the GDS of the row and of the array under build/layout and redraws the picture below.

![The sense block and the first two cells of the drawn row](doc/row_layout.png)

The array of 16 rows, with every odd row mirrored so that neighbours share a rail, is drawn too (ninta_array, 8133.7 um2 in the same run) and checked beside the row, which shows that rows abut into the macro. The configuration signoff/ninta_row.toml runs the kit's DRC deck, LVS and extraction on both, and a row bench (bench/row_search.sp) that writes the drawn row through ninta_write and searches it through ninta_sldrv drivers. The macro's configuration names the row's layout, so every bench of signoff/ninta.toml simulates the extracted row, with capacitance only. Every port label is written on the text purpose as well as the pin purpose, so the kit's own KLayout LVS deck also reads the ports: `make klayout-lvs` runs it on the row and the array against the schematic in CDL form, and `.ci/run` runs that target, because signoff compares layouts with Magic and Netgen only.

| net of one row | extracted |
|---|---|
| match line (ml) | 12.6 fF |
| wordline (wl, two tracks) | 41.5 fF |
| each search line | 1.87 to 1.89 fF |
| each bitline | 2.0 to 3.0 fF |
| eval | 3.28 fF |
| match output | 1.55 fF |
| all wiring of the row (ninta_row.wiring_fF) | 273.0 fF |

The figures in this table come from the row as drawn at commit 17407b9, with the header's decoupling still in its slice, and were not taken again after it left. They are the wire capacitance of each net in the extracted netlist, summed over its capacitors by `python3 -m measure.wiring build/signoff/ninta_row/netlists/ninta_row.spice ml wl ...`, and ninta_row.wiring_fF is the figure that `signoff run signoff/ninta_row.toml` records in its report.

## Results

Every figure below names the bench and corner that printed it in the `.ci/run` on a clean clone on 2026-12-23 at commit 07c20a7 that is recorded at the end of this section, on the ternary cell with binary contents (every mask pin low). That run's verdicts are given there. The column "netlist" says what was simulated. "Extracted row" means that each ninta_row is the drawn row extracted with capacitance only, while the periphery, the power block and the kit cells stay schematics (transistor netlists with the kit's junction areas). Where a bench holds the sequencer, the search, wake-up and energy benches run its RTL in Icarus through d_cosim behind kit cells on VDDL, and the leakage and rail benches run its routed netlist, written by OpenROAD's write_cdl with every placed instance and the routed wire capacitance (the routed wire capacitance of the flow run in that build), at transistor level from the kit's cell SPICE. "Model" marks a figure of the real-number model, whose parameters come from block runs at the same corner. The datasheet gives every row at every corner, in a table generated from the same run.

Rows of the specification (the limits are the specification's):

| row | limit | result | netlist | run |
|---|---|---|---|---|
| functional search, 33 searches after 16 writes | 0 wrong answers | 0 at tt, ss_cold, ff_hot, sf_cold and fs_cold | extracted row | search bench, each corner |
| drawn row written through ninta_write, then searched: a binary word and its 16 one-bit flips, and ternary words with 0, 4, 12 and 15 cared bits and a retired word, with keys inside each prefix, with the last cared bit flipped and with a don't-care bit set both ways | 0 wrong match outputs against the reference compare extended with masks | 0 at tt, ss_cold, ff_hot, sf_cold and fs_cold | extracted row alone | row bench of ninta_row, each corner |
| search delay, evaluate edge to all 16 match outputs | at most 6 ns at ss_cold | 2.97 ns | extracted row | delay bench, ss_cold |
| search delay at tt, extracted (stretch) | at most 3 ns | 1.51 ns | extracted row | delay bench, tt |
| keeper noise rule | below 264 mV at ff_hot | 217.2 mV in the worst of 30 mismatch samples (171.0 to 217.2) | extracted row | keeper bench, ff_hot |
| sleep leakage, current drawn in sleep | at most 600 nA at ff_hot | 304.3 nA | extracted row, routed sequencer | leakage bench, ff_hot |
| sleep leakage, with the sequencer's Liberty leakage added | at most 600 nA at ff_hot | 431.8 nA | extracted row, routed sequencer, fast Liberty | leakage bench, ff_hot |
| sleep leakage (stretch) | at most 350 nA | 304.3 nA drawn (met), 431.8 nA with the Liberty leakage (missed) | extracted row, routed sequencer | leakage bench, ff_hot |
| wake-up, enable to the first answer | within 4 cycles | 3.22 to 3.31 cycles, worst at ss_cold | extracted row | wakeup bench, each corner |
| search energy, random keys | at most 4 pJ at tt | 2.57 pJ | extracted row | energy bench, tt |
| model agreement, model search delay against the transistors | within 15% | 0.007% at ff_hot to 3.07% at ss_cold (1.71% at tt) | model against the extracted row | model bench, each corner |
| logic bench, the sequencer around the model | 0 failures | 0 | RTL and routed gate netlist | logic bench |
| reset test, any unknown output | 0 | 0 | RTL and routed gate netlist | logic bench |
| routing of the sequencer | 0 violations | 0 | routed database | flow bench |
| setup slack, worst of the slow and fast corners with a 5% derate | at least 0 | 5.235 ns (slow) | routed netlist with its SPEF | flow bench |
| hold slack, worst of the slow and fast corners with a 5% derate | at least 0 | 0.099 ns (fast) | routed netlist with its SPEF | flow bench |

The sleep figure is the current that the whole macro draws from VDD at ff_hot with the clock stopped, from 3 to 4 us after sleep is entered: the array, the power controller, both rails' headers and the routed sequencer behind its off headers. The leakage bench enters sleep from the awake state, with enable falling 1 ns after the edge at which the host takes a search answer and no .ic on any node. Both gated rails are pulled to VSS by ninta_power and are below 13.2 mV within 33.3 ns, but the search lines, the match outputs and the sequencer's inner nodes are left near 0.2 V and leak down over microseconds. The mean current from 50 to 300 ns after enable falls is 444.5 nA at ff_hot and 107.3 nA at tt (the sleep_entry row), and the current moves by 0.22% across the sleep window at ff_hot (sleep_settled). The charge drawn from VDD between enable falling and the sleep window is 2.69 pC at ff_hot. With the clock running at 50 MHz in sleep the macro draws 303.6 nA. At tt it draws 12.4 nA in sleep.

The specification's sleep row adds the sequencer's Liberty leakage to the sleep current. That leakage does not flow in sleep, because the sequencer's cells then have no supply, so both readings are given: 304.3 nA drawn, and 431.8 nA with the fast Liberty's 127.5 nA for the 594 placed instances added. Both are under the 600 nA limit. The 350 nA stretch is met by the first reading and not by the second. Awake and idle with the clock stopped the macro draws 5.00 uA at ff_hot, of which the sequencer takes 2.95 uA. The energy figure is the analog macro's alone.

Rows of the project's own, from the plan's sizing rules and its reviews:

| row | rule | result | netlist | run |
|---|---|---|---|---|
| keeper current over one branch at the sense trip | at most 0.5 | 0.042 at ss_cold, 0.085 at fs_cold | schematic of ninta_mlsa and one ninta_cell | row bench |
| sense trip | at least 0.3 VDD at ff_hot | 0.46 VDD | schematic of ninta_mlsa | row bench, ff_hot |
| discharge released after the search lines | margin at least 0 | 0.65 to 0.86 ns over the five corners | extracted row | row bench, each corner |
| one mismatched bit with mismatch, 20 samples | at most 6 ns | worst 3.24 ns, 40 samples from 2.03 ns | extracted row | row bench, ss_cold and fs_cold |
| cell leakage, mean of a column on floating bitlines | at most 1 nA at ff_hot | 0.80 nA | schematic | cell bench, ff_hot |
| search-line fall into 16 rows | at most 0.6 ns at ss_cold | 0.33 ns | schematic, extracted wire loads | sldrv bench, ss_cold |
| wordline rise | at most 1 ns at ss_cold | 0.85 ns | schematic, extracted wire loads | write bench, ss_cold |
| cell written | within 4 ns at sf_cold and ss_cold | 1.15 ns and 1.55 ns | schematic, extracted wire loads | write bench, sf_cold and ss_cold |
| wordline under the clamp while the rail ramps | below 100 mV | 77 mV at ff_hot | schematic, extracted wire loads | write bench, ff_hot |
| unaddressed wordline during writes | below 100 mV | 12 mV at ff_hot | schematic, extracted wire loads | write bench, ff_hot |
| gated-rail droop in evaluation | at most 100 mV at ss_cold | 43 mV | extracted row | delay bench, ss_cold |
| VDDV at 95% after enable | within 6 ns at ss_cold and fs_cold | 2.34 ns and 2.13 ns | extracted row, routed sequencer | rail bench |
| VDDL at 95% after enable | within 6 ns at ss_cold and fs_cold | 4.20 ns and 3.87 ns | extracted row, routed sequencer | rail bench |
| pg after the later rail at 95% | at least 1 ns at every corner | 1.53 ns at fs_cold to 2.71 ns at ss_cold | extracted row, routed sequencer | rail bench, each corner |
| pg after enable | within 8 ns at every corner | 5.27 to 6.90 ns, worst at ss_cold | extracted row, routed sequencer | rail bench, each corner |
| VDDL droop under the sequencer's switching | at most 10% at every corner | 6.89% at ss_cold to 9.26% at ff_hot | extracted row, routed sequencer | rail bench, each corner |
| transistor sequencer's answers at the pins | 0 wrong edges | 0 of 7 at every corner | extracted row, routed sequencer | rail bench, each corner |
| sleep, clamp and pg settled after enable falls | within 1 ns at ss_cold | 0.61 ns | schematic | power bench, ss_cold |
| ninta_power asleep | at most 15 nA at ff_hot | 13.9 nA | schematic | power bench, ff_hot |
| ninta_power asleep with both rails starting at half the supply, 20 to 100 ns after entry | at most 15 nA at ff_hot | 14.5 nA | schematic | power bench, ff_hot |
| sleep current settled, its fall across the sleep window | at most 2% at ff_hot | 0.22% | extracted row, routed sequencer | leakage bench, ff_hot |
| mean current 50 to 300 ns after enable falls | at most 600 nA at ff_hot and tt | 444.5 nA and 107.3 nA | extracted row, routed sequencer | leakage bench, ff_hot and tt |
| model single-bit-flip sweep, 272 searches | 0 wrong answers | 0 at every corner | model | model bench, each corner |
| model search delay, one mismatched bit | at most 6 ns at ss_cold | 3.06 ns | model | model bench, ss_cold |
| model sleep current | at most 600 nA at ff_hot | 294.5 nA | model | model bench, ff_hot |
| key lead over eval falling at the search-line drivers, the key hold in the constraints | at least 0 at ff_hot | 0.061 ns | schematic, extracted wire loads | sldrv bench, ff_hot |
| eval to the last match output, the share of the match input delay in the constraints | at most 2.7 ns at ss_cold | 2.97 ns, missed and listed in signoff/pending | extracted row | delay bench, ss_cold |
| eval falling to the match output leaving its level, the match hold in the constraints | at least 0.9 ns at ff_hot, 85 C and -40 C | 1.37 ns and 1.06 ns | extracted row | row bench, ff_hot at both temperatures |
| decap cells placed by the flow | 0 | 0 | routed database | flow bench |

The flow, which runs once in `make build`, times every register path and every port of the routed sequencer at the slow and the fast Liberty corner with a 5% derate, and the flow bench reads its reports. The host inputs are checked against the datasheet's pin budgets. The outputs sl_key, addr, data and wl_en must settle 2 ns before the falling edge of clk, at which the write and search windows open. Eval is a generated clock on its port, so its own delay from clk, with its 150 fF load, enters each setup and hold check made against it: the match inputs arrive at most 3.3 ns after eval rises (the delay bench's 2.97 ns on the ternary row, taken as 3.0 ns, and 0.3 ns for the wires) and leave their level no sooner than 0.9 ns after eval falls, and the key may not change before eval falls. The worst setup path, 5.235 ns at the slow corner, runs from match[5] to the hit register. The worst hold path, 0.099 ns at the fast corner, is the sl_key[8] register's own enable loop. Both are as the flow bench printed them in the run recorded below. The routed sequencer has 594 placed instances, 73 of them hold buffers.

Four planted faults are each caught by the row that they aim at. Each is a patch in tests/faults/ that `signoff run` applies to a copy of the project:

| fault | slip | caught by |
|---|---|---|
| keeper_wide | the match-line keeper is 1.5 um wide instead of 0.15 um | keeper_ratio |
| header_short | the header slice's PMOS has the minimum length instead of 0.3 um | model_sleep |
| encoder_highest_index | the priority encoder returns the highest matching index | logic_bench |
| row_keeper_short | the match-line keeper is drawn 2.0 um long instead of 2.5 um, which the kit's DRC allows | lvs of the drawn row and of the array |

![One row with one mismatched bit at tt](doc/search_tt.png)

![Wake-up from sleep at ss_cold](doc/wake_ss_cold.png)

![Search delay of the model and of the transistors by corner](doc/delay_corners.png)

The plots are drawn by `make plots` (doc/plots.py) from the row bench at tt, the rail bench at ss_cold and the model bench at every corner of the `signoff run` recorded below.

Each block's shortest bench was also run at the crossings that the specification's ranges allow (ss at 1.08 V and 85 C, ff at 1.08 V and 85 C, ff at 1.32 V and -40 C, and tt with the worst and best passives), on the extracted row and the routed sequencer. Two cases were mended there: pg came 8.36 ns after enable at ss 1.08 V 85 C (a first run of the power and rail benches at the crossings on 2026-12-22 at commit df26f38), so the margin delay in ninta_power now charges through a poly resistor, and the match output restored in 0.97 ns at ff 1.32 V -40 C, under the sequencer's constraint, so the constraint is now 0.9 ns and its row runs in the cold as well. Every row then holds at every crossing. The results, with their runs, are in [doc/crossings.md](doc/crossings.md), and `make crossings` repeats them outside CI in about 59 CPU-minutes.

The last `.ci/run` on a clean clone on 2026-12-23, at commit 07c20a7 (`HOME=$(mktemp -d) CI=true bash .ci/run`), took 51.0 minutes of wall time and 331.2 core-minutes (user and system time) on an 8-core machine, faults included, over the 190 core-minutes that the plan allows (see signoff/pending). It printed every figure quoted here, and this CPU time for each bench, summed over its corners and samples (ngspice's analysis time for a deck, and for a command bench the CPU time that it reports, its simulations included):

| bench | runs | CPU-minutes |
|---|---|---|
| search | 5 | 159.7 (30.5 to 33.5 a corner) |
| rail | 5 | 39.6 |
| wakeup | 5 | 37.0 |
| leakage | 2 | 18.1 |
| energy | 1 | 16.4 |
| model | 5 | 14.4 |
| row of ninta_row | 5 | 11.4 |
| row | 47 | 6.4 |
| delay | 2 | 6.0 |
| write | 3 | 2.6 |
| sldrv, keeper, power, cell, logic, flow | 37 | 1.9 |

Its runs ended with these lines, and it exited with 0. The macro's verdict is open, not signed off, because flow_match_delay missed its 2.7 ns budget, which signoff/pending lists:

```
SIGNOFF OPEN ninta (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS ninta_row: 5 passed; not applicable: lock, lef, rebuilt, goals
```

The lock is not applicable there, because the clean clone has no locked copy of the limits beside it to compare with.

## Set-up

The project needs these tools on PATH, and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default):
- ngspice 45 with XSPICE and the Icarus bridge `ivlng` (d_cosim);
- Icarus Verilog 13 (the vvp image must match ngspice's libvvp);
- Yosys with read_slang, OpenROAD, and OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow` in CI), whose stock flow places and routes the sequencer;
- KLayout, Magic and Netgen, which `signoff` runs for DRC, LVS and extraction, and a python3 with the klayout module for `layout/row.py` (`$PYTHON_EXE`, or `/opt/eda/bin/python3` when that is unset);
- python3 with the venv module (python3-venv on Debian). The tests' only package, pytest, is installed into build/venv by `make venv`;
- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

Run the tests:

```
make test
```

Run the main sign-off (about 330 CPU-minutes, spread over the cores):

```
make build && signoff run signoff/ninta.toml
```

`.ci/run` does both from a clean tree, installs what is missing, prints the simulation time of each bench, the pending list and the wall and CPU time of the run, and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

While you work, run one bench at one corner, for example `make sim BENCH=delay CORNER=ss_cold`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the seven blocks and the levels ninta_row, ninta_array and ninta_macro |
| layout/ | the klayout.db script of the row (row.py) with its cell, periphery and drawing primitives |
| rtl/ | the sequencer |
| bench/ | ngspice decks, the macro harness, the sequencer's stand-in cells and the d_cosim host; bench/blocks/ holds the block benches, bench/model/ the model's block runs and bench/logic/ the Icarus testbenches of the sequencer |
| measure/ | Python measurements run after the decks, and the pattern generator |
| model/ | the real-number model of the array and its sweep testbench |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow, its run script, and the script that adds the routed wire capacitance to the netlist that write_cdl writes |
| signoff/ | the configurations (ninta for the macro, ninta_row for the drawn row), the copies of the locked limits and the pending list |
| crossings/ | the configuration of the corner crossings, run by `make crossings` and never in CI |
| doc/ | datasheet, design review, crossings, design failures and plots |
| tests/ | pytest, with tests/cases/ for inputs written here and tests/faults/ for the planted faults |

## Open items

`signoff/pending` lists what is not met yet, and `.ci/run` prints it:
- kit_klayout_lvs: signoff compares layouts with Magic and Netgen and does not run the kit's KLayout LVS deck, so `make klayout-lvs`, which `.ci/run` runs on the row and the array, stands in.
- flow_match_delay: eval to the last match output takes 2.97 ns at ss_cold on the ternary row, over the 2.7 ns that the binary row was budgeted. The sequencer's constraints now take 3.0 ns for the macro, so its timing is checked against the slower figure; the match path is not yet sped up to the budget.
- ci_time: a whole `.ci/run` is over the 190 core-minutes that the plan allows with the ternary cell, and the search deck over the 18 CPU-minutes allowed for one deck. doc/failures.md records the attempts.

These are known and not judged by any row:
- The sequencer has no wmask port yet, the harness ties the write block's mask pins low, and there is no whole-macro ternary deck yet. The drawn row's bench is the only one that writes and searches ternary words. Both come in the next change.
- The search and rail decks carry a conductance from every node to ground (10 GOhm and 1 GOhm), without which they stopped with no convergent step on the ternary macro, and hold short steps through their writes; the search deck also through its last two cycles, where it stopped at sf_cold. The node that needs the shunt was not found.
- After sleep is entered, the search lines, the match outputs and the sequencer's inner nodes leak down from about 0.2 V over microseconds, so the current falls for 3 us before it settles. Pulling them down in sleep would shorten the tail, and needs a change to ninta_sldrv and to the drawn ninta_mlsa.
- The search and energy decks pass the pattern paths to d_cosim through $ROOT, and ngspice lowers the case of those paths, so the two benches fail in a clone whose path has capitals. The wake-up bench links its files into its run folder instead.
