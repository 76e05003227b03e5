Ninta row search bench: binary and ternary words written through the periphery and searched
.include ../spice/ninta_row.spice
.include ../spice/ninta_sldrv.spice
.include ../spice/ninta_write.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/patterns/row_search_host.sp

* The always-on rail is not named vdd, because ngspice replaces a node named like a
* parameter from the 100th node of an instance line on, and the row's supply is its 100th.
Vsupply supply 0 {vdd}
Vlogic vlogic 0 {vdd}

* periphery inputs from sequencer output cells, entry 0 addressed
Xbuf_wl_en wl_en q_wl_en vlogic 0 sg13g2_buf_2
Vaddress q_address 0 0
Xbuf_a0 a0 q_address vlogic 0 sg13g2_buf_1
Xbuf_a1 a1 q_address vlogic 0 sg13g2_buf_1
Xbuf_a2 a2 q_address vlogic 0 sg13g2_buf_1
Xbuf_a3 a3 q_address vlogic 0 sg13g2_buf_1
Xbuf_d0 d0 q_d0 vlogic 0 sg13g2_buf_1
Xbuf_d1 d1 q_d1 vlogic 0 sg13g2_buf_1
Xbuf_d2 d2 q_d2 vlogic 0 sg13g2_buf_1
Xbuf_d3 d3 q_d3 vlogic 0 sg13g2_buf_1
Xbuf_d4 d4 q_d4 vlogic 0 sg13g2_buf_1
Xbuf_d5 d5 q_d5 vlogic 0 sg13g2_buf_1
Xbuf_d6 d6 q_d6 vlogic 0 sg13g2_buf_1
Xbuf_d7 d7 q_d7 vlogic 0 sg13g2_buf_1
Xbuf_d8 d8 q_d8 vlogic 0 sg13g2_buf_1
Xbuf_d9 d9 q_d9 vlogic 0 sg13g2_buf_1
Xbuf_d10 d10 q_d10 vlogic 0 sg13g2_buf_1
Xbuf_d11 d11 q_d11 vlogic 0 sg13g2_buf_1
Xbuf_d12 d12 q_d12 vlogic 0 sg13g2_buf_1
Xbuf_d13 d13 q_d13 vlogic 0 sg13g2_buf_1
Xbuf_d14 d14 q_d14 vlogic 0 sg13g2_buf_1
Xbuf_d15 d15 q_d15 vlogic 0 sg13g2_buf_1
Xbuf_mask0 mask0 q_mask0 vlogic 0 sg13g2_buf_1
Xbuf_mask1 mask1 q_mask1 vlogic 0 sg13g2_buf_1
Xbuf_mask2 mask2 q_mask2 vlogic 0 sg13g2_buf_1
Xbuf_mask3 mask3 q_mask3 vlogic 0 sg13g2_buf_1
Xbuf_mask4 mask4 q_mask4 vlogic 0 sg13g2_buf_1
Xbuf_mask5 mask5 q_mask5 vlogic 0 sg13g2_buf_1
Xbuf_mask6 mask6 q_mask6 vlogic 0 sg13g2_buf_1
Xbuf_mask7 mask7 q_mask7 vlogic 0 sg13g2_buf_1
Xbuf_mask8 mask8 q_mask8 vlogic 0 sg13g2_buf_1
Xbuf_mask9 mask9 q_mask9 vlogic 0 sg13g2_buf_1
Xbuf_mask10 mask10 q_mask10 vlogic 0 sg13g2_buf_1
Xbuf_mask11 mask11 q_mask11 vlogic 0 sg13g2_buf_1
Xbuf_mask12 mask12 q_mask12 vlogic 0 sg13g2_buf_1
Xbuf_mask13 mask13 q_mask13 vlogic 0 sg13g2_buf_1
Xbuf_mask14 mask14 q_mask14 vlogic 0 sg13g2_buf_1
Xbuf_mask15 mask15 q_mask15 vlogic 0 sg13g2_buf_1

* hold the wordline clamps off as ninta_power does once pg is high
Vclamp q_clamp 0 0
Xbuf_clamp clamp q_clamp supply 0 sg13g2_buf_2

* eval from a sequencer output cell, loaded with the other 15 match-line blocks,
* each 3.3 fF of extracted eval wire and about 3 fF of gate
Xbuf_eval eval q_eval vlogic 0 sg13g2_buf_8
Cother eval 0 95f

* feed the drivers and the write block from periphery header slices
Xheader0 0 vddv supply 0 ninta_header
Xheader1 0 vddv supply 0 ninta_header
Xheader2 0 vddv supply 0 ninta_header
Xheader3 0 vddv supply 0 ninta_header
Xheader4 0 vddv supply 0 ninta_header
Xheader5 0 vddv supply 0 ninta_header
Xheader6 0 vddv supply 0 ninta_header
Xheader7 0 vddv supply 0 ninta_header

* drive the search lines, each loaded by 15 more rows of 1.9 fF extracted wire and 0.8 fF of gate
Xbuf_k0 k0 q_k0 vlogic 0 sg13g2_buf_1
Xsldrv0 k0 eval sl1_0 sl0_0 vddv supply 0 ninta_sldrv
Cl1_0 sl1_0 0 40f
Cl0_0 sl0_0 0 40f
Xbuf_k1 k1 q_k1 vlogic 0 sg13g2_buf_1
Xsldrv1 k1 eval sl1_1 sl0_1 vddv supply 0 ninta_sldrv
Cl1_1 sl1_1 0 40f
Cl0_1 sl0_1 0 40f
Xbuf_k2 k2 q_k2 vlogic 0 sg13g2_buf_1
Xsldrv2 k2 eval sl1_2 sl0_2 vddv supply 0 ninta_sldrv
Cl1_2 sl1_2 0 40f
Cl0_2 sl0_2 0 40f
Xbuf_k3 k3 q_k3 vlogic 0 sg13g2_buf_1
Xsldrv3 k3 eval sl1_3 sl0_3 vddv supply 0 ninta_sldrv
Cl1_3 sl1_3 0 40f
Cl0_3 sl0_3 0 40f
Xbuf_k4 k4 q_k4 vlogic 0 sg13g2_buf_1
Xsldrv4 k4 eval sl1_4 sl0_4 vddv supply 0 ninta_sldrv
Cl1_4 sl1_4 0 40f
Cl0_4 sl0_4 0 40f
Xbuf_k5 k5 q_k5 vlogic 0 sg13g2_buf_1
Xsldrv5 k5 eval sl1_5 sl0_5 vddv supply 0 ninta_sldrv
Cl1_5 sl1_5 0 40f
Cl0_5 sl0_5 0 40f
Xbuf_k6 k6 q_k6 vlogic 0 sg13g2_buf_1
Xsldrv6 k6 eval sl1_6 sl0_6 vddv supply 0 ninta_sldrv
Cl1_6 sl1_6 0 40f
Cl0_6 sl0_6 0 40f
Xbuf_k7 k7 q_k7 vlogic 0 sg13g2_buf_1
Xsldrv7 k7 eval sl1_7 sl0_7 vddv supply 0 ninta_sldrv
Cl1_7 sl1_7 0 40f
Cl0_7 sl0_7 0 40f
Xbuf_k8 k8 q_k8 vlogic 0 sg13g2_buf_1
Xsldrv8 k8 eval sl1_8 sl0_8 vddv supply 0 ninta_sldrv
Cl1_8 sl1_8 0 40f
Cl0_8 sl0_8 0 40f
Xbuf_k9 k9 q_k9 vlogic 0 sg13g2_buf_1
Xsldrv9 k9 eval sl1_9 sl0_9 vddv supply 0 ninta_sldrv
Cl1_9 sl1_9 0 40f
Cl0_9 sl0_9 0 40f
Xbuf_k10 k10 q_k10 vlogic 0 sg13g2_buf_1
Xsldrv10 k10 eval sl1_10 sl0_10 vddv supply 0 ninta_sldrv
Cl1_10 sl1_10 0 40f
Cl0_10 sl0_10 0 40f
Xbuf_k11 k11 q_k11 vlogic 0 sg13g2_buf_1
Xsldrv11 k11 eval sl1_11 sl0_11 vddv supply 0 ninta_sldrv
Cl1_11 sl1_11 0 40f
Cl0_11 sl0_11 0 40f
Xbuf_k12 k12 q_k12 vlogic 0 sg13g2_buf_1
Xsldrv12 k12 eval sl1_12 sl0_12 vddv supply 0 ninta_sldrv
Cl1_12 sl1_12 0 40f
Cl0_12 sl0_12 0 40f
Xbuf_k13 k13 q_k13 vlogic 0 sg13g2_buf_1
Xsldrv13 k13 eval sl1_13 sl0_13 vddv supply 0 ninta_sldrv
Cl1_13 sl1_13 0 40f
Cl0_13 sl0_13 0 40f
Xbuf_k14 k14 q_k14 vlogic 0 sg13g2_buf_1
Xsldrv14 k14 eval sl1_14 sl0_14 vddv supply 0 ninta_sldrv
Cl1_14 sl1_14 0 40f
Cl0_14 sl0_14 0 40f
Xbuf_k15 k15 q_k15 vlogic 0 sg13g2_buf_1
Xsldrv15 k15 eval sl1_15 sl0_15 vddv supply 0 ninta_sldrv
Cl1_15 sl1_15 0 40f
Cl0_15 sl0_15 0 40f

* write block, entry 0 on the row under test
Xwrite wl_en a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 mask0 mask1
+ mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15
+ clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blx0 blx1 blx2
+ blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2
+ blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0
+ bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0
+ blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14
+ blyb15 vddv supply 0 ninta_write

* the 15 other entries, never written, with their wordlines held low by the write block
* Each wordline carries 41.5 fF of extracted wire and 64 access gates, each bitline 15
* extracted segments of 2.0 to 3.0 fF, and the access devices are lumped on each bitline.
Cwl1 wl1 0 55f
Cwl2 wl2 0 55f
Cwl3 wl3 0 55f
Cwl4 wl4 0 55f
Cwl5 wl5 0 55f
Cwl6 wl6 0 55f
Cwl7 wl7 0 55f
Cwl8 wl8 0 55f
Cwl9 wl9 0 55f
Cwl10 wl10 0 55f
Cwl11 wl11 0 55f
Cwl12 wl12 0 55f
Cwl13 wl13 0 55f
Cwl14 wl14 0 55f
Cwl15 wl15 0 55f
XMLX0 blx0 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB0 blxb0 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY0 bly0 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB0 blyb0 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX1 blx1 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB1 blxb1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY1 bly1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB1 blyb1 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX2 blx2 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB2 blxb2 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY2 bly2 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB2 blyb2 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX3 blx3 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB3 blxb3 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY3 bly3 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB3 blyb3 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX4 blx4 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB4 blxb4 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY4 bly4 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB4 blyb4 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX5 blx5 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB5 blxb5 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY5 bly5 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB5 blyb5 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX6 blx6 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB6 blxb6 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY6 bly6 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB6 blyb6 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX7 blx7 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB7 blxb7 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY7 bly7 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB7 blyb7 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX8 blx8 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB8 blxb8 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY8 bly8 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB8 blyb8 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX9 blx9 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB9 blxb9 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY9 bly9 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB9 blyb9 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX10 blx10 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB10 blxb10 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY10 bly10 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB10 blyb10 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX11 blx11 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB11 blxb11 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY11 bly11 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB11 blyb11 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX12 blx12 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB12 blxb12 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY12 bly12 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB12 blyb12 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX13 blx13 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB13 blxb13 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY13 bly13 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB13 blyb13 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX14 blx14 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB14 blxb14 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY14 bly14 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB14 blyb14 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLX15 blx15 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLXB15 blxb15 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLY15 bly15 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
XMLYB15 blyb15 0 supply 0 sg13_lv_nmos w=0.15u l=0.13u m=15
Cbl0 blx0 0 38f
Cblb0 blxb0 0 38f
Cby0 bly0 0 38f
Cbyb0 blyb0 0 38f
Cbl1 blx1 0 38f
Cblb1 blxb1 0 38f
Cby1 bly1 0 38f
Cbyb1 blyb1 0 38f
Cbl2 blx2 0 38f
Cblb2 blxb2 0 38f
Cby2 bly2 0 38f
Cbyb2 blyb2 0 38f
Cbl3 blx3 0 38f
Cblb3 blxb3 0 38f
Cby3 bly3 0 38f
Cbyb3 blyb3 0 38f
Cbl4 blx4 0 38f
Cblb4 blxb4 0 38f
Cby4 bly4 0 38f
Cbyb4 blyb4 0 38f
Cbl5 blx5 0 38f
Cblb5 blxb5 0 38f
Cby5 bly5 0 38f
Cbyb5 blyb5 0 38f
Cbl6 blx6 0 38f
Cblb6 blxb6 0 38f
Cby6 bly6 0 38f
Cbyb6 blyb6 0 38f
Cbl7 blx7 0 38f
Cblb7 blxb7 0 38f
Cby7 bly7 0 38f
Cbyb7 blyb7 0 38f
Cbl8 blx8 0 38f
Cblb8 blxb8 0 38f
Cby8 bly8 0 38f
Cbyb8 blyb8 0 38f
Cbl9 blx9 0 38f
Cblb9 blxb9 0 38f
Cby9 bly9 0 38f
Cbyb9 blyb9 0 38f
Cbl10 blx10 0 38f
Cblb10 blxb10 0 38f
Cby10 bly10 0 38f
Cbyb10 blyb10 0 38f
Cbl11 blx11 0 38f
Cblb11 blxb11 0 38f
Cby11 bly11 0 38f
Cbyb11 blyb11 0 38f
Cbl12 blx12 0 38f
Cblb12 blxb12 0 38f
Cby12 bly12 0 38f
Cbyb12 blyb12 0 38f
Cbl13 blx13 0 38f
Cblb13 blxb13 0 38f
Cby13 bly13 0 38f
Cbyb13 blyb13 0 38f
Cbl14 blx14 0 38f
Cblb14 blxb14 0 38f
Cby14 bly14 0 38f
Cbyb14 blyb14 0 38f
Cbl15 blx15 0 38f
Cblb15 blxb15 0 38f
Cby15 bly15 0 38f
Cbyb15 blyb15 0 38f

* row under test, awake
Xrow wl0 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval 0 match supply vddv 0 ninta_row

* Integrate with Gear at the default tolerance. This bench judges only which way each match
* output settles, and the block benches' reltol of 1e-4 nearly doubled its time.
.options method=gear noinit

.control
set wr_singlescale
set wr_vecnames
save v(eval) v(match) v(xrow.xcell0.x) v(xrow.xcell0.y) v(xrow.xcell3.x) v(xrow.xcell3.y)
+ v(xrow.xcell12.x) v(xrow.xcell12.y) v(xrow.xcell15.x) v(xrow.xcell15.y)
echo "running row search bench: one binary and five ternary words, 29 searches"
* A 1 ns step limit instead of 0.2 ns cut the run by a fifth with the same levels sampled
tran 10p 704n 0 1n
rusage time
wrdata row_search.dat v(eval) v(match) v(xrow.xcell0.x) v(xrow.xcell0.y) v(xrow.xcell3.x)
+ v(xrow.xcell3.y) v(xrow.xcell12.x) v(xrow.xcell12.y) v(xrow.xcell15.x) v(xrow.xcell15.y)
.endc
.end
