# Ninta datasheet

Ninta is a 16-entry by 16-bit binary CAM hard macro on IHP SG13G2 (sg13_lv MOS, 1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C). It filters IEEE 802.15.4 short addresses in a radio's receive path. A key registered at one rising edge of the 50 MHz clock returns a hit flag and the lowest matching entry index at the next rising edge.

The macro contains the transistor array with its periphery and the sequencer (`rtl/ninta_seq.sv`), which is synthesised onto sg13g2_stdcell. The 256 storage cells sit on the always-on supply. Everything that searches or writes sits on a gated rail behind PMOS header slices that are off in sleep.

## Ports

| port | direction | meaning |
|---|---|---|
| clk | in | 50 MHz, 50% duty; stopped low in sleep |
| rst_n | in | asynchronous reset, active low; leaves the macro asleep and clamped |
| enable | in | 1 awake, 0 asleep with the contents kept |
| ready | out | 1 when a request at the next rising edge will be accepted |
| search, key[15:0] | in | search request and key |
| write, waddr[3:0], wdata[15:0] | in | write request, entry and data |
| hit, index[3:0] | out | answer of the last search, registered at the edge that ends its cycle, held until the next answer |
| clash | out | sticky flag for a refused request, cleared by reset |
| VDD, VSS | supply | 1.2 V always-on |

## Operation

A cycle is 20 ns. Only one request is accepted at a rising edge, and only while ready is high.

| request at edge n | edge n | clk low in cycle n | edge n+1 |
|---|---|---|---|
| search | key registered | search lines fall, mismatched match lines rise | hit and index registered |
| write | address and data registered, ready falls | addressed wordline writes all 16 bits | wordline closes, ready rises |
| search and write | write performed, clash set | write as above | hit = 0 |

A request presented while ready is low is ignored and sets clash. This happens at the edge after every write, during wake-up and from the edge that samples enable low onward. Poll ready before each request.

There is no valid bit. An entry that holds no address must hold a copy of a live entry, because its contents would otherwise be searched like any other. The lowest matching index is returned, so a copy never changes an answer.

## Power modes

| edge | enable sampled | what changes |
|---|---|---|
| 0 | 1 while asleep | the header turns on, wordlines stay clamped |
| 1 | 1 | clamp released, match inputs enabled, ready rises |
| 2 | 1 | first search sampled |
| 3 | | first answer registered |
| s | 0 while awake | only ready falls; a request accepted here completes |
| s+1 | any | sleep, clamp and match isolation asserted |

You must keep clk running until at least two rising edges have sampled enable low, then stop it low. The clock pins of the sequencer's 50 registers would draw microamperes at 50 MHz (about 4.8 uA for 36 of them at 2 fF a pin, an estimate that was not simulated), far above the sleep current. To wake the macro, restart clk with enable high; the first rising edge is edge 0. Nothing in the sequencer needs the clock while it sleeps.

## Results

The figures and the runs that made them are in the README.
