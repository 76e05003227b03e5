Ninta search delay bench: wake, then 15 one-bit mismatches and one match
.include ninta_harness.spice
.include ninta_standin.spice
.include ../build/patterns/delay.ic

* wake from discharged rails
Venable q_enable 0 pwl(0 0 1n 0 1.1n {vdd})
.ic v(xmacro.vddv)=0 v(vddl)=0

* no write, key 6c93 held
Vwl_en q_wl_en 0 0
Va0 q_a0 0 0
Va1 q_a1 0 0
Va2 q_a2 0 0
Va3 q_a3 0 0
Vd0 q_d0 0 0
Vd1 q_d1 0 0
Vd2 q_d2 0 0
Vd3 q_d3 0 0
Vd4 q_d4 0 0
Vd5 q_d5 0 0
Vd6 q_d6 0 0
Vd7 q_d7 0 0
Vd8 q_d8 0 0
Vd9 q_d9 0 0
Vd10 q_d10 0 0
Vd11 q_d11 0 0
Vd12 q_d12 0 0
Vd13 q_d13 0 0
Vd14 q_d14 0 0
Vd15 q_d15 0 0
Vk0 q_k0 0 {vdd}
Vk1 q_k1 0 {vdd}
Vk2 q_k2 0 0
Vk3 q_k3 0 0
Vk4 q_k4 0 {vdd}
Vk5 q_k5 0 0
Vk6 q_k6 0 0
Vk7 q_k7 0 {vdd}
Vk8 q_k8 0 0
Vk9 q_k9 0 0
Vk10 q_k10 0 {vdd}
Vk11 q_k11 0 {vdd}
Vk12 q_k12 0 0
Vk13 q_k13 0 {vdd}
Vk14 q_k14 0 {vdd}
Vk15 q_k15 0 0

* one evaluate phase, 11 ns after enable, once both rails have settled
Veval q_eval 0 pulse(0 {vdd} 12n 0.1n 0.1n 9.9n 40n)

.options klu
.save v(eval) v(xmacro.sleep) v(xmacro.vddv) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(m7) v(m8) v(m9) v(m10) v(m11) v(m12) v(m13) v(m14) v(m15)
* Limit the step to 50 ps. With 0.5 ns steps ngspice crossed a match output's whole fall
* in one step and read the delay 0.3 ns short at tt.
.tran 0.01n 23n 0 0.05n

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata delay.dat v(eval) v(xmacro.sleep) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(m7) v(m8) v(m9) v(m10) v(m11) v(m12) v(m13) v(m14) v(m15) v(xmacro.vddv)
.endc
.end
