Ninta wake-up bench: three wakes from sleep, answers taken by a host register
.include ninta_harness.spice
.include ninta_standin.spice
.include ninta_cosim.spice
.include ../build/patterns/contents.ic

* Host clock and enable sources (Vclk, Venable) are written for each run by
* measure/wakeup.py, which times the first wake from the corner's pg delay.

* start asleep with both gated rails discharged
.ic v(xmacro.vddv)=0 v(vddl)=0

* sequencer image and pattern are linked into the run folder, because ngspice lowers
* the case of a path in sim_args
.model seq d_cosim simulation="ivlng" delay=150e-12
+ sim_args=["./ninta_drive.vvp" "+pattern:wakeup.txt" "+log:answers.txt"]

* Integrate with Gear, because the trapezoidal rule stops with a too-small timestep
* about 1.4 ns after enable rises at ss_cold and fs_cold, as both gated rails ramp.
.options klu method=gear
.save v(clk) v(enable) v(pg) v(vddl) v(xmacro.vddv) v(ready) v(hit)
.tran 0.1n 370.4n 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata wakeup.dat v(clk) v(enable) v(pg) v(vddl) v(xmacro.vddv) v(ready) v(hit)
.endc
.end
