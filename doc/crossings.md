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

The target runs the benches in CROSSING_BENCHES at the corners in CROSSING_CORNERS (the five crossings and tt as a reference) on CROSSING_CORES cores, 2 by default. Each row's figures are written to build/crossings/spec/values.csv and the rows against their limits to build/crossings/spec/table.md. A row with mismatch samples runs them at every crossing, 30 for the keeper noise and 20 for the one-bit delay. One whole run took about 59 CPU-minutes of analysis, most of it in the rail bench. It is never run in CI.

To repeat one bench at one crossing, give it its own output folder:

```
signoff sim crossings/ninta_crossings.toml row --corner ff_cold --out build/crossings/row
```

| block | bench | rows |
|---|---|---|
| ninta_cell | cell | cell_leakage |
| ninta_mlsa | row | keeper_ratio, sense_trip, discharge_release, row_delay_mismatch, flow_match_hold |
| ninta_mlsa | keeper | keeper_noise |
| ninta_sldrv | sldrv | sl_fall, flow_key_hold |
| ninta_write | write | wl_rise, cell_write, wl_clamp, wl_disturb |

The power bench judges ninta_power alone with the header gates of both rails and the wordline clamps as its load. The rail bench wakes the whole macro with the sequencer at transistor level on VDDL (its routed netlist, written by write_cdl, with the routed wire capacitance), so it judges ninta_header and ninta_decap on both rails and ninta_power against the real ramps. Both read the netlist that `make build` writes, which the target builds first.

| block | bench | rows |
|---|---|---|
| ninta_power | power | power_settle, power_leakage, power_midrail |
| ninta_header, ninta_decap, ninta_power | rail | vddv_ramp, vddl_ramp, pg_margin, pg_delay, vddl_droop, sequencer_answers |

## Results

Every figure below comes from `make crossings CROSSING_CORES=7`, run on 2026-12-23 on the tree of commit 7ce3932, with the drawn row extracted where a bench simulates it, the routed sequencer in the rail bench, and the other blocks as schematics. The column "own corners" comes from the `.ci/run` on a clean clone on 2026-12-23 (commit 270c449, which differs from 7ce3932 only in the sequencer's constraints, the flow_match_hold row and these records). A row with samples shows its worst sample. The tt column of the crossing run repeats the sign-off tt corner.

| row | limit | own corners | tt | ss_hot | ff_low_hot | ff_cold | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|---|
| keeper_noise (mV, 30 samples) | at most 264 | 217.3 at ff_hot | 0.52 | 0.042 | 92.1 | 5.85 | 0.52 | 0.52 |
| keeper_ratio | at most 0.5 | 0.085 at fs_cold, 0.042 at ss_cold | 0.056 | 0.045 | 0.059 | 0.068 | 0.056 | 0.056 |
| sense_trip (share of VDD) | at least 0.3 | 0.461 at ff_hot | 0.477 | 0.471 | 0.478 | 0.483 | 0.477 | 0.477 |
| discharge_release (ns) | at least 0 | 0.673 at ff_hot | 0.721 | 1.329 | 0.829 | 0.386 | 0.721 | 0.721 |
| row_delay_mismatch (ns, 20 samples) | at most 6 | 2.85 at ss_cold, 2.24 at fs_cold | 1.33 | 2.40 | 1.22 | 0.78 | 1.33 | 1.33 |
| cell_leakage (nA) | at most 1 | 0.861 at ff_hot | 0.011 | 0.019 | 0.781 | 0.016 | 0.011 | 0.011 |
| sl_fall (ns) | at most 0.6 | 0.300 at ss_cold | 0.184 | 0.298 | 0.185 | 0.121 | 0.184 | 0.184 |
| wl_rise (ns) | at most 1 | 0.741 at ss_cold | 0.467 | 0.747 | 0.464 | 0.305 | 0.467 | 0.467 |
| cell_write (ns) | at most 4 | 0.917 at sf_cold, 1.259 at ss_cold | 0.726 | 1.228 | 0.689 | 0.454 | 0.726 | 0.726 |
| wl_clamp (mV) | at most 100 | 57.3 at ff_hot | 35.1 | 27.7 | 42.6 | 48.8 | 35.1 | 35.1 |
| wl_disturb (mV) | at most 100 | 13.6 at ff_hot | 10.4 | 9.4 | 10.8 | 13.0 | 10.4 | 10.4 |
| flow_key_hold (ns) | at least 0 | 0.059 at ff_hot | 0.083 | 0.144 | 0.087 | 0.057 | 0.083 | 0.083 |
| flow_match_hold (ns) | at least 0.9 | 0.969 at ff_hot -40 C, 1.328 at ff_hot | 1.626 | 2.802 | 1.726 | 0.969 | 1.626 | 1.626 |
| power_settle (ns) | at most 1 | 0.607 at ss_cold | 0.468 | 0.680 | 0.473 | 0.323 | 0.467 | 0.467 |
| power_leakage (nA) | at most 15 | 13.94 at ff_hot | 1.19 | 0.31 | 7.50 | 4.37 | 1.19 | 1.19 |
| power_midrail (nA) | at most 15 | 14.46 at ff_hot | 1.49 | 1.40 | 8.28 | 4.66 | 1.49 | 1.49 |
| vddv_ramp (ns) | at most 6 | 2.19 at ss_cold | 1.87 | 2.58 | 2.15 | 1.54 | 1.87 | 1.87 |
| vddl_ramp (ns) | at most 6 | 4.21 at ss_cold | 3.65 | 5.06 | 4.18 | 2.66 | 3.65 | 3.65 |
| pg_margin (ns) | at least 1 | 1.57 at fs_cold | 1.91 | 2.22 | 1.80 | 1.91 | 2.18 | 1.64 |
| pg_delay (ns) | at most 8 | 6.93 at ss_cold | 5.56 | 7.27 | 5.97 | 4.57 | 5.83 | 5.29 |
| vddl_droop (% of VDD) | at most 10 | 9.23 at ff_hot | 8.10 | 7.64 | 8.60 | 8.55 | 8.10 | 8.10 |
| sequencer_answers (wrong edges) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Every row is met at every crossing in this run. Two cases were mended on the way to it, and each is recorded in doc/failures.md:
- With the routed sequencer and its wire capacitance, in a run of the power and rail benches at the crossings on 2026-12-22 at commit df26f38, pg came 8.36 ns after enable at ss_hot, past its 8 ns limit, while it followed the later rail by only 1.17 ns at ff_cold. The margin delay in ninta_power charged through a PMOS, whose current moves with the MOS corner and the temperature. It now charges through a poly resistor, which moves only with the passive corner, and pg comes 4.57 to 7.27 ns after enable and 1.57 to 2.72 ns after the later rail over the corners and crossings.
- The match output restored 0.97 ns after eval fell at ff_cold, where the sequencer's constraints assumed at least 1.2 ns. The constraint is now 0.9 ns, and the flow_match_hold row runs at ff_hot both at 85 C and at -40 C, so that this crossing is judged in every sign-off run. No other crossing case was added to the main configuration, and nothing is pending.

The rail deck first stopped with no convergent step at ff_low_hot, and at tt and sf_cold once the resistor was in. Its shunt resistance on every node is now 10 GOhm in place of 1 TOhm, which let it pass at every corner and crossing.

The passive corners now matter for the power-good timing alone. The resistor of the margin delay is the one kit resistor in the design, so tt_wcs and tt_bcs move pg by +0.27 ns and -0.27 ns against tt, and the smallest pg margin of the typical transistors is 1.64 ns at tt_bcs. Every other figure moves by at most 0.2% between tt, tt_wcs and tt_bcs, because the wire loads are ideal capacitors, the decoupling is MOS gate oxide and the benches' source resistors are ideal.

Low supply in the heat is not the slow corner for the match line. The one-bit delay is 2.40 ns at ss_hot against 2.85 ns at ss_cold, so the delay rows stay at -40 C. The keeper noise is 92.1 mV at ff_low_hot against 217.3 mV at ff_hot, which keeps the noise rule at 1.32 V. The wordline rises a little slower at ss_hot than at ss_cold (0.747 ns against 0.741 ns), and the discharge release and the key's hold are smallest at ff_cold (0.386 ns and 0.057 ns against 0.673 ns and 0.059 ns at the sign-off corners), all far inside their limits.

The analysis time of one crossing, as ngspice reported it, was about 5 s for the power bench, 267 to 306 s for the rail bench, 0.1 s for the cell bench, 16 to 23 s for the keeper bench's 30 samples, 168 to 206 s for the row bench's runs, 15 to 19 s for the sldrv bench and 70 to 77 s for the write bench.
