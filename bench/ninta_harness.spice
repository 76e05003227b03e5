* Ninta macro harness
.include ../spice/ninta_macro.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the macro alone on vdd and the host on its own
Vmacro vdd 0 {vdd}
Vhost vhost 0 {vdd}

* enable from a host output cell
Xbuf_enable enable q_enable vhost 0 sg13g2_buf_2

* sequencer rail, metered where the sequencer's cells connect
Vseq vddl vddl_seq 0

* macro, with every mask pin tied to VSS so that each write stores binary data
* The sequencer has no mask outputs yet. It will drive these pins in a later change.
Xmacro enable eval wl_en a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14
+ k15 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 pg vddl hit index0 index1
+ index2 index3 ready clash vdd 0 ninta_macro
