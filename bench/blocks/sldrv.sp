* ninta_sldrv block testbench
.include ../../spice/ninta_sldrv.spice
.include ../../spice/ninta_cell.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply vdd, and hold vddv up as when awake
Vvdd vdd 0 {vdd}
Vvddv vddv 0 {vdd}

* drive key from a sequencer output, 1 for the first search and 0 for the second, then 1
* again once the second search has closed (keylate after eval starts to fall at 9.05 ns)
.param keylate = 1.5n
Vkey keyin 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 {9.05n + keylate} 0 {9.1n + keylate} {vdd})
Xbkey keyn keyin vdd 0 sg13g2_buf_1
Xbkey2 key keyn vdd 0 sg13g2_buf_1

* drive eval from the shared buf_8, loaded by the other 15 drivers and 16 mlsa blocks
* with 3.3 fF of extracted eval wire each
Veval evalin 0 pulse(0 {vdd} 2n 50p 50p 2n 5n)
Xbeval0 evaln evalin vdd 0 sg13g2_buf_2
Xbeval eval evaln vdd 0 sg13g2_buf_8
Ceval eval 0 103f

* connect the driver under test
Xdut key eval sl1 sl0 vddv vdd 0 ninta_sldrv

* load the pair with one cell per row, match lines held low as in phase 1
Xc0 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc1 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc2 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc3 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc4 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc5 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc6 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc7 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc8 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc9 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc10 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc11 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc12 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc13 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc14 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell
Xc15 0 vdd vdd vdd vdd sl1 sl0 0 vdd vddv 0 ninta_cell

* add the row wire, 1.9 fF a row in the extracted row
Csl1 sl1 0 30f
Csl0 sl0 0 30f

* alternate the stored data, so each line meets eight open and eight blocked branches
.ic v(xc0.x)=0 v(xc0.xb)={vdd} v(xc0.y)={vdd} v(xc0.yb)=0 v(xc1.x)={vdd} v(xc1.xb)=0 v(xc1.y)=0 v(xc1.yb)={vdd}
.ic v(xc2.x)=0 v(xc2.xb)={vdd} v(xc2.y)={vdd} v(xc2.yb)=0 v(xc3.x)={vdd} v(xc3.xb)=0 v(xc3.y)=0 v(xc3.yb)={vdd}
.ic v(xc4.x)=0 v(xc4.xb)={vdd} v(xc4.y)={vdd} v(xc4.yb)=0 v(xc5.x)={vdd} v(xc5.xb)=0 v(xc5.y)=0 v(xc5.yb)={vdd}
.ic v(xc6.x)=0 v(xc6.xb)={vdd} v(xc6.y)={vdd} v(xc6.yb)=0 v(xc7.x)={vdd} v(xc7.xb)=0 v(xc7.y)=0 v(xc7.yb)={vdd}
.ic v(xc8.x)=0 v(xc8.xb)={vdd} v(xc8.y)={vdd} v(xc8.yb)=0 v(xc9.x)={vdd} v(xc9.xb)=0 v(xc9.y)=0 v(xc9.yb)={vdd}
.ic v(xc10.x)=0 v(xc10.xb)={vdd} v(xc10.y)={vdd} v(xc10.yb)=0 v(xc11.x)={vdd} v(xc11.xb)=0 v(xc11.y)=0 v(xc11.yb)={vdd}
.ic v(xc12.x)=0 v(xc12.xb)={vdd} v(xc12.y)={vdd} v(xc12.yb)=0 v(xc13.x)={vdd} v(xc13.xb)=0 v(xc13.y)=0 v(xc13.yb)={vdd}
.ic v(xc14.x)=0 v(xc14.xb)={vdd} v(xc14.y)={vdd} v(xc14.yb)=0 v(xc15.x)={vdd} v(xc15.xb)=0 v(xc15.y)=0 v(xc15.yb)={vdd}

.options method=gear reltol=1e-4 noinit

.control
save vdd eval key sl1 sl0
echo "running sldrv bench: two searches"
tran 2p 11n
rusage time
echo "measuring"
let supply = v(vdd)[0]
let half = supply/2

* preset each figure to a failing value, because a failed measure keeps the old one
let sl1_fall = 1
let sl0_fall = 1
let sl1_rise = 1
let sl0_rise = 1
let sl1_rest = 0
let sl0_rest = 0

* time SL1 for key 1, and the dip of the resting SL0
meas tran sl1_fall trig v(eval) val=$&half rise=1 targ v(sl1) val=$&half fall=1
meas tran sl1_rise trig v(eval) val=$&half fall=1 targ v(sl1) val=$&half rise=1
meas tran sl0_rest min v(sl0) from=1.5n to=5n

* time SL0 for key 0, and the dip of the resting SL1
meas tran sl0_fall trig v(eval) val=$&half rise=2 targ v(sl0) val=$&half fall=1
meas tran sl0_rise trig v(eval) val=$&half fall=2 targ v(sl0) val=$&half rise=1
meas tran sl1_rest min v(sl1) from=6.5n to=10n

* report the worse line of each pair
let sl_fall_ns = 1e9*max(sl1_fall, sl0_fall)
let sl_rise_ns = 1e9*max(sl1_rise, sl0_rise)
let sl_rest_dip_mv = 1e3*(supply - min(sl0_rest, sl1_rest))

* fail every figure if the transient stopped short, because min over a missing window reads 0
if vecmax(time) < 10.9e-9
  echo "transient stopped short"
  let sl_fall_ns = 1e9
  let sl_rise_ns = 1e9
  let sl_rest_dip_mv = 1e3*supply
end
print sl_fall_ns
print sl_rise_ns
print sl_rest_dip_mv

* Find how far a key change may lead eval falling at the drivers and still leave every
* search line above 90%, by halving the key's lead over eval at the second close. A key
* rising is the worst case, because a key falling reaches its NAND through one more
* inverter. Each run stops once the lines have settled.
echo "timing the key's lead over eval at the close"
set lead = -1e9
set safe = 0.1e-9
set unsafe = -0.3e-9
set keylate = $safe
repeat 7
  alterparam keylate = $keylate
  reset
  tran 2p 9.8n 0 10p
  let supply = v(vdd)[0]
  let half = supply/2
  let evfall = 0
  let keyrise = 1
  let dip = 0
  meas tran evfall when v(eval)=$&half fall=2
  meas tran keyrise when v(key)=$&half rise=1
  meas tran dip min v(sl1) from=8.5n to=9.8n
  if dip > 0.9*supply
    set safe = $keylate
    let lead = 1e9*(evfall - keyrise)
    set lead = "$&lead"
  else
    set unsafe = $keylate
  end
  let next = ($safe + $unsafe)/2
  set keylate = "$&next"
end
let sl_key_lead_ns = $lead
print sl_key_lead_ns
.endc
.end
