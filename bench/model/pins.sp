Ninta model bench, loads of the drawn row on a search line and on eval
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The always-on supply is vdd_on, because ngspice 45 wraps a node named vdd in braces
* once it stands past the hundredth node of a subcircuit call, as the row's supply does.
Vdd vdd_on 0 {vdd}
Vvddv vddv 0 {vdd}

* one drawn row storing ffff, so the compare device under the falling line has its data device off
* The row's own header slice is off and the rail comes from vddv.
Vsl sl1_0 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Veval eval 0 pwl(0 0 3n 0 3.1n {vdd})
Xrow 0 sl1_0 vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on
+ vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on
+ vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on vdd_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eval vdd_on match vdd_on vddv 0 ninta_row
Xload load_in match vdd_on 0 sg13g2_buf_1
.ic v(xrow.xcell0_x)={vdd} v(xrow.xcell0_xb)=0 v(xrow.xcell0_y)=0 v(xrow.xcell0_yb)={vdd} v(xrow.xcell1_x)={vdd} v(xrow.xcell1_xb)=0 v(xrow.xcell1_y)=0 v(xrow.xcell1_yb)={vdd}
.ic v(xrow.xcell2_x)={vdd} v(xrow.xcell2_xb)=0 v(xrow.xcell2_y)=0 v(xrow.xcell2_yb)={vdd} v(xrow.xcell3_x)={vdd} v(xrow.xcell3_xb)=0 v(xrow.xcell3_y)=0 v(xrow.xcell3_yb)={vdd}
.ic v(xrow.xcell4_x)={vdd} v(xrow.xcell4_xb)=0 v(xrow.xcell4_y)=0 v(xrow.xcell4_yb)={vdd} v(xrow.xcell5_x)={vdd} v(xrow.xcell5_xb)=0 v(xrow.xcell5_y)=0 v(xrow.xcell5_yb)={vdd}
.ic v(xrow.xcell6_x)={vdd} v(xrow.xcell6_xb)=0 v(xrow.xcell6_y)=0 v(xrow.xcell6_yb)={vdd} v(xrow.xcell7_x)={vdd} v(xrow.xcell7_xb)=0 v(xrow.xcell7_y)=0 v(xrow.xcell7_yb)={vdd}
.ic v(xrow.xcell8_x)={vdd} v(xrow.xcell8_xb)=0 v(xrow.xcell8_y)=0 v(xrow.xcell8_yb)={vdd} v(xrow.xcell9_x)={vdd} v(xrow.xcell9_xb)=0 v(xrow.xcell9_y)=0 v(xrow.xcell9_yb)={vdd}
.ic v(xrow.xcell10_x)={vdd} v(xrow.xcell10_xb)=0 v(xrow.xcell10_y)=0 v(xrow.xcell10_yb)={vdd} v(xrow.xcell11_x)={vdd} v(xrow.xcell11_xb)=0 v(xrow.xcell11_y)=0 v(xrow.xcell11_yb)={vdd}
.ic v(xrow.xcell12_x)={vdd} v(xrow.xcell12_xb)=0 v(xrow.xcell12_y)=0 v(xrow.xcell12_yb)={vdd} v(xrow.xcell13_x)={vdd} v(xrow.xcell13_xb)=0 v(xrow.xcell13_y)=0 v(xrow.xcell13_yb)={vdd}
.ic v(xrow.xcell14_x)={vdd} v(xrow.xcell14_xb)=0 v(xrow.xcell14_y)=0 v(xrow.xcell14_yb)={vdd} v(xrow.xcell15_x)={vdd} v(xrow.xcell15_xb)=0 v(xrow.xcell15_y)=0 v(xrow.xcell15_yb)={vdd}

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
