Ninta keeper noise bench: matched row with resting search lines at 0.8 VDD
.include ../spice/ninta_row.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The always-on rail is not named vdd, because ngspice replaces a node named like a
* parameter from the 100th node of an instance line on, and the row's supply is its 100th.
Vsupply supply 0 {vdd}
Vlogic vlogic 0 {vdd}

* eval from a sequencer output cell
Veval q_eval 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
Xbuf_eval eval q_eval vlogic 0 sg13g2_buf_8
* the other 15 match-line blocks, each 2.9 fF of extracted eval wire and about 3 fF of gate
Cother eval 0 89f

* key 0000 on a row of zeros: SL0 falls, SL1 rests 20% of VDD toward conduction
Vsl0 s0 0 pulse({vdd} 0 2.1n 0.1n 0.1n 9.9n 20n)
Vsl1 s1 0 pwl(0 {vdd} 2n {vdd} 2.1n {0.8*vdd})
Rsl0_0 s0 sl0_0 1k
Rsl1_0 s1 sl1_0 1k
Rsl0_1 s0 sl0_1 1k
Rsl1_1 s1 sl1_1 1k
Rsl0_2 s0 sl0_2 1k
Rsl1_2 s1 sl1_2 1k
Rsl0_3 s0 sl0_3 1k
Rsl1_3 s1 sl1_3 1k
Rsl0_4 s0 sl0_4 1k
Rsl1_4 s1 sl1_4 1k
Rsl0_5 s0 sl0_5 1k
Rsl1_5 s1 sl1_5 1k
Rsl0_6 s0 sl0_6 1k
Rsl1_6 s1 sl1_6 1k
Rsl0_7 s0 sl0_7 1k
Rsl1_7 s1 sl1_7 1k
Rsl0_8 s0 sl0_8 1k
Rsl1_8 s1 sl1_8 1k
Rsl0_9 s0 sl0_9 1k
Rsl1_9 s1 sl1_9 1k
Rsl0_10 s0 sl0_10 1k
Rsl1_10 s1 sl1_10 1k
Rsl0_11 s0 sl0_11 1k
Rsl1_11 s1 sl1_11 1k
Rsl0_12 s0 sl0_12 1k
Rsl1_12 s1 sl1_12 1k
Rsl0_13 s0 sl0_13 1k
Rsl1_13 s1 sl1_13 1k
Rsl0_14 s0 sl0_14 1k
Rsl1_14 s1 sl1_14 1k
Rsl0_15 s0 sl0_15 1k
Rsl1_15 s1 sl1_15 1k

* the row, written with binary zeros (X=0, Y=1), its bitlines at the stored levels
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

.save v(xrow.ml) v(match)
.tran 10p 12n 0 0.2n

.control
run
rusage time
meas tran ml_peak max v(xrow.ml) from=2n to=12n
let ml_peak_mv = ml_peak * 1000
echo "ml_peak_mv = $&ml_peak_mv"
.endc
.end
