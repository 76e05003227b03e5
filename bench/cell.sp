Ninta cell leakage bench: a column of ternary cells asleep
.include ../spice/ninta_cell.spice

* sleep levels: wordlines clamped, gated rail and search lines discharged
Vwl wl 0 0
Vvddv vddv 0 0
Vsl1 sl1 0 0
Vsl0 sl0 0 0
Vml ml 0 0

* a column of 16 cells on floating bitlines, four of each stored state
* Each cell has its own supply, so that the current of each state is read apart.
* States: 0 is X=0 Y=1, 1 is X=1 Y=0, don't care is X=Y=1, never-match is X=Y=0.
Vdd0 vdd0 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd4 vdd4 0 {vdd}
Vdd5 vdd5 0 {vdd}
Vdd6 vdd6 0 {vdd}
Vdd7 vdd7 0 {vdd}
Vdd8 vdd8 0 {vdd}
Vdd9 vdd9 0 {vdd}
Vdd10 vdd10 0 {vdd}
Vdd11 vdd11 0 {vdd}
Vdd12 vdd12 0 {vdd}
Vdd13 vdd13 0 {vdd}
Vdd14 vdd14 0 {vdd}
Vdd15 vdd15 0 {vdd}
Xcell0 wl blx blxb bly blyb sl1 sl0 ml vdd0 vddv 0 ninta_cell
Xcell1 wl blx blxb bly blyb sl1 sl0 ml vdd1 vddv 0 ninta_cell
Xcell2 wl blx blxb bly blyb sl1 sl0 ml vdd2 vddv 0 ninta_cell
Xcell3 wl blx blxb bly blyb sl1 sl0 ml vdd3 vddv 0 ninta_cell
Xcell4 wl blx blxb bly blyb sl1 sl0 ml vdd4 vddv 0 ninta_cell
Xcell5 wl blx blxb bly blyb sl1 sl0 ml vdd5 vddv 0 ninta_cell
Xcell6 wl blx blxb bly blyb sl1 sl0 ml vdd6 vddv 0 ninta_cell
Xcell7 wl blx blxb bly blyb sl1 sl0 ml vdd7 vddv 0 ninta_cell
Xcell8 wl blx blxb bly blyb sl1 sl0 ml vdd8 vddv 0 ninta_cell
Xcell9 wl blx blxb bly blyb sl1 sl0 ml vdd9 vddv 0 ninta_cell
Xcell10 wl blx blxb bly blyb sl1 sl0 ml vdd10 vddv 0 ninta_cell
Xcell11 wl blx blxb bly blyb sl1 sl0 ml vdd11 vddv 0 ninta_cell
Xcell12 wl blx blxb bly blyb sl1 sl0 ml vdd12 vddv 0 ninta_cell
Xcell13 wl blx blxb bly blyb sl1 sl0 ml vdd13 vddv 0 ninta_cell
Xcell14 wl blx blxb bly blyb sl1 sl0 ml vdd14 vddv 0 ninta_cell
Xcell15 wl blx blxb bly blyb sl1 sl0 ml vdd15 vddv 0 ninta_cell
Cblx blx 0 11f
Cblxb blxb 0 11f
Cbly bly 0 11f
Cblyb blyb 0 11f
.ic v(xcell0.x)=0 v(xcell0.xb)={vdd} v(xcell0.y)={vdd} v(xcell0.yb)=0
.ic v(xcell1.x)=0 v(xcell1.xb)={vdd} v(xcell1.y)={vdd} v(xcell1.yb)=0
.ic v(xcell2.x)=0 v(xcell2.xb)={vdd} v(xcell2.y)={vdd} v(xcell2.yb)=0
.ic v(xcell3.x)=0 v(xcell3.xb)={vdd} v(xcell3.y)={vdd} v(xcell3.yb)=0
.ic v(xcell4.x)={vdd} v(xcell4.xb)=0 v(xcell4.y)=0 v(xcell4.yb)={vdd}
.ic v(xcell5.x)={vdd} v(xcell5.xb)=0 v(xcell5.y)=0 v(xcell5.yb)={vdd}
.ic v(xcell6.x)={vdd} v(xcell6.xb)=0 v(xcell6.y)=0 v(xcell6.yb)={vdd}
.ic v(xcell7.x)={vdd} v(xcell7.xb)=0 v(xcell7.y)=0 v(xcell7.yb)={vdd}
.ic v(xcell8.x)={vdd} v(xcell8.xb)=0 v(xcell8.y)={vdd} v(xcell8.yb)=0
.ic v(xcell9.x)={vdd} v(xcell9.xb)=0 v(xcell9.y)={vdd} v(xcell9.yb)=0
.ic v(xcell10.x)={vdd} v(xcell10.xb)=0 v(xcell10.y)={vdd} v(xcell10.yb)=0
.ic v(xcell11.x)={vdd} v(xcell11.xb)=0 v(xcell11.y)={vdd} v(xcell11.yb)=0
.ic v(xcell12.x)=0 v(xcell12.xb)={vdd} v(xcell12.y)=0 v(xcell12.yb)={vdd}
.ic v(xcell13.x)=0 v(xcell13.xb)={vdd} v(xcell13.y)=0 v(xcell13.yb)={vdd}
.ic v(xcell14.x)=0 v(xcell14.xb)={vdd} v(xcell14.y)=0 v(xcell14.yb)={vdd}
.ic v(xcell15.x)=0 v(xcell15.xb)={vdd} v(xcell15.y)=0 v(xcell15.yb)={vdd}

* one cell of each state with its bitlines held at VSS, the worst bias for its access devices
Vbl_low bl_low 0 0
Vlow0 vlow0 0 {vdd}
Vlow1 vlow1 0 {vdd}
Vlow2 vlow2 0 {vdd}
Vlow3 vlow3 0 {vdd}
Xlow0 wl bl_low bl_low bl_low bl_low sl1 sl0 ml vlow0 vddv 0 ninta_cell
Xlow1 wl bl_low bl_low bl_low bl_low sl1 sl0 ml vlow1 vddv 0 ninta_cell
Xlow2 wl bl_low bl_low bl_low bl_low sl1 sl0 ml vlow2 vddv 0 ninta_cell
Xlow3 wl bl_low bl_low bl_low bl_low sl1 sl0 ml vlow3 vddv 0 ninta_cell
.ic v(xlow0.x)=0 v(xlow0.xb)={vdd} v(xlow0.y)={vdd} v(xlow0.yb)=0
.ic v(xlow1.x)={vdd} v(xlow1.xb)=0 v(xlow1.y)=0 v(xlow1.yb)={vdd}
.ic v(xlow2.x)={vdd} v(xlow2.xb)=0 v(xlow2.y)={vdd} v(xlow2.yb)=0
.ic v(xlow3.x)=0 v(xlow3.xb)={vdd} v(xlow3.y)=0 v(xlow3.yb)={vdd}

.save v(vdd0) v(blx) v(blxb) v(bly) v(blyb) v(xcell0.x) v(xcell4.x) v(xcell8.y) v(xcell12.xb)
.save i(vdd0) i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5) i(vdd6) i(vdd7) i(vdd8) i(vdd9)
.save i(vdd10) i(vdd11) i(vdd12) i(vdd13) i(vdd14) i(vdd15)
.save i(vlow0) i(vlow1) i(vlow2) i(vlow3)
.tran 1n 400n 0 10n

.control
* preset every figure to a failing value, because a failed meas keeps its old value
let leakage_na = 1e6
let zero_na = 1e6
let one_na = 1e6
let dont_care_na = 1e6
let never_na = 1e6
let low_bitline_na = 1e6
let low_zero = -1
let low_one = -1
let low_dont_care = -1
let low_never = -1
let x_zero = 10
let x_one = -10
let y_dont_care = -10
let xb_never = -10

run
rusage time
let end_time = time[length(time) - 1]
if end_time < 399e-9
  echo "error: the transient stopped at $&end_time s"
  quit 1
end

* average each cell's current over the settled window
let cell = vector(16)
let k = 0
while k < 16
  let cell_avg = -1
  meas tran cell_avg avg i(vdd$&k) from=200n to=400n
  let cell[k] = -cell_avg * 1e9
  let k = k + 1
end
let zero_na = mean(cell[0,3])
let one_na = mean(cell[4,7])
let dont_care_na = mean(cell[8,11])
let never_na = mean(cell[12,15])
let leakage_na = mean(cell)

* take the worst of the cells on grounded bitlines
meas tran low_zero avg i(vlow0) from=200n to=400n
meas tran low_one avg i(vlow1) from=200n to=400n
meas tran low_dont_care avg i(vlow2) from=200n to=400n
meas tran low_never avg i(vlow3) from=200n to=400n
let low = vector(4)
let low[0] = -1e9 * low_zero
let low[1] = -1e9 * low_one
let low[2] = -1e9 * low_dont_care
let low[3] = -1e9 * low_never
let low_bitline_na = vecmax(low)

* check that the latches held their states
meas tran x_zero find v(xcell0.x) at=400n
meas tran x_one find v(xcell4.x) at=400n
meas tran y_dont_care find v(xcell8.y) at=400n
meas tran xb_never find v(xcell12.xb) at=400n
let supply = v(vdd0)[0]
if x_zero > supply / 2 | x_one < supply / 2 | y_dont_care < supply / 2 | xb_never < supply / 2
  echo "error: a latch lost its state"
  let zero_na = 1e6
  let one_na = 1e6
  let dont_care_na = 1e6
  let never_na = 1e6
  let leakage_na = 1e6
  let low_bitline_na = 1e6
end

* report the bitline levels that the column settles to
meas tran blx_level find v(blx) at=400n
meas tran bly_level find v(bly) at=400n

echo "zero_na = $&zero_na"
echo "one_na = $&one_na"
echo "dont_care_na = $&dont_care_na"
echo "never_na = $&never_na"
echo "leakage_na = $&leakage_na"
echo "low_bitline_na = $&low_bitline_na"
.endc
.end
