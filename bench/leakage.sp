Ninta leakage bench: macro asleep with the transistor sequencer, then awake and idle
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

* asleep from discharged rails, which gives each header its full off-state bias
.ic v(xmacro.vddv)=0 v(vddl)=0
Venable q_enable 0 pwl(0 0 300n 0 300.1n {vdd})

* clock stopped low, then running while still asleep, then two edges once awake after
* reset is released, then stopped low again
Vclk q_clk 0 pwl(0 0
+ 205n 0 205.1n {vdd} 215n {vdd} 215.1n 0
+ 225n 0 225.1n {vdd} 235n {vdd} 235.1n 0
+ 245n 0 245.1n {vdd} 255n {vdd} 255.1n 0
+ 265n 0 265.1n {vdd} 275n {vdd} 275.1n 0
+ 285n 0 285.1n {vdd} 295n {vdd} 295.1n 0
+ 315n 0 315.1n {vdd} 325n {vdd} 325.1n 0 335n 0 335.1n {vdd} 345n {vdd} 345.1n 0)
Vrst_n q_rst_n 0 pwl(0 0 310n 0 310.1n {vdd})
Xhost_clk clk q_clk vhost 0 sg13g2_buf_8
Xhost_rst_n rst_n q_rst_n vhost 0 sg13g2_buf_1

* every request input held low by its host cell
Xhost_search search 0 vhost 0 sg13g2_buf_1
Xhost_write write 0 vhost 0 sg13g2_buf_1
Xhost_key0 key0 0 vhost 0 sg13g2_buf_1
Xhost_key1 key1 0 vhost 0 sg13g2_buf_1
Xhost_key2 key2 0 vhost 0 sg13g2_buf_1
Xhost_key3 key3 0 vhost 0 sg13g2_buf_1
Xhost_key4 key4 0 vhost 0 sg13g2_buf_1
Xhost_key5 key5 0 vhost 0 sg13g2_buf_1
Xhost_key6 key6 0 vhost 0 sg13g2_buf_1
Xhost_key7 key7 0 vhost 0 sg13g2_buf_1
Xhost_key8 key8 0 vhost 0 sg13g2_buf_1
Xhost_key9 key9 0 vhost 0 sg13g2_buf_1
Xhost_key10 key10 0 vhost 0 sg13g2_buf_1
Xhost_key11 key11 0 vhost 0 sg13g2_buf_1
Xhost_key12 key12 0 vhost 0 sg13g2_buf_1
Xhost_key13 key13 0 vhost 0 sg13g2_buf_1
Xhost_key14 key14 0 vhost 0 sg13g2_buf_1
Xhost_key15 key15 0 vhost 0 sg13g2_buf_1
Xhost_waddr0 waddr0 0 vhost 0 sg13g2_buf_1
Xhost_waddr1 waddr1 0 vhost 0 sg13g2_buf_1
Xhost_waddr2 waddr2 0 vhost 0 sg13g2_buf_1
Xhost_waddr3 waddr3 0 vhost 0 sg13g2_buf_1
Xhost_wdata0 wdata0 0 vhost 0 sg13g2_buf_1
Xhost_wdata1 wdata1 0 vhost 0 sg13g2_buf_1
Xhost_wdata2 wdata2 0 vhost 0 sg13g2_buf_1
Xhost_wdata3 wdata3 0 vhost 0 sg13g2_buf_1
Xhost_wdata4 wdata4 0 vhost 0 sg13g2_buf_1
Xhost_wdata5 wdata5 0 vhost 0 sg13g2_buf_1
Xhost_wdata6 wdata6 0 vhost 0 sg13g2_buf_1
Xhost_wdata7 wdata7 0 vhost 0 sg13g2_buf_1
Xhost_wdata8 wdata8 0 vhost 0 sg13g2_buf_1
Xhost_wdata9 wdata9 0 vhost 0 sg13g2_buf_1
Xhost_wdata10 wdata10 0 vhost 0 sg13g2_buf_1
Xhost_wdata11 wdata11 0 vhost 0 sg13g2_buf_1
Xhost_wdata12 wdata12 0 vhost 0 sg13g2_buf_1
Xhost_wdata13 wdata13 0 vhost 0 sg13g2_buf_1
Xhost_wdata14 wdata14 0 vhost 0 sg13g2_buf_1
Xhost_wdata15 wdata15 0 vhost 0 sg13g2_buf_1

.options klu method=gear reltol=1e-4
.save i(vmacro) i(vseq) v(enable) v(clk)
.tran 1n 500n 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata leakage.dat i(vmacro) i(vseq) v(enable) v(clk)
.endc
.end
