# Ninta

Ninta is a 16-entry by 16-bit binary CAM hard macro on IHP SG13G2 (sg13_lv MOS, 1.2 V) that filters IEEE 802.15.4 short addresses in the receive path of a low-power radio. A key registered at one rising edge of the 50 MHz clock returns a hit flag and the lowest matching 4-bit index at the next rising edge. The contents are held in sleep, and the first search after enable is answered three cycles after the edge that samples enable.

The match lines use P-domino evaluation. Each match line is held at VSS in the first half-cycle. In the second, series-PMOS compare branches pull a mismatched line up to the gated rail, while a long NMOS half-keeper holds a matched line low. Idle and sleeping match lines sit at VSS, and search lines that rest high turn every compare branch off.

## Block diagram

```
 clk rst_n enable search key write waddr wdata            hit index ready clash
  |                                                          ^
+-v----------------------------------------------------------+--------------+
| ninta_seq (SystemVerilog on sg13g2_stdcell, always-on VDD)                 |
| registers, eval and wl_en windows, wake-up, match isolation, priority encode|
+---+-------------+---------------+-----------------+-------------^---------+
    | sl_key[15:0]| eval          | addr, data,     | sleep, clamp | match[15:0]
    v             v               v wl_en           v              |
+------------------+   +------------------------+   +--------------+------+
| ninta_sldrv x16  |   | ninta_write            |   | ninta_row x16        |
| both lines rest  |   | NAND decoder, wordline |   |  16 x ninta_cell     |
| high             |   | drivers and clamps,    |   |  ninta_mlsa          |
|                  |   | bitline drivers        |   |  ninta_header slice  |
+--------+---------+   +-----------+------------+   +----------------------+
         | 16 search-line pairs    | 16 wordlines, 16 bitline pairs
         +-------------------------+--------------------> array
 ninta_header slices (24 x 4 um): VDD to the gated rail VDDV, off in sleep
```

| block | file | contents |
|---|---|---|
| ninta_cell | spice/ninta_cell.spice | 6T storage on VDD, PMOS compare pair on VDDV, n-wells on VDD |
| ninta_mlsa | spice/ninta_mlsa.spice | discharge NMOS released late by a delayed eval, NMOS half-keeper, low-skewed sense inverter, output buffer |
| ninta_sldrv | spice/ninta_sldrv.spice | SL1 = NAND(key, eval) and SL0 = NAND(!key, eval), buffered |
| ninta_write | spice/ninta_write.spice | predecoded NAND/NOR wordline decoder gated by wl_en, always-on wordline clamps, bitline drivers |
| ninta_header | spice/ninta_header.spice | PMOS header slice with MOS decoupling behind it |
| ninta_row | spice/ninta_row.spice | one entry: 16 cells, sense, header slice and the estimated wire of one row |
| ninta_macro | spice/ninta_macro.spice | 16 rows, 16 search-line drivers, the write block and 8 periphery header slices |
| ninta_seq | rtl/ninta_seq.sv | the sequencer |

The ports, the cycle table and the power modes are in [doc/datasheet.md](doc/datasheet.md).

## Results

Every figure below comes from the schematic (transistor netlists with the kit's junction areas and estimated wire loads). None comes from an extracted layout or from the model, which are not built yet. Each names the bench and corner that printed it in the `signoff run` of `.ci/run` on a clean clone.

Rows of the specification (the limits are the specification's):

| row | limit | result | run |
|---|---|---|---|
| functional search, 33 searches after 16 writes | 0 wrong answers | 0 at tt, ss_cold, ff_hot, sf_cold and fs_cold | search bench, each corner |
| search delay, evaluate edge to all 16 match outputs | at most 6 ns at ss_cold | 2.53 ns | delay bench, ss_cold |
| search delay at tt, extracted (stretch) | at most 3 ns | 1.39 ns, schematic only | delay bench, tt |
| keeper noise rule | below 264 mV at ff_hot | 210.5 mV in the worst of 30 mismatch samples (169.6 to 210.5) | keeper bench, ff_hot |
| sleep leakage | at most 600 nA at ff_hot | 336.5 nA: macro 264.2, sequencer Liberty 72.3 | leakage bench, ff_hot |
| sleep leakage (stretch) | at most 350 nA | 336.5 nA | leakage bench, ff_hot |
| wake-up | within 4 cycles | 3 cycles at every corner | wakeup bench, each corner |
| search energy, random keys | at most 4 pJ at tt | 2.16 pJ | energy bench, tt |
| model agreement | within 15% | not measured, the model is not built | |

The sequencer's part of the sleep leakage is the fast Liberty's leakage summed over the synthesised netlist, not yet over the placed and routed one.

Rows of the project's own, from the plan's sizing rules and its review:

| row | rule | result | run |
|---|---|---|---|
| keeper current over one branch at the sense trip | at most 0.5 | 0.039 at ss_cold, 0.083 at fs_cold | row bench |
| sense trip | at least 0.3 VDD at ff_hot | 0.46 VDD | row bench, ff_hot |
| discharge released after the search lines | margin at least 0 | 0.24 to 0.30 ns over the five corners | row bench, each corner |
| one mismatched bit with mismatch, 20 samples | at most 6 ns | worst 2.90 ns at ss_cold, 2.20 ns at fs_cold | row bench, ss_cold and fs_cold |
| cell leakage, mean of a column on floating bitlines | at most 1 nA at ff_hot | 0.86 nA (1.23 nA with both bitlines held at VSS) | cell bench, ff_hot |
| search-line fall into 16 rows | at most 0.6 ns at ss_cold | 0.26 ns | sldrv bench, ss_cold |
| wordline rise | at most 1 ns at ss_cold | 0.61 ns | write bench, ss_cold |
| cell written | within 4 ns at sf_cold | 0.77 ns | write bench, sf_cold |
| wordline under the clamp while the rail ramps | below 100 mV | 57 mV at ff_hot | write bench, ff_hot |
| unaddressed wordline during writes | below 100 mV | 16 mV at ff_hot | write bench, ff_hot |
| gated rail at 95% after sleep falls | within 10 ns at ss_cold | 1.56 ns | delay bench, ss_cold |
| gated-rail droop in evaluation | at most 100 mV at ss_cold | 39 mV | delay bench, ss_cold |

![One row with one mismatched bit at tt](doc/search_tt.png)

![Wake-up and one search at ss_cold](doc/wake_ss_cold.png)

The plots are drawn by `make plots` (doc/plots.py) from the row bench at tt and the delay bench at ss_cold of a `signoff run`.

The search deck took 7.6 to 8.1 CPU-minutes of analysis at tt, and at most 8.6 at any corner, as ngspice reported it in two CI runs on an 8-core machine. That is within the plan's 12 CPU-minutes a corner. Each whole CI run took 71 to 76 core-minutes (user and system time of `.ci/run`).

## Set-up

The project needs these tools on PATH, and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default):
- ngspice 45 with XSPICE and the Icarus bridge `ivlng` (d_cosim);
- Icarus Verilog 13 (the vvp image must match ngspice's libvvp);
- Yosys with read_slang;
- Python 3.11 with pytest;
- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

Run the tests:

```
make build && python3 -m pytest -q tests
```

Run the main sign-off (about 75 CPU-minutes, spread over the cores):

```
make build && signoff run signoff/ninta.toml
```

`.ci/run` does both from a clean tree, prints the simulation time of each bench and the pending list, and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

While you work, run one bench at one corner, for example `make sim BENCH=delay CORNER=ss_cold`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the five blocks and the two levels |
| rtl/ | the sequencer |
| bench/ | ngspice decks, the macro harness and the d_cosim driver; bench/blocks/ holds the block benches |
| measure/ | Python measurements run after the decks, and the pattern generator |
| flow/ | synthesis script for the sequencer's leakage sum |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | datasheet, design review and design failures |
| tests/ | pytest, with tests/cases/ for inputs written here |

## Open items

`signoff/pending` lists every row not met and every part not built: the real-number model, the logic bench, the OpenROAD flow, the drawn row with its extraction, and the four planted faults. The sequencer's sleep leakage is summed over the synthesised netlist until the routed one exists.
