Ninta rail bench: wake by enable and run the transistor sequencer on VDDL
.include ninta_harness.spice
.include ../build/seq/ninta_seq.spice
.include ../build/patterns/contents.ic

* sequencer at transistor level on its metered rail
Xseq clk rst_n pg search key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11
+ key12 key13 key14 key15 write waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3
+ wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 hit index0 index1 index2 index3
+ ready clash k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 eval wl_en a0 a1 a2
+ a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vddl_seq 0 ninta_seq

* asleep with both rails discharged, then enable at 1 ns
.ic v(xmacro.vddv)=0 v(vddl)=0
Venable q_enable 0 pwl(0 0 1n 0 1.1n {vdd})

* clock and reset from host cells, rising edges at 10 ns and every 20 ns after
Vclk q_clk 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
Vrst_n q_rst_n 0 pwl(0 0 8n 0 8.1n {vdd})
Xhost_clk clk q_clk vhost 0 sg13g2_buf_8
Xhost_rst_n rst_n q_rst_n vhost 0 sg13g2_buf_1

* Requests change 0.5 ns after a rising edge, as a host register's outputs would, and are
* taken at the next one: 30 ns write entry 2 with 5a3c, 50 ns idle in the pause, 70 ns
* search 5a3c, 90 ns search a5c3, 110 ns search 7c85 and write entry 12 with 0f0f together.
* The run ends just after the edge at 130 ns, before which the last answer is read. The
* sequencer's input hold buffers then switch with its clock tree, which is the deepest dip
* of VDDL that the host's timing allows.
Vsearch q_search 0 pwl(0 0 50.5n 0 50.6n {vdd} 110.5n {vdd} 110.6n 0)
Vwrite q_write 0 pwl(0 0 10.5n 0 10.6n {vdd} 30.5n {vdd} 30.6n 0 90.5n 0 90.6n {vdd} 110.5n {vdd} 110.6n 0)
Xhost_search search q_search vhost 0 sg13g2_buf_1
Xhost_write write q_write vhost 0 sg13g2_buf_1

* key bits by their values in the three searches (5a3c, a5c3, 7c85)
Vkey_010 q_key_010 0 pwl(0 0 70.5n 0 70.6n {vdd} 90.5n {vdd} 90.6n 0)
Vkey_011 q_key_011 0 pwl(0 0 70.5n 0 70.6n {vdd} 110.5n {vdd} 110.6n 0)
Vkey_100 q_key_100 0 pwl(0 0 50.5n 0 50.6n {vdd} 70.5n {vdd} 70.6n 0)
Vkey_101 q_key_101 0 pwl(0 0 50.5n 0 50.6n {vdd} 70.5n {vdd} 70.6n 0 90.5n 0 90.6n {vdd} 110.5n {vdd} 110.6n 0)
Xhost_key0 key0 q_key_011 vhost 0 sg13g2_buf_1
Xhost_key1 key1 q_key_010 vhost 0 sg13g2_buf_1
Xhost_key2 key2 q_key_101 vhost 0 sg13g2_buf_1
Xhost_key3 key3 q_key_100 vhost 0 sg13g2_buf_1
Xhost_key4 key4 q_key_100 vhost 0 sg13g2_buf_1
Xhost_key5 key5 q_key_100 vhost 0 sg13g2_buf_1
Xhost_key6 key6 q_key_010 vhost 0 sg13g2_buf_1
Xhost_key7 key7 q_key_011 vhost 0 sg13g2_buf_1
Xhost_key8 key8 q_key_010 vhost 0 sg13g2_buf_1
Xhost_key9 key9 q_key_100 vhost 0 sg13g2_buf_1
Xhost_key10 key10 q_key_011 vhost 0 sg13g2_buf_1
Xhost_key11 key11 q_key_101 vhost 0 sg13g2_buf_1
Xhost_key12 key12 q_key_101 vhost 0 sg13g2_buf_1
Xhost_key13 key13 q_key_011 vhost 0 sg13g2_buf_1
Xhost_key14 key14 q_key_101 vhost 0 sg13g2_buf_1
Xhost_key15 key15 q_key_010 vhost 0 sg13g2_buf_1

* write address and data by their values in the two writes (2 and 5a3c, 12 and 0f0f)
Vwrite_01 q_write_01 0 pwl(0 0 90.5n 0 90.6n {vdd} 110.5n {vdd} 110.6n 0)
Vwrite_10 q_write_10 0 pwl(0 0 10.5n 0 10.6n {vdd} 30.5n {vdd} 30.6n 0)
Xhost_waddr0 waddr0 0 vhost 0 sg13g2_buf_1
Xhost_waddr1 waddr1 q_write_10 vhost 0 sg13g2_buf_1
Xhost_waddr2 waddr2 q_write_01 vhost 0 sg13g2_buf_1
Xhost_waddr3 waddr3 q_write_01 vhost 0 sg13g2_buf_1
Xhost_wdata0 wdata0 q_write_01 vhost 0 sg13g2_buf_1
Xhost_wdata1 wdata1 q_write_01 vhost 0 sg13g2_buf_1
Xhost_wdata2 wdata2 q_write vhost 0 sg13g2_buf_1
Xhost_wdata3 wdata3 q_write vhost 0 sg13g2_buf_1
Xhost_wdata4 wdata4 q_write_10 vhost 0 sg13g2_buf_1
Xhost_wdata5 wdata5 q_write_10 vhost 0 sg13g2_buf_1
Xhost_wdata6 wdata6 0 vhost 0 sg13g2_buf_1
Xhost_wdata7 wdata7 0 vhost 0 sg13g2_buf_1
Xhost_wdata8 wdata8 q_write_01 vhost 0 sg13g2_buf_1
Xhost_wdata9 wdata9 q_write vhost 0 sg13g2_buf_1
Xhost_wdata10 wdata10 q_write_01 vhost 0 sg13g2_buf_1
Xhost_wdata11 wdata11 q_write vhost 0 sg13g2_buf_1
Xhost_wdata12 wdata12 q_write_10 vhost 0 sg13g2_buf_1
Xhost_wdata13 wdata13 0 vhost 0 sg13g2_buf_1
Xhost_wdata14 wdata14 q_write_10 vhost 0 sg13g2_buf_1
Xhost_wdata15 wdata15 0 vhost 0 sg13g2_buf_1

* Gear integration, because the damped trapezoidal rule stopped with a time step too small
* at tt and sf_cold. At the default relative tolerance every figure at tt came within
* 0.02 ns and 0.1% of the supply of a run at reltol 1e-4 with 0.2 ns steps, in under half
* its time. The absolute voltage tolerance is 10 uV, because at 1 uV the run stopped with
* a time step too small at ss_cold while a quiet node sat at 0 V. The shunt resistance lets
* the operating point solve the floating nodes of the unpowered sequencer at -40 C. At
* 1 TOhm the run stopped with no convergent step at tt and sf_cold as a bank of the
* sequencer's muxes switched together. On the ternary macro 10 GOhm stopped the same way at
* tt 1.5 ns after the first edge, also with 0.25 ns steps or the Sparse solver, and at
* ss_cold during the last write, so it is 1 GOhm, about 1 nA a node, which moved the ramps
* and pg by 0.02 ns at most against a run with 0.1 ns steps throughout. The operating
* point skips the direct Newton try, which always fails from discharged rails and took 29 of
* its 49 CPU-seconds at tt, and reaches the same solution by gmin stepping.
.options klu method=gear vntol=1e-5 rshunt=1e9 noopiter
.save v(enable) v(pg) v(xmacro.vddv) v(vddl) v(clk) v(rst_n) v(search) v(write)
+ v(key0) v(key1) v(key2) v(key3) v(key4) v(key5) v(key6) v(key7) v(key8) v(key9)
+ v(key10) v(key11) v(key12) v(key13) v(key14) v(key15) v(waddr0) v(waddr1) v(waddr2)
+ v(waddr3) v(wdata0) v(wdata1) v(wdata2) v(wdata3) v(wdata4) v(wdata5) v(wdata6)
+ v(wdata7) v(wdata8) v(wdata9) v(wdata10) v(wdata11) v(wdata12) v(wdata13) v(wdata14)
+ v(wdata15) v(hit) v(index0) v(index1) v(index2) v(index3) v(ready) v(clash)
* The step may grow to 1 ns between the clock edges. Until the first edge, while the rails
* ramp and pg rises, a cosine on the isolated node tick holds it near 0.1 ns, because its
* truncation error sets the step. With 1 ns steps there, pg was read 0.2 ns early. The
* same holds the step through the last cycle, where entry 12 is written while 7c85 is
* searched: at ss_cold the run stopped there with no convergent step, with 1 ns and with
* 0.25 ns step limits.
Btick tick 0 v = ((time > 1n && time < 9.4n) || (time > 110.4n && time < 130.5n))
+ ? 1 - cos(6.2831853*(time - 1n)/1.2n) : 0
Ctick tick 0 1p
.tran 0.1n 130.5n 0 1n

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata rail.dat v(enable) v(pg) v(xmacro.vddv) v(vddl) v(clk) v(rst_n) v(search) v(write)
+ v(key0) v(key1) v(key2) v(key3) v(key4) v(key5) v(key6) v(key7) v(key8) v(key9)
+ v(key10) v(key11) v(key12) v(key13) v(key14) v(key15) v(waddr0) v(waddr1) v(waddr2)
+ v(waddr3) v(wdata0) v(wdata1) v(wdata2) v(wdata3) v(wdata4) v(wdata5) v(wdata6)
+ v(wdata7) v(wdata8) v(wdata9) v(wdata10) v(wdata11) v(wdata12) v(wdata13) v(wdata14)
+ v(wdata15) v(hit) v(index0) v(index1) v(index2) v(index3) v(ready) v(clash)
.endc
.end
