* Ninta sequencer and host through d_cosim

* host clock cell and the host register's input cells on the answer pins
Xbuf_clk clk q_clk vhost 0 sg13g2_buf_2
Xhost_hit host_hit hit vhost 0 sg13g2_buf_1
Xhost_index0 host_index0 index0 vhost 0 sg13g2_buf_1
Xhost_index1 host_index1 index1 vhost 0 sg13g2_buf_1
Xhost_index2 host_index2 index2 vhost 0 sg13g2_buf_1
Xhost_index3 host_index3 index3 vhost 0 sg13g2_buf_1
Xhost_ready host_ready ready vhost 0 sg13g2_buf_1
Xhost_clash host_clash clash vhost 0 sg13g2_buf_1

* sequencer gates behind the stand-in input cells
* Each match bit feeds three or four gate inputs of the synthesised encoder and pg one,
* about 3 fF each in the typical Liberty.
Cseq_m0 in_m0 0 10f
Cseq_m1 in_m1 0 10f
Cseq_m2 in_m2 0 10f
Cseq_m3 in_m3 0 10f
Cseq_m4 in_m4 0 10f
Cseq_m5 in_m5 0 10f
Cseq_m6 in_m6 0 10f
Cseq_m7 in_m7 0 10f
Cseq_m8 in_m8 0 10f
Cseq_m9 in_m9 0 10f
Cseq_m10 in_m10 0 10f
Cseq_m11 in_m11 0 10f
Cseq_m12 in_m12 0 10f
Cseq_m13 in_m13 0 10f
Cseq_m14 in_m14 0 10f
Cseq_m15 in_m15 0 10f
Cseq_pg in_pg 0 3f

* bridges with every delay and edge given
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100e-12 t_fall=100e-12

* sample the clock, power-good, match outputs and answer pins
Ain [clk pg m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0 hit index3 index2 index1
+ index0 ready clash] [g_clk g_pg g_m15 g_m14 g_m13 g_m12 g_m11 g_m10 g_m9 g_m8 g_m7 g_m6
+ g_m5 g_m4 g_m3 g_m2 g_m1 g_m0 g_pin_hit g_pin_index3 g_pin_index2 g_pin_index1
+ g_pin_index0 g_pin_ready g_pin_clash] to_logic

* sequencer and host, ports in declaration order, vectors MSB first
Aseq [g_clk g_pg g_m15 g_m14 g_m13 g_m12 g_m11 g_m10 g_m9 g_m8 g_m7 g_m6 g_m5 g_m4 g_m3
+ g_m2 g_m1 g_m0 g_pin_hit g_pin_index3 g_pin_index2 g_pin_index1 g_pin_index0 g_pin_ready
+ g_pin_clash] [g_k15 g_k14 g_k13 g_k12 g_k11 g_k10 g_k9 g_k8 g_k7 g_k6 g_k5 g_k4 g_k3
+ g_k2 g_k1 g_k0 g_eval g_wl_en g_a3 g_a2 g_a1 g_a0 g_d15 g_d14 g_d13 g_d12 g_d11 g_d10
+ g_d9 g_d8 g_d7 g_d6 g_d5 g_d4 g_d3 g_d2 g_d1 g_d0 g_hit g_index3 g_index2 g_index1
+ g_index0 g_ready g_clash] seq

* return the sequencer outputs to its output cells
Aout [g_k15 g_k14 g_k13 g_k12 g_k11 g_k10 g_k9 g_k8 g_k7 g_k6 g_k5 g_k4 g_k3 g_k2 g_k1 g_k0
+ g_eval g_wl_en g_a3 g_a2 g_a1 g_a0 g_d15 g_d14 g_d13 g_d12 g_d11 g_d10 g_d9 g_d8 g_d7 g_d6
+ g_d5 g_d4 g_d3 g_d2 g_d1 g_d0 g_hit g_index3 g_index2 g_index1 g_index0 g_ready g_clash]
+ [q_k15 q_k14 q_k13 q_k12 q_k11 q_k10 q_k9 q_k8 q_k7 q_k6 q_k5 q_k4 q_k3 q_k2 q_k1 q_k0
+ q_eval q_wl_en q_a3 q_a2 q_a1 q_a0 q_d15 q_d14 q_d13 q_d12 q_d11 q_d10 q_d9 q_d8 q_d7 q_d6
+ q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_hit q_index3 q_index2 q_index1 q_index0 q_ready q_clash]
+ to_analog
