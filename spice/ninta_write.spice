* ninta_write wordline decoder, mask encoding and bitline drivers
.subckt ninta_write wl_en a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12
+ mask13 mask14 mask15 clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13
+ blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11
+ blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10
+ bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8
+ blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 vddv vdd vss

* address complements, minimum size into two predecode gates each
XMA0P a0b a0 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMA0N a0b a0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA1P a1b a1 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMA1N a1b a1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA2P a2b a2 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMA2N a2b a2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA3P a3b a3 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMA3N a3b a3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* low predecode from a1 a0, settled in phase 1, so 0.3 um devices serve
XMPB0P0 pb0 a0b vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMPB0P1 pb0 a1b vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMPB0N1 pb0 a1b pbs0 vss sg13_lv_nmos w=0.3u l=0.13u
XMPB0N0 pbs0 a0b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPB1P0 pb1 a0 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMPB1P1 pb1 a1b vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMPB1N1 pb1 a1b pbs1 vss sg13_lv_nmos w=0.3u l=0.13u
XMPB1N0 pbs1 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPB2P0 pb2 a0b vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMPB2P1 pb2 a1 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMPB2N1 pb2 a1 pbs2 vss sg13_lv_nmos w=0.3u l=0.13u
XMPB2N0 pbs2 a0b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPB3P0 pb3 a0 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMPB3P1 pb3 a1 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMPB3N1 pb3 a1 pbs3 vss sg13_lv_nmos w=0.3u l=0.13u
XMPB3N0 pbs3 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* high predecode from a3 a2, gated by wl_en
* wl_en device next to the output, because wl_en arrives last. The 0.45 um NMOS
* stack pulls qb down within 0.13 ns at ss_cold into four wordline drivers.
XMQB0PE qb0 wl_en vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMQB0P2 qb0 a2b vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMQB0P3 qb0 a3b vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMQB0NE qb0 wl_en qbs0 vss sg13_lv_nmos w=0.45u l=0.13u
XMQB0N3 qbs0 a3b qbt0 vss sg13_lv_nmos w=0.45u l=0.13u
XMQB0N2 qbt0 a2b vss vss sg13_lv_nmos w=0.45u l=0.13u
XMQB1PE qb1 wl_en vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMQB1P2 qb1 a2 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMQB1P3 qb1 a3b vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMQB1NE qb1 wl_en qbs1 vss sg13_lv_nmos w=0.45u l=0.13u
XMQB1N3 qbs1 a3b qbt1 vss sg13_lv_nmos w=0.45u l=0.13u
XMQB1N2 qbt1 a2 vss vss sg13_lv_nmos w=0.45u l=0.13u
XMQB2PE qb2 wl_en vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMQB2P2 qb2 a2b vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMQB2P3 qb2 a3 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMQB2NE qb2 wl_en qbs2 vss sg13_lv_nmos w=0.45u l=0.13u
XMQB2N3 qbs2 a3 qbt2 vss sg13_lv_nmos w=0.45u l=0.13u
XMQB2N2 qbt2 a2b vss vss sg13_lv_nmos w=0.45u l=0.13u
XMQB3PE qb3 wl_en vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMQB3P2 qb3 a2 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMQB3P3 qb3 a3 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMQB3NE qb3 wl_en qbs3 vss sg13_lv_nmos w=0.45u l=0.13u
XMQB3N3 qbs3 a3 qbt3 vss sg13_lv_nmos w=0.45u l=0.13u
XMQB3N2 qbt3 a2 vss vss sg13_lv_nmos w=0.45u l=0.13u

* wordline drivers, NOR2 of pb and qb, wl_en to the wordline in 0.85 ns at ss_cold into
* 64 access gates and 28 fF
* The pb device sits next to the wordline. An unselected row then never shares its
* inner node onto the wordline when its qb falls. The PMOS is 0.8 um, because at 0.6 um
* the second latch's access gates slowed the rise to 1.01 ns at ss_cold.
XMW0PQ wx0 qb0 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW0PP wl0 pb0 wx0 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW0NQ wl0 qb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW0NP wl0 pb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW1PQ wx1 qb0 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW1PP wl1 pb1 wx1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW1NQ wl1 qb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW1NP wl1 pb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW2PQ wx2 qb0 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW2PP wl2 pb2 wx2 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW2NQ wl2 qb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW2NP wl2 pb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW3PQ wx3 qb0 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW3PP wl3 pb3 wx3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW3NQ wl3 qb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW3NP wl3 pb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW4PQ wx4 qb1 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW4PP wl4 pb0 wx4 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW4NQ wl4 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW4NP wl4 pb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW5PQ wx5 qb1 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW5PP wl5 pb1 wx5 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW5NQ wl5 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW5NP wl5 pb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW6PQ wx6 qb1 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW6PP wl6 pb2 wx6 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW6NQ wl6 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW6NP wl6 pb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW7PQ wx7 qb1 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW7PP wl7 pb3 wx7 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW7NQ wl7 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW7NP wl7 pb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW8PQ wx8 qb2 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW8PP wl8 pb0 wx8 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW8NQ wl8 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW8NP wl8 pb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW9PQ wx9 qb2 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW9PP wl9 pb1 wx9 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW9NQ wl9 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW9NP wl9 pb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW10PQ wx10 qb2 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW10PP wl10 pb2 wx10 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW10NQ wl10 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW10NP wl10 pb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW11PQ wx11 qb2 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW11PP wl11 pb3 wx11 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW11NQ wl11 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW11NP wl11 pb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW12PQ wx12 qb3 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW12PP wl12 pb0 wx12 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW12NQ wl12 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW12NP wl12 pb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW13PQ wx13 qb3 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW13PP wl13 pb1 wx13 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW13NQ wl13 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW13NP wl13 pb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW14PQ wx14 qb3 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW14PP wl14 pb2 wx14 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW14NQ wl14 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW14NP wl14 pb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW15PQ wx15 qb3 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XMW15PP wl15 pb3 wx15 vdd sg13_lv_pmos w=0.8u l=0.13u
XMW15NQ wl15 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW15NP wl15 pb3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* wordline clamps on the always-on rail
* Each holds a fully-on driver (wl_en high while vddv ramps) near 77 mV at ff_hot. The
* clamp did not grow with the driver, because the 16 clamp gates already draw 6 nA of
* ninta_power's 15 nA at ff_hot. Recheck wl_clamp if either device is resized.
XMC0 wl0 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC1 wl1 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC2 wl2 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC3 wl3 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC4 wl4 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC5 wl5 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC6 wl6 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC7 wl7 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC8 wl8 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC9 wl9 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC10 wl10 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC11 wl11 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC12 wl12 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC13 wl13 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC14 wl14 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u
XMC15 wl15 clamp vss vss sg13_lv_nmos w=1.2u l=0.13u

* mask complements, minimum size into two transmission gates
XMM0P maskb0 mask0 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM0N maskb0 mask0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM1P maskb1 mask1 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM1N maskb1 mask1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM2P maskb2 mask2 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM2N maskb2 mask2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM3P maskb3 mask3 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM3N maskb3 mask3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM4P maskb4 mask4 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM4N maskb4 mask4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM5P maskb5 mask5 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM5N maskb5 mask5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM6P maskb6 mask6 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM6N maskb6 mask6 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM7P maskb7 mask7 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM7N maskb7 mask7 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM8P maskb8 mask8 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM8N maskb8 mask8 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM9P maskb9 mask9 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM9N maskb9 mask9 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM10P maskb10 mask10 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM10N maskb10 mask10 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM11P maskb11 mask11 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM11N maskb11 mask11 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM12P maskb12 mask12 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM12N maskb12 mask12 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM13P maskb13 mask13 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM13N maskb13 mask13 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM14P maskb14 mask14 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM14N maskb14 mask14 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMM15P maskb15 mask15 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMM15N maskb15 mask15 vss vss sg13_lv_nmos w=0.15u l=0.13u

* data XOR mask, a minimum-size transmission-gate mux into one driver input
* A set mask passes NOT data, taken from the bly driver, and a clear one passes data.
XME0DN enc0 maskb0 d0 vss sg13_lv_nmos w=0.15u l=0.13u
XME0DP enc0 mask0 d0 vdd sg13_lv_pmos w=0.3u l=0.13u
XME0YN enc0 mask0 bly0 vss sg13_lv_nmos w=0.15u l=0.13u
XME0YP enc0 maskb0 bly0 vdd sg13_lv_pmos w=0.3u l=0.13u
XME1DN enc1 maskb1 d1 vss sg13_lv_nmos w=0.15u l=0.13u
XME1DP enc1 mask1 d1 vdd sg13_lv_pmos w=0.3u l=0.13u
XME1YN enc1 mask1 bly1 vss sg13_lv_nmos w=0.15u l=0.13u
XME1YP enc1 maskb1 bly1 vdd sg13_lv_pmos w=0.3u l=0.13u
XME2DN enc2 maskb2 d2 vss sg13_lv_nmos w=0.15u l=0.13u
XME2DP enc2 mask2 d2 vdd sg13_lv_pmos w=0.3u l=0.13u
XME2YN enc2 mask2 bly2 vss sg13_lv_nmos w=0.15u l=0.13u
XME2YP enc2 maskb2 bly2 vdd sg13_lv_pmos w=0.3u l=0.13u
XME3DN enc3 maskb3 d3 vss sg13_lv_nmos w=0.15u l=0.13u
XME3DP enc3 mask3 d3 vdd sg13_lv_pmos w=0.3u l=0.13u
XME3YN enc3 mask3 bly3 vss sg13_lv_nmos w=0.15u l=0.13u
XME3YP enc3 maskb3 bly3 vdd sg13_lv_pmos w=0.3u l=0.13u
XME4DN enc4 maskb4 d4 vss sg13_lv_nmos w=0.15u l=0.13u
XME4DP enc4 mask4 d4 vdd sg13_lv_pmos w=0.3u l=0.13u
XME4YN enc4 mask4 bly4 vss sg13_lv_nmos w=0.15u l=0.13u
XME4YP enc4 maskb4 bly4 vdd sg13_lv_pmos w=0.3u l=0.13u
XME5DN enc5 maskb5 d5 vss sg13_lv_nmos w=0.15u l=0.13u
XME5DP enc5 mask5 d5 vdd sg13_lv_pmos w=0.3u l=0.13u
XME5YN enc5 mask5 bly5 vss sg13_lv_nmos w=0.15u l=0.13u
XME5YP enc5 maskb5 bly5 vdd sg13_lv_pmos w=0.3u l=0.13u
XME6DN enc6 maskb6 d6 vss sg13_lv_nmos w=0.15u l=0.13u
XME6DP enc6 mask6 d6 vdd sg13_lv_pmos w=0.3u l=0.13u
XME6YN enc6 mask6 bly6 vss sg13_lv_nmos w=0.15u l=0.13u
XME6YP enc6 maskb6 bly6 vdd sg13_lv_pmos w=0.3u l=0.13u
XME7DN enc7 maskb7 d7 vss sg13_lv_nmos w=0.15u l=0.13u
XME7DP enc7 mask7 d7 vdd sg13_lv_pmos w=0.3u l=0.13u
XME7YN enc7 mask7 bly7 vss sg13_lv_nmos w=0.15u l=0.13u
XME7YP enc7 maskb7 bly7 vdd sg13_lv_pmos w=0.3u l=0.13u
XME8DN enc8 maskb8 d8 vss sg13_lv_nmos w=0.15u l=0.13u
XME8DP enc8 mask8 d8 vdd sg13_lv_pmos w=0.3u l=0.13u
XME8YN enc8 mask8 bly8 vss sg13_lv_nmos w=0.15u l=0.13u
XME8YP enc8 maskb8 bly8 vdd sg13_lv_pmos w=0.3u l=0.13u
XME9DN enc9 maskb9 d9 vss sg13_lv_nmos w=0.15u l=0.13u
XME9DP enc9 mask9 d9 vdd sg13_lv_pmos w=0.3u l=0.13u
XME9YN enc9 mask9 bly9 vss sg13_lv_nmos w=0.15u l=0.13u
XME9YP enc9 maskb9 bly9 vdd sg13_lv_pmos w=0.3u l=0.13u
XME10DN enc10 maskb10 d10 vss sg13_lv_nmos w=0.15u l=0.13u
XME10DP enc10 mask10 d10 vdd sg13_lv_pmos w=0.3u l=0.13u
XME10YN enc10 mask10 bly10 vss sg13_lv_nmos w=0.15u l=0.13u
XME10YP enc10 maskb10 bly10 vdd sg13_lv_pmos w=0.3u l=0.13u
XME11DN enc11 maskb11 d11 vss sg13_lv_nmos w=0.15u l=0.13u
XME11DP enc11 mask11 d11 vdd sg13_lv_pmos w=0.3u l=0.13u
XME11YN enc11 mask11 bly11 vss sg13_lv_nmos w=0.15u l=0.13u
XME11YP enc11 maskb11 bly11 vdd sg13_lv_pmos w=0.3u l=0.13u
XME12DN enc12 maskb12 d12 vss sg13_lv_nmos w=0.15u l=0.13u
XME12DP enc12 mask12 d12 vdd sg13_lv_pmos w=0.3u l=0.13u
XME12YN enc12 mask12 bly12 vss sg13_lv_nmos w=0.15u l=0.13u
XME12YP enc12 maskb12 bly12 vdd sg13_lv_pmos w=0.3u l=0.13u
XME13DN enc13 maskb13 d13 vss sg13_lv_nmos w=0.15u l=0.13u
XME13DP enc13 mask13 d13 vdd sg13_lv_pmos w=0.3u l=0.13u
XME13YN enc13 mask13 bly13 vss sg13_lv_nmos w=0.15u l=0.13u
XME13YP enc13 maskb13 bly13 vdd sg13_lv_pmos w=0.3u l=0.13u
XME14DN enc14 maskb14 d14 vss sg13_lv_nmos w=0.15u l=0.13u
XME14DP enc14 mask14 d14 vdd sg13_lv_pmos w=0.3u l=0.13u
XME14YN enc14 mask14 bly14 vss sg13_lv_nmos w=0.15u l=0.13u
XME14YP enc14 maskb14 bly14 vdd sg13_lv_pmos w=0.3u l=0.13u
XME15DN enc15 maskb15 d15 vss sg13_lv_nmos w=0.15u l=0.13u
XME15DP enc15 mask15 d15 vdd sg13_lv_pmos w=0.3u l=0.13u
XME15YN enc15 mask15 bly15 vss sg13_lv_nmos w=0.15u l=0.13u
XME15YP enc15 maskb15 bly15 vdd sg13_lv_pmos w=0.3u l=0.13u

* bitline drivers, settled in phase 1: blxb from the encoded bit and blx from blxb,
* bly from data and blyb from bly
* Each settles 16 rows of bitline and overpowers a cell's long pull-up through its
* access device, as the binary cell's drivers did.
XMXB0P blxb0 enc0 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB0N blxb0 enc0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX0P blx0 blxb0 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX0N blx0 blxb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY0P bly0 d0 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY0N bly0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB0P blyb0 bly0 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB0N blyb0 bly0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB1P blxb1 enc1 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB1N blxb1 enc1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX1P blx1 blxb1 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX1N blx1 blxb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY1P bly1 d1 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY1N bly1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB1P blyb1 bly1 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB1N blyb1 bly1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB2P blxb2 enc2 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB2N blxb2 enc2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX2P blx2 blxb2 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX2N blx2 blxb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY2P bly2 d2 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY2N bly2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB2P blyb2 bly2 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB2N blyb2 bly2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB3P blxb3 enc3 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB3N blxb3 enc3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX3P blx3 blxb3 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX3N blx3 blxb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY3P bly3 d3 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY3N bly3 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB3P blyb3 bly3 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB3N blyb3 bly3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB4P blxb4 enc4 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB4N blxb4 enc4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX4P blx4 blxb4 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX4N blx4 blxb4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY4P bly4 d4 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY4N bly4 d4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB4P blyb4 bly4 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB4N blyb4 bly4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB5P blxb5 enc5 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB5N blxb5 enc5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX5P blx5 blxb5 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX5N blx5 blxb5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY5P bly5 d5 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY5N bly5 d5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB5P blyb5 bly5 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB5N blyb5 bly5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB6P blxb6 enc6 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB6N blxb6 enc6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX6P blx6 blxb6 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX6N blx6 blxb6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY6P bly6 d6 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY6N bly6 d6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB6P blyb6 bly6 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB6N blyb6 bly6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB7P blxb7 enc7 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB7N blxb7 enc7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX7P blx7 blxb7 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX7N blx7 blxb7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY7P bly7 d7 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY7N bly7 d7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB7P blyb7 bly7 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB7N blyb7 bly7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB8P blxb8 enc8 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB8N blxb8 enc8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX8P blx8 blxb8 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX8N blx8 blxb8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY8P bly8 d8 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY8N bly8 d8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB8P blyb8 bly8 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB8N blyb8 bly8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB9P blxb9 enc9 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB9N blxb9 enc9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX9P blx9 blxb9 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX9N blx9 blxb9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY9P bly9 d9 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY9N bly9 d9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB9P blyb9 bly9 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB9N blyb9 bly9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB10P blxb10 enc10 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB10N blxb10 enc10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX10P blx10 blxb10 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX10N blx10 blxb10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY10P bly10 d10 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY10N bly10 d10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB10P blyb10 bly10 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB10N blyb10 bly10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB11P blxb11 enc11 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB11N blxb11 enc11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX11P blx11 blxb11 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX11N blx11 blxb11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY11P bly11 d11 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY11N bly11 d11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB11P blyb11 bly11 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB11N blyb11 bly11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB12P blxb12 enc12 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB12N blxb12 enc12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX12P blx12 blxb12 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX12N blx12 blxb12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY12P bly12 d12 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY12N bly12 d12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB12P blyb12 bly12 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB12N blyb12 bly12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB13P blxb13 enc13 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB13N blxb13 enc13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX13P blx13 blxb13 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX13N blx13 blxb13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY13P bly13 d13 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY13N bly13 d13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB13P blyb13 bly13 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB13N blyb13 bly13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB14P blxb14 enc14 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB14N blxb14 enc14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX14P blx14 blxb14 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX14N blx14 blxb14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY14P bly14 d14 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY14N bly14 d14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB14P blyb14 bly14 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB14N blyb14 bly14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXB15P blxb15 enc15 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMXB15N blxb15 enc15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX15P blx15 blxb15 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMX15N blx15 blxb15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMY15P bly15 d15 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMY15N bly15 d15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMYB15P blyb15 bly15 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMYB15N blyb15 bly15 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends ninta_write
