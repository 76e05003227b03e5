* Ninta sequencer stand-in cells on the sequencer rail

* output cells driving the macro pins
Xbuf_eval eval q_eval vddl_seq 0 sg13g2_buf_8
Xbuf_wl_en wl_en q_wl_en vddl_seq 0 sg13g2_buf_2
Xbuf_a0 a0 q_a0 vddl_seq 0 sg13g2_buf_1
Xbuf_a1 a1 q_a1 vddl_seq 0 sg13g2_buf_1
Xbuf_a2 a2 q_a2 vddl_seq 0 sg13g2_buf_1
Xbuf_a3 a3 q_a3 vddl_seq 0 sg13g2_buf_1
Xbuf_d0 d0 q_d0 vddl_seq 0 sg13g2_buf_1
Xbuf_d1 d1 q_d1 vddl_seq 0 sg13g2_buf_1
Xbuf_d2 d2 q_d2 vddl_seq 0 sg13g2_buf_1
Xbuf_d3 d3 q_d3 vddl_seq 0 sg13g2_buf_1
Xbuf_d4 d4 q_d4 vddl_seq 0 sg13g2_buf_1
Xbuf_d5 d5 q_d5 vddl_seq 0 sg13g2_buf_1
Xbuf_d6 d6 q_d6 vddl_seq 0 sg13g2_buf_1
Xbuf_d7 d7 q_d7 vddl_seq 0 sg13g2_buf_1
Xbuf_d8 d8 q_d8 vddl_seq 0 sg13g2_buf_1
Xbuf_d9 d9 q_d9 vddl_seq 0 sg13g2_buf_1
Xbuf_d10 d10 q_d10 vddl_seq 0 sg13g2_buf_1
Xbuf_d11 d11 q_d11 vddl_seq 0 sg13g2_buf_1
Xbuf_d12 d12 q_d12 vddl_seq 0 sg13g2_buf_1
Xbuf_d13 d13 q_d13 vddl_seq 0 sg13g2_buf_1
Xbuf_d14 d14 q_d14 vddl_seq 0 sg13g2_buf_1
Xbuf_d15 d15 q_d15 vddl_seq 0 sg13g2_buf_1
Xbuf_k0 k0 q_k0 vddl_seq 0 sg13g2_buf_1
Xbuf_k1 k1 q_k1 vddl_seq 0 sg13g2_buf_1
Xbuf_k2 k2 q_k2 vddl_seq 0 sg13g2_buf_1
Xbuf_k3 k3 q_k3 vddl_seq 0 sg13g2_buf_1
Xbuf_k4 k4 q_k4 vddl_seq 0 sg13g2_buf_1
Xbuf_k5 k5 q_k5 vddl_seq 0 sg13g2_buf_1
Xbuf_k6 k6 q_k6 vddl_seq 0 sg13g2_buf_1
Xbuf_k7 k7 q_k7 vddl_seq 0 sg13g2_buf_1
Xbuf_k8 k8 q_k8 vddl_seq 0 sg13g2_buf_1
Xbuf_k9 k9 q_k9 vddl_seq 0 sg13g2_buf_1
Xbuf_k10 k10 q_k10 vddl_seq 0 sg13g2_buf_1
Xbuf_k11 k11 q_k11 vddl_seq 0 sg13g2_buf_1
Xbuf_k12 k12 q_k12 vddl_seq 0 sg13g2_buf_1
Xbuf_k13 k13 q_k13 vddl_seq 0 sg13g2_buf_1
Xbuf_k14 k14 q_k14 vddl_seq 0 sg13g2_buf_1
Xbuf_k15 k15 q_k15 vddl_seq 0 sg13g2_buf_1

* output cells driving the clamped answer pins
Xbuf_hit hit q_hit vddl_seq 0 sg13g2_buf_1
Xbuf_index0 index0 q_index0 vddl_seq 0 sg13g2_buf_1
Xbuf_index1 index1 q_index1 vddl_seq 0 sg13g2_buf_1
Xbuf_index2 index2 q_index2 vddl_seq 0 sg13g2_buf_1
Xbuf_index3 index3 q_index3 vddl_seq 0 sg13g2_buf_1
Xbuf_ready ready q_ready vddl_seq 0 sg13g2_buf_1
Xbuf_clash clash q_clash vddl_seq 0 sg13g2_buf_1

* input cells loading the match and power-good pins
Xin_m0 in_m0 m0 vddl_seq 0 sg13g2_buf_1
Xin_m1 in_m1 m1 vddl_seq 0 sg13g2_buf_1
Xin_m2 in_m2 m2 vddl_seq 0 sg13g2_buf_1
Xin_m3 in_m3 m3 vddl_seq 0 sg13g2_buf_1
Xin_m4 in_m4 m4 vddl_seq 0 sg13g2_buf_1
Xin_m5 in_m5 m5 vddl_seq 0 sg13g2_buf_1
Xin_m6 in_m6 m6 vddl_seq 0 sg13g2_buf_1
Xin_m7 in_m7 m7 vddl_seq 0 sg13g2_buf_1
Xin_m8 in_m8 m8 vddl_seq 0 sg13g2_buf_1
Xin_m9 in_m9 m9 vddl_seq 0 sg13g2_buf_1
Xin_m10 in_m10 m10 vddl_seq 0 sg13g2_buf_1
Xin_m11 in_m11 m11 vddl_seq 0 sg13g2_buf_1
Xin_m12 in_m12 m12 vddl_seq 0 sg13g2_buf_1
Xin_m13 in_m13 m13 vddl_seq 0 sg13g2_buf_1
Xin_m14 in_m14 m14 vddl_seq 0 sg13g2_buf_1
Xin_m15 in_m15 m15 vddl_seq 0 sg13g2_buf_1
Xin_pg in_pg pg vddl_seq 0 sg13g2_buf_1
