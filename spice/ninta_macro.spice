* ninta_macro 16 x 16 CAM array with periphery and power control
.include ninta_row.spice
.include ninta_sldrv.spice
.include ninta_write.spice
.include ninta_power.spice
.include ninta_decap.spice

* The always-on supply is named supply inside, because ngspice replaces a node named like
* a parameter from the 100th node of an instance line on, and it is each row's 101st.
.subckt ninta_macro enable eval wl_en a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11
+ mask12 mask13 mask14 mask15 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 m0 m1 m2
+ m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 pg vddl hit index0 index1 index2 index3 ready
+ clash supply vss

* sleep, clamp, power-good and output clamps on the always-on rail
Xpower enable vddv vddl sleep clamp pg hit index0 index1 index2 index3 ready clash supply vss
+ ninta_power

* search-line drivers
Xsldrv0 k0 eval sl1_0 sl0_0 vddv supply vss ninta_sldrv
Xsldrv1 k1 eval sl1_1 sl0_1 vddv supply vss ninta_sldrv
Xsldrv2 k2 eval sl1_2 sl0_2 vddv supply vss ninta_sldrv
Xsldrv3 k3 eval sl1_3 sl0_3 vddv supply vss ninta_sldrv
Xsldrv4 k4 eval sl1_4 sl0_4 vddv supply vss ninta_sldrv
Xsldrv5 k5 eval sl1_5 sl0_5 vddv supply vss ninta_sldrv
Xsldrv6 k6 eval sl1_6 sl0_6 vddv supply vss ninta_sldrv
Xsldrv7 k7 eval sl1_7 sl0_7 vddv supply vss ninta_sldrv
Xsldrv8 k8 eval sl1_8 sl0_8 vddv supply vss ninta_sldrv
Xsldrv9 k9 eval sl1_9 sl0_9 vddv supply vss ninta_sldrv
Xsldrv10 k10 eval sl1_10 sl0_10 vddv supply vss ninta_sldrv
Xsldrv11 k11 eval sl1_11 sl0_11 vddv supply vss ninta_sldrv
Xsldrv12 k12 eval sl1_12 sl0_12 vddv supply vss ninta_sldrv
Xsldrv13 k13 eval sl1_13 sl0_13 vddv supply vss ninta_sldrv
Xsldrv14 k14 eval sl1_14 sl0_14 vddv supply vss ninta_sldrv
Xsldrv15 k15 eval sl1_15 sl0_15 vddv supply vss ninta_sldrv

* decoder, wordline drivers, clamps, mask encoding and bitline drivers
Xwrite wl_en a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 mask0 mask1
+ mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15
+ clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blx0 blx1 blx2
+ blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2
+ blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0
+ bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0
+ blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14
+ blyb15 vddv supply vss ninta_write

* entries, entry 0 nearest the decoder
Xrow0 wl0 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m0 supply vddv vss ninta_row
Xrow1 wl1 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m1 supply vddv vss ninta_row
Xrow2 wl2 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m2 supply vddv vss ninta_row
Xrow3 wl3 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m3 supply vddv vss ninta_row
Xrow4 wl4 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m4 supply vddv vss ninta_row
Xrow5 wl5 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m5 supply vddv vss ninta_row
Xrow6 wl6 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m6 supply vddv vss ninta_row
Xrow7 wl7 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m7 supply vddv vss ninta_row
Xrow8 wl8 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m8 supply vddv vss ninta_row
Xrow9 wl9 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m9 supply vddv vss ninta_row
Xrow10 wl10 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m10 supply vddv vss
+ ninta_row
Xrow11 wl11 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m11 supply vddv vss
+ ninta_row
Xrow12 wl12 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m12 supply vddv vss
+ ninta_row
Xrow13 wl13 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m13 supply vddv vss
+ ninta_row
Xrow14 wl14 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m14 supply vddv vss
+ ninta_row
Xrow15 wl15 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep m15 supply vddv vss
+ ninta_row

* periphery header slices, 24 slices of 4 um in all with the rows
Xheader0 sleep vddv supply vss ninta_header
Xheader1 sleep vddv supply vss ninta_header
Xheader2 sleep vddv supply vss ninta_header
Xheader3 sleep vddv supply vss ninta_header
Xheader4 sleep vddv supply vss ninta_header
Xheader5 sleep vddv supply vss ninta_header
Xheader6 sleep vddv supply vss ninta_header
Xheader7 sleep vddv supply vss ninta_header

* sequencer rail header slices and decoupling
* The rail dips at each clock edge, most when the host's requests change just after it and
* the input hold buffers switch with the clock tree. Ten slices and six capacitors let it
* dip 13.4% at ff_hot with the routed wire loads. Fifteen slices (60 um) and 22 capacitors
* (4.4 pF) hold it to 9.2%, and still give pg 1.5 ns after VDDL at 95% at fs_cold.
XheaderL0 sleep vddl supply vss ninta_header
XheaderL1 sleep vddl supply vss ninta_header
XheaderL2 sleep vddl supply vss ninta_header
XheaderL3 sleep vddl supply vss ninta_header
XheaderL4 sleep vddl supply vss ninta_header
XheaderL5 sleep vddl supply vss ninta_header
XheaderL6 sleep vddl supply vss ninta_header
XheaderL7 sleep vddl supply vss ninta_header
XheaderL8 sleep vddl supply vss ninta_header
XheaderL9 sleep vddl supply vss ninta_header
XheaderL10 sleep vddl supply vss ninta_header
XheaderL11 sleep vddl supply vss ninta_header
XheaderL12 sleep vddl supply vss ninta_header
XheaderL13 sleep vddl supply vss ninta_header
XheaderL14 sleep vddl supply vss ninta_header
XdecapL0 vddl vss ninta_decap
XdecapL1 vddl vss ninta_decap
XdecapL2 vddl vss ninta_decap
XdecapL3 vddl vss ninta_decap
XdecapL4 vddl vss ninta_decap
XdecapL5 vddl vss ninta_decap
XdecapL6 vddl vss ninta_decap
XdecapL7 vddl vss ninta_decap
XdecapL8 vddl vss ninta_decap
XdecapL9 vddl vss ninta_decap
XdecapL10 vddl vss ninta_decap
XdecapL11 vddl vss ninta_decap
XdecapL12 vddl vss ninta_decap
XdecapL13 vddl vss ninta_decap
XdecapL14 vddl vss ninta_decap
XdecapL15 vddl vss ninta_decap
XdecapL16 vddl vss ninta_decap
XdecapL17 vddl vss ninta_decap
XdecapL18 vddl vss ninta_decap
XdecapL19 vddl vss ninta_decap
XdecapL20 vddl vss ninta_decap
XdecapL21 vddl vss ninta_decap

* decoupling of the gated rail, 0.2 pF for each of its 24 header slices
* A PMOS in a well of its own on the rail, because the PMOS decoupling drawn in the row's
* VDD well stopped the rail and search decks with a too-small timestep as VDDV ramped.
XdecapV0 vddv vss ninta_decap
XdecapV1 vddv vss ninta_decap
XdecapV2 vddv vss ninta_decap
XdecapV3 vddv vss ninta_decap
XdecapV4 vddv vss ninta_decap
XdecapV5 vddv vss ninta_decap
XdecapV6 vddv vss ninta_decap
XdecapV7 vddv vss ninta_decap
XdecapV8 vddv vss ninta_decap
XdecapV9 vddv vss ninta_decap
XdecapV10 vddv vss ninta_decap
XdecapV11 vddv vss ninta_decap
XdecapV12 vddv vss ninta_decap
XdecapV13 vddv vss ninta_decap
XdecapV14 vddv vss ninta_decap
XdecapV15 vddv vss ninta_decap
XdecapV16 vddv vss ninta_decap
XdecapV17 vddv vss ninta_decap
XdecapV18 vddv vss ninta_decap
XdecapV19 vddv vss ninta_decap
XdecapV20 vddv vss ninta_decap
XdecapV21 vddv vss ninta_decap
XdecapV22 vddv vss ninta_decap
XdecapV23 vddv vss ninta_decap

* decoupling that the 15 VDDL header slices carried before, 0.2 pF each
XdecapL22 vddl vss ninta_decap
XdecapL23 vddl vss ninta_decap
XdecapL24 vddl vss ninta_decap
XdecapL25 vddl vss ninta_decap
XdecapL26 vddl vss ninta_decap
XdecapL27 vddl vss ninta_decap
XdecapL28 vddl vss ninta_decap
XdecapL29 vddl vss ninta_decap
XdecapL30 vddl vss ninta_decap
XdecapL31 vddl vss ninta_decap
XdecapL32 vddl vss ninta_decap
XdecapL33 vddl vss ninta_decap
XdecapL34 vddl vss ninta_decap
XdecapL35 vddl vss ninta_decap
XdecapL36 vddl vss ninta_decap

* estimated wire of eval along the search-line drivers
Ceval eval vss 13f
.ends ninta_macro
