* Ninta sequencer through d_cosim

* clock, first rising edge at 10 ns
Vclk clk 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)

* bridges with every delay and edge given
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100e-12 t_fall=100e-12

* sample the clock and the match outputs
Ain [clk m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0] [g_clk g_m15 g_m14 g_m13
+ g_m12 g_m11 g_m10 g_m9 g_m8 g_m7 g_m6 g_m5 g_m4 g_m3 g_m2 g_m1 g_m0] to_logic

* sequencer and pattern driver, ports in declaration order, vectors MSB first
Aseq [g_clk g_m15 g_m14 g_m13 g_m12 g_m11 g_m10 g_m9 g_m8 g_m7 g_m6 g_m5 g_m4 g_m3 g_m2 g_m1
+ g_m0] [g_k15 g_k14 g_k13 g_k12 g_k11 g_k10 g_k9 g_k8 g_k7 g_k6 g_k5 g_k4 g_k3 g_k2 g_k1
+ g_k0 g_eval g_wl_en g_a3 g_a2 g_a1 g_a0 g_d15 g_d14 g_d13 g_d12 g_d11 g_d10 g_d9 g_d8 g_d7
+ g_d6 g_d5 g_d4 g_d3 g_d2 g_d1 g_d0 g_sleep g_clamp] seq

* return the sequencer outputs as analog levels
Aout [g_k15 g_k14 g_k13 g_k12 g_k11 g_k10 g_k9 g_k8 g_k7 g_k6 g_k5 g_k4 g_k3 g_k2 g_k1 g_k0
+ g_eval g_wl_en g_a3 g_a2 g_a1 g_a0 g_d15 g_d14 g_d13 g_d12 g_d11 g_d10 g_d9 g_d8 g_d7 g_d6
+ g_d5 g_d4 g_d3 g_d2 g_d1 g_d0 g_sleep g_clamp] [q_k15 q_k14 q_k13 q_k12 q_k11 q_k10 q_k9
+ q_k8 q_k7 q_k6 q_k5 q_k4 q_k3 q_k2 q_k1 q_k0 q_eval q_wl_en q_a3 q_a2 q_a1 q_a0 q_d15
+ q_d14 q_d13 q_d12 q_d11 q_d10 q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_sleep
+ q_clamp] to_analog
