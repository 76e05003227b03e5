* ninta_write block testbench
.include ../../spice/ninta_write.spice
.include ../../spice/ninta_cell.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* model one entry of 16 cells with its wordline and bitline wire, holding 0x5555
* The wire loads are those of the extracted row: 21 fF of wordline and 1.3 fF of each bitline.
.subckt entry wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd vddv vss
Xc0 wl bl0 blb0 vddv vddv vss vdd vddv vss ninta_cell
Xc1 wl bl1 blb1 vddv vddv vss vdd vddv vss ninta_cell
Xc2 wl bl2 blb2 vddv vddv vss vdd vddv vss ninta_cell
Xc3 wl bl3 blb3 vddv vddv vss vdd vddv vss ninta_cell
Xc4 wl bl4 blb4 vddv vddv vss vdd vddv vss ninta_cell
Xc5 wl bl5 blb5 vddv vddv vss vdd vddv vss ninta_cell
Xc6 wl bl6 blb6 vddv vddv vss vdd vddv vss ninta_cell
Xc7 wl bl7 blb7 vddv vddv vss vdd vddv vss ninta_cell
Xc8 wl bl8 blb8 vddv vddv vss vdd vddv vss ninta_cell
Xc9 wl bl9 blb9 vddv vddv vss vdd vddv vss ninta_cell
Xc10 wl bl10 blb10 vddv vddv vss vdd vddv vss ninta_cell
Xc11 wl bl11 blb11 vddv vddv vss vdd vddv vss ninta_cell
Xc12 wl bl12 blb12 vddv vddv vss vdd vddv vss ninta_cell
Xc13 wl bl13 blb13 vddv vddv vss vdd vddv vss ninta_cell
Xc14 wl bl14 blb14 vddv vddv vss vdd vddv vss ninta_cell
Xc15 wl bl15 blb15 vddv vddv vss vdd vddv vss ninta_cell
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
.ic v(xc0.d)={vdd} v(xc0.db)=0 v(xc1.d)=0 v(xc1.db)={vdd}
.ic v(xc2.d)={vdd} v(xc2.db)=0 v(xc3.d)=0 v(xc3.db)={vdd}
.ic v(xc4.d)={vdd} v(xc4.db)=0 v(xc5.d)=0 v(xc5.db)={vdd}
.ic v(xc6.d)={vdd} v(xc6.db)=0 v(xc7.d)=0 v(xc7.db)={vdd}
.ic v(xc8.d)={vdd} v(xc8.db)=0 v(xc9.d)=0 v(xc9.db)={vdd}
.ic v(xc10.d)={vdd} v(xc10.db)=0 v(xc11.d)=0 v(xc11.db)={vdd}
.ic v(xc12.d)={vdd} v(xc12.db)=0 v(xc13.d)=0 v(xc13.db)={vdd}
.ic v(xc14.d)={vdd} v(xc14.db)=0 v(xc15.d)=0 v(xc15.db)={vdd}
.ends entry

* reduce an entry that is never written to its access devices and wire
.subckt entry_load wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd vss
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

* supply vdd, and let vddv collapse and ramp back twice at the end
Vvdd vdd 0 {vdd}
Vvddv vddv 0 pwl(0 {vdd} 35n {vdd} 36n 0 40n 0 45n {vdd} 50n {vdd} 51n 0 55n 0 60n {vdd})

* drive wl_en and clamp through kit buffers as sequencer outputs
* raise clamp at 34 ns and hold wl_en high through the first vddv ramp
Vwl_en wl_en_in 0 pwl(0 0 4n 0 4.05n {vdd} 9n {vdd} 9.05n 0 15n 0 15.05n {vdd} 20n {vdd}
+ 20.05n 0 26n 0 26.05n {vdd} 31n {vdd} 31.05n 0 37n 0 37.05n {vdd} 52n {vdd} 52.05n 0)
Xbwl_en wl_en wl_en_in vdd 0 sg13g2_buf_2
Vclamp clamp_in 0 pwl(0 0 34n 0 34.05n {vdd})
Xbclamp clamp clamp_in vdd 0 sg13g2_buf_2

* address entry 5, then 10, then 5 again
Va02 a02_in 0 pwl(0 0 1n 0 1.05n {vdd} 12n {vdd} 12.05n 0 23n 0 23.05n {vdd})
Va13 a13_in 0 pwl(0 0 12n 0 12.05n {vdd} 23n {vdd} 23.05n 0)
Xba0 a0 a02_in vdd 0 sg13g2_buf_1
Xba1 a1 a13_in vdd 0 sg13g2_buf_1
Xba2 a2 a02_in vdd 0 sg13g2_buf_1
Xba3 a3 a13_in vdd 0 sg13g2_buf_1

* write 0xAAAA to entry 5 and entry 10, then 0x5555 back to entry 5
Vdeven deven_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 23n 0 23.05n {vdd})
Vdodd dodd_in 0 pwl(0 0 1n 0 1.05n {vdd} 23n {vdd} 23.05n 0)
Xbd0 d0 deven_in vdd 0 sg13g2_buf_1
Xbd1 d1 dodd_in vdd 0 sg13g2_buf_1
Xbd2 d2 deven_in vdd 0 sg13g2_buf_1
Xbd3 d3 dodd_in vdd 0 sg13g2_buf_1
Xbd4 d4 deven_in vdd 0 sg13g2_buf_1
Xbd5 d5 dodd_in vdd 0 sg13g2_buf_1
Xbd6 d6 deven_in vdd 0 sg13g2_buf_1
Xbd7 d7 dodd_in vdd 0 sg13g2_buf_1
Xbd8 d8 deven_in vdd 0 sg13g2_buf_1
Xbd9 d9 dodd_in vdd 0 sg13g2_buf_1
Xbd10 d10 deven_in vdd 0 sg13g2_buf_1
Xbd11 d11 dodd_in vdd 0 sg13g2_buf_1
Xbd12 d12 deven_in vdd 0 sg13g2_buf_1
Xbd13 d13 dodd_in vdd 0 sg13g2_buf_1
Xbd14 d14 deven_in vdd 0 sg13g2_buf_1
Xbd15 d15 dodd_in vdd 0 sg13g2_buf_1

* connect the block under test
Xdut wl_en a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vddv vdd 0 ninta_write

* load it with the array, entries 5 and 10 in full
Xr0 wl0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr1 wl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr2 wl2 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr3 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr4 wl4 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr5 wl5 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd vddv 0 entry
Xr6 wl6 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr7 wl7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr8 wl8 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr9 wl9 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr10 wl10 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd vddv 0 entry
Xr11 wl11 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr12 wl12 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr13 wl13 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr14 wl14 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load
Xr15 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 entry_load

.options method=gear reltol=1e-4 noinit

.control
save vdd wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 xr5.xc0.d xr5.xc0.db xr10.xc0.d xr10.xc0.db
echo "running write bench: three writes, two vddv ramps under the clamp"
tran 20p 65n
rusage time
echo "measuring"
let supply = v(vdd)[0]
let half = supply/2

* preset each figure to a failing value, because a failed measure keeps the old one
let rise1 = 1
let rise2 = 1
let rise3 = 1
let en1 = -1
let en3 = -1
let fall1 = 1
let up1 = 1
let up3 = 1
let fall3 = 1
let held1 = -1
let held3 = -1

* measure the wordline edges of entry 5, entry 10 and entry 5
meas tran rise1 trig v(wl_en) val=$&half rise=1 targ v(wl5) val=$&half rise=1
meas tran rise2 trig v(wl_en) val=$&half rise=2 targ v(wl10) val=$&half rise=1
meas tran rise3 trig v(wl_en) val=$&half rise=3 targ v(wl5) val=$&half rise=2
let fall_wl = 1
meas tran fall_wl trig v(wl_en) val=$&half fall=1 targ v(wl5) val=$&half fall=1
let wl_rise_ns = 1e9*max(max(rise1, rise2), rise3)
let wl_fall_ns = 1e9*fall_wl

* time the writes of cell 5.0, 0 over 1 and then 1 over 0, until both nodes pass mid-rail
meas tran en1 when v(wl_en)=$&half rise=1
meas tran fall1 when v(xr5.xc0.d)=$&half fall=1
meas tran up1 when v(xr5.xc0.db)=$&half rise=1
meas tran held1 find v(xr5.xc0.db) at=11n
meas tran en3 when v(wl_en)=$&half rise=3
meas tran up3 when v(xr5.xc0.d)=$&half rise=1
meas tran fall3 when v(xr5.xc0.db)=$&half fall=1
meas tran held3 find v(xr5.xc0.d) at=33n
let write_ns = 1e9*max(max(fall1, up1) - en1, max(up3, fall3) - en3)
* fail a cell that flips back after its wordline falls
if (held1 < 0.9*supply) | (held3 < 0.9*supply)
  let write_ns = 99
end

* watch the unselected wordlines through the writes and address changes
let other_wl = 0
foreach row 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  let peak = 1
  meas tran peak max v(wl$row) from=0 to=33n
  let other_wl = max(other_wl, peak)
end
let peak = 1
meas tran peak max v(wl5) from=11n to=23n
let other_wl = max(other_wl, peak)
let peak = 1
meas tran peak max v(wl10) from=0 to=12n
let other_wl = max(other_wl, peak)
let peak = 1
meas tran peak max v(wl10) from=22n to=33n
let other_wl = max(other_wl, peak)
let other_wl_mv = 1e3*other_wl

* watch every wordline while vddv ramps under the clamp, wl_en high then low
let clamped = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = 1
  meas tran peak max v(wl$row) from=34n to=65n
  let clamped = max(clamped, peak)
end
let wl_clamp_mv = 1e3*clamped

* fail every figure if the transient stopped short, because max over a missing window reads 0
if vecmax(time) < 64.9e-9
  echo "transient stopped short"
  let wl_rise_ns = 1e9
  let wl_fall_ns = 1e9
  let write_ns = 99
  let other_wl_mv = 1e3
  let wl_clamp_mv = 1e3
end

print wl_rise_ns
print wl_fall_ns
print write_ns
print other_wl_mv
print wl_clamp_mv
.endc
.end
