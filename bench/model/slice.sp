Ninta model bench, evaluation slice: two missed rows on their share of the gated rail
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* c_sl_row and c_eval_row, the load of one drawn row on a search line and on eval, are
* set by measure/model.py from pins.sp.
Vdd vdd 0 {vdd}

* gated rail of rows a and b, each with its own header slice, and one periphery slice
* Two rows, two drivers and three slices are an eighth of the array's rail, so the rail droops
* as the macro's does while the 15 missed rows rise. The slice's supply is metered.
Vslice slice_vdd 0 {vdd}
Xperiphery_header 0 rail slice_vdd 0 ninta_header

* eval from the sequencer's output cell
Veval q_eval 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.9n 40n)
Xbuf_eval eval q_eval vdd 0 sg13g2_buf_8
Ceval_rows eval 0 {13*c_eval_row}

* key 6c93: drivers 10 and 5 share the slice's rail and are metered, the rest sit on their own supply
Vother other_vddv 0 {vdd}
Vk0 k0 0 {vdd}
Vk1 k1 0 {vdd}
Vk2 k2 0 0
Vk3 k3 0 0
Vk4 k4 0 {vdd}
Vk5 k5 0 0
Vk6 k6 0 0
Vk7 k7 0 {vdd}
Vk8 k8 0 0
Vk9 k9 0 0
Vk10 k10 0 {vdd}
Vk11 k11 0 {vdd}
Vk12 k12 0 0
Vk13 k13 0 {vdd}
Vk14 k14 0 {vdd}
Vk15 k15 0 0
Xdrv0 k0 eval sl1_0 sl0_0 other_vddv vdd 0 ninta_sldrv
Xdrv1 k1 eval sl1_1 sl0_1 other_vddv vdd 0 ninta_sldrv
Xdrv2 k2 eval sl1_2 sl0_2 other_vddv vdd 0 ninta_sldrv
Xdrv3 k3 eval sl1_3 sl0_3 other_vddv vdd 0 ninta_sldrv
Xdrv4 k4 eval sl1_4 sl0_4 other_vddv vdd 0 ninta_sldrv
Vdrv5 rail drv5_vddv 0
Xdrv5 k5 eval sl1_5 sl0_5 drv5_vddv vdd 0 ninta_sldrv
Xdrv6 k6 eval sl1_6 sl0_6 other_vddv vdd 0 ninta_sldrv
Xdrv7 k7 eval sl1_7 sl0_7 other_vddv vdd 0 ninta_sldrv
Xdrv8 k8 eval sl1_8 sl0_8 other_vddv vdd 0 ninta_sldrv
Xdrv9 k9 eval sl1_9 sl0_9 other_vddv vdd 0 ninta_sldrv
Vdrv10 rail drv10_vddv 0
Xdrv10 k10 eval sl1_10 sl0_10 drv10_vddv vdd 0 ninta_sldrv
Xdrv11 k11 eval sl1_11 sl0_11 other_vddv vdd 0 ninta_sldrv
Xdrv12 k12 eval sl1_12 sl0_12 other_vddv vdd 0 ninta_sldrv
Xdrv13 k13 eval sl1_13 sl0_13 other_vddv vdd 0 ninta_sldrv
Xdrv14 k14 eval sl1_14 sl0_14 other_vddv vdd 0 ninta_sldrv
Xdrv15 k15 eval sl1_15 sl0_15 other_vddv vdd 0 ninta_sldrv

* the 13 rows that are not simulated, on every search line
Csl1_0 sl1_0 0 {13*c_sl_row}
Csl0_0 sl0_0 0 {13*c_sl_row}
Csl1_1 sl1_1 0 {13*c_sl_row}
Csl0_1 sl0_1 0 {13*c_sl_row}
Csl1_2 sl1_2 0 {13*c_sl_row}
Csl0_2 sl0_2 0 {13*c_sl_row}
Csl1_3 sl1_3 0 {13*c_sl_row}
Csl0_3 sl0_3 0 {13*c_sl_row}
Csl1_4 sl1_4 0 {13*c_sl_row}
Csl0_4 sl0_4 0 {13*c_sl_row}
Csl1_5 sl1_5 0 {13*c_sl_row}
Csl0_5 sl0_5 0 {13*c_sl_row}
Csl1_6 sl1_6 0 {13*c_sl_row}
Csl0_6 sl0_6 0 {13*c_sl_row}
Csl1_7 sl1_7 0 {13*c_sl_row}
Csl0_7 sl0_7 0 {13*c_sl_row}
Csl1_8 sl1_8 0 {13*c_sl_row}
Csl0_8 sl0_8 0 {13*c_sl_row}
Csl1_9 sl1_9 0 {13*c_sl_row}
Csl0_9 sl0_9 0 {13*c_sl_row}
Csl1_10 sl1_10 0 {13*c_sl_row}
Csl0_10 sl0_10 0 {13*c_sl_row}
Csl1_11 sl1_11 0 {13*c_sl_row}
Csl0_11 sl0_11 0 {13*c_sl_row}
Csl1_12 sl1_12 0 {13*c_sl_row}
Csl0_12 sl0_12 0 {13*c_sl_row}
Csl1_13 sl1_13 0 {13*c_sl_row}
Csl0_13 sl0_13 0 {13*c_sl_row}
Csl1_14 sl1_14 0 {13*c_sl_row}
Csl0_14 sl0_14 0 {13*c_sl_row}
Csl1_15 sl1_15 0 {13*c_sl_row}
Csl0_15 sl0_15 0 {13*c_sl_row}

* row a misses bit 10 (6893), its line is sl1_10
Xrowa 0 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13 sl1_14 sl1_15
+ sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10 sl0_11 sl0_12 sl0_13 sl0_14 sl0_15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eval 0 match_a slice_vdd rail 0 ninta_row
Xload_a load_a match_a vdd 0 sg13g2_buf_1
.ic v(xrowa.xcell0_x)={vdd} v(xrowa.xcell0_xb)=0 v(xrowa.xcell0_y)=0 v(xrowa.xcell0_yb)={vdd} v(xrowa.xcell1_x)={vdd} v(xrowa.xcell1_xb)=0 v(xrowa.xcell1_y)=0 v(xrowa.xcell1_yb)={vdd}
.ic v(xrowa.xcell2_x)=0 v(xrowa.xcell2_xb)={vdd} v(xrowa.xcell2_y)={vdd} v(xrowa.xcell2_yb)=0 v(xrowa.xcell3_x)=0 v(xrowa.xcell3_xb)={vdd} v(xrowa.xcell3_y)={vdd} v(xrowa.xcell3_yb)=0
.ic v(xrowa.xcell4_x)={vdd} v(xrowa.xcell4_xb)=0 v(xrowa.xcell4_y)=0 v(xrowa.xcell4_yb)={vdd} v(xrowa.xcell5_x)=0 v(xrowa.xcell5_xb)={vdd} v(xrowa.xcell5_y)={vdd} v(xrowa.xcell5_yb)=0
.ic v(xrowa.xcell6_x)=0 v(xrowa.xcell6_xb)={vdd} v(xrowa.xcell6_y)={vdd} v(xrowa.xcell6_yb)=0 v(xrowa.xcell7_x)={vdd} v(xrowa.xcell7_xb)=0 v(xrowa.xcell7_y)=0 v(xrowa.xcell7_yb)={vdd}
.ic v(xrowa.xcell8_x)=0 v(xrowa.xcell8_xb)={vdd} v(xrowa.xcell8_y)={vdd} v(xrowa.xcell8_yb)=0 v(xrowa.xcell9_x)=0 v(xrowa.xcell9_xb)={vdd} v(xrowa.xcell9_y)={vdd} v(xrowa.xcell9_yb)=0
.ic v(xrowa.xcell10_x)=0 v(xrowa.xcell10_xb)={vdd} v(xrowa.xcell10_y)={vdd} v(xrowa.xcell10_yb)=0 v(xrowa.xcell11_x)={vdd} v(xrowa.xcell11_xb)=0 v(xrowa.xcell11_y)=0 v(xrowa.xcell11_yb)={vdd}
.ic v(xrowa.xcell12_x)=0 v(xrowa.xcell12_xb)={vdd} v(xrowa.xcell12_y)={vdd} v(xrowa.xcell12_yb)=0 v(xrowa.xcell13_x)={vdd} v(xrowa.xcell13_xb)=0 v(xrowa.xcell13_y)=0 v(xrowa.xcell13_yb)={vdd}
.ic v(xrowa.xcell14_x)={vdd} v(xrowa.xcell14_xb)=0 v(xrowa.xcell14_y)=0 v(xrowa.xcell14_yb)={vdd} v(xrowa.xcell15_x)=0 v(xrowa.xcell15_xb)={vdd} v(xrowa.xcell15_y)={vdd} v(xrowa.xcell15_yb)=0

* row b misses bit 5 (6cb3), its line is sl0_5
Xrowb 0 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13 sl1_14 sl1_15
+ sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10 sl0_11 sl0_12 sl0_13 sl0_14 sl0_15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eval 0 match_b slice_vdd rail 0 ninta_row
Xload_b load_b match_b vdd 0 sg13g2_buf_1
.ic v(xrowb.xcell0_x)={vdd} v(xrowb.xcell0_xb)=0 v(xrowb.xcell0_y)=0 v(xrowb.xcell0_yb)={vdd} v(xrowb.xcell1_x)={vdd} v(xrowb.xcell1_xb)=0 v(xrowb.xcell1_y)=0 v(xrowb.xcell1_yb)={vdd}
.ic v(xrowb.xcell2_x)=0 v(xrowb.xcell2_xb)={vdd} v(xrowb.xcell2_y)={vdd} v(xrowb.xcell2_yb)=0 v(xrowb.xcell3_x)=0 v(xrowb.xcell3_xb)={vdd} v(xrowb.xcell3_y)={vdd} v(xrowb.xcell3_yb)=0
.ic v(xrowb.xcell4_x)={vdd} v(xrowb.xcell4_xb)=0 v(xrowb.xcell4_y)=0 v(xrowb.xcell4_yb)={vdd} v(xrowb.xcell5_x)={vdd} v(xrowb.xcell5_xb)=0 v(xrowb.xcell5_y)=0 v(xrowb.xcell5_yb)={vdd}
.ic v(xrowb.xcell6_x)=0 v(xrowb.xcell6_xb)={vdd} v(xrowb.xcell6_y)={vdd} v(xrowb.xcell6_yb)=0 v(xrowb.xcell7_x)={vdd} v(xrowb.xcell7_xb)=0 v(xrowb.xcell7_y)=0 v(xrowb.xcell7_yb)={vdd}
.ic v(xrowb.xcell8_x)=0 v(xrowb.xcell8_xb)={vdd} v(xrowb.xcell8_y)={vdd} v(xrowb.xcell8_yb)=0 v(xrowb.xcell9_x)=0 v(xrowb.xcell9_xb)={vdd} v(xrowb.xcell9_y)={vdd} v(xrowb.xcell9_yb)=0
.ic v(xrowb.xcell10_x)={vdd} v(xrowb.xcell10_xb)=0 v(xrowb.xcell10_y)=0 v(xrowb.xcell10_yb)={vdd} v(xrowb.xcell11_x)={vdd} v(xrowb.xcell11_xb)=0 v(xrowb.xcell11_y)=0 v(xrowb.xcell11_yb)={vdd}
.ic v(xrowb.xcell12_x)=0 v(xrowb.xcell12_xb)={vdd} v(xrowb.xcell12_y)={vdd} v(xrowb.xcell12_yb)=0 v(xrowb.xcell13_x)={vdd} v(xrowb.xcell13_xb)=0 v(xrowb.xcell13_y)=0 v(xrowb.xcell13_yb)={vdd}
.ic v(xrowb.xcell14_x)={vdd} v(xrowb.xcell14_xb)=0 v(xrowb.xcell14_y)=0 v(xrowb.xcell14_yb)={vdd} v(xrowb.xcell15_x)=0 v(xrowb.xcell15_xb)={vdd} v(xrowb.xcell15_y)={vdd} v(xrowb.xcell15_yb)=0

* row c matches (6c93), on a metered supply of its own
Vhit hit_vdd 0 {vdd}
Xrowc 0 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13 sl1_14 sl1_15
+ sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10 sl0_11 sl0_12 sl0_13 sl0_14 sl0_15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eval 0 match_c hit_vdd hit_vddv 0 ninta_row
Xload_c load_c match_c vdd 0 sg13g2_buf_1
.ic v(xrowc.xcell0_x)={vdd} v(xrowc.xcell0_xb)=0 v(xrowc.xcell0_y)=0 v(xrowc.xcell0_yb)={vdd} v(xrowc.xcell1_x)={vdd} v(xrowc.xcell1_xb)=0 v(xrowc.xcell1_y)=0 v(xrowc.xcell1_yb)={vdd}
.ic v(xrowc.xcell2_x)=0 v(xrowc.xcell2_xb)={vdd} v(xrowc.xcell2_y)={vdd} v(xrowc.xcell2_yb)=0 v(xrowc.xcell3_x)=0 v(xrowc.xcell3_xb)={vdd} v(xrowc.xcell3_y)={vdd} v(xrowc.xcell3_yb)=0
.ic v(xrowc.xcell4_x)={vdd} v(xrowc.xcell4_xb)=0 v(xrowc.xcell4_y)=0 v(xrowc.xcell4_yb)={vdd} v(xrowc.xcell5_x)=0 v(xrowc.xcell5_xb)={vdd} v(xrowc.xcell5_y)={vdd} v(xrowc.xcell5_yb)=0
.ic v(xrowc.xcell6_x)=0 v(xrowc.xcell6_xb)={vdd} v(xrowc.xcell6_y)={vdd} v(xrowc.xcell6_yb)=0 v(xrowc.xcell7_x)={vdd} v(xrowc.xcell7_xb)=0 v(xrowc.xcell7_y)=0 v(xrowc.xcell7_yb)={vdd}
.ic v(xrowc.xcell8_x)=0 v(xrowc.xcell8_xb)={vdd} v(xrowc.xcell8_y)={vdd} v(xrowc.xcell8_yb)=0 v(xrowc.xcell9_x)=0 v(xrowc.xcell9_xb)={vdd} v(xrowc.xcell9_y)={vdd} v(xrowc.xcell9_yb)=0
.ic v(xrowc.xcell10_x)={vdd} v(xrowc.xcell10_xb)=0 v(xrowc.xcell10_y)=0 v(xrowc.xcell10_yb)={vdd} v(xrowc.xcell11_x)={vdd} v(xrowc.xcell11_xb)=0 v(xrowc.xcell11_y)=0 v(xrowc.xcell11_yb)={vdd}
.ic v(xrowc.xcell12_x)=0 v(xrowc.xcell12_xb)={vdd} v(xrowc.xcell12_y)={vdd} v(xrowc.xcell12_yb)=0 v(xrowc.xcell13_x)={vdd} v(xrowc.xcell13_xb)=0 v(xrowc.xcell13_y)=0 v(xrowc.xcell13_yb)={vdd}
.ic v(xrowc.xcell14_x)={vdd} v(xrowc.xcell14_xb)=0 v(xrowc.xcell14_y)=0 v(xrowc.xcell14_yb)={vdd} v(xrowc.xcell15_x)=0 v(xrowc.xcell15_xb)={vdd} v(xrowc.xcell15_y)={vdd} v(xrowc.xcell15_yb)=0

.ic v(rail)={vdd} v(hit_vddv)={vdd}

.options klu

.control
set wr_singlescale
set wr_vecnames
echo "model slice: one search"
save v(eval) v(rail) v(xdrv10.n1) v(xdrv5.n0) v(sl1_10) v(sl0_5) v(xrowa.ml) v(xrowb.ml) v(xrowc.ml) v(match_a) v(match_b) v(match_c) vslice#branch vdrv10#branch vdrv5#branch vhit#branch
tran 5p 13n 0 20p
rusage time
let slice_supply = -i(vslice)
let drv10_supply = i(vdrv10)
let drv5_supply = i(vdrv5)
let hit_supply = -i(vhit)
wrdata model_slice.dat v(eval) v(rail) v(xdrv10.n1) v(xdrv5.n0) v(sl1_10) v(sl0_5) v(xrowa.ml) v(xrowb.ml) v(xrowc.ml) v(match_a) v(match_b) v(match_c) slice_supply drv10_supply drv5_supply hit_supply
.endc
.end
