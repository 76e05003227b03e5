# Corner crossings

The five sign-off corners pair each process corner with one supply and one temperature: tt at 1.2 V and 27 C, ss, sf and fs at 1.08 V and -40 C, and ff at 1.32 V and 85 C. The ranges of the specification also allow the crossings of those pairs. Before the corners count as closed, each block's shortest bench is run once at the crossings below. A block that stops working or misses a row at a crossing must be mended, and the case is then kept as a row of the main configuration or listed in signoff/pending.

## Crossings

| corner | process | VDD | temperature | passives | crossing |
|---|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | wcs | slow and hot at low supply |
| ff_low_hot | ff | 1.08 V | 85 C | bcs | fast and hot at low supply |
| ff_cold | ff | 1.32 V | -40 C | bcs | fast and cold at high supply |
| tt_wcs | tt | 1.2 V | 27 C | wcs | passives against typical transistors |
| tt_bcs | tt | 1.2 V | 27 C | bcs | passives against typical transistors |

The passives column sets the kit's res, cap and hbt corners together. The crossings are defined in crossings/ninta_crossings.toml, which includes the main configuration and adds these five corners. It is kept outside signoff/ because CI runs every configuration there whole, and because a corner added to the main configuration would also run every row that has no corners list. The corner ss_hot is the same as `signoff sim signoff/ninta.toml BENCH --corner ss_cold --at temp=85`.

## Running the crossings

Run every crossing with:

```
make crossings
```

The target runs the benches in CROSSING_BENCHES at the corners in CROSSING_CORNERS (the five crossings and tt as a reference) on CROSSING_CORES cores, 2 by default. Each row's figures are written to build/crossings/spec/values.csv and the rows against their limits to build/crossings/spec/table.md. A row with mismatch samples runs them at every crossing, 30 for the keeper noise and 20 for the one-bit delay. The cell, row, keeper, sldrv and write benches took 25 CPU-minutes over all six corners. The rail bench takes about 5.6 CPU-minutes a corner and was run separately, so the time of one whole `make crossings` has not been measured. It is never run in CI.

To repeat one bench at one crossing, give it its own output folder:

```
signoff sim crossings/ninta_crossings.toml row --corner ff_cold --out build/crossings/row
```

| block | bench | rows |
|---|---|---|
| ninta_cell | cell | cell_leakage |
| ninta_mlsa | row | keeper_ratio, sense_trip, discharge_release, row_delay_mismatch |
| ninta_mlsa | keeper | keeper_noise |
| ninta_sldrv | sldrv | sl_fall |
| ninta_write | write | wl_rise, cell_write, wl_clamp, wl_disturb |

The power bench judges ninta_power alone with the header gates of both rails and the wordline clamps as its load. The rail bench wakes the whole macro with the sequencer at transistor level on VDDL (its synthesised netlist when the crossings below were run, its routed netlist since), so it judges ninta_header and ninta_decap on both rails and ninta_power against the real ramps. Both read the netlist that `make build` writes, which the target builds first.

| block | bench | rows |
|---|---|---|
| ninta_power | power | power_settle, power_leakage |
| ninta_header, ninta_decap, ninta_power | rail | vddv_ramp, vddl_ramp, pg_margin, pg_delay, vddl_droop, sequencer_answers |

## Results

Every figure below comes from the schematic. The crossings were run by `make crossings` on 2026-12-22, at commit eb319c1, with the blocks, the five benches and the row measurement unchanged from that commit. The column "own corners" comes from `signoff sim signoff/ninta.toml cell row keeper sldrv write -j 2 --out build/crossings-rows` on the same day and tree, which runs each row at the corners of the main configuration. A row with samples shows its worst sample.

| row | limit | own corners | tt | ss_hot | ff_low_hot | ff_cold | tt_wcs and tt_bcs |
|---|---|---|---|---|---|---|---|
| keeper_noise (mV, 30 samples) | at most 264 (specification) | 210.5 at ff_hot | 0.096 | 0.078 | 89.4 | 3.74 | 0.096 |
| keeper_ratio | at most 0.5 | 0.083 at fs_cold, 0.039 at ss_cold | 0.055 | 0.044 | 0.059 | 0.068 | 0.055 |
| sense_trip (share of VDD) | at least 0.3 | 0.461 at ff_hot | 0.477 | 0.471 | 0.478 | 0.483 | 0.477 |
| discharge_release (ns) | at least 0 | 0.244 to 0.305 over the five corners | 0.305 | 0.506 | 0.395 | 0.232 | 0.305 |
| row_delay_mismatch (ns, 20 samples) | at most 6 | 2.90 at ss_cold, 2.20 at fs_cold | 1.35 | 2.45 | 1.20 | 0.84 | 1.35 |
| cell_leakage (nA) | at most 1 | 0.861 at ff_hot | 0.011 | 0.019 | 0.781 | 0.016 | 0.011 |
| sl_fall (ns) | at most 0.6 | 0.264 at ss_cold | 0.162 | 0.261 | 0.164 | 0.107 | 0.162 |
| wl_rise (ns) | at most 1 | 0.606 at ss_cold | 0.382 | 0.610 | 0.384 | 0.252 | 0.382 |
| cell_write (ns) | at most 4 | 0.773 at sf_cold, 1.044 at ss_cold | 0.611 | 1.026 | 0.588 | 0.386 | 0.611 |
| wl_clamp (mV) | at most 100 | 57.3 at ff_hot | 35.0 | 27.7 | 42.5 | 48.8 | 35.0 |
| wl_disturb (mV) | at most 100 | 16.4 at ff_hot | 12.8 | 11.3 | 13.5 | 15.9 | 12.8 |

Every row of these blocks is met at every crossing. No block was changed, no row was added to the main configuration and nothing was listed as pending.

### Power control and gated rails

The power and rail benches were run on 2026-12-22 with ninta_power, ninta_header and ninta_decap as committed beside this page, by `signoff sim crossings/ninta_crossings.toml power --corner ss_hot,ff_low_hot,ff_cold,tt_wcs,tt_bcs` and the same for the rail bench, and at the five sign-off corners by `signoff sim signoff/ninta.toml power` and `rail`. The column "own corners" gives the worst of the five. Every figure comes from the schematic.

| row | limit | own corners | ss_hot | ff_low_hot | ff_cold | tt, tt_wcs and tt_bcs |
|---|---|---|---|---|---|---|
| power_settle (ns) | at most 1 | 0.533 at ss_cold | 0.597 | 0.416 | 0.284 | 0.410 |
| power_leakage (nA) | at most 15 | 12.33 at ff_hot | 0.096 | 6.11 | 4.09 | 1.08 |
| vddv_ramp (ns) | at most 6 | 2.33 at ss_cold | 2.82 | 2.11 | 1.39 | 1.97 |
| vddl_ramp (ns) | at most 6 | 3.34 at ss_cold | 3.87 | 3.11 | 2.01 | 2.76 |
| pg_margin (ns) | at least 1 | 1.85 at fs_cold | 3.61 | 2.63 | 1.28 | 1.90 |
| pg_delay (ns) | at most 8 | 6.11 at ss_cold | 7.49 | 5.74 | 3.29 | 4.66 |
| vddl_droop (% of VDD) | at most 10 | 8.35 at ff_hot | 7.39 | 7.82 | 7.70 | 7.54 |
| sequencer_answers (wrong edges) | 0 | 0 | 0 | 0 | 0 | 0 |

The two ends of the power-good timing are crossings, not sign-off corners. At ss 1.08 V 85 C pg comes 7.49 ns after enable, 0.51 ns inside its limit, and at ff 1.32 V -40 C it follows the later rail by 1.28 ns, 0.28 ns more than the 1 ns it needs. The charging device of the power-good delay drifts more over temperature than the header slices do, so these two crossings bound it. A first version of the block, with a longer charging device and lower detector trips, gave 8.00 ns at ss_hot, which is recorded in doc/failures.md. The passive corners again changed nothing.

The passive corners changed nothing. tt_wcs and tt_bcs gave the same figures as tt to every printed digit, in all five benches and in every mismatch sample. Their decks differ from the tt deck only in the .lib lines of the res, cap and hbt corners, which set the kit's resistors, MIM capacitors and bipolar transistors. The design contains none of those, because the wire loads are ideal capacitors and the decoupling is MOS gate oxide, and the source resistors of the benches are ideal as well. The passive crossings will stay inert until a kit resistor or capacitor is placed.

Low supply in the heat is not the slow corner for the match line. The one-bit delay is 2.45 ns at ss_hot against 2.90 ns at ss_cold, so the delay rows stay at -40 C. The keeper noise is 89.4 mV at ff_low_hot against 210.5 mV at ff_hot, which keeps the noise rule at 1.32 V. At 1.08 V the rule's own 20% of the supply is 216 mV, which the crossing also meets.

Three figures come out worse at a crossing than at their own corners, all far inside their limits:
- The wordline rise is 0.610 ns at ss_hot against 0.606 ns at ss_cold.
- The write takes 1.026 ns at ss_hot against 0.773 ns at sf_cold. The row was held at sf_cold for the write ratio alone, but the time that it measures includes the wordline rise, which is slowest with both devices slow. The row now holds ss_cold as well, where the reference run and the sign-off run print 1.044 ns.
- The discharge release margin is smallest at ff_cold, 0.232 ns against 0.244 ns at sf_cold. Its worst mismatch sample there printed 0.166 ns, which is not judged because the row has no samples.

The analysis time of one crossing, as ngspice reported it, was about 2 s for the power bench, 300 s for the rail bench, 0.1 s for the cell bench, 7 to 11 s for the keeper bench's 30 samples, 126 to 136 s for the row bench's 21 runs, 10 s for the sldrv bench and 46 to 52 s for the write bench.
