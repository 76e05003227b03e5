# Ninta datasheet

Ninta is a 16-entry by 16-bit ternary CAM hard macro on IHP SG13G2 (sg13_lv MOS, 1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C). It filters IEEE 802.15.4 short addresses in a radio's receive path. A key registered at one rising edge of the 50 MHz clock returns a hit flag and the lowest matching entry index at the next rising edge.

The macro contains the transistor array with its periphery, a small always-on power controller and the sequencer (`rtl/ninta_seq.sv`), which is placed and routed on sg13g2_stdcell by the kit's OpenROAD flow. The 256 storage cells, the wordline clamps and the power controller sit on the always-on supply. Everything that searches or writes sits on the gated rail VDDV, and the sequencer on a second gated rail VDDL, each behind PMOS header slices that are off in sleep.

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

## Ports

| port | direction | meaning |
|---|---|---|
| clk | in | 50 MHz, 50% duty. It must run while enable is high and may stop at any level while enable is low |
| rst_n | in | asynchronous reset of the sequencer, active low. The contents are kept. Hold it low while VDD ramps |
| enable | in | level, glitch-free, need not be synchronous to clk: 1 awake, 0 asleep with the contents kept |
| ready | out | 1 when a request at the next rising edge will be accepted |
| search, key[15:0] | in | search request and key |
| write, waddr[3:0], wdata[15:0] | in | write request, entry and data |
| hit, index[3:0] | out | answer of the last search, registered at the edge that ends its cycle and held until the next answer |
| clash | out | sticky flag for a refused request, cleared by reset and by sleep |
| VDD, VSS | supply | 1.2 V always-on |

Ready, hit, index and clash are held at VSS while the macro is asleep or waking.

## Operation

A cycle is 20 ns. Only one request is accepted at a rising edge, and only while ready is high.

| request at edge n | edge n | clk low in cycle n | edge n+1 |
|---|---|---|---|
| search | key registered | search lines fall, mismatched match lines rise | hit and index registered |
| write | address and data registered, ready falls | addressed wordline writes all 16 bits | wordline closes, ready rises |
| search and write | write performed, clash set | write as above | hit = 0 |

A request presented while ready is low after a write is ignored and sets clash. Requests made while the macro wakes are ignored without setting clash. Poll ready before each request, and take each answer at the edge after the one that registers it.

## Pin timing

| pins | requirement at the macro's pins |
|---|---|
| search, key, write, waddr, wdata | stable from 4 ns after a rising edge of clk until 0.2 ns after the next rising edge |
| hit, index, ready, clash | change no sooner than a rising edge and settle within 16 ns of it |
| enable | any time, glitch-free |
| rst_n | asynchronous, at any time; the sequencer leaves reset at the first rising edge after rst_n and pg are both high |

These are the budgets that the sequencer's constraints (flow/ninta_seq.sdc) give the host, and the routed sequencer meets them at the slow and fast Liberty corners with a 5% derate.

## Contents

There is no valid bit. An entry that holds no address must hold a copy of a live entry, because its contents would otherwise be searched like any other. The lowest matching index is returned, so a copy never changes an answer.

Each cell is ternary. The write block encodes a data bit d under a mask bit m as X = d XOR m and Y = NOT d:

| d | m | stored | matches key bit |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 0 | 1 | don't care | 0 and 1 |
| 1 | 1 | retired | none, so the whole entry never matches |

Data bits under a mask are written as 0. An unused entry may be retired instead of holding a copy. The mask reaches the pins with the sequencer's wmask port in a later release; in this release the mask inputs of the write block are tied low and every entry is binary.

## Power modes

Enable is a level. While it is low, the sequencer and every gated block are unpowered, and only the storage latches, the wordline clamps and the power controller draw current.

| event | what happens |
|---|---|
| enable rises | both gated rails ramp, while the wordlines and the answer pins stay clamped and the sequencer is held in reset |
| pg rises, within 8 ns of enable | the clamps release; pg rises at least 1 ns after the later rail reaches 95% |
| first rising edge after pg (F) | the sequencer leaves reset and ready rises |
| F+1 | first search sampled |
| F+2 | first answer registered, 66.2 ns after enable at worst in the wake-up bench (ss_cold, with pg landing 0.15 ns after an edge) |
| enable falls | within 1 ns the clamps return, pg falls and the sequencer is reset; hit, index, ready and clash go to VSS, and both rails are pulled to VSS within 40 ns |

You may drop enable only after the rising edge that follows the one registering the last answer you need, because the clamps clear hit and index within 1 ns of enable falling. Drop it only after the last write window has closed as well, that is after the edge that follows an accepted write. A write cut short leaves its own entry undefined and every other entry intact.

Raise enable from a register clocked by clk if you can. Pg then rises well clear of a clock edge. An asynchronous enable also works, because the synchronising flip-flop has a full cycle to settle before anything but ready reads it.

The clock may run, or stop at either level, while enable is low. The macro draws no clock power from VDD in sleep, because the sequencer is unpowered. Restart the clock before or with enable.

While VDD ramps, hold rst_n low, or enable low. Power-good follows VDD, so with both high the sequencer could start without a reset, with clash set.

## Supply current

| state | current | corner | run |
|---|---|---|---|
| asleep, clock stopped, 3 to 4 us after enable falls | 304.3 nA | ff, 1.32 V, 85 C | leakage bench (extracted row) |
| asleep, clock stopped, 3 to 4 us after enable falls | 12.4 nA | tt, 1.2 V, 27 C | leakage bench (extracted row) |
| asleep, clock running at 50 MHz | 303.6 nA | ff, 1.32 V, 85 C | leakage bench (extracted row) |
| mean from 50 to 300 ns after enable falls | 444.5 nA | ff, 1.32 V, 85 C | leakage bench (extracted row) |
| mean from 50 to 300 ns after enable falls | 107.3 nA | tt, 1.2 V, 27 C | leakage bench (extracted row) |
| awake and idle, clock stopped | 5.00 uA | ff, 1.32 V, 85 C | leakage bench (extracted row) |
| sequencer alone, awake and idle | 2.95 uA | ff, 1.32 V, 85 C | leakage bench (extracted row) |
| sequencer alone, fast Liberty sum | 127.5 nA | ff, 1.32 V, -40 C | leakage bench (the kit's Liberty) |
| asleep plus the sequencer's fast Liberty sum, the specification's second reading | 431.8 nA | ff, 1.32 V, 85 C and the Liberty at -40 C | leakage bench |
| asleep, model | 294.5 nA | ff, 1.32 V, 85 C | model bench (model) |
| search energy, random keys | 2.57 pJ a search | tt | energy bench (extracted row) |

The transistor figures come from the `signoff run` named in the results below, with the drawn row extracted (capacitance only; the blocks outside the row and the kit's cells are schematic) and the routed sequencer, all 594 placed instances with their routed wire capacitance, at transistor level from the kit's cell netlists. The awake idle current is mostly gate current of the MOS decoupling behind the 39 header slices and the sequencer's own leakage. The Liberty sum is characterised at -40 C and is no guide to the current at 85 C. The sleep figures are taken after sleep is entered from the awake state, just after the host takes a search answer. At ff_hot both rails are below 13.2 mV of VSS within 33.3 ns, but the search lines, the match outputs and the sequencer's inner nodes are left near 0.2 V and leak down over microseconds, so the current at ff_hot falls from the entry window's mean to the settled 304.3 nA, which moves by 0.22% across its window. The charge drawn from VDD between enable falling and that window is 2.69 pC at ff_hot and 1.47 pC at tt. The tt charge comes from `signoff sim signoff/ninta.toml leakage --corner tt` at commit 375da01, on the same deck with the extracted row and the routed sequencer, which repeats the table's 12.4 nA and 107.3 nA at tt. The specification's sleep row can be read in two ways, and both are under its 600 nA: the current drawn in sleep is 304.3 nA, and that current plus the sequencer's fast Liberty leakage, which the row's wording adds although the sequencer has no supply in sleep, is 431.8 nA. The 350 nA stretch is met by the first reading and not by the second. The model sums the sleep current of each block, taken from block runs at the corner with the gated rails held at VSS.

## Real-number model

`model/ninta_model.sv` models the array and its periphery as the sequencer sees it, with the ports pg, sl_key[15:0], eval, wl_en, addr[3:0] and data[15:0] in and match[15:0] out. Use it in place of the transistors in a logic simulation of the sequencer. Its contents start unknown, a write follows data while wl_en and pg are high, every match output is unknown while pg is low, and the contents are kept through sleep.

The delay of a row with n mismatched bits, from eval at the macro to its match output, is

t(n) = t_eval + t_sl + C_ml (V_trip + V_kick) / (n I_branch - I_keeper) + t_sense

where t_eval is the search-line driver's gate stage, t_sl the search-line fall into 16 rows, C_ml the match-line capacitance, V_trip the sense trip, V_kick the dip that the falling search lines couple onto the match line, I_branch and I_keeper the currents of one compare branch and of the keeper at the trip, and t_sense the sense inverter and output buffer. A row whose keeper current exceeds its branch current never falls, which the model answers as a hit. The energy of a search is VDD (16 Q_sl + 16 Q_row + r Q_ml), where r is the number of match lines that rise, and the sleep current is the sum of 256 cells, 24 VDDV header slices, the wordline clamps, 15 VDDL header slices and the power controller.

The model bench derives every parameter at each corner from block runs at that corner: a slice of two drawn rows, extracted, on their share of the gated rail (timing, restore time, the dip and the charges), a DC run of one compare branch and the keeper at the slice's rail level in evaluation (the currents), and the sleeping blocks. It writes them as plusargs of the same names, and runs the model over a sweep in which 16 distinct words are searched exactly and with each bit flipped. It simulates the delay bench's whole-macro case itself and compares the model's delay with it. The parameters are never fitted to that delay. The defaults in the file are the tt parameters that the model bench derived from the extracted row in `signoff sim signoff/ninta.toml model --corner tt` at commit 375da01, which repeats the table's 1.71% at tt. Run with no plusarg, the sweep in model/ninta_model_tb.sv gives a one-bit delay of 1.532 ns, 2.76 pJ a search over the sweep and 9.16 nA asleep. The rows marked "model" in the results below come from the model, and the model's delay against the transistors is plotted at the end.

## Results by corner

<!-- results: generated by doc/results.py -->
The tables below are generated by doc/results.py from the `signoff run` of each configuration in the `.ci/run` on a clean clone on 2026-12-23 at commit 07c20a7. Each cell is the worst value at that corner, over the mismatch samples where the row has them. An empty cell is a corner that the row does not name. The logic and flow rows, which no corner bears on, stand under tt.

### ninta

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | netlist |
|---|---|---|---|---|---|---|---|
| 16 writes with one duplicate, 16 exact, 16 one-bit-flip and one absent key: wrong hits or indices against a reference compare (search_typical) | at most 0 searches | 0 |  |  |  |  | extracted row |
| the same search pattern at every corner, on the extracted row once it is drawn (search) | at most 0 searches | 0 | 0 | 0 | 0 | 0 | extracted row |
| evaluate edge to all 16 sensed match outputs valid (search_delay) | at most 6 ns |  | 2.973 |  |  |  | extracted row |
| search_delay_typical | at most 3 ns (stretch) | 1.506 |  |  |  |  | extracted row |
| matched line with every search line driven 20% of VDD toward conduction, peak through evaluation (keeper_noise) | at most 264 mV |  |  | 217.2 |  |  | extracted row |
| whole macro asleep plus the sequencer's Liberty leakage (sleep_leakage) | at most 600 nA |  |  | 304.3 |  |  | extracted row, routed sequencer |
| sleep_leakage_stretch | at most 350 nA (stretch) |  |  | 304.3 |  |  | extracted row, routed sequencer |
| cycles from the edge that samples enable to the first correct search result (wakeup) | at most 4 cycles | 3.248 | 3.311 | 3.224 | 3.269 | 3.235 | extracted row |
| random keys, analog macro, energy from VDD per search (search_energy) | at most 4 pJ | 2.572 |  |  |  |  | extracted row |
| model search delay against the transistors at the same corner (model_agreement) | at most 15 % | 1.71 | 3.071 | 0.007078 | 1.989 | 2.283 | model, from block runs of the extracted row at the corner |
| self-checking bench of the sequencer around the model (logic_bench) | at most 0 | 0 |  |  |  |  | RTL and routed gate netlist in Icarus |
| reset test in Icarus, any unknown output fails (logic_reset) | at most 0 | 0 |  |  |  |  | RTL and routed gate netlist in Icarus |
| the stock OpenROAD flow on the sequencer, routed (flow_routing) | at most 0 | 0 |  |  |  |  | routed database |
| worst setup slack at the slow and fast corners with a 5% derate (flow_setup) | at least 0 ns | 5.235 |  |  |  |  | routed database |
| worst hold slack at the slow and fast corners with a 5% derate (flow_hold) | at least 0 ns | 0.0986 |  |  |  |  | routed database |
| keeper current over one compare branch's current, both at the sense trip (keeper_ratio) | at most 0.5 |  | 0.04236 |  |  | 0.08512 | schematic of ninta_mlsa and one ninta_cell |
| sense inverter trip as a share of the supply (sense_trip) | at least 0.3 |  |  | 0.461 |  |  | schematic of ninta_mlsa |
| the discharge gate passes 20% of the supply after the last search line is back above 80% (discharge_release) | at least 0 ns | 0.7148 | 0.8551 | 0.6533 | 0.7082 | 0.6604 | extracted row |
| one row, one mismatched bit, evaluate edge to the sensed match output (row_delay_mismatch) | at most 6 ns |  | 3.236 |  |  | 2.451 | extracted row |
| mean of a column of 16 cells in sleep, four in each stored state (0, 1, don't care, never-match), on floating bitlines, with the gated rail at VSS (cell_leakage) | at most 1 nA |  |  | 0.7994 |  |  | schematic |
| eval at the driver input to the falling search line, both through half the supply, into 16 rows (sl_fall) | at most 0.6 ns |  | 0.3306 |  |  |  | schematic, extracted wire loads |
| wl_en to the addressed wordline, both through half the supply (wl_rise) | at most 1 ns |  | 0.849 |  |  |  | schematic, extracted wire loads |
| wl_en rising to the written cell flipped, 0 over 1 and 1 over 0 (cell_write) | at most 4 ns |  | 1.554 |  | 1.152 |  | schematic, extracted wire loads |
| highest wordline while the gated rail ramps under the clamp (wl_clamp) | at most 100 mV |  |  | 76.7 |  |  | schematic, extracted wire loads |
| highest unaddressed wordline during writes and address changes (wl_disturb) | at most 100 mV |  |  | 12.46 |  |  | schematic, extracted wire loads |
| lowest gated rail in evaluation below the supply, 15 rows mismatched (vddv_droop) | at most 100 mV |  | 43.1 |  |  |  | extracted row |
| enable at half the supply to VDDV at 95% of the supply, from a discharged rail (vddv_ramp) | at most 6 ns |  | 2.335 |  |  | 2.135 | extracted row, routed sequencer |
| enable at half the supply to VDDL at 95% of the supply, with the sequencer at transistor level (vddl_ramp) | at most 6 ns |  | 4.197 |  |  | 3.866 | extracted row, routed sequencer |
| pg at half the supply after the later of VDDV and VDDL reaches 95% of the supply (pg_margin) | at least 1 ns | 1.907 | 2.708 | 2.022 | 2.407 | 1.531 | extracted row, routed sequencer |
| enable to pg, both at half the supply (pg_delay) | at most 8 ns | 5.493 | 6.905 | 5.271 | 6.119 | 5.397 | extracted row, routed sequencer |
| lowest VDDL below the supply once the sequencer is awake, writing and searching, with its routed wire capacitance (vddl_droop) | at most 10 % | 8.136 | 6.894 | 9.264 | 7.331 | 7.623 | extracted row, routed sequencer |
| transistor sequencer on VDDL: hit, index, ready and clash at the pins before each edge against a model (sequencer_answers) | at most 0 edges | 0 | 0 | 0 | 0 | 0 | extracted row, routed sequencer |
| enable falling to sleep and clamp at 90% of the supply and pg at 10% (power_settle) | at most 1 ns |  | 0.6088 |  |  |  | schematic |
| ninta_power asleep on its own supply, loaded with both rails' header gates and the wordline clamps (power_leakage) | at most 15 nA |  |  | 13.94 |  |  | schematic |
| ninta_power from 20 ns to 100 ns after sleep is entered with both rails at half the supply, held to the power_leakage limit because the rails must be down by then (power_midrail) | at most 15 nA |  |  | 14.48 |  |  | schematic |
| fall of the sleep current between the two halves of the sleep_leakage window, as a share of it, so that the figure is the settled current (sleep_settled) | at most 2 % |  |  | 0.215 |  |  | extracted row, routed sequencer |
| whole macro, mean VDD current from 50 ns to 300 ns after enable falls just after the edge at which the host takes a search answer (sleep_entry) | at most 600 nA | 107.3 |  | 444.5 |  |  | extracted row, routed sequencer |
| real-number model, 16 distinct words each searched exactly and with each bit flipped, against a reference compare (model_sweep) | at most 0 searches | 0 | 0 | 0 | 0 | 0 | model, from block runs of the extracted row at the corner |
| model delay of a row with one mismatched bit, eval pin to the match output (model_search_delay) | at most 6 ns |  | 3.064 |  |  |  | model, from block runs of the extracted row at the corner |
| model sleep current, summed over the cells, both rails' header slices, the clamps and ninta_power (model_sleep) | at most 600 nA |  |  | 294.5 |  |  | model, from block runs of the extracted row at the corner |
| longest that a rising key may lead eval falling at the driver, both through half the supply, with both search lines above 90% (flow_key_hold) | at least 0 ns |  |  | 0.06099 |  |  | schematic, extracted wire loads |
| evaluate edge to all 16 match outputs, the share of the match input delay that the macro takes (flow_match_delay) | at most 2.7 ns |  | 2.973 |  |  |  | extracted row |
| eval falling to the match output leaving its evaluated level, the match hold in the sequencer's constraints (flow_match_hold) | at least 0.9 ns |  |  | 1.061 |  |  | extracted row |
| decap cells placed by the stock flow, which must fill with sg13g2_fill cells only (flow_decap) | at most 0 cells | 0 |  |  |  |  | routed database |

### ninta_row

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | netlist |
|---|---|---|---|---|---|---|---|
| the drawn row written with one word, then searched with that word and with each of its 16 one-bit flips through search-line drivers: wrong match outputs against a reference compare (row_search) | at most 0 searches | 0 | 0 | 0 | 0 | 0 | extracted row alone |
<!-- end of results -->

The ff_hot cell of flow_match_hold is the worse of its runs at ff 1.32 V 85 C (1.328 ns) and at ff 1.32 V -40 C (0.969 ns).

## Plots

![One row with one mismatched bit at tt](search_tt.png)

![Wake-up from sleep at ss_cold](wake_ss_cold.png)

![Search delay of the model and of the transistors by corner](delay_corners.png)

![The sense block and the first two cells of the drawn row](row_layout.png)

`make plots` draws the first three with doc/plots.py from a `signoff run` of signoff/ninta.toml (the row bench at tt, the rail bench at ss_cold and the model bench at every corner), and `make layout` draws the row. The plots here come from the run named in the results above.
