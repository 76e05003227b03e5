Ninta wake-up bench: searches from sleep
.include ninta_harness.spice
.include ninta_cosim.spice
.include ../build/patterns/contents.ic

.model seq d_cosim simulation="ivlng" delay=150e-12
+ sim_args=["$ROOT/build/sim/ninta_drive.vvp" "+pattern:$ROOT/build/patterns/wakeup.txt" "+log:answers.txt"]

.options klu
.save v(eval)
.tran 0.1n 560n 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time
.endc
.end
