Ninta sleep leakage bench: macro asleep with contents held
.include ninta_harness.spice
.include ../build/patterns/contents.ic

* asleep and clamped, every other input low
Vsleep q_sleep 0 {vdd}
Vclamp q_clamp 0 {vdd}
Veval q_eval 0 0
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
Vk0 q_k0 0 0
Vk1 q_k1 0 0
Vk2 q_k2 0 0
Vk3 q_k3 0 0
Vk4 q_k4 0 0
Vk5 q_k5 0 0
Vk6 q_k6 0 0
Vk7 q_k7 0 0
Vk8 q_k8 0 0
Vk9 q_k9 0 0
Vk10 q_k10 0 0
Vk11 q_k11 0 0
Vk12 q_k12 0 0
Vk13 q_k13 0 0
Vk14 q_k14 0 0
Vk15 q_k15 0 0

* start the gated rail discharged, which gives the header its full off-state bias
.ic v(xmacro.vddv)=0

.options klu
.save i(vmacro)
.tran 1n 400n 0 10n

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata leakage.dat i(vmacro)
.endc
.end
