* ninta_write wordline decoder and bitline drivers
.subckt ninta_write wl_en a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1
+ bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4
+ blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vddv vdd vss

* address complements
XMA0P a0b a0 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMA0N a0b a0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA1P a1b a1 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMA1N a1b a1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA2P a2b a2 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMA2N a2b a2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA3P a3b a3 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMA3N a3b a3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* low predecode from a1 a0, settled in phase 1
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
* wl_en device next to the output, because wl_en arrives last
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

* wordline drivers, NOR2 of pb and qb, 0.6 ns at ss_cold into 16 cells and 13 fF
* The pb device sits next to the wordline. An unselected row then never shares its
* inner node onto the wordline when its qb falls.
XMW0PQ wx0 qb0 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW0PP wl0 pb0 wx0 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW0NQ wl0 qb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW0NP wl0 pb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW1PQ wx1 qb0 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW1PP wl1 pb1 wx1 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW1NQ wl1 qb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW1NP wl1 pb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW2PQ wx2 qb0 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW2PP wl2 pb2 wx2 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW2NQ wl2 qb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW2NP wl2 pb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW3PQ wx3 qb0 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW3PP wl3 pb3 wx3 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW3NQ wl3 qb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW3NP wl3 pb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW4PQ wx4 qb1 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW4PP wl4 pb0 wx4 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW4NQ wl4 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW4NP wl4 pb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW5PQ wx5 qb1 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW5PP wl5 pb1 wx5 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW5NQ wl5 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW5NP wl5 pb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW6PQ wx6 qb1 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW6PP wl6 pb2 wx6 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW6NQ wl6 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW6NP wl6 pb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW7PQ wx7 qb1 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW7PP wl7 pb3 wx7 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW7NQ wl7 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW7NP wl7 pb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW8PQ wx8 qb2 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW8PP wl8 pb0 wx8 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW8NQ wl8 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW8NP wl8 pb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW9PQ wx9 qb2 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW9PP wl9 pb1 wx9 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW9NQ wl9 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW9NP wl9 pb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW10PQ wx10 qb2 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW10PP wl10 pb2 wx10 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW10NQ wl10 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW10NP wl10 pb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW11PQ wx11 qb2 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW11PP wl11 pb3 wx11 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW11NQ wl11 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW11NP wl11 pb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW12PQ wx12 qb3 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW12PP wl12 pb0 wx12 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW12NQ wl12 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW12NP wl12 pb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW13PQ wx13 qb3 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW13PP wl13 pb1 wx13 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW13NQ wl13 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW13NP wl13 pb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW14PQ wx14 qb3 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW14PP wl14 pb2 wx14 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW14NQ wl14 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW14NP wl14 pb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW15PQ wx15 qb3 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMW15PP wl15 pb3 wx15 vdd sg13_lv_pmos w=0.6u l=0.13u
XMW15NQ wl15 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMW15NP wl15 pb3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* wordline clamps on the always-on rail
* Each holds a fully-on driver (wl_en high while vddv ramps) near 60 mV at ff_hot.
* Keep the ratio to the driver PMOS if either is resized.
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

* bitline drivers, blb from d and bl from blb, settled in phase 1
XMB0P blb0 d0 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB0N blb0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT0P bl0 blb0 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT0N bl0 blb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB1P blb1 d1 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB1N blb1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT1P bl1 blb1 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT1N bl1 blb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB2P blb2 d2 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB2N blb2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT2P bl2 blb2 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT2N bl2 blb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB3P blb3 d3 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB3N blb3 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT3P bl3 blb3 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT3N bl3 blb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB4P blb4 d4 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB4N blb4 d4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT4P bl4 blb4 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT4N bl4 blb4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB5P blb5 d5 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB5N blb5 d5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT5P bl5 blb5 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT5N bl5 blb5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB6P blb6 d6 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB6N blb6 d6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT6P bl6 blb6 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT6N bl6 blb6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB7P blb7 d7 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB7N blb7 d7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT7P bl7 blb7 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT7N bl7 blb7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB8P blb8 d8 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB8N blb8 d8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT8P bl8 blb8 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT8N bl8 blb8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB9P blb9 d9 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB9N blb9 d9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT9P bl9 blb9 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT9N bl9 blb9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB10P blb10 d10 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB10N blb10 d10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT10P bl10 blb10 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT10N bl10 blb10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB11P blb11 d11 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB11N blb11 d11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT11P bl11 blb11 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT11N bl11 blb11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB12P blb12 d12 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB12N blb12 d12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT12P bl12 blb12 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT12N bl12 blb12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB13P blb13 d13 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB13N blb13 d13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT13P bl13 blb13 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT13N bl13 blb13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB14P blb14 d14 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB14N blb14 d14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT14P bl14 blb14 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT14N bl14 blb14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB15P blb15 d15 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMB15N blb15 d15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMT15P bl15 blb15 vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMT15N bl15 blb15 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends ninta_write
