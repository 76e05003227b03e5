* Ninta macro harness
.include ../spice/ninta_macro.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the macro alone on vdd
Vmacro vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* sequencer output cells driving the macro pins
Xbuf_eval eval q_eval vlogic 0 sg13g2_buf_8
Xbuf_sleep sleep q_sleep vlogic 0 sg13g2_buf_8
Xbuf_clamp clamp q_clamp vlogic 0 sg13g2_buf_2
Xbuf_wl_en wl_en q_wl_en vlogic 0 sg13g2_buf_2
Xbuf_a0 a0 q_a0 vlogic 0 sg13g2_buf_1
Xbuf_a1 a1 q_a1 vlogic 0 sg13g2_buf_1
Xbuf_a2 a2 q_a2 vlogic 0 sg13g2_buf_1
Xbuf_a3 a3 q_a3 vlogic 0 sg13g2_buf_1
Xbuf_d0 d0 q_d0 vlogic 0 sg13g2_buf_1
Xbuf_d1 d1 q_d1 vlogic 0 sg13g2_buf_1
Xbuf_d2 d2 q_d2 vlogic 0 sg13g2_buf_1
Xbuf_d3 d3 q_d3 vlogic 0 sg13g2_buf_1
Xbuf_d4 d4 q_d4 vlogic 0 sg13g2_buf_1
Xbuf_d5 d5 q_d5 vlogic 0 sg13g2_buf_1
Xbuf_d6 d6 q_d6 vlogic 0 sg13g2_buf_1
Xbuf_d7 d7 q_d7 vlogic 0 sg13g2_buf_1
Xbuf_d8 d8 q_d8 vlogic 0 sg13g2_buf_1
Xbuf_d9 d9 q_d9 vlogic 0 sg13g2_buf_1
Xbuf_d10 d10 q_d10 vlogic 0 sg13g2_buf_1
Xbuf_d11 d11 q_d11 vlogic 0 sg13g2_buf_1
Xbuf_d12 d12 q_d12 vlogic 0 sg13g2_buf_1
Xbuf_d13 d13 q_d13 vlogic 0 sg13g2_buf_1
Xbuf_d14 d14 q_d14 vlogic 0 sg13g2_buf_1
Xbuf_d15 d15 q_d15 vlogic 0 sg13g2_buf_1
Xbuf_k0 k0 q_k0 vlogic 0 sg13g2_buf_1
Xbuf_k1 k1 q_k1 vlogic 0 sg13g2_buf_1
Xbuf_k2 k2 q_k2 vlogic 0 sg13g2_buf_1
Xbuf_k3 k3 q_k3 vlogic 0 sg13g2_buf_1
Xbuf_k4 k4 q_k4 vlogic 0 sg13g2_buf_1
Xbuf_k5 k5 q_k5 vlogic 0 sg13g2_buf_1
Xbuf_k6 k6 q_k6 vlogic 0 sg13g2_buf_1
Xbuf_k7 k7 q_k7 vlogic 0 sg13g2_buf_1
Xbuf_k8 k8 q_k8 vlogic 0 sg13g2_buf_1
Xbuf_k9 k9 q_k9 vlogic 0 sg13g2_buf_1
Xbuf_k10 k10 q_k10 vlogic 0 sg13g2_buf_1
Xbuf_k11 k11 q_k11 vlogic 0 sg13g2_buf_1
Xbuf_k12 k12 q_k12 vlogic 0 sg13g2_buf_1
Xbuf_k13 k13 q_k13 vlogic 0 sg13g2_buf_1
Xbuf_k14 k14 q_k14 vlogic 0 sg13g2_buf_1
Xbuf_k15 k15 q_k15 vlogic 0 sg13g2_buf_1

* macro
Xmacro eval wl_en sleep clamp a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9
+ m10 m11 m12 m13 m14 m15 vdd 0 ninta_macro

* isolation AND inputs loading the match pins
Xiso0 iso0 m0 vlogic vlogic 0 sg13g2_and2_1
Xiso1 iso1 m1 vlogic vlogic 0 sg13g2_and2_1
Xiso2 iso2 m2 vlogic vlogic 0 sg13g2_and2_1
Xiso3 iso3 m3 vlogic vlogic 0 sg13g2_and2_1
Xiso4 iso4 m4 vlogic vlogic 0 sg13g2_and2_1
Xiso5 iso5 m5 vlogic vlogic 0 sg13g2_and2_1
Xiso6 iso6 m6 vlogic vlogic 0 sg13g2_and2_1
Xiso7 iso7 m7 vlogic vlogic 0 sg13g2_and2_1
Xiso8 iso8 m8 vlogic vlogic 0 sg13g2_and2_1
Xiso9 iso9 m9 vlogic vlogic 0 sg13g2_and2_1
Xiso10 iso10 m10 vlogic vlogic 0 sg13g2_and2_1
Xiso11 iso11 m11 vlogic vlogic 0 sg13g2_and2_1
Xiso12 iso12 m12 vlogic vlogic 0 sg13g2_and2_1
Xiso13 iso13 m13 vlogic vlogic 0 sg13g2_and2_1
Xiso14 iso14 m14 vlogic vlogic 0 sg13g2_and2_1
Xiso15 iso15 m15 vlogic vlogic 0 sg13g2_and2_1
