Ninta row search bench: one write through the periphery, then the word and its 16 one-bit flips
.include ../spice/ninta_row.spice
.include ../spice/ninta_sldrv.spice
.include ../spice/ninta_write.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* reduce an entry that is never written to its access devices and wire
* The wire loads are those of the extracted row: 21 fF of wordline and 1.3 fF of each bitline.
.subckt entry_load wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd vss
XMA0 bl0 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB0 blb0 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA1 bl1 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB1 blb1 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA2 bl2 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB2 blb2 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA3 bl3 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB3 blb3 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA4 bl4 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB4 blb4 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA5 bl5 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB5 blb5 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA6 bl6 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB6 blb6 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA7 bl7 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB7 blb7 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA8 bl8 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB8 blb8 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA9 bl9 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB9 blb9 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA10 bl10 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB10 blb10 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA11 bl11 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB11 blb11 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA12 bl12 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB12 blb12 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA13 bl13 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB13 blb13 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA14 bl14 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB14 blb14 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMA15 bl15 wl vdd vss sg13_lv_nmos w=0.15u l=0.13u
XMB15 blb15 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
Cwl wl vss 21f
Cbl0 bl0 vss 1.3f
Cblb0 blb0 vss 1.3f
Cbl1 bl1 vss 1.3f
Cblb1 blb1 vss 1.3f
Cbl2 bl2 vss 1.3f
Cblb2 blb2 vss 1.3f
Cbl3 bl3 vss 1.3f
Cblb3 blb3 vss 1.3f
Cbl4 bl4 vss 1.3f
Cblb4 blb4 vss 1.3f
Cbl5 bl5 vss 1.3f
Cblb5 blb5 vss 1.3f
Cbl6 bl6 vss 1.3f
Cblb6 blb6 vss 1.3f
Cbl7 bl7 vss 1.3f
Cblb7 blb7 vss 1.3f
Cbl8 bl8 vss 1.3f
Cblb8 blb8 vss 1.3f
Cbl9 bl9 vss 1.3f
Cblb9 blb9 vss 1.3f
Cbl10 bl10 vss 1.3f
Cblb10 blb10 vss 1.3f
Cbl11 bl11 vss 1.3f
Cblb11 blb11 vss 1.3f
Cbl12 bl12 vss 1.3f
Cblb12 blb12 vss 1.3f
Cbl13 bl13 vss 1.3f
Cblb13 blb13 vss 1.3f
Cbl14 bl14 vss 1.3f
Cblb14 blb14 vss 1.3f
Cbl15 bl15 vss 1.3f
Cblb15 blb15 vss 1.3f
.ends entry_load

Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* write 5a3c to entry 0, the data switching from its complement at 1 ns and wl_en high in phase 2
Vwl_en q_wl_en 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
Xbuf_wl_en wl_en q_wl_en vlogic 0 sg13g2_buf_2
Vaddress q_address 0 0
Xbuf_a0 a0 q_address vlogic 0 sg13g2_buf_1
Xbuf_a1 a1 q_address vlogic 0 sg13g2_buf_1
Xbuf_a2 a2 q_address vlogic 0 sg13g2_buf_1
Xbuf_a3 a3 q_address vlogic 0 sg13g2_buf_1
Vset q_set 0 pwl(0 0 1n 0 1.1n {vdd})
Vclear q_clear 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Xbuf_d0 d0 q_clear vlogic 0 sg13g2_buf_1
Xbuf_d1 d1 q_clear vlogic 0 sg13g2_buf_1
Xbuf_d2 d2 q_set vlogic 0 sg13g2_buf_1
Xbuf_d3 d3 q_set vlogic 0 sg13g2_buf_1
Xbuf_d4 d4 q_set vlogic 0 sg13g2_buf_1
Xbuf_d5 d5 q_set vlogic 0 sg13g2_buf_1
Xbuf_d6 d6 q_clear vlogic 0 sg13g2_buf_1
Xbuf_d7 d7 q_clear vlogic 0 sg13g2_buf_1
Xbuf_d8 d8 q_clear vlogic 0 sg13g2_buf_1
Xbuf_d9 d9 q_set vlogic 0 sg13g2_buf_1
Xbuf_d10 d10 q_clear vlogic 0 sg13g2_buf_1
Xbuf_d11 d11 q_set vlogic 0 sg13g2_buf_1
Xbuf_d12 d12 q_set vlogic 0 sg13g2_buf_1
Xbuf_d13 d13 q_clear vlogic 0 sg13g2_buf_1
Xbuf_d14 d14 q_set vlogic 0 sg13g2_buf_1
Xbuf_d15 d15 q_clear vlogic 0 sg13g2_buf_1

* hold the wordline clamps off as ninta_power does once pg is high
Vclamp q_clamp 0 0
Xbuf_clamp clamp q_clamp vdd 0 sg13g2_buf_2

* drive eval from a sequencer output cell, high in phase 2 of cycles 2 to 18
Veval q_eval 0 pulse(0 {vdd} 50n 0.1n 0.1n 9.9n 20n)
Xbuf_eval eval q_eval vlogic 0 sg13g2_buf_8
* load eval with the other 15 match-line blocks, each 2.9 fF of extracted eval wire and about 3 fF of gate
Cother eval 0 89f

* search 5a3c in cycle 2, then flip bit n in cycle n + 3
* Keys move 1 ns after the clock edge, when eval is already low.
Vk0 q_k0 0 pwl(0 0 61n 0 61.1n {vdd} 81n {vdd} 81.1n 0)
Xbuf_k0 k0 q_k0 vlogic 0 sg13g2_buf_1
Vk1 q_k1 0 pwl(0 0 81n 0 81.1n {vdd} 101n {vdd} 101.1n 0)
Xbuf_k1 k1 q_k1 vlogic 0 sg13g2_buf_1
Vk2 q_k2 0 pwl(0 {vdd} 101n {vdd} 101.1n 0 121n 0 121.1n {vdd})
Xbuf_k2 k2 q_k2 vlogic 0 sg13g2_buf_1
Vk3 q_k3 0 pwl(0 {vdd} 121n {vdd} 121.1n 0 141n 0 141.1n {vdd})
Xbuf_k3 k3 q_k3 vlogic 0 sg13g2_buf_1
Vk4 q_k4 0 pwl(0 {vdd} 141n {vdd} 141.1n 0 161n 0 161.1n {vdd})
Xbuf_k4 k4 q_k4 vlogic 0 sg13g2_buf_1
Vk5 q_k5 0 pwl(0 {vdd} 161n {vdd} 161.1n 0 181n 0 181.1n {vdd})
Xbuf_k5 k5 q_k5 vlogic 0 sg13g2_buf_1
Vk6 q_k6 0 pwl(0 0 181n 0 181.1n {vdd} 201n {vdd} 201.1n 0)
Xbuf_k6 k6 q_k6 vlogic 0 sg13g2_buf_1
Vk7 q_k7 0 pwl(0 0 201n 0 201.1n {vdd} 221n {vdd} 221.1n 0)
Xbuf_k7 k7 q_k7 vlogic 0 sg13g2_buf_1
Vk8 q_k8 0 pwl(0 0 221n 0 221.1n {vdd} 241n {vdd} 241.1n 0)
Xbuf_k8 k8 q_k8 vlogic 0 sg13g2_buf_1
Vk9 q_k9 0 pwl(0 {vdd} 241n {vdd} 241.1n 0 261n 0 261.1n {vdd})
Xbuf_k9 k9 q_k9 vlogic 0 sg13g2_buf_1
Vk10 q_k10 0 pwl(0 0 261n 0 261.1n {vdd} 281n {vdd} 281.1n 0)
Xbuf_k10 k10 q_k10 vlogic 0 sg13g2_buf_1
Vk11 q_k11 0 pwl(0 {vdd} 281n {vdd} 281.1n 0 301n 0 301.1n {vdd})
Xbuf_k11 k11 q_k11 vlogic 0 sg13g2_buf_1
Vk12 q_k12 0 pwl(0 {vdd} 301n {vdd} 301.1n 0 321n 0 321.1n {vdd})
Xbuf_k12 k12 q_k12 vlogic 0 sg13g2_buf_1
Vk13 q_k13 0 pwl(0 0 321n 0 321.1n {vdd} 341n {vdd} 341.1n 0)
Xbuf_k13 k13 q_k13 vlogic 0 sg13g2_buf_1
Vk14 q_k14 0 pwl(0 {vdd} 341n {vdd} 341.1n 0 361n 0 361.1n {vdd})
Xbuf_k14 k14 q_k14 vlogic 0 sg13g2_buf_1
Vk15 q_k15 0 pwl(0 0 361n 0 361.1n {vdd} 381n {vdd} 381.1n 0)
Xbuf_k15 k15 q_k15 vlogic 0 sg13g2_buf_1

* feed the drivers and the write block from periphery header slices
Xheader0 0 vddv vdd 0 ninta_header
Xheader1 0 vddv vdd 0 ninta_header
Xheader2 0 vddv vdd 0 ninta_header
Xheader3 0 vddv vdd 0 ninta_header
Xheader4 0 vddv vdd 0 ninta_header
Xheader5 0 vddv vdd 0 ninta_header
Xheader6 0 vddv vdd 0 ninta_header
Xheader7 0 vddv vdd 0 ninta_header

* drive the search lines, each loaded by 15 more rows of 1.2 fF extracted wire and 0.8 fF of gate
Xsldrv0 k0 eval sl1_0 sl0_0 vddv vdd 0 ninta_sldrv
Cl1_0 sl1_0 0 30f
Cl0_0 sl0_0 0 30f
Xsldrv1 k1 eval sl1_1 sl0_1 vddv vdd 0 ninta_sldrv
Cl1_1 sl1_1 0 30f
Cl0_1 sl0_1 0 30f
Xsldrv2 k2 eval sl1_2 sl0_2 vddv vdd 0 ninta_sldrv
Cl1_2 sl1_2 0 30f
Cl0_2 sl0_2 0 30f
Xsldrv3 k3 eval sl1_3 sl0_3 vddv vdd 0 ninta_sldrv
Cl1_3 sl1_3 0 30f
Cl0_3 sl0_3 0 30f
Xsldrv4 k4 eval sl1_4 sl0_4 vddv vdd 0 ninta_sldrv
Cl1_4 sl1_4 0 30f
Cl0_4 sl0_4 0 30f
Xsldrv5 k5 eval sl1_5 sl0_5 vddv vdd 0 ninta_sldrv
Cl1_5 sl1_5 0 30f
Cl0_5 sl0_5 0 30f
Xsldrv6 k6 eval sl1_6 sl0_6 vddv vdd 0 ninta_sldrv
Cl1_6 sl1_6 0 30f
Cl0_6 sl0_6 0 30f
Xsldrv7 k7 eval sl1_7 sl0_7 vddv vdd 0 ninta_sldrv
Cl1_7 sl1_7 0 30f
Cl0_7 sl0_7 0 30f
Xsldrv8 k8 eval sl1_8 sl0_8 vddv vdd 0 ninta_sldrv
Cl1_8 sl1_8 0 30f
Cl0_8 sl0_8 0 30f
Xsldrv9 k9 eval sl1_9 sl0_9 vddv vdd 0 ninta_sldrv
Cl1_9 sl1_9 0 30f
Cl0_9 sl0_9 0 30f
Xsldrv10 k10 eval sl1_10 sl0_10 vddv vdd 0 ninta_sldrv
Cl1_10 sl1_10 0 30f
Cl0_10 sl0_10 0 30f
Xsldrv11 k11 eval sl1_11 sl0_11 vddv vdd 0 ninta_sldrv
Cl1_11 sl1_11 0 30f
Cl0_11 sl0_11 0 30f
Xsldrv12 k12 eval sl1_12 sl0_12 vddv vdd 0 ninta_sldrv
Cl1_12 sl1_12 0 30f
Cl0_12 sl0_12 0 30f
Xsldrv13 k13 eval sl1_13 sl0_13 vddv vdd 0 ninta_sldrv
Cl1_13 sl1_13 0 30f
Cl0_13 sl0_13 0 30f
Xsldrv14 k14 eval sl1_14 sl0_14 vddv vdd 0 ninta_sldrv
Cl1_14 sl1_14 0 30f
Cl0_14 sl0_14 0 30f
Xsldrv15 k15 eval sl1_15 sl0_15 vddv vdd 0 ninta_sldrv
Cl1_15 sl1_15 0 30f
Cl0_15 sl0_15 0 30f

* load the write periphery with the 15 other entries on its wordlines and bitlines
Xwrite wl_en a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vddv vdd 0 ninta_write
Xload1 wl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload2 wl2 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload3 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload4 wl4 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload5 wl5 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload6 wl6 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload7 wl7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload8 wl8 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload9 wl9 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload10 wl10 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload11 wl11 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload12 wl12 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload13 wl13 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload14 wl14 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xload15 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load

* connect the row under test, awake
Xrow wl0 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13 sl1_14 sl1_15
+ sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10 sl0_11 sl0_12 sl0_13 sl0_14 sl0_15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ eval 0 match vdd vddv 0 ninta_row

* start every latch in the complement of 5a3c
.ic v(xrow.xcell0.d)={vdd} v(xrow.xcell0.db)=0 v(xrow.xcell1.d)={vdd} v(xrow.xcell1.db)=0 v(xrow.xcell2.d)=0 v(xrow.xcell2.db)={vdd} v(xrow.xcell3.d)=0 v(xrow.xcell3.db)={vdd}
.ic v(xrow.xcell4.d)=0 v(xrow.xcell4.db)={vdd} v(xrow.xcell5.d)=0 v(xrow.xcell5.db)={vdd} v(xrow.xcell6.d)={vdd} v(xrow.xcell6.db)=0 v(xrow.xcell7.d)={vdd} v(xrow.xcell7.db)=0
.ic v(xrow.xcell8.d)={vdd} v(xrow.xcell8.db)=0 v(xrow.xcell9.d)=0 v(xrow.xcell9.db)={vdd} v(xrow.xcell10.d)={vdd} v(xrow.xcell10.db)=0 v(xrow.xcell11.d)=0 v(xrow.xcell11.db)={vdd}
.ic v(xrow.xcell12.d)=0 v(xrow.xcell12.db)={vdd} v(xrow.xcell13.d)={vdd} v(xrow.xcell13.db)=0 v(xrow.xcell14.d)=0 v(xrow.xcell14.db)={vdd} v(xrow.xcell15.d)={vdd} v(xrow.xcell15.db)=0

* Integrate with Gear at the default tolerance. This bench judges only which way each match
* output settles, and the block benches' reltol of 1e-4 nearly doubled its time.
.options method=gear noinit

.control
set wr_singlescale
set wr_vecnames
save v(eval) v(match) v(xrow.xcell0.d) v(xrow.xcell3.d) v(xrow.xcell12.d) v(xrow.xcell15.d)
echo "running row search bench: one write, then 17 searches"
tran 10p 384n 0 0.2n
rusage time
wrdata row_search.dat v(eval) v(match) v(xrow.xcell0.d) v(xrow.xcell3.d) v(xrow.xcell12.d) v(xrow.xcell15.d)
.endc
.end
