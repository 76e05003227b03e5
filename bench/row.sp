Ninta row bench: keeper ratio, discharge release and one-bit mismatch delay
.include ../spice/ninta_row.spice
.include ../spice/ninta_sldrv.spice
.include ../spice/ninta_header.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The always-on rail is not named vdd, because ngspice replaces a node named like a
* parameter from the 100th node of an instance line on, and the row's supply is its 100th.
Vsupply supply 0 {vdd}
Vlogic vlogic 0 {vdd}

* keeper against one branch with the line held at a swept level
Vline line 0 0
Vsense_eval sense_eval 0 {vdd}
Xsense line sense_eval sense_match supply supply 0 ninta_mlsa
Vbranch line branch 0
Xbranch supply 0 supply supply 0 0 supply branch supply supply 0 ninta_cell
.ic v(xbranch.x)=0 v(xbranch.xb)={vdd} v(xbranch.y)={vdd} v(xbranch.yb)=0

* eval and key from sequencer output cells
Veval q_eval 0 pulse(0 {vdd} 3n 0.1n 0.1n 9.9n 20n)
Xbuf_eval eval q_eval vlogic 0 sg13g2_buf_8
* the other 15 match-line blocks, each 2.9 fF of extracted eval wire and about 3 fF of gate
Cother eval 0 89f
Vk0 q_k0 0 0
Xbuf_k0 k0 q_k0 vlogic 0 sg13g2_buf_1
Vk1 q_k1 0 0
Xbuf_k1 k1 q_k1 vlogic 0 sg13g2_buf_1
Vk2 q_k2 0 0
Xbuf_k2 k2 q_k2 vlogic 0 sg13g2_buf_1
Vk3 q_k3 0 0
Xbuf_k3 k3 q_k3 vlogic 0 sg13g2_buf_1
Vk4 q_k4 0 0
Xbuf_k4 k4 q_k4 vlogic 0 sg13g2_buf_1
Vk5 q_k5 0 0
Xbuf_k5 k5 q_k5 vlogic 0 sg13g2_buf_1
Vk6 q_k6 0 0
Xbuf_k6 k6 q_k6 vlogic 0 sg13g2_buf_1
Vk7 q_k7 0 0
Xbuf_k7 k7 q_k7 vlogic 0 sg13g2_buf_1
Vk8 q_k8 0 0
Xbuf_k8 k8 q_k8 vlogic 0 sg13g2_buf_1
Vk9 q_k9 0 0
Xbuf_k9 k9 q_k9 vlogic 0 sg13g2_buf_1
Vk10 q_k10 0 0
Xbuf_k10 k10 q_k10 vlogic 0 sg13g2_buf_1
Vk11 q_k11 0 0
Xbuf_k11 k11 q_k11 vlogic 0 sg13g2_buf_1
Vk12 q_k12 0 0
Xbuf_k12 k12 q_k12 vlogic 0 sg13g2_buf_1
Vk13 q_k13 0 0
Xbuf_k13 k13 q_k13 vlogic 0 sg13g2_buf_1
Vk14 q_k14 0 0
Xbuf_k14 k14 q_k14 vlogic 0 sg13g2_buf_1
Vk15 q_k15 0 {vdd}
Xbuf_k15 k15 q_k15 vlogic 0 sg13g2_buf_1

* search-line drivers, each line also loaded by 15 more rows of 1.2 fF extracted wire and 0.8 fF of gate
* the periphery header slices of the macro feed the drivers
Xheader0 0 vddv supply 0 ninta_header
Xheader1 0 vddv supply 0 ninta_header
Xheader2 0 vddv supply 0 ninta_header
Xheader3 0 vddv supply 0 ninta_header
Xheader4 0 vddv supply 0 ninta_header
Xheader5 0 vddv supply 0 ninta_header
Xheader6 0 vddv supply 0 ninta_header
Xheader7 0 vddv supply 0 ninta_header
Xsldrv0 k0 eval sl1_0 sl0_0 vddv supply 0 ninta_sldrv
Cl1_0 sl1_0 0 30f
Cl0_0 sl0_0 0 30f
Xsldrv1 k1 eval sl1_1 sl0_1 vddv supply 0 ninta_sldrv
Cl1_1 sl1_1 0 30f
Cl0_1 sl0_1 0 30f
Xsldrv2 k2 eval sl1_2 sl0_2 vddv supply 0 ninta_sldrv
Cl1_2 sl1_2 0 30f
Cl0_2 sl0_2 0 30f
Xsldrv3 k3 eval sl1_3 sl0_3 vddv supply 0 ninta_sldrv
Cl1_3 sl1_3 0 30f
Cl0_3 sl0_3 0 30f
Xsldrv4 k4 eval sl1_4 sl0_4 vddv supply 0 ninta_sldrv
Cl1_4 sl1_4 0 30f
Cl0_4 sl0_4 0 30f
Xsldrv5 k5 eval sl1_5 sl0_5 vddv supply 0 ninta_sldrv
Cl1_5 sl1_5 0 30f
Cl0_5 sl0_5 0 30f
Xsldrv6 k6 eval sl1_6 sl0_6 vddv supply 0 ninta_sldrv
Cl1_6 sl1_6 0 30f
Cl0_6 sl0_6 0 30f
Xsldrv7 k7 eval sl1_7 sl0_7 vddv supply 0 ninta_sldrv
Cl1_7 sl1_7 0 30f
Cl0_7 sl0_7 0 30f
Xsldrv8 k8 eval sl1_8 sl0_8 vddv supply 0 ninta_sldrv
Cl1_8 sl1_8 0 30f
Cl0_8 sl0_8 0 30f
Xsldrv9 k9 eval sl1_9 sl0_9 vddv supply 0 ninta_sldrv
Cl1_9 sl1_9 0 30f
Cl0_9 sl0_9 0 30f
Xsldrv10 k10 eval sl1_10 sl0_10 vddv supply 0 ninta_sldrv
Cl1_10 sl1_10 0 30f
Cl0_10 sl0_10 0 30f
Xsldrv11 k11 eval sl1_11 sl0_11 vddv supply 0 ninta_sldrv
Cl1_11 sl1_11 0 30f
Cl0_11 sl0_11 0 30f
Xsldrv12 k12 eval sl1_12 sl0_12 vddv supply 0 ninta_sldrv
Cl1_12 sl1_12 0 30f
Cl0_12 sl0_12 0 30f
Xsldrv13 k13 eval sl1_13 sl0_13 vddv supply 0 ninta_sldrv
Cl1_13 sl1_13 0 30f
Cl0_13 sl0_13 0 30f
Xsldrv14 k14 eval sl1_14 sl0_14 vddv supply 0 ninta_sldrv
Cl1_14 sl1_14 0 30f
Cl0_14 sl0_14 0 30f
Xsldrv15 k15 eval sl1_15 sl0_15 vddv supply 0 ninta_sldrv
Cl1_15 sl1_15 0 30f
Cl0_15 sl0_15 0 30f

* the row holds binary zeros (X=0, Y=1), its bitlines at the stored levels, and key 8000
* mismatches bit 15 alone
Xrow 0 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ supply supply supply supply supply supply supply supply
+ supply supply supply supply supply supply supply supply
+ supply supply supply supply supply supply supply supply
+ supply supply supply supply supply supply supply supply
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eval 0 match supply vddv 0 ninta_row
.ic v(xrow.xcell0.x)=0 v(xrow.xcell0.xb)={vdd} v(xrow.xcell0.y)={vdd} v(xrow.xcell0.yb)=0 v(xrow.xcell1.x)=0 v(xrow.xcell1.xb)={vdd} v(xrow.xcell1.y)={vdd} v(xrow.xcell1.yb)=0 v(xrow.xcell2.x)=0 v(xrow.xcell2.xb)={vdd} v(xrow.xcell2.y)={vdd} v(xrow.xcell2.yb)=0 v(xrow.xcell3.x)=0 v(xrow.xcell3.xb)={vdd} v(xrow.xcell3.y)={vdd} v(xrow.xcell3.yb)=0
.ic v(xrow.xcell4.x)=0 v(xrow.xcell4.xb)={vdd} v(xrow.xcell4.y)={vdd} v(xrow.xcell4.yb)=0 v(xrow.xcell5.x)=0 v(xrow.xcell5.xb)={vdd} v(xrow.xcell5.y)={vdd} v(xrow.xcell5.yb)=0 v(xrow.xcell6.x)=0 v(xrow.xcell6.xb)={vdd} v(xrow.xcell6.y)={vdd} v(xrow.xcell6.yb)=0 v(xrow.xcell7.x)=0 v(xrow.xcell7.xb)={vdd} v(xrow.xcell7.y)={vdd} v(xrow.xcell7.yb)=0
.ic v(xrow.xcell8.x)=0 v(xrow.xcell8.xb)={vdd} v(xrow.xcell8.y)={vdd} v(xrow.xcell8.yb)=0 v(xrow.xcell9.x)=0 v(xrow.xcell9.xb)={vdd} v(xrow.xcell9.y)={vdd} v(xrow.xcell9.yb)=0 v(xrow.xcell10.x)=0 v(xrow.xcell10.xb)={vdd} v(xrow.xcell10.y)={vdd} v(xrow.xcell10.yb)=0 v(xrow.xcell11.x)=0 v(xrow.xcell11.xb)={vdd} v(xrow.xcell11.y)={vdd} v(xrow.xcell11.yb)=0
.ic v(xrow.xcell12.x)=0 v(xrow.xcell12.xb)={vdd} v(xrow.xcell12.y)={vdd} v(xrow.xcell12.yb)=0 v(xrow.xcell13.x)=0 v(xrow.xcell13.xb)={vdd} v(xrow.xcell13.y)={vdd} v(xrow.xcell13.yb)=0 v(xrow.xcell14.x)=0 v(xrow.xcell14.xb)={vdd} v(xrow.xcell14.y)={vdd} v(xrow.xcell14.yb)=0 v(xrow.xcell15.x)=0 v(xrow.xcell15.xb)={vdd} v(xrow.xcell15.y)={vdd} v(xrow.xcell15.yb)=0

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(supply)
let half = supply / 2
set supply = $&supply
set half = $&half
let sweep_start = supply / 4
let sweep_stop = 3 * supply / 4
set sweep_start = $&sweep_start
set sweep_stop = $&sweep_stop

* find the sense trip and the keeper and branch currents there
* Steps of 5 mV read the keeper ratio 1.3% high against 2 mV at tt, and take a third of
* the time of the sweep, which every mismatch sample repeats. Each point solves the whole
* deck, so the sweep covers only the middle half of the supply, where the trip lies.
dc Vline $sweep_start $sweep_stop 5m
let keeper = -(i(vline) + i(vbranch))
let branch = -i(vbranch)
meas dc trip when v(xsense.s)=$half
meas dc keeper_trip find keeper when v(xsense.s)=$half
meas dc branch_trip find branch when v(xsense.s)=$half
let trip_frac = trip / $supply
let keeper_ratio = keeper_trip / branch_trip
echo "trip_frac = $&trip_frac"
echo "keeper_ratio = $&keeper_ratio"

* one search with a single mismatched bit
tran 10p 19n 0 0.2n
rusage time
wrdata row.dat v(eval) v(match) v(xrow.xmlsa.dis) v(sl1_0) v(sl0_0) v(sl1_1) v(sl0_1) v(sl1_2) v(sl0_2) v(sl1_3) v(sl0_3) v(sl1_4) v(sl0_4) v(sl1_5) v(sl0_5) v(sl1_6) v(sl0_6) v(sl1_7) v(sl0_7) v(sl1_8) v(sl0_8) v(sl1_9) v(sl0_9) v(sl1_10) v(sl0_10) v(sl1_11) v(sl0_11) v(sl1_12) v(sl0_12) v(sl1_13) v(sl0_13) v(sl1_14) v(sl0_14) v(sl1_15) v(sl0_15)
.endc
.end
