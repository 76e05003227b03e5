Ninta power control block bench: sleep current, wake, sleep entry and mid-supply rails
.include ../../spice/ninta_power.spice
.include ../../spice/ninta_header.spice
.include ../../spice/ninta_decap.spice
.include ../../spice/ninta_write.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* block on its own metered supply, loads and host on theirs
Vpower vpower 0 {vdd}
Vdd vdd 0 {vdd}
Vhost vhost 0 {vdd}

* asleep from discharged rails, awake at 200 ns, asleep again at 230 ns
* The second run starts asleep with both rails at half the supply, where a floating rail
* passes after enable falls.
.param rail_share=0
.ic v(vddv)={rail_share*vdd} v(vddl)={rail_share*vdd}
Venable q_enable 0 pwl(0 0 200n 0 200.1n {vdd} 230n {vdd} 230.1n 0)
Xbuf_enable enable q_enable vhost 0 sg13g2_buf_2

* block under test
Xpower enable vddv vddl sleep clamp pg hit index0 index1 index2 index3 ready clash vpower 0
+ ninta_power

* header slices of both rails on sleep
XheaderV0 sleep vddv vdd 0 ninta_header
XheaderV1 sleep vddv vdd 0 ninta_header
XheaderV2 sleep vddv vdd 0 ninta_header
XheaderV3 sleep vddv vdd 0 ninta_header
XheaderV4 sleep vddv vdd 0 ninta_header
XheaderV5 sleep vddv vdd 0 ninta_header
XheaderV6 sleep vddv vdd 0 ninta_header
XheaderV7 sleep vddv vdd 0 ninta_header
XheaderV8 sleep vddv vdd 0 ninta_header
XheaderV9 sleep vddv vdd 0 ninta_header
XheaderV10 sleep vddv vdd 0 ninta_header
XheaderV11 sleep vddv vdd 0 ninta_header
XheaderV12 sleep vddv vdd 0 ninta_header
XheaderV13 sleep vddv vdd 0 ninta_header
XheaderV14 sleep vddv vdd 0 ninta_header
XheaderV15 sleep vddv vdd 0 ninta_header
XheaderV16 sleep vddv vdd 0 ninta_header
XheaderV17 sleep vddv vdd 0 ninta_header
XheaderV18 sleep vddv vdd 0 ninta_header
XheaderV19 sleep vddv vdd 0 ninta_header
XheaderV20 sleep vddv vdd 0 ninta_header
XheaderV21 sleep vddv vdd 0 ninta_header
XheaderV22 sleep vddv vdd 0 ninta_header
XheaderV23 sleep vddv vdd 0 ninta_header
XheaderL0 sleep vddl vdd 0 ninta_header
XheaderL1 sleep vddl vdd 0 ninta_header
XheaderL2 sleep vddl vdd 0 ninta_header
XheaderL3 sleep vddl vdd 0 ninta_header
XheaderL4 sleep vddl vdd 0 ninta_header
XheaderL5 sleep vddl vdd 0 ninta_header
XheaderL6 sleep vddl vdd 0 ninta_header
XheaderL7 sleep vddl vdd 0 ninta_header
XheaderL8 sleep vddl vdd 0 ninta_header
XheaderL9 sleep vddl vdd 0 ninta_header
XheaderL10 sleep vddl vdd 0 ninta_header
XheaderL11 sleep vddl vdd 0 ninta_header
XheaderL12 sleep vddl vdd 0 ninta_header
XheaderL13 sleep vddl vdd 0 ninta_header
XheaderL14 sleep vddl vdd 0 ninta_header

* sequencer rail decoupling
XdecapL0 vddl 0 ninta_decap
XdecapL1 vddl 0 ninta_decap
XdecapL2 vddl 0 ninta_decap
XdecapL3 vddl 0 ninta_decap
XdecapL4 vddl 0 ninta_decap
XdecapL5 vddl 0 ninta_decap
XdecapL6 vddl 0 ninta_decap
XdecapL7 vddl 0 ninta_decap
XdecapL8 vddl 0 ninta_decap
XdecapL9 vddl 0 ninta_decap
XdecapL10 vddl 0 ninta_decap
XdecapL11 vddl 0 ninta_decap
XdecapL12 vddl 0 ninta_decap
XdecapL13 vddl 0 ninta_decap
XdecapL14 vddl 0 ninta_decap
XdecapL15 vddl 0 ninta_decap
XdecapL16 vddl 0 ninta_decap
XdecapL17 vddl 0 ninta_decap
XdecapL18 vddl 0 ninta_decap
XdecapL19 vddl 0 ninta_decap
XdecapL20 vddl 0 ninta_decap
XdecapL21 vddl 0 ninta_decap

* wordline clamps on clamp, with the write block idle on its rail
* The block's wells sit on write_vdd, because ngspice 45 wraps a node named vdd in braces
* once it stands past the hundredth node of a subcircuit call.
Vwrite write_vdd 0 {vdd}
Xwrite 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clamp wl0
+ wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blx0 blx1 blx2 blx3 blx4
+ blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4
+ blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2
+ bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2
+ blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 vddv
+ write_vdd 0 ninta_write

* sequencer cells behind the answer pins and on pg
Xout_hit hit 0 vddl 0 sg13g2_buf_1
Xout_index0 index0 0 vddl 0 sg13g2_buf_1
Xout_index1 index1 0 vddl 0 sg13g2_buf_1
Xout_index2 index2 0 vddl 0 sg13g2_buf_1
Xout_index3 index3 0 vddl 0 sg13g2_buf_1
Xout_ready ready 0 vddl 0 sg13g2_buf_1
Xout_clash clash 0 vddl 0 sg13g2_buf_1
Xin_pg in_pg pg vddl 0 sg13g2_buf_1

.options method=gear reltol=1e-4

.control
save vdd vpower#branch enable sleep clamp pg vddv vddl
echo "running power bench: 200 ns asleep, wake, sleep entry"
tran 0.1n 240n 0 1n
rusage time
echo "measuring"
let supply = v(vdd)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply

* preset each figure to a failing value, because a failed measure keeps the old one
let sleep_current = -1
let enable_rise = 1
let enable_fall = 1
let sleep_fall = 1
let sleep_up = 1
let clamp_up = 1
let pg_rise = 1
let pg_down = 1

* average the sleep current once every node has settled
meas tran sleep_current avg i(vpower) from=100n to=200n
let leakage_na = -1e9*sleep_current

* time wake-up from enable, each edge searched from the enable edge on
meas tran enable_rise when v(enable)=$&half rise=1
meas tran sleep_fall when v(sleep)=$&half fall=1 td=$&enable_rise
meas tran pg_rise when v(pg)=$&half rise=1 td=$&enable_rise
let sleep_fall_ns = 1e9*(sleep_fall - enable_rise)
let pg_delay_ns = 1e9*(pg_rise - enable_rise)

* time sleep entry to the last of sleep, clamp and pg at its level
meas tran enable_fall when v(enable)=$&half fall=1
meas tran sleep_up when v(sleep)=$&high rise=1 td=$&enable_fall
meas tran clamp_up when v(clamp)=$&high rise=1 td=$&enable_fall
meas tran pg_down when v(pg)=$&low fall=1 td=$&enable_fall
let settle_ns = 1e9*(max(max(sleep_up, clamp_up), pg_down) - enable_fall)

* fail every figure if the transient stopped short
if vecmax(time) < 239.9e-9
  echo "transient stopped short"
  let leakage_na = 1e3
  let sleep_fall_ns = 1e3
  let pg_delay_ns = 1e3
  let settle_ns = 1e3
end

print leakage_na
print sleep_fall_ns
print pg_delay_ns
print settle_ns

echo "running power bench: asleep from rails at half the supply"
alterparam rail_share=0.5
reset
tran 0.1n 100n 0 1n
rusage time
echo "measuring"
let supply = v(vdd)[0]
let floor = 0.01*supply

* preset each figure to a failing value
let midrail_current = -1

* average the block's current once the rails should be down
meas tran midrail_current avg i(vpower) from=20n to=100n
let midrail_na = -1e9*midrail_current

* find the last sample with either rail above 1% of the supply
* This takes no measure, so rails that never fall still give a figure.
let above = (v(vddv) gt floor) or (v(vddl) gt floor)
let midrail_settle_ns = 1e9*vecmax(above*time)
if midrail_settle_ns gt 99.9
  let midrail_settle_ns = 1e3
end

if vecmax(time) < 99.9e-9
  echo "transient stopped short"
  let midrail_na = 1e3
  let midrail_settle_ns = 1e3
end

print midrail_na
print midrail_settle_ns
.endc
.end
