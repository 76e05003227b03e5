Ninta model bench, loads of the drawn row on a search line and on eval
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd vdd 0 {vdd}
Vvddv vddv 0 {vdd}

* one drawn row storing ffff, so the compare device under the falling line has its data device off
* The row's own header slice is off and the rail comes from vddv.
Vsl sl1_0 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Veval eval 0 pwl(0 0 3n 0 3.1n {vdd})
Xrow 0 sl1_0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ eval vdd match vdd vddv 0 ninta_row
Xload load_in match vdd 0 sg13g2_buf_1
.ic v(xrow.xcell0_d)={vdd} v(xrow.xcell0_db)=0 v(xrow.xcell1_d)={vdd} v(xrow.xcell1_db)=0
.ic v(xrow.xcell2_d)={vdd} v(xrow.xcell2_db)=0 v(xrow.xcell3_d)={vdd} v(xrow.xcell3_db)=0
.ic v(xrow.xcell4_d)={vdd} v(xrow.xcell4_db)=0 v(xrow.xcell5_d)={vdd} v(xrow.xcell5_db)=0
.ic v(xrow.xcell6_d)={vdd} v(xrow.xcell6_db)=0 v(xrow.xcell7_d)={vdd} v(xrow.xcell7_db)=0
.ic v(xrow.xcell8_d)={vdd} v(xrow.xcell8_db)=0 v(xrow.xcell9_d)={vdd} v(xrow.xcell9_db)=0
.ic v(xrow.xcell10_d)={vdd} v(xrow.xcell10_db)=0 v(xrow.xcell11_d)={vdd} v(xrow.xcell11_db)=0
.ic v(xrow.xcell12_d)={vdd} v(xrow.xcell12_db)=0 v(xrow.xcell13_d)={vdd} v(xrow.xcell13_db)=0
.ic v(xrow.xcell14_d)={vdd} v(xrow.xcell14_db)=0 v(xrow.xcell15_d)={vdd} v(xrow.xcell15_db)=0

.options klu

.control
set wr_singlescale
set wr_vecnames
echo "model pins: search line, then eval"
tran 2p 5n 0 10p
rusage time
let sl_current = i(vsl)
let eval_current = -i(veval)
wrdata model_pins.dat v(sl1_0) sl_current v(eval) eval_current
.endc
.end
