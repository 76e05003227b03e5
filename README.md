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

Every figure below comes from the schematic (transistor netlists with the kit's junction areas and estimated wire loads). None comes from an extracted layout or from the model, which are not built yet. Each names the bench and corner of the `signoff sim` or `signoff run` that printed it.

RESULTS_TABLE

The search deck at tt took CPU_SEARCH_TT CPU-minutes (ngspice analysis time of `bench/search.sp` in the CI run). The plan allows 12 CPU-minutes a corner. SEARCH_TIME_NOTE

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

Run the main sign-off (about an hour and a half of CPU time):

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
