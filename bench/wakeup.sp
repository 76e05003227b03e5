Ninta wake-up bench: two wakes from sleep, answers taken by a host register
.include ninta_harness.spice
.include ninta_standin.spice
.include ninta_cosim.spice
.include ../build/patterns/wakeup_host.sp
.include ../build/patterns/contents.ic

* start asleep with both gated rails discharged
.ic v(xmacro.vddv)=0 v(vddl)=0

.model seq d_cosim simulation="ivlng" delay=150e-12
+ sim_args=["$ROOT/build/sim/ninta_drive.vvp" "+pattern:$ROOT/build/patterns/wakeup.txt" "+log:answers.txt"]

* Integrate with Gear, because the trapezoidal rule stops with a too-small timestep
* about 1.4 ns after enable rises at ss_cold and fs_cold, as both gated rails ramp.
.options klu method=gear
.save v(clk) v(enable) v(pg) v(vddl) v(xmacro.vddv) v(ready) v(hit)
.tran 0.1n 400n 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata wakeup.dat v(clk) v(enable) v(pg) v(vddl) v(xmacro.vddv) v(ready) v(hit)
.endc
.end
