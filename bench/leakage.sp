Ninta leakage bench: awake and idle, one search, then asleep with the transistor sequencer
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

* awake from the operating point, reset released at 1 ns
* Enable falls 1 ns after the edge at 345 ns, at which the host takes the answer that was
* registered at 325 ns for the search sampled at 305 ns.
Venable q_enable 0 pwl(0 {vdd} 346n {vdd} 346.1n 0)
Vrst_n q_rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* One edge at 3 ns wakes the sequencer, and the clock then stops low for the idle window
* from 200 ns to 300 ns, by when VDDL and its decoupling have recovered from the wake.
* Three edges from 305 ns carry the search, and the clock stops low again through sleep
* until one period from 4351 ns. The search lines, match outputs and bitlines are left near
* 0.2 V when VDDV falls and take microseconds to leak down, so the sleep window starts 3 us
* after enable falls.
Vclk q_clk 0 pwl(0 0
+ 3n 0 3.1n {vdd} 13n {vdd} 13.1n 0
+ 305n 0 305.1n {vdd} 315n {vdd} 315.1n 0
+ 325n 0 325.1n {vdd} 335n {vdd} 335.1n 0
+ 345n 0 345.1n {vdd} 355n {vdd} 355.1n 0
+ 4351n 0 4351.1n {vdd} 4361n {vdd} 4361.1n 0)
Xhost_clk clk q_clk vhost 0 sg13g2_buf_8
Xhost_rst_n rst_n q_rst_n vhost 0 sg13g2_buf_1

* search for 7c85 from 301 ns to 307 ns, its set bits on one source
Vkey q_key 0 pwl(0 0 301n 0 301.1n {vdd} 307n {vdd} 307.1n 0)
Xhost_search search q_key vhost 0 sg13g2_buf_1

* every other request input held low by its host cell
Xhost_write write 0 vhost 0 sg13g2_buf_1
Xhost_key0 key0 q_key vhost 0 sg13g2_buf_1
Xhost_key1 key1 0 vhost 0 sg13g2_buf_1
Xhost_key2 key2 q_key vhost 0 sg13g2_buf_1
Xhost_key3 key3 0 vhost 0 sg13g2_buf_1
Xhost_key4 key4 0 vhost 0 sg13g2_buf_1
Xhost_key5 key5 0 vhost 0 sg13g2_buf_1
Xhost_key6 key6 0 vhost 0 sg13g2_buf_1
Xhost_key7 key7 q_key vhost 0 sg13g2_buf_1
Xhost_key8 key8 0 vhost 0 sg13g2_buf_1
Xhost_key9 key9 0 vhost 0 sg13g2_buf_1
Xhost_key10 key10 q_key vhost 0 sg13g2_buf_1
Xhost_key11 key11 q_key vhost 0 sg13g2_buf_1
Xhost_key12 key12 q_key vhost 0 sg13g2_buf_1
Xhost_key13 key13 q_key vhost 0 sg13g2_buf_1
Xhost_key14 key14 q_key vhost 0 sg13g2_buf_1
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

* guess the awake state for the operating point
* The operating point needs dynamic gmin stepping on this netlist. These guesses cut its
* iterations by about a third and do not change the solution.
.nodeset v(xmacro.vddv)={vdd} v(vddl)={vdd} v(vddl_seq)={vdd} v(xmacro.sleep)=0
+ v(xmacro.clamp)=0 v(pg)={vdd} v(eval)=0 v(wl_en)=0 v(hit)=0 v(index0)=0 v(index1)=0
+ v(index2)=0 v(index3)=0 v(ready)=0 v(clash)=0
+ v(k0)=0 v(k1)=0 v(k2)=0 v(k3)=0 v(k4)=0 v(k5)=0 v(k6)=0 v(k7)=0 v(k8)=0 v(k9)=0
+ v(k10)=0 v(k11)=0 v(k12)=0 v(k13)=0 v(k14)=0 v(k15)=0 v(a0)=0 v(a1)=0 v(a2)=0 v(a3)=0
+ v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0 v(d4)=0 v(d5)=0 v(d6)=0 v(d7)=0 v(d8)=0 v(d9)=0
+ v(d10)=0 v(d11)=0 v(d12)=0 v(d13)=0 v(d14)=0 v(d15)=0

* Integrate with Gear, as the other decks whose gated rails move do. The step limit of
* 20 ns serves the quiet windows, and the edges set the step elsewhere.
.options klu method=gear
.save i(vmacro) i(vseq) v(enable) v(clk) v(xmacro.vddv) v(vddl) v(hit) v(index0) v(index1)
+ v(index2) v(index3)
.tran 1n 4366n 0 20n

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata leakage.dat i(vmacro) i(vseq) v(enable) v(clk) v(xmacro.vddv) v(vddl) v(hit)
+ v(index0) v(index1) v(index2) v(index3)
.endc
.end
